#!/usr/bin/env bash
# creep: the oscillator's free-running frequency after start-up, in the whole analog top with the
# loop open (benches/dev/creep.sp), and its jump when the dividers switch off.
#   signoff sim benches/dev/creep.toml creep --corner typ --out build/signoff/bias-creep-typ
#   signoff sim benches/dev/creep.toml creep_fll --corner typ --out build/signoff/bias-creepf-typ
# The argument 'fll' raises fll_en at 0.5 ns, as benches/loop.sp does; without it fll_en stays low.
# The argument 'short' runs 7 windows (to 42 Tref, no divider switch-off), for the slow and fast
# corners: about 55 % of the full run's time; 'klu' adds .options klu (faster, but the operating
# point failed with it at fast).
#   signoff sim benches/dev/creep.toml creep_short --corner slow --out build/signoff/bias-creeps-slow
# The bank code is the corner's preset (benches/loop_presets.txt); ctl starts where the hold divider
# holds it: its tap with the foot switch's drop, 10 to 25 mV over vdd/2, from an operating point of
# the filter alone with hold high (ctl0_v); the argument 'mid' starts ctl at vdd/2 instead, as the
# deck did before, and ctl then relaxes to the tap through the divider's 9.75 kohm into the
# filter's 43 pF (0.42 us), which at the oscillator's 200 to 250 MHz/V moves the frequency by some
# tenths of a MHz over the windows (docs/notes/bias-fll-enable-creep.md). The frequency is read by nossclk_meas pfreq
# (the phase interpolated at the window's ends: docs/notes/meas-pfreq-window.md; window 0, from t = 0,
# by nossclk_meas freq, whole cycles) in windows of 6 reference periods,
# window j from 6 j Tref to 6 (j + 1) Tref; div_en falls at 60 Tref (the end of window 9).
# Figures:
#   f_wJ_mhz       window J's frequency, less 32 fref (MHz), J = 0..11
#   creep_mhz      the largest minus the smallest of windows 1..9 (about 20 ns to 60 Tref)
#   f8_wK_mhz, creep8_mhz   the same over windows of 8 Tref from 20 ns (to the switch-off or the end):
#                  a whole number of periods of the logic clock (fref/4, from the reference), whose
#                  switching moves the oscillator a little each period; 6-Tref windows hold 1.5 of
#                  its periods and so alternate by a few 0.1 MHz even when nothing drifts
#   drift_mhz      window 9 less window 1
#   divoff_jump_mhz  window 11 (div_en low since 6 Tref) less window 9
#   d_<node>_mv    the mean of each ib node and vbpc in window 9 less that in window 1 (mV)
#   ctl0_v         ctl's start (the tap, or vdd/2 with 'mid')
#   ctl_wJ_mv      ctl's mean in window J less ctl0_v (mV), J = 0..11 (or 0..6), beside f_wJ_mhz
#   d_ctl_mv       ctl's mean in window 9 (or 6) less that in window 1
#   icc_on_ma, icc_off_ma  vcc current in windows 9 and 11 (mA)
set -euo pipefail
ROOT=$(pwd)
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FREF; do
  [ -n "${!v:-}" ] || { echo "creep: $v is not set" >&2; exit 2; }
done
MEAS="$ROOT/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "creep: $MEAS is not built (run make)" >&2; exit 2; }
: "${PDK_ROOT:?creep: PDK_ROOT is not set}"
LIB_WHO=creep
# shellcheck source=benches/lib.sh
source "$ROOT/benches/lib.sh"
cd "$SIGNOFF_DIR"
lib_spiceinit .
calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }
fig() { local v; v=$(awk -v n="$1" '$1 == n && $2 == "=" { print $3; f = 1 } END { if (!f) exit 1 }' "$2") \
  || { echo "creep: no '$1' in $2" >&2; exit 2; }; echo "$v"; }
BANK=$(awk -v c="$SIGNOFF_CORNER" '$1 !~ /^#/ && $1 == c { print $2 }' "$ROOT/benches/loop_presets.txt")
[ -n "$BANK" ] || { echo "creep: no preset for $SIGNOFF_CORNER" >&2; exit 2; }
FLLON=0; NW=12; SOLVER=""; CTLMID=0
for a in "$@"; do
  case "$a" in
    fll) FLLON=1;;
    mid) CTLMID=1;;
    short) NW=7;;
    klu) SOLVER=klu;;
    *) echo "creep: unknown argument $a" >&2; exit 2;;
  esac
done
TREF=$(calc "1/$SIGNOFF_FREF"); TW=$(calc "6*$TREF"); TSTOP=$(calc "$NW*$TW")
# ctl's start: the hold divider's tap, from the operating point of the filter alone with hold high
VDDV=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' "$SIGNOFF_HEADER")
[ -n "$VDDV" ] || { echo "creep: no vdd in $SIGNOFF_HEADER" >&2; exit 2; }
if [ "$CTLMID" = 1 ]; then
  CTL0=$(calc "$VDDV/2")
