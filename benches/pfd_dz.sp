pfd_dz bench: dead zone, pulse slope, frequency test and power of the dead-zone PFD
* ref: finite-edge source (25 ps 0-100 %, 20 ps 10-90 %) behind 100 ohm, 50 % duty, at fref
* fb : finite-edge source (50 ps 0-100 %, 40 ps 10-90 %) behind 100 ohm, 50 % duty, at ffb*fref,
*      delayed from ref by off (off > 0: fb lags ref)
* en : step from 0 to vdd (enon = 1) at 0.3 ns, before the first edge of ref or fb, behind 100 ohm
* up, dn: each loaded by the helper pump's input (10 fF; the 10 fF wires are in circuits/pfd_dz.spice)
.param off=0 ffb=1 enon=1
.param tref={1/fref}
vsup vdd 0 {vdd}
vfr nfr 0 dc {fref}
rfr nfr 0 1meg
vref refs 0 pulse(0 {vdd} {tref} 25p 25p {tref/2-25p} {tref})
rref refs ref 100
vfb fbs 0 pulse(0 {vdd} {tref+off} 50p 50p {tref/(2*ffb)-50p} {tref/ffb})
rfb fbs fb 100
ven ens 0 pwl(0 0 0.3n 0 0.35n {vdd*enon})
ren ens en 100
xdut ref fb en up dn vdd 0 pfd_dz
cgup up 0 10f
cgdn dn 0 10f
.options method=trap
.control
set noaskquit
let vd = @vsup[dc]
let tr = 1/@vfr[dc]
let thv = vd/2
let tstopv = 10*tr
let tskv = 3*tr
let tstopfv = 24*tr
set th = $&thv
set tstop = $&tstopv
set tsk = $&tskv
let tskdv = 3.5*tr
let tenddv = 9.5*tr
set tskd = $&tskdv
set tendd = $&tenddv
set tstopf = $&tstopfv
set vds = $&vd
set dt = 2e-12
* ---- lag sweep (fb later than ref): 0 to 2.4 ns in 0.2 ns steps, 10 reference cycles each.
* up pulses are counted from the 3rd rising edge of ref to the end (7 cycles), dn pulses from the
* 3rd falling edge of ref to the 9th (6 cycles): neither window cuts a pulse. A pulse is a rising
* crossing of vdd/2 at the output; its width is the time above vdd/2.
set inside = 0
set wrong = 0
set lagfound = 0
set laglo = 0
set laghi = 0
set k = 0
set wu20 = 0
set wu24 = 0
foreach o 0.0e-9 0.2e-9 0.4e-9 0.6e-9 0.8e-9 1.0e-9 1.2e-9 1.4e-9 1.6e-9 1.8e-9 2.0e-9 2.2e-9 2.4e-9
  alterparam off = $o
  reset
  tran $dt $tstop 0 10p
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
  echo off $o up_pulses $&nu dn_pulses $&nd up_width $&wu dn_width $&wd
  let tmp = $wrong + nd
  set wrong = $&tmp
  if $k le 6
    let tmp = $inside + nu + nd
    set inside = $&tmp
  end
  if $lagfound = 0
    if nu > 0
      set laghi = $o
      set lagfound = 1
    else
      set laglo = $o
    end
  end
  if $k = 10
    set wu20 = $&wu
  end
  if $k = 12
    set wu24 = $&wu
  end
  let tmp = $k + 1
  set k = $&tmp
  destroy all
end
* ---- lead sweep (fb earlier than ref): -0.2 to -2.4 ns ----
set leadfound = 0
set leadlo = 0
set leadhi = 0
set k = 1
set wd20 = 0
set wd24 = 0
foreach o -0.2e-9 -0.4e-9 -0.6e-9 -0.8e-9 -1.0e-9 -1.2e-9 -1.4e-9 -1.6e-9 -1.8e-9 -2.0e-9 -2.2e-9 -2.4e-9
  alterparam off = $o
  reset
  tran $dt $tstop 0 10p
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
  echo off $o up_pulses $&nu dn_pulses $&nd up_width $&wu dn_width $&wd
  let tmp = $wrong + nu
  set wrong = $&tmp
  if $k le 6
    let tmp = $inside + nu + nd
    set inside = $&tmp
  end
  if $leadfound = 0
    if nd > 0
      set leadhi = $o
      set leadfound = 1
    else
      set leadlo = $o
    end
  end
  if $k = 10
    set wd20 = $&wd
  end
  if $k = 12
    set wd24 = $&wd
  end
  let tmp = $k + 1
  set k = $&tmp
  destroy all
