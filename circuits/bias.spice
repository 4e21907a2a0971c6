* bias: the on-chip current reference of nossclk, with a PMOS mirror for every block's ib input.
*
* Ports: en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc vdd gnd
*   en       CMOS level (0/vdd): high runs the reference (the IP ties it to vdd); low turns every
*            output current, the core and the vmid divider off
*   ib_*     current outputs: each SOURCES 50 uA into a block's diode-connected NMOS or npn at
*            0.3 V to 0.9 V. ib_vco, ib_sf, ib_d1, ib_d2, ib_d3, ib_ob come from cascoded sg13_hv
*            PMOS mirrors on vcc; ib_cp and ib_fll from long sg13_lv PMOS mirrors on vdd
*   vmid     vdd/2 from an rppd divider (52 kohm source, 1 pF to gnd), a DC reference
*   vcc, vdd, gnd   1.5 V and 1.2 V supplies, ground
*
* Topology
*   1. Constant-gm (beta-multiplier) core on vdd: MN1 (diode) and MN2 (4 times MN1's width, with the
*      rppd R in its source) under the PMOS mirror MP1/MP2; a current I1 = 9.4 uA in each branch.
*      Its current follows 1/(mu R^2) and rises about twofold from -40 C to 125 C.
*   2. A Vgs/R branch: MP3 copies I1 into MNa (weak inversion, Vgs about 0.28 V); the follower MNb
*      holds Vgs(MNa) across R2, so that it draws I2 = Vgs/R2 = 14.6 uA, which falls with temperature.
*   3. The sum: MN3 (half of MN1) adds I1/2 = 4.7 uA to I2 in the diode MPs on vdd (20 uA). A quarter
*      of the sum is the constant-gm current and three quarters are Vgs/R: the temperature slopes
*      cancel, and the resistor's process spread (+-10 %) is partly offset by the constant-gm part at
*      the slow (hot, high R) and fast (cold, low R) corners.
*   4. vdd outputs ib_cp, ib_fll: 5 units of MPs's unit (2.5 times MPs) each, with their gates fed
*      from MPs's gate through 40 kohm (R with the 7 pF of gate, a 0.3 us low-pass), so that a step
*      on one vdd output does not kick the other's gate or the vcc side.
*   5. To vcc: MPx (a copy of the sum, with a gate-at-ground PMOS cascode MPxc that gives it about
*      the drain voltage of MPs) into a Sooch-cascoded NMOS mirror (MNx, MNxc; MNy, MNyc; MNz, MNzc):
*      the sg13_hv NMOS cascodes keep the sg13_lv mirror devices at one drain voltage (0.2 V, set by
*      MNcd on Rc) and shield them from vcc. MNy sinks 20 uA from the vcc reference, MNz 10 uA
*      for the cascode bias.
*   6. vcc outputs: low-voltage cascode mirror of sg13_hv PMOS. Reference Mr1/Mr2 (gate of Mr1 at the
*      cascode's drain); cascode bias vbpc = vcc - Vsg(Mb1) - 10 uA x Rb; outputs 5 units over
*      5 cascode units each (2.5 times the reference).
*   7. Start-up: Msp (weak, long) pulls su up; Msn then pulls the core's PMOS gate down, and the core
*      current in Msk pulls su back to 20 mV once it runs. Off state (en low): Mo1/Mo3 pull the vdd
*      PMOS gates to vdd, Mo5 pulls vbp to vcc, Mo2/Mo4/Mo6 pull n1, d and y to gnd, Mso holds su
*      low and Msp is off, the vmid foot switch Mmf opens.
*
* Sizes and their reasons
*   Core: MN1 2 x (1/2 um), MN2 8 x (1/2 um): K = 4 between the two densities. L = 2 um for
*      supply rejection without cascodes (vdd 1.14 V leaves no headroom for them). MP1..MP3 4/2 um.
*      R = rppd 1 x 47.7 um (12.5 kohm typical) sets I1 = 9.4 uA.
*   MNa 8/1 um: weak inversion, so that its Vgs (0.27 to 0.28 V at the three corners) leaves the
*      follower MNb (8/1 um) 0.35 V of drain room under the sum node even at the slow corner.
*      R2 = rppd 1 x 73 um (19 kohm) sets I2 = 14.6 uA; its length centres the corners.
*   Vdd PMOS unit: sg13_lv_pmos 48/4 um (ng = 4), 10 uA a unit: W/L = 12 keeps Vdsat near 0.1 V,
*      so that the output holds at 0.9 V with vdd = 1.14 V (0.24 V of Vsd); L = 4 um for an
*      output resistance of 0.5 to 0.6 Mohm. MPs 2 units, MPx 2, MPc 1, ib_cp and ib_fll 5 each.
*   Gate resistors Rgcp, Rgfl: rppd 1 x 154 um (40 kohm): a 0.6 V, 1 ns step on ib_fll moves ib_cp's
*      current by 0.8 % (10 % with the gates tied, see docs/notes/bias-vdd-gate-kick.md).
*   NMOS to vcc: sg13_lv_nmos 8/4 um units (10 uA), sg13_hv_nmos 8/0.45 um cascodes. Rc rppd
*      1 x 85 um (22 kohm) puts the mirror drains at 0.2 V, above the units' Vdsat (about 0.1 V).
*   Vcc PMOS unit: sg13_hv_pmos 20/1 um (ng = 2), 10 uA a unit. Rb rppd 1 x 120 um (31 kohm) gives
*      Mr1 and the output mirror devices 0.2 V of Vsd; the cascodes then have 0.3 V at a 0.9 V output
*      with vcc = 1.425 V. Output resistance 22 to 90 Mohm.
*   Decoupling: cap_cmim 25.8 x 25.8 um (1 pF) from vbp and from vbpc to vcc, and from vmid to gnd.
*   vmid: two rppd 0.5 x 200 um (104 kohm each), 5.8 uA; foot switch sg13_lv_nmos 2/0.13 um.
*   Enable inverter and off switches: minimum-size lv devices; Mo5 is sg13_hv_pmos (its drain is on
*      vcc's side) and stays off with en at vdd (0.3 V of Vsg: it moves the outputs by < 0.01 %).
*   Device voltages: every sg13_lv device is on vdd nets; the two lv NMOS on the vcc side (MNy, MNz)
*      sit under hv cascodes whose gate vc is under vdd, so their drains stay at 0.2 V.
*
* Estimated wire loads: each ib_* output runs about 400 um to its block: 60 fF (cw_vco, cw_sf, cw_cp,
*   cw_d1, cw_d2, cw_d3, cw_ob, cw_fll); vmid runs about 250 um to div4_tspc: 40 fF (cw_vmid).
*
* Bias needed: none (it is the reference). Supplies: vdd 184.6 uA and vcc 328.6 uA at typ with all
*   eight outputs delivering (of which 100 uA and 300 uA are the outputs): 714 uW in all, 144 uW of it
*   the reference itself.
*
* Simulated: bench "bias" (benches/bias.sp), corners typ, slow, fast, and 10 mismatch samples at typ.
*                           typ      slow     fast
*   i_vco_ua               49.79    47.88    52.87
*   i_cp_ua                49.58    47.23    52.68
*   i_min_ua (8 outputs,   48.97    46.60    51.93     (over 0.3 to 0.9 V on the swept outputs)
*   i_max_ua  and sweeps)  49.99    47.89    53.05
*   rout_mohm (lower)       0.59     0.53     0.54     (the vdd output, ib_fll)
*   rout_vcc_mohm          57.4     22.3     90.2      (ib_ob)
*   vout_max_vcc_v         >1.2      1.10    >1.2      (98 % of the current kept up to here)
*   vout_max_vdd_v          0.95     0.90     0.95
*   i_interact_pct          0.003    0.001    0.003    (DC, one output swept 0 to 1.2 V)
*   i_step_pct              0.78     0.74     0.81     (0.6 V step in 1 ns on ib_ob, then ib_fll)
*   start_ok, restart_ok    1, 1     1, 1     1, 1     (1 us supply ramp; en low then high)
*   i_off_ua (en low)       0.0004   0.029    0.0004
*   vmid_v                  0.601    0.571    0.631
*   bias_power_uw         714      657      793
*   icc_ua, idd_ua       328.6/184.6  315.9/181.4  348.9/193.4
*   i_settle_pct            3.3      5.1      2.1      (ib_vco, ib_cp from 2.0 to 2.9 us)
*   noise, pA/rtHz: ib_vco 53 at 10 kHz, 14 at 1 MHz; ib_cp 51 and 8.9 (typ); within 10 % at
*   slow and fast.
*   Mismatch (10 samples, typ): every output 47.7 to 52.6 uA, start_ok = 1 in all.
*   Temperature at each process corner and its supplies (-40, 27, 125 C), ib_vco at 0.6 V:
*   tt 50.3 / 49.8 / 51.4, ss 48.5 / 47.6 / 47.9, ff 52.9 / 53.0 / 56.5 uA.
*   Start-up also checked, on copies of the bench with its ramps edited, with vcc 0.5 us after vdd,
*   vdd 0.5 us after vcc, and a 20 us ramp of both: every output within 20 % at every corner.
*   Runs: build/signoff/bias.sim.bias/spec/bias/{typ,slow,fast} (signoff sim build/dev/bias.toml
*   bias -j 1) and build/signoff/bias-mc/spec/bias/typ_sample_* (--samples 10 --out build/signoff/bias-mc).

.subckt bias en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc vdd gnd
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
* vdd outputs, gates behind 40 kohm
XRgcp sum gcp gnd rppd w=1u l=154u b=0
XRgfl sum gfl gnd rppd w=1u l=154u b=0
XMcp ib_cp gcp vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=5
XMfl ib_fll gfl vdd vdd sg13_lv_pmos w=48u l=4u ng=4 m=5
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
XMNy fy d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=2
XMNyc vbp vc fy gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=2
XMNz fz d gnd gnd sg13_lv_nmos w=8u l=4u ng=1 m=1
XMNzc vbpc vc fz gnd sg13_hv_nmos w=8u l=0.45u ng=1 m=1
* reference branch: low-voltage cascode
XMr1 ra vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=2
XMr2 vbp vbpc ra vcc sg13_hv_pmos w=20u l=1u ng=2 m=2
* cascode bias
XMb1 gb gb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=1
XRb gb vbpc gnd rppd w=1u l=120u b=0
XCbp vbp vcc cap_cmim w=25.8u l=25.8u
XCbpc vbpc vcc cap_cmim w=25.8u l=25.8u
XMo5 vbp en vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
* vcc outputs
XMa1 a1 vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMa2 ib_vco vbpc a1 vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMb1o a2 vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMb2o ib_sf vbpc a2 vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMc1 a3 vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMc2 ib_d1 vbpc a3 vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMd1 a4 vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMd2 ib_d2 vbpc a4 vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMe1 a5 vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMe2 ib_d3 vbpc a5 vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMf1 a6 vbp vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
XMf2 ib_ob vbpc a6 vcc sg13_hv_pmos w=20u l=1u ng=2 m=5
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
