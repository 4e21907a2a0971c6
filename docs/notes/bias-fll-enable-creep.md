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

## Follow-up: the creep at a held control voltage (typ)

Seen: the creep deck held ctl with `.ic` at vdd/2, while the hold divider's tap, with its foot
switch's drop (21.7 mV at typ), sits higher: 0.61085 V at typ, 0.58281 V at slow, 0.64057 V at fast
(operating point of the filter alone with hold high, benches/dev/creep.sh; slow and fast from
hand-written corner headers of the same libraries, build/dev/tap), 10.85 / 12.81 / 10.57 mV over
vdd/2. From vdd/2, ctl relaxes to the tap: C2 within the first 20 ns, then C1 through R and the
divider (about 0.46 us). Two short runs at typ (7 windows of 6 Tref, fll_en low, the reference
started at its mean, schematic), the frequency (nossclk_meas freq, less 32 fref) and ctl
(nossclk_meas mean) over the deck's windows of 8 Tref from 20 ns:

| window (ns) | 20 to 45.6 | 45.6 to 71.2 | 71.2 to 96.8 | 96.8 to 122.4 | move |
|---|---|---|---|---|---|
| ctl from vdd/2: f (MHz) | 33.4234 | 33.6826 | 33.6094 | 33.6102 | creep8 0.2592 |
| ctl from vdd/2: ctl (mV) | 602.920 | 603.128 | 603.273 | 603.456 | +0.54 (0.13 MHz at 246 MHz/V) |
| ctl from the tap: f (MHz) | 35.0201 | 35.1743 | 35.2652 | 35.1941 | creep8 0.2451 |
| ctl from the tap: ctl (mV) | 611.151 | 610.967 | 610.909 | 610.867 | -0.28 (-0.07 MHz) |
| both: vcc current (mA) | 10.275 | 10.252 | 10.243 | 10.239 | -0.036 |
| both: mean of ref (mV) | 596.03 | 596.42 | 596.78 | 597.10 | +1.07 |

Cause: ctl does relax when it starts at vdd/2 (+2.9 mV in the first 20 ns, +0.54 mV over the
windows), but that is not the creep: with ctl started at the tap, where it then stays within
0.3 mV, the frequency still rises by 0.25 MHz over the same windows, as it does from vdd/2 (0.26
MHz), while the two runs' ctl moves have opposite signs. The row's earlier 0.73 MHz at typ and
0.80 MHz at slow were read with the reference started at its peak (first section); with the
reference started at its mean, as the deck now does, typ reads 0.25 MHz over these windows (to
122 ns: the short run; the row's windows ran to 60 Tref, 192 ns, and the full run was not repeated). The
vcc current falling 36 uA and the reference buffer's mean rising 1.1 mV over the same windows, in
both runs alike, are what still moves; which block's settling moves the oscillator was not found.
Fix (benches/dev/creep.sh, creep.sp): the deck starts ctl and the filter's C1 node at the tap
(ctl0_v, from the filter's own operating point), so that its figure is the frequency's move at a
held ctl; the argument 'mid' keeps the old start, and the deck prints ctl's window means
(ctl_wJ_mv, d_ctl_mv) beside the frequency's. Slow and fast were not rerun.
Run: `signoff sim benches/dev/creep.toml creep_short --corner typ --out build/dev/hv_creeptap_typ`
(ctl from the tap) and `signoff sim benches/dev/creep.toml creep_short_mid --corner typ --out
build/dev/hv_creepmid_typ` (ctl from vdd/2); the 8-Tref window means of ctl, vcc current and ref
read with `nossclk_meas mean` on each run's creep_wave.txt.

## Follow-up: the creep read with the phase interpolated (pfreq)

Seen: the creep deck read each window's frequency with nossclk_meas freq, whole cycles between the
first and last crossings inside the window. With the sampler clocked the oscillator's frequency
moves within each reference period, so a window whose counted cycles do not span whole reference
periods reads that movement as a change (up to 0.71 MHz for a 2-Tref window slid by a sixteenth of
a period: docs/notes/meas-pfreq-window.md). The deck now reads nossclk_meas pfreq, the phase
interpolated at the window's own ends (8 Tref exactly; window 0 of the 6-Tref set, from t = 0,
still by freq). The same short run with ctl from the tap (`signoff sim benches/dev/creep.toml
creep_short --corner C -j 1 --out build/dev/creep_pf_C`, the tree of commit 893779e, the sampler
and pump cell extracted, the other blocks schematic), 8-Tref windows from 20 ns, MHz from 32 fref:

| corner | f8_w0 | f8_w1 | f8_w2 | f8_w3 | creep8_mhz | d_ctl_mv |
|---|---|---|---|---|---|---|
| typ | -28.989 | -29.024 | -28.953 | -28.945 | 0.079 | -0.55 |
| slow | -24.118 | -24.096 | -24.096 | -23.940 | 0.178 | -0.55 |
| fast | +3.466 | +3.298 | +3.492 | +4.104 | 0.806 | -0.30 |

Cause: at typ most of the 0.25 MHz read before was the whole-cycle count (0.079 MHz now, and slow
0.178 MHz: both under the 0.2 MHz aim). At fast the frequency rises steadily by about 0.8 MHz over
the last two windows (the 6-Tref windows from 3.31 to 4.41 MHz) while ctl stays within 0.3 mV
(-0.06 MHz at its gain) and every ib node within 0.4 mV: a drift that is neither ctl nor the bias
block, not found in this run. The creep deck's runs of the divider's shut-off at fast show the same:
the windows swing by +-0.55 MHz with nothing switched, a period of about 36 Tref
(docs/notes/div2_cml-lock-load.md), so the 0.8 MHz may be a slow oscillation rather than a drift.
Fix: the measurement only. Still open at fast (0.81 MHz against the aim of 0.2 MHz); the loop
follows a drift of 1 MHz in 100 ns with its 3.6 MHz bandwidth, but the open-loop presets of the
loop bench read their frequency in such windows (benches/loop_presets.txt).
