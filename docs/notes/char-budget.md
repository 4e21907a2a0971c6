# The block characterisation's cost a corner

Seen: `signoff sim signoff/nossclk.toml blocks --corner typ` (the configuration's text is in
model/PARAMS.md), schematic, with the script of commit 119347a: 16 tune runs (the code-8 run 3.8
times as long, for the ib sensitivity), tau at 5 ps steps, kss at 2 ps, the dead zone at 10 ps,
the divider chain over 60 ns at 2 ps. Its cost was about 22 core-minutes a corner (char_core_min;
13.08 on an earlier tree with fewer runs); on the tree of 18:00 UTC, a busy machine (the load
average 9 to 14 on 8 cores), the same script did not finish within the bench's 30 minutes
(build/dev/blk0_typ of the main tree: 1213 CPU seconds in the 19 runs it finished, tune 855, isf
112, tau 152, ctl 7, with kss, the dead zone and the divider chain still to run). The aim is at
most 5 core-minutes a corner.

Cause: every run that carries a tank signal needs 1.8 to 2 ps steps (50 a cycle), and the device
evaluation dominates each step (84 % of a tune run's CPU is "load" time in ngspice's accounting;
the sparse solve 12 %), so CPU is steps times devices. Sixteen tune runs of the top's load cost the
most; after them the decks that step at 2 to 5 ps where only some of them need it.

Fix (benches/blockruns.sh, benches/char/; each change measured at typ against the run it replaced,
on the same tree):

