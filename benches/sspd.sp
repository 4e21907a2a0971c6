sspd bench: sub-sampling detector and pump, static phase error
* Measures the static phase error of the sub-sampling detector and pump (cell sspd_cp).
*   Tank stand-in: two antiphase sinusoids, common mode vcc, 0.8 V differential peak, each behind
*   150 ohm. fvco = 32 fref plus a small offset, so that the oscillator crossing slides by 0.6 ps a
*   reference cycle against the sampling edge: 32 cycles (after 2 warm-up cycles) sweep the phase
*   error from about +12 ps to -6 ps.
*   clk: a 20 ps edge source behind 30 ohm, with 55 fF of the other loads on the reference net.
*   pul/pulb: complementary 30 ps edge sources behind 200 ohm, pul high 300 ps from about 50 ps after
*   the clk mid-level crossing. ib_sf, ib_cp: 50 uA with a 100 kohm shunt. sp/sn: 5 fF a side (lock
*   comparator). out: held at 0.6 V by a source whose current is integrated per reference cycle.
*   Per cycle k: reference instant = k-th rising vdd/2 crossing of clk; phase error = nearest rising
*   zero crossing of v(vp) - v(vn) (searched from half an oscillator period before) minus that
*   instant; charge = integral of the pump's current into out from that instant to the next.
*   The rising crossing is the one the loop locks on (see circuits/pump.spice for the sign).
* Prints: phase_err_ps (zero of the charge per cycle, by linear interpolation between the two
*   cycles around the sign change; 999 when no sign change lies inside the window),
*   kss_ua_per_rad (slope of the mean pump current against oscillator phase near the zero),
*   gm_us (charge slope against the held sp - sn at mid-pulse, over the pulse width),
*   sp_cm_v (held common mode at mid-pulse at the zero), pulse_ps, window_ps, sspd_power_mw
*   (both supplies of the cell, the two 50 uA bias inputs included, over the measured cycles).
*   Writes sspd_cycles.txt in the run folder: phase error (s), charge (C), held sp - sn (V), held
*   common mode (V), one line per cycle.
* .options minbreak: see docs/notes/sspd-pulse-breakpoint.md.
.param avco = 0.8
.param slide = 0.6p
.param ncyc = 32
.param nwarm = 2
.param pe0 = 9.5p
.param dchain = 12p
.param tr_ck = 20p
.param tref = {1/fref}
.param fvco = {32*fref + slide*32*fref*fref/(1 - slide*fref)}
.param t0 = 0.2113n
.param tph = {t0 + dchain + nwarm*tref + pe0}
.param phdeg = {-360*(fvco*tph - floor(fvco*tph))}
.param tstop = {t0 + (nwarm + ncyc + 1.2)*tref}
.csparam cs_fref = {fref}
.csparam cs_fvco = {fvco}
.csparam cs_vdd = {vdd}
.csparam cs_vcc = {vcc}
.csparam cs_ncyc = {ncyc}
.csparam cs_nwarm = {nwarm}
.csparam cs_tstop = {tstop}

* supplies: the cell's own, and the bench's
Vcc_dut vcc 0 {vcc}
Vdd_dut vdd 0 {vdd}
Vdd_b vddb 0 {vdd}

* tank stand-in: antiphase sinusoids on vcc behind 150 ohm a side
Vtp tps 0 SIN({vcc} {avco/2} {fvco} 0 0 {phdeg})
Vtn tns 0 SIN({vcc} {avco/2} {fvco} 0 0 {phdeg+180})
Rtp tps vp 150
Rtn tns vn 150

* reference: finite-edge source (20 ps edges) behind 30 ohm, standing for the reference buffer
Vck cks 0 PULSE(0 {vdd} {t0} {tr_ck} {tr_ck} {tref/2-tr_ck} {tref})
Rck cks clk 30
* other loads on the reference net (pulser, pfd, divider, lockcmp, wiring)
Cck clk 0 55f

* pulser stand-in: pul high 300 ps from about 50 ps after clk rises
.param tpul = {t0 + dchain + 50p}
Vpul puls 0 PULSE(0 {vdd} {tpul-15p} 30p 30p 270p {tref})
Vpulb pulbs 0 PULSE({vdd} 0 {tpul-15p} 30p 30p 270p {tref})
Rpul puls pul 200
Rpulb pulbs pulb 200

* bias inputs: 50 uA with a 100 kohm shunt to the supply, standing for the bias block's mirrors
Isf vcc ibsf 50u
Rsf vcc ibsf 100k
Icp vdd ibcp 50u
Rcp vdd ibcp 100k

