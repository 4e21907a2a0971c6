* pump - transconductance charge pump of the sub-sampling phase detector
*
* Ports: sp sn pul pulb out ib vdd gnd
*   sp, sn   held samples from the sampler (common mode about 0.25 to 0.30 V)
*   pul/pulb the pulser's complementary pulse (pul high for tau, about 300 ps, after clk rises)
*   out      the filter node ctl (0.2 to 1.0 V; cascodes saturated from about 0.35 to 0.85 V)
*   ib       50 uA bias input (ib_cp, from a vdd-side mirror), sunk by the diode XB0
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A: a differential pair converts the held voltage into
* current, cascode mirrors divert it into the loop filter, and outside the pulse the UP and DN
* currents are steered to a dummy node held near ctl, so that no charge is shared with the filter):
*   PMOS pair XP1/XP2 (tail XPT, 40 uA) -> low-voltage cascode NMOS diodes XN1/XN1C, XN2/XN2C
*   DN: XDN/XDNC mirror the sn branch (1:2) and sink from xdn; UP: XM1/XM1C copy the sp branch into
*   the PMOS low-voltage cascode mirror XPU/XPUC, whose output XUP/XUPC (1:2) sources into xup.
*   Steering: XSDO/XSUO connect xdn/xup to out while pul is high, XSDD/XSUD to the dummy node dum
*   while pulb is high. dum is held at out by two 5-transistor unity followers in parallel, one with
*   an NMOS input (XOT1, XO1-XO4) and one with a PMOS input (XOT2, XO5-XO8), so that it follows ctl
*   over the whole 0.2 to 1.0 V range; XCD smooths it.
*   Sign: out current = UP - DN = Gm (sn - sp) during the pulse. The loop therefore locks on the
*   rising crossing of v(tp) - v(tn): an oscillator that lags (crossing after the sample) leaves
*   sp < sn and the pump sources charge into ctl, which speeds the oscillator up (Kvco > 0).
*
* Sizes and reasons
*   XP1/XP2  lv PMOS 8u/0.2u, 2 fingers, 22 uA each: PMOS because the held common mode is near
*            0.25 V. Wide, to raise gm/Id: the pump's offset referred to the held difference is
*            (mirror mismatch) x (standing current) / Gm, so a larger gm for the same current cuts it;
*            2u/0.2u gave 1.7 ps rms of static phase error under mismatch, 8u/0.2u 1.3 ps rms
*            (docs/notes/sspd-pump-mismatch.md). Its gate, about 15 fF, is most of the hold node.
*   XN*, XM1 lv NMOS units 1u/0.3u (4 per branch), XPU units 2u/0.3u (4): the branch currents run the
*            mirror nodes fast enough to settle within the pulse; outputs XDN and XUP are 2 units, so
*            UP and DN are 11 uA each; the effective Gm over the 300 ps pulse is 57 uS at typical
*            (38 slow, 77 fast), below the DC value because the UP path (two mirrors) settles more
*            slowly than the DN path within the pulse.
*   Cascodes XN1C, XN2C, XM1C, XDNC share vbn (XVBN 0.3u/1.2u fed 10 uA by XPVB), and XPUC, XUPC
*            share vbp (XVBP 0.5u/1.2u, 10 uA from XNVB): every mirror device then has the same
*            drain voltage as its reference, which removed a 1.3 uA UP/DN offset that L = 0.3 um
*            devices gave without them (docs/notes/sspd-pump-mirror-offset.md).
*   XSDO/XSDD lv NMOS 0.3u/0.13u and XSUO/XSUD lv PMOS 0.6u/0.13u: the least that carries 11 uA with
*            about 0.1 V across; small channel charge and small xup/xdn capacitance.
*   Follower OTAs: tails 10 uA (XOT1 from ib, XOT2 from pb); XCD cap_cmim 5u x 5u (about 38 fF).
*   XB0 5 x 1u/0.5u (ib node about 0.43 V), XB1 2 units (20 uA) into XPB 2 x 2u/0.5u, XPT 4 units.
*
* Estimated wire loads (ideal C, named cw_*): cw_out 2 fF (switches to the cell's out pin),
*   cw_dum 2 fF (dummy node).
*
* Bias: ib 50 uA. Supply: vdd about 0.16 mA (tail 40 uA, mirrors, cascode biases, followers).
*
* Simulated: DC, pul high, sp = sn = 0.27 V, no mismatch: UP - DN at out = 0.6 V is 33 nA (typ),
*   0.47 uA (slow), 0.16 uA (fast); over out = 0.2 to 1.0 V it runs from +1.8 to -1.5 uA (typ),
*   +2.5 to -3.0 uA (slow), +1.4 to -1.0 uA (fast), the cascodes leaving saturation at the ends.
*   In the cell with the sampler: figures in circuits/sspd_cp.spice.
.subckt pump sp sn pul pulb out ib vdd gnd
XB0 ib ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=5
XB1 pb ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=2
XPB pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XPT tail pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4
XP1 d1 sp tail vdd sg13_lv_pmos w=8u l=0.2u ng=2 m=1
XP2 d2 sn tail vdd sg13_lv_pmos w=8u l=0.2u ng=2 m=1
XN1 n1m d1 gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=4
XN1C d1 vbn n1m gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=4
XN2 n2m d2 gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=4
XN2C d2 vbn n2m gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=4
XDN xdnm d2 gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=2
XDNC xdn vbn xdnm gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=2
XSDO out pul xdn gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSDD dum pulb xdn gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM1 m1m d1 gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=4
XM1C pg vbn m1m gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=4
XPU pm pg vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=4
XPUC pg vbp pm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=4
XUP xupm pg vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=2
XUPC xup vbp xupm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=2
XSUO out pulb xup vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XSUD dum pul xup vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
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
cw_out out gnd 2f
cw_dum dum gnd 2f
.ends pump
