div2_cml bench: three dividers in cascade from a tank-like source, lone cells at 12 and 7 GHz, and a chain with en low
* Chain A: 32*fref sinusoid, 0.8 V differential peak around vcc, 100 ohm a side, with the other tank
*   loads (sampler 10 fF, outbuf 25 fF, wiring 15 fF a side) -> div2_cml x3 -> 20 fF a side (converter).
* Chain B: 12 GHz, same source, first cell loaded by a second identical cell (ok_12g judges the first).
* Chain C: 7 GHz, the same (ok_7g).
* Chain D: as chain A with en low: off_power_uw.
* Each ib is 50 uA from a current source on vcc with a 100 kohm shunt (the bias block's mirror).
* Figures (all vector arithmetic, no measure that may fail): div_ok f_in_ghz f1_ghz f2_ghz f3_ghz swing1_mv swing2_mv swing3_mv cm1_v cm2_v cm3_v
*   div_power_mw (three cells, with their ib) cell_power_mw off_power_uw off_ib_uw off_swing_mv
*   lv_max_v vbc_max_v vib_v ok_12g f12_out_ghz ok_7g f7_out_ghz
* div_ok: each stage's input crosses exactly twice per output cycle between its first and last
*   rising output crossing after 2 ns (differential zero crossings, interpolated).
* swingN_mv: single-ended peak to peak of dNp; cmN_v: the middle of its extremes.
* div_power_mw: chain A's vcc plus its three 50 uA ib at vcc; off_power_uw: chain D's own vcc pins
*   (its ib, printed as off_ib_uw, flows to gnd inside the cells: the bias block's to cut).
* lv_max_v: largest voltage between two terminals of any lv device of cells A1 and D1 (limit 1.32 V).
* atank (tank peak a side), fhi and flo can be moved with --at for margin runs.
.options method=trap
.param fin = {32*fref}
.param tstop = 8n
.param atank = 0.4
.param fhi = 12e9
.param flo = 7e9

* ---- supplies (one a chain, so that each chain's power reads apart) ----
Vca vcca 0 {vcc}
Vcb vccb 0 {vcc}
Vcc vccc 0 {vcc}
Vcd vccd 0 {vcc}
Vib vibs 0 {vcc}
Vdd vdd 0 {vdd}
* en: high from vdd, low to ground, each through 1 kohm
Renh vdd en_on 1k
Renl en_off 0 1k
Cen1 en_on 0 5f
Cen2 en_off 0 5f

* ---- ib for every cell ----
Ia1 vibs iba1 50u
Ra1 iba1 0 100k
Ia2 vibs iba2 50u
Ra2 iba2 0 100k
Ia3 vibs iba3 50u
Ra3 iba3 0 100k
Ib1 vibs ibb1 50u
Rb1 ibb1 0 100k
Ib2 vibs ibb2 50u
Rb2 ibb2 0 100k
Ic1 vibs ibc1 50u
Rc1 ibc1 0 100k
Ic2 vibs ibc2 50u
Rc2 ibc2 0 100k
Id1 vibs ibd1 50u
Rd1 ibd1 0 100k
Id2 vibs ibd2 50u
Rd2 ibd2 0 100k
Id3 vibs ibd3 50u
Rd3 ibd3 0 100k

* ---- chain A: the tank at 32*fref ----
Vtap tap0 0 sin({vcc} {atank} {fin})
Vtan tan0 0 sin({vcc} {-atank} {fin})
Rtap tap0 tap 100
Rtan tan0 tan 100
Ctap tap 0 50f
Ctan tan 0 50f
XA1 tap tan d1p d1n en_on iba1 vcca 0 div2_cml
XA2 d1p d1n d2p d2n en_on iba2 vcca 0 div2_cml
XA3 d2p d2n d3p d3n en_on iba3 vcca 0 div2_cml
Cl3p d3p 0 20f
Cl3n d3n 0 20f

* ---- chain B: 12 GHz into a lone cell, loaded by the next cell ----
Vtbp tbp0 0 sin({vcc} 0.4 {fhi})
Vtbn tbn0 0 sin({vcc} -0.4 {fhi})
Rtbp tbp0 tbp 100
Rtbn tbn0 tbn 100
Ctbp tbp 0 50f
Ctbn tbn 0 50f
XB1 tbp tbn b1p b1n en_on ibb1 vccb 0 div2_cml
XB2 b1p b1n b2p b2n en_on ibb2 vccb 0 div2_cml
Clbp b2p 0 20f
Clbn b2n 0 20f

* ---- chain C: 7 GHz ----
Vtcp tcp0 0 sin({vcc} 0.4 {flo})
Vtcn tcn0 0 sin({vcc} -0.4 {flo})
Rtcp tcp0 tcp 100
Rtcn tcn0 tcn 100
Ctcp tcp 0 50f
Ctcn tcn 0 50f
XC1 tcp tcn c1p c1n en_on ibc1 vccc 0 div2_cml
XC2 c1p c1n c2p c2n en_on ibc2 vccc 0 div2_cml
Clcp c2p 0 20f
Clcn c2n 0 20f

* ---- chain D: en low ----
Vtdp tdp0 0 sin({vcc} {atank} {fin})
Vtdn tdn0 0 sin({vcc} {-atank} {fin})
Rtdp tdp0 tdp 100
Rtdn tdn0 tdn 100
Ctdp tdp 0 50f
Ctdn tdn 0 50f
XD1 tdp tdn e1p e1n en_off ibd1 vccd 0 div2_cml
XD2 e1p e1n e2p e2n en_off ibd2 vccd 0 div2_cml
XD3 e2p e2n e3p e3n en_off ibd3 vccd 0 div2_cml
Cldp e3p 0 20f
Cldn e3n 0 20f

.tran 1.6p {tstop} 0 1.6p

.control
run
let tm = 2n
let vccv = vecmax(v(vcca))
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let wv = time gt tm

* rising zero crossings of each differential signal after tm (interpolated): c_X marks them,
* tc_X holds their times, n_X counts them, ta_X and tb_X are the first and last, f_X the frequency
let s = v(tap)-v(tan)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_in = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_in = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_in = mean(c_in)*length(c_in)
let tb_in = vecmax(c_in*tc_in)
let ta_in = vecmin(c_in*tc_in+(1-c_in)*1)
let f_in = (n_in-1)/(tb_in-ta_in+1e-18)

let s = v(d1p)-v(d1n)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_1 = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_1 = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_1 = mean(c_1)*length(c_1)
let tb_1 = vecmax(c_1*tc_1)
let ta_1 = vecmin(c_1*tc_1+(1-c_1)*1)
let f_1 = (n_1-1)/(tb_1-ta_1+1e-18)

let s = v(d2p)-v(d2n)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_2 = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_2 = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_2 = mean(c_2)*length(c_2)
let tb_2 = vecmax(c_2*tc_2)
let ta_2 = vecmin(c_2*tc_2+(1-c_2)*1)
let f_2 = (n_2-1)/(tb_2-ta_2+1e-18)

let s = v(d3p)-v(d3n)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_3 = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_3 = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_3 = mean(c_3)*length(c_3)
let tb_3 = vecmax(c_3*tc_3)
let ta_3 = vecmin(c_3*tc_3+(1-c_3)*1)
let f_3 = (n_3-1)/(tb_3-ta_3+1e-18)

let s = v(tbp)-v(tbn)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_bi = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_bi = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_bi = mean(c_bi)*length(c_bi)
let tb_bi = vecmax(c_bi*tc_bi)
let ta_bi = vecmin(c_bi*tc_bi+(1-c_bi)*1)
let f_bi = (n_bi-1)/(tb_bi-ta_bi+1e-18)

let s = v(b1p)-v(b1n)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_b1 = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_b1 = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_b1 = mean(c_b1)*length(c_b1)
let tb_b1 = vecmax(c_b1*tc_b1)
let ta_b1 = vecmin(c_b1*tc_b1+(1-c_b1)*1)
let f_b1 = (n_b1-1)/(tb_b1-ta_b1+1e-18)

let s = v(tcp)-v(tcn)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_ci = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_ci = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_ci = mean(c_ci)*length(c_ci)
let tb_ci = vecmax(c_ci*tc_ci)
let ta_ci = vecmin(c_ci*tc_ci+(1-c_ci)*1)
let f_ci = (n_ci-1)/(tb_ci-ta_ci+1e-18)

let s = v(c1p)-v(c1n)
let s0 = s[0,n-2]
let s1 = s[1,n-1]
let c_c1 = (s0 lt 0) and (s1 ge 0) and (t0 gt tm)
let tc_c1 = t0 - s0*(t1-t0)/(s1-s0+1e-30)
let n_c1 = mean(c_c1)*length(c_c1)
let tb_c1 = vecmax(c_c1*tc_c1)
let ta_c1 = vecmin(c_c1*tc_c1+(1-c_c1)*1)
let f_c1 = (n_c1-1)/(tb_c1-ta_c1+1e-18)

* a stage divides by exactly 2 when its input crosses exactly 2*(n-1) times between its first and
* last output crossing, and the output crosses at least 4 times
let m = c_in and (tc_in ge ta_1) and (tc_in lt tb_1)
let m_1 = mean(m)*length(m)
let ok1 = (abs(m_1-2*(n_1-1)) lt 0.5) and (n_1 gt 3.5)
let m = c_1 and (tc_1 ge ta_2) and (tc_1 lt tb_2)
let m_2 = mean(m)*length(m)
let ok2 = (abs(m_2-2*(n_2-1)) lt 0.5) and (n_2 gt 3.5)
let m = c_2 and (tc_2 ge ta_3) and (tc_2 lt tb_3)
let m_3 = mean(m)*length(m)
let ok3 = (abs(m_3-2*(n_3-1)) lt 0.5) and (n_3 gt 3.5)
let m = c_bi and (tc_bi ge ta_b1) and (tc_bi lt tb_b1)
let m_b1 = mean(m)*length(m)
let ok_12g = (abs(m_b1-2*(n_b1-1)) lt 0.5) and (n_b1 gt 3.5)
let m = c_ci and (tc_ci ge ta_c1) and (tc_ci lt tb_c1)
let m_c1 = mean(m)*length(m)
let ok_7g = (abs(m_c1-2*(n_c1-1)) lt 0.5) and (n_c1 gt 3.5)
let div_ok = ok1 and ok2 and ok3

* largest voltage between any two terminals of an lv device over the whole run, in cells A1 and D1 (en low)
let lv_max_v = 0
let x = vecmax(abs(v(iba1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.g)-v(xa1.sg)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.g)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.sg)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.em1)-v(xa1.gp)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.em1)-v(xa1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.em1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.gp)-v(xa1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.gp)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.eh1)-v(xa1.gn)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.eh1)-v(xa1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.eh1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.gn)-v(xa1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.gn)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.s1)-v(iba1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.es1)-v(xa1.gn)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.es1)-v(xa1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.es1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.gn)-v(xa1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.eh2)-v(xa1.gp)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.eh2)-v(xa1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.eh2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.gp)-v(xa1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xa1.s2)-v(iba1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(d1p)-v(iba1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(d1p)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(d1n)-v(iba1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(d1n)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(ibd1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.g)-v(xd1.sg)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.g)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.sg)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.em1)-v(xd1.gp)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.em1)-v(xd1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.em1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.gp)-v(xd1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.gp)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.eh1)-v(xd1.gn)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.eh1)-v(xd1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.eh1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.gn)-v(xd1.s1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.gn)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.s1)-v(ibd1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.es1)-v(xd1.gn)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.es1)-v(xd1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.es1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.gn)-v(xd1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.eh2)-v(xd1.gp)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.eh2)-v(xd1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.eh2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.gp)-v(xd1.s2)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(xd1.s2)-v(ibd1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(e1p)-v(ibd1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(e1p)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(e1n)-v(ibd1)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v
let x = vecmax(abs(v(e1n)))
let lv_max_v = (x gt lv_max_v)*x + (x le lv_max_v)*lv_max_v

* largest forward base-collector voltage of a latch HBT in cell A1 after tm (saturation margin)
let vbc_max_v = -1
let x = vecmax((v(xa1.sqb)-v(xa1.mqb))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.sq)-v(xa1.mq))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.mq)-v(xa1.mqb))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.mqb)-v(xa1.mq))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.mq)-v(xa1.sqb))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.mqb)-v(xa1.sq))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.sq)-v(xa1.sqb))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
let x = vecmax((v(xa1.sqb)-v(xa1.sq))*wv-(1-wv))
let vbc_max_v = (x gt vbc_max_v)*x + (x le vbc_max_v)*vbc_max_v
* ib pin level (the bias convention: 0.3 to 0.9 V)
let vib_v = vecmax(v(iba1)*wv)

