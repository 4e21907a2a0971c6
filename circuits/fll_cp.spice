* fll_cp: helper charge pump of the frequency-locked loop of nossclk, into the filter node ctl
*
* Ports: up dn en out ib vdd gnd
*   up   CMOS pulse from pfd_dz (100 ps to a few ns): sources I_fll into out (raises ctl)
*   dn   CMOS pulse from pfd_dz: sinks I_fll from out (lowers ctl)
*   en   CMOS enable (fll_en): low turns every current of the pump off
*   out  the filter node ctl, 0.2 to 1.0 V
*   ib   bias input: 50 uA sourced into it by the bias block's vdd-side mirror (ib_fll), sunk here
*        through a diode-connected NMOS; ib sits at 0.44 V (typ), 0.54 V (slow), 0.39 V (fast)
*   vdd  1.2 V +-5 %, gnd
*
* Topology:
*   - Current steering with the switches at the sources' drains: a PMOS source (60 uA, always on
*     while en is high) steered by a PMOS pair to out (up high) or to the dummy node dum; an NMOS
*     source (60 uA) steered by an NMOS pair from out (dn high) or from dum. dum is held at out by
*     a unity-gain buffer, so each source's drain node sits at the same voltage whichever way it is
*     steered and no charge moves between it and out when a pulse starts, anywhere in 0.2 to
*     1.0 V. With up = dn = 0 both output switches are off with their gates reverse-biased by the
*     source's drain voltage, so out sees only junction leakage.
*   - Up/dn matching over the output range: a one-third replica of the output path (PMOS source,
*     on-switch, node x, on-switch, NMOS source, 20 uA) and two OTAs, one with NMOS inputs for the
*     top of the range and one with PMOS inputs for the bottom, each folding both halves of its
*     pair onto vbp through mirrors (zero output when balanced and when cut off), trim the PMOS
*     bias vbp until x = out. The replica then sees the output paths' own drain voltages, and the
*     PMOS current follows the NMOS current at every out, whatever the NMOS source loses to its
*     drain voltage at 0.2 V or the PMOS source to its headroom at 1.0 V. The loop's capacitor
*     C_x goes from x to dum (the buffered copy of out), so that x follows out with no replica
*     current; its dominant pole sets a settling time of about 35 ns. C_x does not go to out:
*     x swings by up to 0.45 V while the loop starts after an enable, and through C_x it moved
*     out by 100 mV (docs/notes/fll_cp-enable-kick.md).
*   - Delayed sense connection: the gates that sense out (the out-side inputs of both OTA pairs
*     and of the buffer) sit on the node os, not on out. A transmission gate ties os to out while
*     en is low and again about 100 to 125 ns after en rises, when a timer has run down (the node
*     dl, precharged to vdd while en is low, discharged by a 3.7 uA NMOS mirror of nb, into a
*     NAND with en that drives the gate). In between, the loops start and settle against os held
*     on C_os, and the gate charge those four inputs take while their tails start (about 10 fC
*     each way) moves os, not out. After the connection os is out.
*   - Dummy buffer: the same pair of OTAs (os +, dum -) with output mirrors of four, driving dum
*     and a capacitor on it. In the quiet state the two sources' currents into dum cancel (the
*     replica loop matches them at out); during an up (dn) pulse the buffer gives (takes) the
*     other source's 60 uA.
*   - Bias: ib passes an en switch into the NMOS diode nb (5 units of 10 uA); the NMOS source
*     (6 units), replica (2), the OTA tails (2 each) and two 10-20 uA feeds (the PMOS diode on vbp
*     and the PMOS diode vbt for the PMOS-input OTAs' tails) mirror it.
*   - en low: ib is opened (the bias mirror saturates, no current flows), nb is pulled to gnd, vbp
*     and vbt to vdd, the replica's switches open, a transmission gate ties x to dum, so that C_x
*     holds no charge, and os is tied to out (the timer's node dl sits at vdd, its mirror off).
*   - Gate drivers: up -> inverter (the only input load) -> inverter (dummy switch gate ux) ->
*     inverter (output switch gate ubx); dn -> inverter (dummy switch gate dbx) -> inverter (output
*     switch gate dx). On both sides the dummy switch moves one inverter before the output switch:
*     at the start of a pulse the source's drain node floats for a moment and then gives to (or
*     takes from) out about what the pulse missed; at the end the dummy switch is on before the
*     output switch opens, so no current is lost.
*
* Sizes (all sg13_lv: no terminal pair sees more than vdd = 1.26 V):
*   - NMOS source and mirrors: unit 4u/2u (10 uA). l = 2u against drain-induced barrier lowering:
*     at out = 0.2 V the source keeps 0.17 V. One finger width in every matched set, 5 um or less
*     (the kit's model loses current in wide single fingers: docs/notes/fll_cp-wide-finger-model.md).
*     XMNP (the 20 uA feed of the PMOS diode) is w=3.7u, not 4u, so that vbp's native value already
*     gives up = dn at out = 0.6 V and the OTAs only correct the ends of the range.
*   - PMOS source, diode and replica: unit 30u/1u in six 5 um fingers (10 uA), near weak inversion
*     for about 0.1 V of saturation voltage: at out = 1.0 V and vdd = 1.14 V the source keeps about
*     0.11 V. 40u gave 4.4 % instead of 5.7 % of mismatch there but raised the charge lost on its
*     drain node (inj_fc -3.3 fC slow); 20u gave 8 %.
*   - Steering switches: PMOS 6u/0.13u, NMOS 3u/0.13u (six fingers each), about 30 mV at 60 uA;
*     twice that size doubled the junction leakage on out (0.63 nA at 125 C) and the gate charge.
*     Replica switches: the same fingers, one third of the count.
*   - OTAs: NMOS inputs 4u/1u with PMOS loads 8u/1u (low Vsg, so that the pair keeps its drain
*     headroom with its inputs at 1.0 V on 1.14 V); PMOS inputs 4u/0.5u with NMOS loads 1u/1u;
*     20 uA tails.
*   - C_x: cap_cmim 26u x 26u (about 1 pF), the replica loop's dominant pole. C_nb: 30u x 30u on
*     nb, against the NMOS source's drain kicks.
*   - Dummy buffer: the replica loop's OTAs with 20 uA tails and output mirrors m = 4, so that
*     it can give or take up to 80 uA; C_dum 26u x 26u (about 1 pF) is its dominant pole. Without
*     it (a diode as the up dummy, vdd as the dn dummy) a 1 ns up pulse gave 20 fC instead of
*     62 fC at out = 1.0 V and a dn pulse 43 instead of 55 fC at 0.2 V
*     (docs/notes/fll_cp-dummy-level.md).
*   - Timer: XTN 1.5u/2u (3/8 of a unit, about 3.7 uA), C_dl cap_cmim 20u x 20u (0.6 pF): the
*     connection comes 115 / 126 / 103 ns after en (typ / slow / fast), after the loops have
*     settled (en_settle_ns 67 to 80) and inside the bench's 200 ns window. NAND and inverter of
*     minimum devices. Sense gate XSN 0.5u/0.13u, XSP 1u/0.13u (as the x gate); C_os cap_cmim
*     12u x 12u (about 0.2 pF besides the four gates).
*   - Input inverter n 1.4u / p 2.8u: 8.4 fF of input (bench cin_up_ff, cin_dn_ff), the largest
*     under the 10 fF limit; smaller first stages lost 100 ps pulses at the slow corner
*     (docs/notes/fll_cp-short-pulses.md).
*
* Estimated wire loads: cw_vbp 10 fF and cw_nb 10 fF (bias lines across the source array and the
*   replica, about 60 um each); cw_ubx, cw_ux, cw_dx, cw_dbx 2 fF each (driver to switch gates,
*   about 15 um). The wire from out to ctl is part of the filter node's load.
* Bias: 50 uA into ib. Expects up and dn as CMOS 0/vdd pulses, en static CMOS, out held by the
*   filter between 0.2 and 1.0 V. Gives a current into out: +I_fll on up, -I_fll on dn. The
*   buffer's and OTAs' gates on os (tied to out) draw no DC current. The timer draws about
*   3.7 uA for the first 100 ns after an enable and nothing after.
*
* Simulated: bench benches/fll_cp.sp (bench fll_cp) at typ, slow and fast. Figures after the
*   enable-kick fix (typ / slow / fast; the 10-sample mismatch run at typ was not repeated):
*     iup_ua, idn_ua at 0.6 V            61.5, 61.4 / 59.3, 59.3 / 63.8, 63.6
*     mis_02_pct, mis_06_pct, mis_10_pct 1.7, 0.08, 0.22 / 4.6, 0.04, 5.7 / 1.5, 0.20, 0.05
*       (before the fix, 10 mismatch samples at typ: at most 6.1, 4.2, 3.6; 1 ns charge errors
*       within -4.0 to +4.4 %; inj_fc -0.64 to -0.23, inj_dn_fc +0.64 to +1.27)
*     leak_na (up = dn = 0, 0.6 V)       0.0024 / 0.41 / 0.0063  (0.36 at slow before the fix: the
*                                        sense gate's junctions on out)
*     off_leak_na (en low)               0.0013 / 0.41 / 0.0015  (junctions of the switches and the
*                                        sense gate on out; 0.77 at slow before, with x on out)
*     q_up_fc, q_dn_fc (1 ns, 0.6 V)     63.1, 62.9 / 61.2, 60.9 / 65.4, 65.1
*     1 ns charge errors at 0.2 V (up, dn) +3.0, -1.2 / +4.0, -1.1 / +2.3, -2.5 %
*     1 ns charge errors at 1.0 V (up, dn) -2.4, +2.4 / -10.3, +2.9 / -1.4, +2.5 %
*     inj_fc (100 ps up pulse less 100 ps x iup)  -0.36 / -2.4 / -0.09
*     inj_dn_fc (the same for dn)        +0.88 / +0.34 / +0.70
*     cin_up_ff, cin_dn_ff               8.4 / 8.0 / 8.8
*     step_settle_ns (out steps 0.2 V)   31 / 43 / 37;  step_xerr_mv 176 / 185 / 179 (x follows
*                                        dum, which lags a 0.2 V step of out in 1 ns)
*     en_settle_ns                       67 / 80 / 68
*     en_kick_mv, en_q_fc (out on the filter alone, 0.52 V)  0.23, 0.62 / 0.30, -0.70 / 0.31, 0.90
*       (before the fix 101.7, 9.2 / 98.1, 6.6 / 96.1, 11.3)
*     en_kick_02_mv, en_kick_10_mv (from 0.2 V and 1.0 V)  2.8, 4.2 / 2.5, 6.0 / 2.6, 3.4
*       (before the fix 53.9, 102.8 / 53.6, 101.3 / 54.1, 99.6)
*     en_con_ns                          115 / 126 / 103
*     fllcp_power_uw (quiet, with ib's 60 uW)  435 / 371 / 499;  off_power_uw 0.03 / 0.46 / 0.006
* What is left: at the slow corner a 100 ps up pulse gives 2.4 fC less than its width's worth
*   (the three-inverter up path slows it; 1 ns pulses are within 4 % at 0.6 V), and a 1 ns up
*   pulse at out = 1.0 V gives 10.3 % less (8.8 % before C_x moved to dum; the PMOS source keeps
*   about 0.1 V there). Both only shift the helper's dead-zone edge a little. At an enable the
*   gates on os settle to a charge that differs from their charge with en low by 5 to 12 fC at
*   the ends of the range (none at mid-range); the connection hands it to out, a kick of 2.5 to
*   6 mV from 0.2 V or 1.0 V (0.3 mV at 0.52 V). If out moves while os is held (up or dn pulses
*   in the first 100 ns after an enable), the connection also shares about 0.3 pF times that
*   move with out. With no pulse nothing switches: out sees the leakage above only, and in lock
*   en is low. Power is spent only while the helper is enabled.

.subckt fll_cp up dn en out ib vdd gnd
* enable
XEI1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XEI2 enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bias: ib -> en switch -> diode nb (5 units of 10 uA)
XEN ib en nb gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XB nb nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=5
XBK nb enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCBN nb gnd cap_cmim w=30u l=30u
* PMOS bias vbp: diode fed by 20 uA, trimmed by the OTAs
XMNP vbp nb gnd gnd sg13_lv_nmos w=3.7u l=2u ng=1 m=2
XMPD vbp vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=6 m=2
XPK vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* PMOS tail bias vbt for the PMOS-input OTA
XMNT vbt nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=1
XMPT vbt vbt vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1
XPK2 vbt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* delayed sense connection: the OTAs' and the buffer's out-side gates sit on os, tied to out by
* a transmission gate while en is low and again once the timer node dl has run down after en rose
XTP dl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XTN dl nb gnd gnd sg13_lv_nmos w=1.5u l=2u ng=1 m=1
XCDL dl gnd cap_cmim w=20u l=20u
XGA1 con en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGA2 con dl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGA3 con en ga gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGA4 ga dl gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XGB1 conb con vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XGB2 conb con gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSN os con out gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSP os conb out vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCOS os gnd cap_cmim w=12u l=12u
* sources
XNCS nc nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=6
XPCS pc vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=6 m=6
* replica (1/6 of the output path, both switches on): node x
XPR pr vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=6 m=2
XPRS x enb pr vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XNRS x en nr gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XNR nr nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=2
XCX x dum cap_cmim w=26u l=26u
XTXN x enb dum gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XTXP x en dum vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* OTA with NMOS inputs (x +, os -): current (I1 - I2) into vbp, zero when balanced or off
XONT otn nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=2
XON1 ona x otn gnd sg13_lv_nmos w=4u l=1u ng=1 m=1
XON2 onb os otn gnd sg13_lv_nmos w=4u l=1u ng=1 m=1
XOL1 ona ona vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XOL2 vbp ona vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XOL3 onb onb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XOL4 onc onb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XOL5 onc onc gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XOL6 vbp onc gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
* OTA with PMOS inputs (x +, os -): current (I2 - I1) into vbp, zero when balanced or off
XOPT otp vbt vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=2
XOP1 opa x otp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XOP2 opb os otp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XOM1 opa opa gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XOM2 vbp opa gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XOM3 opb opb gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XOM4 opc opb gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XOM5 opc opc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XOM6 vbp opc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
* gate drivers
XU1P ua up vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XU1N ua up gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XU2P ux ua vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XU2N ux ua gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XU3P ubx ux vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XU3N ubx ux gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XD1P dbx dn vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 m=1
XD1N dbx dn gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XD2P dx dbx vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XD2N dx dbx gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
* steering
XPSO out ubx pc vdd sg13_lv_pmos w=6u l=0.13u ng=6 m=1
XPSD dum ux pc vdd sg13_lv_pmos w=6u l=0.13u ng=6 m=1
XNSO out dx nc gnd sg13_lv_nmos w=3u l=0.13u ng=6 m=1
XNSD dum dbx nc gnd sg13_lv_nmos w=3u l=0.13u ng=6 m=1
* estimated wire loads
cw_vbp vbp gnd 10f
cw_nb nb gnd 10f
cw_ubx ubx gnd 2f
cw_ux ux gnd 2f
cw_dx dx gnd 2f
cw_dbx dbx gnd 2f
* dummy node dum: both sources' dummy branch, held at out by a unity-gain buffer (two OTAs
* as above, os +, dum -, with output mirrors of four)
XBNT bnt nb gnd gnd sg13_lv_nmos w=4u l=2u ng=1 m=2
XBN1 bna os bnt gnd sg13_lv_nmos w=4u l=1u ng=1 m=1
XBN2 bnb dum bnt gnd sg13_lv_nmos w=4u l=1u ng=1 m=1
XBL1 bna bna vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XBL2 dum bna vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=4
XBL3 bnb bnb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XBL4 bnc bnb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XBL5 bnc bnc gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XBL6 dum bnc gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=4
XBPT bpt vbt vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=2
XBP1 bpa os bpt vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XBP2 bpb dum bpt vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XBM1 bpa bpa gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XBM2 dum bpa gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=4
XBM3 bpb bpb gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XBM4 bpc bpb gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XBM5 bpc bpc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XBM6 dum bpc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=4
XCD dum gnd cap_cmim w=26u l=26u
.ends fll_cp
