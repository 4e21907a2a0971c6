sspd bench: static phase error, detector gain and pump error current of the sampler and pump
* DUT: the cell sspd_cp (sampler and pump), with the blocks around it as in the analog top
*   (circuits/nossclk_analog.spice): ib_sf and ib_cp from the real bias block; clk from the real
*   reference buffer, fed by a 0.8 V peak-to-peak sine around vdd/2 from 50 ohm; pul/pulb from the
*   real pulser on that clk at code 8 (untrimmed, enabled); sp/sn into the real lock comparator.
*   The ref net's other gates (helper PFD, the logic's divide-by-4) are 15 fF.
* Tank stand-in: two antiphase sinusoids on vcc, each behind 150 ohm, at the corner's differential
*   peak amplitude avco (typ 0.82, slow 0.60, fast 1.15 V: the oscillator's amplitude in the bands
*   of benches/loop_presets.txt, circuits/vco.spice). out (the filter node ctl) is held by a source
*   whose current is integrated per reference cycle; the cell's supplies are its own.
* Passes (one ngspice run):
*   1. 1.25 reference periods after the sine starts: where the buffer's second rising edge falls
*      (vdd/2 at clk); the edges then repeat every Tref, edge k at t_e1 + (k - 1) Tref. Same step
*      as pass 2: an 8 ps step put the edge 0.9 ps late, which moved the whole slide.
*   2. The run: the tank runs at 32 fref plus an offset until t1, so that 32 oscillator periods are
*      Tref - slide, and at 32 fref after it. After nwarm cycles at the start, the rising crossing
*      of v(vp) - v(vn) falls pe0 (plus the source's lag) after the sampling instant and moves
*      slide earlier each cycle over ncyc cycles, out at 0.6 V (about +10.5 to -7.5 ps). With
*      tail = 0 (the default, CI's) the run ends there, 0.3 ns after the edge that closes the last
*      slide cycle. With tail = 1 (signoff sim ... --at tail=1), at t1
*      (half a cycle after the one after the last of them) the phase stops and out steps to 0.2 V:
*      one cycle to settle, one measured. Then out ramps to 1.0 V over 1.2 cycles (slowly, so that
*      the pump's dummy-node followers hand over as they do when ctl moves): one cycle to settle
*      after it, one measured. The step and the ramp fall in cycles that are not measured; neither
*      measured cycle has settled (its charge still moves 2 to 3.5 fC a cycle at typ). The tail
*      does not reach back into the slide, so the row's figure is the same with or without it.
*      The counts keep the run short (CI runs 30 samples); the slide holds the schematic's nominal
*      zero at each corner with a few ps to spare, not every mismatch sample's nor the extraction's
*      at fast.
*   3. Only when the slide's charge does not change sign (no zero in it): the same run once more,
*      the slide moved so that the zero that the first slide points to falls at its middle (see
*      the control section), by at most one slide's span; its cycles replace the first slide's.
*      A run whose first slide holds its zero is what it was before pass 3 existed; the others
*      cost one run more (the extracted cell at fast: 695 s of CPU time against about 350 s,
*      docs/notes/sspd-slide-placed.md).
* Cost: every time point is at the 2 ps maximum step (the truncation estimate never asks for less),
*   about 5.5 ms a point; a 4 ps step moved the typ zero by +0.13 ps, so the step stays. The run
*   is as long as the phase error needs: 1.5 to 2.3 core-minutes a sample with tail = 0, against
*   3.2 to 3.7 before the tail was made optional (docs/notes/sspd-bench-cost.md).
* Per measured cycle k (reference instant = rising vdd/2 crossing of clk): phase error = the rising
*   zero crossing of v(vp) - v(vn) nearest the instant (searched from half an oscillator period
*   before it) minus the instant; charge = integral of the pump's current into out from the instant
*   to the next; held sp - sn and common mode at mid-pulse; pulse width (pul at vdd/2).
* Writes in the run folder: sspd_cycles.txt (pass 2: pe_ps q_c vh_v vcm_v tau_s, one line a cycle),
*   sspd_out.txt (tail = 1 only: the cycles at 0.2 V and 1.0 V: out_v pe_ps q_c tau_s),
*   sspd_mode.txt (tail 0 or 1, for the post script; slides 1 or 2 and shift_ps, the second
*   slide's move), sspd_power.txt (the cell's mean power over
*   the slide, both supplies and the two bias inputs). benches/sspd_post.sh turns them into the
*   figures (phase_err_ps from nossclk_meas zero). The deck prints no figure of its own.
* The tank's rising crossing is the one the loop locks on (circuits/pump.spice for the sign).
* .options minbreak: see docs/notes/sspd-pulse-breakpoint.md.
.param avco = {vcc > 1.55 ? 1.15 : (vcc < 1.45 ? 0.60 : 0.82)}
.param slide = 2p
.param ncyc = 10
.param nwarm = 3
.param pe0 = 7p
* 1: run the cycles at out = 0.2 V and 1.0 V after the slide (i_err_lo_ua, i_err_hi_ua)
.param tail = 0
.param fvco = {32*fref}
.param dfs = {slide*32*fref*fref/(1 - slide*fref)}
.param tstop = {1.3n + (nwarm + ncyc + 7*tail)/fref}
.csparam cs_fref = {fref}
.csparam cs_fvco = {fvco}
.csparam cs_fslide = {fvco + dfs}
.csparam cs_vdd = {vdd}
.csparam cs_vcc = {vcc}
.csparam cs_avco = {avco}
.csparam cs_ncyc = {ncyc}
.csparam cs_nwarm = {nwarm}
.csparam cs_pe0 = {pe0}
.csparam cs_tstop = {tstop}
.csparam cs_tail = {tail}
.csparam slide_ps = {slide*1e12}

* supplies: the cell's own, and the other blocks'
Vcc_dut vcc 0 {vcc}
Vdd_dut vdd 0 {vdd}
Vccb vccb 0 {vcc}
Vddb vddb 0 {vdd}

* tank stand-in, 150 ohm a side: phase fvco*t + dfs*min(t, t1) + ph0, with ph0 (rad) and t1 (s)
* the levels of Vph and Vt1, which the control section sets
Vph phn 0 0
Vt1 t1n 0 1
Btp tps 0 V = {vcc} + {avco/2}*sin(2*pi*({fvco}*time + {dfs}*min(time, v(t1n))) + v(phn))
Btn tns 0 V = {vcc} - {avco/2}*sin(2*pi*({fvco}*time + {dfs}*min(time, v(t1n))) + v(phn))
Rtp tps vp 150
Rtn tns vn 150

* reference: sine from 50 ohm into the real reference buffer, starting at its mean (the buffer's
* input is AC-coupled); the ref net's other gates (helper PFD, the logic's divide-by-4) as 15 fF
* (its wiring is the buffer's own estimated load)
Vref refsrc 0 sin({vdd/2} 0.4 {fref} 0.5n 0 0)
Rref refsrc ref_in 50
Xrefbuf ref_in clk vddb 0 refbuf
Cref clk 0 15f

* the real pulser at code 8 (t3 high), enabled
Vt3 t3 0 {vdd}
Vpen pen 0 {vdd}
Xpul clk pen 0 0 0 t3 pul pulb vddb 0 pulser

* the real bias block; the outputs of other blocks end in 10 kohm (about a block's input diode);
* Vmsf and Vmcp read the bias currents into the cell
Xbias vddb vddb tb1 ibsf0 ibcp0 tb4 tb5 tb6 tb7 tb8 vmidb vccb vddb 0 bias
Rt1 tb1 0 10k
Rt4 tb4 0 10k
Rt5 tb5 0 10k
Rt6 tb6 0 10k
Rt7 tb7 0 10k
Rt8 tb8 0 10k
Vmsf ibsf0 ibsf 0
Vmcp ibcp0 ibcp 0

* the cell, and the real lock comparator on its held outputs
XDUT vp vn clk pul pulb out sp sn ibsf ibcp vcc vdd 0 sspd_cp
Xlock sp sn clk win vddb 0 lockcmp
Cwin win 0 5f
* filter node held at 0.6 V; i(vout) > 0 is charge into ctl
Vout out 0 PWL(0 0.6 1 0.6)

* The default sparse solver: with klu the operating point fails at fast samples 1 and 2 (the gmin
* steps find singular matrices) and moved the slow zero by 0.005 ps, for 7 % of the time
.options method=trap minbreak=1e-15
* only what the control section reads
.save v(clk) v(pul) v(vp) v(vn) v(sp) v(sn) i(vout) v(vcc) v(vdd) i(vcc_dut) i(vdd_dut) i(vmsf) i(vmcp)
.tran 2p {tstop} 0 2p

.control
set noaskquit
let hv = cs_vdd/2
let tref = 1/cs_fref
* ---- pass 1: the reference buffer's second rising edge (the first after half a period); edge k
* of the run is then te1 + (k - 1) Tref, and each is looked for from a quarter period before
let tpre = 0.5e-9 + 1.25*tref
let tskip = 0.5e-9 + 0.5*tref
tran 2p $&tpre 0 2p
let te2x = -1
meas tran te2x when v(clk)=$&hv rise=1 td=$&tskip
if te2x < 0
  echo "sspd: no reference edge in the first pass"
  quit 1
end
setplot const
let te1 = tran1.te2x - tref
* ---- pass 2: the crossing falls pe0r after edge nwarm+1 and slide earlier each cycle until t1.
* pe0r is pe0 in the first slide. A slide whose charge does not change sign between two of its
* cycles holds no zero (the post script would find none); it is run once more (pass 3, a whole
* new run from the operating point, the same slide rate, warm-up and counts), moved so that the
* zero estimated from the first slide falls at its middle: the zero of the line through its two
* cycles at the end nearer zero charge (the secant of its two ends where that line's slope has
* the other sign), moved by at most one slide's span (ncyc slide). The tables are those of the
* last slide run; sspd_mode.txt says how many ran and by how much the second was moved.
let pe0r = cs_pe0
let shift_ps = 0
let npass = 0
let again = 1
dowhile again > 0
setplot const
let npass = npass + 1
let again = 0
let tstar = te1 + cs_nwarm*tref + pe0r
let cyc = cs_fslide*tstar
let ph0 = -2*pi*(cyc - floor(cyc))
let klast = cs_nwarm + cs_ncyc
let t1 = te1 + (klast + 0.5)*tref
let ta = t1
let tb = ta + 20e-12
let tc = te1 + (klast + 3.4)*tref
let td = tc + 1.2*tref
alter vph dc = $&ph0
alter vt1 dc = $&t1
alter @vout[pwl] = [ 0 0.6 $&ta 0.6 $&tb 0.2 $&tc 0.2 $&td 1.0 ]
run
let tvco = 1/cs_fslide
let vd = v(vp) - v(vn)
let vs = v(sp) - v(sn)
let vc = (v(sp) + v(sn))/2
let pwr = -(v(vcc)*i(vcc_dut) + v(vdd)*i(vdd_dut)) - (v(vcc)*i(vmsf) + v(vdd)*i(vmcp))
echo "pe_ps q_c vh_v vcm_v tau_s" > sspd_cycles.txt
if cs_tail > 0
  echo "out_v pe_ps q_c tau_s" > sspd_out.txt
end
* the slide's cycles as they are written: count, sign changes, the two first and the two last
let nsl = 0
let nsc = 0
let pa = 0
let qa = 0
let pa2 = 0
let qa2 = 0
let pb = 0
let qb = 0
let pb1 = 0
let qb1 = 0
let k = 1
dowhile k < klast + 1 + 7*cs_tail
  let tra = -1
  let trb = -1
  let tx = -1
  let tpr = -1
  let tpf = -1
  let tka = te1 + (k - 1.25)*tref
  let tkb = tka + tref
  meas tran tra when v(clk)=$&hv rise=1 td=$&tka
  meas tran trb when v(clk)=$&hv rise=1 td=$&tkb
  meas tran tpr when v(pul)=$&hv rise=1 td=$&tra
  meas tran tpf when v(pul)=$&hv fall=1 td=$&tra
  let tlo = tra - tvco/2
  meas tran tx when vd=0 rise=1 td=$&tlo
  if (tra > 0) & (trb > tra) & (tx > 0) & (tpr > tra) & (tpf > tpr)
    let tmid = (tpr + tpf)/2
    meas tran qq integ i(vout) from=$&tra to=$&trb
    meas tran vhold find vs at=$&tmid
    meas tran vcom find vc at=$&tmid
    let w1 = (tx - tra)*1e12
    let w2 = qq
    let w3 = vhold
    let w4 = vcom
    let w5 = tpf - tpr
    if (k > cs_nwarm) & (k < klast + 1)
      echo "$&w1 $&w2 $&w3 $&w4 $&w5" >> sspd_cycles.txt
      let nsl = nsl + 1
      if nsl = 1
        let pa = w1
        let qa = w2
      end
      if nsl = 2
        let pa2 = w1
        let qa2 = w2
      end
      if nsl > 1
        if (w2 = 0) | ((qb < 0) & (w2 > 0)) | ((qb > 0) & (w2 < 0))
          let nsc = nsc + 1
        end
      end
      if nsl = 1
        if w2 = 0
          let nsc = nsc + 1
        end
      end
      let pb1 = pb
      let qb1 = qb
      let pb = w1
      let qb = w2
    end
    if (k > klast + 2) & (k < klast + 4)
      echo "0.2 $&w1 $&w2 $&w5" >> sspd_out.txt
    end
    if (k > klast + 6)
      echo "1.0 $&w1 $&w2 $&w5" >> sspd_out.txt
    end
  end
  let k = k + 1
end
let tka = te1 + (cs_nwarm - 0.25)*tref
let tkb = te1 + (klast - 0.25)*tref
let tpa = -1
let tpb = -1
meas tran tpa when v(clk)=$&hv rise=1 td=$&tka
meas tran tpb when v(clk)=$&hv rise=1 td=$&tkb
if (tpa > 0) & (tpb > tpa)
  meas tran pavg avg pwr from=$&tpa to=$&tpb
  echo "power_w $&pavg" > sspd_power.txt
end
* no zero in this slide: place the next one (first slide only, and only from 3 cycles or more)
let sh = 0
let agn = 0
if (nsc = 0) & (npass = 1) & (nsl > 2)
  let sec = (qb - qa)/(pb - pa)
  let pn = pb
  let qn = qb
  let sl = (qb - qb1)/(pb - pb1)
  if abs(qa) < abs(qb)
    let pn = pa
    let qn = qa
    let sl = (qa2 - qa)/(pa2 - pa)
  end
  if sl*sec <= 0
    let sl = sec
  end
  if sl*sec > 0
    let span = cs_ncyc*slide_ps
    let sh = pn - qn/sl - (pa + pb)/2
    if sh > span
      let sh = span
    end
    if sh < -span
      let sh = -span
    end
    let agn = 1
  end
end
let pe0n = const.pe0r + sh*1e-12
set pe0s = "$&pe0n"
set shs = "$&sh"
set agns = "$&agn"
setplot const
let pe0r = $pe0s
let shift_ps = shift_ps + $shs
let again = $agns
end
echo "tail $&cs_tail" > sspd_mode.txt
echo "slides $&npass" >> sspd_mode.txt
echo "shift_ps $&shift_ps" >> sspd_mode.txt
.endc
.end
