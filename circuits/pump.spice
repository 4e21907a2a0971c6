* pump - transconductance charge pump of the sub-sampling phase detector
*
* Ports: sp sn pul pulb out ib vdd gnd
*   sp, sn   held samples from the sampler (common mode about 0.22 to 0.25 V)
*   pul/pulb the pulser's complementary pulse (pul high for tau, about 300 ps at code 8, starting
*            about 0.4 ns after clk rises, once the pump has settled)
*   out      the filter node ctl (0.2 to 1.0 V; cascodes saturated from about 0.35 to 0.85 V)
*   ib       50 uA bias input (ib_cp, from a vdd-side mirror), sunk by the diode XB0
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A: a differential pair converts the held voltage into
* current, cascode mirrors divert it into the loop filter, and outside the pulse the UP and DN
* currents are steered to a dummy node held near ctl, so that no charge is shared with the filter):
*   PMOS pair XP1/XP2 (tail XPT, 160 uA) -> low-voltage cascode NMOS diodes XN1/XN1C, XN2/XN2C
*   DN: XDN/XDNC mirror the sn branch (12:2) and sink from xdn; UP: XM1/XM1C copy the sp branch
*   (12:2) into the PMOS low-voltage cascode mirror XPU/XPUC, whose output XUP/XUPC (2:2) sources
*   into xup.
*   Steering: XSDO/XSUO connect xdn/xup to out while pul is high, XSDD/XSUD to the dummy node dum
*   while pulb is high. dum is held at out by two 5-transistor unity followers in parallel, one with
*   an NMOS input (XOT1, XO1-XO4) and one with a PMOS input (XOT2, XO5-XO8), so that it follows ctl
*   over the whole 0.2 to 1.0 V range; XCD smooths it.
*   Sign: out current = UP - DN = Gm (sn - sp) during the pulse. The loop therefore locks on the
*   rising crossing of v(tp) - v(tn): an oscillator that lags (crossing after the sample) leaves
*   sp < sn and the pump sources charge into ctl, which speeds the oscillator up (Kvco > 0).
*
* Sizes and reasons
*   Target: the pump's current settles after the hold edge BEFORE the pulse starts (the pulser
*   delays its pulse for it: circuits/pulser.spice), so that the charge of a cycle is the settled
*   current times the pulse width: no memory of the cycles before, and a pulse-width trim that
*   scales the charge as it scales the width. The mirrors of the first landing (1.5u/0.45u units at
*   5 uA, 8 a branch) came within 0.2 uA of their final current only 0.86 ns (DN) and 1.9 ns (UP)
*   after a held step, past the pulse; their charge then carried several cycles before it, which
*   the model's kss read from a moving phase did not see, and which a shorter pulse moved along a
*   curved charge-phase line (the trim's gain did not follow its code:
*   docs/notes/loop-bandwidth-settled-pump.md). Now UP - DN is within 0.2 uA 224 / 264 / 281 ps
*   after the hold at typ / slow / fast (pump alone, ideal bias), against the pulse's start at
*   about 400 / 530 / 300 ps (docs/notes/sspd-settle-in-pulse.md, attempts 1 and 3).
*   XP1/XP2  lv PMOS 16u/0.2u, 4 fingers, 80 uA each (tail XPT 16 units, 160 uA): PMOS because the
*            held common mode is near 0.23 V; wide, for gm/Id near 20 (the mirrors' offset divides
*            by it) and for its own threshold mismatch. Its gate, about 30 fF, is most of the hold node.
*   XN1/XN1C, XN2/XN2C  lv NMOS units 1.5u/0.3u, 12 a branch: 6.7 uA a unit, shorter than the first
*            landing's 0.45u for speed at the same current density per area.
*   XDN, XM1 (and their cascodes) 2 units: the output copies 2/12 of each branch (about 13 uA), the
*            mirror's output node small; XPU/XUP (3u/0.3u) 2:2. Offset referred to the held
*            difference is the mirrors' relative mismatch over gm/Id of the pair; the output
*            devices, with the least area, dominate it (docs/notes/sspd-settle-in-pulse.md).
*   Cascodes XN1C, XN2C, XM1C, XDNC share vbn (XVBN 0.3u/0.55u fed 10 uA by XPVB), and XPUC, XUPC
*            share vbp (XVBP 0.55u/0.5u, 10 uA from XNVB): diodes of the units' length class keep
*            every mirror device saturated at every corner (the first landing's long 1.2u diodes
*            left XDNC in triode at slow), each mirror device at its reference's drain voltage.
*   XSDO/XSDD lv NMOS 1.8u/0.13u and XSUO/XSUD lv PMOS 5.4u/0.13u: wide enough that the change-over
*            of xdn/xup from dum to out leaves least charge at zero held difference (the steering
*            charge: same note, attempt 3).
*   Follower OTAs: tails 40 uA (XOT1, 4 units from ib) and 60 uA (XOT2, 6 units from pb), above the
*            largest UP - DN, so that dum follows out while the pump steers into it; XCD cap_cmim
*            5u x 5u (about 38 fF).
*   XB0 5 x 1u/0.5u (ib node about 0.43 V), XB1 4 units (40 uA) into XPB 4 x 2u/0.5u, XPT 16 units.
*
* Estimated wire loads (instances Xcw_* of the subcircuit wireload, circuits/wireload.spice):
*   out 2 fF (switches to the cell's out pin), dum 2 fF (dummy node); empty in the drawn cell's
*   configuration (circuits/wireload_drawn.spice), whose extraction carries the wiring.
*
* Bias: ib 50 uA. Supply: vdd about 0.43 mA (tail 160 uA, mirrors, cascode biases, followers 100 uA).
* Figures: docs/datasheet.md (generated), from benches/sspd.sp with the sampler in sspd_cp.
.subckt pump sp sn pul pulb out ib vdd gnd
XB0 ib ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=5
XB1 pb ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=4
XPB pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4
XPT tail pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=16
XP1 d1 sp tail vdd sg13_lv_pmos w=16u l=0.2u ng=4 m=1
XP2 d2 sn tail vdd sg13_lv_pmos w=16u l=0.2u ng=4 m=1
XN1 n1m d1 gnd gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=12
XN1C d1 vbn n1m gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=12
XN2 n2m d2 gnd gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=12
XN2C d2 vbn n2m gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=12
XDN xdnm d2 gnd gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=2
XDNC xdn vbn xdnm gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=2
XSDO out pul xdn gnd sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XSDD dum pulb xdn gnd sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XM1 m1m d1 gnd gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=2
XM1C pg vbn m1m gnd sg13_lv_nmos w=1.5u l=0.3u ng=1 m=2
XPU pm pg vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=2
XPUC pg vbp pm vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=2
XUP xupm pg vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=2
XUPC xup vbp xupm vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=2
XSUO out pulb xup vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1
XSUD dum pul xup vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 m=1
XVBN vbn vbn gnd gnd sg13_lv_nmos w=0.3u l=0.55u ng=1 m=1
XPVB vbn pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XVBP vbp vbp vdd vdd sg13_lv_pmos w=0.55u l=0.5u ng=1 m=1
XNVB vbp ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XOT1 ot1 ib gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=4
XO1 oa out ot1 gnd sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XO2 dum dum ot1 gnd sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XO3 oa oa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4
XO4 dum oa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4
XOT2 ot2 pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=6
XO5 ob out ot2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6
XO6 dum dum ot2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6
XO7 ob ob gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=6
XO8 dum ob gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=6
XCD dum gnd cap_cmim w=5u l=5u
Xcw_out out gnd wireload c=2f
Xcw_dum dum gnd wireload c=2f
.ends pump
