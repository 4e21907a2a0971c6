* char/kss.sp: body of the kss deck of benches/blockruns.sh (not a deck by itself): the
* sub-sampling detector and pump's charge per reference cycle against the oscillator's phase at
* the sampling instant, with the real pulse at the code the script gives (kb0..kb3).
* Blocks, wired as circuits/nossclk_analog.spice wires them: bias (every ib; div_en high), refbuf
* (from the 50 ohm sine on ref_in) clocking the sampler of sspd_cp and the pulser (en high, its code
* bits t0..t3 from sources behind 1 kohm, as in char/tau.sp, held from the operating point on),
* whose pulse drives the pump; the pump's output into ctl, held by the bench's source.
* Tank stand-in: two antiphase sines at 32 fref around vcc, each behind 10 ohm (the tank's
* impedance is low at the sampler's input, whose capacitance the coil resonates: the pins see the
* amplitude the tank has), of the differential peak amplitude amp that the tune run measured where
* the oscillator locks. Its phase steps right after a pulse (tsw0 - dly0 after a sampling edge, in
* the hold): cycle k (k >= 1) is delayed by dly0 + pe(k). tri = 1 (a sweep): pe runs up through
* nper values pstep apart centred on p0 and back down, again and again, one a cycle (tri = 0: the
* first of them held for nset + 1 cycles, then up, again and again); tri = 2 (standing phases): pe
* holds each of the nper values for nhold cycles, from the lowest up, the lowest also before tsw0,
* and the last after its hold. ctl steps from c0 by cstep once each nper cycles, in a settling
* cycle, at the same instants as the phase steps: neither step falls inside a pulse, and the pump's
* dummy node has most of a period to follow ctl. The script reads the charge over whole reference
* periods (sampling edge to sampling edge) in cycles without a ctl step: after the pulse the pump's
* output carries a current that ends within the cycle but is not small.
* benches/blockruns.sh makes one run a control voltage and code, cstep = 0: the acquisition code's
* sweeps with tri = 1, nper = 7, pstep = 3 ps, the first step after four cycles of warm-up; the
* trimmed code's standing runs with tri = 2, nper = 5, nhold = 5, pstep = 3 ps.
* Loads standing for blocks left out: ref 40 fF (the helper PFD, the divide-by-4, the lock
* comparator's clock and 25 fF of wire); sp, sn 5 fF a side (the lock comparator's input).
* Parameters from the script: kb0..kb3 (the pulser's code, bit 0 first: each 0 or 1), amp, dly0
* (the delay that puts a rising crossing of the stand-in on the sampling instants), p0, pstep, nper,
* nset, tri (1: up and back down; 2: standing phases), nhold, c0, cstep, tsw0 (the first step instant: after the pulse of that
* code), tstep, tstop.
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
Vt0 t0s 0 {kb0*vdd}
Vt1 t1s 0 {kb1*vdd}
Vt2 t2s 0 {kb2*vdd}
Vt3 t3s 0 {kb3*vdd}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
*@inst Xpulser pulser
*@inst Xsspd sspd_cp vp=vp vn=vn clk=ref out=ctl
Csp sp 0 5f
Csn sn 0 5f
* the stand-in's delay: dly0 + pe(k), k = the reference cycle since tsw0 (0 before it)
.param ftank = {32*fref}
.func kcyc(t) {(t < tsw0) ? 0 : floor((t - tsw0)*fref) + 1}
.func idx(k) {k - 1 - nper*floor((k - 1)/nper + 0.01)}
.func pe1(k) {(k < 1) ? 0 : p0 + pstep*(((idx(k) < nset) ? nset : idx(k)) - nset - (nper - nset - 1)/2)}
* tri = 1: up through the nper values and back down (nper - 1 values), again and again (nset = 0)
*   (written out in full: ngspice 45 finds no .func called inside a .func that a .func calls, and
*   a test between two values equal in print (7 < 7) came out true, hence the half in the test)
.func mtri(k) {(k - 1 - (2*nper - 2)*floor((k - 1)/(2*nper - 2) + 0.01) < nper - 0.5) ? k - 1 - (2*nper - 2)*floor((k - 1)/(2*nper - 2) + 0.01) : 2*nper - 2 - (k - 1 - (2*nper - 2)*floor((k - 1)/(2*nper - 2) + 0.01))}
* tri = 2: the phase stands still for nhold cycles at each of the nper values, from the lowest up
*   (and at the lowest through the warm-up), the last value held on after its nhold cycles
*   (written out in pe itself: a .func of its own that pe calls was not found by ngspice 45)
.func pe(k) {(tri > 1.5) ? p0 + pstep*(((k < 1) ? 0 : ((floor((k - 1)/nhold + 0.01) > nper - 1.5) ? nper - 1 : floor((k - 1)/nhold + 0.01))) - (nper - 1)/2) : ((k < 1) ? 0 : ((tri > 0.5) ? p0 + pstep*(mtri(k) - (nper - 1)/2) : pe1(k)))}
Btp tps 0 v = {vcc} + 0.5*{amp}*sin(2*pi*{ftank}*(time - {dly0} - pe(kcyc(time))))
Btn tns 0 v = {vcc} - 0.5*{amp}*sin(2*pi*{ftank}*(time - {dly0} - pe(kcyc(time))))
Rtp tps vp 10
Rtn tns vn 10
* ctl: c0, then + cstep at the steps after cycles nper + nset, 2 nper + nset and 3 nper + nset
* (100 ps edges): in the cycles that settle, which the script does not read
Vc0 c1 0 {c0}
Vc1 c2 c1 pulse(0 {cstep} {tsw0+(nper+nset)/fref} 100p 100p 1 2)
Vc2 c3 c2 pulse(0 {cstep} {tsw0+(2*nper+nset)/fref} 100p 100p 1 2)
Vc3 ctl c3 pulse(0 {cstep} {tsw0+(3*nper+nset)/fref} 100p 100p 1 2)
.options method=trap klu
.save v(vp) v(vn) v(ref) v(pul) v(sp) v(sn) v(ctl) i(vc0)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  let vh = v(sp) - v(sn)
  wrdata kss.wave v(vp) v(vn) v(ref) v(pul) vh v(ctl) i(vc0)
  quit
.endc
