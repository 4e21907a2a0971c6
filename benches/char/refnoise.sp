* char/refnoise.sp: body of the reference-buffer noise deck of benches/blockruns.sh (not a deck by
* itself): the jitter of ref from refbuf's own noise and from its supply.
* refbuf from a 50 ohm source (marked noiseless: the buffer's own noise) into the ref net's load
* (40 fF of gates, 25 fF of wire), as benches/refbuf.sp.
* 1. .noise at the operating point, where the AC-coupled first stage biases itself at its switching
*    threshold (its crossing bias): the first stage's output noise referred to the input gives the
*    input noise density; over the input's slope at its mid crossing (from the transient) it is a
*    jitter density. The later stages see fast edges and are left out. ngspice devices are silent
*    in a transient: an estimate.
* 2. Two transients of three periods, at vdd and at vdd + dvdd: the delay from the input's rising
*    mid crossing to ref's rising vdd/2 crossing, for the delay's supply sensitivity.
* Parameters from the script: dvdd. Writes ref_noise.txt (input-referred spectrum), ref_a.wave and
* ref_b.wave.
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
  noise v(xrb.n1) vsrc dec 20 1e4 1e8
  setplot previous
  wrdata ref_noise.txt inoise_spectrum
  setplot const
  let tstop = 3.5*cs_tr
  let tmax = cs_tr/1600
  tran $&tmax $&tstop 0 $&tmax
  wrdata ref_a.wave v(in) v(ref)
  let vb = vd + cs_dv
  alter vsup dc = vb
  tran $&tmax $&tstop 0 $&tmax
  wrdata ref_b.wave v(in) v(ref)
  quit
.endc
