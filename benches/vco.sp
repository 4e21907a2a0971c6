vco tuning bench: every band at three control voltages, amplitude, device voltages, sensitivities
* DUT: vco with its coil (ct on vcc). ib from the real bias block (circuits/bias.spice), as the analog
* top wires it, through a 0 V ammeter (vib). The tank is loaded by the real next stages as in the top:
* sspd_cp (its sampler CLOCKED at fref by the real refbuf from a 50 ohm sine; pump pulse off, its
* output on ctl), the first div2_cml (outputs into 20 fF a side, about the next divider's input) and
* outbuf (into the serializer's 50 fF a side). The loads, the bias block and refbuf run from their own
* supplies (vsupl, vdds), so that the oscillator's power is i(vsup) plus its measured ib (i(vib)).
* ctl: a stiff step (0.2 V, then 1.0 V; 100 ohm into 1.2 pF), each level held for one reference period.
*
* Runs (each from its own operating point after alterparam and reset):
*   band runs   16 codes; a 60 fC kick into tp at 20 ps; ctl 0.2 V, then 1.0 V from ts1. Windows of
*               one reference period Tref each: W1 = [t1, t1 + Tref] with t1 = 1.25 Tref + 0.3 ns
*               (about 4.3 ns: the amplitude has settled), ctl 0.2 V; ts1 = t1 + Tref + 50 ps; W2 =
*               [ts1 + 0.3 ns, ts1 + 0.3 ns + Tref], ctl 1.0 V. Whole periods, because the sampler's
*               track/hold load moves the frequency within each period. Each run stops 20 ps after
*               W2 (the post reads nothing later). The frequency still moves at W1 (most at slow and
*               fast), so W1 and the step cannot come earlier without moving the figures.
*   sens runs   code 7 at ctl 0.6 V, window W1 only: nominal, ib + 2 uA (into the vco's ib pin), vcc
*               + 25 mV (every vcc source), vdd + 25 mV (every vdd source).
*   start run   code 7 at ctl 0.6 V from a 0.6 fC kick, to t1 + 7 Tref: start-up time and the
*               frequency in the two-period windows [t1 + 3 Tref, t1 + 5 Tref] and [t1 + 5 Tref,
*               t1 + 7 Tref] (from about 20 ns): its drift.
* Waveforms go to band_K.txt, sens_K.txt and start.txt in the run folder; benches/vco_post.sh reads
* them with build/meas/nossclk_meas (frequency, mean ctl) and prints the frequency figures and the
* tuning curves (tuning.txt: band ctl_v f_ghz amp_v).
* Figures printed here (ngspice measures, not signed-off rows): amp_min_v, amp_max_v (half the peak-
* to-peak of v(tp) - v(tn) in each window), vce_max_v (largest collector-emitter voltage of a core or
* detector HBT), vbc_max_v (largest forward base-collector voltage of a core HBT), lv_max_v (largest
* voltage across any two terminals of the vco's and the first divider's exposed sg13_lv devices: the
* tail node, the amplitude control's PMOS output, the divider's clock switches), startup_ns (first
* time the envelope reaches 90 % of its settled amplitude), vco_power_mw (largest band, from i(vsup)
* and i(vib)), and the same device voltages over the start-up run (su_vce_max_v, su_lv_max_v).
* Time step 2 ps (50 steps a cycle at 10 GHz; 45 to 47 in the top bands above 10.6 GHz), as in the
* loop bench.
* Cost: about 3.5 s of CPU a simulated ns (nearly all device evaluation), 235 ns in all, about
* 13 core-minutes a corner (the note 'vco bench: its cost a corner stays near 13 core-minutes at
* the same figures' gives where it goes). Only what the post and the measures below read is saved.

.param pctl0=0.2 dctl1=0.8 pb0=0 pb1=0 pb2=0 pb3=0 pkick=1m dib=0 dvcc=0 dvdd=0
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
let amn = 99
let amx = 0
let vcex = 0
let vbcx = -9
let lvx = 0
let pmx = 0
echo band amp_w1_v amp_w2_v > amp.txt
let bi = 0
while bi < nb
  let v0 = bi - 2*floor(bi/2)
  let v1 = floor(bi/2) - 2*floor(bi/4)
  let v2 = floor(bi/4) - 2*floor(bi/8)
  let v3 = floor(bi/8)
  alterparam pb0 = $&v0
  alterparam pb1 = $&v1
  alterparam pb2 = $&v2
  alterparam pb3 = $&v3
  reset
  tran 2p $&tstop 0 2p
  let vd = v(tp) - v(tn)
  meas tran x1 max vd from=$&t1 to=$&t1b > meas.log
  meas tran n1 min vd from=$&t1 to=$&t1b > meas.log
  meas tran x2 max vd from=$&w2a to=$&w2b > meas.log
  meas tran n2 min vd from=$&w2a to=$&w2b > meas.log
  * device voltages over both windows: core and detector HBTs (vce*, vbc*), and the exposed lv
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
    meas tran mq max $q from=$&t1 to=$&w2b > meas.log
    if mq > vcem
      let vcem = mq
    end
  end
  let vbcm = -9
  foreach q vbc1 vbc2
    meas tran mq max $q from=$&t1 to=$&w2b > meas.log
    if mq > vbcm
      let vbcm = mq
    end
  end
  let lvm2 = 0
  foreach q lvpa lvte lg1 lg2 lg3 lg4 ld1 ld2 ld3 ld4 lgd1 lgd2 lgd3 lgd4
    meas tran mq max $q from=$&t1 to=$&w2b > meas.log
    if mq > lvm2
      let lvm2 = mq
    end
  end
  meas tran isup avg i(vsup) from=$&t1 to=$&w2b > meas.log
  meas tran iibm avg i(vib) from=$&t1 to=$&w2b > meas.log
  let a1 = (x1 - n1)/2
  let a2 = (x2 - n2)/2
  let pw = (-isup + iibm)*vccv*1000
  set bs = "$&bi"
  wrdata band_{$bs}.txt v(tp) v(tn) v(ctl)
  echo $&bi $&a1 $&a2 >> amp.txt
  let amw = (a1 + a2 - abs(a1 - a2))/2
  let axw = (a1 + a2 + abs(a1 - a2))/2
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
  let bi = bi + 1
end
echo amp_min_v = $&amn
echo amp_max_v = $&amx
echo vce_max_v = $&vcex
echo vbc_max_v = $&vbcx
echo lv_max_v = $&lvx
echo vco_power_mw = $&pmx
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
wrdata start.txt v(tp) v(tn) v(ctl)
let sun = 99
if tx > 0
  let sun = tx*1e9
end
echo startup_ns = $&sun
echo su_vce_max_v = $&suvce
echo su_lv_max_v = $&sulv
.endc
.end
