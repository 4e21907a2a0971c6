* sspd_cp - sub-sampling phase detector and charge pump: one sampler and one pump, drawn as one cell
*
* Ports: vp vn clk pul pulb out sp sn ib_sf ib_cp vcc vdd gnd
*   vp, vn   tank (tp, tn), to the sampler's source followers
*   clk      the buffered reference (ref): hold on its rising edge, track while low
*   pul/pulb the pulser's pulse: the pump drives out only while pul is high
*   out      the loop filter node ctl
*   sp, sn   the held samples, brought out as OUTPUTS because the lock comparator (lockcmp) reads
*            them; the table in docs/interfaces.md lists the cell without them
*   ib_sf    50 uA bias input of the sampler (vcc-side mirror of the bias block)
*   ib_cp    50 uA bias input of the pump (vdd-side mirror of the bias block)
*
* Topology (after "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP
* Noise is Not Multiplied by N^2", Section IV-A): the sampler (circuits/sampler.spice)
*   holds the tank's differential voltage at the reference edge; the pump (circuits/pump.spice)
*   turns the held difference into a current pulse of width tau into ctl, and steers it into a
*   dummy node held at ctl's level the rest of the time. The loop locks on the rising crossing of
*   v(tp) - v(tn); at lock the held difference is zero and the pump's net charge per cycle is zero.
* Devices: sampler 20 (8 transistors in the signal path, 4 in the clock, 3 bias, 5 rppd, 3 cap_cmim),
*   pump 37 (34 transistors, 1 cap_cmim), 57 in all, within the 30 to 80 of the specification.
* Wire loads: those of the two blocks (cw_* in each file); the cell adds no long net of its own.
*
* Bias: ib_sf and ib_cp, 50 uA each; nodes at 0.68 V and 0.48 V (typical), 0.44 to 0.75 V over corners.
* Levels: sp/sn common mode 0.24 to 0.30 V over corners; out works from 0.2 to 1.0 V, with the
*   pump's cascodes saturated from about 0.35 to 0.85 V.
*
* Simulated: bench sspd (benches/sspd.sp), signoff sim build/dev/sspd.toml sspd, schematic with
*   estimated wire loads, tank 0.8 V differential peak behind 150 ohm, out held at 0.6 V, pul 300 ps.
*   Without mismatch (signoff sim build/dev/sspd.toml sspd --corner CORNER --samples 0):
*     corner  phase_err_ps  kss_ua_per_rad  gm_us  sp_cm_v  sspd_power_mw
*     typ        -0.25          1.37         57.3   0.272      1.69
*     slow       +0.97          0.74         38.4   0.242      1.39
*     fast       -1.03          2.03         77.4   0.296      1.94
*   Under mismatch, 10 samples each (--samples 10 -j 1), static phase error in ps:
*     typ   -0.78 +0.54 -1.95 -1.46 +0.88 -1.53 +2.53 +0.17 +0.21 +0.16  (mean -0.12, 1.34 rms): met
*     slow  -0.60 +2.37 -2.63 +0.10 +3.14 -1.55 +6.03 +0.65 +2.63 +1.95  (mean +1.21, 2.5 rms):
*           NOT MET, samples 5 and 7 outside 3 ps
*     fast  -1.17 -0.53 -2.00 -2.11 -0.28 -1.90 +1.04 -0.56 -0.95 -0.89  (mean -0.94, 0.95 rms): met
*   The spread under mismatch comes from the pump's mirrors (docs/notes/sspd-pump-mismatch.md): the
*   held difference at which the charge is zero spreads by about 22 mV rms at typical, while the
*   sampler's held zero barely moves. It is widest at slow, where the pump's effective Gm and the
*   held slope are lowest.
*   Not met besides: the tank load (19 fF a node against about 10 fF), Gm above the 20 to 50 uS
*   target at typical (57) and fast (77), Kss below 1 uA/rad at slow (0.74).
.subckt sspd_cp vp vn clk pul pulb out sp sn ib_sf ib_cp vcc vdd gnd
XS vp vn clk sp sn ib_sf vcc vdd gnd sampler
XP sp sn pul pulb out ib_cp vdd gnd pump
.ends sspd_cp
