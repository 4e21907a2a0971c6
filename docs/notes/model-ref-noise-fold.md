# The reference buffer's noise: folded as the sampler's

**Seen.** The model took the reference buffer's timing noise as white at its density at 1 MHz:
noise_ref_s2_hz = (input-referred density at 1 MHz) / (input slope)^2 + (delay's supply
sensitivity x 30 nV/rtHz)^2, 5.480e-34 s2/Hz at typ (3.545e-34 of it the buffer, 1.935e-34 the
typed-in supply), from benches/char/refnoise.sp's .noise of 10 kHz to 100 MHz. On CI's
clean-clone run of commit 9cd783c (block runs at typ, refbuf on the schematic, the sampler and
pump cell extracted) `nossclk_model run` gave jitter_ref_ps = 0.0509 and jitter_ps = 0.2125
(model). Each reference edge samples the buffer's noise once a period, over the whole band the
buffer passes, and that band folds into 0 .. fref/2; the sampler's held noise was folded so
(noise_sampler_v2, integrated to 1 THz) and the buffer's was not.

**What the wider band shows** (typ, the refnoise deck written as blockruns.sh's lib_deck writes it
on the header.spice and cells.spice of that CI run's typ folder, build/refnoise_dev/run; schematic
refbuf). The noise on the first stage's output n1 is 41 to 46 nV/rtHz from 100 kHz to 10 MHz and
falls above the stage's pole (about 600 MHz), by 6.6 times a decade from 1 to 10 GHz and by 4 to 5
times a decade above 100 GHz (about f^-1.3 in power): of its integral to 1 THz (1.3134e-6 V2) 12 % lies below 100 MHz, 60 % below 1 GHz and
2.24 % above 100 GHz; a run to 100 THz adds another 1.7 % (development deck, build/refnoise_dev/
no_wide). The input-referred density does not converge: it is 1.4e-8 V/rtHz at 1 MHz (the AC
coupling's high pass still cuts the gain there: 2.9 against 19 at fref), 1.6e-9 from 100 MHz to
10 GHz, and rises again above (3.6e-9 at 1 THz, where the stage has no gain). So the figure is
the output's noise over the output's slope: n1 falls through vdd/2 at 7.458e9 V/s (10 times the
input's 7.44e8 V/s; the crossing is large-signal, 100 ps after the input's), and the edge's
variance is 1.3134e-6 / 7.458e9^2 = 2.362e-26 s2 (154 fs rms).

**Fix.** refnoise.sp runs .noise of n1 over 1 kHz to 100 GHz and to 1 THz (onoise_total, as
noise.sp's sampler) and writes n1 in its transients; benches/blockruns.sh fails when the last
decade adds more than 5 % of the integral, and writes two keys in place of noise_ref_s2_hz:
noise_ref_s2 (the variance, s2) and noise_ref_supply_s2_hz (the supply term as before, a density),
with the comment line that states the 30 nV/rtHz beside them. The model (model/params.h,
Params::ref_s2_hz) folds the variance as it folds the sampler's: 2 noise_ref_s2 / fref, one-sided
over 0 .. fref/2, plus the supply's density. A new key rather than a new meaning: a file with
noise_ref_s2_hz only (every committed snapshot copy of a block run in tests/cases/model/) is still
read by the other commands, and `nossclk_model run` refuses it, naming the key it lacks. Tests
(model/tests/test_model.cpp): white noise of 1e-35 s2/Hz over 10 GHz folds to 64 times its density
at fref = 312.5 MHz (a fold with the 2 dropped, over 32 fref or without the supply fails them); the
fold at twice fref halves; the supply's share; the parse faults.

**Figures** (model, typ, the recorded params.txt of that CI run with the two lines of
build/refnoise_dev/run in place of noise_ref_s2_hz: build/refnoise_dev/params_typ_refold.txt):

| | before (density at 1 MHz) | after (folded) |
|---|---|---|
| the buffer's timing density | 3.545e-34 s2/Hz | 1.511e-34 s2/Hz (2 x 2.362e-26 s2 / fref) |
| with the supply's 1.935e-34 s2/Hz | 5.480e-34 s2/Hz | 3.446e-34 s2/Hz |
| jitter_ref_ps | 0.0509 | 0.0404 |
| jitter_ps | 0.2125 | 0.2102 |
| jitter_ref_supply_share_pct | 35.3 | 56.1 |
| jitter_supply_share_pct | 2.03 | 2.07 |

The fold is 5 times the in-band density of n1's noise over its slope (3.1e-35 s2/Hz at 1 MHz),
and 2.3 times under the old figure, which read the input-referred density where the high pass
still cut the gain. The typed-in supply noise is now the larger part of the reference's.

**Cost.** The two .noise analyses take 0.43 s of CPU against 0.46 s for the one of 10 kHz to
100 MHz (decks with the .noise alone); the whole refnoise deck 5.23 and 5.28 s against 5.20 and
5.04 s for today's (two runs each, one after the other, on a machine loaded to about 10 on 8
cores; CI's typ run took 6.9 s): the wider band costs nothing that these runs can tell, the two
transients are the deck's cost. Not run: the whole block runs, and refnoise at slow and fast.
