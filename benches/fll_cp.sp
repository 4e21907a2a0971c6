fll_cp bench: pump currents, matching, leakage, load on out, charge per pulse and enable kick
* DUT: fll_cp, on its own supply vsup = {vdd}.
* ib   : 50 uA from a bench PMOS mirror on vdd (a 50 uA reference into a diode-connected
*        sg13_lv_pmos, l = 2u), as the bias block's vdd-side mirror feeds ib_fll; its output
*        current is read in vibm (with en low the pump opens ib and the mirror saturates).
* up,dn: finite-edge sources (50 ps 0-100 % edges) behind 1 kohm; a pulse of width W at 50 % of
*        its swing is written pulse(... 50p 50p W-50p ...).
* en   : a bench source behind 1 kohm (static, or a 100 ps step at ten for the enable kick).
* out  : held by vout (through rout = 1 mohm) at vo (0.2, 0.6, 1.0 V in turn); i(vout) is the
*        pump's output current (positive into out, sourced by up). The filter stand-in (6 kohm
*        in series with 40 pF, 3 pF in shunt, circuits/lpf.spice) returns to fg, a copy of vout, and carries no
*        current then; in the enable-kick run rout is 10 Mohm and the filter alone holds out.
* Prints (magnitudes unless said):
*   iup_ua, idn_ua, mis_06_pct   up and dn currents at out = 0.6 V (op) and 200 |iup - idn| / (iup + idn)
*   iup_02_ua ... mis_10_pct     the same at 0.2 V and 1.0 V
*   leak_na, fllcp_power_uw      |i(out)| and vdd times (supply current + ib), en high, up = dn = 0
*   off_leak_na, off_power_uw    the same with en low (ib_v, ib_off_v: the ib node on and off, which
*                                must match: the bias block's mirror output sees no step at an
*                                enable); off_cout_ff: the disabled pump's capacitance
*                                on out (AC at 10 MHz, 0.6 V), the load that ctl carries in lock
*   q_up_fc, q_dn_fc, qerr_*_pct  net charge of one 1 ns pulse at 0.6 V (and at 0.2, 1.0 V: _02_,
*                                _10_), against 1 ns times the static current
*   cin_up_ff, cin_dn_ff         input load of up and dn: charge over the rising edge / vdd
*   inj_fc, inj_dn_fc            charge of one 100 ps pulse less 100 ps times the current (signed)
*   en_settle_ns                 en rises with up held on: time until iup stays within 5 %
*   en_kick_mv, en_q_fc          en rises with up = dn = 0 and out on the filter stand-in alone,
*                                from 0.52 V (and _02_, _10_ from 0.2 V and 1.0 V): largest
*                                |out - its value at the enable| over 200 ns, and the net charge
* Time steps: 2 ps for the pulse runs (a fiftieth of the shortest pulse), 20 ps for the enable runs.
.param vo=0.6 ud=0 dd=0 ed=1 tpu=1n wpu=950p tpd=100n wpd=950p ten=0 ter=50p rro=1m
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
vout outs 0 dc {vo} ac 1
rout outs out {rro}
vfg fg 0 dc {vo} ac 1
rf out ff 6k
cf ff fg 40p
cfs out fg 3p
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
  alterparam ud = 0
  alterparam dd = 1
  reset
  op
  let idd = -i(vout)*1e6
  set idv = $&idd
  let mis = 200*abs($iuv - idd)/($iuv + idd)
  set misv = $&mis
  if $v = 0.6
    set sfx = ""
    set iu06 = $iuv
    set id06 = $idv
  else
    if $v = 0.2
      set sfx = "_02"
      set iu02 = $iuv
      set id02 = $idv
    else
      set sfx = "_10"
      set iu10 = $iuv
      set id10 = $idv
    end
  end
  echo "iup{$sfx}_ua = $iuv"
  echo "idn{$sfx}_ua = $idv"
  if $v = 0.6
    echo "mis_06_pct = $misv"
  else
    echo "mis{$sfx}_pct = $misv"
  end
