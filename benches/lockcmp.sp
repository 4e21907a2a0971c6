lockcmp bench: window edges, kickback, input load and power of the lock window comparator
* sp/sn : common mode vcm (a stacked source) plus or minus half the differential value, behind
*        2 kohm, with 40 fF a side standing for the sampler's hold capacitor. The differential value
*        steps once a cycle during tracking (at 3/4 of the cycle, 50 ps edges), 2 warm-up cycles at
*        -200 mV, then -200 to +200 mV in 5 mV steps (81 cycles).
* clk  : finite-edge source (20 ps edges) behind 100 ohm at fref, 50 % duty, first rising edge at tref.
* win  : loaded by a kit inverter (the logic's input, on its own supply) and 10 fF of wire.
* vcm  : the sampler's held common mode (circuits/sampler.spice: divider node vb, about 0.25 to
*        0.30 V after charge injection); the same sweep is repeated at 0.2 V and 0.6 V.
* Figures: win_lo_mv, win_hi_mv (midpoint between the last swept value on one side of the change of
*        win and the first on the other), kick_mv (largest |v(sp) - source| or |v(sn) - source| from
*        the hold edge to the next step, 0 to 0.74 of the cycle, cycles 3 on), lockcmp_power_uw (vdd current over the swept cycles), cin_ff (input load a
*        side, AC at 1 GHz, clock low), win_errors (cycles whose win disagrees with the window found,
*        or moves between 0.7 and 0.95 of the cycle); the _cm200 and _cm600 figures repeat the
*        sweep at 0.2 V and 0.6 V common mode.
.param vcm=0.28
.param tref={1/fref}
vsup vdd 0 {vdd}
vlog vdl 0 {vdd}
vfr nfr 0 dc {fref}
rfr nfr 0 1meg
vclk clks 0 pulse(0 {vdd} {tref} 20p 20p {tref/2-20p} {tref})
rclk clks clk 100
vcm cm 0 dc {vcm} ac 1
* the differential staircase d(t): -200 mV for the first cycles, then 5 mV more at 3/4 of each
* cycle from cycle 3 (50 ps edges), up to +200 mV; sp and sn sit d/2 either side of vcm
.func stair(t) {-0.2 + 0.005*max(0, min(80, floor(t/tref - 0.75) - 3 + min(1, (t/tref - 0.75 - floor(t/tref - 0.75))*tref/50e-12)))}
bdp bp cm v = 0.5*stair(time)
bdn bn cm v = -0.5*stair(time)
rsp bp sp 2k
rsn bn sn 2k
chp sp 0 40f
chn sn 0 40f
vmp sp spin 0
vmn sn snin 0
xdut spin snin clk win vdd 0 lockcmp
xlp wlo win vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xln wlo win 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cwwin win 0 10f
.options method=trap
.control
set noaskquit
let vd = @vsup[dc]
let tr = 1/@vfr[dc]
let ncyc = 83
let tstopv = (ncyc + 1)*tr
set tstop = $&tstopv
set dt = 5e-12
let nv = ncyc
let dval = vector(nv)
let k = 0
while k lt nv
  let dval[k] = -200 + 5*(k - 2)*(k ge 2)
  let k = k + 1
end
set errtot = 0
foreach cmv 0.28 0.2 0.6
  alterparam vcm = $cmv
  reset
  ac lin 1 1e9 1e9
  let cinp = abs(imag(i(vmp)))/(2*pi*1e9)*1e15
  let cinn = abs(imag(i(vmn)))/(2*pi*1e9)*1e15
  let cin = cinp
  if cinn gt cinp
    let cin = cinn
  end
  set cinv = $&cin
  tran $dt $tstop 0 10p
  linearize v(win) v(sp) v(sn) v(bp) v(bn) i(vsup)
  let tt = time
  let n = length(tt)
  let wend = vector(nv)
  let wmid = vector(nv)
  let k = 0
  while k lt nv
    let ie = floor(((k + 1.95)*tr)/$dt + 0.5)
    let im = floor(((k + 1.7)*tr)/$dt + 0.5)
    let wend[k] = v(win)[ie] gt vd/2
    let wmid[k] = v(win)[im] gt vd/2
    let k = k + 1
  end
  * positive edge: first value above 0 with win high; negative edge: last value below 0 with win high
  let wh = 999
  let wl = -999
  let khi = -1
  let klo = -1
  let k = 2
  while k lt nv
    let dk = dval[k]
    let wk = wend[k]
    if dk gt 0
      if khi lt 0
        if wk gt 0.5
          let khi = k
          let wh = (dval[k] + dval[k-1])/2
        end
      end
    end
    if dk lt 0
      if wk gt 0.5
        let klo = k
        let wl = (dval[k] + dval[k+1])/2
      end
    end
    let k = k + 1
  end
  * errors: win must be 1 below lo and above hi, 0 between, and steady from 0.7 to 0.95 of the cycle
  let nerr = 0
  let k = 2
  while k lt nv
    let want = (dval[k] lt wl) + (dval[k] gt wh)
    let ek = abs(wend[k] - want) + abs(wend[k] - wmid[k])
    if ek gt 0
      let dk = dval[k]
      let wk = wend[k]
      let wm = wmid[k]
      echo error at $&dk mV: win $&wk at the end, $&wm at 0.7 of the cycle
    end
    let nerr = nerr + ek
    let k = k + 1
  end
  * kick: while held (phase 0 to 0.74 of the cycle after a rising edge), cycles 3 on
  let ph = tt/tr - floor(tt/tr)
  let msk = (ph lt 0.74) * (tt gt 3*tr)
  let kp = abs(v(sp) - v(bp))*msk
  let kn = abs(v(sn) - v(bn))*msk
  let kick = vecmax(kp)*1e3
  if vecmax(kn)*1e3 gt kick
    let kick = vecmax(kn)*1e3
  end
  * power over the swept cycles
  let pm = (tt gt 3*tr)
  let pw = -mean(i(vsup)*pm)/mean(pm)*vd*1e6
  if $cmv = 0.28
    echo win_lo_mv = $&wl
    echo win_hi_mv = $&wh
    echo kick_mv = $&kick
    echo lockcmp_power_uw = $&pw
    echo cin_ff = $cinv
    echo win_errors = $&nerr
  end
  if $cmv = 0.2
    echo win_lo_mv_cm200 = $&wl
    echo win_hi_mv_cm200 = $&wh
    echo kick_mv_cm200 = $&kick
    echo win_errors_cm200 = $&nerr
  end
  if $cmv = 0.6
    echo win_lo_mv_cm600 = $&wl
    echo win_hi_mv_cm600 = $&wh
    echo kick_mv_cm600 = $&kick
    echo win_errors_cm600 = $&nerr
  end
  destroy all
end
.endc
.end
