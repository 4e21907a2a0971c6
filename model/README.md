# nossclk_model: the event-driven loop model of nossclk

A phase-domain, event-driven model of the whole loop around the Verilated logic
(rtl/nossclk_ctrl.sv), C++17 with the standard library and Verilator only. Its parameters come
from the params file that benches/blockruns.sh writes at each corner (keys: model/PARAMS.md).
Every figure it prints is a **model** figure; the jitter is a **model estimate from .noise and
simulated sensitivities**, never the jitter of a noiseless transient.

    make -C model          # build/model/nossclk_model (Verilates rtl/*.sv into build/model/vl first)
    make -C model test     # build/model/test_model on the analog core; last line "N passed, M failed"
    make -C model clean

Flags: `-std=c++17 -O2 -Wall -Wextra -Werror`, never `-march=native`. The tests need no logic.

## What it models (the equations, and where they come from)

References: "A Low Noise Sub-Sampling PLL in Which Divider Noise is Eliminated and PD/CP Noise is
Not Multiplied by N^2" (Sections II-B, III-A to III-D) and "Jitter Analysis and a Benchmarking
Figure-of-Merit for Phase-Locked Loops" (Sections II, IV, V).

State: ctl and the node v1 between R and C1 (the filter), and the oscillator's phase ph in
cycles, with a rising crossing of tp - tn at every integer.

