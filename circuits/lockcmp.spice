* lockcmp: clocked window comparator on the sampler's held outputs sp/sn (vdd = 1.2 V).
* Ports: sp sn clk win vdd gnd.
* Target: win = 1 when |v(sp) - v(sn)| held on the reference edge exceeds the window (about 90 mV
*   at 1.2 V, sized in docs/notes/lockcmp-window.md), 0 inside it; one decision a cycle, held
*   until the next; input load under 5 fF a side (docs/interfaces.md). The window holds within one
*   5 mV step of the bench's sweep over a held common mode of 0.2 to 0.4 V (the sampler holds at
*   about 0.23 to 0.27 V); above about 0.5 V the tails' current sources run out of headroom and it
*   widens (at 0.6 V by 13 to 22 % at fast and typ, 47 % at slow), and a PMOS input cannot reach
*   0.8 V at 1.14 V (docs/notes/lockcmp-window.md).
* Topology: two comparators, each a PMOS preamp with four inputs into an NMOS StrongARM latch.
*   In comparator A one side of the preamp takes sp and vrn, the other sn and vrp: the second
*   side carries more current when v(sp) - v(sn) > vrp - vrn; comparator B takes sn and sp the
*   other way round. The input pair (sp, sn) and the reference pair (vrn, vrp) each have their own
*   tail, a current source from one bias: the two pairs carry equal currents whatever their gate
*   levels, so their gains match and the window is vrp - vrn (an rppd ratio times vdd) at any held
*   common mode, where one shared tail gave the pair with the lower gates more current (the
*   earlier cut: 82.5 mV at 0.2 V, 100 mV at 0.28 V). The preamp's drains d1/d2 rise from gnd;
*   the latch, on the full vdd, pulls low the output of the side whose drain rises first (outputs
*   rest high). A set/reset latch, w = NAND(tab, tbb, wb) and wb = NOT((kab OR kbb) AND w), with
*   tab/tbb the "outside" and kab/kbb the "inside" outputs, and an output inverter give win,
*   which changes once a cycle, after the decision, and holds through the reset phase.
* Clock: the comparators evaluate while ceb is low (ce high): ceb = NOT(clk delayed by an
*   rppd-cap_cmim RC), ce = NOT(ceb). Evaluation starts 0.72 to 0.93 ns after the hold edge
*   (fast to slow), after the pump's pulse, and ends at 0.76 to 0.87 of the cycle, in the
*   sampler's tracking phase, where the preamp's reset kick goes nowhere (the bench reads kickback
*   up to 0.74 of the cycle); the comparators decide 1.0 to 1.4 ns after the hold edge at 200 mV
*   of held difference, later near the window's edges.
* Sizes and reasons:
*   Inputs and reference inputs 1u/0.13u, all four alike, each pair's n-well on its own tail (no
*     body effect between the pairs, and a lower threshold for headroom): the smallest gate on
*     sp/sn.
*   Tails XTA/XTB 6u/0.3u, twice the 3u/0.3u diode XBD, which takes about 6 uA through 0.5u x
*     200u rppd (so about 12 uA a tail at rest): the widest that keeps the input load at the
*     earlier cut's (8u/0.3u: 1.57 fF at fast); the current charges d1/d2 to the latch's
*     threshold within about 0.3 ns at slow. XBC 10u x 10u
*     holds vbp while the switches toggle the tails' sources (without it, late decisions at slow).
*   Switch XT 4u/0.13u: the tails' common source m; with the switch open the preamp draws
*     nothing and its inputs sit at their cut-off level (input load 1.45 to 1.53 fF).
*   Reset of d1/d2 0.5u; latch XM/XN/XP 1u, precharge 0.5u (all l = 0.13u).
*   Divider: rppd w = 0.5u, l = 167u / 19u / 44u (about 87 / 9.9 / 23 kohm, 10 uA): vrp - vrn
*     is 0.0826 vdd (99 mV at 1.2 V); the window comes out about 8 % under it. One 5u x 5u
*     cap_cmim across vrp-vrn holds their difference against the reference pair's kickback, which
*     moves both alike (with two capacitors to gnd the divider's unequal impedances turned it into
*     a difference, and the window read 10 mV wider).
*   RC: rppd 0.5u x 45u with cap_cmim 5.2u x 5.2u (about 1 ns); the first inverter (2u / 2u)
*     squares the slow edge and drives the switches and resets, the second (2u / 1u) the latches'
*     precharge.
*   Set/reset latch gates n 0.5u to 1u / p 0.3u to 1u, tbb above tab in the NAND stack and kbb
*     above kab in the OAI's PMOS stack (the other order read the lower edge at least 12 mV inside the upper
*     at slow: the latches' outputs are loaded unequally by the stacks); output inverter 1u / 2u.
* Devices: 53 transistors, 5 rppd, 3 cap_cmim (the earlier cut 46, 4, 3).
* Estimated wire loads (ideal C, cw_*): ceb 3 fF and ce 3 fF (each spans both comparators),
*   win 2 fF. sp/sn wiring belongs to the sampler (its cw_sp/cw_sn).
* Bias: none from outside (divider and diode from vdd). Devices: all lv (no terminal sees more
*   than vdd).
* Figures: bench lockcmp (benches/lockcmp.sp); attempts: docs/notes/lockcmp-window.md.
.subckt lockcmp sp sn clk win vdd gnd
* ---- window reference: vdd - 87k - vrp - 9.9k - vrn - 23k - gnd
XR1 vdd vrp gnd rppd w=0.5u l=167u b=0
XR2 vrp vrn gnd rppd w=0.5u l=19u b=0
XR3 vrn gnd gnd rppd w=0.5u l=44u b=0
XCRD vrp vrn cap_cmim w=5u l=5u
* ---- tail bias: vbp from a diode on an rppd
XBD vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
XBR vbp gnd gnd rppd w=0.5u l=200u b=0
XBC vbp gnd cap_cmim w=10u l=10u
* ---- clock: ceb = NOT(clk delayed by an RC), ce = NOT(ceb)
XRD clk dr gnd rppd w=0.5u l=45u b=0
XCD dr gnd cap_cmim w=5.2u l=5.2u
XD1P ceb dr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD1N ceb dr gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCEP ce ceb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCEN ce ceb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* ---- comparator A: tab falls when v(sp) - v(sn) > vrp - vrn, kab otherwise
XA sp vrn sn vrp ce ceb vbp kab tab vdd gnd lockcmp_dt
* ---- comparator B: tbb falls when v(sn) - v(sp) > vrp - vrn, kbb otherwise
XB sn vrn sp vrp ce ceb vbp kbb tbb vdd gnd lockcmp_dt
* ---- set/reset latch: w = NAND(tab, tbb, wb); wb = NOT((kab OR kbb) AND w)
XL1P1 w tab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1P2 w tbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1P3 w wb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL1N1 w tbb l1a gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL1N2 l1a tab l1b gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL1N3 l1b wb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XL2P1 l2a kbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL2P2 wb kab l2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL2P3 wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL2N1 wb w l2b gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2N2 l2b kab gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2N3 l2b kbb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* ---- output: win = NOT(wb)
XOP win wb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XON win wb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* ---- estimated wire loads
cw_ceb ceb gnd 3f
cw_ce ce gnd 3f
cw_win win gnd 2f
.ends lockcmp

* One comparator: a PMOS preamp into an NMOS StrongARM latch.
* Preamp: a1/a2 the input pair (tail ta), b1/b2 the reference pair (tail tb), each tail a current
* source (gate vbp) from the switched node m; side 1 (a1, b1) into d1, side 2 (a2, b2) into d2,
* both held at gnd while ceb is high. Latch: NMOS inputs on d1/d2, outputs held at vdd while ce is
* low; the side whose two gates sum lower carries more current, and its output falls (o1 for
* side 1, o2 for side 2).
.subckt lockcmp_dt a1 b1 a2 b2 ce ceb vbp o1 o2 vdd gnd
XT m ceb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XTA ta vbp m vdd sg13_lv_pmos w=6u l=0.3u ng=1 m=1
XTB tb vbp m vdd sg13_lv_pmos w=6u l=0.3u ng=1 m=1
XI1 d1 a1 ta ta sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI2 d2 a2 ta ta sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 d1 b1 tb tb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR2 d2 b2 tb tb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XS1 d1 ceb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2 d2 ceb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1 p1 d1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 p2 d2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN1 o1 o2 p1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN2 o2 o1 p2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XP2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XQ1 o1 ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XQ2 o2 ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends lockcmp_dt
