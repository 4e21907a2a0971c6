* lockcmp: clocked window comparator on the sampler's held outputs sp/sn (vdd = 1.2 V).
* Ports: sp sn clk win vdd gnd.
* Target: win = 1 when |v(sp) - v(sn)| held on the reference edge exceeds about 100 mV (the lock
*   window of the logic's lock and loss-of-lock detection), 0 inside it; one decision a cycle,
*   held until the next; input load under 5 fF a side (docs/interfaces.md); held common mode
*   0.2 to 0.5 V (the sampler holds at about 0.25 to 0.30 V).
* Topology: two PMOS-input StrongARM comparators with four inputs each. In comparator A one side
*   takes sp and vrn, the other sn and vrp: the second side wins when v(sp) - v(sn) > vrp - vrn;
*   comparator B takes sn and sp the other way round. vrp and vrn are taps of an rppd divider
*   across vdd (about 0.34 and 0.23 V at 1.2 V): the window is a resistor ratio times vdd, and
*   the reference pair sits at the sampler's held common mode, where both pairs have the same gm;
*   a held common mode below it gives the input pair more gm and a narrower window, above it a
*   wider one, and from about 0.5 V the input pair runs out of gate drive (no decision). Outputs
*   rest low in reset; the winner rises. A set/reset latch, qb = NOR(ta, tb, q) and
*   q = NOT((ka AND kb) OR qb), with ta/tb the "outside" and ka/kb the "inside" outputs, and an
*   output inverter give win, which changes once a cycle, after the decision, and holds through
*   the reset phase.
*   The earlier comparator (78 devices) level-shifted sp/sn through PMOS followers and resistor
*   taps into NMOS comparators; the PMOS inputs take the low common mode directly.
* Clock: the comparators evaluate while ceb is low, ceb = NOT(clk delayed by an rppd-cap_cmim RC):
*   evaluation starts about 1 ns after the hold edge, after the pump's pulse (whose charge the
*   comparators' kickback on sp/sn must not reach), and lasts about half a cycle; sp/sn are
*   reacquired in the next tracking phase, so the kickback after the decision goes nowhere.
* Sizes and reasons:
*   Inputs and reference inputs 1u/0.13u, all four alike (gm matched; the smallest gate on sp/sn,
*     whose kickback the held nodes take: 2u/0.15u doubled it); tail 4u; latch PMOS 2u, NMOS 1u;
*     reset NMOS 0.5u (all l = 0.13u).
*   Divider: rppd w = 0.5u, l = 167u / 21u / 44u (about 87 / 11 / 23 kohm): 10 uA, the ratio set
*     for a 100 mV window at the held common mode (the pairs' kickback narrows it from the
*     divider's 110 mV); 3u x 3u cap_cmim on vrp and vrn: larger ones held the references still
*     while sp/sn took the kickback, which widened the window by 20 %.
*   RC: rppd 0.5u x 45u with cap_cmim 5.2u x 5.2u (about 1 ns); the inverter after it squares the
*     slow edge, the last one (2u/4u) drives both tails and eight reset gates.
*   Latch gates n 0.5u / p 1u; output inverter 1u / 2u.
* Estimated wire loads (ideal C, cw_*): ceb 3 fF (spans both comparators), win 2 fF.
*   sp/sn wiring belongs to the sampler (its cw_sp/cw_sn).
* Bias: none from outside (the divider from vdd). Devices: all lv (no terminal sees more than vdd).
* Figures: bench lockcmp (benches/lockcmp.sp); docs/datasheet.md (generated).
.subckt lockcmp sp sn clk win vdd gnd
* ---- window reference: vdd - 87k - vrp - 10k - vrn - 23k - gnd
XR1 vdd vrp gnd rppd w=0.5u l=167u b=0
XR2 vrp vrn gnd rppd w=0.5u l=21u b=0
XR3 vrn gnd gnd rppd w=0.5u l=44u b=0
XCRP vrp gnd cap_cmim w=3u l=3u
XCRN vrn gnd cap_cmim w=3u l=3u
* ---- clock: ceb = NOT(clk delayed by an RC)
XC1P c1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1N c1 clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRD c1 dr gnd rppd w=0.5u l=45u b=0
XCD dr gnd cap_cmim w=5.2u l=5.2u
XD1P d1 dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XD1N d1 dr gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCEP ceb d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XCEN ceb d1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* ---- comparator A: ta rises when v(sp) - v(sn) > vrp - vrn, ka otherwise
XA sp vrn sn vrp ceb ka ta vdd gnd lockcmp_sa
* ---- comparator B: tb rises when v(sn) - v(sp) > vrp - vrn, kb otherwise
XB sn vrn sp vrp ceb kb tb vdd gnd lockcmp_sa
* ---- set/reset latch: qb = NOR(ta, tb, q); q = NOT((ka AND kb) OR qb)
XL1P1 l1a ta vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1P2 l1b tb l1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1P3 qb q l1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1N1 qb ta gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1N2 qb tb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1N3 qb q gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2P1 l2a ka vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL2P2 l2a kb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL2P3 q qb l2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL2N1 q ka l2b gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2N2 l2b kb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2N3 q qb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- output: win = NOT(qb)
XOP win qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XON win qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* ---- estimated wire loads
cw_ceb ceb gnd 3f
cw_win win gnd 2f
.ends lockcmp

* One PMOS-input StrongARM with two input pairs: side 1 takes a1 and b1, side 2 a2 and b2; while
* ceb is low the side whose two gates sum lower wins, and its output rises (o1 for side 1, o2 for
* side 2); while ceb is high both outputs and both internal nodes are held at gnd.
.subckt lockcmp_sa a1 b1 a2 b2 ceb o1 o2 vdd gnd
XT t ceb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XI1 x1 a1 t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 x1 b1 t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI2 x2 a2 t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR2 x2 b2 t vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XP1 o1 o2 x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XP2 o2 o1 x2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 o1 o2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN2 o2 o1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS1 o1 ceb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS2 o2 ceb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS3 x1 ceb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XS4 x2 ceb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends lockcmp_sa
