div4_tspc bench: CML use at 4 fref, reference use at fref, shut-off and restart by en
* Three copies of the block, each on its own supply source so that its power is read alone:
*   xu1  use 1: CML-like sine at 4*fref (fvco/8), cml_amp*2 peak-to-peak a side (0.4 V) around
*        cml_cm (1.2 V), behind 200 ohm a side
*   xu2  use 2: rail-to-rail clock at fref with 30 ps edges behind 100 ohm on ip; in held at vdd/2
*        through 10 kohm (vmid of the bias block, a high-impedance DC level)
*   xu3  use 1 drive, input kept running: en falls after 10 reference cycles and rises again after 26;
*        off power and the parked level are read over cycles 16 to 24, and the division again over
*        cycles 32 to 40 (restart)
* Each out is loaded with 20 fF (PFD fb and logic fb_clk inputs); its 20 fF wire is the block's own.
* en is driven through 1 kohm with 50 ps edges. Transient: 41 reference cycles, bounded by that count;
* figures over reference cycles 8 to 40 (an integer number of output periods in both uses).
* Every figure is computed from whole vectors (counts, means, maxima), so none can fail to exist.
.param cml_amp = 0.2
.param cml_cm = 1.2
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}

* use 1
vcp1 sp1 0 dc {cml_cm} sin({cml_cm} {cml_amp} {4*fref} 0 0 0)
vcn1 sn1 0 dc {cml_cm} sin({cml_cm} {-cml_amp} {4*fref} 0 0 0)
rp1 sp1 ip1 200
rn1 sn1 in1 200
ven1 sen1 0 {vdd}
ren1 sen1 en1 1k
xu1 ip1 in1 out1 en1 vdd1 0 div4_tspc
cl1 out1 0 20f

* use 2
vck2 sck2 0 pulse(0 {vdd} {0.25/fref} 30p 30p {0.5/fref-30p} {1/fref})
rck2 sck2 ip2 100
vmid2 smid2 0 {vdd/2}
rmid2 smid2 in2 10k
ven2 sen2 0 {vdd}
ren2 sen2 en2 1k
xu2 ip2 in2 out2 en2 vdd2 0 div4_tspc
cl2 out2 0 20f

* shut-off and restart, use 1 drive
vcp3 sp3 0 dc {cml_cm} sin({cml_cm} {cml_amp} {4*fref} 0 0 0)
vcn3 sn3 0 dc {cml_cm} sin({cml_cm} {-cml_amp} {4*fref} 0 0 0)
rp3 sp3 ip3 200
rn3 sn3 in3 200
ven3 sen3 0 pwl(0 {vdd} {10/fref} {vdd} {10/fref+50p} 0 {26/fref} 0 {26/fref+50p} {vdd})
ren3 sen3 en3 1k
xu3 ip3 in3 out3 en3 vdd3 0 div4_tspc
cl3 out3 0 20f

