* pump - transconductance charge pump of the sub-sampling phase detector
*
* Ports: sp sn pul pulb out ib vdd gnd
*   sp, sn   held samples from the sampler (common mode about 0.22 to 0.25 V)
*   pul/pulb the pulser's complementary pulse (pul high for tau, about 300 ps at code 8, after clk rises)
*   out      the filter node ctl (0.2 to 1.0 V; cascodes saturated from about 0.35 to 0.85 V)
*   ib       50 uA bias input (ib_cp, from a vdd-side mirror), sunk by the diode XB0
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A: a differential pair converts the held voltage into
* current, cascode mirrors divert it into the loop filter, and outside the pulse the UP and DN
* currents are steered to a dummy node held near ctl, so that no charge is shared with the filter):
*   PMOS pair XP1/XP2 (tail XPT, 80 uA) -> low-voltage cascode NMOS diodes XN1/XN1C, XN2/XN2C
*   DN: XDN/XDNC mirror the sn branch (8:5) and sink from xdn; UP: XM1/XM1C copy the sp branch into
*   the PMOS low-voltage cascode mirror XPU/XPUC, whose output XUP/XUPC (8:5) sources into xup.
*   Steering: XSDO/XSUO connect xdn/xup to out while pul is high, XSDD/XSUD to the dummy node dum
*   while pulb is high. dum is held at out by two 5-transistor unity followers in parallel, one with
*   an NMOS input (XOT1, XO1-XO4) and one with a PMOS input (XOT2, XO5-XO8), so that it follows ctl
*   over the whole 0.2 to 1.0 V range; XCD smooths it.
*   Sign: out current = UP - DN = Gm (sn - sp) during the pulse. The loop therefore locks on the
*   rising crossing of v(tp) - v(tn): an oscillator that lags (crossing after the sample) leaves
*   sp < sn and the pump sources charge into ctl, which speeds the oscillator up (Kvco > 0).
*
* Sizes and reasons
*   Target: the held difference at which the charge per cycle is zero must stay within about 1 ps
*   of held slope (8 to 17 mV/ps over the corners) under mismatch, untrimmed. Referred to the
*   held difference, the mirrors' offset is (their relative current mismatch) / (gm/Id of the pair),
*   whatever the current; it shrinks with the mirror devices' area, and the mirror nodes' speed
*   sets their area per uA. So the pump runs at twice the first landing's current with mirror
*   devices of 1.5x the width and length: area per device 4.5x, the same nodes' speed per uA within
*   about 2x (docs/notes/sspd-pump-mismatch.md). These mirrors do not settle inside the pulse,
*   which starts about 50 ps after the hold edge and lasts 214 to 414 ps at code 8: after a held
*   step (pump alone, typ) DN is within 0.2 uA of its final current after 0.86 ns and UP (two
*   mirrors) after 1.9 ns, half of the step taking 311 and 951 ps, so over the pulse the pump's
*   slope is a fraction of its DC Gm (docs/notes/sspd-settle-in-pulse.md,
*   docs/notes/sspd-fast-corner-split.md). A pump that settles inside its pulse is open.
*   XP1/XP2  lv PMOS 16u/0.2u, 4 fingers, 40 uA each: PMOS because the held common mode is near
*            0.23 V; wide, for gm/Id near 20 (the mirrors' offset divides by it) and for its own
*            threshold mismatch. Its gate, about 30 fF, is most of the hold node.
*   XN*, XM1 lv NMOS units 1.5u/0.45u (8 per branch), XPU units 3u/0.45u (8): 5 uA a unit (moderate
*            inversion, as the first landing's 1u/0.3u units at 5.5 uA), 1.5x longer for matching.
*   XDN, XUP 5 units: 25 uA out of the 40 uA branches. With 3 units (15 uA) the detector's charge
*            per cycle near its zero rose by only 0.15 fC/ps at typ (ctl 0.45 V, where the loop
*            now locks), and the transistor loop took over 100 ns to come down from a 10 ps start;
*            5 units give 0.33 fC/ps and move the zero from +1.6 to +0.6 ps at typ (+2.5 to +1.6 ps
*            at slow), on a stiff tank stand-in (the note "The transistor loop at typ: a start-up creep
*            met at the enable, and a weak detector slope").
*   Cascodes XN1C, XN2C, XM1C, XDNC share vbn (XVBN 0.3u/1.2u fed 10 uA by XPVB), and XPUC, XUPC
*            share vbp (XVBP 0.5u/1.2u, 10 uA from XNVB): every mirror device then has the same
*            drain voltage as its reference (docs/notes/sspd-pump-mirror-offset.md).
*   XSDO/XSDD lv NMOS 0.45u/0.13u and XSUO/XSUD lv PMOS 0.9u/0.13u: sized for 15 uA with about
*            0.1 V across (about 0.17 V at 25 uA); small channel charge and xup/xdn capacitance.
*   Follower OTAs: tails 10 uA (XOT1 from ib, XOT2 from pb); XCD cap_cmim 5u x 5u (about 38 fF).
*   XB0 5 x 1u/0.5u (ib node about 0.43 V), XB1 2 units (20 uA) into XPB 2 x 2u/0.5u, XPT 8 units.
*
* Estimated wire loads (instances Xcw_* of the subcircuit wireload, circuits/wireload.spice):
*   out 2 fF (switches to the cell's out pin), dum 2 fF (dummy node); empty in the drawn cell's
*   configuration (circuits/wireload_drawn.spice), whose extraction carries the wiring.
*
* Bias: ib 50 uA. Supply: vdd about 0.27 mA (tail 80 uA, mirrors, cascode biases, followers).
* Figures: docs/datasheet.md (generated), from benches/sspd.sp with the sampler in sspd_cp.
.subckt pump sp sn pul pulb out ib vdd gnd
XB0 ib ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=5
XB1 pb ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=2
XPB pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XPT tail pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8
XP1 d1 sp tail vdd sg13_lv_pmos w=16u l=0.2u ng=4 m=1
XP2 d2 sn tail vdd sg13_lv_pmos w=16u l=0.2u ng=4 m=1
XN1 n1m d1 gnd gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=8
XN1C d1 vbn n1m gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=8
XN2 n2m d2 gnd gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=8
XN2C d2 vbn n2m gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=8
XDN xdnm d2 gnd gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=5
XDNC xdn vbn xdnm gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=5
XSDO out pul xdn gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XSDD dum pulb xdn gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XM1 m1m d1 gnd gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=8
XM1C pg vbn m1m gnd sg13_lv_nmos w=1.5u l=0.45u ng=1 m=8
XPU pm pg vdd vdd sg13_lv_pmos w=3u l=0.45u ng=1 m=8
XPUC pg vbp pm vdd sg13_lv_pmos w=3u l=0.45u ng=1 m=8
XUP xupm pg vdd vdd sg13_lv_pmos w=3u l=0.45u ng=1 m=5
XUPC xup vbp xupm vdd sg13_lv_pmos w=3u l=0.45u ng=1 m=5
XSUO out pulb xup vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XSUD dum pul xup vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XVBN vbn vbn gnd gnd sg13_lv_nmos w=0.3u l=1.2u ng=1 m=1
XPVB vbn pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XVBP vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=1.2u ng=1 m=1
XNVB vbp ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XOT1 ot1 ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XO1 oa out ot1 gnd sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XO2 dum dum ot1 gnd sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XO3 oa oa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XO4 dum oa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XOT2 ot2 pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XO5 ob out ot2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XO6 dum dum ot2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XO7 ob ob gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XO8 dum ob gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XCD dum gnd cap_cmim w=5u l=5u
Xcw_out out gnd wireload c=2f
Xcw_dum dum gnd wireload c=2f
.ends pump
