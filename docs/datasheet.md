# nossclk datasheet (first landing)

Every figure here is from a simulation of the **schematic** (kit devices with junction areas and
estimated wire loads; nothing is drawn or extracted yet), at the corners of
signoff/nossclk.limits.toml: typ (tt, 1.2/1.5 V, 27 C, fref 312.5 MHz), slow (ss, 1.14/1.425 V,
125 C, wcs, fref 318.75 MHz), fast (ff, 1.26/1.575 V, -40 C, bcs, fref 306.25 MHz). The run that
gave each figure is `signoff sim signoff/nossclk.toml BENCH --corner C` (with `--samples 10`
where a row has mismatch), in build/signoff/nossclk.sim.BENCH/; the signed-off figures are those of
CI's `signoff run`, printed in its log. No figure here comes from the model, which is not built
yet, and no jitter or phase-noise figure is given: those will be model estimates from .noise and
simulated sensitivities, never the jitter of a noiseless transient.

## The loop at typical (transistors, benches/loop.sh)

| figure | typ | slow | fast |
|---|---|---|---|
| tail_err_ps (last 10 cycles), CI's bench | 4.37 (band 7) | 2.64 (band 1) | 7.38 (band 15) |
| tail_err_ps, earlier benches | 0.48 (band 8, detector at 12 ns); 8.65 (band 7, preset read 12 ns after start-up) | 5.93 (band 1, same) | did not finish in 40 minutes |
| fll_pulses in the tail | 0 | 0 | 0 |
| spur_dbc | -21.5 | -21.5 | -23.1 |
| power_mw (both supplies, div_en high) | 18.5 | 15.6 | 22.2 |

These are development runs of benches/loop.sh (schematic). After them the bench reads its preset
frequency 30 to 53 ns after start-up and enables the detector at 50 ns, because the oscillator's
frequency creeps up for tens of ns (docs/notes/loop-preset-drift.md); CI's run of this bench gives
the signed-off figures.

The lock transient (phase error at each sampling instant from the preset start) is
[plots/lock_typ.png](plots/lock_typ.png), from the loop bench at typ (schematic).

## Loop parameters (first cut)

| parameter | value | from |
|---|---|---|
| filter | R 12 kohm (rppd), C1 20 pF, C2 1.5 pF (cap_cmim) | circuits/lpf.spice; bench lpf: zero 0.79 MHz, pole 8.0 MHz, C1 + C2 21.6 pF |
| pulse width at trim code 8 | 295 / 415 / 214 ps (typ / slow / fast) | bench pulser |
| detector gain Kss at 300 ps | 1.37 / 0.74 / 2.03 uA/rad | bench sspd |
| Kvco near the preset | 240 / 241 / 205 MHz/V | bench vco, tuning curves |
| crossover, phase margin, closed-loop -3 dB | 2.0 MHz, 60 deg, 3.1 MHz | benches/loop_behavioural.sp (behavioural design aid, Kss 1.18 uA/rad, Kvco 150 MHz/V): not a signed-off figure |

The bandwidth and phase margin rows of the specification are the model's, after the gain trim;
the model is not built yet.

## Oscillator (bench vco, every band, real next stages on the tank)

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| band_low_ghz (ctl 0.2 V) | 9.322 | 8.945 | 9.713 | at most 9.8 |
| band_high_ghz (ctl 1.0 V) | 10.732 | 10.346 | 11.097 | at least 10.2 |
| overlap_pct (bands touching 9.8-10.2 GHz) | 91.2 | 49.4 | 115.9 | at least 30 |
| Kvco, band means (MHz/V) | 165-247 | 131-197 | 183-275 | |
| amplitude, differential peak (V) | 0.80-0.92 | 0.58-0.60 | 0.96-1.18 | |
| oscillator power (mW) | 2.60 | 2.33 | 2.98 | |

The tuning curves at typ are [plots/tuning_typ.png](plots/tuning_typ.png). Not met against the
block's own targets: the amplitude exceeds 1.0 V at fast (no amplitude control yet).

## Blocks

| block | main figures (typ / slow / fast) | bench |
|---|---|---|
| refbuf | edges 15 / 21 / 11 ps, duty 50.3 / 49.3 / 50.4 %, 0.93 mW at typ | refbuf |
| sspd_cp | static phase error -0.25 / +0.97 / -1.03 ps; under 10 mismatch samples -1.95..+2.53 / -2.63..+6.03 / -2.11..+1.04 ps; 1.69 mW at typ | sspd |
| pulser | tau at code 8: 295 / 415 / 214 ps; codes 0-15: 163-603 ps at typ, monotonic | pulser |
| lpf | zero 0.79 MHz, pole 8.0 MHz, hold to 0.578 V | lpf |
| div2_cml | divides at every corner and in 10 mismatch samples; 1.60 mW a cell at typ | div2_cml |
| div4_tspc | divides in both uses; duty 49.97 / 49.91 / 50.03 %; 233 uW at typ | div4_tspc |
| pfd_dz | dead zone 1.62 / 1.60 / 1.64 ns (lag), 1.66 / 1.64 / 1.68 ns (lead); 33 uW | pfd_dz |
| fll_cp | 61 / 59 / 64 uA, up/dn within 5.7 %; enable kick 0.2-0.3 mV; 435 uW enabled | fll_cp |
| lockcmp | window +-102.5 / -97.5..+102.5 / +-107.5 mV; 213 uW | lockcmp |
| outbuf | duty 50.00 %; under 10 mismatch samples 49.85-50.36 / 49.74-50.69 / 49.91-50.21 % (bench with an ideal 50 uA ib); with ib from the real bias block, as the bench now runs: 49.76-50.27 % at typ, 49.60-50.47 % over slow and fast; 6.1 mW | outbuf |
| bias | 49.0-50.0 / 46.6-47.9 / 51.9-53.1 uA over its eight outputs; 0.71 mW | bias |

The block figures above are from the blocks' own benches as reported in each circuit's header
comment; the signed-off ones are in CI's log.
