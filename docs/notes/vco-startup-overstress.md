# vco: the start-up's Vce overshoot from the operating point, which the amplitude control cannot catch

**Seen.** From the DC operating point the amplitude control's boost is fully on (no swing, so xqr
carries the whole detector current and xpa adds 2.25 times it into the tail's diode: the tail
runs at about 3.2 times its ib-only value), and the tank swings far past the held amplitude before
the control takes the boost away. The vco bench now prints the largest Vce of a core or detector
HBT over the whole of every run from its operating point (start_vce_max_v, nossclk_meas peak over
the band runs from t = 0, 60 fC kick; schematic, this tree):

| corner | start_vce_max_v (band) | vce_max_v (windows, settled) | run |
|---|---|---|---|
| typ  | 1.5413 V (band 15) | 1.3414 V | `signoff sim signoff/nossclk.toml vco --corner typ --out build/dev/hv_vco_typ` |
| slow | 1.3673 V (band 15) | 1.2732 V | `... vco --corner slow --out build/dev/hv_vco_slow` |
| fast | 1.7698 V (band 15) | 1.4193 V | `... vco --corner fast --out build/dev/hv_vco_fast` |

against the npn13G2 model's 1.6 V; band_low, band_high and band_overlap of those runs are those of
CI's clean-clone run of commit 58866e9 to the printed digit (9.27173 / 10.67829 GHz / 92.39 % at
typ, 8.91754 / 10.31413 / 54.06 at slow, 9.64066 / 11.03271 / 127.67 at fast; at fast also a run
of the tree before the bench's change, build/dev/hv_vco0_fast, whose post then failed on its band
files without the Vce columns, as it must). At the loop's fast preset (code 13, ctl 0.334 V; development deck
benches/dev/vco_start.sh, the vco bench's circuit, the start run's 0.6 fC kick, to 9 Tref):

(the amplitude, pk and ib below are the largest or mean sample in 0.25 ns bins from t, read from
the run's waveform vs_wave.txt with awk, a development reading; Vce and the largest amplitude are
nossclk_meas peak on the same file)

| t (ns) | 0.25 | 0.5 | 0.75 | 1.0 | 1.25 | 2.0 | 3.0 | 4.0 | 5.0 | 6.0 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| amplitude (V, peak of v(tp) - v(tn) in 0.25 ns) | 0.37 | 1.05 | 1.56 | 1.62 | 1.62 | 1.49 | 1.21 | 0.99 | 0.85 | 0.79 | 0.82 |
| pk (V, mean) | 0.511 | 0.537 | 0.718 | 0.826 | 0.843 | 0.782 | 0.678 | 0.599 | 0.553 | 0.537 | 0.544 |
| ib (V, the tail's diode) | 0.364 | 0.364 | 0.356 | 0.351 | 0.346 | 0.336 | 0.324 | 0.315 | 0.310 | 0.314 | 0.313 |

Vce reaches 1.7495 V at 1.26 ns (`signoff sim benches/dev/vco_start.toml vco_start --corner fast
--out build/dev/vs0_fast`).

**Cause.** The swing grows from nothing to 1.56 V within 0.75 ns, while the detector's pk only
starts to rise at 0.5 to 0.75 ns, and the tail's gates (about 6 pF behind the 5-unit diode and the
150 ohm filter) then take about 5 ns to fall the 50 mV from the boosted to the held current. No
feedback from the detector can act before the swing has reached the boosted tail's own level: the
overshoot is set by the tail current at the operating point, not by the loop's speed.

**Attempts 1 and 2 (development copies of circuits/vco.spice under build/, not kept; fast corner,
the loop's preset, 0.6 fC kick, schematic).** The frequency is that of 1-Tref windows (window K from K
Tref, nossclk_meas freq), less 32 fref (MHz); Vce and amplitude maxima nossclk_meas peak:

| run | Vce max | amplitude max | f_t1 | f_t2 | f_t3 | f_t4 | f_t5 | f_t6 | f_t7 | f_t8 (25.6 to 28.7 ns) | amplitude in 26 to 28.9 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tree (vs0_fast) | 1.7495 V | 1.622 V | +6.50 | -0.69 | -1.06 | -1.17 | -1.24 | -1.28 | -1.30 | -1.32 | 0.8212 V |
| 1: kick (vs1_fast) | 1.7003 V | 1.563 V | -1.39 | -0.96 | -1.39 | -2.21 | -2.35 | -2.16 | -2.19 | -2.31 | 0.8220 V |
| 2: boost ramped in (vs2_fast) | 1.4156 V | 0.900 V | -28.0 | +1.01 | -1.21 | -1.51 | -1.57 | -1.60 | -1.62 | -1.63 | 0.8213 V |

1. A phase-advance path onto the tail's gates: a second PMOS output of the detector's mirror (32 units,
   8 times xpd) into a divider (10.6 / 2.5 kohm rppd, its open level 0.19 vcc, so that the lv PMOS
   sees under 1.32 V) and 0.4 pF from there onto ibf, so that the boost's removal reaches the tail
   at once instead of through the diode. DC-inert on every existing node, but it acts only once pk
   has moved: Vce fell only from 1.75 to 1.70 V, and the frequency at 26 to 29 ns moved by 1.0 MHz
   (the amplitude there within 1 mV): not kept.
2. A soft start, as an experiment only: the boost's PMOS (xpa) fed from an ideal source that holds
   it off at the operating point and ramps it in from 0.2 to 5.2 ns (`VS_VCO=build/dev/vco_v2.spice
   signoff sim benches/dev/vco_start.toml vco_start --corner fast --out build/dev/vs2_fast`). The
   overshoot is gone (Vce 1.416 V, its settled level), but the frequency at 26 to 29 ns sits 0.31 MHz
   under the tree's with the same amplitude (0.8213 against 0.8212 V), more than the 0.1 MHz that the
   loop's presets allow, and a real soft start needs an enable or a supply ramp that the block does
   not have (its ports are ctl, the bank, the tank, ib and vcc): not a circuit.