.options method=trap
.control
let vd = @vdd1[dc]
let tr = 4/@vcp1[sin][2]
let tstop = 41*tr
let tmax = tr/400
let tstep = 1e-12
tran $&tstep $&tstop 0 $&tmax
linearize time v(xu1.a) v(xu1.b) v(xu1.ps) v(xu2.a) v(xu2.b) v(xu2.ps) v(xu3.a) v(xu3.b) v(xu3.ps) v(sp1) v(sn1) v(ip1) v(in1) v(out1) v(ip2) v(out2) v(ip3) v(in3) v(out3) vdd1#branch vdd2#branch vdd3#branch
let t = time
let n = length(t)
let m = n - 1
let dt = t[1] - t[0]
let w = (t ge 8.0625*tr) and (t lt 40.0625*tr)
let wn = mean(w)
let wc = w[1,m]
* ---- rising crossings counted over the window: a quarter of the input's, exactly ----
let d1 = (v(ip1) - v(in1)) gt 0
let x1 = v(out1) gt 0.5*vd
let d2 = v(ip2) gt 0.5*vd
let x2 = v(out2) gt 0.5*vd
let n_in_cml = mean(d1[1,m]*(1 - d1[0,m-1])*wc)*m
let n_out_cml = mean(x1[1,m]*(1 - x1[0,m-1])*wc)*m
let n_in_ref = mean(d2[1,m]*(1 - d2[0,m-1])*wc)*m
let n_out_ref = mean(x2[1,m]*(1 - x2[0,m-1])*wc)*m
let ok_cml = (n_out_cml gt 4) and (abs(n_in_cml - 4*n_out_cml) lt 0.5)
let ok_ref = (n_out_ref gt 4) and (abs(n_in_ref - 4*n_out_ref) lt 0.5)
echo n_in_cml = $&n_in_cml
echo n_out_cml = $&n_out_cml
echo n_in_ref = $&n_in_ref
echo n_out_ref = $&n_out_ref
echo ok_cml = $&ok_cml
echo ok_ref = $&ok_ref
* ---- duty cycle: share of the window above vdd/2 (whole output periods) ----
let duty_pct = 100*mean(x1*w)/wn
let duty_ref_pct = 100*mean(x2*w)/wn
echo duty_pct = $&duty_pct
echo duty_ref_pct = $&duty_ref_pct
* ---- 10-90 % edges (use 1): time spent between 10 % and 90 % of vdd while rising or falling, per edge ----
let vo = v(out1)
let band = (vo[1,m] gt 0.1*vd) and (vo[1,m] lt 0.9*vd)
let up = vo[1,m] gt vo[0,m-1]
let dn = vo[1,m] lt vo[0,m-1]
let n_fall_cml = mean((1 - x1[1,m])*x1[0,m-1]*wc)*m
let rise_ps = 1e12*dt*mean(band*up*wc)*m/(n_out_cml + (n_out_cml eq 0))
let fall_ps = 1e12*dt*mean(band*dn*wc)*m/(n_fall_cml + (n_fall_cml eq 0))
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
* ---- power from each copy's supply over the window ----
let div4_power_uw = -1e6*vd*mean(vdd1#branch*w)/wn
let ref_power_uw = -1e6*vd*mean(vdd2#branch*w)/wn
echo div4_power_uw = $&div4_power_uw
echo ref_power_uw = $&ref_power_uw
* ---- shut-off (en low from cycle 10): cycles 16 to 24 ----
let woff = (t ge 16*tr) and (t lt 24*tr)
let off_power_uw = -1e6*vd*mean(vdd3#branch*woff)/mean(woff)
let out3_max = vecmax(v(out3)*woff)
let off_low = out3_max lt 0.1*vd
let off_out_mv = 1000*out3_max
echo off_power_uw = $&off_power_uw
echo off_out_mv = $&off_out_mv
echo off_low = $&off_low
* ---- restart (en high again from cycle 26): division over cycles 32 to 40 ----
let wr = (t ge 32.0625*tr) and (t lt 40.0625*tr)
let wrc = wr[1,m]
let d3 = (v(ip3) - v(in3)) gt 0
let x3 = v(out3) gt 0.5*vd
let n_in_rst = mean(d3[1,m]*(1 - d3[0,m-1])*wrc)*m
let n_out_rst = mean(x3[1,m]*(1 - x3[0,m-1])*wrc)*m
let ok_restart = (n_out_rst gt 4) and (abs(n_in_rst - 4*n_out_rst) lt 0.5)
echo n_out_rst = $&n_out_rst
echo ok_restart = $&ok_restart
* ---- largest voltage across an lv device: the coupled nodes a and b against ground and against ps
* (source, bulk and well of mp1 and mp2), over all three copies; every other node stays between the
* rails, so vdd bounds the rest ----
let lv_max_v = vd
let sv = vecmax(abs(v(xu1.a)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu1.b)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu1.ps) - v(xu1.a)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu1.ps) - v(xu1.b)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu2.a)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu2.b)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu2.ps) - v(xu2.a)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu2.ps) - v(xu2.b)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu3.a)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu3.b)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu3.ps) - v(xu3.a)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
let sv = vecmax(abs(v(xu3.ps) - v(xu3.b)))
let lv_max_v = lv_max_v + (sv - lv_max_v)*(sv gt lv_max_v)
echo lv_max_v = $&lv_max_v
* ---- input load of use 1: least-squares fit of each pin's current to C dv/dt over the window ----
let dvp = deriv(v(ip1))
let dvn = deriv(v(in1))
let ipin = (v(sp1) - v(ip1))/200
let inin = (v(sn1) - v(in1))/200
let cin_ip_ff = 1e15*mean(ipin*dvp*w)/mean(dvp*dvp*w)
let cin_in_ff = 1e15*mean(inin*dvn*w)/mean(dvn*dvn*w)
echo cin_ip_ff = $&cin_ip_ff
echo cin_in_ff = $&cin_in_ff
.endc
.end
