* char/refnoise.sp: body of the reference-buffer noise deck of benches/blockruns.sh (not a deck by
* itself): the jitter of ref from refbuf's own noise and from its supply.
* refbuf from a 50 ohm source (marked noiseless: the buffer's own noise) into the ref net's load
* (40 fF of gates, 25 fF of wire), as benches/refbuf.sp.
* 1. .noise at the operating point, where the AC-coupled first stage biases itself at its switching
*    threshold: the noise on the first stage's output n1, integrated over its whole band (what
*    each edge samples), 1 kHz to 100 GHz and 1 kHz to 1 THz (the script checks that the last
*    decade adds little: the noise has rolled off). Over n1's slope at its crossing (from the
*    transient) it is the variance of each edge's time, which the model folds into 0 .. fref/2
*    (model/PARAMS.md). The input-referred density is written beside it for the record: it rises
*    again above 10 GHz, where the stage has no gain, so it is no figure to integrate. The later
*    stages see fast edges and are left out. ngspice devices are silent in a transient: an
*    estimate.
* 2. Two transients of three periods, at vdd and at vdd + dvdd: the delay from the input's rising
*    mid crossing to ref's rising vdd/2 crossing, for the delay's supply sensitivity; n1's slope
*    at its falling vdd/2 crossing from the first.
* Parameters from the script: dvdd. Writes ref_noise_tot.txt (ref_n1_v2_100g and ref_n1_v2, V2),
* ref_noise.txt (the spectrum to 1 THz: onoise at n1 and input-referred), ref_a.wave and
* ref_b.wave (in, ref, n1).
Vsup vdd 0 {vdd}
Vsrc src 0 dc {vdd/2} ac 1 sin({vdd/2} 0.4 {fref} 0 0 0)
Rsrc src in 50 noisy=0
*@inst Xrb refbuf out=ref
Cg ref 0 40f
Cw ref 0 25f
.csparam cs_vdd = {vdd}
.csparam cs_dv = {dvdd}
.csparam cs_tr = {1/fref}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  let vd = cs_vdd
  let vm = vd/2
  noise v(xrb.n1) vsrc dec 20 1e3 1e11
  let v2 = onoise_total^2
  echo "ref_n1_v2_100g $&v2" > ref_noise_tot.txt
  noise v(xrb.n1) vsrc dec 20 1e3 1e12
  let v2 = onoise_total^2
  echo "ref_n1_v2 $&v2" >> ref_noise_tot.txt
  setplot previous
  wrdata ref_noise.txt onoise_spectrum inoise_spectrum
  setplot const
  let tstop = 3.5*cs_tr
  let tmax = cs_tr/1600
  tran $&tmax $&tstop 0 $&tmax
  wrdata ref_a.wave v(in) v(ref) v(xrb.n1)
  let vb = vd + cs_dv
  alter vsup dc = vb
  tran $&tmax $&tstop 0 $&tmax
  wrdata ref_b.wave v(in) v(ref) v(xrb.n1)
  quit
.endc
