* char/pfd.sp: body of the dead-zone deck of benches/blockruns.sh (not a deck by itself): the helper
* PFD and pump's dead zone, lag and lead, in one transient.
* Blocks: refbuf (from the 50 ohm sine on ref_in) clocks two copies of pfd_dz, each driving its own
* fll_cp into a ctl held at 0.6 V, ib from the bias block (ib_fll; the second copy takes ib_cp, the
* same vdd-side mirror). en (fll_en) rises at 0.5 ns, after the operating point, as in the loop deck.
* A three-state PFD pairs each edge with the next edge of the other input, from whichever edge
* it saw first after both flip-flops were clear (en does not clear them): a lead needs an fb edge
* first.
* fb of each copy: a finite-edge source (50 ps edges, 50 % duty) behind 100 ohm, standing for the
* divide-by-4 (as in benches/pfd_dz.sp). Copy A's first fb edge (at tfa) lags the first sampling
* edge by lag0, and lags by dstep more each cycle (its period is Tref + dstep). Copy B's train
* starts at tfb, leading the second sampling edge by lead0 and by dstep more each cycle; one extra
* 200 ps pulse at tfx, between the first sampling edge and tfb, closes the window the first ref
* edge opened, so that the train's first edge finds the PFD clear and each fb edge pairs with the
* ref edge after it. The script reads each pump's charge per reference cycle (i(vca), i(vcb)) and
* finds the first cycle with a pulse of charge (up in A, dn in B) and the offsets of that cycle
* and the one before.
* Parameters from the script: tfa, tfx, tfb, dstep, tstep, tstop.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdiv div_en 0 {vdd}
*@inst Xbias bias en=vdd
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0 0 0)
Rref refsrc ref_in 50
*@inst Xrefbuf refbuf in=ref_in out=ref
Cref ref 0 50f
Ven ens 0 pwl(0 0 0.5n 0 0.6n {vdd})
Ren ens fll_en 1k
Vfa fas 0 pulse(0 {vdd} {tfa-25p} 50p 50p {0.5/fref+dstep/2-50p} {1/fref+dstep})
Rfa fas fba 100
Vfx fbs fbx pulse(0 {vdd} {tfx-25p} 50p 50p 150p 1)
Vfb fbx 0 pulse(0 {vdd} {tfb-25p} 50p 50p {0.5/fref-dstep/2-50p} {1/fref-dstep})
Rfb fbs fbb 100
*@inst Xpfda pfd_dz fb=fba en=fll_en up=upa dn=dna
*@inst Xpfdb pfd_dz fb=fbb en=fll_en up=upb dn=dnb
*@inst Xcpa fll_cp up=upa dn=dna en=fll_en out=ctla ib=ib_fll
*@inst Xcpb fll_cp up=upb dn=dnb en=fll_en out=ctlb ib=ib_cp
Vca ctla 0 0.6
Vcb ctlb 0 0.6
.options method=trap klu
.save v(ref) v(fba) v(fbb) v(upa) v(dna) v(upb) v(dnb) i(vca) i(vcb)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  wrdata pfd.wave v(ref) v(fba) v(fbb) v(upa) v(dna) v(upb) v(dnb) i(vca) i(vcb)
  quit
.endc
