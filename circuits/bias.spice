* bias: the on-chip current reference of nossclk, with a PMOS mirror for every block's ib input.
*
* Ports: en div_en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc vdd gnd
*   en       CMOS level (0/vdd): high runs the reference (the IP ties it to vdd); low turns every
*            output current, the core and the vmid divider off
*   div_en   CMOS level (0/vdd), the dividers' enable: low cuts ib_d2 and ib_d3 (the second and
*            third div2_cml cells then draw leakage only); ib_d1 stays on, as the first cell does
*            (it is the tank's load, which must not change in lock)
*   ib_*     current outputs: each SOURCES 50 uA into a block's diode-connected NMOS or npn at
*            0.3 V to 0.9 V. ib_vco, ib_sf, ib_d1, ib_d2, ib_d3, ib_ob come from sg13_hv PMOS
*            mirrors on vcc; ib_cp and ib_fll from long sg13_lv PMOS mirrors on vdd
*   vmid     vdd/2 from an rppd divider (52 kohm source, 1 pF to gnd), a DC reference
*   vcc, vdd, gnd   1.5 V and 1.2 V supplies, ground
* Targets: 50 uA at every output within about +-6 % over the corners; no output moved by a step, an
*   enable or RF on another, or on its own output voltage; the vcc outputs settle within some 10 ns.
*
* Topology
*   1. Constant-gm (beta-multiplier) core on vdd: MN1 (diode) and MN2 (4 times MN1's width, with the
*      rppd R in its source) under the PMOS mirror MP1/MP2; a current I1 of about 9.4 uA a branch,
*      which follows 1/(mu R^2) and rises about twofold from -40 C to 125 C.
*   2. A Vgs/R branch: MP3 copies I1 into MNa (weak inversion); the follower MNb holds Vgs(MNa)
*      across R2, so that it draws I2 = Vgs/R2 (about 14.6 uA), which falls with temperature.
*   3. The sum: MN3 (half of MN1) adds I1/2 to I2 in the diode MPs on vdd (20 uA). A quarter of the
*      sum is constant-gm and three quarters Vgs/R: the temperature slopes cancel, and the
*      resistor's process spread is partly offset by the constant-gm part at the slow and fast corners.
*   4. vdd outputs ib_cp, ib_fll: 5 units each, each on a diode of its own (MPv, MPw: 20 uA from
*      the NMOS mirror of step 5 through an hv cascode), its gate behind 40 kohm (a 0.3 us low-pass
*      with the 7 pF of gate). The helper pump opens its ib input when disabled, so ib_fll swings
*      between vdd and 0.5 V and its device leaves and re-enters saturation. While the gates hung
*      on the sum diode, which also feeds the vcc side, that gate charge moved ib_cp by 10 % and
*      every vcc output by 5 % for about 1 us (the oscillator's start-up creep:
*      docs/notes/bias-vdd-gate-kick.md, docs/notes/bias-fll-enable-creep.md). Now it stays on MPw,
*      and the cascode keeps it off the NMOS mirror; ib_fll itself still takes about 1 us to
*      settle. Without the 40 kohm (or with 10 kohm) the whole top's operating point did not
*      converge (docs/notes/bias-top-operating-point.md).
*   5. To vcc: MPx (a copy of the sum, with a gate-at-ground PMOS cascode MPxc that gives it about
*      MPs's drain voltage) into a Sooch-cascoded NMOS mirror (MNx, MNxc; MNy, MNyc; MNyd, MNydc):
*      the hv NMOS cascodes hold the lv mirror devices at one drain voltage (about 0.2 V, set by
*      MNcd on Rc) and shield them from vcc (docs/notes/bias-nmos-mirror-vds.md). MNy sinks 50 uA
*      from the vcc diode Mr1 (node vbp), MNyd 10 uA from the dividers' diode Mr1d (node vbpd), MNv
*      and MNw 20 uA each from the vdd diodes MPv and MPw.
*   6. vcc outputs: plain mirrors of sg13_hv PMOS, no cascode. ib_vco, ib_sf, ib_ob, ib_d1 on vbp,
*      each output's 5 units taking their gate from vbp through its own rppd Rg (20 kohm; with the
*      output's 0.5 pF of gate, a 10 ns low-pass), so that a step or RF on one output stays off the
*      others' gates. With no cascode there is no high-impedance cascode-bias node (it had a 250 ns
*      time constant) for RF on the outputs to pump through the cascodes' Cgd; the mirror devices
*      sit at 0.4 to 1.1 V of Vsd, far in saturation, where RF on the drain is not rectified and a
*      moved output moves its current little.
*   7. ib_d2, ib_d3 hang on vbpd, a diode of their own: div_en low pulls vbpd to vcc (Mdo), which
*      turns the two outputs off, while MNyd's 10 uA flows on through Mdo, so that neither node d
*      nor vbp (and so ib_vco) sees the switching (docs/notes/bias-divider-switch-kick.md). Their
*      gates have no Rg: with it the whole top's operating point did not converge
*      (docs/notes/bias-top-operating-point.md), and the two dividers switch together. Turn-on:
*      vbpd's 1 pF of gate charged by 10 uA. ib_d1 is not cut: the first divider is the tank's
*      load and stays on (docs/notes/div2_cml-shutoff-tank-load.md).
*   8. Start-up: Msp (weak, long) pulls su up; Msn then pulls the core's PMOS gate down, and the core
*      current in Msk pulls su back to 20 mV once it runs. Off state (en low): Mo1, Mo3, Mo8, Mo9
*      pull the vdd PMOS gates to vdd, Mo5 and Mo7 pull vbp and vbpd to vcc, Mo2/Mo4/Mo6 pull n1, d
*      and y to gnd, Mso holds su low and Msp is off, the vmid foot switch Mmf opens.
*
* Sizes and their reasons
*   Core: MN1 2 x (1/2 um), MN2 8 x (1/2 um): K = 4. L = 2 um for supply rejection without cascodes
*      (vdd 1.14 V leaves no headroom for them). MP1..MP3 4/2 um. R = rppd 1 x 47.7 um (12.5 kohm
*      typical) sets I1. MNa 8/1 um: weak inversion, so that the follower MNb (8/1 um) keeps 0.35 V
*      of drain room under the sum node at the slow corner. R2 = rppd 1 x 73 um (19 kohm): its
*      length centres the corners.
*   Vdd PMOS unit: sg13_lv_pmos 48/4 um (ng = 4), 10 uA a unit: Vdsat near 0.1 V, so that the
*      output holds at 0.9 V with vdd = 1.14 V; L = 4 um for 0.5 to 0.6 Mohm. MPs 2 units, MPx 2,
*      MPc 1, MPv and MPw 2, ib_cp and ib_fll 5 each. Gate resistors Rgcp, Rgfl: rppd 1 x 154 um
*      (40 kohm).
*   NMOS mirror: sg13_lv_nmos 8/4 um units (10 uA), sg13_hv_nmos 8/0.45 um cascodes; MNy m = 5,
*      MNv, MNw m = 2, MNyd m = 1. Rc rppd 1 x 85 um (22 kohm) puts the mirror drains at 0.2 V, above
*      the units' Vdsat (0.1 V).
*   Vcc PMOS unit: sg13_hv_pmos 20/1 um (ng = 2), 10 uA a unit, Vsg about 0.7 V: L = 1 um gives
*      about 1.4 Mohm at 50 uA (5 units), so a 10 mV move of an output moves its current by 7 nA.
*      Mr1 is 5 units, so that vbp's 1/gm with its 3 pF of gate and cap settles in some 10 ns;
*      Mr1d 1 unit. Rg*: rppd 0.5 x 38 um (about 20 kohm). Mdo sg13_hv_pmos 2/0.45 um: it holds
*      vbpd within 0.1 V of vcc with MNyd's 10 uA through it.
*   Decoupling: cap_cmim 25.8 x 25.8 um (1 pF) from vbp to vcc, and from vmid to gnd.
*   vmid: two rppd 0.5 x 200 um (104 kohm each); foot switch sg13_lv_nmos 2/0.13 um.
*   Enable inverter and off switches: minimum-size devices. Mo5, Mo7 and Mdo are sg13_hv_pmos
*      (drains on vcc's side), off with their gate at vdd (0.3 V of Vsg).
*   Device voltages: every sg13_lv device is on vdd nets; the lv NMOS mirror devices under their hv
*      cascodes (gate vc under vdd) keep their drains at 0.2 V, even with vbpd at vcc.
*
* Estimated wire loads: each ib_* output runs about 400 um to its block: 60 fF (cw_vco, cw_sf, cw_cp,
*   cw_d1, cw_d2, cw_d3, cw_ob, cw_fll); vmid runs about 250 um to div4_tspc: 40 fF (cw_vmid).
*
* Bench: benches/bias.sp (outputs, output resistance, isolation, supply sensitivity, start-up,
*   enables, noise). Figures: docs/datasheet.md (generated).

* one vcc output: 5 hv PMOS units whose gate is fed from vbp through its own 20 kohm
.subckt bias_vout out g vcc gnd
XRg g gg gnd rppd w=0.5u l=38u b=0
XM out gg vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
.ends bias_vout

.subckt bias en div_en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc vdd gnd
* enable: enb = not en (vdd)
XMie enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ---- constant-gm core (vdd)
XMN1 n1 n1 gnd gnd sg13_lv_nmos w=1u l=2u ng=1 m=2
XMN2 p2 n1 ns gnd sg13_lv_nmos w=1u l=2u ng=1 m=8
XR ns gnd gnd rppd w=1u l=47.7u b=0
XMP1 n1 p2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMP2 p2 p2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* start-up
XMsp su enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XMsk su n1 gnd gnd sg13_lv_nmos w=2u l=2u ng=1
XMsn p2 su gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1
XMso su enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
* off switches of the core
XMo1 p2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMo2 n1 enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
* ---- Vgs/R branch
XMP3 y p2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMo6 y enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNa y x gnd gnd sg13_lv_nmos w=8u l=1u ng=1
XMNb sum y x gnd sg13_lv_nmos w=8u l=1u ng=1
XR2 x gnd gnd rppd w=1u l=73u b=0
* ---- sum: half the constant-gm current (MN3) and the Vgs/R current (MNb) into the vdd diode MPs
XMN3 sum n1 gnd gnd sg13_lv_nmos w=1u l=2u ng=1 m=1
XMPs sum sum vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=2
XMo3 sum en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ---- to the vcc side: copy of the sum into a Sooch-cascoded NMOS mirror
XMPx px sum vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=2
XMPxc d gnd px vdd sg13_lv_pmos w=6u l=1u ng=1 m=2
XMNxc d vc e gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=2
XMNx e d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=2
XMo4 d enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
* cascode gate of the NMOS mirror: vc = Vgs(hv) + 10 uA x Rc (0.2 V)
XMPc pc sum vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=1
XMPcc vc gnd pc vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
XMNcd vc vc rc gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XRc rc gnd gnd rppd w=1u l=85u b=0
XMNy fy d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=5
XMNyc vbp vc fy gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=5
* vcc diode: 50 uA
XMr1 vbp vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XCbp vbp vcc cap_cmim w=25.8u l=25.8u
XMo5 vbp en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
* vcc outputs (bias_vout, above): each gate behind its own 20 kohm
Xovco ib_vco vbp vcc gnd bias_vout
Xosf ib_sf vbp vcc gnd bias_vout
Xoob ib_ob vbp vcc gnd bias_vout
Xod1 ib_d1 vbp vcc gnd bias_vout
* second and third dividers' outputs: their own diode (10 uA), which div_en low pulls to vcc while
* MNyd's current flows on through the pull-up, so that node d and vbp see no step
* ---- vdd outputs: each its own diode (MPv for ib_cp, MPw for ib_fll; 20 uA each from the NMOS
* mirror through an hv cascode), gates behind 40 kohm, so that a step on one never reaches the
* other or the sum node (and so the vcc side)
XMNv fyv d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=2
XMNvc pv vc fyv gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=2
XMPv pv pv vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=2
XMo8 pv en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRgcp pv gcp gnd rppd w=1u l=154u b=0
XMcp ib_cp gcp vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=5
XMNw fyw d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=2
XMNwc pw vc fyw gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=2
XMPw pw pw vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=2
XMo9 pw en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRgfl pw gfl gnd rppd w=1u l=154u b=0
XMfl ib_fll gfl vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=5
* ---- divider outputs
XMNyd fyd d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=1
XMNydc vbpd vc fyd gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMr1d vbpd vbpd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1
XMdo vbpd div_en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMo7 vbpd en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XMd2 ib_d2 vbpd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMd3 ib_d3 vbpd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5

* vmid
XRm1 vdd vmid gnd rppd w=0.5u l=200u b=0
XRm2 vmid mf gnd rppd w=0.5u l=200u b=0
XMmf mf en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XCvm vmid gnd cap_cmim w=25.8u l=25.8u
* estimated wire loads of the long nets
cw_vco ib_vco gnd 60f
cw_sf ib_sf gnd 60f
cw_cp ib_cp gnd 60f
cw_d1 ib_d1 gnd 60f
cw_d2 ib_d2 gnd 60f
cw_d3 ib_d3 gnd 60f
cw_ob ib_ob gnd 60f
cw_fll ib_fll gnd 60f
cw_vmid vmid gnd 40f
.ends bias
