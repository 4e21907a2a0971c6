#!/usr/bin/env bash
# loop: the whole transistor loop of nossclk at one corner (the command bench "loop" of
# signoff/nossclk.toml; `make loop CORNER=...` runs it through `signoff sim`).
#
# It runs in $SIGNOFF_DIR, from the corner's $SIGNOFF_HEADER (models, temperature, vdd, vcc, fref)
# and the blocks of $SIGNOFF_NETLIST (schematics, or a drawn block's extraction), around
# circuits/nossclk_analog.spice and the body benches/loop.sp. Every pass is one ngspice run on one
# thread (transient only, with the KLU solver); any failed run, missing file or unreadable result
# stops it with a non-zero exit, and every figure is assigned and checked before it is printed.
#
# The run is the end of acquisition as the logic leaves it, then the lock and the logic's helper
# shut-off. Times are counted in reference periods Tref from the reference sine's start (which
# rises from its mean); the enable TEN and every switching time sit halfway between two sampling
# instants, so that no pulse and no PFD decision is cut short. fll_en rises 2 Tref before TEN
# (before that the PFD is held in reset, so that it takes no decision on the start-up's edges);
# div_en is high from the start.
#   lock    the closed loop from the preset of benches/loop_presets.txt: bank code, control
#           voltage and the reference's start delay (reftd), which sets where the first enabled
#           sampling instant falls against the oscillator's crossings: START_PS (the preset's
#           start_ps) before a crossing of the stable slope: within the specification's 20 ps of
#           lock and at least 3 ps from the corner's settled error (the preset's settle_ps), never
#           at the settled phase itself, so that the run shows the loop reaching lock
#           (docs/notes/loop-settling-stop.md). ss_en rises at TEN, NEN + 1/2 periods after the reference starts.
#           NEN (8) lets the start-up settle first: from the operating point the oscillator's
#           frequency at a fixed control voltage falls by about 1.3 MHz at typ (1.1 MHz at
#           slow) as its swing builds up, with a time constant of about 5 ns (the oscillator's
#           rppd bias taps and the sampler's switch-input bias settle), and is flat from about
#           24 ns. With the enable at 3.5 Tref the preset was read inside that fall and the
#           loop met the rest of it as a frequency step after the enable (the note "The
#           transistor loop at typ: a start-up creep met at the enable, and a weak detector
#           slope"); in the IP the oscillator has run through the whole acquisition before
#           ss_en rises.
#           The pass runs NCYC (66) reference cycles after the enable, and its rows are read
#           over the first K of them, K the count at which its error has settled (settle,
#           below): the specification's whole-loop run goes on until the preset's phase error
#           has settled. At the trimmed codes (a bandwidth of about 3.2 to
#           4.5 MHz, the filter's zero at 0.66 MHz) the error from a 10 ps start decays, after its
#           first 25 cycles, with a time constant of about 20 reference cycles at typ and 8.5 at
#           slow (fits to CI's 56-cycle schematic runs of commit daaaa1e,
#           docs/notes/loop-static-error.md, attempts 7 to 9). After NFL (18) cycles, the loop
#           settled, comes the logic's helper shut-off: fll_en falls, and div_en 8 cycles (2
#           cycles of the logic's clock, fref/4) later (the PFD's flip-flops are dynamic: fll_en
#           must fall first); the last 10 cycles before K, from 4 cycles after div_en's
#           fall at the earliest, are the locked tail, with the helper and the dividers off as
#           the logic leaves them in lock. The pass reads its own preset: the oscillator's mean
#           frequency over the 2 Tref before TEN (preset_df_mhz; nossclk_meas pfreq, the phase at
#           the window's two ends interpolated between crossings, since the sampler's track and
#           hold moves the frequency within each period: the whole cycles inside the window read
#           0.036 to 0.055 MHz off it on CI's lock passes of commit 575c2ff, and up to 0.7 MHz
#           where a crossing falls at an end, and the model's step starts from this figure,
#           docs/notes/meas-pfreq-window.md) and the error at the first enabled instant
#           (start_err_ps). About 8.5 Tref of start-up and 66 cycles: 238 ns at
#           typ, one uninterrupted transient (ngspice's `run`, no pause: an earlier form of the
#           bench paused the run every Tref/8 and tested in the deck's control script, and one
#           such run ended on signal 11 at its first test, docs/notes/loop-settle-after-run.md).
#   settle  the stop K, by count, after the run: nossclk_meas settle reads the phase error at
#           every sampling instant from the enable (lock_traj_all.txt: the reference's rising
#           vdd/2 crossing and the nearest oscillator crossing of the stable slope, both
#           interpolated linearly, nossclk_meas phase), and for each count K from KMIN (NFL + 8
#           + 4 + 10 = 40: a 10-cycle tail from 4 cycles after div_en's fall, and at least 40)
#           to NCYC takes the first K instants: tail_drift_ps d at K, K-1 and K-2 (the mean of
#           the last 10 instants less that of the 10 before) and the drift's own change over 10
#           cycles, d(K) - d(K-10). K is the first count at which all four lie within the bound
#           (a tenth of the lock rows' margin at K over STOP_GAIN, below), else NCYC, the count
#           limit (lock_settle.txt holds every count's test). The bench then reads every figure
#           on the run cut at K: the waveform up to TEN + K Tref and one point, the tail its
#           last 10 instants, and the model's step over K instants. Read so, the figures are
#           those of a run that stops at K, since a transient's waveform up to a time does not
#           depend on how long it runs after it. On the drawn cell's extraction K was 59 at typ
#           and 66 at slow and fast (docs/notes/loop-settling-stop.md).
#           How the rows are read: the tail error and power over the last 10 reference cycles
#           (dividers and helper off); the helper's pulses from the enable to the shut-off, the
#           whole time that the helper is enabled in lock (the logic of the tree drops fll_en on
#           entering the sub-sampling state; the bench keeps it on to the shut-off, so that the
#           dead zone is shown holding with the helper enabled).
#   again   a lock pass more than LOCK_DF off the target before the enable, or whose first
#           enabled instant misses START_PS by more than 1 ps, is run again (at most 2 lock
#           passes): up to the enable it is a probe of its own preset, so ctl moves by its
#           frequency error over kvco and the reference by the time that correction moves the
#           crossings at the enable, and by the start error's miss.
#   probe   only when the preset has no reftd, or a lock pass lies more than 0.2 V of kvco off:
#           the same start-up with the sub-sampling path off, to TEN + 1.2 Tref. It reads the
#           frequency over the 2 Tref before TEN (pfreq, as the lock pass), and where the
#           oscillator's crossings and the divided edge fall against the first sampling instant
#           after TEN. A probe more than PTOL off the target is repeated at the control voltage
#           that its error and kvco give (the secant from the second on, at most 3 probes); a
#           band more than 0.2 V of kvco off moves the bank code first. The lock pass then runs at the control voltage
#           corrected by the last probe's error, with the reference moved so that the first
#           enabled instant falls START_PS before a crossing of the stable slope and the divided
#           edge within half an oscillator period of the reference edge (the helper's dead zone).
#           The bench prints the preset line that reproduces that lock pass (on stderr): putting
#           it into benches/loop_presets.txt makes the next run a single pass.
# Figures (nossclk_meas, from the lock pass's waveforms):
#   tail_err_ps    largest |phase error| over the last 10 reference cycles: the reference sampling
#                  instant (rising vdd/2 crossing of the sampler's clk, net ref) against the
#                  oscillator crossing of the stable slope, on the error unwrapped over the whole
#                  run (tail_err_unwrapped_ps), so that a slip after the enable leaves it a period
#                  or more off, never a small wrapped value; tail_err_wrapped_ps beside it
#   cycle_slips    jumps of about one oscillator period between neighbouring instants of the
#                  error, from the enable to the stop
#   tail_drift_ps  mean phase error over the last 10 reference cycles less that over the 10
#                  before them: what the error still moves (settle, above); nossclk_meas settle's
#                  d0_ps at K (lock_settle.txt), the same drift that its test reads
#   on_err_ps      largest |phase error| over the 10 cycles before the helper shut-off
#   fll_pulses     helper PFD pulses (up and dn past vdd/2) from the enable to fll_en's fall
#   fll_pulses_pre helper pulses from fll_en's rise to TEN in the lock pass, and in the probes
#   spur_dbc       largest reference spur of v(tp) - v(tn) over the last 10 cycles (FFT)
#   power_mw       mean power from vcc and vdd over the last 10 cycles: power in lock
#   power_GROUP_mw the same for each block group, from its own supply feeds in the top (the
#                  groups of circuits/nossclk_analog.spice's header; benches/loop_power.sh): bias
#                  (with the ib_* currents it hands to the other blocks), refbuf, sspd_cp (sampler
#                  and pump), pulser, lockcmp, lpf, vco (with its coil), div1 (the first CML
#                  divider, on in lock), div23 (the second and third), fbdiv (div4_tspc to fb_clk),
#                  clkdiv (div4_tspc to clk), pfd_dz, fll_cp, outbuf
#   power_sum_mw   the sum of the groups: the bench fails where it lies more than 0.5 % off
#                  power_mw. These, with power_mw and the window, also go to lock_power.txt in
#                  $SIGNOFF_DIR (the datasheet's power by block reads it: tools/power_blocks.sh)
#   start_err_ps, preset_df_mhz, ctl_end_v, bank_code  for the record; preset_stale 1 when
#                  the first lock pass was run again, lock_passes and probes their numbers
#   stop_cycles    K: the reference cycles after the enable over which the rows are read (settle);
#                  settled 1 when its settling test passed at K, 0 when none passed up to NCYC
#   probe_core_s, lock_core_s  CPU time of the transistor passes (user + system, each run whole to
#                  NCYC); char_core_min
#                  that of the block runs (blockruns.sh's own figure); bench_core_min all of it
# The lock pass's error trajectory goes to lock_traj.txt in $SIGNOFF_DIR (see below).
#
# The model comparison (row model_agreement):
#   blocks  benches/blockruns.sh measures the blocks at this corner through the same
#           $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in its own folder $SIGNOFF_DIR/blocks (its log:
#           $SIGNOFF_DIR/blockruns.log), with BLOCKRUNS_SET=loop, BLOCKRUNS_BANK (the preset's
#           band), BLOCKRUNS_PTRIM (the run's trim code) and BLOCKRUNS_P0 (the preset's settled
#           error, about which its kss runs hold the phase): the loop's set of block runs, the lock
#           band's tuning, ctl, tau and kss about the lock point, into params_step.txt (8.4 to
#           13.9 core-minutes against 26 to 37 for the full set, docs/notes/char-loop-set.md). It
#           starts beside the transistor passes, and each of its runs holds a core
#           (benches/ngspice_gate.sh): a spare core that CI grants, else the bench's own once the
#           passes have ended, so the bench never runs more ngspice processes than it holds cores
#           (outside CI: after the passes, one at a time). Where the passes moved the band or the
#           code, it runs again for theirs. A failure of the block runs ends the bench with a
#           non-zero exit.
#   lock point  the model's step runs at the band that the loop set measured (lock_band) with
#           --ctl auto, and --start-df-mhz the lock pass's own preset_df_mhz: the measured lock
#           band's tuning gives the control voltage at which the oscillator runs as far off 32
#           fref as the transistor pass's did before its enable (measured in the same run). The
#           model's tuning table of a full set, derived for every band from bands 0 and 15, sat a
#           few MHz off the transistor deck (docs/notes/model-step-preset-band.md;
#           at typ, on the recorded block runs tests/cases/model/params_typ.txt, the preset's
#           band 6 at 0.4496 V runs 4.2 MHz slow in the model, which then drifts from +10 to +43
#           ps in 40 cycles instead of settling, and at fast the preset's band 13 does not reach
#           32 fref in the model at all), so the start is set by the frequency error and not by
#           the transistor's control voltage. The pass's start lies within LOCK_DF of the target,
#           but even 0.1 MHz moves step_err_pct by about 20 points at typ
#           (docs/notes/model-agreement-typ.md; with it, CI's recorded run of the three corners
#           reads 27.5 / 25.3 / 58.5 % against 45.5 / 29.7 / 58.0 % from the lock point itself:
#           docs/notes/model-agreement-attempts.md). step_bank and step_start_df_mhz say where it ran.
#   step    `nossclk_model step --params params_step.txt --start-ps S --start-df-mhz D --bank B
#           --ctl auto --ptrim T --cycles K --fll-off NFL-1 --div-off NFL+7`: S the transistor
#           pass's own start_err_ps, D its preset_df_mhz, T the transistor pass's trim code (the
#           preset's ptrim column), K instants as in the lock pass (its stop), and the helper
#           shut-off at the same instants: the model
#           samples at k Tref (k = 0 the first enabled instant) and switches at (K + 1/2) Tref, the
#           transistor pass's fll_en falls NFL Tref after its enable, which lies half a period
#           before its first instant, so both have NFL instants with the helper on (div_en 8 Tref
#           later). Its table: model_step.txt (t_s err_ps unwrapped_ps).
#   compare `nossclk_meas step model_step.txt lock_traj.txt --model-col unwrapped_ps`: both
#           are the phase error at each sampling instant, unwrapped, positive when the oscillator
#           crosses the stable slope after the instant (as `nossclk_meas phase` and the model both
#           define it; the bench checks that both first rows equal start_err_ps). Time origin:
#           the detector's enable. The model's table counts from its first instant, which lies
#           Tref/2 after its enable (--model-t0 = -Tref/2); the transistor's from ss_en's rise,
#           which lies Tref/2 + step_t_shift_ps before its first instant (the reference buffer's
#           delay and where the reference sine crosses its mean): --tran-t0 = step_t_shift_ps,
#           so that the k-th instant after the enable meets the k-th (the bench fails if the
#           shift is over Tref/4 or the instants do not pair up).
#   step_err_pct   = 100 rms(d)/rms(x - x_f), with x the transistor's error and m the model's at
#                  the same instant, d = m - x, and x_f the mean of x over the last 10 instants,
#                  over all K instants from the first enabled one: the model's error against
#                  the transistor's step response about its own final value (a difference of
#                  final values counts in d)
#   step_peak_pct  = 100 max|d|/max|x - x_f|; step_peak_t the time of max|d| from the enable (s)
#   step_offset_ps = m_f - x_f (the final values' difference); step_rms_ps = rms(x - x_f);
#   step_points    the instants compared (K, the lock pass's stop)
#   step_bank, step_ctl_v, step_ptrim, step_start_ps  where the model's step ran;
#   step_model_tail_err_ps, step_model_slips  the model's own tail error and slips
#   The tables: model_step.txt, lock_traj.txt and step_cmp.txt (t_s model_ps tran_ps diff_ps).
#
# Development aids (never set by signoff): LOOP_DEV_K=K prints beside the figures the same ones read
# over the first K cycles (names dev_*); LOOP_DEV_NO_BLOCKS=1 skips the block runs and the model
# comparison (no step_* figures); LOOP_DEV_REUSE=1 keeps a pass whose deck is unchanged and whose
# waveform is in the folder.
set -euo pipefail
# (the whole script is one function, read in full before it runs, with the call and the exit on one
# line: editing the file during a run cannot change what the run does)
main() {

ROOT=$(pwd)
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FREF SIGNOFF_VDD SIGNOFF_VCC; do
  [ -n "${!v:-}" ] || { echo "loop: $v is not set" >&2; exit 2; }
done
[ -s "$SIGNOFF_HEADER" ] || { echo "loop: $SIGNOFF_HEADER is missing or empty" >&2; exit 2; }
[ -s "$SIGNOFF_NETLIST" ] || { echo "loop: $SIGNOFF_NETLIST is missing or empty" >&2; exit 2; }
MEAS="$ROOT/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "loop: $MEAS is not built (run make)" >&2; exit 2; }
MODEL="$ROOT/build/model/nossclk_model"
[ -x "$MODEL" ] || { echo "loop: $MODEL is not built (run make)" >&2; exit 2; }
[ -f "$ROOT/benches/blockruns.sh" ] || { echo "loop: benches/blockruns.sh is missing: no block figures for the model" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "loop: ngspice is not on PATH" >&2; exit 2; }
[ -x /usr/bin/time ] || { echo "loop: /usr/bin/time (GNU time, for the CPU time of each pass) is missing" >&2; exit 2; }
: "${PDK_ROOT:?loop: PDK_ROOT is not set}"

int() { [[ "$2" =~ ^[0-9]+$ ]] || { echo "loop: $1 = '$2' is not a whole number" >&2; exit 2; }; }
NCYC=${LOOP_NCYC:-66}        # reference cycles of the lock pass after the enable
NFL=${LOOP_NFL:-18}          # fll_en falls after this many cycles; div_en 8 cycles later
NEN=${LOOP_NEN:-8}           # TEN = TD0 + (NEN + 1/2) Tref, after the start-up's settling
TRIM=${LOOP_TRIM:-}          # pulse-width code of the run; default the preset's ptrim column:
                             # the code that the logic's gain trim sets after lock at that corner
                             # (rtl/nossclk_trim.sv's table, in the model on the block runs; the
                             # acquisition code is 14)
PTOL=${LOOP_PTOL_MHZ:-2}     # a probe within this of the target is used as it is
LOCK_DF=${LOOP_LOCK_DF_MHZ:-1}   # a lock pass this near the target and within 1 ps of START_PS is kept
# The settling stop's bound on |tail_drift_ps| (see "settle" above): a tenth of the lock rows'
# margin at the stop, |LOCK_MAX_PS - tail_err|, over STOP_GAIN. For an error that decays as
# s + A exp(-k/tau), the tail's first instant lies A exp(-(K-10)/tau) from the settled s, which is
# |tail_drift| / (m (exp(10/tau) - 1)), m the mean of exp(-j/tau) over j = 0..9: 1.91 |tail_drift|
# at tau = 20 cycles (the slowest decay fitted, typ), 0.88 at 10. So a stop within the bound moves
# tail_err by at most a tenth of its margin from the settled value, and less from the count
# limit's: the cost rule's first condition, and no verdict of lock_typ or lock_corners changes
# (near 3 ps the bound goes to 0 and the pass runs to NCYC). The drift must hold at three counts in
# a row and must itself have stopped changing (|d(K) - d(K-10)| within the bound): at an extremum
# of the error the drift passes through zero while the error still turns (the extraction's fast
# corner: d from -0.07 to +0.03 ps over cycles 45 to 48 at its minimum, tail_err 5.06 ps at 47
# against 4.81 at 66; the slow corner: -0.11 to +0.05 ps over 48 to 51, 3.22 ps at 50 against
# 3.49), and there d(K) - d(K-10) is 0.9 ps or more (docs/notes/loop-settling-stop.md). A steady creep (the extraction's typ: d about -0.105 ps from cycle 59
# on) passes, moving by at most the bound per 10 cycles.
LOCK_MAX_PS=3                # the rows lock_typ and lock_corners (tail_err_ps, the specification's)
STOP_SHARE=0.1               # a tenth of the margin
STOP_GAIN=1.91               # tail_err's distance to the settled error per ps of drift (tau 20)
DEV_NO_BLOCKS=${LOOP_DEV_NO_BLOCKS:-0}   # development only (never set by signoff): see the header
DEV_REUSE=${LOOP_DEV_REUSE:-0}
DEV_K=${LOOP_DEV_K:-}
for v in NCYC NFL NEN DEV_NO_BLOCKS DEV_REUSE; do int "$v" "${!v}"; done
[ -z "$DEV_K" ] || { int LOOP_DEV_K "$DEV_K"; [ "$DEV_K" -ge 30 ] && [ "$DEV_K" -le "$NCYC" ] || { echo "loop: LOOP_DEV_K $DEV_K lies outside 30..$NCYC" >&2; exit 2; }; }
[ "$NFL" -ge 2 ] || { echo "loop: NFL $NFL: the helper must stay on for 2 cycles or more" >&2; exit 2; }
[ $((NFL + 8 + 2 + 10)) -le "$NCYC" ] || { echo "loop: NCYC $NCYC leaves no 10-cycle tail 2 cycles after div_en falls (NFL $NFL)" >&2; exit 2; }
KMIN=$((NFL + 8 + 4 + 10))   # the earliest stop: a 10-cycle tail from 4 cycles after div_en's fall,
[ "$KMIN" -ge 40 ] || KMIN=40   # and at least 40 cycles after the enable

abspath() { case "$1" in /*) echo "$1" ;; *) echo "$ROOT/$1" ;; esac; }
RUNDIR=$(abspath "$SIGNOFF_DIR")
BLK="$RUNDIR/blocks"

cd "$SIGNOFF_DIR"
osdi="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set numdgt=15
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
osdi $osdi/mosvar.osdi
EOF

calc() { awk "BEGIN { printf \"%.12g\", ($1) }"; }
num() { # NAME VALUE: fail unless VALUE is a finite number
  [[ "$2" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || { echo "loop: $1 = '$2' is not a number" >&2; exit 2; }
  echo "$2"
}
fig() { # NAME FILE: the value of 'NAME = number' in FILE, or fail
  local v
  v=$(awk -v n="$1" '$1 == n && $2 == "=" { print $3; f = 1 } END { if (!f) exit 1 }' "$2") \
    || { echo "loop: no '$1' in $2" >&2; exit 2; }
  num "$1 in $2" "$v"
}
OUTFIGS=()
put() { OUTFIGS+=("$1 = $(num "$1" "$2")"); } # checked now, printed at the end

preset=$(awk -v c="$SIGNOFF_CORNER" '$1 !~ /^#/ && $1 == c { print $2, $3, $4, $5, $6, $7, $8, $9, $10, $11 }' "$ROOT/benches/loop_presets.txt")
[ -n "$preset" ] || { echo "loop: no preset for corner $SIGNOFF_CORNER in benches/loop_presets.txt" >&2; exit 2; }
read -r BANK CTLA KVCO BSTEP EDGE REFTDP PTRIMP SETTLEP STARTP EXTRA <<<"$preset"
[ -n "${STARTP:-}" ] || { echo "loop: the preset for corner $SIGNOFF_CORNER has too few columns" >&2; exit 2; }
[ -z "${EXTRA:-}" ] || { echo "loop: the preset for corner $SIGNOFF_CORNER has too many columns" >&2; exit 2; }
int ptrim "$PTRIMP"
num settle_ps "$SETTLEP" >/dev/null
num start_ps "$STARTP" >/dev/null
# the preset phase error at the first enabled sampling instant (the preset's start_ps column),
# unless LOOP_START_PS gives it: within 20 ps of lock, and at least 3 ps from the settled error
START_PS=${LOOP_START_PS:-$STARTP}
[ "$(calc "($START_PS <= 20 && $START_PS >= -20 && ($START_PS - $SETTLEP)^2 >= 9) ? 1 : 0")" = 1 ] ||
  { echo "loop: start $START_PS ps lies over 20 ps from lock or within 3 ps of the settled error $SETTLEP ps" >&2; exit 2; }
TRIM=${TRIM:-$PTRIMP}
int TRIM "$TRIM"
[ "$TRIM" -le 15 ] || { echo "loop: trim code $TRIM is over 15" >&2; exit 2; }
[ "$REFTDP" = - ] || num reftd "$REFTDP" >/dev/null
int bank "$BANK"; num ctl "$CTLA" >/dev/null; num kvco "$KVCO" >/dev/null; num bstep "$BSTEP" >/dev/null
case "$EDGE" in rise|fall) ;; *) echo "loop: lock edge '$EDGE' is neither rise nor fall" >&2; exit 2;; esac

FREF=$(num fref "$SIGNOFF_FREF")
VDD=$(num vdd "$SIGNOFF_VDD")
VCC=$(num vcc "$SIGNOFF_VCC")
VTH=$(calc "$VDD/2")
FT=$(calc "32*$FREF")           # target oscillator frequency (Hz)
TREF=$(calc "1/$FREF")
TD0=2e-9                         # the reference sine starts here in the probes (the lock pass moves it)
TEN=$(calc "$TD0 + ($NEN + 0.5)*$TREF")
TFL=$(calc "$TEN - 2*$TREF")     # fll_en rises
TPROBE=$(calc "$TEN + 1.2*$TREF")
FWIN=$(calc "$TEN - 2*$TREF")    # the probe reads frequency over [FWIN, TEN]
NEVER=1                          # a switching time past the end of a pass
set_bank() { b0=$((BANK & 1)); b1=$(((BANK >> 1) & 1)); b2=$(((BANK >> 2) & 1)); b3=$(((BANK >> 3) & 1)); }
set_bank
clamp() { calc "($1 < 0.25) ? 0.25 : (($1 > 0.95) ? 0.95 : $1)"; }

# ---- the block runs of the model comparison, beside the transistor passes ----
# They start now, for the preset's band and trim code, in $BLK (blockruns.sh's loop set, two runs
# at a time), and every one of their runs holds a core (benches/ngspice_gate.sh): a spare core that
# CI grants, or, once the transistor passes have ended ($RUNDIR/.passes_done), the bench's own. So
# the bench never runs more ngspice runs than it holds cores, and where no spare core is granted
# (any run outside CI) they run after the passes, one at a time. A pass that moved the band or the
# trim code has them run again after the passes, for the band and code it ran at.
BG_PID=
kill_tree() { local c; for c in $(pgrep -P "$1" 2>/dev/null); do kill_tree "$c"; done; kill "$1" 2>/dev/null || true; }
trap '[ -n "$BG_PID" ] && kill_tree "$BG_PID"' EXIT
start_blocks() { # BANK TRIM
  rm -rf "$BLK" "$RUNDIR/.passes_done"
  mkdir -p "$BLK"
  ( cd "$ROOT" && SIGNOFF_DIR="$BLK" SIGNOFF_HEADER=$(abspath "$SIGNOFF_HEADER") \
      SIGNOFF_NETLIST=$(abspath "$SIGNOFF_NETLIST") LIB_JOBS=2 CORE_OWN="$RUNDIR/.core_own" \
      CORE_OWN_AFTER="$RUNDIR/.passes_done" \
      BLOCKRUNS_SET=loop BLOCKRUNS_BANK="$1" BLOCKRUNS_PTRIM="$2" BLOCKRUNS_P0="$SETTLEP" exec bash "$ROOT/benches/blockruns.sh" ) \
    > "$RUNDIR/blockruns.log" 2>&1 &
  BG_PID=$!; BG_BANK=$1; BG_TRIM=$2
}
[ "$DEV_NO_BLOCKS" = 1 ] || start_blocks "$BANK" "$TRIM"

# the pass's waveform columns: with the currents of the block groups' supply feeds (the top's 1 uohm
# sense resistors, @r.xtop.rpcc_FEED[i] and @r.xtop.rpdd_FEED[i], which benches/loop.sp saves), as
# benches/loop_power.sh lists them
PWCOLS=$(bash "$ROOT/benches/loop_power.sh" --columns) || { echo "loop: benches/loop_power.sh --columns failed" >&2; exit 2; }
[ -n "$PWCOLS" ] || { echo "loop: benches/loop_power.sh lists no supply feed" >&2; exit 2; }
WAVES="v(xtop.ref) v(xtop.tp) v(xtop.tn) v(xtop.up) v(xtop.dn) v(fb_clk) vh v(xtop.ctl) v(ss_win) i(vvcc) i(vvdd) v(outp) v(outn) $PWCOLS"
SGN=1; [ "$EDGE" = fall ] && SGN=-1
pass_control() { # NAME: the pass's .control section: one uninterrupted run, then its waveform
  echo ".control"
  echo "  set noaskquit"
  echo "  set wr_singlescale"
  echo "  set wr_vecnames"
  printf '  run\n  let vh = 0*time + vdd/2\n  wrdata loop_wave.txt %s\n  quit\n.endc\n' "$WAVES"
}

CORE_PROBE=0
run_pass() { # NAME CTL REFTD ENON TEN TFL TFLOFF TDIVOFF TSTOP
  local name=$1 t
  {
    echo "nossclk loop, pass $name, corner $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/circuits/nossclk_analog.spice"
    echo ".param ctl0=$2 reftd=$3 enon=$4 ten=$5 tfl=$6 tfloff=$7 tdivoff=$8 tstop=$9 trim=$TRIM"
    echo ".param bk0=$b0 bk1=$b1 bk2=$b2 bk3=$b3"
    cat "$ROOT/benches/loop.sp"
    pass_control "$name"
    echo ".end"
  } > "$name.sp"
  if [ "$DEV_REUSE" = 1 ] && [ -s "$name.wave" ] && [ -s "$name.log" ] && [ -s "$name.time" ] && [ -s "$name.sp.done" ] \
     && cmp -s "$name.sp" "$name.sp.done"; then
    echo "loop: LOOP_DEV_REUSE=1 (development only): pass $name's finished run is kept" >&2
    mv "$name.wave" loop_wave.txt
  else
  rm -f loop_wave.txt "$name.sp.done" "$name.op_failed.log" "$name.op_failed.time"
  if ! /usr/bin/time -f '%U %S' -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2>&1; then
    echo "loop: ngspice failed in pass $name (see $SIGNOFF_DIR/$name.log)" >&2; tail -20 "$name.log" >&2; exit 1
  fi
  # the whole top's operating point with KLU can fail where the default solver's converges (met at
  # fast with a lock comparator since taken out: docs/notes/loop-operating-point.md): then the pass runs once
  # more with rshunt = 1e12 (1 pA a volt from every node, under every current of the top by six
  # decades), which converges it with KLU kept; the failed run's log and CPU are kept beside it
  if grep -q 'The operating point could not be simulated' "$name.log"; then
    echo "loop: pass $name: no operating point with KLU; run again with rshunt = 1e12" >&2
    mv "$name.log" "$name.op_failed.log"; mv "$name.time" "$name.op_failed.time"; rm -f loop_wave.txt
    printf '%s\n' '* the operating point failed without it (benches/loop.sh): a shunt of 1e12 ohm from every node' \
      '.options rshunt=1e12' >> "$name.sp.opt"
    awk 'FNR == NR { o = o $0 "\n"; next } /^\.end$/ { printf "%s", o } { print }' "$name.sp.opt" "$name.sp" > "$name.sp.tmp"
    mv "$name.sp.tmp" "$name.sp"; rm -f "$name.sp.opt"
    if ! /usr/bin/time -f '%U %S' -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2>&1; then
      echo "loop: ngspice failed in pass $name with rshunt (see $SIGNOFF_DIR/$name.log)" >&2; tail -20 "$name.log" >&2; exit 1
    fi
    # the CPU of both runs
    awk 'NF == 2 { u += $1; s += $2 } END { printf "%.2f %.2f\n", u, s }' "$name.op_failed.time" "$name.time" > "$name.time.tmp"
    mv "$name.time.tmp" "$name.time"
  fi
  # an error anywhere, or a singular matrix after the operating point (gmin stepping may meet
  # one on its way to the operating point, and then converges)
  if grep -qiE '^ *error|fatal|timestep too small' "$name.log" \
     || awk '/Initial Transient Solution/ { t = 1 } t && /singular matrix/ { f = 1 } END { exit !f }' "$name.log"; then
    echo "loop: pass $name reported an error (see $SIGNOFF_DIR/$name.log)" >&2; grep -iE 'error|fatal|timestep|singular' "$name.log" | head >&2; exit 1
  fi
  grep -q 'Initial Transient Solution' "$name.log" || { echo "loop: pass $name has no operating point" >&2; exit 1; }
  [ -s loop_wave.txt ] || { echo "loop: pass $name wrote no waveform" >&2; exit 1; }
  cp "$name.sp" "$name.sp.done"
  fi
  mv loop_wave.txt "$name.wave"
  t=$(awk 'NF == 2 { printf "%.1f", $1 + $2; f = 1 } END { if (!f) exit 1 }' "$name.time") \
    || { echo "loop: no CPU time for pass $name" >&2; exit 2; }
  PASS_CORE=$(num "core seconds of $name" "$t")
}

P='v(xtop.tp)'; N='v(xtop.tn)'; CLK='v(xtop.ref)'
first_edge() { # FILE COLSPEC... : t1 of an edges call, or fail
  local f=$1; shift
  "$MEAS" edges "$f" "$@" --count 1 | awk '$1 == "t1" { print $3; f = 1 } END { if (!f) exit 1 }'
}

# ---- probes: frequency, and the phases of the crossings and of the divided edge ----
NPROBE=0; PPRE=0
probe_and_place() { # sets CTLN (the lock pass's ctl) and REFTD from probes at ctl CTLP
  local FPREV="" CTLPREV="" MOVES=0 DF far shift_codes SLOPE W WP TVCO TS TX TF TXL TFLK D0 M D
  while :; do
    NPROBE=$((NPROBE + 1))
    run_pass "probe$NPROBE" "$CTLP" "$TD0" 0 "$TEN" "$TFL" "$NEVER" "$NEVER" "$TPROBE"
    CORE_PROBE=$(calc "$CORE_PROBE + $PASS_CORE")
    W="probe$NPROBE.wave"
    "$MEAS" pfreq "$W" --p "$P" --n "$N" --from "$FWIN" --to "$TEN" > "probe$NPROBE.freq"
    FP=$(calc "$(fig f_ghz "probe$NPROBE.freq")*1e9")
    "$MEAS" pulses "$W" --col 'v(xtop.up)' --col 'v(xtop.dn)' --vth "$VTH" --low 0 --high "$VDD" --from "$TFL" > "probe$NPROBE.pulses"
    PPRE=$((PPRE + $(fig pulses "probe$NPROBE.pulses")))
    DF=$(calc "$FP - $FT")
    far=$(calc "($DF)^2 > (0.2*$KVCO)^2 ? 1 : 0")
    shift_codes=$(calc "int($DF/$BSTEP + ($DF >= 0 ? 0.5 : -0.5))")
    if [ "$far" = 1 ] && [ "$shift_codes" != 0 ] && [ $MOVES -lt 2 ]; then
      BANK=$((BANK + shift_codes)); [ $BANK -lt 0 ] && BANK=0; [ $BANK -gt 15 ] && BANK=15
      set_bank; MOVES=$((MOVES + 1)); FPREV=""
      echo "loop: probe $NPROBE found $(calc "$FP/1e9") GHz against $(calc "$FT/1e9"): bank code moved to $BANK" >&2
      [ $NPROBE -lt 5 ] || { echo "loop: no band found near the target after $NPROBE probes" >&2; exit 1; }
      continue
    fi
    # the slope for the next control voltage: kvco, or the secant of the last two probes
    SLOPE=$KVCO
    if [ -n "$FPREV" ]; then
      SLOPE=$(calc "($FP == $FPREV || $CTLP == $CTLPREV) ? $KVCO : ($FP - $FPREV)/($CTLP - $CTLPREV)")
      SLOPE=$(calc "($SLOPE < 0.3*$KVCO || $SLOPE > 3*$KVCO) ? $KVCO : $SLOPE")
    fi
    CTLN=$(clamp "$(calc "$CTLP - $DF/$SLOPE")")
    if [ "$(calc "($DF)^2 <= ($PTOL*1e6)^2 ? 1 : 0")" = 1 ] || [ $NPROBE -ge 3 ]; then break; fi
    FPREV=$FP; CTLPREV=$CTLP; CTLP=$CTLN
  done
  WP="probe$NPROBE.wave"
  TVCO=$(calc "1/$FP")
  TS=$(first_edge "$WP" --p "$CLK" --vth "$VTH" --dir rise --from "$TEN") \
    || { echo "loop: no sampling instant after the enable time in the last probe" >&2; exit 2; }
  TX=$(first_edge "$WP" --p "$P" --n "$N" --vth 0 --dir "$EDGE" --from "$(calc "$TS - $TVCO")") \
    || { echo "loop: no oscillator crossing near the sampling instant in the last probe" >&2; exit 2; }
  TF=$(first_edge "$WP" --p 'v(fb_clk)' --vth "$VTH" --dir rise --from "$(calc "$TS - $TREF/2")") \
    || { echo "loop: the divided edge never rose in the last probe" >&2; exit 2; }
  # The lock pass runs at CTLN, where the oscillator runs at about FT rather than FP: its crossings
  # and divided edge up to TS fall later than the probe's by t (FP - FT)/FT. The reference moves
  # by D = D0 + M TVCO: the first enabled instant START_PS before the stable crossing, and the
  # divided edge as near the reference edge as a whole oscillator period allows.
  TXL=$(calc "$TX*$FP/$FT")
  TFLK=$(calc "$TF*$FP/$FT")
  D0=$(calc "$TXL - $START_PS*1e-12 - $TS")
  M=$(calc "int(($TFLK - $TS - $D0)/$TVCO + (($TFLK - $TS - $D0) >= 0 ? 0.5 : -0.5))")
  D=$(calc "$D0 + $M*$TVCO")
  REFTD=$(calc "$TD0 + $D")
}

# ---- the lock pass at CTLN with the reference's start at REFTD ----
lock_pass() {
  D=$(calc "$REFTD - $TD0")
  TENL=$(calc "$TEN + $D")
  TFLL=$(calc "$TFL + $D")
  TFLOFF=$(calc "$TENL + $NFL*$TREF")                     # helper shut-off: fll_en falls
  TON=$(calc "$TFLOFF - 10*$TREF")                        # the 10 cycles before it
  TDIVOFF=$(calc "$TFLOFF + 8*$TREF")                     # div_en falls
  TSTOP=$(calc "$TENL + $NCYC*$TREF")
  TTAIL=$(calc "$TSTOP - 10*$TREF")                       # the tail: the last 10 instants
  TEND=$(calc "$TSTOP - 1e-12")                           # windows end just inside the data
  run_pass lock "$CTLN" "$REFTD" 1 "$TENL" "$TFLL" "$TFLOFF" "$TDIVOFF" "$TSTOP"
  CORE_LOCK=$(calc "$CORE_LOCK + $PASS_CORE")
  "$MEAS" pfreq lock.wave --p "$P" --n "$N" --from "$(calc "$TENL - 2*$TREF")" --to "$TENL" > lock.freq
  FL=$(calc "$(fig f_ghz lock.freq)*1e9")
  "$MEAS" phase lock.wave --clk "$CLK" --p "$P" --n "$N" --vth "$VTH" --dir "$EDGE" \
    --from "$TENL" --out lock_err.txt --last 1 > lock.phase
  START=$(awk '$1 ~ /^[-+.0-9]/ && NF >= 3 { print $3; exit }' lock_err.txt)
  START=$(num start_err_ps "$START")
}

CORE_PROBE=0; CORE_LOCK=0; STALE=0; NLOCK=0
if [ "$REFTDP" = - ]; then
  CTLP=$CTLA; probe_and_place
else
  CTLN=$CTLA; REFTD=$REFTDP
fi
while :; do
  lock_pass; NLOCK=$((NLOCK + 1))
  miss=$(calc "(($FL - $FT)^2 > ($LOCK_DF*1e6)^2 || ($START - $START_PS)^2 > 1) ? 1 : 0")
  { [ "$miss" = 1 ] && [ $NLOCK -lt 2 ]; } || break
  STALE=1
  mv lock.wave "lock_try$NLOCK.wave"; mv lock.log "lock_try$NLOCK.log"
  if [ "$(calc "($FL - $FT)^2 > (0.2*$KVCO)^2 ? 1 : 0")" = 1 ]; then
    echo "loop: lock pass $NLOCK $(calc "($FL - $FT)/1e6") MHz off: probing" >&2
    CTLP=$CTLN; probe_and_place
    continue
  fi
  # Up to the enable a lock pass is a probe of its own preset: ctl moves by its frequency error
  # over kvco, and the reference by the time that moves the crossings at the enable (the
  # oscillator runs at the new frequency from the start) and by the start error's miss.
  echo "loop: lock pass $NLOCK $(calc "($FL - $FT)/1e6") MHz off, start error $START ps: corrected" >&2
  REFTD=$(calc "$REFTD + $TENL*($FL - $FT)/$FT + ($START - $START_PS)*1e-12")
  CTLN=$(clamp "$(calc "$CTLN - ($FL - $FT)/$KVCO")")
done
echo "loop: preset line for this circuit: $SIGNOFF_CORNER $BANK $CTLN $KVCO $BSTEP $EDGE $REFTD $PTRIMP $SETTLEP $STARTP" >&2

cutwave() { # FILE T OUT: the rows of FILE with time <= T (the header kept), for a window's end
  awk -v t="$2" 'NR == 1 || $1 ~ /^#/ { print; next } $1 + 0 <= t + 0 { print }' "$1" > "$3"
  [ "$(wc -l < "$3")" -gt 2 ] || { echo "loop: nothing of $1 before $2" >&2; exit 2; }
}
cutfrom() { # FILE T OUT: the rows of FILE from the last at or before T (the header kept): a window from T
  awk -v t="$2" 'NR == 1 || $1 ~ /^#/ { print; next } $1 + 0 <= t + 0 { last = $0; next } { if (last != "") { print last; last = "" } print }' "$1" > "$3"
  [ "$(wc -l < "$3")" -gt 2 ] || { echo "loop: nothing of $1 after $2" >&2; exit 2; }
}
cutpast() { # FILE T OUT: the rows of FILE up to the first at or past T: windows that end at T - 1 ps
  awk -v t="$2" 'NR == 1 || $1 ~ /^#/ { print; next } { print } $1 + 0 >= t + 0 { exit }' "$1" > "$3"
  [ "$(wc -l < "$3")" -gt 2 ] || { echo "loop: nothing of $1 before $2" >&2; exit 2; }
}
settle_drift() { # K: tail_drift_ps at count K, d0_ps of nossclk_meas settle's row k = K in lock_settle.txt
  awk -v k="$1" 'NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; if (!("k" in c) || !("d0_ps" in c)) exit 2; next }
    $c["k"] == k { v = $c["d0_ps"]; n++ } END { if (n != 1 || v !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1; printf "%.4f\n", v }' lock_settle.txt \
    || { echo "loop: no drift at count $1 in lock_settle.txt (its rows run from KMIN to NCYC)" >&2; exit 2; }
}

# ---- the settling stop: the test of "settle" in the header, on the lock pass's trajectory over all
# its instants (lock_err.txt, read by lock_pass), by nossclk_meas settle: one line a cycle count
# from KMIN to NCYC in lock_settle.txt (k d0 d1 d2 tail_mean tail_max dd bound pass)
{
  echo "t_s err_ps"
  awk -v t0="$TENL" '$1 ~ /^[-+.0-9]/ && NF >= 3 { printf "%.6e %.4f\n", $1 - t0, $3 }' lock_err.txt
} > lock_traj_all.txt
"$MEAS" settle lock_traj_all.txt --col err_ps --k-min "$KMIN" --k-max "$NCYC" --limit "$LOCK_MAX_PS" \
  --share "$STOP_SHARE" --gain "$STOP_GAIN" --out lock_settle.txt > lock_settle.fig \
  || { echo "loop: nossclk_meas settle failed on lock_traj_all.txt" >&2; exit 2; }
KSTOP=$(fig settle_k lock_settle.fig); int settle_k "$KSTOP"
[ "$KSTOP" -ge "$KMIN" ] && [ "$KSTOP" -le "$NCYC" ] || { echo "loop: settle_k $KSTOP lies outside $KMIN..$NCYC" >&2; exit 2; }
TSTOPK=$(calc "$TENL + $KSTOP*$TREF")
[ "$(awk 'NR > 1 && $1 ~ /^[-+.0-9]/ { t = $1 } END { print (t + 0 >= '"$TSTOPK"' - 2e-12) ? 1 : 0 }' lock.wave)" = 1 ] \
  || { echo "loop: the lock pass's waveform ends before $KSTOP cycles after the enable" >&2; exit 2; }

# ---- the figures of the lock pass over its first K cycles after the enable (names prefixed PFX)
lock_figs() { # WAVE K PFX
  local W=$1 K=$2 X=$3 TS TT TE L SLIPS NEDGES
  TS=$(calc "$TENL + $K*$TREF")          # the stop
  TT=$(calc "$TS - 10*$TREF")            # the tail: the last 10 instants
  TE=$(calc "$TS - 1e-12")               # windows end just inside the data
  L="${X}lock_k.wave"
  cutpast "$W" "$TS" "$L"                # the run as it stopped at K cycles (and one point)
  cutwave "$L" "$TFLOFF" "${X}lock_on.wave"    # from the start to the helper shut-off
  cutwave "$L" "$TENL" "${X}lock_pre.wave"     # from the start to the enable
  # the phase error at every sampling instant from the enable, with its slips, and the tail: the
  # last 10 instants, helper and dividers off
  "$MEAS" phase "$L" --clk "$CLK" --p "$P" --n "$N" --vth "$VTH" --dir "$EDGE" \
    --from "$TENL" --out "${X}lock_k_err.txt" --last 10 > "${X}lock_tail.phase"
  SLIPS=$(fig cycle_slips "${X}lock_tail.phase")
  int cycle_slips "$SLIPS"
  NEDGES=$(fig edges "${X}lock_tail.phase")
  [ "$NEDGES" = "$K" ] || { echo "loop: $NEDGES sampling instants from the enable to the stop, not $K" >&2; exit 2; }
  # the 10 instants before the helper shut-off (helper enabled, dividers on)
  "$MEAS" phase "${X}lock_on.wave" --clk "$CLK" --p "$P" --n "$N" --vth "$VTH" --dir "$EDGE" \
    --from "$TENL" --last 10 > "${X}lock_on.phase"
  "$MEAS" pulses "${X}lock_on.wave" --col 'v(xtop.up)' --col 'v(xtop.dn)' --vth "$VTH" --low 0 --high "$VDD" --from "$TENL" > "${X}lock.pulses"
  "$MEAS" pulses "${X}lock_pre.wave" --col 'v(xtop.up)' --col 'v(xtop.dn)' --vth "$VTH" --low 0 --high "$VDD" --from "$TFLL" > "${X}lock_pre.pulses"
  "$MEAS" spur "$L" --p "$P" --n "$N" --fref "$FREF" --from "$TT" --to "$TE" > "${X}lock.spur"
  "$MEAS" mean "$L" --col 'i(vvcc)' --from "$TT" --to "$TE" > "${X}lock.icc"
  "$MEAS" mean "$L" --col 'i(vvdd)' --from "$TT" --to "$TE" > "${X}lock.idd"
  "$MEAS" mean "$L" --col 'v(xtop.ctl)' --from "$TT" --to "$TE" > "${X}lock.ctl"

  # the trajectory for the model comparison: one line a sampling instant from the enable
  {
    echo "# nossclk loop bench, lock pass, corner $SIGNOFF_CORNER, blocks of $SIGNOFF_NETLIST (benches/loop.sh)"
    echo "# phase error at each reference sampling instant from the enable (ss_en rising at ten_s),"
    echo "# unwrapped; positive: the oscillator crosses after the instant. Columns: t_s (time from"
    echo "# the enable, s) err_ps. fll_en falls at t_off_s, div_en at t_div_s (from the enable)."
    echo "# ten_s = $TENL"
    echo "# t_off_s = $(calc "$TFLOFF - $TENL")"
    echo "# t_div_s = $(calc "$TDIVOFF - $TENL")"
    echo "# fref_hz = $FREF"
    echo "# start_err_ps = $START"
    echo "# preset_df_mhz = $(calc "($FL - $FT)/1e6")"
    echo "# stop_cycles = $K"
    echo "t_s err_ps"
    awk -v t0="$TENL" '$1 ~ /^[-+.0-9]/ && NF >= 3 { printf "%.6e %.4f\n", $1 - t0, $3 }' "${X}lock_k_err.txt"
  } > "${X}lock_traj.txt"
  [ "$(grep -c '^[0-9]' "${X}lock_traj.txt")" = "$K" ] || { echo "loop: ${X}lock_traj.txt has not $K instants" >&2; exit 2; }

  # the lock rows read the unwrapped error (against the crossing the preset aimed at): a slip
  # after the enable leaves the tail a whole period or more off, never a small wrapped value
  put "${X}tail_err_ps" "$(fig tail_err_unwrapped_ps "${X}lock_tail.phase")"
  put "${X}tail_mean_ps" "$(fig tail_mean_unwrapped_ps "${X}lock_tail.phase")"
  put "${X}tail_err_wrapped_ps" "$(fig tail_err_ps "${X}lock_tail.phase")"
  put "${X}cycle_slips" "$SLIPS"
  put "${X}fll_pulses" "$(fig pulses "${X}lock.pulses")"
  put "${X}fll_pulses_pre" "$((PPRE + $(fig pulses "${X}lock_pre.pulses")))"
  put "${X}spur_dbc" "$(fig spur_dbc "${X}lock.spur")"
  local PW
  PW=$(num "${X}power_mw" "$(calc "-1e3*($(fig mean "${X}lock.icc")*$VCC + $(fig mean "${X}lock.idd")*$VDD)")")
  put "${X}power_mw" "$PW"
  # power by block over the same tail: each group's supply feeds (benches/loop_power.sh, which
  # fails where the groups' sum lies more than 0.5 % off power_mw), also into ${X}lock_power.txt
  cutfrom "$L" "$TT" "${X}lock_tail.wave"   # the tail's rows (and the one before), for its 17 means
  bash "$ROOT/benches/loop_power.sh" "${X}lock_tail.wave" "$TT" "$TE" "$VCC" "$VDD" "$PW" > "${X}lock.power" \
    || { echo "loop: benches/loop_power.sh failed on ${X}lock_tail.wave (power by block, from $TT to $TE s)" >&2; exit 2; }
  grep -q '^power_sum_mw = ' "${X}lock.power" || { echo "loop: no power_sum_mw in ${X}lock.power" >&2; exit 2; }
  local n eq v
  while read -r n eq v; do
    [ "$eq" = "=" ] && [[ "$n" =~ ^power_[a-z0-9_]+_mw$ ]] || { echo "loop: unread line '$n $eq $v' in ${X}lock.power" >&2; exit 2; }
    put "${X}$n" "$v"
  done < "${X}lock.power"
  {
    echo "# nossclk loop bench (benches/loop.sh), lock pass, corner $SIGNOFF_CORNER, blocks of $SIGNOFF_NETLIST"
    echo "# power by block in lock: each group's mean supply current (circuits/nossclk_analog.spice's"
    echo "# supply feeds) times its supply, over the last 10 reference cycles of the run stopped at stop_cycles"
    echo "# (from tail_from_s to tail_to_s, helper and dividers 2 and 3 off), as power_mw from vcc and vdd;"
    echo "# power_sum_mw is the sum of the groups (benches/loop_power.sh)"
    echo "stop_cycles = $K"
    echo "tail_from_s = $TT"
    echo "tail_to_s = $TE"
    echo "power_mw = $PW"
    cat "${X}lock.power"
  } > "${X}lock_power.txt"
  put "${X}tail_drift_ps" "$(settle_drift "$K")"
  put "${X}on_err_ps" "$(fig tail_err_unwrapped_ps "${X}lock_on.phase")"
  put "${X}ctl_end_v" "$(fig mean "${X}lock.ctl")"
  put "${X}stop_cycles" "$K"
}

lock_figs lock.wave "$KSTOP" ""
put settled "$(fig settled lock_settle.fig)"
put start_err_ps "$START"
put preset_df_mhz "$(calc "($FL - $FT)/1e6")"
put preset_ctl_v "$CTLN"
put bank_code "$BANK"
put probes "$NPROBE"
put preset_stale "$STALE"
put lock_passes "$NLOCK"
put probe_core_s "$CORE_PROBE"
put lock_core_s "$CORE_LOCK"
if [ -n "$DEV_K" ]; then
  # development: the same figures over the first DEV_K cycles (dev_ names)
  lock_figs lock.wave "$DEV_K" dev_
fi

# ---- the model's phase step from the same preset, against the lock pass ----
if [ "$DEV_NO_BLOCKS" = 1 ]; then
  echo "loop: LOOP_DEV_NO_BLOCKS=1 (development only): no block runs and no model comparison" >&2
  printf '%s\n' "${OUTFIGS[@]}"
  exit 0
fi
# the block runs (started beside the passes): the passes have ended, so they may take the bench's
# own core now; for the band and trim code of the lock pass
touch "$RUNDIR/.passes_done"
rc=0; wait "$BG_PID" || rc=$?; BG_PID=
[ "$rc" = 0 ] || { echo "loop: benches/blockruns.sh failed (see $RUNDIR/blockruns.log)" >&2; tail -20 "$RUNDIR/blockruns.log" >&2; exit 1; }
if [ "$BG_BANK" != "$BANK" ] || [ "$BG_TRIM" != "$TRIM" ]; then
  echo "loop: the passes ran at band $BANK, code $TRIM, not the preset's $BG_BANK, $BG_TRIM: block runs again" >&2
  start_blocks "$BANK" "$TRIM"; touch "$RUNDIR/.passes_done"
  rc=0; wait "$BG_PID" || rc=$?; BG_PID=
  [ "$rc" = 0 ] || { echo "loop: benches/blockruns.sh failed (see $RUNDIR/blockruns.log)" >&2; tail -20 "$RUNDIR/blockruns.log" >&2; exit 1; }
fi
# the model's lock point: the loop set of block runs (blockruns.sh, BLOCKRUNS_SET=loop) writes
# params_step.txt, with the measured lock band's tuning, and prints lock_band, the band that it
# measured (the preset's, or its neighbour where the preset's misses 32 fref); the step runs there
# at that band's own lock point (--ctl auto). No params.txt: `nossclk_model run` refuses the set.
PARAMS="$BLK/params_step.txt"
[ -s "$PARAMS" ] || { echo "loop: blockruns.sh wrote no $PARAMS" >&2; exit 1; }
CHAR_MIN=$(fig char_core_min "$RUNDIR/blockruns.log")
MBANK=$(fig lock_band "$RUNDIR/blockruns.log"); int "lock_band of the block runs" "$MBANK"
MCTL=auto
PDF=$(num preset_df_mhz "$(calc "($FL - $FT)/1e6")")
"$MODEL" step --params "$PARAMS" --start-ps "$START" --start-df-mhz "$PDF" --bank "$MBANK" --ctl "$MCTL" --ptrim "$TRIM" \
  --cycles "$KSTOP" --fll-off $((NFL - 1)) --div-off $((NFL + 7)) --out model_step.txt > model_step.fig 2> model_step.err || {
  echo "loop: nossclk_model step failed" >&2; cat model_step.err >&2; exit 1; }
# both tables: KSTOP instants, the same first error, the same spacing
first_row() { awk -v c="$2" '$1 ~ /^[-+.0-9]/ { print $c; exit }' "$1"; }
rows() { awk '$1 ~ /^[-+.0-9]/ { n++ } END { print n + 0 }' "$1"; }
[ "$(rows model_step.txt)" = "$KSTOP" ] || { echo "loop: model_step.txt has $(rows model_step.txt) instants, not $KSTOP" >&2; exit 2; }
[ "$(rows lock_traj.txt)" = "$KSTOP" ] || { echo "loop: lock_traj.txt has $(rows lock_traj.txt) instants, not $KSTOP" >&2; exit 2; }
M0T=$(num "model's first instant" "$(first_row model_step.txt 1)")
M0=$(num "model's first error" "$(first_row model_step.txt 3)")
X0T=$(num "transistor's first instant" "$(first_row lock_traj.txt 1)")
X0=$(num "transistor's first error" "$(first_row lock_traj.txt 2)")
[ "$(calc "($M0T == 0 && ($M0 - $START)^2 < 0.01^2 && ($X0 - $START)^2 < 0.01^2) ? 1 : 0")" = 1 ] || {
  echo "loop: the step tables do not start alike: model $M0 ps at $M0T s, transistors $X0 ps, start_err_ps $START" >&2; exit 2; }
TSHIFT=$(calc "$X0T - $TREF/2")
[ "$(calc "($TSHIFT)^2 < ($TREF/4)^2 ? 1 : 0")" = 1 ] || {
  echo "loop: the transistor's first instant lies $X0T s after its enable, not about Tref/2" >&2; exit 2; }
# the k-th instant after each enable, paired (within Tref/4 once shifted: no instant missing)
paste <(awk '$1 ~ /^[-+.0-9]/ { print $1 }' model_step.txt) <(awk '$1 ~ /^[-+.0-9]/ { print $1 }' lock_traj.txt) \
  | awk -v h="$(calc "$TREF/2")" -v s="$TSHIFT" '{ d = ($2 - s) - ($1 + h); if (d < 0) d = -d; if (d > h/2) bad++ } END { exit bad > 0 }' \
  || { echo "loop: the model's and the transistor's instants do not pair up (model_step.txt, lock_traj.txt)" >&2; exit 2; }
"$MEAS" step model_step.txt lock_traj.txt --model-col unwrapped_ps --tran-col err_ps \
  --model-t0 "$(calc "-$TREF/2")" --tran-t0 "$TSHIFT" --settle 10 --out step_cmp.txt > step.fig
[ "$(fig points step.fig)" = "$KSTOP" ] || { echo "loop: nossclk_meas step compared $(fig points step.fig) instants, not $KSTOP" >&2; exit 2; }

put step_err_pct "$(fig step_err_pct step.fig)"
put step_peak_pct "$(fig step_peak_pct step.fig)"
put step_peak_t "$(fig step_peak_t step.fig)"
put step_offset_ps "$(fig step_offset_ps step.fig)"
put step_rms_ps "$(fig step_rms_ps step.fig)"
put step_points "$(fig points step.fig)"
put step_t_shift_ps "$(calc "$TSHIFT*1e12")"
put step_bank "$MBANK"
[ "$MCTL" = auto ] || put step_ctl_v "$MCTL"
put step_start_df_mhz "$(fig preset_df_mhz model_step.fig)"
put step_ptrim "$TRIM"
put step_start_ps "$START"
put step_model_tail_err_ps "$(fig tail_err_ps model_step.fig)"
put step_model_slips "$(fig cycle_slips model_step.fig)"
put char_core_min "$CHAR_MIN"
put bench_core_min "$(calc "($CORE_PROBE + $CORE_LOCK)/60 + $CHAR_MIN")"
printf '%s\n' "${OUTFIGS[@]}"
}
main "$@"; exit $?
