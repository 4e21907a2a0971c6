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
vdp bp cm pwl(
+ 0 {-0.1}
+ {tref*3.75} {-0.1}
+ {tref*3.75+50p} {-0.0975}
+ {tref*4.75} {-0.0975}
+ {tref*4.75+50p} {-0.095}
+ {tref*5.75} {-0.095}
+ {tref*5.75+50p} {-0.0925}
+ {tref*6.75} {-0.0925}
+ {tref*6.75+50p} {-0.09}
+ {tref*7.75} {-0.09}
+ {tref*7.75+50p} {-0.0875}
+ {tref*8.75} {-0.0875}
+ {tref*8.75+50p} {-0.085}
+ {tref*9.75} {-0.085}
+ {tref*9.75+50p} {-0.0825}
+ {tref*10.75} {-0.0825}
+ {tref*10.75+50p} {-0.08}
+ {tref*11.75} {-0.08}
+ {tref*11.75+50p} {-0.0775}
+ {tref*12.75} {-0.0775}
+ {tref*12.75+50p} {-0.075}
+ {tref*13.75} {-0.075}
+ {tref*13.75+50p} {-0.0725}
+ {tref*14.75} {-0.0725}
+ {tref*14.75+50p} {-0.07}
+ {tref*15.75} {-0.07}
+ {tref*15.75+50p} {-0.0675}
+ {tref*16.75} {-0.0675}
+ {tref*16.75+50p} {-0.065}
+ {tref*17.75} {-0.065}
+ {tref*17.75+50p} {-0.0625}
+ {tref*18.75} {-0.0625}
+ {tref*18.75+50p} {-0.06}
+ {tref*19.75} {-0.06}
+ {tref*19.75+50p} {-0.0575}
+ {tref*20.75} {-0.0575}
+ {tref*20.75+50p} {-0.055}
+ {tref*21.75} {-0.055}
+ {tref*21.75+50p} {-0.0525}
+ {tref*22.75} {-0.0525}
+ {tref*22.75+50p} {-0.05}
+ {tref*23.75} {-0.05}
+ {tref*23.75+50p} {-0.0475}
+ {tref*24.75} {-0.0475}
+ {tref*24.75+50p} {-0.045}
+ {tref*25.75} {-0.045}
+ {tref*25.75+50p} {-0.0425}
+ {tref*26.75} {-0.0425}
+ {tref*26.75+50p} {-0.04}
+ {tref*27.75} {-0.04}
+ {tref*27.75+50p} {-0.0375}
+ {tref*28.75} {-0.0375}
+ {tref*28.75+50p} {-0.035}
+ {tref*29.75} {-0.035}
+ {tref*29.75+50p} {-0.0325}
+ {tref*30.75} {-0.0325}
+ {tref*30.75+50p} {-0.03}
+ {tref*31.75} {-0.03}
+ {tref*31.75+50p} {-0.0275}
+ {tref*32.75} {-0.0275}
+ {tref*32.75+50p} {-0.025}
+ {tref*33.75} {-0.025}
+ {tref*33.75+50p} {-0.0225}
+ {tref*34.75} {-0.0225}
+ {tref*34.75+50p} {-0.02}
+ {tref*35.75} {-0.02}
+ {tref*35.75+50p} {-0.0175}
+ {tref*36.75} {-0.0175}
+ {tref*36.75+50p} {-0.015}
+ {tref*37.75} {-0.015}
+ {tref*37.75+50p} {-0.0125}
+ {tref*38.75} {-0.0125}
+ {tref*38.75+50p} {-0.01}
+ {tref*39.75} {-0.01}
+ {tref*39.75+50p} {-0.0075}
+ {tref*40.75} {-0.0075}
+ {tref*40.75+50p} {-0.005}
+ {tref*41.75} {-0.005}
+ {tref*41.75+50p} {-0.0025}
+ {tref*42.75} {-0.0025}
+ {tref*42.75+50p} {0}
+ {tref*43.75} {0}
+ {tref*43.75+50p} {0.0025}
+ {tref*44.75} {0.0025}
+ {tref*44.75+50p} {0.005}
+ {tref*45.75} {0.005}
+ {tref*45.75+50p} {0.0075}
+ {tref*46.75} {0.0075}
+ {tref*46.75+50p} {0.01}
+ {tref*47.75} {0.01}
+ {tref*47.75+50p} {0.0125}
+ {tref*48.75} {0.0125}
+ {tref*48.75+50p} {0.015}
+ {tref*49.75} {0.015}
+ {tref*49.75+50p} {0.0175}
+ {tref*50.75} {0.0175}
+ {tref*50.75+50p} {0.02}
+ {tref*51.75} {0.02}
+ {tref*51.75+50p} {0.0225}
+ {tref*52.75} {0.0225}
+ {tref*52.75+50p} {0.025}
+ {tref*53.75} {0.025}
+ {tref*53.75+50p} {0.0275}
+ {tref*54.75} {0.0275}
+ {tref*54.75+50p} {0.03}
+ {tref*55.75} {0.03}
+ {tref*55.75+50p} {0.0325}
+ {tref*56.75} {0.0325}
+ {tref*56.75+50p} {0.035}
+ {tref*57.75} {0.035}
+ {tref*57.75+50p} {0.0375}
+ {tref*58.75} {0.0375}
+ {tref*58.75+50p} {0.04}
+ {tref*59.75} {0.04}
+ {tref*59.75+50p} {0.0425}
+ {tref*60.75} {0.0425}
+ {tref*60.75+50p} {0.045}
+ {tref*61.75} {0.045}
+ {tref*61.75+50p} {0.0475}
+ {tref*62.75} {0.0475}
+ {tref*62.75+50p} {0.05}
+ {tref*63.75} {0.05}
+ {tref*63.75+50p} {0.0525}
+ {tref*64.75} {0.0525}
+ {tref*64.75+50p} {0.055}
+ {tref*65.75} {0.055}
+ {tref*65.75+50p} {0.0575}
+ {tref*66.75} {0.0575}
+ {tref*66.75+50p} {0.06}
+ {tref*67.75} {0.06}
+ {tref*67.75+50p} {0.0625}
+ {tref*68.75} {0.0625}
+ {tref*68.75+50p} {0.065}
+ {tref*69.75} {0.065}
+ {tref*69.75+50p} {0.0675}
+ {tref*70.75} {0.0675}
+ {tref*70.75+50p} {0.07}
+ {tref*71.75} {0.07}
+ {tref*71.75+50p} {0.0725}
+ {tref*72.75} {0.0725}
+ {tref*72.75+50p} {0.075}
+ {tref*73.75} {0.075}
+ {tref*73.75+50p} {0.0775}
+ {tref*74.75} {0.0775}
+ {tref*74.75+50p} {0.08}
+ {tref*75.75} {0.08}
+ {tref*75.75+50p} {0.0825}
+ {tref*76.75} {0.0825}
+ {tref*76.75+50p} {0.085}
+ {tref*77.75} {0.085}
+ {tref*77.75+50p} {0.0875}
+ {tref*78.75} {0.0875}
+ {tref*78.75+50p} {0.09}
+ {tref*79.75} {0.09}
+ {tref*79.75+50p} {0.0925}
+ {tref*80.75} {0.0925}
+ {tref*80.75+50p} {0.095}
+ {tref*81.75} {0.095}
+ {tref*81.75+50p} {0.0975}
+ {tref*82.75} {0.0975}
+ {tref*82.75+50p} {0.1}
+ )
vdn bn cm pwl(
+ 0 {0.1}
+ {tref*3.75} {0.1}
+ {tref*3.75+50p} {0.0975}
+ {tref*4.75} {0.0975}
+ {tref*4.75+50p} {0.095}
+ {tref*5.75} {0.095}
+ {tref*5.75+50p} {0.0925}
+ {tref*6.75} {0.0925}
+ {tref*6.75+50p} {0.09}
+ {tref*7.75} {0.09}
+ {tref*7.75+50p} {0.0875}
+ {tref*8.75} {0.0875}
+ {tref*8.75+50p} {0.085}
+ {tref*9.75} {0.085}
+ {tref*9.75+50p} {0.0825}
+ {tref*10.75} {0.0825}
+ {tref*10.75+50p} {0.08}
+ {tref*11.75} {0.08}
+ {tref*11.75+50p} {0.0775}
+ {tref*12.75} {0.0775}
+ {tref*12.75+50p} {0.075}
+ {tref*13.75} {0.075}
+ {tref*13.75+50p} {0.0725}
+ {tref*14.75} {0.0725}
+ {tref*14.75+50p} {0.07}
+ {tref*15.75} {0.07}
+ {tref*15.75+50p} {0.0675}
+ {tref*16.75} {0.0675}
+ {tref*16.75+50p} {0.065}
+ {tref*17.75} {0.065}
+ {tref*17.75+50p} {0.0625}
+ {tref*18.75} {0.0625}
+ {tref*18.75+50p} {0.06}
+ {tref*19.75} {0.06}
+ {tref*19.75+50p} {0.0575}
+ {tref*20.75} {0.0575}
+ {tref*20.75+50p} {0.055}
+ {tref*21.75} {0.055}
+ {tref*21.75+50p} {0.0525}
+ {tref*22.75} {0.0525}
+ {tref*22.75+50p} {0.05}
+ {tref*23.75} {0.05}
+ {tref*23.75+50p} {0.0475}
+ {tref*24.75} {0.0475}
+ {tref*24.75+50p} {0.045}
+ {tref*25.75} {0.045}
+ {tref*25.75+50p} {0.0425}
+ {tref*26.75} {0.0425}
+ {tref*26.75+50p} {0.04}
+ {tref*27.75} {0.04}
+ {tref*27.75+50p} {0.0375}
+ {tref*28.75} {0.0375}
+ {tref*28.75+50p} {0.035}
+ {tref*29.75} {0.035}
+ {tref*29.75+50p} {0.0325}
+ {tref*30.75} {0.0325}
+ {tref*30.75+50p} {0.03}
+ {tref*31.75} {0.03}
+ {tref*31.75+50p} {0.0275}
+ {tref*32.75} {0.0275}
+ {tref*32.75+50p} {0.025}
+ {tref*33.75} {0.025}
+ {tref*33.75+50p} {0.0225}
+ {tref*34.75} {0.0225}
+ {tref*34.75+50p} {0.02}
+ {tref*35.75} {0.02}
+ {tref*35.75+50p} {0.0175}
+ {tref*36.75} {0.0175}
+ {tref*36.75+50p} {0.015}
+ {tref*37.75} {0.015}
+ {tref*37.75+50p} {0.0125}
+ {tref*38.75} {0.0125}
+ {tref*38.75+50p} {0.01}
+ {tref*39.75} {0.01}
+ {tref*39.75+50p} {0.0075}
+ {tref*40.75} {0.0075}
+ {tref*40.75+50p} {0.005}
+ {tref*41.75} {0.005}
+ {tref*41.75+50p} {0.0025}
+ {tref*42.75} {0.0025}
+ {tref*42.75+50p} {0}
+ {tref*43.75} {0}
+ {tref*43.75+50p} {-0.0025}
+ {tref*44.75} {-0.0025}
+ {tref*44.75+50p} {-0.005}
+ {tref*45.75} {-0.005}
+ {tref*45.75+50p} {-0.0075}
+ {tref*46.75} {-0.0075}
+ {tref*46.75+50p} {-0.01}
+ {tref*47.75} {-0.01}
+ {tref*47.75+50p} {-0.0125}
+ {tref*48.75} {-0.0125}
+ {tref*48.75+50p} {-0.015}
+ {tref*49.75} {-0.015}
+ {tref*49.75+50p} {-0.0175}
+ {tref*50.75} {-0.0175}
+ {tref*50.75+50p} {-0.02}
+ {tref*51.75} {-0.02}
+ {tref*51.75+50p} {-0.0225}
+ {tref*52.75} {-0.0225}
+ {tref*52.75+50p} {-0.025}
+ {tref*53.75} {-0.025}
+ {tref*53.75+50p} {-0.0275}
+ {tref*54.75} {-0.0275}
+ {tref*54.75+50p} {-0.03}
+ {tref*55.75} {-0.03}
+ {tref*55.75+50p} {-0.0325}
+ {tref*56.75} {-0.0325}
+ {tref*56.75+50p} {-0.035}
+ {tref*57.75} {-0.035}
+ {tref*57.75+50p} {-0.0375}
+ {tref*58.75} {-0.0375}
+ {tref*58.75+50p} {-0.04}
+ {tref*59.75} {-0.04}
+ {tref*59.75+50p} {-0.0425}
+ {tref*60.75} {-0.0425}
+ {tref*60.75+50p} {-0.045}
+ {tref*61.75} {-0.045}
+ {tref*61.75+50p} {-0.0475}
+ {tref*62.75} {-0.0475}
+ {tref*62.75+50p} {-0.05}
+ {tref*63.75} {-0.05}
+ {tref*63.75+50p} {-0.0525}
+ {tref*64.75} {-0.0525}
+ {tref*64.75+50p} {-0.055}
+ {tref*65.75} {-0.055}
+ {tref*65.75+50p} {-0.0575}
+ {tref*66.75} {-0.0575}
+ {tref*66.75+50p} {-0.06}
+ {tref*67.75} {-0.06}
+ {tref*67.75+50p} {-0.0625}
+ {tref*68.75} {-0.0625}
+ {tref*68.75+50p} {-0.065}
+ {tref*69.75} {-0.065}
+ {tref*69.75+50p} {-0.0675}
+ {tref*70.75} {-0.0675}
+ {tref*70.75+50p} {-0.07}
+ {tref*71.75} {-0.07}
+ {tref*71.75+50p} {-0.0725}
+ {tref*72.75} {-0.0725}
+ {tref*72.75+50p} {-0.075}
+ {tref*73.75} {-0.075}
+ {tref*73.75+50p} {-0.0775}
+ {tref*74.75} {-0.0775}
+ {tref*74.75+50p} {-0.08}
+ {tref*75.75} {-0.08}
+ {tref*75.75+50p} {-0.0825}
+ {tref*76.75} {-0.0825}
+ {tref*76.75+50p} {-0.085}
+ {tref*77.75} {-0.085}
+ {tref*77.75+50p} {-0.0875}
+ {tref*78.75} {-0.0875}
+ {tref*78.75+50p} {-0.09}
+ {tref*79.75} {-0.09}
+ {tref*79.75+50p} {-0.0925}
+ {tref*80.75} {-0.0925}
+ {tref*80.75+50p} {-0.095}
+ {tref*81.75} {-0.095}
+ {tref*81.75+50p} {-0.0975}
+ {tref*82.75} {-0.0975}
+ {tref*82.75+50p} {-0.1}
+ )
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
