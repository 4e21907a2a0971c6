* char/noise.sp: body of the block-noise deck of benches/blockruns.sh (not a deck by itself). Four
* small circuits, apart from each other, for .noise (the default solver: KLU breaks .noise);
* ngspice's devices are silent in a transient, so these are small-signal estimates at a bias point.
* 1 pump on: the pump (cell pump of sspd_cp) with pul high, sp and sn at the held common mode vcm,
*   out held at 0.6 V, ib from its own copy of the bias block; the output current noise (H1 reads
*   the current in V1o). A netlist with no subcircuit pump (the drawn cell's extraction, which is
*   flat) takes the '*@cell' line in its place (benches/blockruns.sh): the pump in its cell, the
*   sampler holding (clk high, its switches off) with its tank inputs at vcc and its ib_sf from the
*   bias block, sp and sn forced as above, so that the sampler's noise ends in V1p and V1n.
* 2 sampler tracking: sspd_cp with clk low (switches on), the pump off (pul low), tank inputs at
*   vcc, sp and sn loaded by the lock comparator's 5 fF; the differential noise on sp - sn, whose
*   integral over the whole band is what a hold freezes (kT/C of the hold node and the followers).
* 3 bias into the vco: the bias block's ib_vco into the vco's ib pin (the vco at its operating
*   point, code 8, ctl 0.6 V); H3 reads the current in V3s.
* The reference buffer's noise has its own deck (char/refnoise.sp).
* Parameters from the script: vcm.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vdiv div_en 0 {vdd}
* ---- 1: pump on
*@inst X1b bias en=vdd ib_vco=n1v ib_sf=n1s ib_cp=ib1 ib_d1=n1d1 ib_d2=n1d2 ib_d3=n1d3 ib_ob=n1o ib_fll=n1f vmid=n1m
*@inst X1p pump sp=sp1 sn=sn1 pul=vdd pulb=0 out=out1 ib=ib1
*@cell X1p sspd_cp vp=vcc vn=vcc clk=vdd pul=vdd pulb=0 out=out1 sp=sp1 sn=sn1 ib_sf=n1s ib_cp=ib1
V1p sp1 0 dc {vcm} ac 1
V1n sn1 0 {vcm}
V1o out1 0 0.6
H1 h1 0 V1o 1
* ---- 2: sampler tracking
*@inst X2b bias en=vdd ib_vco=n2v ib_sf=ib2s ib_cp=ib2c ib_d1=n2d1 ib_d2=n2d2 ib_d3=n2d3 ib_ob=n2o ib_fll=n2f vmid=n2m
*@inst X2s sspd_cp vp=vcc vn=vcc clk=0 pul=0 pulb=vdd out=out2 sp=sp2 sn=sn2 ib_sf=ib2s ib_cp=ib2c
V2o out2 0 0.6
C2p sp2 0 5f
C2n sn2 0 5f
* ---- 3: bias into the vco
*@inst X3b bias en=vdd ib_vco=ib3b ib_sf=n3s ib_cp=n3c ib_d1=n3d1 ib_d2=n3d2 ib_d3=n3d3 ib_ob=n3o ib_fll=n3f vmid=n3m
V3s ib3b ib3v 0
*@inst X3v vco ctl=ctl3 b0=0 b1=0 b2=0 b3=vdd tp=tp3 tn=tp3x ib=ib3v
*@inst X3c coil a=tp3 b=tp3x ct=vcc
V3c ctl3 0 0.6
H3 h3 0 V3s 1
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  noise v(h1) V1p dec 10 1e3 1e10
  setplot previous
  wrdata noise_pump.txt onoise_spectrum
  noise v(sp2, sn2) V1p dec 20 1e3 1e12
  let v2 = onoise_total^2
  echo "sampler_v2 $&v2" > noise_tot.txt
  noise v(h3) V1p dec 10 1e3 1e9
  setplot previous
  wrdata noise_bias.txt onoise_spectrum
  quit
.endc
