#!/usr/bin/env bash
# loop_power: the power of each block group of the analog top over a window of a loop pass's
# waveform (benches/loop.sh calls it on its lock pass's tail; tests/loop_power/run_tests.sh tests it).
#
#   bash benches/loop_power.sh WAVE FROM TO VCC VDD TOTAL_MW
#   bash benches/loop_power.sh --columns
#
# WAVE is a wrdata table (wr_vecnames, wr_singlescale) that holds, for every group below, the
# current of its supply feeds in circuits/nossclk_analog.spice (1 uohm sense resistors):
# @r.xtop.rpcc_FEED[i] from vcc, @r.xtop.rpdd_FEED[i] from vdd, positive into the block (ngspice's
# name for the current of a resistor inside the instance xtop). For each group it takes the mean
# of each feed's current from FROM to TO (s) with build/meas/nossclk_meas mean, as benches/loop.sh
# does for i(vvcc) and i(vvdd), and prints
#   power_GROUP_mw = 1e3 (mean current of its vcc feed x VCC + mean current of its vdd feed x VDD)
# one line a group, in the order below, then
#   power_sum_mw   the sum of the groups
# TOTAL_MW is the whole top's power over the same window (benches/loop.sh's power_mw, from the
# ideal supplies' currents). The groups' feeds are all that the top connects to vcc and vdd, so
# the sum must equal it: a sum more than 0.5 % of TOTAL_MW off it (a block left on the bare supply,
# a feed missing from the list) fails.
# --columns prints the waveform columns that it reads (the vectors the pass must save and write).
#
# Any missing or garbled input (a file, a column, a number, an empty window), a non-positive total
# or a failed check prints "loop_power: ..." on stderr, prints no figure and exits 2.
set -euo pipefail

# group  vcc feed  vdd feed ("-": none); the header of circuits/nossclk_analog.spice says what each holds
GROUPS_TABLE='
bias     rpcc_bias  rpdd_bias
refbuf   -          rpdd_refbuf
sspd_cp  rpcc_sspd  rpdd_sspd
pulser   -          rpdd_pulser
lockcmp  -          rpdd_lock
lpf      -          rpdd_lpf
vco      rpcc_vco   -
div1     rpcc_d1    rpdd_d1
div23    rpcc_d23   -
fbdiv    -          rpdd_d4
clkdiv   -          rpdd_dref
pfd_dz   -          rpdd_pfd
fll_cp   -          rpdd_fcp
outbuf   rpcc_ob    -
'
fail() { echo "loop_power: $*" >&2; exit 2; }
col() { echo "@r.xtop.$1[i]"; }

if [ "${1:-}" = --columns ]; then
  [ $# = 1 ] || fail "--columns takes no other argument"
  out=()
  while read -r g c d; do
    [ -n "$g" ] || continue
    [ "$c" = - ] || out+=("$(col "$c")")
    [ "$d" = - ] || out+=("$(col "$d")")
  done <<<"$GROUPS_TABLE"
  echo "${out[*]}"
  exit 0
fi

[ $# = 6 ] || fail "usage: loop_power.sh WAVE FROM TO VCC VDD TOTAL_MW (or --columns)"
WAVE=$1; FROM=$2; TO=$3; VCC=$4; VDD=$5; TOTAL=$6
MEAS="$(cd "$(dirname "$0")/.." && pwd)/build/meas/nossclk_meas"
[ -x "$MEAS" ] || fail "$MEAS is not built (run make)"
[ -s "$WAVE" ] || fail "$WAVE is missing or empty"
isnum() { [[ "$2" =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || fail "$1 = '$2' is not a number"; }
for v in FROM TO VCC VDD TOTAL; do isnum "$v" "${!v}"; done
awk -v t="$TOTAL" 'BEGIN { exit !(t > 0) }' || fail "the total power $TOTAL mW is not positive: nothing to check the groups against"

mean() { # SOURCE: the mean current of a feed over the window (A), or fail
  local out v
  out=$("$MEAS" mean "$WAVE" --col "$(col "$1")" --from "$FROM" --to "$TO" 2>&1) \
    || fail "nossclk_meas mean of $(col "$1") in $WAVE failed: $out"
  v=$(awk '$1 == "mean" && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' <<<"$out") \
    || fail "no mean of $(col "$1") in nossclk_meas's output: $out"
  isnum "mean of $(col "$1")" "$v"
  echo "$v"
}

LINES=()
SUM=0
while read -r g c d; do
  [ -n "$g" ] || continue
  icc=0; idd=0
  [ "$c" = - ] || icc=$(mean "$c")
  [ "$d" = - ] || idd=$(mean "$d")
  p=$(awk -v a="$icc" -v b="$idd" -v vc="$VCC" -v vd="$VDD" 'BEGIN { printf "%.9g", 1e3*(a*vc + b*vd) }')
  LINES+=("power_${g}_mw = $p")
  SUM=$(awk -v s="$SUM" -v p="$p" 'BEGIN { printf "%.12g", s + p }')
done <<<"$GROUPS_TABLE"
awk -v s="$SUM" -v t="$TOTAL" 'BEGIN { d = s - t; if (d < 0) d = -d; exit !(d <= 0.005*t) }' \
  || fail "the groups sum to $SUM mW, not the total $TOTAL mW (more than 0.5 % apart):" \
       "a block is not on its own feed, or a feed is missing from the groups"
printf '%s\n' "${LINES[@]}"
echo "power_sum_mw = $(awk -v s="$SUM" 'BEGIN { printf "%.9g", s }')"