| change | run(s) | CPU before -> after (s; runs of 18:20 to 18:45 UTC, load average 9 to 14) | what moved |
|---|---|---|---|
| bands 0 and 15 measured, the other bands derived (1/f^2 linear in the code), then every band whose derived curve comes within 0.2 % of 32 fref measured too (typ: 6 and 7) | tune | 16 runs, 855 -> 4 runs, 168 | derived curves within 6 MHz of the 16 measured (model/PARAMS.md, tune) |
| the ib sensitivity moved from a code-8 tune run (3 windows of 2 Tref, 22 ns) to the end of the isf run (3 windows of 1.6 ns, the sampler holding, at the lock point) | tune8, isf | tune8 152 (a plain band about 45) -> isf 131 (112 before) | +0.15 MHz/uA at the lock point (small; its sign has changed between trees) |
| tau at 10 ps steps (no tank signal) | tau | 150 -> 90 | every code within 0.06 % |
| kss at 3 ps (33 steps a cycle of the stand-in) | kss x 4 | 136 -> 91 each | kss -0.4 %, ioff +0.05 %, held difference within 1 mV |
| dead zone at 20 ps | pfd | 134 -> 94 | lag -0.8 ps, lead -4.1 ps (the sweep's step is 5 ps) |
| lock window at 10 ps | lockwin | 30 -> 16 | the same decision in all 20 cycles |
| divider chain at 3 ps, 46 ns after en (a second run to 90 ns only if no valid edge by then) | divstart | 258 -> 115 | chain 21.01 ns against 21.29 ns |
| `.options klu` in every transient deck (never in ctl or the .noise decks) | all transients | tune0 51.4 -> 48.7 (run side by side) | |

Tried and not used: a ramp of 1.5 reference periods in tune (-20 % of a tune run) moved band 6's
curve by -20 MHz at 1.0 V and +10 MHz at 0.2 V (the fit's hold-track split loses its support);
kss with five phases (-3 .. +9 ps, -18 % of kss) gave kss 12 % lower at 0.5 V at the same phases
(the cycles before a reading change its charge: docs/notes/char-kss-history.md); kss in one run,
ctl stepping by 0.2 V between four seven-phase sweeps (197 s against about 340 for the four runs):
the first sweep matched its separate run to every digit, the later three gave charges that are not
monotonic in phase and kss of the wrong sign at 0.5 and 0.7 V. The store of
block runs keyed on a SHA-256 of each deck (a development branch, not merged): the benches share
no results, so it does not apply.

Found on the way: the isf run's kicks were one 1 mA step (a pulse width of 0 in ngspice 45 lasts
the whole run), so pn_vco_dbc_hz was not an estimate of anything until this change
(docs/notes/char-isf-kick-width.md).

Result (typ, schematic, the tree of 18:00 UTC, build/dev/blk3_typ, the load average 9 to 10):
char_core_min = 15.91 (955 CPU seconds over 18 runs): kss 337 (four runs), tune 168 (four runs),
isf 131, divstart 116, tau 89, pfd 74, lockwin 14, the rest 36. In that run the tune0 deck (the
same as before but for KLU) cost 41.1 s, against 36.2 s in the first minutes of the baseline run
and 51.9 s at 18:20 UTC: the same runs on the baseline's lighter load would come to about
13.3 core-minutes.

The baseline for comparison: the runs of build/dev/blk0_typ (main tree, 19 runs finished before
the time-out) copied to build/dev/base/typ and finished there by the script of 119347a, run with the
environment signoff sets and LIB_REUSE=1 (the netlist the same file): char_core_min = 30.93 over 30 runs (loads of 18:05 to
19:00 UTC). params.txt key by key, baseline -> this script: every tune point within 10 MHz
(band 8: derived here, and that run had held ctl 22 ns longer; bands 0, 6, 7 and 15 the same
decks); tau within 0.06 %; kss within 0.95 % and ioff within 3.2 % (at 0.3 V; 0.05 to 0.9 %
elsewhere); lock_window_s +0.08 %; fll_dz_lag_s -0.05 %, fll_dz_lead_s -0.25 %; div_start_s
-0.36 %; sampler_v_per_rad -0.08 %; hold, lpf, ctl_extra, leak, fll currents and the noise keys of
noise.sp and refnoise.sp identical. Two keys changed on purpose: pn_vco_dbc_hz (-48.4 / -77.9 /
-105.0 / -127.3 -> -57.6 / -80.8 / -101.4 / -121.4 dBc/Hz at 10 kHz .. 10 MHz: the kicks are kicks
now, docs/notes/char-isf-kick-width.md) and sens_vco_ib_hz_per_a (+0.344 -> +0.152 MHz/uA: now at
the lock point, band 6 at 0.467 V, the sampler holding, 20 ns after the start; before, band 8 at
0.6 V with the sampler switching, in windows 2 to 22 ns after the start while the frequency still
drifted by tens of MHz; the same isf deck without the step reads 0.087 MHz of drift residual
against the step's 1.52 MHz).

`build/model/nossclk_model run --params ...`, baseline -> this script: bw_mhz 3.880 -> 3.873
(-0.18 %), pm_deg 59.643 -> 59.643, lock_us 13.01 -> 13.01, bank_code 6 -> 6, ctl_lock_v 0.4666 ->
0.4666, ptrim_code 0 -> 0, jitter_ps 0.179 -> 0.217 (jitter_vco_ps 0.105 -> 0.179 and
jitter_bias_ps 0.086 -> 0.038: the two keys above).

slow and fast with this script (`signoff sim signoff/nossclk.toml blocks --corner slow --out
build/dev/blk3_slow`, then `--corner fast --out build/dev/blk3_fast`; the load average 11 to 13):
slow char_core_min = 17.06 over 17 runs (bands 0, 1, 15 measured; lock band 0 at 0.445 V; the
chain 33.9 ns, inside the 46 ns run), fast 21.44 over 18 runs (bands 0, 13, 14, 15; lock band 14
at 0.673 V; chain 15.7 ns; each fast tune run 68 s). nossclk_model run: slow bw 4.53 MHz, pm
58.3 deg, bank 0, ptrim 0, lock 15.8 us; fast bw 3.10 MHz, pm 57.5 deg, bank 14, ptrim 1, lock
13.0 us (tests/cases/model/params_slow.txt and params_fast.txt, copies of runs of the script
before on the tree of commit d431928, give the same bank and ptrim, bw within 0.2 % and pm within
0.02 deg).

Still open: the aim of 5 core-minutes. What is left: kss (four runs of 11 reference periods at
3 ps, a third of the total), isf (25 ns of the top's load at 1.8 ps), the four tune runs. Levers
not taken: kss at 4 ps or with fewer cycles of warm-up (not measured), fewer kicks in isf, ideal
current sources for the bias block in the decks without a tank (about a third of each such deck's
devices; it would hide the bias block's own coupling). CPU seconds grow with the machine's load:
the unchanged tune0 deck cost 36 s in the first minutes of the baseline run and 41 to 52 s later
the same hour (2.2 s per simulated ns, about 18 s, on a quiet machine in an earlier note), so
compare char_core_min between runs of the same hour.

Run: `signoff sim signoff/nossclk.toml blocks --corner typ --out build/dev/blk3_typ`;
`char_core_min` is printed by benches/blockruns.sh, and each run's CPU seconds are in its folder's
`cpu` file.
