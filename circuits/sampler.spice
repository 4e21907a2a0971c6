* sampler - differential track-and-hold of the tank for the sub-sampling phase detector
*
* Ports: vp vn clk sp sn ib vcc vdd gnd
*   vp, vn  tank (tp, tn): common mode vcc, 0.6 to 1.2 V differential peak, 9.8 to 10.2 GHz
*   clk     the buffered reference (CMOS 0/vdd, edges 11 to 21 ps): track while low, hold on the rising edge
*   sp, sn  held samples, to the pump and the lock comparator; common mode about 0.22 to 0.25 V
*   ib      50 uA bias input (ib_sf, from a vcc-side mirror of the bias block), sunk by XMB
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A: source followers, NMOS switches, small hold nodes):
*   tank -> sg13_hv_nmos source follower (XFP/XFN, from vcc, lv NMOS current sinks XMSP/XMSN)
*   -> cap_cmim coupling capacitor (XCCP/XCCN) -> switch input fsp/fsn, biased at vb through rppd
*   -> lv NMOS switch (XSP/XSN, gate clkb) -> hold node sp/sn, with half-size dummy switches
*   (XDP/XDN, gate clkd) that take back the channel charge the main switch releases.
*   Dummy hold path (constant tank load): XSPD/XSND (gate clkx, closed while the sampler holds)
*   connect fsp/fsn to replica hold nodes spd/snd, so that the followers always drive one hold node
*   and the tank sees the same load in track and hold (the reference spur: a load stepping at fref
*   modulates the oscillator's frequency; docs/notes/sspd-track-hold-tank-load.md).
*   clkb = not clk (XIN/XIP, skewed), clkd and clkx = not clkb (XJN/XJP, XKN/XKP).
*   ib reaches the sinks' gates through an RC (XRF, XCF): the followers' 10 GHz swing, coupled back
*   through the sinks' gate-drain capacitance, stays off the bias block's diode node.
*
* Sizes and reasons
*   XFP/XFN  hv NMOS 20u/0.45u, 10 fingers, about 400 uA each: keeps the follower lag near 5 ps.
*   XMSP/XMSN lv NMOS 8 x 1u/0.3u from XMB (1u/0.3u, 50 uA): 400 uA, out of triode over most of the swing.
*   XRF/XCF  rppd 0.5u x 38u (about 20 kohm) and cap_cmim 5u x 5u (38 fF) with the sinks' 65 fF of
*            gate: a 2 ns low-pass, well below fref, that costs no headroom (no DC current).
*   XCCP/XCCN cap_cmim 8u x 8u, about 96 fF: several times the hold node, so the coupling loses little.
*   XRBP/XRBN rppd 0.5u x 38u, about 20 kohm: with 96 fF a high-pass corner near 80 MHz.
*   XRD1/XRD2 rppd 0.5u x 50u and 0.5u x 13u (about 26 and 6.8 kohm): vb about 0.21 vdd, so that
*            the switch's opening threshold and on-resistance follow vdd and the lv devices, as the
*            inverter does (docs/notes/sspd-switch-input-level.md). XCB 10u x 10u holds vb.
*   XSP/XSN  lv NMOS 9u/0.13u, 3 fingers: Ron near 150 ohm at vb with vdd on the gate.
*   XDP/XDN  lv NMOS 4.5u/0.13u (half the switch), source and drain on the hold node.
*   XIN/XIP  lv NMOS 16u/0.13u, PMOS 1.5u/0.13u: low threshold and a strong pull-down, so that the
*            switches open within a few ps of the clk mid-level crossing; the inverter's delay is the
*            part of the static phase error that grows at the slow corner, so it is kept short
*            (docs/notes/sspd-hold-edge-kick.md).
*   XJN/XJP  lv NMOS 2u, PMOS 4u: clkd must rise as soon as clkb has fallen, or the hold nodes sit
*            near 0 V (the switches' charge) for the first 150 ps of the pump's pulse (the 0.5u/1u
*            first landing did): the pump then loses most of the pulse to a common-mode transient.
*   XSPD/XSND lv NMOS 9u/0.13u (the main switch's size). XKN/XKP 2u/4u: clkx must follow clkb
*            closely, so that the channel charge XSP gives fsp as it opens and the charge XSPD takes
*            from fsp as it closes (and the reverse at the other edge) cancel at fsp instead of
*            kicking the tank twice; and no faster, or XSPD closes while XSP is still open and the
*            replica's charge reaches the held sample (docs/notes/sspd-track-hold-tank-load.md).
*   Replica hold node spd/snd: XDPD/XDND 4.5u/0.13u with the gate at gnd (the state of XDP/XDN
*            while the real node tracks); XRPP/XRPN lv PMOS 8u/0.13u with source, drain and bulk at
*            vdd (about the gate of the pump's saturated input device); XRCP/XRCN cap_cmim 3.8u x 3.8u
*            for the lock comparator's input, the clkb node's heavier driver and the rest: its size
*            is the one that equalises the load of the two halves in benches/sspd_load.sp at typ
*            (the tank's load step sets the reference spur; docs/notes/sspd-track-hold-tank-load.md).
*   Hold node: no capacitor of its own (switch and dummy junctions, the pump's input gate, the lock
*            comparator, wiring): kT/C well under the other noise, and no extra track delay.
*
* Estimated wire loads (instances Xcw_* of the subcircuit wireload, circuits/wireload.spice): clkb
*   3 fF, clkx 2 fF, fp/fn 1 fF (follower to coupling capacitor), sp/sn 2 fF (hold node to the pump
*   and to the lock comparator pins), spd/snd 2 fF (the replica nodes, drawn alike). They are the
*   schematic's stand-in for wiring: the drawn cell's configuration (signoff/sspd_cp.toml) lists
*   circuits/wireload_drawn.spice instead, where wireload is empty, because its extraction carries
*   the real wiring and lvs compares the devices alone.
*
* Voltage limits: the followers are sg13_hv (gate up to about 2.1 V, drain at vcc). Every lv device
*   sits in the vdd domain. At the fast corner the switch inputs dip below 0 V at the trough of the
*   tracked swing, which puts the switch's gate-to-source over the lv limit by some tens of mV while
*   clkb is at vdd (first seen at 0.8 V of tank swing; not rechecked at the fast corner's 1.15 V).
*
* Bias: ib 50 uA into XMB. Supplies: vcc about 0.85 mA (followers and XMB), vdd about 40 uA (the
*   divider) plus the inverters' switching current.
* Figures: docs/datasheet.md (generated), from benches/sspd.sp and benches/sspd_load.sp.
.subckt sampler vp vn clk sp sn ib vcc vdd gnd
XMB ib ib gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XRF ib ibf gnd rppd w=0.5u l=38u b=0
XCF ibf gnd cap_cmim w=5u l=5u
XMSP fp ibf gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=8
XMSN fn ibf gnd gnd sg13_lv_nmos w=1u l=0.3u ng=1 m=8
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
XIN clkb clk gnd gnd sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XJP clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XJN clkd clkb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSP fsp clkb sp gnd sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XSN fsn clkb sn gnd sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XDP sp clkd sp gnd sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XDN sn clkd sn gnd sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XKP clkx clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XKN clkx clkb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSPD fsp clkx spd gnd sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XSND fsn clkx snd gnd sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XDPD spd gnd spd gnd sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XDND snd gnd snd gnd sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XRPP vdd spd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRPN vdd snd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XRCP spd gnd cap_cmim w=3.8u l=3.8u
XRCN snd gnd cap_cmim w=3.8u l=3.8u
Xcw_spd spd gnd wireload c=2f
Xcw_snd snd gnd wireload c=2f
Xcw_clkx clkx gnd wireload c=2f
Xcw_clkb clkb gnd wireload c=3f
Xcw_fp fp gnd wireload c=1f
Xcw_fn fn gnd wireload c=1f
Xcw_sp sp gnd wireload c=2f
Xcw_sn sn gnd wireload c=2f
.ends sampler