end
* ---- quiet state and off state at 0.6 V ----
alterparam vo = 0.6
alterparam ud = 0
alterparam dd = 0
foreach e 1 0
  alterparam ed = $e
  reset
  op
  let lk = abs(i(vout))*1e9
  let pw = $vds*(-i(vsup) + i(vibm))*1e6
  if $e = 1
    let vib = v(ib)
    echo "leak_na = $&lk"
    echo "ib_v = $&vib"
    echo "fllcp_power_uw = $&pw"
  else
    let vib = v(ib)
    echo "off_leak_na = $&lk"
    echo "off_power_uw = $&pw"
    echo "ib_off_v = $&vib"
    ac lin 1 10meg 10meg
    let cof = abs(imag(i(vout)))/(2*pi*10e6)*1e15
    echo "off_cout_ff = $&cof"
  end
end
alterparam ed = 1
* ---- charge per pulse: 1 ns up and dn at 0.6, 0.2, 1.0 V; 100 ps up and dn at 0.6 V ----
foreach v 0.6 0.2 1.0
  alterparam vo = $v
  if $v = 0.6
    set sfx = ""
    set iux = $iu06
    set idx = $id06
  else
    if $v = 0.2
      set sfx = "_02"
      set iux = $iu02
      set idx = $id02
    else
      set sfx = "_10"
      set iux = $iu10
      set idx = $id10
    end
  end
  foreach sd 1 2
    if $sd = 1
      set side = up
      alterparam tpu = 1n
      alterparam tpd = 100n
      alterparam wpu = 950p
    else
      set side = dn
      alterparam tpu = 100n
      alterparam tpd = 1n
      alterparam wpd = 950p
    end
    reset
    tran 2p 8n
    if $sd = 1
      let q = integ(i(vout))*1e15
      let qin = -integ(i(vup))
      set ix = $iux
    else
      let q = -integ(i(vout))*1e15
      let qin = -integ(i(vdn))
      set ix = $idx
    end
    meas tran qx find q at=7.9n
    let qe = 100*(qx/$ix - 1)
    echo "q_{$side}{$sfx}_fc = $&qx"
    echo "qerr_{$side}{$sfx}_pct = $&qe"
    if $v = 0.6
      meas tran qin1 find qin at=0.95n
      meas tran qin2 find qin at=1.6n
      let cin = (qin2 - qin1)/$vds*1e15
      echo "cin_{$side}_ff = $&cin"
      * the same side with a 100 ps pulse
      if $sd = 1
        alterparam wpu = 50p
      else
        alterparam wpd = 50p
      end
      reset
      tran 2p 8n
      if $sd = 1
        let q = integ(i(vout))*1e15
        set nm = inj_fc
      else
        let q = -integ(i(vout))*1e15
        set nm = inj_dn_fc
      end
      meas tran qy find q at=7.9n
      let inj = qy - $ix*0.1
      echo "$nm = $&inj"
    end
  end
end
* ---- enable: en rises at 10 ns with up held on, out at 0.6 V ----
alterparam vo = 0.6
alterparam tpu = 0.1n
alterparam wpu = 2u
alterparam tpd = 10u
alterparam ed = 0
alterparam ten = 10n
reset
tran 20p 300n
let iu = i(vout)
meas tran ifin avg iu from=250n to=300n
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
foreach v 0.52 0.2 1.0
  alterparam vo = $v
  reset
  tran 20p 215n
  meas tran vo0 find v(out) at=10n
  meas tran vf0 find v(ff) at=10n
  meas tran vo1 find v(out) at=210n
  meas tran vf1 find v(ff) at=210n
  let dv = abs(v(out) - vo0)*1e3*(time ge 10n)*(time le 210n)
  let kk = vecmax(dv)
  let qq = (20e-12*(vf1 - vf0) + 1.5e-12*(vo1 - vo0))*1e15
  if $v = 0.52
    set sfx = ""
  else
    if $v = 0.2
      set sfx = "_02"
    else
      set sfx = "_10"
    end
  end
  echo "en_kick{$sfx}_mv = $&kk"
  echo "en_q{$sfx}_fc = $&qq"
end
.endc
.end
