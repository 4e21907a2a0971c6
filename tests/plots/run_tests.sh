#!/usr/bin/env bash
# Tests of docs/plots/make_plots.sh's check of the all-band vco runs that the tuning plots come
# from (CHECK=1: checks and prints, draws nothing, needs no gnuplot). The case folder
# tests/cases/plots/vco_typ/ holds the tables of one run of the vco bench with every band
# (`signoff sim signoff/nossclk.toml vco --corner typ --at all=1`, at commit d903e33; its
# cells.spice cut to its first two lines): spec/values.csv and spec/vco/typ_all_1.0/ (vco_mode.txt,
# runs.txt, tuning.txt, post.log, cells.spice). Each case copies it into three folders, one a
# corner (the slow and fast copies renamed), and changes one thing:
#   good            the three corners: exit 0, each corner's tuning.txt named, sspd_cp extracted
#   schematic       cells.spice with no extracted cell: exit 0, 'extracted: none'
#   then each must fail (exit 2), naming what is wrong where it says a band:
#   band_missing    band 12 is not in runs.txt (an all = 0 run that left it out)
#   band_w1_only    band 3 ran W1 only (level 1)
#   point_missing   band 5's point at 1.0 V is not in tuning.txt
#   point_twice     band 9's point at 0.2 V is in tuning.txt twice
#   all_0           vco_mode.txt says all 0
#   garbled         a frequency in tuning.txt is not a number
#   no_tuning       tuning.txt is missing
#   post_failed     post.log ends with the post's error, not its figures
#   no_post_log     post.log is missing
#   no_row          values.csv has no band_overlap at the corner
#   corner_missing  no fast run among the folders
#   corner_twice    typ in two folders
#   not_a_run       a folder with no spec/vco
# and the noise plot's input (PLOTS=noise, CHECK=1):
#   noise_default   no NOISE_PARAMS: the committed copy tests/cases/model/params_typ.txt, exit 0
#   noise_given     NOISE_PARAMS names another copy (params_fast.txt): that one, exit 0
#   noise_before_fold  NOISE_PARAMS a file before the reference noise fold
#                   (tests/cases/model/params_typ_before_fold.txt): exit 2, naming noise_ref_s2
#   noise_missing   NOISE_PARAMS a file that is not there: exit 2
# shellcheck source=tests/harness.sh
source "$(dirname "$0")/../harness.sh"
BASE=tests/cases/plots/vco_typ
# make CASE: $T/CASE/{typ,slow,fast}, each an all-band run folder of its corner
make_case() {
  local c
  rm -rf "${T:?}/$1"; mkdir -p "$T/$1"
  for c in typ slow fast; do
    cp -r "$BASE" "$T/$1/$c"
    if [ "$c" != typ ]; then
      mv "$T/$1/$c/spec/vco/typ_all_1.0" "$T/$1/$c/spec/vco/${c}_all_1.0"
      sed -i "s/,typ all=1.0,/,$c all=1.0,/" "$T/$1/$c/spec/values.csv"
    fi
  done
}
# check CASE [FOLDERS]: runs the check on $T/CASE's folders (default typ slow fast); its stdout
# and stderr in $T/CASE.out, $T/CASE.err; returns its status
check() {
  local k=$1 dirs="" d
  shift
  for d in ${*:-typ slow fast}; do dirs="$dirs $T/$k/$d"; done
  CHECK=1 PLOTS=tuning VCO_RUN="$dirs" bash docs/plots/make_plots.sh > "$T/$k.out" 2> "$T/$k.err"
}
# must_fail CASE WORDS [FOLDERS]: exit 2, nothing printed on stdout, WORDS in the message
must_fail() {
  local k=$1 words=$2 rc
  shift 2
  check "$k" "$@"; rc=$?
  if [ "$rc" = 2 ] && [ ! -s "$T/$k.out" ] && grep -q -- "$words" "$T/$k.err"; then ok "$k"
  else no "$k" "exit $rc, not 2, or printed '$(cat "$T/$k.out")', or no '$words' in '$(cat "$T/$k.err")'"; fi
}
W=spec/vco/typ_all_1.0

make_case good
check good; rc=$?
if [ "$rc" = 0 ] && [ "$(grep -c '^tuning_[a-z]*: .*/tuning.txt (extracted: sspd_cp)$' "$T/good.out")" = 3 ] \
   && grep -q "^tuning_fast: $T/good/fast/spec/vco/fast_all_1.0/tuning.txt" "$T/good.out"; then ok good
else no good "exit $rc, printed '$(cat "$T/good.out")', '$(cat "$T/good.err")'"; fi

