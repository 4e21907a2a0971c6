# Loop bandwidth after the trim: slow over the row once kss was read as in lock, and the spread over the crossings

**Seen.** Once kss at the trimmed code was read with the phase standing still
(docs/notes/char-kss-standing-phase.md), the model's bandwidth after the trim was 5.16 MHz at slow
(band 1, code 6), over the row's 5 MHz. The model bench was then run at the crossings of the supply
and temperature ends with tt, ss and ff. These are tt, ss and ff with both supplies low (vdd 1.14 V,
vcc 1.425 V) or both high (1.26 V, 1.575 V), at -40 or 125 C, at 312.5 MHz
(sweeps/nossclk_sweeps.toml). They ran on the tree of commit 3143b34, with the sampler and pump
extracted, as development runs of `signoff sim ... model --corner C`. The trimmed loop's bandwidth
at the code the logic sets (7, or 6 at or below band 2):

| set | band | bw_mhz | pm_deg |
|---|---|---|---|
| typ | 7 | 3.70 | 59.9 |
| slow | 1 | 5.16 | 57.5 |
| fast | 14 | 3.39 | 58.6 |
| tt_lv_cold / tt_lv_hot | 7 / 6 | 3.92 / 4.32 | 59.9 / 59.7 |
| tt_hv_cold / tt_hv_hot | 7 / 6 | 5.22 / 4.82 | 59.1 / 59.3 |
| ss_lv_cold / ss_lv_hot | 4 / 3 | 7.77 / 5.19 | 51.9 / 57.4 |
| ss_hv_cold / ss_hv_hot | 4 / 3 | 4.20 / 4.50 | 59.3 / 58.7 |
| ff_lv_cold / ff_lv_hot | 11 / 10 | 4.07 / 4.77 | 59.6 / 59.9 |
| ff_hv_cold / ff_hv_hot | 11 / 10 | 3.65 / 5.75 | 59.1 / 59.4 |

ss_lv_cold's block runs needed two changes in a development copy of benches/blockruns.sh before
its model could run. Its divider run gave no fb_clk, and every band's curve fell by up to 1.1 MHz
from 0.9 to 1.0 V, which the script and the model refuse. Neither change touched kss. Five sets lie
over 5 MHz. The spread is 3.39 to 7.77 MHz, and 3.39 to 5.75 without ss_lv_cold.

**Cause.** The loop gain goes as the detector's charge per radian, kss tau, times Kvco and R. At
slow the fixed code 6 at the top bands gave too much of it once kss was read as the locked loop
sees it. Over the crossings the gain spreads from several sources at once. The detector's
effective transconductance, kss over the held slope, spread 1.3e-4 to 2.6e-4 A/V over the sets
(2.4e-4 at ss_lv_cold), with no corner trend. Kvco at the lock point spread 184 to 259 MHz/V, and
R 5.3 to 6.7 kohm. The pump's mirrors settle only 0.86 ns (DN) and 1.9 ns (UP) after the hold edge
(circuits/pump.spice), so the pump integrates its own settling through the pulse. What it
delivers then depends on how far the mirrors get in the pulse, on the state the cycles before left
them in, and on a charge that does not scale with the held difference. That charge sets the zero,
and the charge-phase line is curved there, so a lower code moved the zero along that curve
instead of scaling the gain (attempt 1). A pump that settles made the charge follow the code, but
it left the spread (attempts 2 and 3): the pump's settling is not the whole of it.

