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

**Attempts (development copies of circuits/vco.spice under build/, not kept; fast corner, the
loop's preset, 0.6 fC kick, schematic).** The frequency is that of 1-Tref windows (window K from K
Tref, nossclk_meas freq), less 32 fref (MHz); Vce and amplitude maxima nossclk_meas peak:

| run | Vce max | amplitude max | f_t1 | f_t2 | f_t3 | f_t4 | f_t5 | f_t6 | f_t7 | f_t8 (25.6 to 28.7 ns) | amplitude in 26 to 28.9 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tree (vs0_fast) | 1.7495 V | 1.622 V | +6.50 | -0.69 | -1.06 | -1.17 | -1.24 | -1.28 | -1.30 | -1.32 | 0.8212 V |
| 1: kick (vs1_fast) | 1.7003 V | 1.563 V | -1.39 | -0.96 | -1.39 | -2.21 | -2.35 | -2.16 | -2.19 | -2.31 | 0.8220 V |
| 2: boost ramped in (vs2_fast) | 1.4156 V | 0.900 V | -28.0 | +1.01 | -1.21 | -1.51 | -1.57 | -1.60 | -1.62 | -1.63 | 0.8213 V |

1. A lead path onto the tail's gates: a second PMOS output of the detector's mirror (32 units,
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

**Fix.** None in the circuit. The vco bench prints start_vce_max_v and start_vce_band (benches/vco.sp
writes vce1, vce2 and vced into every band file from t = 0; benches/vco_post.sh reads them with
nossclk_meas peak; a band file without them fails the post).

**Frequency against time before any change (the tree), at the loop's presets** (1-Tref windows,
MHz from 32 fref; benches/dev/vco_start.sh, 0.6 fC kick, schematic). The largest Vce of these
start-ups (su_vce_max_v, nossclk_meas peak): 1.4872 V at 1.73 ns at typ, 1.3061 V at 3.18 ns at
slow, 1.7495 V at 1.26 ns at fast; the largest amplitude 1.182 / 0.833 / 1.622 V. No run after a
change exists: no change was kept.

| corner (bank, ctl) | f_t0 | f_t1 | f_t2 | f_t3 | f_t4 | f_t5 | f_t6 | f_t7 | f_t8 | run |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (6, 0.4496 V) | -97.82 | +3.80 | -0.50 | -1.14 | -1.50 | -1.73 | -1.87 | -1.93 | -1.94 | build/dev/vs0_typ |
| slow (0, 0.4037 V) | -179.31 | +13.45 | +0.51 | -0.09 | -0.19 | -0.34 | -0.44 | -0.51 | -0.57 | build/dev/vs0_slow |
| fast (13, 0.3340 V) | -109.26 | +6.50 | -0.69 | -1.06 | -1.17 | -1.24 | -1.28 | -1.30 | -1.32 | build/dev/vs0_fast |

**Run.** `signoff sim signoff/nossclk.toml vco --corner C --out build/dev/hv_vco_C` (start_vce_max_v);
`signoff sim benches/dev/vco_start.toml vco_start --corner C --out build/dev/vs0_C` (the start-up at
the preset; VS_VCO=FILE runs a variant of the block, VS_BANK / VS_CTL / VS_NW another code, control
voltage or length).
