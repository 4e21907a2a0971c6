* creep deck body: the analog top with the loop open (hold high: the filter ties ctl to mid-supply,
* as in the bank search), ss_en low, div_en high until tdoff and low after it, the bias block
* feeding every block; fll_en low (fllon = 0), or rising at 0.5 ns as in benches/loop.sp
* (fllon = 1: the helper pump takes its ib, with its PFD in its dead zone or not; hold holds ctl).
* benches/dev/creep.sh writes the run deck: title, the corner's header, the blocks, the analog top,
* .param bk0..bk3 tdoff tstop fllon, then this body.
* Sources: the reference is a sine of 0.8 V peak-to-peak around vdd/2 from 50 ohm that starts at
* 2 ns from its mean (the AC-coupled reference buffer's self-bias, about 0.5 us, then starts where
* it stays; started from the sine's peak it drifted for about 1 us and moved the oscillator by
* some 0.8 MHz at slow); the logic's outputs are bench sources behind 1 kohm.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 2n 0 0)
Rref refsrc ref_in 50
Vb0 b0s 0 {bk0*vdd}
Vb1 b1s 0 {bk1*vdd}
Vb2 b2s 0 {bk2*vdd}
Vb3 b3s 0 {bk3*vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
* trim code 8, as in the loop bench (the pulser is idle with ss_en low)
Vt3 t3s 0 {vdd}
Rt3 t3s t3 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rss ss_en 0 1k
Vfl fls 0 pwl(0 0 0.5n 0 0.6n {fllon*vdd})
Rfl fls fll_en 1k
Vdiv divs 0 pwl(0 {vdd} {tdoff} {vdd} {tdoff+100p} 0)
Rdiv divs div_en 1k
* hold rises at 0.5 ns, just after the operating point (with hold high at the operating point it
* did not converge); ctl (and the filter's C1 node) start at ctl0: the divider's tap, where the hold
* then keeps it (benches/dev/creep.sh), or vdd/2 with its argument 'mid'
Vhold holds 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rhold holds hold 1k
Cop outp 0 50f
Con outn 0 50f
Cclk clk 0 10f
Cfb fb_clk 0 10f
Cwin ss_win 0 5f
Xtop ref_in outp outn clk fb_clk ss_win b0 b1 b2 b3 t0 t1 t2 t3 ss_en fll_en div_en hold vcc vdd 0 nossclk_analog
.nodeset v(xtop.xrefbuf.g1)={vdd/2} v(xtop.xrefbuf.n1)={vdd/2}
.ic v(xtop.ctl)={ctl0} v(xtop.xlpf.n1)={ctl0} v(xtop.tp)={vcc-0.01} v(xtop.tn)={vcc+0.01}
.options method=trap
.tran 1p {tstop} 0 2p
.control
  set noaskquit
  set wr_singlescale
  set wr_vecnames
  run
  wrdata creep_wave.txt v(xtop.tp) v(xtop.tn) v(xtop.ref) v(xtop.ib_vco) v(xtop.ib_sf) v(xtop.ib_d1) v(xtop.ib_d2) v(xtop.ib_d3) v(xtop.ib_ob) v(xtop.ib_cp) v(xtop.ib_fll) v(xtop.xbias.vbp) v(xtop.ctl) i(vvcc) i(vvdd)
  quit
.endc
