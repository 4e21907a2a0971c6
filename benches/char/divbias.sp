* char/divbias.sp: body of the first part of the divider start-up (benches/blockruns.sh; not a
* deck by itself): how long the bias block takes to turn the CML dividers' currents on after
* div_en rises (they hang on a node of their own, charged by a small current). The three outputs
* ib_d1..ib_d3 each feed a diode of the divider's own reference size (sg13_lv_nmos 2u/0.26u, XMref
* of circuits/div2_cml.spice): with the dividers themselves, a latch's start made ngspice stop
* ("timestep too small"); the second part (char/divstart.sp) runs the dividers with their currents
* on. div_en: a logic output (source behind 1 kohm, 100 ps edge) rising at ten. The script reads
* when each output's current (V1d..V3d) last crosses 95 % of its end value after ten (an output
* that div_en does not switch is there from the start), and takes the latest.
* Parameters from the script: ten, tstep, tstop.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
*@inst Xbias bias en=vdd
Vde des 0 pwl(0 0 {ten-50p} 0 {ten+50p} {vdd})
Rde des div_en 1k
V1d ib_d1 ibd1 0
V2d ib_d2 ibd2 0
V3d ib_d3 ibd3 0
XMd1 ibd1 ibd1 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XMd2 ibd2 ibd2 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XMd3 ibd3 ibd3 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1
.options method=trap klu
.save v(div_en) i(v1d) i(v2d) i(v3d)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  wrdata divstart.wave v(div_en) i(v1d) i(v2d) i(v3d)
  quit
.endc