make_case schematic
for c in typ slow fast; do head -1 "$BASE/$W/cells.spice" > "$T/schematic/$c/spec/vco/${c}_all_1.0/cells.spice"; done
check schematic; rc=$?
if [ "$rc" = 0 ] && [ "$(grep -c '(extracted: none)$' "$T/schematic.out")" = 3 ]; then ok schematic
else no schematic "exit $rc, printed '$(cat "$T/schematic.out")'"; fi

make_case band_missing
sed -i '/^12 2$/d' "$T/band_missing/typ/$W/runs.txt"
must_fail band_missing "band 12 was not run whole"

make_case band_w1_only
sed -i 's/^3 2$/3 1/' "$T/band_w1_only/typ/$W/runs.txt"
must_fail band_w1_only "band 3 was not run whole"

make_case point_missing
awk '!($1 == 5 && $2 > 0.6)' "$BASE/$W/tuning.txt" > "$T/point_missing/typ/$W/tuning.txt"
must_fail point_missing "band 5 has 1 points near 0.2 V and 0 near 1.0 V"

make_case point_twice
awk '{ print } $1 == 9 && $2 < 0.6 { print }' "$BASE/$W/tuning.txt" > "$T/point_twice/typ/$W/tuning.txt"
must_fail point_twice "band 9 has 2 points near 0.2 V"

make_case all_0
sed -i 's/^all 1$/all 0/' "$T/all_0/typ/$W/vco_mode.txt"
must_fail all_0 "does not say 'all 1'"

make_case garbled
sed -i 's/^7 0.200028973 9.8816175/7 0.200028973 9.88x/' "$T/garbled/typ/$W/tuning.txt"
must_fail garbled "is garbled"

make_case no_tuning
rm "$T/no_tuning/typ/$W/tuning.txt"
must_fail no_tuning "tuning.txt is missing"

make_case post_failed
sed -i '/^overlap_all_pct/,$d' "$T/post_failed/typ/$W/post.log"
echo "vco_post: all = 1, but band 4 has 1 points" >> "$T/post_failed/typ/$W/post.log"
must_fail post_failed "the post did not end well"

make_case no_post_log
rm "$T/no_post_log/typ/$W/post.log"
must_fail no_post_log "post.log is missing"

make_case no_row
sed -i '/^band_overlap,/d' "$T/no_row/typ/spec/values.csv"
must_fail no_row "no figure of row band_overlap at typ"

make_case corner_missing
must_fail corner_missing "no all-band vco run at fast" typ slow

make_case corner_twice
cp -r "$T/corner_twice/typ" "$T/corner_twice/typ2"
must_fail corner_twice "two all-band vco runs at typ" typ slow fast typ2

make_case not_a_run
mkdir -p "$T/not_a_run/empty"
must_fail not_a_run "spec/vco is missing" typ slow fast empty

# noise_check CASE [NOISE_PARAMS]: the check of the noise plot's input alone, stdout and stderr in
# $T/CASE.out and $T/CASE.err; returns its status
noise_check() {
  local k=$1
  if [ $# -gt 1 ]; then CHECK=1 PLOTS=noise NOISE_PARAMS=$2 bash docs/plots/make_plots.sh > "$T/$k.out" 2> "$T/$k.err"
  else (unset NOISE_PARAMS; CHECK=1 PLOTS=noise bash docs/plots/make_plots.sh > "$T/$k.out" 2> "$T/$k.err"); fi
}
noise_check noise_default; rc=$?
if [ "$rc" = 0 ] && [ "$(cat "$T/noise_default.out")" = "phase_noise: docs/plots/phase_noise.sh tests/cases/model/params_typ.txt" ]; then
  ok noise_default
else no noise_default "exit $rc, printed '$(cat "$T/noise_default.out")', '$(cat "$T/noise_default.err")'"; fi
noise_check noise_given tests/cases/model/params_fast.txt; rc=$?
if [ "$rc" = 0 ] && [ "$(cat "$T/noise_given.out")" = "phase_noise: docs/plots/phase_noise.sh tests/cases/model/params_fast.txt" ]; then
  ok noise_given
else no noise_given "exit $rc, printed '$(cat "$T/noise_given.out")', '$(cat "$T/noise_given.err")'"; fi
for k in noise_before_fold noise_missing; do
  case $k in
    noise_before_fold) f=tests/cases/model/params_typ_before_fold.txt; words="has no noise_ref_s2" ;;
    noise_missing) f=$T/nothing/params.txt; words="is missing" ;;
  esac
  noise_check "$k" "$f"; rc=$?
  if [ "$rc" = 2 ] && [ ! -s "$T/$k.out" ] && grep -q -- "$words" "$T/$k.err"; then ok "$k"
  else no "$k" "exit $rc, not 2, or printed '$(cat "$T/$k.out")', or no '$words' in '$(cat "$T/$k.err")'"; fi
done

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