Both moved the frequency after 24 ns without moving the settled amplitude: some slow node of the
bench (the rppd bias taps, the sampler's switch-input bias) remembers the first nanoseconds, so the
loop's presets (benches/loop_presets.txt) depend on the start-up itself. And the vco bench reads its
band figures in W1, from t1 = 1.25 Tref + 0.3 ns (about 4.3 ns), inside the amplitude's settling
(in the start-up at the fast preset above, the amplitude falls from 0.96 to 0.83 V across W1's
span, 4.3 to 7.5 ns): any change of the
first nanoseconds moves band_low, band_high and band_overlap in their printed digits. A repair
needs the tail to be small at the operating point (a soft start from an enable or the bias block's
own start) and then the presets and the bench's windows read again.

**Attempts 3 and 4, at the presets that benches/loop_presets.txt holds now** (typ code 7, ctl
0.7496 V; slow code 1, 0.6873 V; fast code 14, 0.6183 V). Development deck benches/dev/vco_start.sh
(VS_VCO=FILE, the start run's 0.6 fC kick, to 9 Tref; the sampler and pump cell's schematic), then
the vco bench itself (the cell extracted). Amplitude: the largest |v(tp) - v(tn)| of the run
(su_amp_max_v), and the held level as sqrt(2) times the rms of v(tp) - v(tn) over 20 to 29 ns (awk
on vs_wave.txt, a development reading); f_t8: window 8 (25 to 29 ns), MHz from 32 fref. The tree's
runs: build/dev/vs0_C.

3. A start gate on the detector's own bases (build/dev/vco_v3.spice, not kept): a tap vl = vd +
   0.05 V in the string, two more npn13G2 Nx=1 with bases on bd1 and bd2 and one at vl on their
   own emitter node (9 kohm, 0.3 pF), whose vl side (x2, a PMOS mirror into pm) holds the whole
   boost off until the swing passes about 0.25 V. At fast: Vce 1.4609 V (tree 1.7966 V), largest
   amplitude 1.027 V; but the two added bases load bd1 and bd2 (less detector swing, more tank
   capacitance): held at 0.95 V against the tree's 0.83 V, and f_t8 -15.85 MHz against -1.01 MHz
   (vs3_fast). Not kept. Nor can the operating point's tail be the ib-only tail: with the boost
   cut (xpa's gate on vcc, build/dev/vco_vA.spice) the slow corner did not start at all (largest
   amplitude 4.6 mV over 29 ns, vsA_slow).

   How much tail the operating point needs (xpa's m cut, no hold; the boost at the operating
   point is m/4 times xqr's current, about 57 uA):

   | xpa m | boost (x xqr) | slow, code 1, 0.6 fC | fast, code 14, 60 fC |
   |---|---|---|---|
   | 9 (tree) | 2.25 | 0.90 V at 2 ns (vs0_slow) | Vce 1.80 V (the bench's band 15) |
   | 4 | 1.0 | 0.40 V at 5 ns, held at 0.49 V (the whole boost then too little; vsB4_slow) | |
   | 3 | 0.75 | 0.35 V only after 12 ns (vsB3_slow) | Vce 1.463 V, amplitude 1.039 V (vsB3_fastbig) |
   | 0 | 0 | no start in 29 ns (vsA_slow) | |

4. A start-up hold (build/dev/vco_v4.spice; it meets the vco bench's conditions at the three
   corners, but moves the settled frequency by 1.2 MHz at slow: not kept). The boost at the
   operating point is about 1.0 instead of 2.25 times xqr's current, and the tank side of the
   detector releases the rest. xqd1 and xqd2 return their current through an lv PMOS diode xpq
   instead of vcc; xpkd on 67 kohm to gnd draws about 15 uA (14 at slow), and xpk sources 2.25
   times it into pm, so that xpd carries xqr's 57 uA less about 32 uA; once the swing nears the
   held level, xqd1/2's current times 4 (xpqm) lifts gk to vcc and xpk is off (gk within 9 mV of
   vcc at fast and 16 mV at slow once settled; released between 6 and 10 ns at slow). The lines,
   in place of the tree's xqd1 and xqd2 and after xpa:

       xqd1 qc bd1 pk gnd npn13G2 Nx=1
       xqd2 qc bd2 pk gnd npn13G2 Nx=1
       xpq qc qc vcc vcc sg13_lv_pmos w=1u l=0.26u ng=1 m=16
       xpqm gk qc vcc vcc sg13_lv_pmos w=1u l=0.26u ng=1 m=64
       xpkd gk gk vcc vcc sg13_lv_pmos w=1u l=0.26u ng=1 m=4
       xpk pm gk vcc vcc sg13_lv_pmos w=1u l=0.26u ng=1 m=9
       xrgk gk gnd gnd rppd w=0.5u l=126u

   Development deck at the presets (v4: build/dev/vs4_C; the tree: vs0_C):

   | corner | Vce max | amplitude max | held amplitude (20 to 29 ns) | f_t8 (MHz) |
   |---|---|---|---|---|
   | fast | 1.7966 -> 1.4807 V | 1.683 -> 1.086 V | 0.8260 -> 0.8278 V | -1.012 -> -1.890 |
   | typ | 1.5184 -> 1.3304 V | 1.266 -> 0.784 V | 0.7567 -> 0.7589 V | -1.190 -> -1.117 |
   | slow | 1.3320 -> 1.2305 V | 0.896 -> 0.665 V | 0.6536 -> 0.6548 V | -0.019 -> -1.841 |

   At fast in band 15 from the band runs' 60 fC (the bench's worst band): Vce 1.4877 V, amplitude
   1.102 V, and xqd1's base-collector voltage at most 0.44 V forward (vx4_fast15, a copy of the
   deck that also saves qc and gk); at the slow preset 0.25 V (vx4L_slow). With no kick at all
   (the reference's own disturbance, as in the loop bench) the slow corner starts as from 0.6 fC
   (0.48 V at 5 ns, 0.66 V at 13 ns; vk4_slow).

   The vco bench with attempt 4 in circuits/vco.spice of a development tree (`signoff sim
   signoff/nossclk.toml vco --corner C --out build/dev/hv4_C`, the sampler and pump cell
   extracted, all = 0); before: the rows' figures of CI's clean-clone run of commit 575c2ff (the
   datasheet's run 1), and start_vce_max_v of the open list (all = 1 runs of commit d903e33; the
   circuit has not changed since):

   | corner | band_low (GHz) | band_high (GHz) | band_overlap (%) | start_vce_max_v (band) | amp_min_v to amp_max_v (attempt 4) | vco_power_mw (attempt 4) |
   |---|---|---|---|---|---|---|
   | fast | 9.64922 -> 9.64941 | 11.04441 -> 11.04287 | 124.13 -> 123.7 | 1.80 -> 1.4836 V (15) | 0.83426 to 0.8729 V | 2.3093 |
   | typ | 9.28694 -> 9.28979 | 10.70392 -> 10.70184 | 91.79 -> 89.35 | 1.56 -> 1.3400 V (15) | 0.7693 to 0.78309 V | 2.4413 |
   | slow | 8.94122 -> 8.93170 | 10.35085 -> 10.34819 | 55.11 -> 67.57 | 1.38 -> 1.2503 V (15) | 0.62633 to 0.66814 V | 2.4938 |

   With every band (`--at all=1`, build/dev/hv4a_fast and hv4a_slow): fast 0.83426 to 0.8729 V over
   the 16 bands (the open list had 0.957 V: window W1, 4.3 to 7.5 ns, read the tail of the
   overshoot's decay, which W2 did not: 0.859 V in band 15), start_vce_max_v 1.4836 V,
   su_vce_max_v 1.4419 V, startup_ns 1.2446; slow 0.62519 to 0.66814 V, start_vce_max_v 1.2591 V
   (band 14), su_vce_max_v 1.2465 V, startup_ns 9.581 (the tree's start at the slow preset
   reached 0.90 V within 2 ns, vs0_slow).

   What attempt 4 moves besides the overshoot (why it is not kept, and what a take of it needs):
   - The settled frequency: -1.20 MHz at slow. At the loop's preset the frequency sits within
     about 1 MHz of 32 fref, where the clocked sampler's load pulls it by the phase it meets
     (development runs of 283 ns: the tree held +0.24 MHz from 150 ns, vs0LL_slow; attempt 4 at
     the same ctl went -1.84 MHz at 25 to 29 ns, -1.00 at 130 ns and -1.63 at 283 ns, still
     moving, vs4LL_slow; attempt 4 at ctl + 5.6 mV settled at 0.00 MHz, vs4LLc_slow; the tree at
     ctl - 5.6 mV went -1.37, -1.78 at 130 ns and -1.08 at 283 ns, vs0LLc_slow). So the settled
     frequencies were compared in code 3 (196 MHz under 32 fref, the pull averaged out; `VS_BANK=3
     VS_NW=30`): mean of windows 10 to 29, -196.093 MHz for the tree (vs0b3_slow) against -197.291
     for attempt 4 (vs4b3_slow), the held amplitude after 40 ns 0.6507 against 0.6533 V. The
     tree with only xqd1/2's collectors moved 0.44 V under vcc (an ideal source, no hold;
     build/dev/vco_diag.spice, vsdb3_slow): -197.307 MHz over windows 10 to 19 (the tree -196.179,
     attempt 4 -197.410 over the same windows) and 0.6534 V. The settled change is the detector's
     lower collector voltage, which lifts the held swing by 0.4 % (and the swing moves the
     frequency), not the hold; which of the HBT's effects does it was not separated.
   - The held amplitude: +1.8 / +2.2 / +1.2 mV at fast / typ / slow at the presets (0.2 to 0.4 %,
     the table above).
   - The frequency at the presets in window 8 (25 to 29 ns): -0.88 / +0.07 / -1.82 MHz at fast /
     typ / slow: the loop's presets (ctl and reftd, benches/loop_presets.txt) would have to be read
     again by the loop bench.
   - The start-up at slow: the whole boost comes in only once the swing nears the held level, and
     the tail then follows through its 5 ns gate filter; the start run's 90 % point moves to 9.6 ns
     (startup_ns), the band runs' W1 at slow read 0.626 to 0.634 V (the open list's 0.651 to
     0.694 V before) and kib_mhz_ua 1.21 MHz/uA (read in W1). The model bench's block runs assume a
     settled amplitude at slow by 4.5 ns (benches/char/tune.sp, its ctl ramp from 7.9 ns;
     benches/char/isf.sp, its first kick at 8 ns): they would move at slow; not run here.
   - Power: about +0.03 mW, xrgk's 22 uA once gk sits at vcc (vco_power_mw 2.4413 at typ).

   A take of attempt 4 needs the detector's collectors back at vcc (the tank side's current sensed
   without lowering their Vce, or the held level trimmed back at every corner), and then the
   loop's presets and the model bench's slow block runs read again. Not tried: a hold that leaves
   the settled circuit as it is, e.g. extra diode units on ib switched in while xqr's current (a
   mirror from pm, gate load only) stays near its no-swing value; it needs a reference that
   follows that value over the corners (xqr's full current is (vb - Vbe)/9 kohm).

**Fix.** None in the circuit. The vco bench prints start_vce_max_v and start_vce_band (benches/vco.sp
writes vce1, vce2 and vced into every band file from t = 0; benches/vco_post.sh reads them with
nossclk_meas peak; a band file without them fails the post). (With attempt 4's xqd1/2 collectors
at qc, about vcc - 0.5 V, vced = vcc - v(pk) would read about 0.5 V over their own Vce.)

**Frequency against time before any change (the tree), at the loop's presets of that time**
(1-Tref windows, MHz from 32 fref; benches/dev/vco_start.sh, 0.6 fC kick, schematic). The largest Vce of these
start-ups (su_vce_max_v, nossclk_meas peak): 1.4872 V at 1.73 ns at typ, 1.3061 V at 3.18 ns at
slow, 1.7495 V at 1.26 ns at fast; the largest amplitude 1.182 / 0.833 / 1.622 V. (The runs of
attempts 3 and 4 above are at the presets that benches/loop_presets.txt holds now.)

| corner (bank, ctl) | f_t0 | f_t1 | f_t2 | f_t3 | f_t4 | f_t5 | f_t6 | f_t7 | f_t8 | run |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (6, 0.4496 V) | -97.82 | +3.80 | -0.50 | -1.14 | -1.50 | -1.73 | -1.87 | -1.93 | -1.94 | build/dev/vs0_typ |
| slow (0, 0.4037 V) | -179.31 | +13.45 | +0.51 | -0.09 | -0.19 | -0.34 | -0.44 | -0.51 | -0.57 | build/dev/vs0_slow |
| fast (13, 0.3340 V) | -109.26 | +6.50 | -0.69 | -1.06 | -1.17 | -1.24 | -1.28 | -1.30 | -1.32 | build/dev/vs0_fast |

**Run.** `signoff sim signoff/nossclk.toml vco --corner C --out build/dev/hv_vco_C` (start_vce_max_v);
`signoff sim benches/dev/vco_start.toml vco_start --corner C --out build/dev/vs0_C` (the start-up at
the preset; VS_VCO=FILE runs a variant of the block, VS_BANK / VS_CTL / VS_NW another code, control
voltage or length).
