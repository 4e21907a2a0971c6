fll_cp bench: pump currents, matching, leakage, charge per pulse and power of the helper pump
* DUT: fll_cp, on its own supply vsup = {vdd}.
* ib   : 50 uA from a bench PMOS mirror on vdd (a 50 uA reference into a diode-connected
*        sg13_lv_pmos, l = 2u), as the bias block's vdd-side mirror feeds ib_fll; the mirror's
*        output current is read in vibm. With en low the pump opens ib and the mirror saturates.
* up,dn: finite-edge sources (50 ps 0-100 % edges) behind 1 kohm; a pulse of width W at 50 % of
*        its swing is written pulse(... 50p 50p W-50p ...).
* en   : a bench source behind 1 kohm (static, but for the enable runs: a 50 ps step at ten, and
*        a 100 ps step for the enable kick).
* out  : held by the bench source vout (through rout = 1 mohm) at vo (0.2, 0.6, 1.0 V in turn,
*        by alterparam; in the step run it ramps by vst at 20 ns); i(vout) is the pump's output
*        current (positive into out, sourced by up). The filter stand-in (rf, cf, cfs) returns to
*        fg, a copy of vout, and carries no current then. In the enable-kick run rout is 10 Mohm
*        (it only sets the DC level) and the filter alone holds out, as in the chip.
* Prints (magnitudes unless said):
*   iup_ua, idn_ua              up and dn currents at out = 0.6 V (static, op)
*   iup_02_ua ... idn_10_ua     the same at 0.2 V and 1.0 V
*   mis_02_pct, mis_06_pct, mis_10_pct   200 |iup - idn| / (iup + idn) at 0.2, 0.6, 1.0 V
*   x_02_v, x_10_v              the replica node x with up on at 0.2 and 1.0 V (it tracks out)
*   leak_na                     |i(out)| with up = dn = 0, en high, at 0.6 V (op)
*   ib_v                        the ib node in the quiet state
*   fllcp_power_uw              vdd times (DUT supply current + ib), quiet state (en high,
*                               up = dn = 0, out 0.6 V): ib's 50 uA comes from vdd in the chip
*   off_leak_na, off_power_uw   the same two with en low
*   q_up_fc, q_dn_fc            net charge into out (up) and out of out (dn) for one 1 ns pulse at
*                               0.6 V, integrated over 8 ns around it (transient, 2 ps steps)
*   cin_up_ff, cin_dn_ff        input capacitance of up and dn: charge drawn from the source over
*                               the rising edge divided by vdd
*   qerr_up_pct, qerr_dn_pct    1 ns pulse charge against 1 ns times the static current
*   inj_fc, inj_dn_fc           charge of one 100 ps up (dn) pulse minus 100 ps times iup (idn)
*                               (signed; negative: the pulse gave less than its width's worth)
*   q_up_02_fc ... qerr_dn_10_pct   the 1 ns pulse charges and their errors at 0.2 V and 1.0 V
*   step_settle_ns              out steps from 0.5 to 0.7 V (1 ns ramp) with up held on: time after
*                               the step until iup stays within 2 % of its end value (replica loop)
*   step_xerr_mv                largest |x - out| after that step
*   en_settle_ns                en rises with up held on: time until iup stays within 5 %
*   en_kick_mv, en_q_fc         en rises (100 ps edge behind 1 kohm, at 10 ns) with up = dn = 0
*                               and out held only by the filter stand-in (12 kohm + 20 pF, 1.5 pF
*                               in shunt) from 0.52 V: largest |out - its value at the enable| over
*                               the 200 ns after it, and the net charge into out over those 200 ns
*                               (20 pF times the change of its voltage plus 1.5 pF times that of
*                               out); en_kick_02_mv ... en_q_10_fc the same from 0.2 V and 1.0 V;
*                               en_con_ns: time from the enable until the pump's sense node is
*                               tied to out again (its gate con crosses 0.6 V)
* Time steps: 2 ps for the pulse runs (a fortieth of the 100 ps pulse's edges, one fiftieth of the
* shortest pulse), 20 ps for the two settling runs (1 ns ramps and 50 ps enable edge), 10 ps for
* the enable kick (a tenth of its 100 ps edge).
.param vo=0.6 ud=0 dd=0 ed=1 tpu=1n wpu=950p tpd=100n wpd=950p ten=0 vst=0 ter=50p rro=1m
vsup vdd 0 {vdd}
vbs vb 0 {vdd}
iref pg 0 50u
XMR pg pg vb vb sg13_lv_pmos w=10u l=2u ng=2 m=1
XMO ibm pg vb vb sg13_lv_pmos w=10u l=2u ng=2 m=1
vibm ibm ib 0
vup ups 0 dc {ud*vdd} pulse(0 {vdd} {tpu} 50p 50p {wpu} 1)
rup ups up 1k
vdn dns 0 dc {dd*vdd} pulse(0 {vdd} {tpd} 50p 50p {wpd} 1)
rdn dns dn 1k
ven ens 0 dc {ed*vdd} pwl(0 {ed*vdd} {ten} {ed*vdd} {ten+ter} {vdd})
ren ens en 1k
vout outs 0 pwl(0 {vo} 20n {vo} 21n {vo+vst})
rout outs out {rro}
* loop filter stand-in (ctl: 12 kohm in series with 20 pF, 1.5 pF in shunt), returned to the
* node fg that follows vout, so that it carries no current while vout holds out (rro = 1 mohm);
* in the enable-kick run rro = 10 Mohm and the filter alone holds out
vfg fg 0 pwl(0 {vo} 20n {vo} 21n {vo+vst})
rf out ff 12k
cf ff fg 20p
cfs out fg 1.5p
xdut up dn en out ib vdd 0 fll_cp
.options method=trap
.control
set noaskquit
let vd = @vsup[dc]
set vds = $&vd
* ---- static currents at 0.2, 0.6, 1.0 V ----
foreach v 0.2 0.6 1.0
  alterparam vo = $v
  alterparam ud = 1
  alterparam dd = 0
  reset
  op
  let iu = i(vout)*1e6
  set iuv = $&iu
  let xv = v(xdut.x)
  set xvv = $&xv
  alterparam ud = 0
  alterparam dd = 1
  reset
  op
  let idd = -i(vout)*1e6
  set idv = $&idd
  let mis = 200*abs($iuv - idd)/($iuv + idd)
  set misv = $&mis
  if $v = 0.2
    set iu02 = $iuv
    set id02 = $idv
    echo "iup_02_ua = $iuv"
    echo "idn_02_ua = $idv"
    echo "mis_02_pct = $misv"
    echo "x_02_v = $xvv"
  end
  if $v = 0.6
    echo "iup_ua = $iuv"
    echo "idn_ua = $idv"
    echo "mis_06_pct = $misv"
    set iu06 = $iuv
    set id06 = $idv
  end
  if $v = 1.0
    set iu10 = $iuv
    set id10 = $idv
    echo "iup_10_ua = $iuv"
    echo "idn_10_ua = $idv"
    echo "mis_10_pct = $misv"
    echo "x_10_v = $xvv"
  end
end
* ---- quiet state and off state at 0.6 V ----
alterparam vo = 0.6
alterparam ud = 0
alterparam dd = 0
alterparam ed = 1
reset
op
let lk = abs(i(vout))*1e9
let pw = $vds*(-i(vsup) + i(vibm))*1e6
echo "leak_na = $&lk"
let vib = v(ib)
echo "ib_v = $&vib"
echo "fllcp_power_uw = $&pw"
alterparam ed = 0
reset
op
let lk = abs(i(vout))*1e9
let pw = $vds*(-i(vsup) + i(vibm))*1e6
echo "off_leak_na = $&lk"
echo "off_power_uw = $&pw"
alterparam ed = 1
* ---- charge per pulse at 0.6 V: 1 ns up, 1 ns dn, 100 ps up, 100 ps dn ----
alterparam tpu = 1n
alterparam wpu = 950p
alterparam tpd = 100n
reset
tran 2p 8n
let q = integ(i(vout))*1e15
meas tran qu find q at=7.9n
let qe = 100*(qu/($iu06*1) - 1)
echo "q_up_fc = $&qu"
let qin = -integ(i(vup))
meas tran qin1 find qin at=0.95n
meas tran qin2 find qin at=1.6n
let cin = (qin2 - qin1)/$vds*1e15
echo "cin_up_ff = $&cin"
echo "qerr_up_pct = $&qe"
alterparam tpu = 100n
alterparam tpd = 1n
reset
tran 2p 8n
let q = -integ(i(vout))*1e15
meas tran qd find q at=7.9n
let qe = 100*(qd/($id06*1) - 1)
echo "q_dn_fc = $&qd"
let qin = -integ(i(vdn))
meas tran qin1 find qin at=0.95n
meas tran qin2 find qin at=1.6n
let cin = (qin2 - qin1)/$vds*1e15
echo "cin_dn_ff = $&cin"
echo "qerr_dn_pct = $&qe"
alterparam tpu = 1n
alterparam wpu = 50p
alterparam tpd = 100n
reset
tran 2p 8n
let q = integ(i(vout))*1e15
meas tran qu1 find q at=7.9n
let inj = qu1 - $iu06*0.1
echo "inj_fc = $&inj"
alterparam tpu = 100n
alterparam tpd = 1n
alterparam wpd = 50p
reset
tran 2p 8n
let q = -integ(i(vout))*1e15
meas tran qd1 find q at=7.9n
let inj = qd1 - $id06*0.1
echo "inj_dn_fc = $&inj"
* ---- charge per 1 ns pulse at the ends of the range (0.2 V and 1.0 V) ----
foreach v 0.2 1.0
  alterparam vo = $v
  alterparam tpu = 1n
  alterparam wpu = 950p
  alterparam tpd = 100n
  alterparam wpd = 950p
  reset
  tran 2p 8n
  let q = integ(i(vout))*1e15
  meas tran qx find q at=7.9n
  set qxu = $&qx
  alterparam tpu = 100n
  alterparam tpd = 1n
  reset
  tran 2p 8n
  let q = -integ(i(vout))*1e15
  meas tran qx find q at=7.9n
  set qxd = $&qx
  if $v = 0.2
    let eu = 100*($qxu/$iu02 - 1)
    let ed = 100*($qxd/$id02 - 1)
    echo "q_up_02_fc = $qxu"
    echo "q_dn_02_fc = $qxd"
    echo "qerr_up_02_pct = $&eu"
    echo "qerr_dn_02_pct = $&ed"
  else
    let eu = 100*($qxu/$iu10 - 1)
    let ed = 100*($qxd/$id10 - 1)
    echo "q_up_10_fc = $qxu"
    echo "q_dn_10_fc = $qxd"
    echo "qerr_up_10_pct = $&eu"
    echo "qerr_dn_10_pct = $&ed"
  end
end
* ---- replica loop: out steps from 0.5 V to 0.7 V (1 ns ramp at 20 ns), up held on ----
alterparam tpu = 0.1n
alterparam wpu = 2u
alterparam tpd = 10u
alterparam vst = 0.2
alterparam vo = 0.5
reset
tran 20p 200n
let iu = i(vout)
meas tran ifin avg iu from=180n to=200n
let bad = (abs(iu - ifin) gt 0.02*ifin) * (time gt 20n)
let tl = vecmax(time*bad)
let st = (tl - 20n)*1e9
echo "step_settle_ns = $&st"
let xo = (v(xdut.x) - v(out))*1e3
let xe = vecmax(abs(xo)*(time gt 21n))
echo "step_xerr_mv = $&xe"
* ---- enable: en rises at 10 ns with up held on, out at 0.6 V ----
alterparam vst = 0
alterparam vo = 0.6
alterparam ed = 0
alterparam ten = 10n
reset
tran 20p 600n
let iu = i(vout)
meas tran ifin avg iu from=500n to=600n
let bad = (abs(iu - ifin) gt 0.05*ifin)
let tl = vecmax(time*bad)
let st = (tl - 10n)*1e9
echo "en_settle_ns = $&st"
* ---- enable kick: en rises at 10 ns, up = dn = 0, out held only by the filter ----
alterparam ud = 0
alterparam dd = 0
alterparam tpu = 10u
alterparam tpd = 10u
alterparam ter = 100p
alterparam rro = 10meg
alterparam ed = 0
alterparam ten = 10n
alterparam vst = 0
foreach v 0.52 0.2 1.0
  alterparam vo = $v
  reset
  tran 10p 215n
  meas tran vo0 find v(out) at=10n
  meas tran vf0 find v(ff) at=10n
  meas tran vo1 find v(out) at=210n
  meas tran vf1 find v(ff) at=210n
  let dv = abs(v(out) - vo0)*1e3*(time ge 10n)*(time le 210n)
  let kk = vecmax(dv)
  let qq = (20e-12*(vf1 - vf0) + 1.5e-12*(vo1 - vo0))*1e15
  let tcon = (vecmin(time + 1e-6*((v(xdut.con) lt 0.6) + (time lt 11n))) - 10n)*1e9
  if $v = 0.52
    echo "en_kick_mv = $&kk"
    echo "en_q_fc = $&qq"
    echo "en_con_ns = $&tcon"
  end
  if $v = 0.2
    echo "en_kick_02_mv = $&kk"
    echo "en_q_02_fc = $&qq"
  end
  if $v = 1.0
    echo "en_kick_10_mv = $&kk"
    echo "en_q_10_fc = $&qq"
  end
end
.endc
.end
