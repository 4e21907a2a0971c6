* pulser: a pulse of width tau after each rising edge of ref, width set by the 4-bit code t3..t0
*
* Ports: ref en t0 t1 t2 t3 pul pulb vdd gnd
*   ref     CMOS 0/vdd from refbuf; each pulse follows its RISING edge (the sampler's hold edge)
*   en      CMOS; low forces pul low and pulb high (the delay cell and its reference keep running,
*           so the first pulse after en rises has its settled width)
*   t3..t0  CMOS static code (ptrim[3:0], t0 the least bit); tau rises with the code
*   pul     CMOS, high for tau from about 50 ps after ref rises; pulb its complement
* Supply vdd only (1.2 V); every device is low-voltage and sees at most vdd.
*
* Topology (the delay cell and gates of "A Low Noise Sub-Sampling PLL in Which Divider Noise is
* Eliminated and PD/CP Noise is Not Multiplied by N^2", Section IV-A, Fig. 11):
*   1. Starved inverter: ref drives XP1 (pull-up) and XN1 (the switch into the starving mirrors).
*      While ref is low node a sits at vdd; from its rising edge a ramps down at I(code)/C(code).
*   2. Threshold gate b = nand(a, en), then c = not b: c falls a code-set delay after ref rises, and
*      is held low when en is low. If en rises while ref is high and a has not yet crossed, that
*      one pulse is cut short (it still ends before ref falls).
*   3. pul = not(nand(ref, c)) in two stages; pulb = nand(ref, c) in one stage, a second gate sized
*      so that the pul and pulb crossings coincide. pul rises with ref (c is still high) and falls
*      when c falls. When ref falls the pulse is long over; c returns high only after a has
*      recovered, with ref low, so no second pulse appears.
*   4. Code: the starving current is I = Iu * (9 + 15 - code) (9 fixed mirror units plus binary
*      branches of 1, 2, 4, 8 units whose gates a selector ties to vbn when the bit is 0 and to gnd
*      when it is 1), and the capacitance on a is C = C0 + Cu * code (a binary cap_cmim bank of 2.1,
*      4.1, 8.3 and 16.9 fF whose bottom plates a switch grounds when the bit is 1). tau ~ C/I: both
*      move together, which gives the convex 160 / 300 / 600 ps curve that neither alone gives
*      (current alone, by hand: 250 ps at code 8 for 150 and 600 ps at the ends).
*   5. Local reference (no ib port), always on: rppd XRREF (0.5 x 43 um, about 22 kohm) from vdd
*      into the diode NMOS XMREF of 4 units; vbn about 0.58 V at typ, Iref = (vdd - Vgs)/R about
*      28 uA, so a unit is about 7 uA: 165 uA at code 0 and 62 uA at code 15, flowing only during
*      the ramp. vbn carries a 290 fF cap_cmim against the edge kicks.
*
* Sizes and why:
*   Mirror units 0.3/0.6 um (W/L 0.5: vbn in moderate inversion, near 0.58 V, and small gate area
*     so that the step on s does not kick vbn); mirror sources on gnd and the ref switch XN1 (1 um)
*     between a and s, so s only shares charge with a and never swings the mirror sources.
*   Selector switches (XGNk) and capacitor switches (XSCk) binary, 0.3/0.6/1.2/2.4 um, so that each
*     bit's RC and off-state junction scale with its weight (keeps the carries smooth).
*   Fixed cap XCA 1.8 x 1.8 um (5.2 fF) and the 9 fixed units set code 0 and code 15; the resistor
*     length sets code 8 (295 ps at typ).
*   XP1 1 um recharges a and the whole bank (about 50 fF) in well under the low half-period (hand
*     estimate 0.3 ns).
*   Threshold gate: XP2A 2 um against a 1.5 um NMOS stack (b rises fast once a passes about 0.5 V);
*     XN3 4 um against XP3 1.5 um (c falls fast: the pulse's end edge).
*   Output gates: ref inputs' PMOS at 0.5 um (they act only when ref falls, after the pulse), c
*     inputs' PMOS 4 um (x) and 1.7 um (pulb) for the end edge; NMOS stacks 3/4 um (x) and 1.6/2 um
*     (pulb) for the start edge; pul inverter 7/3.5 um for 20 fF. The pulb gate is the smaller of
*     the two so that its one stage crosses with pul's two (within 3 ps on both edges).
*   Input capacitance on ref: about 14 fF (ref_cin_ff).
* Estimated wire loads (ideal C, the only ones in the block): cw_a 2 fF (node a across the cap
*   bank), cw_s 1.5 fF (s along the mirror row), cw_pul and cw_pulb 10 fF each (the run to the
*   pump's steering switches, about 80 um); every other net is a few um long.
* Bias it needs: none from outside; vdd, static t3..t0 and en. The reference settles with vdd, not
*   with en: the first pulse after en rises is within 0.04 % of the fourth (en_settle_err_pct).
* When a bit is 0 its capacitor's bottom plate floats and follows a (about -0.4 V to 0.9 V at fast);
*   no device sees more than vdd.
*
* Figures: bench pulser (benches/pulser.sp) at typ, slow and fast, and 10 mismatch samples at typ;
*   docs/datasheet.md (generated). Targets: tau about 300 ps at code 8 at typ, 150 to 600 ps over
*   the codes, monotonic; start under 80 ps; no overlap with tracking; ref load under 15 fF.
* Over corners: tau at a fixed code moves +40 % at slow and -28 % at fast. Iref = (vdd - Vgs)/R falls
*   at slow (lower vdd, higher Vgs at ss, rppd +10 %) while cap_cmim rises 10 %, and the gates are
*   slower; at fast all of it goes the other way. The gain trim after lock absorbs it: about 300 ps
*   is code 4 at slow, code 8 at typ and code 12 at fast.
.subckt pulser ref en t0 t1 t2 t3 pul pulb vdd gnd
* ---- code inverters: tbK = not tK ----
XPI0 tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNI0 tb0 t0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI1 tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNI1 tb1 t1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI2 tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNI2 tb2 t2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI3 tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNI3 tb3 t3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- local current reference ----
XRREF vdd vbn gnd rppd w=0.5u l=43u b=0
XMREF vbn vbn gnd gnd sg13_lv_nmos w=0.3u l=0.6u ng=1 m=4
XCVB vbn gnd cap_cmim w=14u l=14u
* ---- starved inverter: ref -> a; pull-down through the ref switch into the starving mirrors ----
XP1 a ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 a ref s gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* starving mirrors, drains on s: fixed 9 units, bits 1 2 4 8 units, on when the bit is 0
XMF s vbn gnd gnd sg13_lv_nmos w=0.3u l=0.6u ng=1 m=9
XMB0 s g0 gnd gnd sg13_lv_nmos w=0.3u l=0.6u ng=1 m=1
XMB1 s g1 gnd gnd sg13_lv_nmos w=0.3u l=0.6u ng=1 m=2
XMB2 s g2 gnd gnd sg13_lv_nmos w=0.3u l=0.6u ng=1 m=4
XMB3 s g3 gnd gnd sg13_lv_nmos w=0.3u l=0.6u ng=1 m=8
* gate selectors: gK = vbn when tK = 0, gnd when tK = 1
XGN0 g0 tb0 vbn gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XGO0 g0 t0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGN1 g1 tb1 vbn gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XGO1 g1 t1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGN2 g2 tb2 vbn gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XGO2 g2 t2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGN3 g3 tb3 vbn gnd sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
XGO3 g3 t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* ---- capacitance on a: fixed plus binary bank switched in when the bit is 1 ----
XCA a gnd cap_cmim w=1.8u l=1.8u
* estimated wire loads: the delay node runs across the cap bank, s across the mirror row
cw_a a gnd 2f
cw_s s gnd 1.5f
* the output wires to the pump
cw_pul pul gnd 10f
cw_pulb pulb gnd 10f
XC0 a c0 cap_cmim w=1.14u l=1.14u
XSC0 c0 t0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC1 a c1 cap_cmim w=1.6u l=1.6u
XSC1 c1 t1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XC2 a c2 cap_cmim w=2.3u l=2.3u
XSC2 c2 t2 gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XC3 a c3 cap_cmim w=3.3u l=3.3u
XSC3 c3 t3 gnd gnd sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
* ---- threshold gate b = nand(a, en), then c = not b (c low when en is low) ----
XP2A b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XP2B b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN2A b a n2 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XN2B n2 en gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP3 c b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XN3 c b gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* ---- pul = not nand(ref, c): two stages ----
XPXA x ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPXB x c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XNXA x ref nx gnd sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XNXB nx c gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XP6 pul x vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 m=1
XN6 pul x gnd gnd sg13_lv_nmos w=3.5u l=0.13u ng=2 m=1
* ---- pulb = nand(ref, c): one larger stage driving the load ----
XPYA pulb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPYB pulb c vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 m=1
XNYA pulb ref ny gnd sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XNYB ny c gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends pulser
