* char/divstart.sp: body of the divider start-up deck of benches/blockruns.sh (not a deck by
* itself): the time from div_en rising to the first valid fb_clk edge.
* Blocks, wired as circuits/nossclk_analog.spice wires them: bias (en high, div_en from the deck:
* it cuts the CML dividers' currents while low), the three div2_cml and the div4_tspc of the helper
* chain, fb_clk into the helper PFD's fb (3 fF) and the logic's input and wire (10 fF).
* Tank stand-in (as in char/kss.sp): antiphase sines at 32 fref around vcc, amplitude amp, each
* behind 150 ohm. div_en: a logic output (source behind 1 kohm, 100 ps edge) rising at ten.
* Parameters from the script: amp, ten, tstep, tstop.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
*@inst Xbias bias en=vdd
Vde des 0 pwl(0 0 {ten-50p} 0 {ten+50p} {vdd})
Rde des div_en 1k
Btp tps 0 v = {vcc} + 0.5*{amp}*sin(2*pi*32*{fref}*time)
Btn tns 0 v = {vcc} - 0.5*{amp}*sin(2*pi*32*{fref}*time)
Rtp tps tp 150
Rtn tns tn 150
*@inst Xd1 div2_cml ip=tp in=tn op=d1p on=d1n en=div_en ib=ib_d1
*@inst Xd2 div2_cml ip=d1p in=d1n op=d2p on=d2n en=div_en ib=ib_d2
*@inst Xd3 div2_cml ip=d2p in=d2n op=d3p on=d3n en=div_en ib=ib_d3
*@inst Xd4 div4_tspc ip=d3p in=d3n out=fb_clk en=div_en
Cfb fb_clk 0 13f
.options method=trap
.save v(div_en) v(fb_clk)
.tran {tstep} {tstop} 0 {tstep}
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  wrdata divstart.wave v(div_en) v(fb_clk)
  quit
.endc
