sspd_load bench: the sampler and pump cell's load on the tank, track against hold
* Design aid for the reference spur (not a row of the specification). The cell sspd_cp is driven
*   on vp/vn by two IDEAL antiphase sinusoids at fvco = 32 fref (common mode vcc, the corner's
*   differential peak amplitude avco), so that the current each source gives is the cell's load
*   alone. The clock comes through the real reference buffer from a 50 ohm sine, as in the top; the
*   real pulser (code 8, enabled), the real lock comparator on sp/sn and the real bias block (ib_sf,
*   ib_cp) are in place; out is held at 0.6 V.
* For each reference cycle k, from its rising clk edge t_k (vdd/2): the fundamental of the current
*   from each tank source, in phase with the source's derivative, over the first half period
*   [t_k, t_k + Tref/2] (the sampler holds) and the second [t_k + Tref/2, t_k + Tref] (it tracks),
*   each 16 oscillator cycles: C = 2 * integral(i cos(theta)) / (w a Tw) per node, and the
*   conductance from the sine term in the same way.
* Prints (means over the measured cycles, per tank node, p and n averaged):
*   c_hold_ff, c_track_ff   the load capacitance in each half period
*   dc_ff                   c_hold - c_track (the square wave that modulates the tank at fref)
*   g_hold_us, g_track_us   the load conductance in each half
*   df_pp_mhz               the oscillator's frequency step between the halves for a tank of
*                           ld = 1.5 nH (circuits/coil.spice) at fvco: fvco * dc / (2 * Cse), with
*                           Cse = 2 / (w^2 ld) the tank's capacitance per node
*   spur_est_dbc            the reference spur of that square-wave frequency modulation:
*                           20 log10(df_pp / (pi fref)) (first sideband of the triangular phase)
* The estimate leaves out the loop's own ripple and the switching kicks; the loop bench reads the
* real spur.
.param avco = {vcc > 1.55 ? 1.15 : (vcc < 1.45 ? 0.6 : 0.82)}
.param ncyc = 3
.param nwarm = 2
.param fvco = {32*fref}
.param tstop = {1n + (nwarm + ncyc + 1.5)/fref}
.param ld = 1.5n
.csparam cs_fref = {fref}
.csparam cs_fvco = {fvco}
.csparam cs_vdd = {vdd}
.csparam cs_avco = {avco}
.csparam cs_ncyc = {ncyc}
.csparam cs_nwarm = {nwarm}
.csparam cs_ld = {ld}

Vcc_dut vcc 0 {vcc}
Vdd_dut vdd 0 {vdd}
Vccb vccb 0 {vcc}
Vddb vddb 0 {vdd}

* ideal tank drive: their currents are the cell's load
Vtp vp 0 SIN({vcc} {avco/2} {fvco} 0 0 0)
Vtn vn 0 SIN({vcc} {-avco/2} {fvco} 0 0 0)

* reference: sine from 50 ohm into the real reference buffer, starting at its mean (the buffer's
* input is AC-coupled); the ref net's other gates (helper PFD, the logic's divide-by-4) as 15 fF
* (its wiring is the buffer's own estimated load)
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0.5n 0 0)
Rref refsrc ref_in 50
Xrefbuf ref_in clk vddb 0 refbuf
Cref clk 0 15f

* the real pulser at code 8 (t3 high), enabled
Vt3 t3 0 {vdd}
Vpen pen 0 {vdd}
Xpul clk pen 0 0 0 t3 pul pulb vddb 0 pulser

* the real bias block; outputs of other blocks end in 10 kohm (about a block's input diode)
Xbias vddb vddb tb1 ibsf ibcp tb4 tb5 tb6 tb7 tb8 vmidb vccb vddb 0 bias
Rt1 tb1 0 10k
Rt4 tb4 0 10k
Rt5 tb5 0 10k
Rt6 tb6 0 10k
Rt7 tb7 0 10k
Rt8 tb8 0 10k

XDUT vp vn clk pul pulb out sp sn ibsf ibcp vcc vdd 0 sspd_cp
Xlock sp sn clk win vddb 0 lockcmp
Cwin win 0 5f
Vout out 0 0.6

.options method=trap minbreak=1e-15
.tran 1p {tstop} 0 1p

.control
set noaskquit
let hv = cs_vdd/2
let w = 2*pi*cs_fvco
let a = cs_avco/2
let tref = 1/cs_fref
* first pass: where the reference buffer puts its rising edges; then the tank's phase is set so
* that its rising crossing (v(vp) - v(vn) going up) falls on them, as at lock
let tpre = 0.5e-9 + 1.4*tref
let tskip = 0.5e-9 + 0.5*tref
tran 1p $&tpre 0 1p
let te0 = -1
meas tran te0 when v(clk)=$&hv rise=1 td=$&tskip
let cyc = te0*cs_fvco
let phx = -360*(cyc - floor(cyc))
let v0x = v(vcc)[0]
setplot const
let te2 = tran1.te0
let ph = tran1.phx
let v0 = tran1.v0x
let ap = a
let an = -a
alter @vtp[sin] = [ $&v0 $&ap $&cs_fvco 0 0 $&ph ]
alter @vtn[sin] = [ $&v0 $&an $&cs_fvco 0 0 $&ph ]
run
let th = time*w + ph*pi/180
let ipc = -i(vtp)*cos(th)
let ips = -i(vtp)*sin(th)
let inc = i(vtn)*cos(th)
let ins = i(vtn)*sin(th)
let nc = cs_ncyc
let sch = 0
let sct = 0
let sgh = 0
let sgt = 0
let k = 0
dowhile k < nc
  let tk = te2 + (k + cs_nwarm - 1.25)*tref
  let tr = -1
  meas tran tr when v(clk)=$&hv rise=1 td=$&tk
  let tm = tr + tref/2
  let te = tr + tref
  meas tran pch integ ipc from=$&tr to=$&tm
  meas tran pct integ ipc from=$&tm to=$&te
  meas tran nch integ inc from=$&tr to=$&tm
  meas tran nct integ inc from=$&tm to=$&te
  meas tran psh integ ips from=$&tr to=$&tm
  meas tran pst integ ips from=$&tm to=$&te
  meas tran nsh integ ins from=$&tr to=$&tm
  meas tran nst integ ins from=$&tm to=$&te
  let sch = sch + (pch + nch)/2
  let sct = sct + (pct + nct)/2
  let sgh = sgh + (psh + nsh)/2
  let sgt = sgt + (pst + nst)/2
  let k = k + 1
end
let tw = tref/2
let c_hold = sch/nc*2/(w*a*tw)
let c_track = sct/nc*2/(w*a*tw)
let g_hold = sgh/nc*2/(a*tw)
let g_track = sgt/nc*2/(a*tw)
let chf = c_hold*1e15
let ctf = c_track*1e15
let dcf = chf - ctf
let ghu = g_hold*1e6
let gtu = g_track*1e6
let cse = 2/(w*w*cs_ld)
let dfpp = cs_fvco*abs(c_hold - c_track)/(2*cse)
let dfm = dfpp*1e-6
let spur = 20*log10(dfpp/(pi*cs_fref))
echo "c_hold_ff = $&chf"
echo "c_track_ff = $&ctf"
echo "dc_ff = $&dcf"
echo "g_hold_us = $&ghu"
echo "g_track_us = $&gtu"
echo "df_pp_mhz = $&dfm"
echo "spur_est_dbc = $&spur"
let spd = v(sp) - v(sn)
meas tran vheld find spd at=$&tr
let tq = tr + 0.2n
meas tran vheld2 find spd at=$&tq
.endc
.end