end
* ---- edges of the dead zone: 5 halvings of the 0.2 ns step (6 ps) ----
if $lagfound = 1
  repeat 5
    let tmp = ($laglo + $laghi)/2
    set mid = $&tmp
    alterparam off = $mid
  reset
  tran $dt $tstop 0 10p
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
    if nu > 0
      set laghi = $mid
    else
      set laglo = $mid
    end
    destroy all
  end
end
if $leadfound = 1
  repeat 5
    let tmp = ($leadlo + $leadhi)/2
    set mid = $&tmp
    alterparam off = $mid
  reset
  tran $dt $tstop 0 10p
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
    if nd > 0
      set leadhi = $mid
    else
      set leadlo = $mid
    end
    destroy all
  end
end
* ---- re-arming: fb edge to the release of the PFD's reset, at 2.4 ns lag (cycle 4) ----
alterparam off = 2.4e-9
reset
tran $dt $tstop 0 10p
meas tran trearm trig v(fb) val=$th td=$tsk rise=1 targ v(xdut.r) val=$th td=$tsk fall=1
let v = trearm*1e9
set rearm = $&v
destroy all
* ---- frequency test: fb at 0.9 and 1.1 fref, 24 reference cycles ----
* (both outputs counted from the 3rd cycle to the end)
let tenddv = 24/@vfr[dc]
set tendd = $&tenddv
set tskd = $tsk
alterparam off = 0
alterparam ffb = 0.9
  reset
  tran $dt $tstopf 0 10p
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
  echo fb 0.9 fref: up_pulses $&nu dn_pulses $&nd
let okv = (nu gt 0) * (nd eq 0)
set fup = $&okv
destroy all
alterparam ffb = 1.1
  reset
  tran $dt $tstopf 0 10p
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
  echo fb 1.1 fref: up_pulses $&nu dn_pulses $&nd
let okv = (nd gt 0) * (nu eq 0)
set fdn = $&okv
destroy all
* ---- power at a lock-like offset of 0 ----
alterparam ffb = 1
alterparam off = 0
reset
tran $dt $tstop 0 10p
linearize vsup#branch
let msk = time gt $tsk
let pw = -mean(vsup#branch*msk)/mean(msk)*$vds*1e6
set pwr = $&pw
destroy all
* ---- en low: no pulse at 2.4 ns lag or lead, and the raw flip-flops held clear ----
* en_raw_max_v: the highest of v(xdut.upr) and v(xdut.dnr) from the 3rd reference cycle on, with
* en low and both clocks running (0 when en clears every flip-flop; a flip-flop left set reads vdd)
alterparam enon = 0
set enp = 0
set enraw = 0
foreach o 2.4e-9 -2.4e-9
  alterparam off = $o
  reset
  tran $dt $tstop 0 10p
  let rawu = vecmax(v(xdut.upr)*(time gt $tsk))
  let rawd = vecmax(v(xdut.dnr)*(time gt $tsk))
  let rawm = max(rawu, rawd)
  if rawm > $enraw
    set enraw = $&rawm
  end
  linearize v(up) v(dn)
  let hu = (v(up) gt $th) * (time gt $tsk)
  let hd = (v(dn) gt $th) * (time gt $tskd) * (time lt $tendd)
  let n = length(hu)
  let du = hu[1,n-1] - hu[0,n-2]
  let dd = hd[1,n-1] - hd[0,n-2]
  let nu = mean(du gt 0.5)*(n-1)
  let nd = mean(dd gt 0.5)*(n-1)
  let wu = mean(hu)*n*$dt/(nu + 1e-9)
  let wd = mean(hd)*n*$dt/(nd + 1e-9)
  let tmp = $enp + nu + nd
  set enp = $&tmp
  destroy all
end
* ---- figures ----
if $lagfound = 1
  let v = $laghi*1e9
else
  let v = 99
end
echo dz_lag_ns = $&v
if $leadfound = 1
  let v = -($leadhi)*1e9
else
  let v = 99
end
echo dz_lead_ns = $&v
echo pulses_inside = $inside
echo wrong_pulses = $wrong
let v = ($wu24 - $wu20)/0.4e-9
echo up_slope = $&v
let v = ($wd24 - $wd20)/0.4e-9
echo dn_slope = $&v
let v = $wu24*1e9
echo up_width_2p4_ns = $&v
echo freq_up_ok = $fup
echo freq_dn_ok = $fdn
echo en_hold_pulses = $enp
echo en_raw_max_v = $enraw
echo pfd_power_uw = $pwr
echo rearm_ns = $rearm
.endc
.end
