* char/tune_check.sp: body of the ramp check (benches/blockruns.sh with CHAR_CHECK=1; run once, its
* result is written in model/PARAMS.md). One band (code 8) in the same load as the tune deck, with
* ctl held at two static values, each long enough for the oscillator's slow settling (tens of ns)
* to die out: ctl = c1 from 0 to tsw, then c2 to tstop. The script reads the mean frequency over
* whole reference periods at the end of each part and compares it with the tune run's ramp.
*@include char/load_top.sp
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0 0 0)
Rref refsrc ref_in 50
*@inst Xrefbuf refbuf in=ref_in out=ref
Cref ref 0 50f
Vctl ctl 0 pulse({c1} {c2} {tsw} 200p 200p 1 2)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
.ic v(tp)={vcc-0.01} v(tn)={vcc+0.01}
.options method=trap klu
.save v(tp) v(tn) v(ctl) v(ref)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  wrdata check.wave v(tp) v(tn) v(ctl) v(ref)
  quit
.endc