* swing: single-ended peak to peak of the p output after tm; common mode: mid of its extremes
let hi1 = vecmax(v(d1p)*wv)
let lo1 = vecmin(v(d1p)*wv+(1-wv)*10)
let hi2 = vecmax(v(d2p)*wv)
let lo2 = vecmin(v(d2p)*wv+(1-wv)*10)
let hi3 = vecmax(v(d3p)*wv)
let lo3 = vecmin(v(d3p)*wv+(1-wv)*10)
let swing1_mv = 1000*(hi1-lo1)
let swing2_mv = 1000*(hi2-lo2)
let swing3_mv = 1000*(hi3-lo3)
let cm1_v = (hi1+lo1)/2
let cm2_v = (hi2+lo2)/2
let cm3_v = (hi3+lo3)/2

* with en low the outputs must stay static: peak to peak of the first cell's p output after tm
let off_swing_mv = 1000*(vecmax(v(e1p)*wv)-vecmin(v(e1p)*wv+(1-wv)*10))

meas tran ia avg i(vca) from=2n to=8n
meas tran id avg i(vcd) from=2n to=8n
let div_power_mw = 1000*vccv*(-ia+3*50e-6)
let cell_power_mw = div_power_mw/3
let off_power_uw = 1e6*vccv*(-id)
let off_ib_uw = 1e6*vccv*3*50e-6

