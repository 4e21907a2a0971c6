# The benches on the drawn cell's extraction: the bands move down, slow's top within 0.4 %

**Seen.** With the layout key of sspd_cp in signoff/nossclk.toml, every bench that holds the cell
simulates its capacitance-only extraction. Runs of one corner each (`signoff sim
signoff/nossclk.toml BENCH --corner C --out build/dev/lk_BENCH_C`; sspd with `--samples 0`),
against CI's clean-clone run of commit 4481f2f (schematic with the estimated wire loads,
build/signoff/nossclk/spec/values.csv and its run folders):

| figure | typ sch | typ ext | slow sch | slow ext | fast sch | fast ext |
|---|---|---|---|---|---|---|
| band_low (GHz, at most 9.8) | 9.27173 | 9.2139 | 8.91754 | 8.86878 | 9.64066 | 9.57601 |
| band_high (GHz, at least 10.2) | 10.67829 | 10.59203 | 10.31413 | 10.23873 | 11.03271 | 10.93413 |
| band_overlap (%) | 92.39 | 92.52 | 54.06 | 54.21 | 127.67 | 123.39 |
| vco target band, ctl (V) | 6, 0.4630 | 5, 0.4047 | 0, 0.4322 | 0, 0.8006 | 14, 0.6642 | 13, 0.6620 |
| bandwidth (MHz) | 3.18907 | 3.79293 | 3.66385 | 4.08437 | 4.46958 | 4.3764; 2.8002 with the kss fix |
| phase_margin (deg) | 59.5233 | 59.9171 | 59.7334 | 59.2647 | 59.8114 | 59.7713; 56.6609 with it |
| cold_lock (us) | 14.9305 | 14.0473 | 17.0342 | 15.7793 | 12.8062 | 11.8528; 17.1034 with it |
| jitter (ps, model estimate) | 0.219107 | 0.19696 | 0.244962 | 0.224603 | 0.190043 | 0.222666; 0.289438 with it |
| model lock: bank, ctl_lock_v (V) | 6, 0.4666 | 6, 0.7766 | 0, 0.4449 | 0, 0.7417 | 14, 0.6726 | 11.8528; 17.1034 with itPT |
| model kd_ua_per_rad | 1.48527 | 2.03856 | 1.69848 | 1.85631 | 3.1875 | 3.42223; 2.09733 with it |
| gain trim ptrim_code (preset's ptrim) | 7 (7) | 7 (7) | 6 (6) | 7 (6) | 7 (7) | 7 (7) |
| sspd phase_err_ps (nominal; sch: the open list) | +0.047 | -0.80727 | +2.344 | +1.6943 | -5.433 | -7.3455 |

Every band figure moved down by 0.5 to 0.9 %. band_low keeps 2.3 % of margin at fast (9.576
against 9.8 GHz), but band_high at slow, 10.2387 GHz against at least 10.2, is 0.38 % over its
limit: inside the 1 % at which the bank is to be re-centred. At slow the target (32 x 318.75 MHz =
10.2 GHz) is now met in band 0, the top band, at ctl = 0.80 V (0.43 V on the schematic), and the
model locks there at 0.74 V.

**Cause.** Not split here. The extraction adds wiring that the schematic's estimates did not carry
on the tank side of the sampler: 4.25 fF on each of vp and vn (no estimate) and 6.7 fF on each
follower source fp and fn (1 fF estimated), beside the junction areas that Magic measures finger
by finger (build/dev/lk_model_fast/netlists/sspd_cp.spice). The detector gain kd rises (by 37 % at
typ), which raises the model's bandwidth. At fast the first fast-corner figures came from kss
sweeps that held no zero (docs/notes/char-kss-sweep-placed.md); with the sweeps placed about the
zero, kd falls to 2.10 and the phase margin to 56.7 deg, 1.7 deg over its limit.

**Fix.** None here: the circuits and the layout are as they were, and the bank is not re-centred
(open: band_high at slow within 1 %). The loop's presets (benches/loop_presets.txt) were found on
the schematic; on the extraction the model's lock point moves by about +0.3 V of ctl at typ and
slow, so the loop bench's first lock pass will miss its target by more than 0.2 V of kvco and
probe again (benches/loop.sh), and it prints the preset line that fits the extraction.

**Runs.** vco: build/dev/lk_vco_typ, lk_vco_slow, lk_vco_fast (CPU 925, 727 and 1412 s); model:
build/dev/lk_model_typ, lk_model_slow, lk_model_fast (char_core_min 29.1 and 27.0 at typ and slow
against 18.4 and 17.6 on the schematic in CI); sspd: build/dev/lk_sspd_typ, lk_sspd_slow,
lk_sspd_fast (docs/notes/sspd-slide-placed.md). The loop bench was not run.