Events (loop.h):
- **Reference edge** k at t_k = k Tref (plus an injected modulation for the sine check). The
  sampler holds theta = -2 pi (ph - round(ph)) (positive when the oscillator is late). If ss_en,
  the pump gives a pulse of width tau(ptrim) of current kss (sin theta - sin th_z) / cos th_z
  into ctl, th_z = -ioff/kss the detector's zero (the sampled tank is a sine: Section II-B; the sine
  is drawn through the measured zero with the measured slope kss there, since kss.sp measures kss
  as the charge's slope at its zero: model/PARAMS.md; pulsed gain control: Section III-C, so the
  mean detector gain is Kd = kss tau / Tref, with no 1/N and no cos(th_z): Section III-A). The
  reader refuses a kss line whose zero lies at or beyond pi/2 rad (the one bound on th_z, the
  form's own limit; the recorded zeros lie within 0.6 rad, the hand-made estimates' within 0.84).
  kss is the pump's mean current during the pulse, from one of two measured tables, chosen by
  the pulser's code at that instant: the kss lines at kss_code (the trimmed code), the kss_acq
  lines at kss_acq_code (the acquisition code, at which the cold start runs until the trim); at
  another code the nearer code's table (midway, kss_code's), so the charge kss tau(ptrim) is the
  measured one at either code and scaled by the width at the others (model/PARAMS.md, kss). The lock comparator decides
  ss_win high where the held difference -a sin(theta - th0) lies beyond either of its two
  thresholds (keys lock_window_lo_s, lock_window_hi_s and the held zero lock_held_zero_s: the
  window is centred on the held zero, not on zero error; model/PARAMS.md, lock window), which
  reaches its pin 1.1 ns later (the
  comparator's evaluation delay in circuits/lockcmp.spice). clk = fref/4 toggles 0.1 ns after
  every second reference edge.
- **Divided edge**: while div_en is high, from div_start_s after it rises, fb_clk toggles each
  time ph advances by 16 (fvco/32).
- **Helper PFD with its dead zone** (Section III-D): the raw flip-flops up_r (set by ref) and
  dn_r (set by fb) clear each other; up turns on when up_r has stayed set for dz_lag and off when
  it clears (dn alike with dz_lead), and then fll_cp gives +fll_i_up_a or -fll_i_dn_a into ctl.
  It keeps whichever pairing it is in, as the circuit does. Not modelled: the circuit's minimum
  pulse of 70 to 140 ps past the dead zone's edge.
- **The dividers' load**: while div_en is low the oscillator's frequency moves by the optional key
  vco_df_div_off_hz (the first divider's input load on the tank changes with its enable); 0 when
  the key is absent.
- **Logic clock edges** and fb_clk edges go into the Verilated logic; its outputs set bank,
  ptrim, ss_en, fll_en, div_en and hold from that instant. Register writes go out one a clk rising
  edge; reg_rdata is read combinationally.

Between events the current into ctl is constant, so the filter (filter.h) is solved exactly:
with x = (ctl, v1), x' = A x + b, the closed form via Sylvester's formula for the 2x2 matrix
exponential (two real eigenvalues, the slow one exactly 0 with the hold switch open), and the
integral of ctl in closed form as well. The hold switch is a conductance 1/R_hold to hold_v
(R_hold: key hold_r_ohm, else 20.5 kohm from the divider and gate of circuits/lpf.spice). The
phase integrates f(bank, ctl(t)) from the tune table (linear interpolation in ctl, the end
segments extended), by 4-point Gauss-Legendre on pieces of at most 0.25 ns along the exact ctl(t).
ctl is kept within 0..vdd (where the pumps lose their compliance). Divided-edge times are found by
Newton's method on the monotonic phase.

## The figures

`nossclk_model run --params P [--pn-table F] [--power-mw W]` (the bench `model` calls it):
- `lock_us`: cold start from reset (ctl and C1 discharged, rst_n low 20 ns), bank search included,
  to the rise of the lock pin; the trim is not included. The divider's phase at its start is not
  known, so the cold start runs with 17 start phases (its first rising edge 0.5 to 30.5 oscillator
  cycles after it starts) and `lock_us` is the worst of them (`lock_best_us` the best). If one of
  them never locks within 60 us, `lock_us` is not printed (the row has no figure and fails) and
  `lock_phases_without_lock` counts them; the loop figures are still given. The first
  run goes on to trim_done and 5 us more, and gives the trimmed point.
- At the trimmed point (final bank, ptrim, mean ctl over the last 200 cycles), the linearised loop
  (linear.h): `bw_mhz`, `pm_deg`, `fc_mhz`, `peak_db` from the **sampled form**: the state
  (ctl, v1, phi) just before each instant obeys x[k+1] = Ad x[k] + Bd theta[k], with Ad and Bd
  from the filter's exact solution over one period (the pulse of width tau included), L(z) =
  C (z - Ad)^-1 Bd on z = exp(j w Tref); exact for the linear sampled loop up to fref/2.
  `bw_ct_mhz`, `pm_ct_deg` are the **continuous-time approximation** G(s) = Kd Z(s) 2 pi Kvco / s
  (Section III-A; "Jitter Analysis ...", Section II, eqs. (1) and (3)); `bw_ct_diff_pct` is their
  difference (under 1 % here: the bandwidth is about fref/60).
  `bw_event_mhz` is the -3 dB frequency of a **sine of phase injected** into the reference edges of
  the event model (0.5 ps, lock-in fit over whole periods after 3000 cycles), and
  `bw_event_diff_pct` its difference from bw_mhz.
- `jitter_ps` (noise.h), 10 kHz to 100 MHz, per source (`jitter_vco_ps`, `_bias_`, `_ref_`,
  `_pump_`, `_sampler_`, `_filter_`) and in total: each source's PSD from the params file's noise
  keys through |1 - H|^2 (oscillator and bias, 1/f^2 frequency noise; S = 2 L) or |H|^2
  (reference timing referred at fvco, (2 pi fvco)^2 S_t; the pump's current noise S_i (1 + fc/f)
  gated on for tau of each period, d = tau/Tref, as S_i (d + d^2 fc/f) / Kd^2: its white part a
  fresh charge each pulse (power d), its flicker part nearly constant over a period (amplitude d,
  power d^2); held sampler noise per sample over sampler_v_per_rad, 2 v2 / (a^2 fref)), and the
  filter resistor's 4kTR through its own transfer; sigma_t^2 = integral / (2 pi fvco)^2 ("Jitter
  Analysis ...", Section V-A, eq. (21)). The transfers are the continuous-time ones.
  The reference buffer: each reference edge samples the buffer's whole noise band, so its
  timing takes the sampler's form: S_t = 2 sigma_t^2 / fref (the variance folded into 0 ..
  fref/2, one-sided) with sigma_t^2 = noise_ref_s2, the integrated noise on the first stage's
  output over that node's slope at its crossing squared ("Jitter Analysis ...", Section IV-A,
  eqs. (8), (9)), plus the supply's white density noise_ref_supply_s2_hz as it is
  (Params::ref_s2_hz). A file with noise_ref_s2_hz only (the density at 1 MHz, not folded, that
  block runs wrote before: tests/cases/model/params_typ_before_fold.txt keeps one, the typ copy of
  commit ebe9ee2's loop-bench block runs) is read, so that the other commands take it, and `run`
  refuses it: the jitter estimate needs the two keys.
  `jitter_supply_share_pct`: the share of the jitter's power that comes from the reference
  buffer's supply noise, which benches/blockruns.sh assumes (30 nV/rtHz, typed in, not measured):
  noise_ref_supply_s2_hz over the ref source's density, times that source's share, and
  `jitter_ref_supply_share_pct` the share of the ref source alone (56.1 % at typ with the fold,
  35.3 % with the density at 1 MHz before it: docs/notes/model-ref-noise-fold.md). The comment line
  blockruns.sh writes above the keys (`# reference buffer: n1 noise V V2 (1 kHz to 1 THz, P %
  above 100 GHz) over its slope S V/s, delay K s/V times D V/rtHz of supply ...`) states the 30
  nV/rtHz beside the figures; where a file has it, V/S^2 and (K D)^2 must agree with the two keys
  within 1e-4, and a line that does not parse or repeats fails the read.
  `fom_db` with `--power-mw W` (the loop's power in lock, mW): the PLL figure of merit of "Jitter
  Analysis ...", Section V, eq. (34), 10 log10((jitter_ps 1e-12)^2 W), beside `power_mw_given`. The
  power is an option, not a params key: the block runs that write params.txt measure blocks, and
  the loop's power in lock is the transistor loop bench's power_mw (benches/loop.sh); without the
  option a comment says fom_db was not made. `--pn-table F` writes L(f) by source for the plot
  (docs/plots/phase_noise.sh).

`nossclk_model step --params P --start-ps S --bank B --ctl V|auto --cycles N --out F [--ptrim C]
[--fll-off K --div-off M] [--start-df-mhz D] [--kss-mem M]`:
the transistor loop bench's preset (benches/loop.sh): ss_en, fll_en and div_en high, hold low, ctl
and v1 at V, the first enabled sampling instant S ps before the rising crossing, the divided edge
on that crossing (inside the dead zone). S works on either side of lock, within half an oscillator
period: for S < 0 the crossing comes |S| before the instant, so the divided edge has already
fallen (fb_clk high, the helper PFD holding that edge from its time, its next toggle 16 cycles on);
the table's first row is S (before this, a negative S put the divider's edge ahead of the phase
and the edge's time set the phase back to the crossing: the table began at 0 ps). F holds `t_s err_ps unwrapped_ps`, one row per sampling
instant (err = nearest rising crossing minus the instant, + = oscillator late, as `nossclk_meas
phase --dir rise`; unwrapped = against the crossing the preset aimed at, 32 cycles on each period,
so that a slip shows); it prints cycle_slips. With --fll-off K and --div-off M, fll_en falls after
the sampling instant of cycle K and div_en after that of cycle M (M > K), as the transistor bench
shuts the helper off part-way. P is a full params.txt or the loop set's params_step.txt
(benches/blockruns.sh with BLOCKRUNS_SET=loop: the bands and trim codes measured, no div_start_s, no
noise keys; model/PARAMS.md); the step refuses a file without band B's tune points, tau of code C or
any other key it reads (exit 2). Every other command needs the full file and refuses that one.
With --start-df-mhz D (only with --ctl auto) ctl and v1 start where band B's tuning puts the
oscillator D MHz off 32 fref (the transistor pass's own measured preset_df_mhz, which the loop
bench passes); preset_df_mhz prints it back. With --kss-mem M (0 to 4 cycles, 0 without it) the
detector has a memory: the pulse's current is kss(ctl) ((1 - M) sin theta_k + M sin theta_(k-1)) +
ioff(ctl), the sample before the first instant taken one period earlier at the oscillator's
frequency then (the pump's mirrors do not settle inside the pulse: circuits/pump.spice; the kss
sweeps' two directions give M = (zero sweeping up - zero sweeping down) / (2 x 3 ps), 1.55 / 1.13 /
0.63 at typ / slow / fast on CI's recorded loop set). The loop bench does not pass it
(docs/notes/model-agreement-attempts.md).

`nossclk_model trace --params P [--reg A=V ...] [--fref F] [--series PHASE]`: a design aid for the
cold start. For each of the 17 divider start phases one line: the search's end (hold falls), each
FLL period (fll_en high to low) with the frequency error where it ends (from ctl at the nearest
reference sample, so it carries the filter's ripple), the lock and the final bank; then
worst_lock_us (1e9 if a phase did not lock within 60 us). --reg writes registers (address=value)
from the seventh clk cycle after the reset's release, before the FLL (SEARCH_LOG2W is read at
the search's start, so a write of it comes too late); --fref replaces the params file's reference;
--series PHASE prints, for that start phase, one row every 32 reference cycles: t_us, ss_en,
df_mhz, ctl_v, err_ps and the share of those cycles with the lock comparator's window out.

`nossclk_model logic --typ P --slow P --fast P [--kick-typ P --kick-slow P --kick-fast P]`: the
logic bench (below). `nossclk_model trim --params P ...` and `trim-table --params P ...`: design
aids for the gain trim.

`nossclk_model kick --params P --df-mhz D [--df-mhz D ...] [--dur-ns T] [--lol-cnt N] [--answer 0|1]
[--trace F]`: a design aid for loss of lock. For each kick size D (MHz; T ns long, 100 by default)
a cold start with the logic, the trim, and 15 us after the lock the oscillator's frequency offset
by D for T; LOL_CNT is written N first (left at its reset value without --lol-cnt). From the kick
on the logic's outputs are held (Loop::hold_controls): the logic still reads ss_win and gives its
verdict (the lol pin), but the loop keeps its controls and gives its own answer; with --answer 1
the logic acts on a loss of lock. One row a kick: the longest run of reads of ss_win out of the
window (ss_win at each clk rising edge, as the logic's synchroniser takes it, from the kick's start
to 3 us after its end), the reads out in all, the peak of the loss-of-lock score (half reads: +2
out, -1 in, floored at 0), the largest |error| (ps), the cycle slips (the crossing held at the end
against the one before), 1 if the lock pin never fell, the lol pin's rise after the kick's start
(us), the cycle slips at the kick's end, the first read with a slip in the kick (us), and the
first read after its end with a slip since the end (us); -1e6 for a time that did not come.
--trace F (one size only) writes one line a read: t (us from the kick's start), the read, the error
at the last sampling instant (ps), ctl (V), the score, the lol pin, the cycles slipped so far. A
garbled or missing size, a length outside (0, 10000] ns, N over 255 or --answer other than 0 or 1
exits 2 with nothing printed.

Errors (a bad or missing params file, an unknown option, a figure that is not finite, no lock)
go to stderr with a non-zero exit, and no figure is printed.

## The gain trim

The logic sets ptrim after lock to TRIM_CODE (7), or TRIM_CODE_LOW (3) when the search's final band
is at or below TRIM_BAND (reset 2) (rtl/nossclk_trim.sv: it does not measure the loop gain; its
header gives the reasons and the error budget). `nossclk_model trim` emulates the search at hold_v
(the counts floored), prints the final band, the unquantised step of its final pair and the
rule's code, and lists the sampled loop at every code for that band; `nossclk_model trim-table`
does it for every reference from 306.25 to 318.75 MHz in 0.5 MHz steps for each params file given
and prints the rule's code, its bandwidth and phase margin, and the codes that keep the loop
within the rows (2 to 5 MHz, at least 55 deg), "ok" when the rule's code is one of them.

On tests/cases/model/params_{typ,slow,fast}.txt (copies of the model bench's block runs in
development runs on the tree of commit 2a3a5ff, the sampler and pump cell extracted, kss at the
trimmed code read with the phase standing still) at their own references: typ band 7, code 7:
3.70 MHz, 59.9 deg; slow band 1, code 3: 4.43 MHz, 58.8 deg; fast band 14, code 7: 3.39 MHz,
58.6 deg (`nossclk_model trim`, which lists the neighbouring codes, kss scaled by the width away
from the measured code). Over the reference range the rule's code is inside the rows at 74 of 78
references (`nossclk_model trim-table` on the three): the four outside land on band 3 or 4 at code
7, typ at 315.75, 318.25 and 318.75 MHz (5.28 to 5.47 MHz) and slow at 312.75 MHz (5.60 MHz), and
the table holds kss at its end values there (two control voltages about the corner's own lock
point). The copies before them (CI's clean-clone run of commit 575c2ff, kss from a sweep) gave
3.30 / 4.72 / 3.61 MHz at codes 7 / 6 / 7 and 75 of 78 (docs/notes/logic-trim-honest.md).

## The logic bench (model/bench.cpp; benches/logic.sh)

Each case runs the event model around the Verilated logic from power-on and checks the pins, the
registers and the loop (lock on the right N: f within 0.1 % of 32 fref; ctl within 0.2..1.0 V;
helper off in lock; the last 10 samples inside the lock comparator's window). The helper order (fll_en never high
without div_en; fll_en rises 2 or more clk cycles after div_en; div_en falls 2 or more after fll_en)
is checked at every transition of every case. Cases: corner_typ, corner_slow, corner_fast;
no_band_high (11.6 GHz), no_band_low (8.6 GHz), each also after CTRL.restart; no_fb_clk (the divider
never starts: no_band and no_fb, no lock); band_edge_low_fast_out (9.64 GHz at fast: no_band),
band_edge_low_fast_in (0.9 count at W = 128 below band 15's frequency at hold_v: lock on band 15),
band_edge_high_fast_in (0.9 count above band 0's: band 0), band_edge_high_fast_out (3 counts
above band 0's: no_band); acq_timeout (BANK_OVR 15 at typ: FAIL with STATE[4]
4096 clk cycles of FLL and SS after the hold, lock never rising, and a restart clears it);
forced_bands_typ, _slow, _fast (each of the 16 bands forced by BANK_OVR: a band that reaches 32
fref over ctl 0.2 to 1.0 V locks at 32 fref; one that does not reach it even at the rails ends in
FAIL with STATE[4], lock never rising: no lock at a harmonic or an aliased read, the frequency
gate of rtl/nossclk_fgate.sv); trim_band_all (TRIM_BAND 15:
code 3, TRIM_CODE_LOW) and trim_band_none (TRIM_BAND 0: code 7); lol_rides_kicks_typ, _slow, _fast (kicks the
loop absorbs: 3 MHz and 5 MHz for 100 ns, 1 MHz for 100 ns at fast, a 3 MHz step held 3 us: no
loss of lock, lock held, LOL_EVENTS 0); lol_on_loss_typ, _slow, _fast (20 MHz held 8 us: loss of
lock within it, then locked again on the same band for the last 5 us of 40 us, STATUS.lol
cleared by writing 1); lol_and_relock (100 MHz held 5 us); lol_cnt_register (5 MHz for 100 ns:
LOL_CNT 8 declares it, the reset value rides it out); fll_to_idle (run low, then a restart, while
fll_en is high: div_en falls at least 2 clk cycles after fll_en, and not at all on the restart);
helper_order (a cold start, a loss and a relock: 8 transitions); shutoff_livelock (the divider
shut-off moves the oscillator by -20 MHz: at most 2 losses, STATUS[7] auto_keep, then lock held
10 us with the dividers on); reset_mid_search; register_overrides (BANK_OVR, PTRIM_OVR, keep_div;
set while CTRL.run is low, with IDLE holding ctl at hold_v for 3 us); lock_cnt_register (LOCK_CNT
32 and 200); with --kick-*, the kick table of loss of lock on those params (benches/logic.sh:
tests/cases/model/params_CORNER.txt, development block runs on the tree of commit 2a3a5ff with the drawn cell
extracted): lol_kicks_typ, _slow, _fast (kicks of 1 to 7 MHz either way for 50 ns to 1 us, and of
up to 3.5 MHz for 3 us) and lol_offsets_typ, _slow, _fast (2 to 300 MHz either way for 10 us),
each kick a fresh start with the logic's outputs held from the kick on (kick_response): a kick in
which the loop slips a cycle must raise loss of lock before its end; one in which it slips none
must not, and after its end only if the loop slips after it (docs/notes/logic-lol-score.md). The
kicks known to break that rule are listed in model/bench.cpp: each is printed as a listed miss and
counted in misses = N, not as a failure (one that keeps the rule is noted as passing now). A case
that throws counts as failed; a failing case stays in and is listed with its reasons. benches/logic.sh takes
each corner's params from tests/cases/model/params_CORNER.txt (a committed copy of a blockruns.sh
run, first line naming it; tests/cases/model/snapshot.sh makes it) where there is one, else from
params_est_CORNER.txt (typ's scaled to the corner by the block benches' ratios:
tests/cases/model/estimate.sh, a hand-made estimate), else from the hand-made
params_hand_CORNER.txt, and prints which; the cases not named for a corner use typ's (the
band_edge cases fast's).

## Tests (model/tests/test_model.cpp)

- filter: a constant 1 uA into R-C1 || C2 from rest against its closed form (v, v1 and the
  integral of v, to 1e-9), odd in the current, the charge balance, the hold switch's end value
  (v_h + I R_h) and a held step against a fine Euler integration;
- a textbook second-order loop (C2 -> 0, zeta = 0.707): crossover sqrt(1 + sqrt 2) fn, phase
  margin 65.5 deg, -3 dB bandwidth sqrt(2 + sqrt 5) fn, the sampled form at fref = 10^4 fn agreeing,
  twice the gain widening the loop, and the sampled form losing margin at fref = 20 fn;
- the tune table: a kinked band given in both orders (low to high and high to low), Kvco on
  either side of the kink, extrapolation, the inverse; kss and ioff (interpolated, and held at both ends of a table of two control voltages);
- the params reader: a missing key, an unknown key, nan, inf, a garbled number, a repeated key, a
  missing trim code, a band with one point, a short line and a missing file must fail; kss_code
  reads back (8 and 6), and a file without it (in both uses), a code out of 0..15, a fraction, a
  word, two values, none, a repeat and a code without its tau must fail; the acquisition's table:
  known answers at code 14 (4e-5 A/rad from the kss_acq lines) and 8 (1.5e-5 from the kss lines),
  codes 0..11 taking code 8's and 12..15 code 14's (11, midway, code 8's), the pump's current from
  each, the tables following their code keys when the keys are swapped, and without the table (the
  step's use) every code taking the kss lines; a file without it refused by the full use and read
  by the step's, lines without their code, a code without lines, a code out of 0..15, a fraction,
  a word, two values, none, a repeat, kss_acq_code equal to kss_code or without its tau, a short,
  garbled, nan or long line, a repeated control voltage, a negative slope and a zero beyond pi/2
  must fail; in the event model the first pulse at codes 14 and 12 moves ctl 2.5 times as far with
  the kss_acq lines 2.5 times larger and not at all more with the kss lines so (codes 8, 7 and 11
  the other way round), and the recorded typ copy gives 2.31689e-5 A/rad at code 7 and 2.23633e-5 at
  code 14 at its lock point, from its two tables' lines by hand; `run` on it says which table each
  figure took, and refuses a file without the acquisition's table (exit 2, naming kss_acq_code),
  which `step` takes; the jitter refuses to run without the noise keys;
- the jitter integral of a flat and a 1/f^2 spectrum, the phase-noise table's log interpolation;
- each noise source against its closed form, with a wide loop (|H|^2 = 1 within 1e-3 over the band)
  or a narrow one (|1 - H|^2 = 1): vco at a flat -100 dBc/Hz (S = 2 L), ref with white noise of
  1e-35 s2/Hz over 10 GHz (noise_ref_s2 1e-25 s2), which folds into fref/2 = 156.25 MHz at 64 times
  its density, 6.4e-34 s2/Hz (referred at fvco; without the supply, then with 1.6e-34 s2/Hz of it
  added unfolded, a 20 % share; at twice fref half the density), sampler 1e-7 V2 over 0.1 V/rad, pump white (power d) and pump flicker
  with a 1 THz corner (power d^2), each within 0.5 %; each of these mutations of noise.cpp, made by
  hand and reverted, fails at least one of them: S = L, the reference at fref, the pump's duty
  dropped, the sampler's 2 dropped, the flicker with d, and in Params::ref_s2_hz the fold's 2
  dropped, the fold over 32 fref and the supply dropped; the typ file before the fold
  (params_typ_before_fold.txt, noise_ref_s2_hz only) is read and the jitter refuses it; on the
  recorded typ copy (whose reference lines are those of the fold's refnoise
  run, docs/notes/model-ref-noise-fold.md) the variance and the supply part against the figures of
  its comment line through t2 = V2 / slope^2 and (delay x 30 nV)^2, the folded density
  2 t2 / fref + supply (3.446e-34 s2/Hz) and the supply's share, supply / (fold + supply) (56.1 %
  of ref, and its share of the jitter's power); a garbled or repeated line, a line whose variance or supply
  disagrees with the keys, a line without them, either key alone, the old key beside the new,
  a negative value and a repeated key fail to read;
- the figure of merit: the sub-sampling PLL paper's 0.15 ps at 4.2 mA from 1.8 V is -247.69 dB,
  twice the jitter +6.02 dB, twice the power +3.01 dB, 1 ps at 1 mW -240 dB; a power of 0 or
  below, a jitter of 0 or nan fail; through the program, --power-mw garbled, 0, -5 or empty exits
  2 with nothing printed, and a good run's fom_db agrees with its own jitter_ps;
- the worst pick of the tail figures: the largest first, last, and negative;
- the loop set's file (one band, no div_start_s): the step's use takes it and reads the full file's
  band and kss from it, the full use refuses it, and the step's use refuses it without kss, the
  filter, the helper's currents or dead zone, the lock window, hold_v or tune, for a band or a trim
  code it lacks;
- the program: a params file with a missing key, an unknown key or a nan makes `run` and `step`
  exit 2 with nothing on stdout; `step` on the loop set's file writes its table, `run` refuses it,
  and `step` refuses it without kss or for a band it lacks; a good run prints only finite figures (so `make -C model test`
  builds nossclk_model, and with it the Verilated logic, first);
- the kick design aid: a garbled or missing size, a length of 0, LOL_CNT over 255, --answer 2 and
  --trace with two sizes exit 2 with nothing printed; on the hand-made typ file a 0.2 MHz kick of
  1 us stays in the window with no slip and raises no loss of lock, +100 MHz and -100 MHz for 1 us
  slip +70 to +130 and -70 to -130 cycles in the kick (about df x dur, with its sign), the first
  within 0.1 us, score more and raise loss of lock before the kick's end; --trace writes one line
  of seven fields a read (300 to 320 for 4 us), its slips ending at about +100;
- the detector at its zero (the hand-made typ file with ioff = -0.45 kss): theta0 = 0.45 rad,
  Kd = kss tau / Tref to 1e-12 (a cos(theta0) on top is 10 % off), the pump's current zero at
  theta0 with slope kss there and -kss tan(theta0) at zero error, and the event model's |H| at
  4 MHz and at 1.5 bw within 1 % of the sampled linear loop's; a kss line with its zero at +1.6 or
  -1.6 rad fails to read, one at +1.5 rad reads;
- the step from either side of lock (the recorded typ copy, bank 7 and ptrim 7: the lock band its
  own comment gives and the trim's code there): the locked ctl and es (the detector's static error,
  -ioff/kss at the lock point over 2 pi f) against the same worked by hand from the file's lines
  (0.73409 V, 1.8555 ps); from -11.6478 and +11.6478 ps the first row reads the start at t = 0;
  from es + 8 ps and es - 8 ps each of 40 cycles within 0.005 ps of a loop integrated in the test
  from the file's lines alone (forward Euler, 20000 steps a period: the filter, the pump's pulse of
  kss (sin theta - sin z) / cos z, the leak, the band's tuning), 6.16 ps of the +8 ps left 10 cycles
  in (twice the detector's gain leaves 4.50, a swapped sign 10.0 and growing); the errors mirror
  about es over 40 cycles (|e+ + e- - 2 es| under 0.4 ps; 0.14 ps, the sine's even term about
  theta0), each stays on its side of es, and both settle to es within 0.05 ps by 400 cycles;
  through the program, a start of -11.6478 ps gives a first row of -11.6478 ps at t = 0, and a
  garbled start, a missing one and -60 ps (past half a period) exit 2; each hand mutation of the
  event model's pump (its current doubled, its sign, the pulse of the next code) and of the
  detector's zero (its sign), made and reverted, fails the step's known answers;
- the recorded copies through the program: `run` takes each corner's and locks on the band that
  its comment gives at the trim rule's code (7; 6 at or below band 2), with a jitter; the typ file
  before the fold makes `run` exit 2 with nothing printed, naming noise_ref_s2, and `step` takes it;
- the event core: a +5 ps preset reads +5 ps at the first instant, raises ctl (the sign), settles
  to the offset's static error; the sine response at 1 and 8 MHz against the sampled linear loop
  (1 and 2 %); the helper PFD pulses the right way 20 MHz slow and fast and not at all in its dead
  zone; the divider's edge count.
