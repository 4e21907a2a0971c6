refbuf bench: 50 ohm sine reference in, the ref net's gates out, edges, duty, delay, supply, noise
*
* Source: a sine at {fref}, 0.8 V peak-to-peak, behind 50 ohm (docs/interfaces.md, net ref_in),
* starting at its mean. Its DC level pdc is a parameter: the buffer is AC-coupled, so the duty must
* not depend on it; the bench runs it at vdd/2, at a fixed 0.6 V, and at vdd/2 -+ 0.2 V. The 50 ohm
* is marked noisy=0 so that the noise figures are the buffer's own (it would add 0.91 nV/rtHz).
* Load: 40 fF of gates (sampler, pulser, helper PFD, /4, lock comparator); the ref net's 25 fF of
* wiring is refbuf's own estimated wire load (cw_ref).
*
* Figures (name = number), from the run with the source at vdd/2 unless named otherwise:
*   rise_ps, fall_ps    10-90 % of vdd at out, one edge each in cycle 8 (the run settles by then)
*   duty_pct            high time over period at out, crossings of vdd/2, cycle 8 to 9
*   duty_min_pct, duty_max_pct   the same over the four source levels (vdd/2, 0.6 V, vdd/2 -+ 0.2 V)
*   delay_ps            rising vdd/2 crossing of the pin in to the rising vdd/2 crossing of out
*   delay_vdd_ps_mv     change of delay_ps for vdd + 10 mV (the source unchanged), per mV
*   refbuf_power_uw     average supply power over cycles 8 to 10 (load and wiring included)
*   sr_in_v_ns          input slew at its mid crossing (40-60 % of the sine's swing about its mean);
*                       sr_g1_v_ns: the same at stage 1's gate (after the coupling capacitor);
*                       sr_n1_v_ns: the first inverter's output slew at the same edge
* Noise (.noise at the operating point, where the self-biased stage 1 sits at its switching
* threshold; 10 kHz to 100 MHz, dec 50: point 100 is 1 MHz), at stage 1's output n1. Referring it
* to the source would divide by the coupling's high-pass (100 kohm feedback, 5 pF) and blow up
* below a few MHz, where the feedback in fact holds n1 quiet; it is referred to the gate g1 by
* stage 1's gain at 10 MHz (a1_gain, from an AC run) instead:
*   noise_n1_uv         integrated output noise at n1 (uV rms, the feedback resistor's included)
*   noise_g1_uv, noise_g1_nv_rthz   the same over a1_gain, and its density at 1 MHz
*   jitter_fs           ESTIMATE of the rms jitter at the rising edge: noise_g1_uv over sr_g1_v_ns
*                       (ngspice devices are silent in a transient: a .noise estimate, no transient
*                       jitter); the last seven stages are fed edges 10 times steeper and left out
*   jitter_st1_fs       noise_n1_uv over n1's transient slew (a pessimistic ESTIMATE)
.param pdc={vdd/2} pdv=0
vsup vdd 0 {vdd+pdv}
vsrc src 0 dc {pdc} ac 1 sin({pdc} 0.4 {fref} 0 0 0)
rsrc src in 50 noisy=0
xdut in out vdd 0 refbuf
cgate out 0 40f
.options method=trap
.control
let vd = @vsup[dc]
let tr = 1/@vsrc[sin][2]
let vlo = 0.1*vd
let vhi = 0.9*vd
let vm = 0.5*vd
let tstop = 12*tr
let tmax = tr/1600
let t0 = 7.5*tr
let t8 = 8*tr
let t10 = 10*tr
let lvl = vector(4)
let lvl[0] = vm
let lvl[1] = 0.6
let lvl[2] = vm - 0.2
let lvl[3] = vm + 0.2
let dmin = 100
let dmax = 0
let rise_ps = 0
let fall_ps = 0
let delay_ps = 0
let duty_pct = 0
let refbuf_power_uw = 0
let sr_in = 0
let sr_g1 = 0
let sr_n1 = 0
let pm = 0
let delay_vdd_ps_mv = 0
let k = 0
while k < 4
  let pv = lvl[k]
  alterparam pdc = $&pv
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran tr1 when v(out)=$&vm td=$&t0 rise=1
  meas tran tf1 when v(out)=$&vm td=$&tr1 fall=1
  meas tran tr2 when v(out)=$&vm td=$&tf1 rise=1
  let dk = 100*(tf1-tr1)/(tr2-tr1)
  echo duty_at_$&k = $&dk
  if dk < const.dmin
    let const.dmin = dk
  end
  if dk > const.dmax
    let const.dmax = dk
  end
  if k eq 0
    let pm = pv
    let p40 = pm - 0.08
    let p60 = pm + 0.08
    let g40 = v(xdut.g1)[0] - 0.08
    let g60 = v(xdut.g1)[0] + 0.08
    meas tran trise trig v(out) val=$&vlo td=$&t0 rise=1 targ v(out) val=$&vhi td=$&t0 rise=1
    meas tran tfall trig v(out) val=$&vhi td=$&tr1 fall=1 targ v(out) val=$&vlo td=$&tr1 fall=1
    meas tran tin trig v(in) val=$&pm td=$&t0 rise=1 targ v(out) val=$&vm td=$&t0 rise=1
    meas tran tin46 trig v(in) val=$&p40 td=$&t0 rise=1 targ v(in) val=$&p60 td=$&t0 rise=1
    meas tran tg46 trig v(xdut.g1) val=$&g40 td=$&t0 rise=1 targ v(xdut.g1) val=$&g60 td=$&t0 rise=1
    meas tran tn164 trig v(xdut.n1) val=$&g60 td=$&t0 fall=1 targ v(xdut.n1) val=$&g40 td=$&t0 fall=1
    meas tran isup avg i(vsup) from=$&t8 to=$&t10
    let const.rise_ps = trise*1e12
    let const.fall_ps = tfall*1e12
    let const.delay_ps = tin*1e12
    let const.duty_pct = dk
    let const.refbuf_power_uw = -isup*vd*1e6
    let const.sr_in = 0.16/tin46
    let const.sr_g1 = 0.16/tg46
    let const.sr_n1 = 0.16/tn164
    let const.pm = pm
  end
  setplot const
  let k = k + 1
end
* delay at vdd + 10 mV, the source at vdd/2 of the nominal vdd
alterparam pdc = $&pm
alterparam pdv = 0.01
reset
tran $&tmax $&tstop 0 $&tmax
meas tran tinv trig v(in) val=$&pm td=$&t0 rise=1 targ v(out) val=$&vm td=$&t0 rise=1
let const.delay_vdd_ps_mv = (tinv*1e12 - const.delay_ps)/10
setplot const
alterparam pdv = 0
reset
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo duty_pct = $&duty_pct
echo duty_min_pct = $&dmin
echo duty_max_pct = $&dmax
echo delay_ps = $&delay_ps
echo delay_vdd_ps_mv = $&delay_vdd_ps_mv
echo refbuf_power_uw = $&refbuf_power_uw
let sr_in_v_ns = sr_in*1e-9
let sr_g1_v_ns = sr_g1*1e-9
let sr_n1_v_ns = sr_n1*1e-9
echo sr_in_v_ns = $&sr_in_v_ns
echo sr_g1_v_ns = $&sr_g1_v_ns
echo sr_n1_v_ns = $&sr_n1_v_ns
set sr_g1_s = "$&sr_g1"
set sr_n1_s = "$&sr_n1"
* ---- noise at the operating point (stage 1 at its threshold), 10 kHz to 100 MHz ----
op
let g1_op_v = v(xdut.g1)
let n1_op_v = v(xdut.n1)
echo g1_op_v = $&g1_op_v
echo n1_op_v = $&n1_op_v
* stage 1's small-signal gain from its gate, at 10 MHz (above the coupling's high-pass corner)
ac lin 1 10meg 10meg
let a1_gain = mag(v(xdut.n1)/v(xdut.g1))
echo a1_gain = $&a1_gain
set a1_s = "$&a1_gain"
noise v(xdut.n1) vsrc dec 50 10k 100meg
let noise_n1_uv = onoise_total*1e6
let noise_g1_uv = onoise_total/$a1_s*1e6
let jitter_fs = onoise_total/$a1_s/$sr_g1_s*1e15
let jitter_st1_fs = onoise_total/abs($sr_n1_s)*1e15
echo noise_n1_uv = $&noise_n1_uv
echo noise_g1_uv = $&noise_g1_uv
echo jitter_fs = $&jitter_fs
echo jitter_st1_fs = $&jitter_st1_fs
setplot previous
let noise_g1_nv_rthz = onoise_spectrum[100]/$a1_s*1e9
let noise_freq_hz = frequency[100]
echo noise_freq_hz = $&noise_freq_hz
echo noise_g1_nv_rthz = $&noise_g1_nv_rthz
.endc
.end
