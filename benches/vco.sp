vco tuning bench: 16 bands x 5 control voltages, frequency, amplitude, Kvco, overlap, power
* DUT: vco with its coil (ct on vcc), loaded by the real next stages (sspd_cp, div2_cml, outbuf),
* bias ib 50 uA with 100 kohm shunt
* Each point (16 codes x ctl = 0.2, 0.4, 0.6, 0.8, 1.0 V) is its own transient after alterparam and
* reset: operating point, a 60 fC kick into tp, 5.2 ns at a 1.5 ps step; from 3.5 ns (settled) ten
* periods between rising zero crossings of v(tp)-v(tn) give the frequency, half the peak-to-peak of
* v(tp)-v(tn) the amplitude, the mean supply current the power (plus ib, which the bias block draws
* from vcc). Two more runs start from a 0.6 fC kick (code 0 at ctl 1.0 V, code 15 at 0.2 V) and time
* the first crossing of 90 % of that point's settled amplitude.
* Figures: band_low_ghz (least frequency at ctl 0.2 V), band_high_ghz (largest at 1.0 V), overlap_pct
* (least (top_k - bottom_k+1)/(centre_k+1 - centre_k)*100 over adjacent bands ordered by centre,
* among pairs where either band touches 9.8 to 10.2 GHz; band bottom/top = least/largest of its five
* points), overlap_all_pct (all pairs), kvco_min/max_mhz_v (local slopes between neighbouring ctl
* points, all bands), kvco_band_min/max_mhz_v ((f(1.0) - f(0.2))/0.8 V per band), amp_min_v,
* amp_max_v, vbc_max_v (largest forward base-collector voltage of a core HBT), vco_power_mw (largest
* over the points), dead_points (points with no oscillation: any voids the coverage figures),
* startup_ns. Tuning curves: tuning.txt in the run folder, "band ctl_v f_ghz amp_v".
vsup vcc 0 {vcc}
vdds vdd 0 {vdd}
iib 0 ib dc 50u
rib ib 0 100k
* control voltage: source behind the loop filter's resistor, C2 of the filter at ctl
* bench settings changed by alterparam and reset in the loop below
.param pctl=0.6 pb0=0 pb1=0 pb2=0 pb3=0 pkick=1m
vctl ctls 0 dc {pctl}
rctl ctls ctl 12k
cc2 ctl 0 1.2p
* bank code: logic levels (0 or vdd) behind 1 kohm
vb0 s0 0 dc {pb0}
vb1 s1 0 dc {pb1}
vb2 s2 0 dc {pb2}
vb3 s3 0 dc {pb3}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
xdut ctl b0 b1 b2 b3 tp tn ib vcc 0 vco
xcoil tp tn vcc 0 coil
* loads: the real next stages, as the analog top wires them: the sub-sampling detector (its
* sampler's followers; clk low, so the switches track, with no pump pulse), the first CML divider
* (enabled, its outputs loaded by 20 fF a side, about the next divider's input) and the output
* buffer (its outputs into the serializer's 50 fF a side). Their bias inputs take 50 uA each.
vclk clk 0 dc 0
vpul pul 0 dc 0
vpulb pulb 0 dc {vdd}
vout cpout 0 dc 0.6
* the loads run from their own vcc source, so that the oscillator's power is its own
vsupl vccl 0 {vcc}
xsspd tp tn clk pul pulb cpout sp sn ibsf ibcp vccl vdd 0 sspd_cp
isf 0 ibsf dc 50u
icp 0 ibcp dc 50u
vden den 0 dc {vdd}
xdiv tp tn d1p d1n den ibd vccl 0 div2_cml
idv 0 ibd dc 50u
cd1p d1p 0 20f
cd1n d1n 0 20f
xob tp tn op on ibo vccl 0 outbuf
iob 0 ibo dc 50u
cop op 0 50f
con on 0 50f
* start-up kick: pkick for 60 ps into tp (1 mA: 60 fC; the start-up runs use 10 uA: 0.6 fC)
ikick 0 tp pulse(0 {pkick} 20p 10p 10p 50p)
.options method=trap
.save v(tp) v(tn) v(xdut.bp1) v(xdut.e) v(ctl) i(vsup)
.control
set noaskquit
setplot const
let vccv = @vsup[dc]
let vddv = @vdds[dc]
let nb = 16
let nc = 5
let np = nb*nc
let ctlv = vector(5)*0.2+0.2
let fq = vector(80)*0
let am = vector(80)*0
let pw = vector(80)*0
let vbcm = vector(80)*0
* time step 1.5 ps: at least 58 steps a cycle up to 11.5 GHz; about 37 cycles a point, the last
* 17 (from 3.5 ns) measured: ten periods between zero crossings, peak amplitude, supply current
let tcyc = 1.5e-12
let tset = 3.5e-9
let tstop = 5.2e-9
let bi = 0
while bi < nb
  let v0 = vddv*(bi - 2*floor(bi/2))
  let v1 = vddv*(floor(bi/2) - 2*floor(bi/4))
  let v2 = vddv*(floor(bi/4) - 2*floor(bi/8))
  let v3 = vddv*floor(bi/8)
  alterparam pb0 = $&v0
  alterparam pb1 = $&v1
  alterparam pb2 = $&v2
  alterparam pb3 = $&v3
  let ci = 0
  while ci < nc
    let cv = ctlv[ci]
    alterparam pctl = $&cv
    reset
    tran $&tcyc $&tstop 0 $&tcyc
    let vd = v(tp) - v(tn)
    let vbc = v(xdut.bp1) - v(tp)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&tset > meas.log
    meas tran tb when vd=0 rise=11 td=$&tset > meas.log
    meas tran vmx max vd from=$&tset to=$&tstop > meas.log
    meas tran vmn min vd from=$&tset to=$&tstop > meas.log
    meas tran vbx max vbc from=$&tset to=$&tstop > meas.log
    meas tran iav avg i(vsup) from=$&tset to=$&tstop > meas.log
    let idx = bi*nc + ci
    let fv = 0
    if ta > 0
      if tb > ta
        let fv = 10/(tb - ta)/1e9
      end
    end
    let av = (vmx - vmn)/2
    let pv = (-iav + 50e-6)*vccv*1000
    let const.fq[idx] = fv
    let const.am[idx] = av
    let const.pw[idx] = pv
    let const.vbcm[idx] = vbx
    setplot const
    let ci = ci + 1
  end
  let bi = bi + 1
end
* ---- tuning curves, one line a point
echo band ctl_v f_ghz amp_v > tuning.txt
let idx = 0
while idx < np
  let bb = floor(idx/5)
  let cc = ctlv[idx - 5*bb]
  let fv = fq[idx]
  let av = am[idx]
  echo $&bb $&cc $&fv $&av >> tuning.txt
  let idx = idx + 1
end
* ---- figures
let ndead = 0
let amin = 99
let amax = 0
let pmax = 0
let vbcx = -9
let idx = 0
while idx < np
  if fq[idx] < 1
    let ndead = ndead + 1
  end
  if am[idx] < amin
    let amin = am[idx]
  end
  if am[idx] > amax
    let amax = am[idx]
  end
  if pw[idx] > pmax
    let pmax = pw[idx]
  end
  if vbcm[idx] > vbcx
    let vbcx = vbcm[idx]
  end
  let idx = idx + 1
end
* per band: bottom, top, centre; local slopes (0.2 V apart) and the band's mean slope
let bot = vector(16)*0
let top = vector(16)*0
let cen = vector(16)*0
let flo = 99
let fhi = 0
let kmin = 1e6
let kmax = -1e6
let kamin = 1e6
let kamax = -1e6
let bi = 0
while bi < nb
  let i0 = bi*nc
  let i4 = i0 + 4
  let bmn = 99
  let bmx = 0
  let ci = 0
  while ci < nc
    let ii = i0 + ci
    if fq[ii] < bmn
      let bmn = fq[ii]
    end
    if fq[ii] > bmx
      let bmx = fq[ii]
    end
    if ci > 0
      let kl = (fq[ii] - fq[ii-1])/0.2*1000
      if kl < kmin
        let kmin = kl
      end
      if kl > kmax
        let kmax = kl
      end
    end
    let ci = ci + 1
  end
  let ka = (fq[i4] - fq[i0])/0.8*1000
  if ka < kamin
    let kamin = ka
  end
  if ka > kamax
    let kamax = ka
  end
  if fq[i0] < flo
    let flo = fq[i0]
  end
  if fq[i4] > fhi
    let fhi = fq[i4]
  end
  let bot[bi] = bmn
  let top[bi] = bmx
  let cen[bi] = (bmn + bmx)/2
  let bi = bi + 1
end
* order the bands by centre frequency (selection sort of an index)
let ord = vector(16)
let i = 0
while i < nb - 1
  let j = i + 1
  while j < nb
    let oi = ord[i]
    let oj = ord[j]
    if cen[oj] < cen[oi]
      let ord[i] = oj
      let ord[j] = oi
    end
    let j = j + 1
  end
  let i = i + 1
end
* least overlap of adjacent bands, over the pairs where either band touches 9.8 to 10.2 GHz
let ovmin = 1e6
let ovall = 1e6
let i = 0
while i < nb - 1
  let ol = ord[i]
  let oh = ord[i+1]
  let ov = (top[ol] - bot[oh])/(cen[oh] - cen[ol])*100
  if ov < ovall
    let ovall = ov
  end
  let tl = 0
  if top[ol] >= 9.8
    if bot[ol] <= 10.2
      let tl = 1
    end
  end
  if top[oh] >= 9.8
    if bot[oh] <= 10.2
      let tl = 1
    end
  end
  if tl > 0
    if ov < ovmin
      let ovmin = ov
    end
  end
  let i = i + 1
end
* a point that did not oscillate voids the coverage figures
if ndead > 0
  let flo = 999
  let fhi = 0
  let ovmin = -999
  let amin = 0
end
* ---- start-up from a small kick (0.6 fC) at the band ends: time to 90 % of the settled amplitude
alterparam pkick = 10u
let tsu = vector(2)*0
let sb = 0
while sb < 2
  let bi = 15*sb
  let v0 = vddv*(bi - 2*floor(bi/2))
  let v1 = vddv*(floor(bi/2) - 2*floor(bi/4))
  let v2 = vddv*(floor(bi/4) - 2*floor(bi/8))
  let v3 = vddv*floor(bi/8)
  alterparam pb0 = $&v0
  alterparam pb1 = $&v1
  alterparam pb2 = $&v2
  alterparam pb3 = $&v3
  let cv = 1.0 - 0.8*sb
  alterparam pctl = $&cv
  let ii = bi*nc + 4 - 4*sb
  let a90 = 0.9*am[ii]
  reset
  tran $&tcyc 15e-9 0 $&tcyc
  let vd = v(tp) - v(tn)
  let tx = -1
  meas tran tx when vd=$&a90 rise=1 > meas.log
  let const.tsu[sb] = 99
  if tx > 0
    let const.tsu[sb] = tx*1e9
  end
  setplot const
  let sb = sb + 1
end
let tsux = tsu[0]
if tsu[1] > tsux
  let tsux = tsu[1]
end
echo band_low_ghz = $&flo
echo band_high_ghz = $&fhi
echo overlap_pct = $&ovmin
echo overlap_all_pct = $&ovall
echo kvco_min_mhz_v = $&kmin
echo kvco_max_mhz_v = $&kmax
echo kvco_band_min_mhz_v = $&kamin
echo kvco_band_max_mhz_v = $&kamax
echo amp_min_v = $&amin
echo amp_max_v = $&amax
echo vbc_max_v = $&vbcx
echo vco_power_mw = $&pmax
echo dead_points = $&ndead
echo startup_ns = $&tsux
.endc
.end
