* char/tau.sp: body of the tau deck of benches/blockruns.sh (not a deck by itself): the pump's pulse
* width for every trim code in one transient.
* Blocks, wired as circuits/nossclk_analog.spice wires them: bias (every ib; div_en high), refbuf
* (from the 50 ohm sine on ref_in), the pulser (en high) and its load, the pump of sspd_cp (the
* sampler's followers on vcc: no tank signal, so no fast signal needs small steps here).
* The code steps every second reference cycle, three quarters of a period after a sampling edge
* (ref low, the delay node recharging); pulses 2k + 2 and 2k + 3 run at code k (k = 0 .. 15), and
* the second of them is read: the first pulse after a bit turns on runs up to 15 % longer (the bit's
* capacitor, floating while the bit was 0, starts from another charge), the second is within 1 % of
* the settled width (a run of three pulses a code, once, at typ). Code bits are sources behind
* 1 kohm with 50 ps edges (the logic's outputs).
* Loads standing for blocks left out: ref 40 fF, sp, sn 5 fF a side (as in char/kss.sp).
* Parameters from the script: tc0 (the instant code 0 is set: 3/4 of a period after the first
* sampling edge), tstep, tstop.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdiv div_en 0 {vdd}
*@inst Xbias bias en=vdd
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0 0 0)
Rref refsrc ref_in 50
*@inst Xrefbuf refbuf in=ref_in out=ref
Cref ref 0 40f
Ven ens 0 {vdd}
Ren ens en 1k
Vt0 t0s 0 pulse(0 {vdd} {tc0+2/fref} 50p 50p {2/fref-50p} {4/fref})
Vt1 t1s 0 pulse(0 {vdd} {tc0+4/fref} 50p 50p {4/fref-50p} {8/fref})
Vt2 t2s 0 pulse(0 {vdd} {tc0+8/fref} 50p 50p {8/fref-50p} {16/fref})
Vt3 t3s 0 pulse(0 {vdd} {tc0+16/fref} 50p 50p {16/fref-50p} {32/fref})
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
*@inst Xpulser pulser
Vtank vp 0 {vcc}
Vtankn vn 0 {vcc}
Vctl ctl 0 0.6
*@inst Xsspd sspd_cp vp=vp vn=vn clk=ref out=ctl
Csp sp 0 5f
Csn sn 0 5f
.options method=trap klu
.save v(ref) v(pul) v(pulb) v(sp) v(sn)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  let vcm = (v(sp) + v(sn))/2
  wrdata tau.wave v(ref) v(pul) v(pulb) vcm
  quit
.endc
