bias bench: output currents, output resistance, isolation, supply sensitivity, start-up, enables, power
* The bias block feeds eight blocks. Each output OUT (vco sf cp d1 d2 d3 ob fll) runs through a 0 V
* ammeter vi_OUT into a diode-connected sg13_lv_nmos of w = 2 um, l = 1 um (standing for a block's
* input device), except two: ib_ob (a vcc-side output) and ib_fll (a vdd-side output) are held by
* bench sources behind 100 ohm, at 0.6 V in the operating point and the transient, and swept from 0 V
* to 1.2 V one at a time (the specified range is 0.3 V to 0.9 V; the wider sweep covers a block that
* grounds its ib input when disabled, as div2_cml does).
* Supplies come from {vcc} and {vdd} behind 1 ohm; in the transient both rise from 0 over 1 us.
* en is a bench source behind 1 kohm with 1 ns edges; it follows vdd up (the IP ties it high),
* goes low at 3 us and high again at 5 us. At 7.4 us ib_ob steps from 0.3 V to 0.9 V in 1 ns; at
* 7.6 us ib_fll rises to vdd and at 8.0 us falls to 0.5 V, as the helper pump's ib does when it is
* switched off (it opens its ib input, so the output's device leaves saturation) and on again.
* div_en (the dividers' enable) is another source like en, high but from 8.6 us to 9.0 us.
* Prints:
*   i_vco_ua, i_cp_ua        currents into the diode loads of ib_vco (vcc side) and ib_cp (vdd side)
*   i_min_ua, i_max_ua       over all eight outputs, the two swept ones from 0.3 V to 0.9 V
*   rout_vcc_mohm, rout_vdd_mohm   (0.6 V)/(current change) from 0.3 V to 0.9 V on ib_ob and ib_fll;
*                            rout_mohm the lower of the two
*   vout_max_vcc_v, vout_max_vdd_v the highest output voltage (50 mV grid) at which ib_ob, ib_fll
*                            keep 98 % of their current at 0.6 V
*   i_interact_pct           the largest move of another output's current (ib_vco, ib_cp and the other
*                            swept one) while one output is swept from 0 V to 1.2 V
*   dvcc_OUT_uapv, dvdd_OUT_uapv   each output's current against vcc and against vdd (uA/V), from
*                            operating points at the supply -25 mV and +25 mV
*   start_ok                 1 if every output is within 20 % of its operating-point value 2 us
*                            after the supply ramp starts
*   i_settle_pct             the spread of ib_vco's and ib_cp's currents from 2.0 to 2.9 us
*   restart_ok               1 if every output is back within 20 % 1 us after en rises again
*   i_den_step_pct           the largest move of ib_vco's current from 8.55 to 9.4 us, while div_en
*                            falls (8.6 us) and rises (9.0 us), from its value at 8.55 us
*   d_on_ns                  the time from div_en's rise to ib_d2 reaching 95 % of its current
*   i_step_pct               the largest move of ib_vco's or ib_cp's current from 7.35 to 8.55 us, while
*                            ib_ob steps by 0.6 V and ib_fll rises to vdd and falls again, from its
*                            value at 7.35 us (transient isolation)
*   i_off_ua, off_power_uw   with en low (operating point): the largest output current, and the
*                            power drawn from both supplies
*   i_doff_ua                with div_en low (operating point): the larger of ib_d2 and ib_d3 (div_en
*                            does not cut ib_d1: the first divider stays on)
*   vmid_v, bias_power_uw    vmid, and the power drawn from both supplies (loads included)
*   icc_ua, idd_ua           the supply currents (the outputs' 300 uA and 100 uA included)
*   in_vco_10k_pa, in_vco_1m_pa, in_cp_10k_pa, in_cp_1m_pa   output current noise of ib_vco and
*                            ib_cp into their diode loads at 10 kHz and 1 MHz, pA/rtHz (.noise,
*                            read through a 1 V/A current-controlled probe)
* Cost: about 1 core-minute a corner.

Vccs vccs 0 dc {vcc} pwl(0 0 1u {vcc})
Rcc vccs vcc 1
Vdds vdds 0 dc {vdd} pwl(0 0 1u {vdd})
Rdd vdds vdd 1
Vens ens 0 dc {vdd} ac 1 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
Ren ens en 1k
Vdens dens 0 dc {vdd} pwl(0 0 1u {vdd} 8.6u {vdd} 8.601u 0 9.0u 0 9.001u {vdd})
Rden dens den 1k

X1 en den o_vco o_sf o_cp o_d1 o_d2 o_d3 o_ob o_fll vmid vcc vdd 0 bias

* diode loads behind 0 V ammeters
.subckt bias_load o
XL o o 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ends bias_load
Vi_vco o_vco l_vco 0
Xl_vco l_vco bias_load
Vi_sf o_sf l_sf 0
Xl_sf l_sf bias_load
Vi_cp o_cp l_cp 0
Xl_cp l_cp bias_load
Vi_d1 o_d1 l_d1 0
Xl_d1 l_d1 bias_load
Vi_d2 o_d2 l_d2 0
Xl_d2 l_d2 bias_load
Vi_d3 o_d3 l_d3 0
Xl_d3 l_d3 bias_load
* the two swept outputs: bench sources behind 100 ohm
Vi_ob o_ob l_ob 0
Rsc l_ob sc 100
Vsc sc 0 dc 0.6 pwl(0 0 1u 0.6 7.2u 0.6 7.201u 0.3 7.4u 0.3 7.401u 0.9)
Vi_fll o_fll l_fll 0
Rsd l_fll sd 100
Vsd sd 0 dc 0.6 pwl(0 0 1u 0.6 7.6u 0.6 7.601u {vdd} 8.0u {vdd} 8.001u 0.5)
* current-to-voltage probes for the noise analysis (1 V per A, noiseless); en carries the
* analysis's nominal input (ac 1), which no figure uses
Hn1 nn1 0 vi_vco 1
Hn3 nn3 0 vi_cp 1
* vmid feeds one AC-coupled converter input: a gate and its wiring
Cvm vmid 0 20f

.options method=trap
.csparam vcc={vcc}
.csparam vdd={vdd}
.control
set noaskquit
set outs = ( vco sf cp d1 d2 d3 ob fll )
* results live in the const plot, which every later analysis still sees; after each analysis
* 'setplot const' makes it current again, and {$pl}. reads the analysis's own vectors
setplot const
let dv = 0.025
* ---- operating point at full supply
op
set pl = $curplot
setplot const
let lo = 1e9
let hi = -1e9
foreach out $outs
  let i0_{$out} = 1e6*{$pl}.i(vi_$out)
  let lo = min(lo, i0_{$out})
  let hi = max(hi, i0_{$out})
end
let vmid_v = {$pl}.v(vmid)
let icc_ua = -1e6*{$pl}.i(vccs)
let idd_ua = -1e6*{$pl}.i(vdds)
let bias_power_uw = icc_ua*vcc + idd_ua*vdd
* ---- supply sensitivity: each output against vcc, then vdd (DC sweeps of the supply over +-25 mV)
let k = 0
foreach sup vccs vdds
  if k eq 0
    let v0 = vcc
  else
    let v0 = vdd
  end
  let va = v0 - dv
  let vb = v0 + dv
  dc $sup $&va $&vb $&dv
  set pl = $curplot
  setplot const
  foreach out $outs
    if k eq 0
      let dvcc_{$out} = 1e6*({$pl}.i(vi_$out)[2] - {$pl}.i(vi_$out)[0])/(2*dv)
    else
      let dvdd_{$out} = 1e6*({$pl}.i(vi_$out)[2] - {$pl}.i(vi_$out)[0])/(2*dv)
    end
  end
  let k = k + 1
end
* ---- output current noise of ib_vco and ib_cp (into their diode loads), at 10 kHz and 1 MHz
foreach k 1 3
  noise v(nn$k) vens dec 10 1e3 1e8
  setplot previous
  set pl = $curplot
  setplot const
  let n{$k}a = {$pl}.onoise_spectrum[10]*1e12
  let n{$k}b = {$pl}.onoise_spectrum[30]*1e12
end
* ---- sweeps of ib_ob (vcc side) and ib_fll (vdd side): output resistance, compliance, interaction
* (points 6, 12 and 18 of the 50 mV grid are 0.3 V, 0.6 V and 0.9 V)
let int = 0
let k = 0
foreach sw ob fll
  if k eq 0
    dc vsc 0 1.2 0.05
  else
    dc vsd 0 1.2 0.05
  end
  set pl = $curplot
  setplot const
  let v = {$pl}.v(o_$sw)
  let ic = 1e6*{$pl}.i(vi_$sw)
  let rout_{$sw} = (v[18] - v[6])/(ic[6] - ic[18])
  let lo = min(lo, min(ic[6], ic[18]))
  let hi = max(hi, max(ic[6], ic[18]))
  let ok = ic ge 0.98*ic[12]
  let vmax_{$sw} = vecmax(ok*v)
  if k eq 0
    set others = ( vco cp fll )
  else
    set others = ( vco cp ob )
  end
  foreach other $others
    let io = {$pl}.i(vi_$other)
    let int = max(int, 100*(vecmax(io) - vecmin(io))/abs(mean(io)))
  end
  let k = k + 1
end
* ---- supply ramp from 0 (start-up), en low and high, div_en low and high, the two output steps
tran 1n 9.4u 0 2n uic
set pl = $curplot
setplot const
let start_ok = 1
let restart_ok = 1
foreach out $outs
  setplot $pl
  meas tran ts find i(vi_$out) at=2u
  meas tran tr find i(vi_$out) at=6u
  setplot const
  let start_ok = start_ok*(abs(1e6*{$pl}.ts/i0_{$out} - 1) lt 0.2)
  let restart_ok = restart_ok*(abs(1e6*{$pl}.tr/i0_{$out} - 1) lt 0.2)
end
* settling after start-up, the steps on ib_ob and ib_fll, and the div_en toggle: the largest
* relative move of ib_vco's and ib_cp's currents in each window from its first value
let i_settle_pct = 0
let i_den_step_pct = 0
let i_step_pct = 0
let k = 0
foreach out vco cp
  setplot $pl
  meas tran gx max i(vi_$out) from=2u to=2.9u
  meas tran gn min i(vi_$out) from=2u to=2.9u
  meas tran a0 find i(vi_$out) at=7.35u
  meas tran ax max i(vi_$out) from=7.35u to=8.55u
  meas tran an min i(vi_$out) from=7.35u to=8.55u
  meas tran d0 find i(vi_$out) at=8.55u
  meas tran dx max i(vi_$out) from=8.55u to=9.4u
  meas tran dn min i(vi_$out) from=8.55u to=9.4u
  let se = 100*(gx - gn)/gx
  let st = 100*max(ax - a0, a0 - an)/a0
  let de = 100*max(dx - d0, d0 - dn)/d0
  setplot const
  let i_settle_pct = max(i_settle_pct, {$pl}.se)
  let i_step_pct = max(i_step_pct, {$pl}.st)
  if k eq 0
    let i_den_step_pct = {$pl}.de
  end
  let k = k + 1
end
setplot $pl
let ion = 0.95*i0_d2/1e6
meas tran ton when i(vi_d2)=ion rise=1 from=9.0u
setplot const
let d_on_ns = 1e9*({$pl}.ton - 9.0e-6)
* ---- div_en low: operating point with the dividers' outputs off
alter vdens dc = 0
op
set pl = $curplot
setplot const
let i_doff_ua = 1e6*max(abs({$pl}.i(vi_d2)), abs({$pl}.i(vi_d3)))
alter vdens dc = $&vdd
* ---- en low: operating point with every current off
alter vens dc = 0
op
set pl = $curplot
setplot const
let i_off_ua = 0
foreach out $outs
  let i_off_ua = max(i_off_ua, 1e6*abs({$pl}.i(vi_$out)))
end
let off_power_uw = 1e6*abs({$pl}.i(vccs)*vcc + {$pl}.i(vdds)*vdd)
let rout_mohm = min(rout_ob, rout_fll)
echo "i_vco_ua = $&i0_vco"
echo "i_cp_ua = $&i0_cp"
echo "i_min_ua = $&lo"
echo "i_max_ua = $&hi"
echo "rout_mohm = $&rout_mohm"
echo "rout_vcc_mohm = $&rout_ob"
echo "rout_vdd_mohm = $&rout_fll"
echo "vout_max_vcc_v = $&vmax_ob"
echo "vout_max_vdd_v = $&vmax_fll"
echo "i_interact_pct = $&int"
foreach out $outs
  let t = dvcc_{$out}
  echo "dvcc_{$out}_uapv = $&t"
  let t = dvdd_{$out}
  echo "dvdd_{$out}_uapv = $&t"
end
echo "start_ok = $&start_ok"
echo "restart_ok = $&restart_ok"
echo "i_settle_pct = $&i_settle_pct"
echo "i_den_step_pct = $&i_den_step_pct"
echo "i_step_pct = $&i_step_pct"
echo "i_off_ua = $&i_off_ua"
echo "off_power_uw = $&off_power_uw"
echo "i_doff_ua = $&i_doff_ua"
echo "d_on_ns = $&d_on_ns"
echo "vmid_v = $&vmid_v"
echo "bias_power_uw = $&bias_power_uw"
echo "icc_ua = $&icc_ua"
echo "idd_ua = $&idd_ua"
echo "in_vco_10k_pa = $&n1a"
echo "in_vco_1m_pa = $&n1b"
echo "in_cp_10k_pa = $&n3a"
echo "in_cp_1m_pa = $&n3b"
.endc
.end
