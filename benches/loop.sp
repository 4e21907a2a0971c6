* nossclk whole-loop deck body: the transistor loop around circuits/nossclk_analog.spice.
* benches/loop.sh writes the run deck: a title, the corner's header ($SIGNOFF_HEADER: models,
* temperature, vdd, vcc, fref), the blocks ($SIGNOFF_NETLIST), the analog top, the parameters of
* the pass (below), this body, then the pass's .control section (benches/loop.sh, pass_control:
* one uninterrupted run, then the waveform; the settling stop is read after the run, in
* nossclk_meas settle). It is not a deck by itself.
*
* Parameters set by benches/loop.sh for each pass:
*   ctl0    preset control voltage (V), put on the filter's two capacitors by .ic
*   bk0..bk3  preset bank code bits (0 or 1)
*   reftd   delay of the reference sine (s), which starts at its mean, rising: it moves the
*           reference edges against the oscillator. refbuf's input is AC-coupled, so the sine
*           carries no step in its mean; the self-biased first stage sits at its midpoint at the
*           operating point, which .nodeset helps to (as in the vco bench)
*   ten     time at which ss_en rises (s); enon 1 for a closed-loop pass, 0 for a probe (ss_en low)
*   tfl     fll_en rises (after the operating point, at which the PFD must be held in reset: with
*           it enabled, its flip-flops' undefined DC states made the operating point fail)
*   tfloff  fll_en falls (the logic's helper shut-off in lock)
*   tdivoff div_en falls (at least 2 cycles of the logic's clock after fll_en)
*   tstop   end of the pass (s)
*   trim    pulse-width code (0..15)
*
* Sources: the reference is a sine of 0.8 V peak-to-peak around vdd/2 from 50 ohm (the interface
* of refbuf). The logic's outputs are bench sources behind 1 kohm with 100 ps edges (the logic is
* not in this deck: the run is the end of acquisition, with the codes it would have set, then the
* logic's helper shut-off in lock).
* The supplies are ideal; their currents give the power. The top feeds each block group through
* 1 uohm sense resistors of its own (circuits/nossclk_analog.spice): their currents, saved below as
* @r.xtop.rpcc_FEED[i] and @r.xtop.rpdd_FEED[i], give the power of each group
* (benches/loop_power.sh, whose --columns lists them).

Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vref refsrc 0 sin({vdd/2} 0.4 {fref} {reftd} 0 0)
Rref refsrc ref_in 50
* logic outputs: bank code, trim code, enables
.param tb0={bk0*vdd} tb1={bk1*vdd} tb2={bk2*vdd} tb3={bk3*vdd}
.param tt0={(trim-2*floor(trim/2))*vdd} tt1={(floor(trim/2)-2*floor(trim/4))*vdd}
.param tt2={(floor(trim/4)-2*floor(trim/8))*vdd} tt3={floor(trim/8)*vdd}
Vb0 b0s 0 {tb0}
Vb1 b1s 0 {tb1}
Vb2 b2s 0 {tb2}
Vb3 b3s 0 {tb3}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Vt0 t0s 0 {tt0}
Vt1 t1s 0 {tt1}
Vt2 t2s 0 {tt2}
Vt3 t3s 0 {tt3}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {enon*vdd})
Rss ens ss_en 1k
Vfl fls 0 pwl(0 0 {tfl} 0 {tfl+100p} {vdd} {tfloff} {vdd} {tfloff+100p} 0)
Rfl fls fll_en 1k
Vdiv divs 0 pwl(0 {vdd} {tdivoff} {vdd} {tdivoff+100p} 0)
Rdiv divs div_en 1k
Vhold holds 0 0
Rhold holds hold 1k
* the serializer's clock input: 50 fF a side
Cop outp 0 50f
Con outn 0 50f
* the logic's clock inputs: a flip-flop's clock pin, 10 fF each (the wires are div4_tspc's own)
Cclk clk 0 10f
Cfb fb_clk 0 10f
Cwin ss_win 0 5f

Xtop ref_in outp outn clk fb_clk ss_win b0 b1 b2 b3 t0 t1 t2 t3 ss_en fll_en div_en hold vcc vdd 0 nossclk_analog

* preset control voltage on both filter capacitors; a small imbalance starts the oscillator
.ic v(xtop.ctl)={ctl0} v(xtop.xlpf.n1)={ctl0} v(xtop.tp)={vcc-0.01} v(xtop.tn)={vcc+0.01}
* refbuf's self-biased first stage
.nodeset v(xtop.xrefbuf.g1)={vdd/2} v(xtop.xrefbuf.n1)={vdd/2}

* transient only: the KLU solver (1.4 times faster here, the same waveform); gmin 1e-11 (ten
* times the default): the whole top's operating point failed with the default (a PSP noise node of
* an off switch of fll_cp singular), converged with it (docs/notes/loop-operating-point.md)
.options method=trap klu gmin=1e-11
.csparam vdd={vdd}
.save v(xtop.ref) v(xtop.tp) v(xtop.tn) v(xtop.up) v(xtop.dn) v(fb_clk) v(xtop.ctl) v(ss_win) i(vvcc) i(vvdd) v(outp) v(outn)
* the block groups' supply feeds (benches/loop_power.sh --columns)
.save @r.xtop.rpcc_bias[i] @r.xtop.rpdd_bias[i] @r.xtop.rpdd_refbuf[i] @r.xtop.rpcc_sspd[i] @r.xtop.rpdd_sspd[i] @r.xtop.rpdd_pulser[i] @r.xtop.rpdd_lock[i] @r.xtop.rpdd_lpf[i] @r.xtop.rpcc_vco[i]
.save @r.xtop.rpcc_d1[i] @r.xtop.rpdd_d1[i] @r.xtop.rpcc_d23[i] @r.xtop.rpdd_d4[i] @r.xtop.rpdd_dref[i] @r.xtop.rpdd_pfd[i] @r.xtop.rpdd_fcp[i] @r.xtop.rpcc_ob[i]
.tran 1p {tstop} 0 2p