**Attempts.**
1. *A lower trim code on that cell.* The model's trim table scales kss with the width. It put every
   set but ss_lv_cold inside the rows at code 4 (3 at or below band 2). Standing runs at code 4
   (copies of the block runs' code-7 decks at 0.7 V, with the code and the step instant changed)
   gave these charges per radian against code 7:

   | set | code 7 | code 4 | zero, code 7 to 4 |
   |---|---|---|---|
   | typ | 6.54 fC/rad | 7.10 (+9 %) | +1.85 to +2.85 ps |
   | fast | 6.78 | 8.44 (+24 %) | -4.68 to -3.76 ps |
   | tt_hv_cold | 9.43 | 14.09 (+49 %) | +3.23 to +4.30 ps |
   | ff_hv_hot | 10.6 | 8.85 (-17 %) | -3.35 to -2.96 ps |
   | slow, code 6 to 3 | 7.54 | 6.46 (-14 %) | +4.12 to +4.72 ps |

   So a shorter pulse gave more gain at three of five sets. No code rule can centre a gain that
   does not follow the code. Not kept.
2. *A pump that settles, pulsed from the hold edge as before* (schematic with estimated wire
   loads). The sizes were the candidate fE of docs/notes/sspd-settle-in-pulse.md, with its 5 kohm
   sampler bleed. The pump settles 220 to 280 ps after the hold edge, inside a pulse that starts
   about 50 ps after it. At code 7 the bandwidth was 1.5 to 1.7 MHz at five sets, PM down to
   51.8 deg. At code 12 (TRIM_CODE 12) the runs gave typ 3.31, slow 2.84, ss_lv_hot 2.77,
   tt_hv_cold 3.38, fast 2.49 and ff_hv_hot 2.04 MHz, with PM 54.9 deg at fast and 52.1 deg at
   ff_hv_hot. lock_us reached 19.4 us at ff_hv_hot. The part of the pulse that sees a settled
   current still varies with the corner. Not kept.
3. *The same pump with the pulse started once it has settled* (circuits/pulser.spice's delayed
   reference: 0.30 / 0.40 / 0.53 ns after the hold edge at fast / typ / slow; schematic with
   estimated wire loads, codes 7 and 6 as before). The charge is the settled current times the
   width. At five sets it gave fast 3.02 MHz (57.3 deg), slow 3.23 (59.7), ss_lv_hot 3.51 (59.6),
   tt_hv_cold 3.76 (59.7) and typ 4.07 (59.7). That is a spread of 1.35, against 1.54 for the
   same five sets on the old cell. The cell, its layout (DRC and LVS passed; 96.6 x 28.8 um) and
   the pulser went into commit ce2c6a4.
   On the extraction (the cell drawn anew, commit ce2c6a4; `bash benches/sweeps.sh crossings`,
   development runs, seven sets) the pump was slower than on the schematic. At codes 7 and 6 it
   gave slow 2.77, typ 2.53, ss_lv_hot 2.80, fast 2.61 (55.6 deg), tt_hv_cold 3.07, ff_hv_cold 2.92
   and ff_hv_hot 1.99 MHz (51.6 deg). With the charge now following the width, the model's trim
   table puts the seven at code 12 (11 at or below band 2) at 2.81 (ff_hv_hot) to 4.85 MHz
   (tt_hv_cold): a spread of 1.73, no narrower than the old cell's. The operating point at
   ss_hv_cold and ss_lv_cold failed with every solver, and lock_us rose to 19.2 us at ff_hv_hot.
   Not kept: commit f370926 restores the cell of commit 3143b34. The Kvco and filter spreads, and
   the sampler's slope against the pulse width, are left whatever the pump does.
4. *A lower code at the top bands only* (kept). The slow corner lands on the top bands, where its
   gain is the highest, and at slow the charge does fall with the code. Standing runs at slow, ctl
   0.7 V, copies of its block runs' decks as in attempt 1, give 7.54 / 7.06 / 6.90 / 6.46 / 6.03
   fC/rad at codes 6 / 5 / 4 / 3 / 2, and at 0.5 V 5.85 fC/rad at code 6 against 4.73 at code 3.
   Code 3, a factor of about 0.84, puts slow near 4.3 MHz. The rule's code at or below TRIM_BAND is
   now its own parameter, TRIM_CODE_LOW = 3. The other bands keep TRIM_CODE = 7: typ's and fast's
   gain does not follow a lower code (attempt 1). No crossing lands at or below band 2, so the rule
   moves none of them.

**Fix.** rtl/nossclk_trim.sv: target = TRIM_CODE_LOW (3) at or below TRIM_BAND (reset 2), else
TRIM_CODE (7). benches/trim_code.sh reads both parameters, so the block runs measure kss at code 3
at slow, and benches/loop_presets.txt's slow line runs at code 3. The cell is unchanged.

**Result** (the model bench at the fifteen sets on the tree of commit 2a3a5ff, the sampler and pump
extracted: docs/sweeps/crossings.md). typ 3.70 MHz (59.9 deg), slow 4.43 MHz (58.8 deg, code 3)
and fast 3.39 MHz (58.6 deg): the specification's corners meet the row. Nine crossings lie
inside it. Three lie over 5 MHz, all at code 7: ss_lv_hot 5.19 (band 3), tt_hv_cold 5.22 (band 7)
and ff_hv_hot 5.75 (band 10). ss_lv_cold's block runs stop before the model (as in Seen). These
stand in signoff/pending (trim_bandwidth_spread, crossing_ss_lv_cold) with the four attempts above.
The transistor loop at slow at code 3 (the loop bench, a development run on the same tree) held
4.11 ps over its last 10 cycles, against 3.64 ps at code 6: the zero moved with the code, as in
attempt 4. Its spur was -44.7 dBc, the helper gave 0 pulses, and the model's step agreed within
19.3 %.

**Run.** `bash benches/sweeps.sh crossings` (docs/sweeps/crossings.md) for the fifteen sets on the
extraction with the rule of attempt 4. The attempts' runs were development runs of `signoff sim ... model --corner C
--schematic -D wireload=circuits/wireload.spice` in a development tree. They are not kept.
