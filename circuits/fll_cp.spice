* fll_cp: helper charge pump of the frequency-locked loop of nossclk, into the filter node ctl
*
* Ports: up dn en out ib vdd gnd
*   up, dn  CMOS pulses from pfd_dz (100 ps to a few ns): up sources I_fll into out, dn sinks it
*   en      CMOS enable (fll_en): low turns every current of the pump off
*   out     the filter node ctl, 0.2 to 1.0 V
*   ib      50 uA sourced into it by the bias block's vdd-side mirror (ib_fll), sunk here
* Targets: I_fll 50 to 100 uA either way (docs/interfaces.md); up and dn within a few % at
*   mid-range and within about 20 % at the ends of 0.2 to 1.0 V (the helper's gain only sets how
*   fast it pulls the frequency in); with up = dn = 0 nothing on out moves (the helper may stay
*   enabled in lock, in its dead zone); disabled, a few fF on ctl (the filter's C2 is 3 pF).
*
* Topology: current steering with the switches at the sources' drains. A PMOS source (60 uA) is
*   steered by a PMOS pair to out (up high) or to the dummy node dum; an NMOS source (60 uA) by an
*   NMOS pair from out (dn high) or from dum. dum is the tap of an rppd divider across vdd (about
*   vdd/2 from 7 kohm) whose foot switch opens with en low: the two quiet currents into dum cancel
*   to within their mismatch. An earlier pump held dum at out with a two-OTA buffer and matched up
*   to dn by a replica loop (84 devices, 0.3 pF on ctl from its sense node): the helper only acts
*   outside its dead zone during acquisition, where a few % of charge error move no figure of the
*   loop, so the buffer, the replica and their start-up timer went (docs/notes/fll_cp-redesign.md).
*   Bias: ib passes an en switch into the NMOS diode nb (5 units of 10 uA); the NMOS source (6
*   units) and a 20 uA feed of the PMOS diode vbp (3 units of the PMOS source's 6) mirror it.
*   en low: ib is steered into a second diode of nb's size (nbd), so that the bias block's mirror
*   output stays at the same voltage and current whether the helper is on or off: opening ib
*   drove that output into triode, and the gate charge it gave back at each enable moved the
*   bias block's other outputs (ib_vco) by a few % for about 1 us; nb is pulled to gnd, vbp to
*   vdd, the divider's foot opened (dum at vdd). Off, the pump draws its 50 uA of ib only.
*   Gate drivers: up -> inverter (ubx, the output switch) -> inverter (ux, the dummy switch);
*   dn -> inverter (dbx, the dummy switch) -> inverter (dx, the output switch).
*
* Sizes (all sg13_lv: no terminal pair sees more than vdd = 1.26 V):
*   NMOS source and mirrors: unit 4u/3u (10 uA); l = 3u against drain-induced barrier lowering at
*     out = 0.2 V (with 2u the dn current fell 10 % from 0.6 to 0.2 V); one finger width of 5 um
*     or less in every matched set (docs/notes/fll_cp-wide-finger-model.md). The PMOS diode's
*     feed XMNP is 3.8u, not 4u, so that up = dn at out = 0.6 V.
*   PMOS source and diode: unit 10u/1u in two fingers (10 uA): about 0.15 V of saturation voltage,
*     so the source still gives most of its current at out = 1.0 V on vdd = 1.14 V, with a third
*     of the drain capacitance of the earlier 30 um units (that charge is shared with out at the
*     start of each pulse, in proportion to |out - dum|: docs/notes/fll_cp-dummy-level.md).
*   Steering switches: PMOS 6u/0.13u, NMOS 3u/0.13u (six fingers each): about 30 mV at 60 uA.
*   Divider: two rppd 1u x 27u (about 7 kohm each): 3.5 kohm at dum holds a 5 uA quiet mismatch
*     to under 20 mV; 85 uA from vdd while enabled.
*   Input inverters n 1.4u / p 2.8u: 8.4 fF of input, under the 10 fF limit; smaller first stages
*     lost 100 ps pulses at the slow corner (docs/notes/fll_cp-short-pulses.md).
*   C_nb cap_cmim 30u x 30u on nb, against the NMOS source's drain kicks.
* Estimated wire loads: cw_vbp 5 fF, cw_nb 5 fF (bias lines across the sources, about 30 um);
*   cw_ubx, cw_ux, cw_dx, cw_dbx 2 fF (driver to switch gates). out's wire is the filter's cw_ctl.
* Figures: bench fll_cp (benches/fll_cp.sp); docs/datasheet.md, section Helper pump (generated).

.subckt fll_cp up dn en out ib vdd gnd
* enable
XEI1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XEI2 enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bias: ib -> en switch -> diode nb (5 units); PMOS diode vbp fed by 20 uA
XEN ib en nb gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XENB ib enb nbd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XBD nbd nbd gnd gnd sg13_lv_nmos w=4u l=3u ng=1 m=5
XB nb nb gnd gnd sg13_lv_nmos w=4u l=3u ng=1 m=5
XBK nb enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCBN nb gnd cap_cmim w=30u l=30u
XMNP vbp nb gnd gnd sg13_lv_nmos w=3.8u l=3u ng=1 m=2
XMPD vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=2
XPK vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* sources (60 uA each)
XNCS nc nb gnd gnd sg13_lv_nmos w=4u l=3u ng=1 m=6
XPCS pc vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=6
* gate drivers
XU1P ubx up vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XU1N ubx up gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XU2P ux ubx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XU2N ux ubx gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XD1P dbx dn vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XD1N dbx dn gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XD2P dx dbx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XD2N dx dbx gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* steering
XPSO out ubx pc vdd sg13_lv_pmos w=6u l=0.13u ng=6 m=1
XPSD dum ux pc vdd sg13_lv_pmos w=6u l=0.13u ng=6 m=1
XNSO out dx nc gnd sg13_lv_nmos w=3u l=0.13u ng=6 m=1
XNSD dum dbx nc gnd sg13_lv_nmos w=3u l=0.13u ng=6 m=1
* dummy node: divider across vdd, cut by its foot switch with en low
XRD1 vdd dum gnd rppd w=1u l=27u b=0
XRD2 dum dft gnd rppd w=1u l=27u b=0
XDF dft en gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 m=1
* estimated wire loads
cw_vbp vbp gnd 5f
cw_nb nb gnd 5f
cw_ubx ubx gnd 2f
cw_ux ux gnd 2f
cw_dx dx gnd 2f
cw_dbx dbx gnd 2f
.ends fll_cp
