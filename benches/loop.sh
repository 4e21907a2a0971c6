#!/usr/bin/env bash
# loop: the whole transistor loop of nossclk at one corner (the command bench "loop" of
# signoff/nossclk.toml; `make loop CORNER=...` runs it through `signoff sim`).
#
# It runs in $SIGNOFF_DIR, from the corner's $SIGNOFF_HEADER (models, temperature, vdd, vcc, fref)
# and the blocks of $SIGNOFF_NETLIST (schematics, or a drawn block's extraction), around
# circuits/nossclk_analog.spice and the body benches/loop.sp. Every pass is one ngspice run on one
# thread; any failed run, missing file or unreadable result stops it with a non-zero exit.
#
# The passes (the end of acquisition, as the logic leaves it, then the lock):
#   a1, a2  sub-sampling path off (ss_en low; the helper loop on, in its dead zone unless the
#           divided edge lies more than half a period off) at two control voltages near the preset of
#           benches/loop_presets.txt: the oscillator's frequency in the loop, with all its loads.
#   a3      the same, to TEN, at the control voltage solved for fvco = 32 fref (secant): where the
#           oscillator's crossings and the divider's edge fall against the reference edges.
#   lock    closed loop: the reference is moved (its sine's start) so that the first enabled
#           sampling instant falls START_PS before a crossing of the stable slope, and the
#           divided edge within half an oscillator period of the reference edge (inside the
#           helper's dead zone); ss_en rises at TEN (fll_en and div_en are high throughout, as at
#           the end of acquisition); it runs NCYC reference cycles after TEN.
# Figures (nossclk_meas, from the lock pass's waveforms):
#   tail_err_ps  largest |phase error| over the last 10 reference cycles: the reference sampling
#                instant (rising vdd/2 crossing of the sampler's clk, net ref) against the
#                nearest zero crossing of v(tp) - v(tn)
#   fll_pulses   helper PFD pulses (up and dn past vdd/2) over the last 10 cycles
#   spur_dbc     largest reference spur of v(tp) - v(tn) over the last 10 cycles (FFT)
#   power_mw     mean power from vcc and vdd over the last 10 cycles
#   start_err_ps, preset_df_mhz, ctl_end_v  for the record
set -euo pipefail

ROOT=$(pwd)
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FREF SIGNOFF_VDD SIGNOFF_VCC; do
  [ -n "${!v:-}" ] || { echo "loop: $v is not set" >&2; exit 2; }
done
MEAS="$ROOT/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "loop: $MEAS is not built (run make)" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "loop: ngspice is not on PATH" >&2; exit 2; }
: "${PDK_ROOT:?loop: PDK_ROOT is not set}"

NCYC=${LOOP_NCYC:-60}       # reference cycles of the lock pass after the enable
START_PS=${LOOP_START_PS:-5} # preset phase error at the first enabled sampling instant
TRIM=${LOOP_TRIM:-8}         # pulse-width code of the run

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

calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }
fig() { # NAME FILE: the value of 'NAME = number' in FILE, or fail
  local v
  v=$(awk -v n="$1" '$1 == n && $2 == "=" { print $3; f = 1 } END { if (!f) exit 1 }' "$2") \
    || { echo "loop: no '$1' in $2" >&2; exit 2; }
  echo "$v"
}

preset=$(awk -v c="$SIGNOFF_CORNER" '$1 !~ /^#/ && $1 == c { print $2, $3, $4, $5, $6 }' "$ROOT/benches/loop_presets.txt")
[ -n "$preset" ] || { echo "loop: no preset for corner $SIGNOFF_CORNER in benches/loop_presets.txt" >&2; exit 2; }
read -r BANK CTLA KVCO BSTEP EDGE <<<"$preset"
[ -n "$EDGE" ] || { echo "loop: the preset for corner $SIGNOFF_CORNER has too few columns" >&2; exit 2; }
case "$EDGE" in rise|fall) ;; *) echo "loop: lock edge '$EDGE' is neither rise nor fall" >&2; exit 2;; esac

