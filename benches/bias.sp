bias bench: output currents, output resistance, isolation, start-up, enable and power
* The bias block feeds eight blocks. Each output is loaded by a diode-connected sg13_lv_nmos of
* w = 2 um, l = 1 um (standing for a block's input device), through a 0 V ammeter, except two:
* ib_ob (a vcc-side output) and ib_fll (a vdd-side output) are held by bench sources behind 100 ohm,
* at 0.6 V in the operating point and the transient, and swept from 0 V to 1.2 V one at a time (the
* specified range is 0.3 V to 0.9 V; the wider sweep covers a block that grounds its ib input when
* disabled, as div2_cml does).
* Supplies come from {vcc} and {vdd} behind 1 ohm; in the transient both rise from 0 over 1 us.
* en is a bench source behind 1 kohm with 1 ns edges; it follows vdd up (the IP ties it high),
* goes low at 3 us and high again at 5 us. At 7.4 us ib_ob steps from 0.3 V to 0.9 V in 1 ns, at
* 8.0 us ib_fll does the same.
* Prints:
*   i_vco_ua, i_cp_ua        currents into the diode loads of ib_vco (vcc side) and ib_cp (vdd side)
*   i_min_ua, i_max_ua       over all eight outputs, the two swept ones from 0.3 V to 0.9 V
*   rout_mohm                (0.6 V)/(current change) from 0.3 V to 0.9 V, the lower of ib_ob and
*                            ib_fll
*   i_interact_pct           the largest move of another output's current (ib_vco, ib_cp and the other
*                            swept one) while one output is swept from 0 V to 1.2 V
*   start_ok                 1 if every output is within 20 % of its operating-point value 2 us
*                            after the supply ramp starts
*   i_off_ua, off_power_uw   with en low (operating point): the largest output current, and the
*                            power drawn from both supplies
*   restart_ok               1 if every output is back within 20 % 1 us after en rises again
*   i_step_pct               the largest move of ib_vco's or ib_cp's current while ib_ob, then ib_fll,
*                            steps by 0.6 V in 1 ns (transient isolation)
*   rout_vcc_mohm, rout_vdd_mohm   the two output resistances apart
*   vout_max_vcc_v, vout_max_vdd_v the highest output voltage (50 mV grid) at which ib_ob, ib_fll
*                            keep 98 % of their current at 0.6 V
*   i_settle_pct             the spread of ib_vco's and ib_cp's currents from 2.0 to 2.9 us
*   vmid_v, bias_power_uw    vmid, and the power drawn from both supplies (loads included)
*   icc_ua, idd_ua           the supply currents (the outputs' 300 uA and 100 uA included)
*   in_vco_10k_pa, in_vco_1m_pa, in_cp_10k_pa, in_cp_1m_pa   output current noise of ib_vco and
*                            ib_cp into their diode loads at 10 kHz and 1 MHz, pA/rtHz (.noise,
*                            read through a 1 V/A current-controlled probe)

Vccs vccs 0 dc {vcc} pwl(0 0 1u {vcc})
Rcc vccs vcc 1
Vdds vdds 0 dc {vdd} pwl(0 0 1u {vdd})
Rdd vdds vdd 1
Vens ens 0 dc {vdd} ac 1 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
Ren ens en 1k

X1 en o_vco o_sf o_cp o_d1 o_d2 o_d3 o_ob o_fll vmid vcc vdd 0 bias

* diode loads behind 0 V ammeters
Va1 o_vco l1 0
XL1 l1 l1 0 0 sg13_lv_nmos w=2u l=1u ng=1
Va2 o_sf l2 0
XL2 l2 l2 0 0 sg13_lv_nmos w=2u l=1u ng=1
Va3 o_cp l3 0
XL3 l3 l3 0 0 sg13_lv_nmos w=2u l=1u ng=1
Va4 o_d1 l4 0
XL4 l4 l4 0 0 sg13_lv_nmos w=2u l=1u ng=1
Va5 o_d2 l5 0
XL5 l5 l5 0 0 sg13_lv_nmos w=2u l=1u ng=1
Va6 o_d3 l6 0
XL6 l6 l6 0 0 sg13_lv_nmos w=2u l=1u ng=1
* the two swept outputs: bench sources behind 100 ohm
Vsc sc 0 dc 0.6 pwl(0 0 1u 0.6 7.2u 0.6 7.201u 0.3 7.4u 0.3 7.401u 0.9)
Rsc o_ob sc 100
Vsd sd 0 dc 0.6 pwl(0 0 1u 0.6 7.8u 0.6 7.801u 0.3 8.0u 0.3 8.001u 0.9)
Rsd o_fll sd 100
* current-to-voltage probes for the noise analysis (1 V per A, noiseless); en carries the
* analysis's nominal input (ac 1), which no figure uses
Hn1 nn1 0 va1 1
Hn3 nn3 0 va3 1
* vmid feeds one AC-coupled converter input: a gate and its wiring
Cvm vmid 0 20f

.options method=trap
.control
set noaskquit
* ---- operating point at full supply
op
let i1 = i(va1)*1e6
let i2 = i(va2)*1e6
let i3 = i(va3)*1e6
let i4 = i(va4)*1e6
let i5 = i(va5)*1e6
let i6 = i(va6)*1e6
let i7 = i(vsc)*1e6
let i8 = i(vsd)*1e6
let i_vco_ua = i1
let i_cp_ua = i3
let vmid_v = v(vmid)
let bias_power_uw = -(i(vccs)*v(vccs) + i(vdds)*v(vdds))*1e6
let lo = min(min(min(i1,i2),min(i3,i4)),min(min(i5,i6),min(i7,i8)))
let hi = max(max(max(i1,i2),max(i3,i4)),max(max(i5,i6),max(i7,i8)))
set lo0 = $&lo
set hi0 = $&hi
set i1s = $&i1
set i2s = $&i2
set i3s = $&i3
set i4s = $&i4
set i5s = $&i5
set i6s = $&i6
set i7s = $&i7
set i8s = $&i8
set o_vco = $&i_vco_ua
set o_cp = $&i_cp_ua
set o_vmid = $&vmid_v
set o_pow = $&bias_power_uw
let icc_ua = -i(vccs)*1e6
let idd_ua = -i(vdds)*1e6
set o_icc = $&icc_ua
set o_idd = $&idd_ua
* ---- output current noise of ib_vco and ib_cp (into their diode loads)
noise v(nn1) vens dec 10 1e3 1e8
setplot noise1
let n1a = onoise_spectrum[10]
set o_n1a = $&n1a
let n1b = onoise_spectrum[30]
set o_n1b = $&n1b
noise v(nn3) vens dec 10 1e3 1e8
setplot noise3
let n3a = onoise_spectrum[10]
set o_n3a = $&n3a
let n3b = onoise_spectrum[30]
set o_n3b = $&n3b
dc vsc 0 1.2 0.05
let ic = i(vsc)*1e6
let vc = v(o_ob)
let rc = (vc[18] - vc[6])/(ic[6] - ic[18])
let ics = ic[6,18]
let okc = ic ge 0.98*ic[12]
let vmaxc = vecmax(okc*vc)
set o_vmaxc = $&vmaxc
let mv1 = 100*(vecmax(i(va1)) - vecmin(i(va1)))/abs(mean(i(va1)))
let mv3 = 100*(vecmax(i(va3)) - vecmin(i(va3)))/abs(mean(i(va3)))
let mvd = 100*(vecmax(i(vsd)) - vecmin(i(vsd)))/abs(mean(i(vsd)))
let mvc = max(max(mv1,mv3),mvd)
let lo = min($lo0, vecmin(ics))
let hi = max($hi0, vecmax(ics))
set lo1 = $&lo
set hi1 = $&hi
set rc1 = $&rc
set mv1s = $&mvc
* ---- sweep the vdd-side output ib_fll
dc vsd 0 1.2 0.05
let id = i(vsd)*1e6
let vd = v(o_fll)
let rd = (vd[18] - vd[6])/(id[6] - id[18])
let ids = id[6,18]
let okd = id ge 0.98*id[12]
let vmaxd = vecmax(okd*vd)
set o_vmaxd = $&vmaxd
let mw1 = 100*(vecmax(i(va1)) - vecmin(i(va1)))/abs(mean(i(va1)))
let mw3 = 100*(vecmax(i(va3)) - vecmin(i(va3)))/abs(mean(i(va3)))
let mwc = 100*(vecmax(i(vsc)) - vecmin(i(vsc)))/abs(mean(i(vsc)))
let mwd = max(max(mw1,mw3),mwc)
let lo = min($lo1, vecmin(ids))
let hi = max($hi1, vecmax(ids))
let i_min_ua = lo
let i_max_ua = hi
let rc1 = $rc1
let rout_mohm = min(rc1, rd)
let i_interact_pct = max($mv1s, mwd)
set o_min = $&i_min_ua
set o_max = $&i_max_ua
set o_rout = $&rout_mohm
set o_routc = $&rc1
set o_routd = $&rd
set o_int = $&i_interact_pct
* ---- supply ramp from 0 (start-up), en low, en high again
tran 1n 8.4u 0 2n uic
meas tran t1 find i(va1) at=2u
meas tran t2 find i(va2) at=2u
meas tran t3 find i(va3) at=2u
meas tran t4 find i(va4) at=2u
meas tran t5 find i(va5) at=2u
meas tran t6 find i(va6) at=2u
meas tran t7 find i(vsc) at=2u
meas tran t8 find i(vsd) at=2u
let s1 = abs(t1*1e6/$i1s - 1) lt 0.2
let s2 = abs(t2*1e6/$i2s - 1) lt 0.2
let s3 = abs(t3*1e6/$i3s - 1) lt 0.2
let s4 = abs(t4*1e6/$i4s - 1) lt 0.2
let s5 = abs(t5*1e6/$i5s - 1) lt 0.2
let s6 = abs(t6*1e6/$i6s - 1) lt 0.2
let s7 = abs(t7*1e6/$i7s - 1) lt 0.2
let s8 = abs(t8*1e6/$i8s - 1) lt 0.2
let start_ok = s1*s2*s3*s4*s5*s6*s7*s8
meas tran r1 find i(va1) at=6u
meas tran r2 find i(va2) at=6u
meas tran r3 find i(va3) at=6u
meas tran r4 find i(va4) at=6u
meas tran r5 find i(va5) at=6u
meas tran r6 find i(va6) at=6u
meas tran r7 find i(vsc) at=6u
meas tran r8 find i(vsd) at=6u
let q1 = abs(r1*1e6/$i1s - 1) lt 0.2
let q2 = abs(r2*1e6/$i2s - 1) lt 0.2
let q3 = abs(r3*1e6/$i3s - 1) lt 0.2
let q4 = abs(r4*1e6/$i4s - 1) lt 0.2
let q5 = abs(r5*1e6/$i5s - 1) lt 0.2
let q6 = abs(r6*1e6/$i6s - 1) lt 0.2
let q7 = abs(r7*1e6/$i7s - 1) lt 0.2
let q8 = abs(r8*1e6/$i8s - 1) lt 0.2
let restart_ok = q1*q2*q3*q4*q5*q6*q7*q8
* settling after start-up: the spread of ib_vco's and ib_cp's currents from 2.0 to 2.9 us
meas tran g1x max i(va1) from=2u to=2.9u
meas tran g1n min i(va1) from=2u to=2.9u
meas tran g3x max i(va3) from=2u to=2.9u
meas tran g3n min i(va3) from=2u to=2.9u
let i_settle_pct = 100*max((g1x-g1n)/g1x, (g3x-g3n)/g3x)
* steps of 0.6 V in 1 ns on ib_ob (7.4 us) and ib_fll (8.0 us): other outputs' currents
meas tran a1 find i(va1) at=7.35u
meas tran a1x max i(va1) from=7.35u to=7.8u
meas tran a1n min i(va1) from=7.35u to=7.8u
meas tran a3 find i(va3) at=7.35u
meas tran a3x max i(va3) from=7.35u to=7.8u
meas tran a3n min i(va3) from=7.35u to=7.8u
meas tran b1 find i(va1) at=7.95u
meas tran b1x max i(va1) from=7.95u to=8.4u
meas tran b1n min i(va1) from=7.95u to=8.4u
meas tran b3 find i(va3) at=7.95u
meas tran b3x max i(va3) from=7.95u to=8.4u
meas tran b3n min i(va3) from=7.95u to=8.4u
let sa = 100*max(max(a1x-a1, a1-a1n)/a1, max(a3x-a3, a3-a3n)/a3)
let sb = 100*max(max(b1x-b1, b1-b1n)/b1, max(b3x-b3, b3-b3n)/b3)
let i_step_pct = max(sa, sb)
set o_start = $&start_ok
set o_restart = $&restart_ok
set o_step = $&i_step_pct
set o_settle = $&i_settle_pct
* ---- en low: operating point with every current off
alter vens dc = 0
op
let f1 = abs(i(va1))
let f2 = abs(i(va2))
let f3 = abs(i(va3))
let f4 = abs(i(va4))
let f5 = abs(i(va5))
let f6 = abs(i(va6))
let f7 = abs(i(vsc))
let f8 = abs(i(vsd))
let i_off_ua = 1e6*max(max(max(f1,f2),max(f3,f4)),max(max(f5,f6),max(f7,f8)))
let off_power_uw = abs(i(vccs)*v(vccs) + i(vdds)*v(vdds))*1e6
set o_off = $&i_off_ua
set o_offp = $&off_power_uw
echo "i_vco_ua = $o_vco"
echo "i_cp_ua = $o_cp"
echo "i_min_ua = $o_min"
echo "i_max_ua = $o_max"
echo "rout_mohm = $o_rout"
echo "rout_vcc_mohm = $o_routc"
echo "rout_vdd_mohm = $o_routd"
echo "vout_max_vcc_v = $o_vmaxc"
echo "vout_max_vdd_v = $o_vmaxd"
echo "i_interact_pct = $o_int"
echo "start_ok = $o_start"
echo "i_off_ua = $o_off"
echo "restart_ok = $o_restart"
echo "off_power_uw = $o_offp"
echo "i_step_pct = $o_step"
echo "i_settle_pct = $o_settle"
echo "vmid_v = $o_vmid"
echo "bias_power_uw = $o_pow"
echo "icc_ua = $o_icc"
let in_vco_10k = $o_n1a*1e12
let in_vco_1m = $o_n1b*1e12
let in_cp_10k = $o_n3a*1e12
let in_cp_1m = $o_n3b*1e12
echo "in_vco_10k_pa = $&in_vco_10k"
echo "in_vco_1m_pa = $&in_vco_1m"
echo "in_cp_10k_pa = $&in_cp_10k"
echo "in_cp_1m_pa = $&in_cp_1m"
echo "idd_ua = $o_idd"
.endc
.end
