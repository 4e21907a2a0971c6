* sampler - differential track-and-hold of the tank for the sub-sampling phase detector
*
* Ports: vp vn clk sp sn ib vcc vdd gnd
*   vp, vn  tank (tp, tn): common mode vcc, 0.6 to 1.0 V differential peak, 9.8 to 10.2 GHz
*   clk     the buffered reference (CMOS 0/vdd, edges about 20 ps): track while low, hold on the rising edge
*   sp, sn  held samples, to the pump and the lock comparator; common mode about 0.25 to 0.30 V
*   ib      50 uA bias input (ib_sf, from a vcc-side mirror of the bias block), sunk by XMB
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A: source followers, NMOS switches, small hold nodes):
*   tank -> sg13_hv_nmos source follower (XFP/XFN, from vcc, lv NMOS current sinks XMSP/XMSN)
*   -> cap_cmim coupling capacitor (XCCP/XCCN) -> switch input fsp/fsn, biased at vb through rppd
*   -> lv NMOS switch (XSP/XSN, gate clkb) -> hold node sp/sn, with half-size dummy switches
*   (XDP/XDN, gate clkd) that take back the channel charge the main switch releases.
*   clkb comes from a skewed inverter on clk (XIN/XIP), clkd from a small inverter on clkb (XJN/XJP).
*
* Why AC coupling: the switch opens when clkb falls below (switch input + its threshold), and its
*   on-resistance sets the track delay. With the switch driven straight from the follower, its input
*   sat at vcc - Vgs(hv): 0.21 V at slow, 0.43 V at fast. Both the opening instant and the track
*   delay then moved the same wrong way over corners (static phase error -5.6 ps fast to +2.4 ps slow).
*   With the switch input held at vb = about 0.21 vdd by an rppd divider, the switch opening and
*   the switch delay both follow vdd and the lv devices, like the inverter, and they cancel: the spread
*   over corners fell to under 2 ps (docs/notes/sspd-switch-input-level.md).
*
* Sizes and reasons
*   XFP/XFN  hv NMOS 20u/0.45u, 10 fingers, 400 uA each: keeps the follower lag near 5 ps. Its input
*            load, from a small-signal run at the tracking bias, is 19 fF per tank node at 10 GHz
*            (18.5 fast, 20.6 slow): about twice the 10 fF that docs/interfaces.md budgets (not met).
*   XMSP/XMSN lv NMOS 8 x 1u/0.3u from XMB (1u/0.3u, 50 uA): 400 uA; the follower output sits near
*            0.45 V at typical, so the sink stays out of triode over most of the swing (it still clips
*            the bottom of the swing at the slow corner, far from the crossing that is held).
*   XCCP/XCCN cap_cmim 8u x 8u, about 96 fF: 8x the hold node, so the coupling loses about 15 %.
*   XRBP/XRBN rppd 0.5u x 38u, about 20 kohm: with 96 fF a high-pass corner near 80 MHz; the mean charge
*            the switch moves each cycle shifts fsp by a few mV only.
*   XRD1/XRD2 rppd 0.5u x 50u and 0.5u x 13u (about 26 kohm and 6.8 kohm, 37 uA): vb about 0.25 V;
*            its level was set so that the opening delay cancels the track delay at typical.
*   XCB      cap_cmim 10u x 10u, 150 fF: holds vb against the switch kicks.
*   XSP/XSN  lv NMOS 9u/0.13u, 3 fingers: Ron near 150 ohm at vb with vdd on the gate; the width
*            was set with the pump's input pair in place, to bring the typical error near zero.
*   XDP/XDN  lv NMOS 4.5u/0.13u (half the switch), source and drain on the hold node: keep the held
*            common mode near vb instead of 0.1 V below it.
*   XIN/XIP  lv NMOS 8u/0.13u, PMOS 1.5u/0.13u: low switching threshold and a strong pull-down, so the
*            switches open within about 10 ps of the clk mid-level crossing at every corner; the weak
*            pull-up only has to restore clkb during the long tracking half period.
*   XJN/XJP  lv NMOS 0.5u, PMOS 1u: clkd rises just after clkb falls, which is when the dummies must act.
*   Hold node: no capacitor of its own. sp/sn carry the switch and dummy junctions, the pump input
*            gate (8u/0.2u, about 15 fF), the lock comparator (5 fF) and wiring, about 27 fF: kT/C is
*            then 0.4 mV rms, 0.02 ps rms at the held slope of about 20 mV/ps, so a larger capacitor
*            would only add track delay.
*
* Estimated wire loads (ideal C, named cw_*): cw_clkb 3 fF (clkb to both switches and clkd inverter),
*   cw_fp/cw_fn 1 fF (follower to coupling capacitor), cw_sp/cw_sn 2 fF (hold node to the pump and
*   to the lock comparator pins).
*
* Voltage limits: the followers are sg13_hv (gate up to about 2.1 V, drain at vcc). Every lv device
*   sits in the vdd domain. The sinks see at most the follower output (0.29 to 0.93 V at fast). The
*   switches see clkb (0 to vdd) against fsp/sp: at the fast corner fsp and sp dip to -0.08 V at the
*   trough of the tracked swing, so the switch gate-to-source reaches 1.34 V while clkb is at
*   vdd = 1.26 V, 20 mV over the 1.32 V limit (NOT MET; raising vb by about 30 mV would clear it and
*   move the static phase error by about -0.5 ps; not done).
*
* Bias: ib 50 uA into XMB (node 0.68 V typical, 0.63 to 0.75 V over corners). Supplies: vcc 0.81 to
*   1.0 mA (followers and XMB), vdd about 40 uA (divider) plus the inverters' switching current.
*
* Simulated (bench sspd, benches/sspd.sp, with the pump in sspd_cp; fvco = 32 fref plus a slide of
*   0.6 ps a cycle, tank 0.8 V differential peak behind 150 ohm): figures in circuits/sspd_cp.spice.
.subckt sampler vp vn clk sp sn ib vcc vdd gnd
XMB ib ib gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMSP fp ib gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=8
XMSN fn ib gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=8
XFP vcc vp fp gnd sg13_hv_nmos w=20u l=0.45u ng=10 m=1
XFN vcc vn fn gnd sg13_hv_nmos w=20u l=0.45u ng=10 m=1
XCCP fp fsp cap_cmim w=8u l=8u
XCCN fn fsn cap_cmim w=8u l=8u
XRBP fsp vb gnd rppd w=0.5u l=38u b=0
XRBN fsn vb gnd rppd w=0.5u l=38u b=0
XRD1 vdd vb gnd rppd w=0.5u l=50u b=0
XRD2 vb gnd gnd rppd w=0.5u l=13u b=0
XCB vb gnd cap_cmim w=10u l=10u
XIP clkb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XIN clkb clk gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XJP clkd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XJN clkd clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSP fsp clkb sp gnd sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XSN fsn clkb sn gnd sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XDP sp clkd sp gnd sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XDN sn clkd sn gnd sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
cw_clkb clkb gnd 3f
cw_fp fp gnd 1f
cw_fn fn gnd 1f
cw_sp sp gnd 2f
cw_sn sn gnd 2f
.ends sampler
