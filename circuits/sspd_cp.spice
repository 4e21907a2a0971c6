* sspd_cp - sub-sampling phase detector and charge pump: one sampler and one pump, drawn as one cell
*
* Ports: vp vn clk pul pulb out sp sn ib_sf ib_cp vcc vdd gnd
*   vp, vn   tank (tp, tn), to the sampler's source followers
*   clk      the buffered reference (ref): hold on its rising edge, track while low
*   pul/pulb the pulser's pulse: the pump drives out only while pul is high
*   out      the loop filter node ctl
*   sp, sn   the held samples, brought out as OUTPUTS because the lock comparator (lockcmp) reads
*            them (docs/interfaces.md, "Ports added to blocks.md")
*   ib_sf    50 uA bias input of the sampler (vcc-side mirror of the bias block)
*   ib_cp    50 uA bias input of the pump (vdd-side mirror of the bias block)
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A): the sampler (circuits/sampler.spice)
*   holds the tank's differential voltage at the reference edge; the pump (circuits/pump.spice)
*   turns the held difference into a current pulse of width tau into ctl, and steers it into a
*   dummy node held at ctl's level the rest of the time. The loop locks on the rising crossing of
*   v(tp) - v(tn); at lock the pump's net charge per cycle is zero.
* Targets: static phase error (the phase error at zero net charge) within +-3 ps under mismatch at
*   every corner, untrimmed; the same load on the tank in track and hold (reference spur under
*   -40 dBc with the cell extracted); Kss 1 to 3 uA/rad; out usable from 0.2 to 1.0 V.
* Devices: sampler 32 (21 transistors, 5 rppd, 6 cap_cmim), pump 37 (36 transistors, 1 cap_cmim):
*   69 in all, within the 30 to 80 of the specification.
* Layout: sp and spd (sn and snd) must be drawn alike, their wiring included: the tank's load step
*   is the difference between them (docs/notes/sspd-track-hold-tank-load.md).
* Wire loads: those of the two blocks (instances Xcw_* of wireload in each file, circuits/wireload.spice;
*   empty in the drawn view, circuits/wireload_drawn.spice); the cell adds no long net of its own.
*
* Bias: ib_sf and ib_cp, 50 uA each. Levels: sp/sn common mode about 0.22 to 0.25 V over corners;
*   out works from 0.2 to 1.0 V, with the pump's cascodes saturated from about 0.35 to 0.85 V.
* Figures: docs/datasheet.md (generated), from benches/sspd.sp (static phase error, Kss, Gm, error
*   current at the ends of out), benches/sspd_load.sp (the tank load in track and hold) and
*   benches/sspd_spur.sp (the spur the cell alone puts on the real tank, open loop).
.subckt sspd_cp vp vn clk pul pulb out sp sn ib_sf ib_cp vcc vdd gnd
XS vp vn clk sp sn ib_sf vcc vdd gnd sampler
XP sp sn pul pulb out ib_cp vdd gnd pump
.ends sspd_cp