FREF=$SIGNOFF_FREF
VDD=$SIGNOFF_VDD
VCC=$SIGNOFF_VCC
VTH=$(calc "$VDD/2")
FT=$(calc "32*$FREF")           # target oscillator frequency (Hz)
TREF=$(calc "1/$FREF")
# The oscillator's frequency keeps creeping up for tens of ns after start-up, as the bias block's
# filtered mirrors settle (about 0.1 MHz/ns at 20 ns at typ), and a loop of 2 MHz crossover turns
# 1 MHz of preset error into 10 ps of phase error. So a1 and a2 (the slope) are short, and a3 (the
# preset itself and the phase alignment) runs to TEN, with the frequency read just before it.
TEN=50e-9                        # the enable of the sub-sampling path
T12=21.6e-9                      # end of a1 and a2; they read frequency over 12 ns to their end
F12=12e-9
TOPEN=$(calc "$TEN + 3*$TREF")   # end of a3
FWIN=30e-9                       # a3 reads frequency from here to its end
TD0=2e-9                         # the reference sine starts here in the open passes (the lock pass moves it)
set_bank() { b0=$((BANK & 1)); b1=$(((BANK >> 1) & 1)); b2=$(((BANK >> 2) & 1)); b3=$(((BANK >> 3) & 1)); }
set_bank
clamp() { calc "($1 < 0.25) ? 0.25 : (($1 > 0.95) ? 0.95 : $1)"; }

run_pass() { # NAME CTL REFTD ENON TSTOP
  local name=$1
  {
    echo "nossclk loop, pass $name, corner $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/circuits/nossclk_analog.spice"
    echo ".param ctl0=$2 reftd=$3 enon=$4 tstop=$5 ten=$TEN trim=$TRIM"
    echo ".param bk0=$b0 bk1=$b1 bk2=$b2 bk3=$b3"
    cat "$ROOT/benches/loop.sp"
    echo ".end"
  } > "$name.sp"
  rm -f loop_wave.txt
  if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
    echo "loop: ngspice failed in pass $name (see $SIGNOFF_DIR/$name.log)" >&2; tail -20 "$name.log" >&2; exit 1
  fi
  if grep -qiE '^ *error|fatal|timestep too small|singular matrix' "$name.log"; then
    echo "loop: pass $name reported an error (see $SIGNOFF_DIR/$name.log)" >&2; grep -iE 'error|fatal|timestep|singular' "$name.log" | head >&2; exit 1
  fi
  [ -s loop_wave.txt ] || { echo "loop: pass $name wrote no waveform" >&2; exit 1; }
  mv loop_wave.txt "$name.wave"
}

P='v(xtop.tp)'; N='v(xtop.tn)'; CLK='v(xtop.ref)'

# a1, a2: the oscillator's frequency at two control voltages. Where the preset band is more than
# a quarter of its control range (0.2 V of Kvco) off the target, a1 moves the bank code by the
# measured error over the step between bands (at most twice), as the bank search would.
tries=0
while :; do
  run_pass a1 "$CTLA" "$TD0" 0 "$T12"
  "$MEAS" freq a1.wave --p "$P" --n "$N" --from "$F12" > a1.freq
  FA=$(calc "$(fig f_ghz a1.freq)*1e9")
  shift_codes=$(calc "int(($FA - $FT)/$BSTEP + (($FA - $FT) >= 0 ? 0.5 : -0.5))")
  far=$(calc "(($FA - $FT)^2 > (0.2*$KVCO)^2) ? 1 : 0")
  if [ "$far" = 0 ] || [ "$shift_codes" = 0 ] || [ $tries -ge 2 ]; then break; fi
  BANK=$((BANK + shift_codes)); [ $BANK -lt 0 ] && BANK=0; [ $BANK -gt 15 ] && BANK=15
  set_bank; tries=$((tries + 1))
  echo "loop: a1 found $(calc "$FA/1e9") GHz against $(calc "$FT/1e9"): bank code moved to $BANK" >&2
done
CTLB=$(clamp "$(calc "$CTLA + ($FT - $FA)/$KVCO")")
run_pass a2 "$CTLB" "$TD0" 0 "$T12"
"$MEAS" freq a2.wave --p "$P" --n "$N" --from "$F12" > a2.freq
FB=$(calc "$(fig f_ghz a2.freq)*1e9")
CTLC=$(clamp "$(calc "($FB == $FA) ? $CTLB : $CTLB + ($FT - $FB)*($CTLB - $CTLA)/($FB - $FA)")")

