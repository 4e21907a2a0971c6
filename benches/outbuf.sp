outbuf bench: duty cycle, swing and edges of the CML output buffer from a tank-like source
* Input: a 32*fref sinusoid, 0.8 V differential peak (0.4 V a side) around vcc, through 100 ohm a side
*   with 10 fF to ground a side (the tank's other loads are outside this block's bench).
* ib: from the real bias block (about 50 uA), on vcc and vdd.
* Load: 50 fF a side on op/on (the serializer's clock input).
* Transient of tstop = 8 ns at 2 ps maximum step (50 steps a cycle at 10 GHz); figures from the last
*   twin = 3 ns (30 periods). The duty cycle settles in about 4 ns and then creeps by about 0.01 %
*   (the tails' gate filter, about 20 ns, is still settling at 40 ns); swing, common mode and power
*   creep with it and read up to 1.3 % off the 40 ns run's, cin_ls_ff up to 2.6 %
*   (docs/notes/outbuf-bench-cost.md). Against the 12 ns run at a 1 ps step with the last 6 ns, the
*   duty moved by 0.008 % at most (typ, slow, fast, nominal and samples 1-2).
* Figures: duty_pct (share of time v(op)-v(on) > 0, over the whole periods of the last 3 ns) comes
*   from benches/outbuf_post.sh (nossclk_meas duty on outbuf_wave.txt, run as the bench's post
*   script); this deck prints swing_mv (differential peak-to-peak), swing_se_mv (op alone,
*   peak-to-peak), cm_v (output common mode), rise_ps and fall_ps (20-80 % of the differential),
*   delay_ps (input rising zero crossing to output rising zero crossing), outbuf_power_mw (vcc and
*   ib), cin_ff (small-signal load of ip on the tank at fin, from .ac at the bias point),
*   cin_ls_ff (the same from the fundamental of the input current in the transient).
* Writes outbuf_wave.txt: v(op) v(on) over the last 3 ns, on a uniform 0.5 ps grid (linearize).
* Saves only the vectors the control section reads.
* Cost: about a third of the 12 ns run's at a 1 ps step (docs/notes/outbuf-bench-cost.md).
.options method=trap
* run length and the window at its end that the figures come from
.param tstop = 8n
.param twin = 3n
.csparam cs_tstop = {tstop}
.csparam cs_t0 = {tstop - twin}
* only what the control section reads
.save v(op) v(on) v(tp) v(tn) v(ipx) i(vmp) v(nfin) v(nvcc) i(vcc) i(vibm)
.param fin = {32*fref}
.param atank = 0.4

Vcc vcc 0 {vcc}
* ib comes from the real bias block, which runs on vcc and vdd as in the IP (its own vcc source,
* so that the buffer's power stays its own); its other outputs are terminated by 10 kohm, about a
* block's input diode at 0.5 V. Vibm reads the current it gives the buffer.
Vdd vdd 0 {vdd}
Vccb vccb 0 {vcc}
Xbias vdd vdd tb1 tb2 tb3 tb4 tb5 tb6 ibx tb7 vmidb vccb vdd 0 bias
Rt1 tb1 0 10k
Rt2 tb2 0 10k
Rt3 tb3 0 10k
Rt4 tb4 0 10k
Rt5 tb5 0 10k
Rt6 tb6 0 10k
Rt7 tb7 0 10k
Vibm ibx ib 0

* tank-like source, 100 ohm and 10 fF a side; Vmp/Vmn read the current into the block
Vsp sp0 0 dc {vcc} ac 1 sin({vcc} {atank} {fin})
Vsn sn0 0 dc {vcc} ac 1 180 sin({vcc} {-atank} {fin})
Rsp sp0 tp 100
Rsn sn0 tn 100
Ctp tp 0 10f
Ctn tn 0 10f
Vmp tp ipx 0
Vmn tn inx 0

* fin and vcc as node voltages, read by the control section
Vfin nfin 0 {32*fref}
Rfin nfin 0 1meg
Vvcc nvcc 0 {vcc}
Rvcc nvcc 0 1meg

Xdut ipx inx op on ib vcc 0 outbuf
Clp op 0 50f
Cln on 0 50f

.control
set wr_singlescale
set wr_vecnames
let tend = cs_tstop
let t0 = cs_t0
let tkd = tend - 0.2e-9
let nwin = floor((tend - t0)/0.5e-12 + 0.5)
op
let fin = v(nfin)
let vccv = v(nvcc)
ac lin 1 $&fin $&fin
let yin = i(vmp)/v(ipx)
let cin = imag(yin)/(2*pi*frequency)
let cin_ff = real(cin)*1e15
echo "cin_ff = $&cin_ff"
tran 0.5p $&tend 0 2p
let vd = v(op) - v(on)
let vi = v(tp) - v(tn)
meas tran fin avg v(nfin) from=$&t0 to=$&tend
meas tran vccv avg v(nvcc) from=$&t0 to=$&tend
meas tran vmax max vd from=$&t0 to=$&tend
meas tran vmin min vd from=$&t0 to=$&tend
meas tran opmax max v(op) from=$&t0 to=$&tend
meas tran opmin min v(op) from=$&t0 to=$&tend
meas tran opavg avg v(op) from=$&t0 to=$&tend
meas tran onavg avg v(on) from=$&t0 to=$&tend
meas tran ivcc avg i(vcc) from=$&t0 to=$&tend
meas tran iibp avg i(vibm) from=$&t0 to=$&tend
let iib = -iibp
meas tran tk when vd=0 rise=1 td=$&tkd
let swing_mv = 1000*(vmax - vmin)
echo "swing_mv = $&swing_mv"
let swing_se_mv = 1000*(opmax - opmin)
echo "swing_se_mv = $&swing_se_mv"
let cm_v = (opavg + onavg)/2
echo "cm_v = $&cm_v"
let v20 = vmin + 0.2*(vmax - vmin)
let v80 = vmin + 0.8*(vmax - vmin)
let tz = tk - 40p
meas tran tr20 when vd=v20 rise=1 td=tz
meas tran tr80 when vd=v80 rise=1 td=tz
let tzf = tk - 90p
meas tran tf80 when vd=v80 fall=1 td=tzf
meas tran tf20 when vd=v20 fall=1 td=tzf
let rise_ps = 1e12*(tr80 - tr20)
let fall_ps = 1e12*(tf20 - tf80)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
let tzi = tk - 1/fin
meas tran tin when vi=0 rise=1 td=tzi
let delay_ps = 1e12*(tk - tin)
echo "delay_ps = $&delay_ps"
let outbuf_power_mw = -1000*vccv*(ivcc + iib)
echo "outbuf_power_mw = $&outbuf_power_mw"
* the last twin, on a uniform 0.5 ps grid, in a plot of its own
set finv = "$&fin"
set nwv = "$&nwin"
linearize v(op) v(on) v(ipx) i(vmp)
let fl = $finv
let nw = $nwv
let nl = length(time)
* large-signal input load of ip: fundamental of i(vmp) against v(ipx) over the last twin
let j0 = nl - nw - 1
let tt = time[j0,nl-1]
let vv = v(ipx)[j0,nl-1]
let ii = i(vmp)[j0,nl-1]
let wt = 2*pi*fl*tt
let vr = mean(vv*cos(wt))
let vi = -mean(vv*sin(wt))
let ir = mean(ii*cos(wt))
let iq = -mean(ii*sin(wt))
let cin_ls_ff = 1e15*(iq*vr - ir*vi)/((vr*vr + vi*vi)*2*pi*fl)
echo "cin_ls_ff = $&cin_ls_ff"
let i0 = nl - nw - 1
let tw = time[i0,nl-1]
let opw = v(op)[i0,nl-1]
let onw = v(on)[i0,nl-1]
set lplot = $curplot
setplot new
let time = {$lplot}.tw
let op = {$lplot}.opw
let on = {$lplot}.onw
setscale time
wrdata outbuf_wave.txt v(op) v(on)
.endc
.end