* the cell
XDUT vp vn clk pul pulb out sp sn ibsf ibcp vcc vdd 0 sspd_cp
* lock comparator inputs
Csp sp 0 5f
Csn sn 0 5f
* filter node held at 0.6 V; i(vout) > 0 is charge into ctl
Vout out 0 0.6

.options method=trap minbreak=1e-15
.tran 1p {tstop} 0 2p

.control
set noaskquit
run
let tref = 1/cs_fref
let tvco = 1/cs_fvco
let hv = cs_vdd/2
let nc = cs_ncyc
let pe = vector(nc)
let qc = vector(nc)
let vh = vector(nc)
let vcm = vector(nc)
let tau = vector(nc)
let ok = vector(nc)
let vd = v(vp) - v(vn)
let vs = v(sp) - v(sn)
let vc = (v(sp) + v(sn))/2
let pwr = -(v(vcc)*i(vcc_dut) + v(vdd)*i(vdd_dut))
echo "# per reference cycle: phase error (s), pump charge into out (C), held sp-sn (V), held common mode (V)" > sspd_cycles.txt
let k = 0
dowhile k < nc
  let kk = k + cs_nwarm + 1
  let kn = kk + 1
  let ok[k] = 0
  let tra = -1
  let trb = -1
  let tc = -1
  let tpr = -1
  let tpf = -1
  meas tran tra when v(clk)=$&hv rise=$&kk
  meas tran trb when v(clk)=$&hv rise=$&kn
  meas tran tpr when v(pul)=$&hv rise=$&kk
  meas tran tpf when v(pul)=$&hv fall=$&kk
  let tlo = tra - tvco/2
  meas tran tc when vd=0 rise=1 td=$&tlo
  if (tra > 0) & (trb > tra) & (tc > 0) & (tpr > tra) & (tpf > tpr)
    let tmid = (tpr + tpf)/2
    meas tran qq integ i(vout) from=$&tra to=$&trb
    meas tran vhold find vs at=$&tmid
    meas tran vcom find vc at=$&tmid
    let pe[k] = tc - tra
    let qc[k] = qq
    let vh[k] = vhold
    let vcm[k] = vcom
    let tau[k] = tpf - tpr
    let ok[k] = 1
    let w1 = pe[k]
    let w2 = qc[k]
    let w3 = vh[k]
    let w4 = vcm[k]
    echo "$&w1 $&w2 $&w3 $&w4" >> sspd_cycles.txt
  end
  let k = k + 1
end
* find the cycle pair where the charge changes sign (pe falls from cycle to cycle)
let kz = -1
let k = 0
dowhile k < nc - 1
  let k1 = k + 1
  if (ok[k] > 0) & (ok[k1] > 0) & (kz < 0)
    if (qc[k] > 0) & (qc[k1] <= 0)
      let kz = k
    end
  end
  let k = k + 1
end
if kz < 0
  echo "no zero of the pump charge inside the window"
  echo "phase_err_ps = 999"
else
  let k1 = kz + 1
  let frac = qc[kz]/(qc[kz] - qc[k1])
  let pez = pe[kz] + frac*(pe[k1] - pe[kz])
  let pez_ps = pez*1e12
  echo "phase_err_ps = $&pez_ps"
* slopes from the cycles two either side of the zero
  let ka = kz - 2
  let kb = kz + 3
  if ka < 0
    let ka = 0
  end
  if kb > nc - 1
    let kb = nc - 1
  end
  let dqdpe = (qc[ka] - qc[kb])/(pe[ka] - pe[kb])
  let kss = dqdpe*(tvco/(2*pi))/tref*1e6
  echo "kss_ua_per_rad = $&kss"
  let dqdv = (qc[ka] - qc[kb])/(vh[ka] - vh[kb])
  let taum = tau[kz]
  let gm = abs(dqdv)/taum*1e6
  echo "gm_us = $&gm"
  let cm = vcm[kz]
  echo "sp_cm_v = $&cm"
  let taup = taum*1e12
  echo "pulse_ps = $&taup"
  let t1 = pe[0]*1e12
  let t2 = pe[nc-1]*1e12
  echo "window_ps = $&t1 to $&t2"
  let ta = 0
  let tb = 0
  let kk = cs_nwarm + 1
  let kn = kk + cs_ncyc - 1
  meas tran ta when v(clk)=$&hv rise=$&kk
  meas tran tb when v(clk)=$&hv rise=$&kn
  meas tran pavg avg pwr from=$&ta to=$&tb
  let pmw = pavg*1e3
  echo "sspd_power_mw = $&pmw"
end
.endc
.end
