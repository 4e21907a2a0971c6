pulser bench: pulse width over the 4-bit code, start delay, gap to the falling reference edge, overlap, power
* ref comes from a pulse source with 30 ps edges behind 50 ohm, squared by two bench inverters of kit
* devices (edges about 20 ps into the ref load of docs/interfaces.md); codes and en come from sources
* behind 1 kohm. pul and pulb carry 10 fF of pump steering gates each (their 10 fF wires are in
* circuits/pulser.spice).
* The control loop steps the code 0..15 (alterparam, reset) and runs 3 reference cycles for each,
* measuring on the third rising edge of ref; the table goes to pulser_codes.txt ("code tau_ps").
* Figures: tau_ps (code 8), tau_min_ps (code 0), tau_max_ps (code 15), lsb_min_ps / lsb_max_ps
* (least and largest step between adjacent codes; lsb_min_ps > 0 means monotonic), start_ps (ref
* rising vdd/2 to pul rising vdd/2, code 8) and start_spread_ps (its spread over the codes), gap_ps
* (pul falling to ref falling at code 15, the longest pulse), overlap_ps (longest time pul and pulb
* are both above vdd/2 at either edge, over all codes; 0 if never), skew_rise_ps = t(pulb falls) -
* t(pul rises) and skew_fall_ps = t(pul falls) - t(pulb rises) at code 8 (negative: both below
* vdd/2 for that long), pulser_power_uw (the block's vdd over one cycle, code 8), ref_rise_ps (10-90 %
* of the driven ref), ref_cin_ff (charge into the block's ref pin over the rising edge / vdd), vbn_v
* (the starving bias), en_off_* (a run with en low: highest pul, lowest pulb, power), en_first_tau_ps
* / en_fourth_tau_ps / en_settle_err_pct (en steps high at 1 ns, code 8: first and fourth pulse).
.param k0=0 k1=0 k2=1 k3=0 ken=1 ken0=1
.csparam tstop = {0.5n + 3/fref}
.csparam tstop5 = {0.5n + 5/fref}
.csparam vh = {vdd/2}
.csparam vddv = {vdd}
.csparam v10 = {0.1*vdd}
.csparam v90 = {0.9*vdd}

Vsup vsup 0 {vdd}
Vdut vddp 0 {vdd}

* reference: 50 ohm source and two bench inverters
Vsrc src 0 PULSE(0 {vdd} 0.5n 30p 30p {0.5/fref - 30p} {1/fref})
Rsrc src rin 50
XPB1 rb rin vsup vsup sg13_lv_pmos w=28u l=0.13u ng=14 m=1
XNB1 rb rin 0 0 sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XPB2 ref rb vsup vsup sg13_lv_pmos w=64u l=0.13u ng=32 m=1
XNB2 ref rb 0 0 sg13_lv_nmos w=32u l=0.13u ng=16 m=1
* the other loads on ref (sampler clock, pfd, divider, comparator) and its wire
Cref_gates ref 0 30f
Cref_wire ref 0 25f

* static controls behind 1 kohm
Vt0 t0s 0 {vdd*k0}
Rt0 t0s t0 1k
Vt1 t1s 0 {vdd*k1}
Rt1 t1s t1 1k
Vt2 t2s 0 {vdd*k2}
Rt2 t2s t2 1k
Vt3 t3s 0 {vdd*k3}
Rt3 t3s t3 1k
* en: ken0 before 1 ns, ken after it (a step only in the start-up run)
Ven ens 0 PWL(0 {vdd*ken0} 1n {vdd*ken0} 1.03n {vdd*ken})
Ren ens en 1k

* a 0 V source measures the charge drawn by the pulser's ref pin
Vrefm ref refd 0
XDUT refd en t0 t1 t2 t3 pul pulb vddp 0 pulser

* loads: pump steering switch gates (the wires are the pulser's own)
Cpul_gate pul 0 10f
Cpulb_gate pulb 0 10f

.options method=trap
.control
setplot const
let code = 0
let lsbmin = 1e9
let lsbmax = -1e9
let stmin = 1e9
let stmax = -1e9
let prev = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let tau = 0
let st = 0
let step = 0
let taumin = 0
let taumax = 0
let tau8 = 0
let start8 = 0
let ovr = 0
let ovf = 0
let ovr8 = 0
let ovf8 = 0
let ovmax = 0
let cin = 0
let vbn = 0
let offpw = 0
let offpul = 0
let offpulb = 0
let pw = 0
let refedge = 0
let gap = 0
echo "code tau_ps" > pulser_codes.txt
while const.code < 16
  let const.b3 = floor(const.code/8)
  let const.b2 = floor((const.code - 8*const.b3)/4)
  let const.b1 = floor((const.code - 8*const.b3 - 4*const.b2)/2)
  let const.b0 = const.code - 8*const.b3 - 4*const.b2 - 2*const.b1
  alterparam k0 = $&const.b0
  alterparam k1 = $&const.b1
  alterparam k2 = $&const.b2
  alterparam k3 = $&const.b3
  alterparam ken = 1
  reset
  tran 1p $&tstop 0 2p
  meas tran m_tr when v(ref)=$&vh rise=3
  meas tran m_tf when v(ref)=$&vh fall=3
  meas tran m_pr when v(pul)=$&vh rise=3
  meas tran m_pf when v(pul)=$&vh fall=3
  meas tran m_bf when v(pulb)=$&vh fall=3
  meas tran m_br when v(pulb)=$&vh rise=3
  let const.tau = (m_pf - m_pr)*1e12
  let const.st = (m_pr - m_tr)*1e12
  echo "$&const.code $&const.tau" >> pulser_codes.txt
  if const.st < const.stmin
    let const.stmin = const.st
  end
  if const.st > const.stmax
    let const.stmax = const.st
  end
  if const.code > 0
    let const.step = const.tau - const.prev
    if const.step < const.lsbmin
      let const.lsbmin = const.step
    end
    if const.step > const.lsbmax
      let const.lsbmax = const.step
    end
  end
  if const.code = 0
    let const.taumin = const.tau
  end
  let const.ovr = (m_bf - m_pr)*1e12
  let const.ovf = (m_pf - m_br)*1e12
  if const.ovr > const.ovmax
    let const.ovmax = const.ovr
  end
  if const.ovf > const.ovmax
    let const.ovmax = const.ovf
  end
  if const.code = 8
    let const.tau8 = const.tau
    let const.start8 = const.st
    let const.ovr8 = const.ovr
    let const.ovf8 = const.ovf
    meas tran m_rr when v(ref)=$&vh rise=2
    meas tran m_ir avg i(vdut) from=m_rr to=m_tr
    let const.pw = -m_ir*vddv*1e6
    meas tran m_r10 when v(ref)=$&v10 rise=3
    meas tran m_r90 when v(ref)=$&v90 rise=3
    let const.refedge = (m_r90 - m_r10)*1e12
    let m_q1 = m_tr - 100e-12
    let m_q2 = m_tr + 100e-12
    meas tran m_qin integ i(vrefm) from=$&m_q1 to=$&m_q2
    let const.cin = m_qin/vddv*1e15
    meas tran m_vbn find v(xdut.vbn) at=$&m_rr
    let const.vbn = m_vbn
  end
  if const.code = 15
    let const.taumax = const.tau
    let const.gap = (m_tf - m_pf)*1e12
  end
  let const.prev = const.tau
  let const.code = const.code + 1
end
* en low: no pulses
alterparam k0 = 0
alterparam k1 = 0
alterparam k2 = 0
alterparam k3 = 1
alterparam ken = 0
alterparam ken0 = 0
reset
tran 1p $&tstop 0 2p
meas tran m_enpul max v(pul) from=1n to=$&tstop
meas tran m_enpulb min v(pulb) from=1n to=$&tstop
meas tran m_ioff avg i(vdut) from=1n to=$&tstop
let const.offpw = -m_ioff*vddv*1e6
let const.offpul = m_enpul
let const.offpulb = m_enpulb
* start-up: en steps high at 1 ns with code 8; pulses on the next four rising edges of ref
alterparam k0 = 0
alterparam k1 = 0
alterparam k2 = 0
alterparam k3 = 1
alterparam ken = 1
alterparam ken0 = 0
reset
tran 1p $&tstop5 0 2p
meas tran m_p1r when v(pul)=$&vh rise=1
meas tran m_p1f when v(pul)=$&vh fall=1
meas tran m_p4r when v(pul)=$&vh rise=4
meas tran m_p4f when v(pul)=$&vh fall=4
let en_first_tau_ps = (m_p1f - m_p1r)*1e12
let en_fourth_tau_ps = (m_p4f - m_p4r)*1e12
let en_settle_err_pct = (en_first_tau_ps - en_fourth_tau_ps)/en_fourth_tau_ps*100
let tau_ps = const.tau8
let tau_min_ps = const.taumin
let tau_max_ps = const.taumax
let lsb_min_ps = const.lsbmin
let lsb_max_ps = const.lsbmax
let start_ps = const.start8
let start_spread_ps = const.stmax - const.stmin
let gap_ps = const.gap
let skew_rise_ps = const.ovr8
let skew_fall_ps = const.ovf8
let overlap_ps = const.ovmax
let ref_cin_ff = const.cin
let vbn_v = const.vbn
let pulser_power_uw = const.pw
let ref_rise_ps = const.refedge
let en_off_pul_max_v = const.offpul
let en_off_pulb_min_v = const.offpulb
let pulser_off_power_uw = const.offpw
print tau_ps
print tau_min_ps
print tau_max_ps
print lsb_min_ps
print lsb_max_ps
print start_ps
print start_spread_ps
print gap_ps
print overlap_ps
print skew_rise_ps
print skew_fall_ps
print pulser_power_uw
print ref_rise_ps
print ref_cin_ff
print vbn_v
print en_off_pul_max_v
print en_off_pulb_min_v
print pulser_off_power_uw
print en_first_tau_ps
print en_fourth_tau_ps
print en_settle_err_pct
.endc
.end
