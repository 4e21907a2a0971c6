* char/pfd.sp: body of the dead-zone deck of benches/blockruns.sh (not a deck by itself): the helper
* PFD and pump's dead zone, lag and lead, in one transient.
* Blocks: refbuf (from the 50 ohm sine on ref_in) clocks two copies of pfd_dz, each driving its own
* fll_cp into a ctl held at 0.6 V, ib from the bias block (ib_fll; the second copy takes ib_cp, the
* same vdd-side mirror). en (fll_en) rises at 0.5 ns, after the operating point, as in the loop deck.
* fb of each copy: a finite-edge source (50 ps edges, 50 % duty) behind 100 ohm, standing for the
* divide-by-4 (as in benches/pfd_dz.sp). Copy A's fb lags ref by lag0 at the first sampling edge
* and by dstep more each cycle (its period is Tref + dstep); copy B's fb leads the next edge of
* ref by lag0 and by dstep more each cycle. The script finds the first cycle with a pulse (up in A,
* dn in B) and the offsets of that cycle and the one before.
* Parameters from the script: tfa (copy A's first fb edge), tfb (copy B's), dstep, tstep, tstop.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdiv div_en 0 {vdd}
*@inst Xbias bias en=vdd
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0 0 90)
Rref refsrc ref_in 50
*@inst Xrefbuf refbuf in=ref_in out=ref
Cref ref 0 50f
Ven ens 0 pwl(0 0 0.5n 0 0.6n {vdd})
Ren ens fll_en 1k
Vfa fas 0 pulse(0 {vdd} {tfa-25p} 50p 50p {0.5/fref+dstep/2-50p} {1/fref+dstep})
Rfa fas fba 100
Vfb fbs 0 pulse(0 {vdd} {tfb-25p} 50p 50p {0.5/fref-dstep/2-50p} {1/fref-dstep})
Rfb fbs fbb 100
*@inst Xpfda pfd_dz fb=fba en=fll_en up=upa dn=dna
*@inst Xpfdb pfd_dz fb=fbb en=fll_en up=upb dn=dnb
Cwua upa 0 10f
Cwda dna 0 10f
Cwub upb 0 10f
Cwdb dnb 0 10f
*@inst Xcpa fll_cp up=upa dn=dna en=fll_en out=ctla ib=ib_fll
*@inst Xcpb fll_cp up=upb dn=dnb en=fll_en out=ctlb ib=ib_cp
Vca ctla 0 0.6
Vcb ctlb 0 0.6
.options method=trap
.save v(ref) v(fba) v(fbb) v(upa) v(dna) v(upb) v(dnb)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  wrdata pfd.wave v(ref) v(fba) v(fbb) v(upa) v(dna) v(upb) v(dnb)
  quit
.endc
