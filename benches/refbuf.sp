refbuf bench: 50 ohm sine reference in, 65 fF load out, edges, duty, delay, power and noise
*
* Source: a sine at {fref}, 0.8 V peak-to-peak around vdd/2, DC-coupled, behind 50 ohm
* (docs/interfaces.md, net ref_in). The 50 ohm is marked noisy=0 so that the noise figures are the
* buffer's own; the source's 50 ohm alone would add 0.91 nV/rtHz at the input (9.1 uV rms over
* 10 kHz to 100 MHz, about 12 fs over the input slew).
* Load: the ref net's load from docs/interfaces.md, 40 fF of gates plus 25 fF of wiring.
*
* Figures (name = number):
*   rise_ps, fall_ps    10-90 % of vdd at out, one edge each in cycle 8 (the run settles by then)
*   duty_pct            high time over period at out, crossings of vdd/2, cycle 8 to 9
*   delay_ps            rising vdd/2 crossing of the pin in to the rising vdd/2 crossing of out
*   refbuf_power_uw     average supply power over cycles 8 to 10 (load included)
*   trip_off_mv         DC input level at which out crosses vdd/2, minus vdd/2 (bisection on .op)
*   sr_in_v_ns          input slew at its mid crossing (40-60 % of vdd); sr_n1_v_ns: the first
*                       inverter's output slew at the same edge (it falls as out rises)
* Noise (.noise with the input held at the DC level that puts n4 at vdd/2, so that stages 1 to 4
* sit at their crossing bias; band 10 kHz to 100 MHz; DC input at vdd/2 would leave most of the
* chain at a rail, see docs/notes/refbuf-noise-bias.md):
*   noise_nv_rthz       output noise density at 1 MHz of the first inverter (node n1), the node
*                       whose noise sets the jitter (the paper's Section IV-A: the first inverter
*                       sees the slow sine). Biased so that out itself sits at vdd/2, the
*                       chain has a linear gain near 1e10, so a density at out says nothing
*                       and is not printed.
*   noise_in_nv_rthz    the noise of stages 1 to 4 at 1 MHz referred to the input (nV/rtHz)
*   noise_in_uv         the same integrated over 10 kHz to 100 MHz (uV rms)
*   jitter_fs           ESTIMATE of the rms jitter at the rising edge: the integrated output noise
*                       of stages 1 to 4 linearised at their crossing (at n4), divided by their
*                       linearised output slew (small-signal gain times the input slew), i.e.
*                       noise_in_uv over sr_in_v_ns. ngspice devices are silent in a
*                       transient: this is no transient jitter, it is the .noise estimate.
*   jitter_st1_fs       a pessimistic ESTIMATE for the first inverter alone: its integrated
*                       output noise at the crossing bias over its slew measured in the transient
*                       (lower than the small-signal gain times the input slew, because the node
*                       cannot follow its full small-signal gain during the edge)
vsup vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.4 {fref} 0 0 90)
rsrc src in 50 noisy=0
xdut in out vdd 0 refbuf
cgate out 0 40f
cwire out 0 25f
.options method=trap
.control
let vd = @vsup[dc]
let tr = 1/@vsrc[sin][2]
let vlo = 0.1*vd
let vhi = 0.9*vd
let vm = 0.5*vd
let v40 = 0.4*vd
let v60 = 0.6*vd
let tstop = 12*tr
let tmax = tr/1600
let t0 = 7.5*tr
let vpk = vm + 0.4
let t8 = 8*tr
let t10 = 10*tr
* ---- DC: input level at which out crosses vdd/2, and the noise bias ----
* Bisection on .op (n4, the fourth stage's output, and out are both in phase with in).
* The noise bias is the input level that puts n4 at vdd/2 (to 10 nV at the input):
* stages 1 to 4 then sit at their crossing bias. The last four stages are fed edges of 70 ps
* or less (a slew of 14 V/ns or more, about 20 times the input's): their share of the jitter is
* left out. An .op with the whole chain at its crossing (a gain near 1e10) can fail to converge,
* so trip_off_mv is read from a bisection on out to 10 uV only.
let lo = v40
let hi = v60
repeat 40
  setplot const
  let vmidx = (lo + hi)/2
  alter vsrc dc = vmidx
  op
  if v(xdut.n4) > vm
    setplot const
    let hi = vmidx
  else
    setplot const
    let lo = vmidx
  end
  destroy all
  if hi - lo < 1e-8
    break
  end
end
setplot const
let vtrip4 = (lo + hi)/2
let lo = v40
let hi = v60
repeat 40
  setplot const
  let vmidx = (lo + hi)/2
  alter vsrc dc = vmidx
  op
  if v(out) > vm
    setplot const
    let hi = vmidx
  else
    setplot const
    let lo = vmidx
  end
  destroy all
  if hi - lo < 1e-5
    break
  end
end
setplot const
let vtrip = (lo + hi)/2
let trip_off_mv = (vtrip - vm)*1000
echo trip_off_mv = $&trip_off_mv
* ---- transient: 12 reference cycles, the edges measured from cycle 8 on ----
alter vsrc dc = vpk
tran $&tmax $&tstop 0 $&tmax
meas tran trise trig v(out) val=$&vlo td=$&t0 rise=1 targ v(out) val=$&vhi td=$&t0 rise=1
meas tran tfall trig v(out) val=$&vhi td=$&t0 fall=1 targ v(out) val=$&vlo td=$&t0 fall=1
meas tran tin trig v(in) val=$&vm td=$&t0 rise=1 targ v(out) val=$&vm td=$&t0 rise=1
meas tran tr1 when v(out)=$&vm td=$&t0 rise=1
meas tran tf1 when v(out)=$&vm td=$&t0 fall=1
meas tran tr2 when v(out)=$&vm td=$&t0 rise=2
meas tran tin46 trig v(in) val=$&v40 td=$&t0 rise=1 targ v(in) val=$&v60 td=$&t0 rise=1
meas tran tn164 trig v(xdut.n1) val=$&v60 td=$&t0 fall=1 targ v(xdut.n1) val=$&v40 td=$&t0 fall=1
meas tran isup avg i(vsup) from=$&t8 to=$&t10
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let delay_ps = tin*1e12
let duty_pct = 100*(tf1-tr1)/(tr2-tr1)
let refbuf_power_uw = -isup*vd*1e6
let sr_in = 0.2*vd/tin46
let sr_n1 = 0.2*vd/tn164
let sr_in_v_ns = sr_in*1e-9
let sr_n1_v_ns = sr_n1*1e-9
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo duty_pct = $&duty_pct
echo delay_ps = $&delay_ps
echo refbuf_power_uw = $&refbuf_power_uw
echo sr_in_v_ns = $&sr_in_v_ns
echo sr_n1_v_ns = $&sr_n1_v_ns
set sr_in_s = "$&sr_in"
set sr_n1_s = "$&sr_n1"
* ---- noise at the crossing bias, 10 kHz to 100 MHz (dec 50: point 100 is 1 MHz) ----
setplot const
alter vsrc dc = vtrip4
op
let vn4_op = v(xdut.n4)
echo n4_at_bias_v = $&vn4_op
* stages 1 to 4, referred to the input; after noise the current plot holds the totals and the
* one before it the spectra
noise v(xdut.n4) vsrc dec 50 10k 100meg
let noise_in_uv = inoise_total*1e6
let jitter_fs = inoise_total/$sr_in_s*1e15
echo noise_in_uv = $&noise_in_uv
echo jitter_fs = $&jitter_fs
setplot previous
let noise_in_nv_rthz = inoise_spectrum[100]*1e9
let noise_freq_hz = frequency[100]
echo noise_freq_hz = $&noise_freq_hz
echo noise_in_nv_rthz = $&noise_in_nv_rthz
* the first inverter's output
noise v(xdut.n1) vsrc dec 50 10k 100meg
let noise_n1_uv = onoise_total*1e6
let jitter_st1_fs = onoise_total/abs($sr_n1_s)*1e15
echo noise_n1_uv = $&noise_n1_uv
echo jitter_st1_fs = $&jitter_st1_fs
setplot previous
let noise_nv_rthz = onoise_spectrum[100]*1e9
echo noise_nv_rthz = $&noise_nv_rthz
.endc
.end
