* char/divstart.sp: body of the divider start-up deck of benches/blockruns.sh (not a deck by
* itself): the time from div_en rising to the first valid fb_clk edge, in two parts that the
* script adds. div_en reaches the bias block (it cuts the CML dividers' currents while low; they
* turn on within tens of ns) and each divider's en pin. A tank signal needs 2 ps steps, so one run
* over the bias's slow turn-on would cost too much: part 1 (char/divbias.sp) times the bias's
* turn-on; here (part 2) the bias's div_en is high from the start (the currents on) and the
* dividers' en rises at ten, with the tank stand-in running: the time to the first valid fb_clk
* edge (the first divider's own bias nodes take several ns after its en: a 9 ns run saw none).
* Blocks, wired as circuits/nossclk_analog.spice wires them: bias (en high), the three div2_cml
* and the div4_tspc of the helper chain, fb_clk into the helper PFD's fb (3 fF) and the logic's
* input and wire (10 fF). Tank stand-in (as in char/kss.sp): antiphase sines at 32 fref around
* vcc, amplitude amp, each behind 10 ohm (behind 150 ohm the divider's input took three quarters
* of the swing and the first divider did not toggle). div_en: a logic output (source behind 1 kohm, 100 ps
* edge).
* Parameters from the script: amp, ten, tstep, tstop. The script also writes the control section
* (benches/blockruns.sh, divstart_deck): the run pauses after counts of time points (about every
* half reference period), and ends at the first pause at which the last three rising fb_clk edges
* are a reference period apart; it writes divstart.wave (time, v(div_en), v(fb_clk)).
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
*@inst Xbias bias en=vdd div_en=bdiv
Vde des 0 pwl(0 0 {ten-50p} 0 {ten+50p} {vdd})
Rde des div_en 1k
Vbd bdiv 0 {vdd}
Btp tps 0 v = {vcc} + 0.5*{amp}*sin(2*pi*32*{fref}*time)
Btn tns 0 v = {vcc} - 0.5*{amp}*sin(2*pi*32*{fref}*time)
Rtp tps tp 10
Rtn tns tn 10
*@inst Xd1 div2_cml ip=tp in=tn op=d1p on=d1n en=div_en ib=ib_d1
*@inst Xd2 div2_cml ip=d1p in=d1n op=d2p on=d2n en=div_en ib=ib_d2
*@inst Xd3 div2_cml ip=d2p in=d2n op=d3p on=d3n en=div_en ib=ib_d3
*@inst Xd4 div4_tspc ip=d3p in=d3n out=fb_clk en=div_en
Cfb fb_clk 0 13f
.options method=trap klu
.save v(div_en) v(fb_clk)
.tran {tstep} {tstop} 0 {tstep}
