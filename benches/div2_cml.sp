div2_cml bench: three dividers in cascade from a tank-like source, lone cells at 12 and 7 GHz, and a chain switched off
* Chain A: 32*fref sinusoid, 0.8 V differential peak around vcc, 100 ohm a side, with the other tank
*   loads (sampler 10 fF, outbuf 25 fF, wiring 15 fF a side) -> div2_cml x3 -> 20 fF a side (converter).
* Chain B: 12 GHz, same source, first cell loaded by a second identical cell (ok_12g judges the first).
* Chain C: 7 GHz, the same (ok_7g).
* Chain D: as the IP's divider chain in lock: a first cell D0 on (en high, ib_d1, which div_en does
*   not cut) drives two cells D1, D2 with their en low and the bias block's div_en low.
* ib: every cell's ib comes from a real bias block (circuits/bias.spice) on its own vcc source, as
*   in the IP: XBA (div_en high) feeds chain A from ib_d1..ib_d3 and chains B and C from its other vcc
*   outputs; XBD (div_en low) feeds chain D from ib_d1, ib_d2 and ib_d3 (div_en cuts the last two)
*   and cell C2 from ib_vco. Their unused outputs end in 10 kohm (about a block's input diode at 0.5 V). A 0 V source vm_CELL in each ib line reads
*   the current that the cell takes.
* The deck writes div2_wave.txt (every clock, every output, the supply and ib currents); the post
*   script benches/div2_cml_post.sh reads it with nossclk_meas (freq, mean) and prints:
*   div_ok (each of chain A's stages at half its input's frequency, within 0.1 %, over 2 to 8 ns),
*   f_in_ghz f1_ghz f2_ghz f3_ghz, ok_12g f12_out_ghz, ok_7g f7_out_ghz, div_power_mw (chain A's vcc
*   and the ib currents it takes, at vcc), cell_power_mw, off_power_uw (chain D's vcc and its ib
*   currents, D1 and D2), off_ib_ua (D1's and D2's ib currents).
* This deck prints (vector arithmetic over the run, no measure that may fail):
*   swingN_mv, cmN_v  single-ended peak to peak of dNp after 2 ns, and the middle of its extremes
*   off_swing_mv      peak to peak of D1's output after 2 ns
*   lv_max_v          largest voltage between two terminals (bulk at gnd) of any lv device of cells
*                     A1 (on, from the tank) and D1 (off, from D0) over the run (limit 1.32 V);
*                     lv_max_a1_v, lv_max_d1_v each cell's
*   vbc_max_v         largest forward base-collector voltage of a latch HBT in cell A1 after 2 ns
*   vib_v             cell A1's ib pin after 2 ns (the bias convention: 0.3 to 0.9 V)
* atank (tank peak a side), fhi and flo can be moved with --at for margin runs.
* Cost: about 2 core-minutes a corner.
.options method=trap
.param fin = {32*fref}
.param tstop = 8n
.param atank = 0.4
.param fhi = 12e9
.param flo = 7e9

* ---- supplies (one a chain, so that each chain's power reads apart) ----
Vca vcca 0 {vcc}
Vcb vccb 0 {vcc}
Vcc vccc 0 {vcc}
Vcd vccd 0 {vcc}
Vce vcce 0 {vcc}
Vcbias vccbias 0 {vcc}
Vdd vdd 0 {vdd}
Vz zz 0 0
* en: high from vdd, low to ground, each through 1 kohm
Renh vdd en_on 1k
Renl en_off 0 1k
Cen1 en_on 0 5f
Cen2 en_off 0 5f

* ---- bias blocks ----
XBA vdd en_on oa_vco oa_sf oa_cp oa_d1 oa_d2 oa_d3 oa_ob oa_fll vma vccbias vdd 0 bias
XBD vdd en_off od_vco od_sf od_cp od_d1 od_d2 od_d3 od_ob od_fll vmd vccbias vdd 0 bias
Rta1 oa_cp 0 10k
Rta2 oa_fll 0 10k
Rtd1 od_sf 0 10k
Rtd2 od_cp 0 10k
Rtd3 od_ob 0 10k
Rtd4 od_fll 0 10k
Vm_a1 oa_d1 iba1 0
Vm_a2 oa_d2 iba2 0
Vm_a3 oa_d3 iba3 0
Vm_b1 oa_vco ibb1 0
Vm_b2 oa_sf ibb2 0
Vm_c1 oa_ob ibc1 0
Vm_c2 od_vco ibc2 0
Vm_d0 od_d1 ibd0 0
Vm_d1 od_d2 ibd1 0
Vm_d2 od_d3 ibd2 0

* ---- tank-like sources: a sine of peak a a side around vcc, 100 ohm, 50 fF a side ----
.subckt div2_src p n vc=1.5 a=0.4 f=10e9
Vp p0 0 sin({vc} {a} {f})
Vn n0 0 sin({vc} {-a} {f})
Rp p0 p 100
Rn n0 n 100
Cp p 0 50f
Cn n 0 50f
.ends div2_src

* ---- chain A: the tank at 32*fref ----
XSA tap tan div2_src vc={vcc} a={atank} f={fin}
XA1 tap tan d1p d1n en_on iba1 vcca 0 div2_cml
XA2 d1p d1n d2p d2n en_on iba2 vcca 0 div2_cml
XA3 d2p d2n d3p d3n en_on iba3 vcca 0 div2_cml
Cl3p d3p 0 20f
Cl3n d3n 0 20f
* ---- chain B: 12 GHz into a lone cell, loaded by the next cell ----
XSB tbp tbn div2_src vc={vcc} a=0.4 f={fhi}
XB1 tbp tbn b1p b1n en_on ibb1 vccb 0 div2_cml
XB2 b1p b1n b2p b2n en_on ibb2 vccb 0 div2_cml
Clbp b2p 0 20f
Clbn b2n 0 20f
* ---- chain C: 7 GHz ----
XSC tcp tcn div2_src vc={vcc} a=0.4 f={flo}
XC1 tcp tcn c1p c1n en_on ibc1 vccc 0 div2_cml
XC2 c1p c1n c2p c2n en_on ibc2 vccc 0 div2_cml
Clcp c2p 0 20f
Clcn c2n 0 20f
* ---- chain D: en low ----
XSD tdp tdn div2_src vc={vcc} a={atank} f={fin}
XD0 tdp tdn e0p e0n en_on ibd0 vcce 0 div2_cml
XD1 e0p e0n e1p e1n en_off ibd1 vccd 0 div2_cml
XD2 e1p e1n e2p e2n en_off ibd2 vccd 0 div2_cml
Cldp e2p 0 20f
Cldn e2n 0 20f

.tran 1.6p {tstop} 0 1.6p

.control
set wr_singlescale
set wr_vecnames
run
let wv = time gt 2n
* swing and common mode of each stage of chain A
foreach k 1 2 3
  let hi = vecmax(v(d{$k}p)*wv)
  let lo = vecmin(v(d{$k}p)*wv + (1 - wv)*10)
  let sw = 1000*(hi - lo)
  let cm = (hi + lo)/2
  echo "swing{$k}_mv = $&sw"
  echo "cm{$k}_v = $&cm"
end
let off_swing_mv = 1000*(vecmax(v(e1p)*wv) - vecmin(v(e1p)*wv + (1 - wv)*10))
echo "off_swing_mv = $&off_swing_mv"
* lv devices of div2_cml, as (drain gate source) lists: XMref XMg XMen XMgd XMgd2 XMm1 XMm2 XMm3
* XMs1 XMs2 XMs3 XMf1 XMf2; every bulk is gnd. For each, the spread of its terminals and gnd.
let lv_max_v = 0
let c = 0
foreach cell a1 d1
  if c eq 0
    set ib = iba1
    set en = en_on
    set op = d1p
    set on = d1n
  else
    set ib = ibd1
    set en = en_off
    set op = e1p
    set on = e1n
  end
  set x = x$cell
  set ds = ( $ib {$x}.g {$x}.sx {$x}.gf {$x}.gf2 {$x}.em1 {$x}.eh1 {$x}.s1 {$x}.es1 {$x}.eh2 {$x}.s2 $op $on )
  set gs = ( $ib {$x}.g $en {$x}.gf {$x}.gf2 {$x}.gp {$x}.gn {$x}.gb {$x}.gn {$x}.gp {$x}.gb {$x}.gb {$x}.gb )
  set ss = ( zz {$x}.sg zz {$x}.gf2 {$x}.g {$x}.s1 {$x}.s1 zz {$x}.s2 {$x}.s2 zz zz zz )
  let lvc = 0
  let j = 1
  repeat 13
    set jj = "$&j"
    let a = v($ds[$jj])
    let b = v($gs[$jj])
    let s = v($ss[$jj])
    let hi = (a + b + abs(a - b))/2
    let hi = (hi + s + abs(hi - s))/2
    let hi = (hi + abs(hi))/2
    let lo = (a + b - abs(a - b))/2
    let lo = (lo + s - abs(lo - s))/2
    let lo = (lo - abs(lo))/2
    let lvc = max(lvc, vecmax(hi - lo))
    let j = j + 1
  end
  echo "lv_max_{$cell}_v = $&lvc"
  let lv_max_v = max(lv_max_v, lvc)
  let c = c + 1
end
echo "lv_max_v = $&lv_max_v"
* forward base-collector voltage of cell A1's latch HBTs (Qm1..Qm4, Qs1..Qs4) after 2 ns
set bs = ( sqb sq mq mqb mq mqb sq sqb )
set cs = ( mqb mq mqb mq sqb sq sqb sq )
let vbc_max_v = -1
let j = 1
repeat 8
  set jj = "$&j"
  let vbc_max_v = max(vbc_max_v, vecmax((v(xa1.$bs[$jj]) - v(xa1.$cs[$jj]))*wv - (1 - wv)))
  let j = j + 1
end
echo "vbc_max_v = $&vbc_max_v"
let vib_v = vecmax(v(iba1)*wv)
echo "vib_v = $&vib_v"
wrdata div2_wave.txt v(tap) v(tan) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) v(tbp) v(tbn) v(b1p) v(b1n) v(tcp) v(tcn) v(c1p) v(c1n) i(vca) i(vcd) i(vm_a1) i(vm_a2) i(vm_a3) i(vm_d1) i(vm_d2)
.endc
.end