let f_in_ghz = f_in/1e9
let f1_ghz = f_1/1e9
let f2_ghz = f_2/1e9
let f3_ghz = f_3/1e9
let f12_in_ghz = f_bi/1e9
let f12_out_ghz = f_b1/1e9
let f7_in_ghz = f_ci/1e9
let f7_out_ghz = f_c1/1e9
echo "div_ok = $&div_ok"
echo "f_in_ghz = $&f_in_ghz"
echo "f1_ghz = $&f1_ghz"
echo "f2_ghz = $&f2_ghz"
echo "f3_ghz = $&f3_ghz"
echo "swing1_mv = $&swing1_mv"
echo "swing2_mv = $&swing2_mv"
echo "swing3_mv = $&swing3_mv"
echo "cm1_v = $&cm1_v"
echo "cm2_v = $&cm2_v"
echo "cm3_v = $&cm3_v"
echo "div_power_mw = $&div_power_mw"
echo "cell_power_mw = $&cell_power_mw"
echo "off_power_uw = $&off_power_uw"
echo "off_ib_uw = $&off_ib_uw"
echo "off_swing_mv = $&off_swing_mv"
echo "lv_max_v = $&lv_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vib_v = $&vib_v"
echo "ok_12g = $&ok_12g"
echo "f12_out_ghz = $&f12_out_ghz"
echo "ok_7g = $&ok_7g"
echo "f7_out_ghz = $&f7_out_ghz"
.endc
.end
