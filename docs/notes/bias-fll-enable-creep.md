# bias: the oscillator's start-up creep came from the helper pump's enable, through the bias block

Seen: in the whole transistor loop at typ (benches/loop.sh) the free-running frequency crept by
about 2 MHz over the first hundreds of ns, and the ib nodes of the vcc-side blocks rose 3 to 8 mV
while the vcc mirrors' cascode bias vbpc fell some 15 mV with a time constant of about 250 ns. The
whole top run with the loop open (benches/dev/creep.sp: hold high, ss_en low, div_en high) showed:
- fll_en low throughout (old circuits, typ, 0 to 230 ns): every ib node and vbpc flat to 0.01 mV,
  the frequency over 8-Tref windows within 0.01 MHz from 45 to 173 ns. No creep without the helper.
- fll_en rising at 0.5 ns as in benches/loop.sp (old bias, div2_cml and outbuf; the other blocks as
  in the tree at the time): from 19-38 ns to 173-192 ns ib_sf +4.6 mV, ib_d1..ib_d3 +3.2 mV,
  ib_ob +4.4 mV, ib_cp +1.7 mV, vbpc -13.9 mV, while ib_fll fell from 1.03 V to 0.78 V.
Cause: not RF. The helper pump (fll_cp) opens its ib input when disabled, so ib_fll sits at vdd and
its 5-unit lv PMOS output is out of saturation. When fll_en rises, ib_fll falls towards 0.5 V, the
device re-enters saturation and its gate charge changes by some pC. In the old bias block that gate
hung on the sum diode MPs through 40 kohm, so the charge flowed into the sum node for about 1 us
(40 kohm with 7 pF of gate), and MPs also feeds the vcc side through MPx: every vcc output moved
with it. The bias block alone, ib_fll stepped from vdd to 0.5 V at 100 ns (hand-edited copies of the bench deck, not kept in the tree,
kick.sp, typ): ib_vco 49.83 uA before, 52.49 uA at 200 ns, 51.46 at 400 ns, 50.14 at 1 us; ib_cp
+2.6 %. vbpc, the cascode bias (31 kohm into the cascodes' 6 pF of gate), followed the NMOS
mirror's current, which is why it fell.
Fix (circuits/bias.spice): ib_cp and ib_fll each have a diode of their own (MPv, MPw), fed from the
NMOS mirror through hv cascodes; a step on ib_fll stays on MPw. The same step now leaves ib_vco at
49.8395 uA to 5 digits and ib_cp at 49.95 uA. The vcc outputs are plain hv PMOS mirrors (no
cascode, so no slow vbpc node); the dividers have a diode of their own as well
(docs/notes/bias-divider-switch-kick.md). Whole top, fll_en rising at 0.5 ns, new circuits: every
ib node within 0.4 mV over the same windows (ib_vco 0.13 mV).
With fll_en low and the new circuits (tree of about 07:51 and later), the frequency over 8-Tref
windows from 20 ns still moved by 0.73 MHz at typ and 0.80 MHz at slow (reference sine started at
its peak) and 0.22 MHz at fast (started at its mean), while vbp stayed within 0.015 mV and every ib
node within 0.4 mV: that remainder is not the bias block's (at slow idd rose 0.1 mA over the same
time: the AC-coupled reference buffer's self-bias settling is the suspect).
Still open: with fll_en rising, ib_fll itself (the helper pump's current) settles over about 1 us
(its 40 kohm gate filter, which the top's operating point needs: docs/notes/bias-top-operating-point.md).
Run: `signoff sim benches/dev/creep.toml creep_fll --corner typ --out build/signoff/bias-creepf-typ`
(new circuits; d_*_mv figures), `signoff sim benches/dev/creep.toml creep --corner typ --out
build/signoff/bias-creep-typ` (fll_en low: creep8_mhz), `signoff sim signoff/nossclk.toml bias
--corner typ --out build/signoff/bias-typ` (i_step_pct: ib_fll stepped from vdd to 0.5 V).