else
  {
    echo "nossclk creep: the hold divider's tap, corner $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "Vvdd vdd 0 {vdd}"
    echo "Vhold hold 0 {vdd}"
    echo "Xl ctl hold vdd 0 lpf"
    echo ".control"
    echo "op"
    echo "print v(ctl)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > tap_run.sp
  ngspice -b tap_run.sp > tap_run.log 2>&1 || { echo "creep: the tap's operating point failed" >&2; tail -20 tap_run.log >&2; exit 1; }
  CTL0=$(awk '$1 == "v(ctl)" && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { print $3; f = 1 } END { if (!f) exit 1 }' tap_run.log) \
    || { echo "creep: no v(ctl) in tap_run.log" >&2; exit 2; }
fi
echo "ctl0_v = $CTL0"
TDOFF=$(calc "10*$TW"); [ "$NW" -ge 12 ] || TDOFF=$(calc "2*$TSTOP")
{
  echo "nossclk creep, corner $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $ROOT/circuits/nossclk_analog.spice"
  echo ".param bk0=$((BANK & 1)) bk1=$(((BANK >> 1) & 1)) bk2=$(((BANK >> 2) & 1)) bk3=$(((BANK >> 3) & 1))"
  # 0.2 ns past the last window, so that pfreq finds a crossing after its end
  echo ".param tdoff=$TDOFF tstop=$(calc "$TSTOP + 0.2e-9") fllon=$FLLON ctl0=$CTL0"
  [ -z "$SOLVER" ] || echo ".options klu"
  cat "$ROOT/benches/dev/creep.sp"
  echo ".end"
} > creep_run.sp
if [ -z "${CREEP_REUSE:-}" ]; then
rm -f creep_wave.txt
ngspice -b creep_run.sp > creep_run.log 2>&1 || { echo "creep: ngspice failed" >&2; tail -20 creep_run.log >&2; exit 1; }
if grep -qiE '^ *error|fatal|timestep too small' creep_run.log; then
  echo "creep: ngspice reported an error" >&2; exit 1; fi
fi
[ -s creep_wave.txt ] || { echo "creep: no waveform" >&2; exit 1; }
P='v(xtop.tp)'; N='v(xtop.tn)'
declare -a F
for j in $(seq 0 $((NW - 1))); do
  # window 0 starts at t = 0, before any crossing, where pfreq has no phase: whole cycles there
  m=pfreq; [ "$j" = 0 ] && m=freq
  "$MEAS" $m creep_wave.txt --p "$P" --n "$N" --from "$(calc "$j*$TW")" --to "$(calc "($j+1)*$TW")" > f$j.txt
  F[$j]=$(calc "($(fig f_ghz f$j.txt)*1e9 - 32*$SIGNOFF_FREF)/1e6")
  echo "f_w${j}_mhz = ${F[$j]}"
done
JL=$((NW >= 12 ? 9 : NW - 1))
lo=${F[1]}; hi=${F[1]}
for j in $(seq 1 $JL); do lo=$(calc "(${F[$j]} < $lo) ? ${F[$j]} : $lo"); hi=$(calc "(${F[$j]} > $hi) ? ${F[$j]} : $hi"); done
echo "creep_mhz = $(calc "$hi - $lo")"
echo "drift_mhz = $(calc "${F[$JL]} - ${F[1]}")"
K8=$(awk -v a="$TREF" -v b="$([ "$NW" -ge 12 ] && echo "$TDOFF" || echo "$TSTOP")" 'BEGIN { print int((b - 20e-9)/(8*a)) - 1 }')
lo=""; hi=""
for k in $(seq 0 $K8); do
  "$MEAS" pfreq creep_wave.txt --p "$P" --n "$N" --from "$(calc "20e-9 + $k*8*$TREF")" --to "$(calc "20e-9 + ($k+1)*8*$TREF")" > g$k.txt
  g=$(calc "($(fig f_ghz g$k.txt)*1e9 - 32*$SIGNOFF_FREF)/1e6")
  echo "f8_w${k}_mhz = $g"
  if [ -z "$lo" ]; then lo=$g; hi=$g; fi
  lo=$(calc "($g < $lo) ? $g : $lo"); hi=$(calc "($g > $hi) ? $g : $hi")
done
echo "creep8_mhz = $(calc "$hi - $lo")"
[ "$NW" -lt 12 ] || echo "divoff_jump_mhz = $(calc "${F[11]} - ${F[9]}")"
meanw() { "$MEAS" mean creep_wave.txt --col "$1" --from "$(calc "$2*$TW")" --to "$(calc "($2+1)*$TW")" > m.txt; fig mean m.txt; }
echo "fll_on = $FLLON"
for n in ib_vco ib_sf ib_d1 ib_d2 ib_d3 ib_ob ib_cp ib_fll xbias.vbp; do
  a=$(meanw "v(xtop.$n)" 1); b=$(meanw "v(xtop.$n)" $JL)
  echo "v1_${n#xbias.}_v = $a"
  echo "d_${n#xbias.}_mv = $(calc "1e3*($b - $a)")"
done
for j in $(seq 0 $((NW - 1))); do echo "ctl_w${j}_mv = $(calc "1e3*($(meanw 'v(xtop.ctl)' "$j") - $CTL0)")"; done
echo "d_ctl_mv = $(calc "1e3*($(meanw 'v(xtop.ctl)' $JL) - $(meanw 'v(xtop.ctl)' 1))")"
echo "icc_on_ma = $(calc "-1e3*$(meanw 'i(vvcc)' $JL)")"
[ "$NW" -lt 12 ] || echo "icc_off_ma = $(calc "-1e3*$(meanw 'i(vvcc)' 11)")"