# a3: where the crossings and the divided edge fall against the reference edges
run_pass a3 "$CTLC" "$TD0" 0 "$TOPEN"
"$MEAS" freq a3.wave --p "$P" --n "$N" --from "$FWIN" > a3.freq
FC=$(calc "$(fig f_ghz a3.freq)*1e9")
TVCO=$(calc "1/$FC")
TS=$("$MEAS" edges a3.wave --p "$CLK" --vth "$VTH" --dir rise --from "$(calc "$TEN + 0.2e-9")" --count 1 | awk '$1 == "t1" { print $3 }')
[ -n "$TS" ] || { echo "loop: no reference edge after the enable in pass a3" >&2; exit 2; }
"$MEAS" pulses a3.wave --col 'v(xtop.up)' --col 'v(xtop.dn)' --vth "$VTH" > a3.pulses
TX=$("$MEAS" edges a3.wave --p "$P" --n "$N" --vth 0 --dir "$EDGE" --from "$(calc "$TS - $TVCO")" --count 1 | awk '$1 == "t1" { print $3 }')
[ -n "$TX" ] || { echo "loop: no oscillator crossing near the reference edge in pass a3" >&2; exit 2; }
TF=$("$MEAS" edges a3.wave --p 'v(fb_clk)' --vth "$VTH" --dir rise --from "$(calc "$TS - $TREF/2")" --count 1 | awk '$1 == "t1" { print $3 }')
[ -n "$TF" ] || { echo "loop: the divided edge never rose in pass a3" >&2; exit 2; }
# move the reference by D = D0 + M*TVCO: the instant START_PS before the stable crossing, and the
# divided edge as near the reference edge as a whole oscillator period allows
# the lock pass runs at ctl corrected by a3's own frequency error (one more step on Kvco); its
# crossings up to TS then fall later than a3's by TS * (FC - FT) / FT, which the placement allows for
CTLD=$(clamp "$(calc "$CTLC + ($FT - $FC)/$KVCO")")
TXL=$(calc "$TX + $TS*($FC - $FT)/$FT")
D0=$(calc "$TXL - $START_PS*1e-12 - $TS")
M=$(calc "int(($TF - $TS - $D0)/$TVCO + (($TF - $TS - $D0) >= 0 ? 0.5 : -0.5))")
D=$(calc "$D0 + $M*$TVCO")
REFTD=$(calc "$TD0 + $D")

# the lock
TSTOP=$(calc "$TEN + $NCYC*$TREF")
run_pass lock "$CTLD" "$REFTD" 1 "$TSTOP"
TTAIL=$(calc "$TSTOP - 10*$TREF")
"$MEAS" phase lock.wave --clk "$CLK" --p "$P" --n "$N" --vth "$VTH" --last 10 --from "$TEN" --out lock_err.txt > lock.phase
"$MEAS" pulses lock.wave --col 'v(xtop.up)' --col 'v(xtop.dn)' --vth "$VTH" --from "$TTAIL" > lock.pulses
"$MEAS" spur lock.wave --p "$P" --n "$N" --fref "$FREF" --from "$TTAIL" --to "$TSTOP" > lock.spur
"$MEAS" mean lock.wave --col 'i(vvcc)' --from "$TTAIL" --to "$TSTOP" > lock.icc
"$MEAS" mean lock.wave --col 'i(vvdd)' --from "$TTAIL" --to "$TSTOP" > lock.idd
"$MEAS" mean lock.wave --col 'v(xtop.ctl)' --from "$TTAIL" --to "$TSTOP" > lock.ctl
START=$(awk 'NR == 2 { print $2 }' lock_err.txt)

echo "tail_err_ps = $(fig tail_err_ps lock.phase)"
echo "tail_mean_ps = $(fig tail_mean_ps lock.phase)"
echo "fll_pulses = $(fig pulses lock.pulses)"
echo "spur_dbc = $(fig spur_dbc lock.spur)"
echo "power_mw = $(calc "-1e3*($(fig mean lock.icc)*$VCC + $(fig mean lock.idd)*$VDD)")"
echo "start_err_ps = ${START:-nan}"
echo "preset_df_mhz = $(calc "($FC - $FT)/1e6")"
echo "preset_ctl_v = $CTLD"
echo "ctl_end_v = $(fig mean lock.ctl)"
echo "bank_code = $BANK"
echo "preset_fll_pulses = $(fig pulses a3.pulses)"
