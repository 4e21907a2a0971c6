vco tuning bench: the bands that the rows read (or all, all = 1), amplitude, device voltages
* DUT: vco with its coil (ct on vcc). ib from the real bias block (circuits/bias.spice), as the analog
* top wires it, through a 0 V ammeter (vib). The tank is loaded by the real next stages as in the top:
* sspd_cp (its sampler CLOCKED at fref by the real refbuf from a 50 ohm sine; pump pulse off, its
* output on ctl), the first div2_cml (outputs into 20 fF a side, about the next divider's input) and
* outbuf (into the serializer's 50 fF a side). The loads, the bias block and refbuf run from their own
* supplies (vsupl, vdds), so that the oscillator's power is i(vsup) plus its measured ib (i(vib)).
* ctl: a stiff step (0.2 V, then 1.0 V; 100 ohm into 1.2 pF), each level held for one reference period.
*
* Runs (each transient from its own operating point after alterparam and reset):
*   band run    one code; a 60 fC kick into tp at 20 ps; ctl 0.2 V, then 1.0 V from ts1. Windows of
*               one reference period Tref each: W1 = [t1, t1 + Tref] with t1 = 1.25 Tref + 0.3 ns
*               (about 4.3 ns: the amplitude has settled), ctl 0.2 V; ts1 = t1 + Tref + 50 ps; W2 =
*               [ts1 + 0.3 ns, ts1 + 0.3 ns + Tref], ctl 1.0 V. Whole periods, because the sampler's
*               track/hold load moves the frequency within each period (half-period windows read
*               0.3 to 2.8 MHz off). A whole run stops 20 ps after W2; a W1 run is the same run
*               stopped 20 ps after W1 (the step comes after it). The frequency still moves at W1
*               (most at slow and fast), so W1 and the step cannot come earlier without moving the
*               figures; a run at ctl 1.0 V from the start read W2's band 0 2.0 MHz off at typ.
*   which bands (all = 0, CI's):
*               the rows need the lowest W1 (band_low), the highest W2 (band_high), and W1 and W2 of
*               every band that touches 9.8 to 10.2 GHz and of its neighbours by centre
*               (band_overlap). A first pass finds them: the small-signal resonance of the tank
*               (.ac, imag(1/Z) = 0 across tp, tn, at each band's operating point, ctl 0.2 and 1.0
*               V; 160 to 245 MHz under the measured frequency, smoothly over the bands). The band
*               with the highest estimate at 1.0 V runs whole first; the lowest at 0.2 V then runs
*               W1 only, or whole if its estimate corrected by the first run lies within emar0 of
*               touching 9.8 to 10.2 GHz. From then on each estimate is corrected by the windows run
*               (the offset measured - estimate, linear between the nearest windows run), and, until
*               nothing more is asked, a band runs whole if it may touch 9.8 to 10.2 GHz within the
*               margin emar (15 MHz), or if it is a neighbour by centre (within twice the margin of
*               the nearest) of a band run whole that touches; it runs W1 if its W1 may lie within
*               the margin under the lowest W1 run, whole if its W2 may lie over the highest W2 run.
*               A band with no single crossing in the first pass runs whole. The deck's own count of
*               each window's frequency (ngspice meas) serves this choice only; benches/vco_post.sh
*               checks it again on its own figures and fails where a band left out could matter. At
*               typ / slow / fast it ran 9 / 7 / 10 bands whole and 1 / 1 / 0 W1 only.
*   all = 1     (`signoff sim signoff/nossclk.toml vco --corner C --at all=1`) every band whole, then
*   sens runs   code 7 at ctl 0.6 V, window W1 only: nominal, ib + 2 uA (into the vco's ib pin), vcc
*               + 25 mV (every vcc source), vdd + 25 mV (every vdd source), and the
*   start run   code 7 at ctl 0.6 V from a 0.6 fC kick, to t1 + 7 Tref: start-up time and the
*               frequency in the two-period windows [t1 + 3 Tref, t1 + 5 Tref] and [t1 + 5 Tref,
*               t1 + 7 Tref] (from about 20 ns): its drift. No row reads these, nor the bands that the
*               rows do not need (the tuning plots, the loop's presets and the open list's amplitude
*               and start-up figures come from such runs).
* Files in the run folder: ac.txt (band, first-pass estimates at 0.2 and 1.0 V, -1 for none), runs.txt
* (band and level of each run: 1 W1, 2 whole), vco_mode.txt (all, margin), amp.txt, band_K.txt,
* sens_K.txt and start.txt (band_K.txt and start.txt from t = 0, with the collector-emitter voltages
* vce1, vce2 of the core pair and vced of the detector); benches/vco_post.sh reads them with
* build/meas/nossclk_meas (frequency, mean ctl, peak Vce) and prints the frequency figures, the
* start-up's largest Vce (start_vce_max_v) and the tuning curves (tuning.txt: band ctl_v f_ghz amp_v,
* one line a window run).
* Figures printed here (ngspice measures, not signed-off rows), over the windows run: amp_min_v,
* amp_max_v (half the peak-to-peak of v(tp) - v(tn) in each window), vce_max_v (largest
* collector-emitter voltage of a core or detector HBT), vbc_max_v (largest forward base-collector
* voltage of a core HBT), lv_max_v (largest voltage across any two terminals of the vco's and the
* first divider's exposed sg13_lv devices: the tail node, the amplitude control's PMOS output, the
* divider's clock switches), vco_power_mw (largest band run, from i(vsup) and i(vib)), bands_whole,
* bands_w1_only; with all = 1 also startup_ns (first time the envelope reaches 90 % of its settled
* amplitude) and the same device voltages over the start-up run (su_vce_max_v, su_lv_max_v).
* Time step 2 ps (50 steps a cycle at 10 GHz; 45 to 47 in the top bands above 10.6 GHz, which read
* band_high at most 3.2 MHz lower than 50 a cycle would: the note 'vco bench: its cost a corner stays
* near 13 core-minutes at the same figures', its last section), as in the loop bench.
* Cost: about 3.5 to 6 s of CPU a simulated ns (nearly all device evaluation; more on a loaded
* machine), 83 to 113 ns a corner with all = 0 and 33 to 35 s for the first pass: about half the
* 230 to 239 ns with all = 1 (the notes 'vco bench: its cost a corner stays near 13 core-minutes at the
* same figures' and 'vco bench: only the bands the rows read'). Only what the post and the measures
* below read is saved.

.param pctl0=0.2 dctl1=0.8 pb0=0 pb1=0 pb2=0 pb3=0 pkick=1m dib=0 dvcc=0 dvdd=0
* all = 1: every band, the sensitivity runs and the start run (signoff sim ... vco --at all=1)
.param all=0
.csparam cs_all = {all}
.param tr={1/fref}
.param t1={1.25*tr + 0.3n}
.param ts1={t1 + tr + 0.05n}
vsup vcc 0 {vcc+dvcc}
vsupl vccl 0 {vcc+dvcc}
vdds vdd 0 {vdd+dvdd}
* bias block, as in the analog top; its other outputs into the loads' diodes or a 10 kohm stand-in
xbias vdd den ibvb ibsf ibcp ibd1 ibd2 ibd3 ibob ibfl vmid vccl vdd 0 bias
vib ibvb ibv 0
iib 0 ibv dc {dib}
rd2 ibd2 0 10k
rd3 ibd3 0 10k
rfl ibfl 0 10k
cvm vmid 0 40f
* control voltage: 0.2 V, then a step of 0.8 V (50 ps edge) at ts1, just after the window W1
vctl0 c0 0 dc {pctl0}
vctl1 ctls c0 pulse(0 {dctl1} {ts1} 50p 50p 1 2)
rctl ctls ctl 100
cc2 ctl 0 1.2p
* bank code: logic levels (0 or vdd) behind 1 kohm
vb0 s0 0 dc {pb0*(vdd+dvdd)}
vb1 s1 0 dc {pb1*(vdd+dvdd)}
vb2 s2 0 dc {pb2*(vdd+dvdd)}
vb3 s3 0 dc {pb3*(vdd+dvdd)}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
xdut ctl b0 b1 b2 b3 tp tn ibv vcc 0 vco
xcoil tp tn vcc 0 coil
* reference: 0.8 V peak-to-peak sine behind 50 ohm (starts at its mean), through the real refbuf
vref refsrc 0 sin({(vdd+dvdd)/2} 0.4 {fref} 0 0 0)
rref refsrc ref_in 50
xrb ref_in ref vdd 0 refbuf
* the other gates on ref (pulser, helper PFD, /4, lock comparator): about 40 fF less the sampler's
cref ref 0 30f
* loads on the tank, as the analog top wires them
vpul pul 0 dc 0
vpulb pulb 0 dc {vdd+dvdd}
xsspd tp tn ref pul pulb ctl sp sn ibsf ibcp vccl vdd 0 sspd_cp
csp sp 0 5f
csn sn 0 5f
vden den 0 dc {vdd+dvdd}
xdiv tp tn d1p d1n den ibd1 vccl 0 div2_cml
cd1p d1p 0 20f
cd1n d1n 0 20f
xob tp tn op on ibob vccl 0 outbuf
cop op 0 50f
con on 0 50f
* first pass only (.ac): 1 A of AC current into tp and out of tn; no DC current, nothing in a transient
iac tn tp dc 0 ac 1
* start-up kick: pkick for 60 ps into tp (1 mA: 60 fC; the start run uses 10 uA: 0.6 fC)
ikick 0 tp pulse(0 {pkick} 20p 10p 10p 50p)
* DC hint: refbuf's self-biased first stage at about vdd/2 (its threshold), so that the operating point
* does not wander through the chain's high-gain region
.nodeset v(xrb.g1)={vdd/2} v(xrb.n1)={vdd/2}
* the default sparse solver: with KLU the operating point of band 1 failed at the slow corner
* (timestep too small at the amplitude detector xqd1), where the default solver solves it
.options method=trap
.save v(tp) v(tn) v(ctl) i(vsup) i(vib) v(xdut.e) v(xdut.bp1) v(xdut.bp2) v(xdut.pk)
+ v(ibv) v(xdiv.gp) v(xdiv.gn) v(xdiv.s1) v(xdiv.s2) v(xdiv.em1) v(xdiv.eh1) v(xdiv.es1) v(xdiv.eh2)
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=15
setplot const
let vccv = @vsup[dc]
let vddv = @vdds[dc]
let trv = 1/@vref[sin][2]
let vm = vddv/2
let nb = 16
let t1 = 1.25*trv + 0.3e-9
let t1b = t1 + trv
let ts1 = t1b + 0.05e-9
let w2a = ts1 + 0.3e-9
let w2b = w2a + trv
let tstop = w2b + 0.02e-9
let tstw1 = t1b + 0.02e-9
let amn = 99
let amx = 0
let vcex = 0
let vbcx = -9
let lvx = 0
let pmx = 0
* margins (GHz) on the first pass's estimates: emar once corrected by the two end bands' runs (their
* miss on the windows run was 3 to 5 MHz at the three corners), emar0 when corrected by the highest
* band alone (only to choose the lowest band's level); the band edges of the overlap row (GHz);
* phase 1 until the highest band has run
let emar = 0.015
let emar0 = 0.06
let phase = 1
let flo = 9.8
let fhi = 10.2
* per band: fa0, fa1 first-pass (small-signal) estimates at ctl 0.2 and 1.0 (-1: none); todo and
* lev the asked and measured level (0 none, 1 W1 only, 2 W1 and W2); m1, m2 the deck's own count of
* the frequency in W1 and W2 (for the choice only: the figures are the post script's)
let fa0 = vector(16)*0 - 1
let fa1 = vector(16)*0 - 1
let todo = vector(16)*0
let lev = vector(16)*0
let m1 = vector(16)*0 - 1
let m2 = vector(16)*0 - 1
let est0 = vector(16)*0
let est1 = vector(16)*0
let cen = vector(16)*0
echo band amp_w1_v amp_w2_v > amp.txt
echo band level > runs.txt
echo band fa0_ghz fa1_ghz > ac.txt
echo all $&cs_all > vco_mode.txt
echo margin_ghz $&emar >> vco_mode.txt
if cs_all > 0
  let todo = vector(16)*0 + 2
else
  * ---- first pass: the small-signal resonance of the tank (imag(1/Z) = 0 across tp, tn) at each
  * band's operating point, ctl 0.2 V and 1.0 V; linear between the points of a 200 MHz grid; a
  * band with no crossing, or more than one, in 8 to 12 GHz has no estimate and is measured whole
  * its operating points with dynamic gmin stepping by a factor of 3 (10 by default: the direct
  * Newton try fails on this circuit; at fast the default took 1065 iterations for band 0's, and
  * the pass 91 s against 43, with the same estimates at the three corners); the default is set
  * back before the runs, so that each run starts as it did before
  option gminfactor=3
  let bi = 0
  while bi < nb
    let l0 = (bi - 2*floor(bi/2))*vddv
    let l1 = (floor(bi/2) - 2*floor(bi/4))*vddv
    let l2 = (floor(bi/4) - 2*floor(bi/8))*vddv
    let l3 = floor(bi/8)*vddv
    alter vb0 dc = $&l0
    alter vb1 dc = $&l1
    alter vb2 dc = $&l2
    alter vb3 dc = $&l3
    let ci = 0
    while ci < 2
      let cv = 0.2 + 0.8*ci
      alter vctl0 dc = $&cv
      ac lin 21 8e9 12e9
      let yi = imag(1/(v(tp) - v(tn)))
      let fq = real(frequency)
      let nx = 0
      let fx = -1
      let j = 0
      while j < length(yi) - 1
        if yi[j]*yi[j+1] < 0
          let nx = nx + 1
          let fx = (fq[j] + (fq[j+1] - fq[j])*yi[j]/(yi[j] - yi[j+1]))/1e9
        end
        let j = j + 1
      end
      if nx eq 1
        if ci eq 0
          let const.fa0[const.bi] = fx
        else
          let const.fa1[const.bi] = fx
        end
      end
      setplot const
      let ci = ci + 1
    end
    let q0 = fa0[bi]
    let q1 = fa1[bi]
    echo $&bi $&q0 $&q1 >> ac.txt
    if (q0 < 0) | (q1 < 0)
      let todo[bi] = 2
    end
    let bi = bi + 1
  end
  option gminfactor=10
  * the ends first: the highest estimate at 1.0 V (the whole band), then the lowest at 0.2 V (its
  * W1, or the whole band if it may touch flo to fhi); they set the estimates' correction
  let il = -1
  let ih = -1
  let bi = 0
  while bi < nb
    let q0 = fa0[bi]
    let q1 = fa1[bi]
    if q0 > 0
      if il < 0
        let il = bi
      end
      let ql = fa0[il]
      if q0 < ql
        let il = bi
      end
    end
    if q1 > 0
      if ih < 0
        let ih = bi
      end
      let qh = fa1[ih]
      if q1 > qh
        let ih = bi
      end
    end
    let bi = bi + 1
  end
  if (il < 0) | (ih < 0) | (il eq ih)
    let todo = vector(16)*0 + 2
  else
    let todo[ih] = 2
  end
end
* ---- the measured runs: each band's run from its own operating point; a queue of asked levels,
* refilled from the first pass and the runs so far until nothing more is asked
let nrun = 0
let busy = 1
while busy > 0
  let bi = -1
  let k = nb - 1
  while k > -1
    if todo[k] > lev[k]
      let bi = k
    end
    let k = k - 1
  end
  if bi > -1
    let want = todo[bi]
    let v0 = bi - 2*floor(bi/2)
    let v1 = floor(bi/2) - 2*floor(bi/4)
    let v2 = floor(bi/4) - 2*floor(bi/8)
    let v3 = floor(bi/8)
    alterparam pb0 = $&v0
    alterparam pb1 = $&v1
    alterparam pb2 = $&v2
    alterparam pb3 = $&v3
    reset
    * a W1 run is the same run stopped after W1 (the step at ts1 comes later)
    let tend = t1b
    let tsim = tstw1
    if want > 1
      let tend = w2b
      let tsim = tstop
    end
    tran 2p $&tsim 0 2p
    let vd = v(tp) - v(tn)
    meas tran x1 max vd from=$&t1 to=$&t1b > meas.log
    meas tran n1 min vd from=$&t1 to=$&t1b > meas.log
    meas tran ra when vd=0 rise=1 from=$&t1 to=$&t1b > meas.log
    meas tran rb when vd=0 rise=2 from=$&t1 to=$&t1b > meas.log
    meas tran rz when vd=0 rise=last from=$&t1 to=$&t1b > meas.log
    let a1 = (x1 - n1)/2
    let a2 = -1
    let fw1 = floor((rz - ra)/(rb - ra) + 0.5)/(rz - ra)/1e9
    let fw2 = -1
    if want > 1
      meas tran x2 max vd from=$&w2a to=$&w2b > meas.log
      meas tran n2 min vd from=$&w2a to=$&w2b > meas.log
      meas tran sa when vd=0 rise=1 from=$&w2a to=$&w2b > meas.log
      meas tran sb when vd=0 rise=2 from=$&w2a to=$&w2b > meas.log
      meas tran sz when vd=0 rise=last from=$&w2a to=$&w2b > meas.log
      let a2 = (x2 - n2)/2
      let fw2 = floor((sz - sa)/(sb - sa) + 0.5)/(sz - sa)/1e9
    end
    * device voltages over the windows run: core and detector HBTs (vce*, vbc*), and the exposed lv
    * devices (the amplitude control's PMOS output, vcc to ib; the tail node; the divider's clock
    * switches, gate to source, drain to source and gate to drain, master and slave)
    let vce1 = v(tp) - v(xdut.e)
    let vce2 = v(tn) - v(xdut.e)
    let vced = vccv - v(xdut.pk)
    let vbc1 = v(xdut.bp1) - v(tp)
    let vbc2 = v(xdut.bp2) - v(tn)
    let lvpa = vccv - v(ibv)
    let lvte = v(xdut.e)
    let lg1 = abs(v(xdiv.gp) - v(xdiv.s1))
    let lg2 = abs(v(xdiv.gn) - v(xdiv.s1))
    let lg3 = abs(v(xdiv.gn) - v(xdiv.s2))
    let lg4 = abs(v(xdiv.gp) - v(xdiv.s2))
    let ld1 = abs(v(xdiv.em1) - v(xdiv.s1))
    let ld2 = abs(v(xdiv.eh1) - v(xdiv.s1))
    let ld3 = abs(v(xdiv.es1) - v(xdiv.s2))
    let ld4 = abs(v(xdiv.eh2) - v(xdiv.s2))
    let lgd1 = abs(v(xdiv.gp) - v(xdiv.em1))
    let lgd2 = abs(v(xdiv.gn) - v(xdiv.eh1))
    let lgd3 = abs(v(xdiv.gn) - v(xdiv.es1))
    let lgd4 = abs(v(xdiv.gp) - v(xdiv.eh2))
    let vcem = 0
    foreach q vce1 vce2 vced
      meas tran mq max $q from=$&t1 to=$&tend > meas.log
      if mq > vcem
        let vcem = mq
      end
    end
    let vbcm = -9
    foreach q vbc1 vbc2
      meas tran mq max $q from=$&t1 to=$&tend > meas.log
      if mq > vbcm
        let vbcm = mq
      end
    end
    let lvm2 = 0
    foreach q lvpa lvte lg1 lg2 lg3 lg4 ld1 ld2 ld3 ld4 lgd1 lgd2 lgd3 lgd4
      meas tran mq max $q from=$&t1 to=$&tend > meas.log
      if mq > lvm2
        let lvm2 = mq
      end
    end
    meas tran isup avg i(vsup) from=$&t1 to=$&tend > meas.log
    meas tran iibm avg i(vib) from=$&t1 to=$&tend > meas.log
    let pw = (-isup + iibm)*vccv*1000
    set bs = "$&bi"
    wrdata band_{$bs}.txt v(tp) v(tn) v(ctl) vce1 vce2 vced
    echo $&bi $&a1 $&a2 >> amp.txt
    echo $&bi $&want >> runs.txt
    let amw = a1
    let axw = a1
    if want > 1
      let amw = (a1 + a2 - abs(a1 - a2))/2
      let axw = (a1 + a2 + abs(a1 - a2))/2
    end
    let const.lev[const.bi] = want
    let const.m1[const.bi] = fw1
    let const.m2[const.bi] = fw2
    if amw < const.amn
      let const.amn = amw
    end
    if axw > const.amx
      let const.amx = axw
    end
    if vcem > const.vcex
      let const.vcex = vcem
    end
    if vbcm > const.vbcx
      let const.vbcx = vbcm
    end
    if lvm2 > const.lvx
      let const.lvx = lvm2
    end
    if pw > const.pmx
      let const.pmx = pw
    end
    setplot const
    let nrun = nrun + 1
  else
    * queue empty: ask for more from the first pass's estimates, corrected by the runs so far
    let busy = 0
    if (cs_all < 1) & (phase < 2)
      * only the highest band has run: the lowest band's level from its estimate corrected by that
      * band alone (the wider margin emar0: the correction's slope is not known yet), W1 only unless
      * it may touch flo to fhi
      let gh0 = m1[ih] - fa0[ih]
      let gh1 = m2[ih] - fa1[ih]
      let q0 = fa0[il] + gh0
      let q1 = fa1[il] + gh1
      let lw = 1
      if (q1 > flo - emar0) & (q0 < fhi + emar0)
        let lw = 2
      end
      if todo[il] < lw
        let todo[il] = lw
      end
      let phase = 2
      let busy = 1
    end
    if (cs_all < 1) & (phase > 1) & (busy < 1)
      * estimates corrected by every window run so far: the offset (measured - first pass) of the
      * windows run at the same ctl, linear in the first-pass frequency between the nearest ones on
      * either side (beyond the last one, through the two nearest on that side; a single W2 window:
      * its offset, with the slope of the two end bands' W1 windows); windows run stand for themselves
      let gl = m1[il] - fa0[il]
      let gh0 = m1[ih] - fa0[ih]
      let sg = (gh0 - gl)/(fa0[ih] - fa0[il])
      let ci = 0
      while ci < 2
        let fk = fa0
        let gk = m1 - fa0
        let hk = vector(16)*0
        let bi = 0
        while bi < nb
          if lev[bi] > ci
            let hk[bi] = 1
          end
          let bi = bi + 1
        end
        if ci > 0
          let fk = fa1
          let gk = m2 - fa1
        end
        let ek = vector(16)*0
        let bi = 0
        while bi < nb
          let x = fk[bi]
          let ilo = -1
          let ihi = -1
          let u = 0
          while u < nb
            if hk[u] > 0
              if fk[u] le x
                if ilo < 0
                  let ilo = u
                end
                if fk[u] > fk[ilo]
                  let ilo = u
                end
              else
                if ihi < 0
                  let ihi = u
                end
                if fk[u] < fk[ihi]
                  let ihi = u
                end
              end
            end
            let u = u + 1
          end
          if (ilo > -1) & (ihi > -1)
            let ja = ilo
            let jb = ihi
          else
            * one side only: the nearest window there and the next one beyond it
            let ja = ilo
            if ilo < 0
              let ja = ihi
            end
            let jb = -1
            let u = 0
            while u < nb
              if (hk[u] > 0) & (u ne ja)
                let sd = (fk[u] - fk[ja])*(fk[ja] - x)
                if sd > 0
                  if jb < 0
                    let jb = u
                  end
                  if abs(fk[u] - fk[ja]) < abs(fk[jb] - fk[ja])
                    let jb = u
                  end
                end
              end
              let u = u + 1
            end
          end
          if jb > -1
            let g = gk[ja] + (gk[jb] - gk[ja])*(x - fk[ja])/(fk[jb] - fk[ja])
          else
            let g = gk[ja] + sg*ci*(x - fk[ja])
          end
          let ek[bi] = x + g
          if hk[bi] > 0
            let ek[bi] = x + gk[bi]
          end
          let bi = bi + 1
        end
        if ci < 1
          let est0 = ek
        else
          let est1 = ek
        end
        let ci = ci + 1
      end
      let bi = 0
      while bi < nb
        let cen[bi] = (est0[bi] + est1[bi])/2
        let bi = bi + 1
      end
      * the lowest W1 and highest W2 measured so far
      let lo = 99
      let hi = 0
      let bi = 0
      while bi < nb
        if (lev[bi] > 0) & (m1[bi] < lo)
          let lo = m1[bi]
        end
        if (lev[bi] > 1) & (m2[bi] > hi)
          let hi = m2[bi]
        end
        let bi = bi + 1
      end
      let bi = 0
      while bi < nb
        let ask = todo[bi]
        * a band that may touch flo to fhi: whole
        if (est1[bi] > flo - emar) & (est0[bi] < fhi + emar) & (lev[bi] < 2)
          let ask = 2
        end
        * a band that may lie under the lowest W1 (its W1), or over the highest W2 (whole)
        if (lev[bi] < 1) & (est0[bi] - emar < lo)
          let ask = 1
        end
        if (lev[bi] < 2) & (est1[bi] + emar > hi)
          let ask = 2
        end
        if ask > todo[bi]
          let todo[bi] = ask
          let busy = 1
        end
        let bi = bi + 1
      end
      * the neighbours (by centre) of every band measured whole that touches flo to fhi: the nearest
      * one on each side, and any other within twice the margin of it
      let t = 0
      while t < nb
        if (lev[t] > 1) & (m2[t] > flo) & (m1[t] < fhi)
          let dl = 99
          let dh = 99
          let u = 0
          while u < nb
            let du = cen[u] - cen[t]
            if (u ne t) & (du < 0) & (-du < dl)
              let dl = -du
            end
            if (u ne t) & (du > 0 - 1e-12) & (du < dh)
              let dh = du
            end
            let u = u + 1
          end
          let u = 0
          while u < nb
            let du = cen[u] - cen[t]
            let near = 0
            if (du < 0) & (-du < dl + 2*emar)
              let near = 1
            end
            if (du > 0 - 1e-12) & (du < dh + 2*emar)
              let near = 1
            end
            if (u ne t) & (near > 0) & (todo[u] < 2)
              let todo[u] = 2
              let busy = 1
            end
            let u = u + 1
          end
        end
        let t = t + 1
      end
    end
  end
end
let nfull = 0
let nw1 = 0
let bi = 0
while bi < nb
  if lev[bi] > 1
    let nfull = nfull + 1
  end
  if lev[bi] eq 1
    let nw1 = nw1 + 1
  end
  let bi = bi + 1
end
echo bands_whole = $&nfull
echo bands_w1_only = $&nw1
echo amp_min_v = $&amn
echo amp_max_v = $&amx
echo vce_max_v = $&vcex
echo vbc_max_v = $&vbcx
echo lv_max_v = $&lvx
echo vco_power_mw = $&pmx
if cs_all > 0
* ---- sensitivities at code 7, ctl 0.6 V: nominal, ib + 2 uA, vcc + 25 mV, vdd + 25 mV
alterparam pb0 = 1
alterparam pb1 = 1
alterparam pb2 = 1
alterparam pb3 = 0
alterparam pctl0 = 0.6
alterparam dctl1 = 0
let tss = t1b + 0.1e-9
let si = 0
while si < 4
  alterparam dib = 0
  alterparam dvcc = 0
  alterparam dvdd = 0
  if si eq 1
    alterparam dib = 2u
  end
  if si eq 2
    alterparam dvcc = 25m
  end
  if si eq 3
    alterparam dvdd = 25m
  end
  reset
  tran 2p $&tss 0 2p
  set ss = "$&si"
  wrdata sens_{$ss}.txt v(tp) v(tn) v(ctl)
  setplot const
  let si = si + 1
end
alterparam dib = 0
alterparam dvcc = 0
alterparam dvdd = 0
* ---- start-up from 0.6 fC and the drift after it (code 7, ctl 0.6 V)
alterparam pkick = 10u
reset
let t5 = t1 + 3*trv
let t9 = t1 + 7*trv
let tsu = t9 + 0.1e-9
tran 2p $&tsu 0 2p
let vd = v(tp) - v(tn)
meas tran xs max vd from=$&t5 to=$&t9 > meas.log
meas tran ns min vd from=$&t5 to=$&t9 > meas.log
let a90 = 0.9*(xs - ns)/2
let tx = -1
meas tran tx when vd=$&a90 rise=1 > meas.log
let vce1 = v(tp) - v(xdut.e)
let vce2 = v(tn) - v(xdut.e)
let vced = vccv - v(xdut.pk)
let lvpa = vccv - v(ibv)
let lg1 = abs(v(xdiv.gp) - v(xdiv.s1))
let lg2 = abs(v(xdiv.gn) - v(xdiv.s1))
let lg3 = abs(v(xdiv.gn) - v(xdiv.s2))
let lg4 = abs(v(xdiv.gp) - v(xdiv.s2))
let suvce = 0
foreach q vce1 vce2 vced
  meas tran mq max $q > meas.log
  if mq > suvce
    let suvce = mq
  end
end
let sulv = 0
foreach q lvpa lg1 lg2 lg3 lg4
  meas tran mq max $q > meas.log
  if mq > sulv
    let sulv = mq
  end
end
wrdata start.txt v(tp) v(tn) v(ctl) vce1 vce2 vced
let sun = 99
if tx > 0
  let sun = tx*1e9
end
echo startup_ns = $&sun
echo su_vce_max_v = $&suvce
echo su_lv_max_v = $&sulv
end
.endc
.end
