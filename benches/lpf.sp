lpf bench: filter impedance, zero and pole, and the hold switch
* The pump drives ctl as a current source of high output impedance: an AC current source with a
* 10 Mohm shunt (the pump's output resistance) stands for it. The helper pump fll_cp sits on ctl
* as in lock (en, up and dn low, ib fed from vdd by 15 kohm, open while en is low), so that its load counts in ctot_pf.
* The varactor's load on ctl (a gate leakage path at most) is left out; its capacitance sits in
* C2's 1 % range. The blocks come from signoff's netlist (lpf and fll_cp).
* hold is driven from a bench source with 50 ps edges behind 1 kohm, as the logic's gate would.
* Prints: z1m_kohm (|Z| at 1 MHz), zero_mhz and pole_mhz (from the phase of Z), ctot_pf (from |Z|
* at 10 kHz), hold_v (ctl after 2 us of hold from 0.2 V), hold_settle_ns (to within 10 mV of
* its end value), droop_uv_per_us (ctl drift from 0.5 to 1 us after release, shunt removed: gate leakage).

Vdd vdd 0 {vdd}
Xf ctl hold vdd 0 lpf
* the helper pump, disabled as in lock
Xh hup hdn hen ctl hib vdd 0 fll_cp
Vhup hup 0 0
Vhdn hdn 0 0
Vhen hen 0 0
Rhib vdd hib 15k
Iac 0 ctl dc 0 ac 1
Rsh ctl 0 10meg
Vh hs 0 pwl(0 0 100n 0 100.05n {vdd} 2100n {vdd} 2100.05n 0)
Rh hs hold 1k

.options method=trap
.control
  set noaskquit
  * impedance with hold low (the hold source is low at t = 0)
  ac dec 50 1e3 1e9
  let zm = mag(v(ctl))
  let zph = 180/pi*cph(v(ctl))
  meas ac z10k find zm at=1e4
  meas ac z1m find zm at=1e6
  meas ac phmax max zph from=1e5 to=1e8
  meas ac fpk when zph=phmax
  let z1m_kohm = z1m/1e3
  let ctot_pf = 1e12/(2*pi*1e4*z10k)
  echo "z1m_kohm = $&z1m_kohm"
  echo "ctot_pf = $&ctot_pf"
  * the zero and pole sit where the phase is 45 deg from its -90 deg end either side of the peak
  let zr = zph + 45
  meas ac fz when zr=0 cross=1
  meas ac fp when zr=0 cross=2
  let zero_mhz = fz/1e6
  let pole_mhz = fp/1e6
  echo "zero_mhz = $&zero_mhz"
  echo "pole_mhz = $&pole_mhz"
  * hold from 0.2 V on the filter, then release; the shunt is taken out so that the drift
  * after release is the filter's own (gate leakage and C1/C2 sharing)
  alter rsh = 1e15
  tran 1n 3100n uic
  meas tran vend find v(ctl) at=2100n
  let lo = vend - 0.01
  meas tran tset when v(ctl)=lo rise=1
  let hold_settle_ns = (tset - 100n)*1e9
  let hold_v = vend
  echo "hold_v = $&hold_v"
  echo "hold_settle_ns = $&hold_settle_ns"
  meas tran v1 find v(ctl) at=2600n
  meas tran v2 find v(ctl) at=3100n
  let droop_uv_per_us = abs(v2 - v1)/0.5*1e6
  echo "droop_uv_per_us = $&droop_uv_per_us"
.endc
.ic v(ctl)=0.2 v(xf.n1)=0.2
.end
