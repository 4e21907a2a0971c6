# nossclk block interfaces

The contract between the analog leaf blocks: levels, timing, bias and loads. Every block file
(`circuits/NAME.spice`) keeps to it, and the analog top (`circuits/nossclk_analog.spice`) wires the
blocks by it. Figures here are design targets, not results; results are in the generated datasheet
(docs/datasheet.md, `make datasheet`).

## Supplies and corners
- vcc = 1.5 V (HBT blocks: vco, div2_cml, outbuf, the sampler's followers), vdd = 1.2 V (CMOS),
  both +-5 %, -40 to 125 C. Decks take them as `{vcc}` and `{vdd}`, and the reference as `{fref}`.
- Corners (signoff/nossclk.limits.toml): typ (tt, 1.2/1.5 V, 27 C, fref 312.5 MHz),
  slow (ss, 1.14/1.425 V, 125 C, wcs R/C/HBT, fref 318.75 MHz, fvco 10.2 GHz),
  fast (ff, 1.26/1.575 V, -40 C, bcs R/C/HBT, fref 306.25 MHz, fvco 9.8 GHz).
- The kit's cap_cmim moves by +10 % (wcs) and -10 % (bcs); rppd by +-10 % (260 ohm/sq typical).

## Frequency plan and signs
- fvco = 32 fref: 9.8 to 10.2 GHz. Logic clock = fref/4. fb = fvco/32.
- Kvco > 0: the oscillator runs faster as ctl rises. ctl is usable from 0.2 V to 1.0 V.
- The sampler holds on the RISING edge of ref (clk) and tracks while ref is low.
- The pulser's pulse starts after the rising edge of ref and ends before its falling edge, so the
  pump never conducts while the sampler tracks.
- pfd_dz: `up` asks for a higher ctl (fb lags ref: the oscillator is slow), `dn` for a lower one.
  fll_cp sources current into ctl on `up` and sinks it on `dn`.
- The sub-sampling detector's sign needs no convention: the loop settles on whichever tank
  crossing (rising or falling of tp - tn) has the stable slope.

## Definitions used by the benches
- Reference sampling instant: the rising crossing of vdd/2 by the sampler's clk pin.
- Oscillator crossing: a zero crossing of v(tp) - v(tn) at the oscillator's ports.
- Phase error: (nearest oscillator crossing) - (reference sampling instant), in ps, either sign.
- Static phase error (sspd bench): the phase error at which the pump's net charge per reference
  cycle is zero, untrimmed.

## Bias convention
- Every `ib*` port is a current INPUT of 50 uA nominal, sourced into the block by the bias block's
  PMOS mirror. The block sinks it to gnd through a diode-connected device of its own (NMOS or npn)
  and mirrors it to the currents it needs. The ib node sits between 0.3 V and 0.9 V.
- The bias block feeds ib_vco, ib_sf, ib_d1, ib_d2, ib_d3, ib_ob from vcc-side mirrors, and ib_cp,
  ib_fll from vdd-side mirrors. It also gives vmid (about vdd/2, high impedance, a DC reference).
- Benches feed every ib input from the real bias block (circuits/bias.spice), as the analog top
  does, so that the corner's supplies and the mirrors' output resistance reach the block.
- With div_en low the bias block cuts ib_d2 and ib_d3 (the second and third CML dividers and the
  TSPC divider go off); the first CML divider stays on, so that the tank's load does not change
  at the logic's divider shut-off.

## Ports added to blocks.md
- sspd_cp: `vp vn clk pul pulb out sp sn ib_sf ib_cp vcc vdd gnd`. sp and sn (the held samples)
  are outputs of the cell because the lock comparator reads them.
- bias: `en div_en ib_vco ib_sf ib_cp ib_d1 ib_d2 ib_d3 ib_ob ib_fll vmid vcc vdd gnd` (blocks.md's
  ib_* spelled out; div_en, the dividers' enable from the logic; vmid, the DC reference of the
  logic clock's divide-by-4).

## Levels between blocks
| net | driver -> loads | level | timing |
|---|---|---|---|
| ref_in | 50 ohm source -> refbuf | sine, 0.8 V peak-to-peak, AC-coupled inside refbuf (5 pF into a self-biased first stage): any DC level | fref |
| ref | refbuf -> sampler clk, pulser, pfd_dz ref, div4_tspc (logic /4), lockcmp clk | CMOS 0/vdd | 10-90 % edges <= 25 ps, duty 50 +- 3 % |
| tp, tn | vco (tank, with the coil) -> sampler, div2_cml #1, outbuf | centre tap on vcc, differential 0.6 to 1.0 V peak | fvco |
| sp, sn | sampler -> pump, lockcmp | held samples; common mode set by the sampler (0.2 to 0.8 V) | held while ref is high |
| pul, pulb | pulser -> pump | CMOS, complementary | pul high for tau after ref rises |
| ctl | pump, fll_cp, lpf -> vco varactor | 0.2 to 1.0 V | |
| d1, d2, d3 | div2_cml -> next div2_cml / div4_tspc | differential CML, common mode as the stage gives; the next input must accept a common mode anywhere from 0.5 V to vcc (AC coupling serves) | 5, 2.5, 1.25 GHz |
| fb | div4_tspc -> pfd_dz fb, top port fb_clk | CMOS 0/vdd, duty near 50 % | fvco/32 |
| clk | div4_tspc fed by ref and vmid -> top port clk (logic) | CMOS 0/vdd | fref/4 |
| up, dn | pfd_dz -> fll_cp | CMOS pulses, only outside the dead zone | |
| ss_win | lockcmp -> top port | CMOS, 1 while the held error is outside the lock window | per reference cycle |
| b0..b3, t0..t3, ss_en, fll_en, div_en, hold | logic -> blocks | CMOS 0/vdd, static during a run | |
| outp, outn | outbuf -> serializer | CML, common mode about vcc - 0.3 V (1.10 to 1.29 V over corners), 0.57 to 0.63 V peak-to-peak a side | fvco |

## Loads a block bench uses (until the real next stage is in the bench)
- tank (tp/tn), each side: sampler follower 10 fF, div2_cml input 20 fF, outbuf input 25 fF,
  wiring 15 fF. These were the first estimates. Every bench that holds the tank now simulates the
  real next stages (the vco bench: the drawn sampler and pump cell's extraction, div2_cml, outbuf).
  The drawn cell loads each tank node with 27.6 fF at typ, 28.3 at slow and 26.1 at fast
  (extracted, sspd_load bench; docs/extracted-vs-schematic.md). The bands were re-centred for that
  load (docs/notes/vco-bank-recentred.md), and the band rows are met with it.
- ref: 40 fF of gates; its 25 fF of wiring is an estimated load inside refbuf.spice.
- sp/sn: lockcmp input 5 fF a side.
- ctl: the filter (R 6 kohm with C1 40 pF, C2 3 pF: circuits/lpf.spice) and the varactor.
- outp/outn: 50 fF a side (the serializer's clock input).

## Loop targets (first cut, to be set from measured block figures)
- Closed-loop bandwidth about 3 MHz, phase margin at least 60 deg at typical.
- Sub-sampling gain Kss = Gm * A * tau / Tref, with Gm the pump's output current per volt of
  (sp - sn), A the tank's differential peak amplitude and tau the pulse width: target 1 to 3 uA/rad.
- Pump Gm 20 to 50 uS (first cut); pulse width 300 ps at ptrim = 8, about 150 to 600 ps over the
  code range. As built, with the pump's output mirrors at 5 units: Gm 129.5 uS and Kss 2.26 uA/rad
  at typ (sspd bench without mismatch, `signoff sim signoff/nossclk.toml sspd --corner typ
  --samples 0`, schematic); with the filter's R at 6 kohm (circuits/lpf.spice) the gain trim sets
  ptrim 7 at typ (about 270 ps), 6 at slow and 7 at fast (rtl/nossclk_trim.sv).
- Helper pump: 50 to 100 uA, with a dead zone of about half a reference period either side.
- Kvco 100 to 250 MHz/V in every band, 16 bands, adjacent overlap well above 30 % of a step.
