* char/lockwin.sp: body of the lock-window deck of benches/blockruns.sh (not a deck by itself): the
* lock comparator's window in volts of held difference, at the held common mode the kss run found.
* lockcmp, clocked by refbuf (from the 50 ohm sine on ref_in); win into a logic input (10 fF).
* sp, sn: the held common mode vcm plus or minus half the differential d(k), behind 2 kohm with
* 40 fF a side (the sampler's hold node), as in benches/lockcmp.sp. d(k) steps once a cycle, at 3/4
* of the period after each sampling edge (while the sampler would track): cycle 1 at 0 (not read),
* then, at the edges k = 2 .. n + 1, dlo + (k - 2) dstep, and at the next n edges the same negated.
* Parameters from the script: vcm, dlo, dstep, n, tc0 (3/4 of a period after the first edge),
* tstep, tstop.
Vvdd vdd 0 {vdd}
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0 0 0)
Rref refsrc ref_in 50
*@inst Xrefbuf refbuf in=ref_in out=ref
Cref ref 0 60f
.func kk(t) {(t < tc0) ? 0 : floor((t - tc0)*fref) + 1}
.func dd(k) {(k < 1) ? 0 : ((k <= n) ? (dlo + (k - 1)*dstep) : -(dlo + (k - 1 - n)*dstep))}
Bdp dps 0 v = {vcm} + 0.5*dd(kk(time))
Bdn dns 0 v = {vcm} - 0.5*dd(kk(time))
Rdp dps sp 2k
Rdn dns sn 2k
Csp sp 0 40f
Csn sn 0 40f
*@inst Xlock lockcmp clk=ref
Cwin win 0 10f
.options method=trap klu
.save v(ref) v(sp) v(sn) v(win)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  let vd = v(sp) - v(sn)
  wrdata lockwin.wave v(ref) vd v(win)
  quit
.endc
