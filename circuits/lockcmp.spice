* lockcmp: clocked window comparator on the sampler's held outputs sp/sn (vdd = 1.2 V).
* Ports: sp sn clk win vdd gnd.
* Topology: two PMOS source followers (bulk on source) buffer sp/sn; each follower drives two
*   equal rppd branches: one carries a cascoded NMOS sink current (the "d" tap, shifted down by
*   I*R, about 100 mV), the other carries none (the "r" tap, same impedance, no shift). Two NMOS
*   StrongARM comparators: A compares fpd with fnr (trips when v(sp) - v(sn) > shift), B compares
*   fnd with fpr (trips when v(sn) - v(sp) > shift). Their outputs are buffered by equal inverters
*   into a set/reset latch (qb = NOR(ta, tb, q); q = NOT(ka*kb + qb)) and an output inverter:
*   win = 1 when either comparator trips, 0 when both do not; it holds through the reset phase,
*   so it changes once a cycle, after the decision.
* Clock: the comparators evaluate on ce = clk delayed by an rppd-cap_cmim RC (both edges):
*   ce rises about 1.1 ns (typ; about 0.8 ns fast, 1.2 ns slow) after the hold edge, after the
*   pump's pulse (so its kickback misses the pump) and after the followers have recovered from the
*   tracking excursion; evaluation lasts half a cycle, into the next tracking phase.
* Sizes and reasons:
*   bias: XRB 120 um rppd from vdd into XNB (weak inversion): Iref = (vdd - Vgs)/Rb, about 14 uA;
*     the shift is Isink*Rs = (vdd - Vgs)*Rs/Rb: resistor ratio, moves only with vdd and Vgs.
*   XNP m=7 sets 33 uA in the PMOS diode XPD; XPSP/XPSN mirror it to each follower (16 um,
*     l = 0.5 um: weak inversion, low saturation voltage for headroom at high common mode).
*   followers XFP/XFN 8 um / 0.13 um, bulk on source: Vsg about 0.45 to 0.5 V, input load under
*     5 fF, about 20 uA each, enough slew to recover from the 10 GHz tracking swing in about 0.8 ns.
*   sinks XNSP/XNSN 3 x 4 um / 2 um with cascodes XKSP/XKSN (gate ncas from XPC/XNC): without the
*     cascode the shift rose 12 % from 0.2 to 0.6 V of common mode (output conductance).
*   Rs 14.4 um rppd (about 7.4 kohm), sink 12 to 14 uA: DC shift about 0.1 V; the r taps have the
*     same resistor and an off NMOS of the cascode's size so that both comparator inputs see the
*     same impedance and kickback. 9 fF cap_cmim on each tap halves the kickback at the inputs.
*   StrongARM: inputs 1.5 um / 0.15 um (small kickback), tail 2 um, latch 1 um, reset 0.5 um.
* Estimated wire loads (ideal C, cw_*): ce 2 fF (spans both comparators), fp and fn 1 fF each,
*   win 2 fF. sp/sn wiring belongs to the sampler (its cw_sp/cw_sn).
* Bias: none from outside; self-biased from vdd by XRB (about 14 uA), 213 uW at typ in all.
* Input common mode accepted: 0.2 to 0.5 V at every corner with the window at 100 +- 8 mV; at 0.6 V
*   the window widens (117 mV typ, 112 fast, 142 slow), since the upper follower's source runs out
*   of headroom below vdd. The sampler holds at about 0.25 to 0.30 V (its divider node vb).
* Simulated (benches/lockcmp.sp, bench lockcmp, common mode 0.28 V; build/dev/lockcmp.toml):
*   typ : win_lo/hi -102.5/+102.5 mV, kick 2.0 mV, 213 uW, input load 4.9 fF a side
*   slow: win_lo/hi  -97.5/+102.5 mV, kick 1.7 mV, 173 uW, 4.9 fF
*   fast: win_lo/hi -107.5/+107.5 mV, kick 2.3 mV, 272 uW, 4.8 fF
*   (5 mV sweep steps; at 0.2 V common mode: 102.5 / 97.5 / 107.5 mV; no wrong or late decision.)
*   A separate check with sp/sn tracking a 10 GHz sine of 0.3 V a side during clk low and holding
*   +-80 / +-120 mV read 0 / 1 correctly at 0.2 and 0.28 V common mode at typ, slow and fast, and
*   at 0.4 and 0.5 V at typ and slow; at 0.6 V it fails at typ and slow (reads 0 at 120 mV).
* Devices: all lv (no terminal sees more than vdd = 1.26 V).
.subckt lockcmp sp sn clk win vdd gnd
* ---- bias: I = (vdd - Vgs)/Rb into an NMOS diode; PMOS diode for the follower sources
XRB vdd nb gnd rppd w=0.5u l=120u b=0
XNB nb nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=3
XNP pd nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=7
XPD pd pd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XPC ncas pd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XNC ncas ncas gnd gnd sg13_lv_nmos w=1u l=2u ng=1 m=1
* ---- level-shifting PMOS followers (bulk on source), shift resistor and NMOS sink
XPSP fp pd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XFP gnd sp fp fp sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRSP fp fpd gnd rppd w=0.5u l=14.4u b=0
XKSP fpd ncas fpc gnd sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XNSP fpc nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=3
XRTP fp fpr gnd rppd w=0.5u l=14.4u b=0
XNTP fpr gnd gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XCDP fpd gnd cap_cmim w=2.5u l=2.5u
XCRP fpr gnd cap_cmim w=2.5u l=2.5u
XPSN fn pd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XFN gnd sn fn fn sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRSN fn fnd gnd rppd w=0.5u l=14.4u b=0
XKSN fnd ncas fnc gnd sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XNSN fnc nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=3
XRTN fn fnr gnd rppd w=0.5u l=14.4u b=0
XNTN fnr gnd gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XCDN fnd gnd cap_cmim w=2.5u l=2.5u
XCRN fnr gnd cap_cmim w=2.5u l=2.5u
* ---- clock: evaluate ce = clk delayed by an rppd-cap_cmim RC (both edges, about 1.1 ns)
XC1P c1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1N c1 clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC2P c2 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XC2N c2 c1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRD c2 dr gnd rppd w=0.5u l=45u b=0
XCD dr gnd cap_cmim w=5.2u l=5.2u
XD1P d1 dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XD1N d1 dr gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCEP ce d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XCEN ce d1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* ---- comparator A: trips (ta high) when fpd > fn, that is v(sp) - v(sn) > shift
XATL as ce gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XAI1 ax1 fpd as gnd sg13_lv_nmos w=1.5u l=0.15u ng=1 m=1
XAI2 ax2 fnr as gnd sg13_lv_nmos w=1.5u l=0.15u ng=1 m=1
XAN1 aon aop ax1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XAN2 aop aon ax2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XAP1 aon aop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XAP2 aop aon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XAR1 aon ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XAR2 aop ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XAR3 ax1 ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XAR4 ax2 ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XATP ta aon vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XATN ta aon gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XAKP ka aop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XAKN ka aop gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- comparator B: trips (tb high) when fnd > fp, that is v(sn) - v(sp) > shift
XBTL bs ce gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XBI1 bx1 fnd bs gnd sg13_lv_nmos w=1.5u l=0.15u ng=1 m=1
XBI2 bx2 fpr bs gnd sg13_lv_nmos w=1.5u l=0.15u ng=1 m=1
XBN1 bon bop bx1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XBN2 bop bon bx2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XBP1 bon bop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBP2 bop bon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XBR1 bon ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBR2 bop ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBR3 bx1 ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBR4 bx2 ce vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XBTP tb bon vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XBTN tb bon gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XBKP kb bop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XBKN kb bop gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- set/reset latch: qb = NOR(ta, tb, q); q = NOT((ka AND kb) OR qb)
XL1P1 l1a ta vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1P2 l1b tb l1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1P3 qb q l1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1N1 qb ta gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1N2 qb tb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1N3 qb q gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2P1 l2a ka vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL2P2 l2a kb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL2P3 q qb l2a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL2N1 q ka l2b gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XL2N2 l2b kb gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XL2N3 q qb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- output: win = NOT(qb)
XOP win qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XON win qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* ---- estimated wire loads
cw_ce ce gnd 2f
cw_fp fp gnd 1f
cw_fn fn gnd 1f
cw_win win gnd 2f
.ends lockcmp
