* char/pfd.sp: body of the dead-zone deck of benches/blockruns.sh (not a deck by itself): the helper
* PFD and pump's dead zone, lag and lead, in one transient.
* Blocks: refbuf (from the 50 ohm sine on ref_in) clocks two copies of pfd_dz, each driving its own
* fll_cp into a ctl held at 0.6 V, ib from the bias block (ib_fll; the second copy takes ib_cp, the
* same vdd-side mirror). en (fll_en) rises at 0.5 ns, after the operating point, as in the loop deck.
* A three-state PFD pairs each edge with the next edge of the other input, from whichever edge
* it saw first after both flip-flops were clear. en does not clear them (it holds up and dn low),
* and the operating point leaves them in a state of the corner's (upr set at typ, dnr set with
* fast NMOS and slow PMOS); two edges of one input with none of the other between leave the PFD
* in that input's window whatever its state.
* fb of each copy: a finite-edge source (50 ps edges, 50 % duty) behind 100 ohm, standing for the
* divide-by-4 (as in benches/pfd_dz.sp). Every fb edge is placed from tr0, the first rising ref
* edge after tmin (once en is high), measured in this run: the control block (written by the
* script) runs a first transient to tpre with every fb source idle (tfa, tfx, tfb at 1 s), measures
* tr0 there, sets tfa, tfx and tfb from it (alterparam, reset), runs the sweep's transient from the
* start and writes tr0 to placed.txt. Up to tr0 the two transients are the same circuit with the
* same sources (no fb edge comes before tr0 + 0.4 ns), so tr0 is also the first rising ref edge
* after tmin of the sweep's waveform, which the script reads and checks against the fb edges.
* Copy A (lag): its train starts at tfa = tr0 + Tref + lag0, after two ref edges (tr0 and the
* next), so that its first fb edge closes the ref-first window they left; each later fb edge lags
* its ref edge by dstep more (the train's period is Tref + dstep) and meets the ref edge before it.
* Copy B (lead): one extra 200 ps pulse at tfx = tr0 + 0.4 ns and its train's first edge at
* tfb = tr0 + Tref - lead0 leave it in the fb-first window, which the next ref edge closes; each
* later fb edge leads the next ref edge by dstep more (period Tref - dstep) and meets the ref edge
* after it. The script checks that pairing in the PFD's raw flip-flops (upr, dnr of each copy,
* saved below) before it reads any dead zone, then reads each pump's charge per reference cycle
* (i(vca), i(vcb)) and finds the first cycle with a pulse of charge (up in A, dn in B) and the
* offsets of that cycle and the one before.
* Parameters from the script: tfa, tfx, tfb (1 s, idle: the control block sets them), dstep; the
* control block holds the step, tmin, tpre, lag0, dx, lead0 and the sweep's length.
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
+ v(xpfda.upr) v(xpfda.dnr) v(xpfdb.upr) v(xpfdb.dnr)
