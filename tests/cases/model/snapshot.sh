#!/usr/bin/env bash
# Copies a params.txt that benches/blockruns.sh wrote into tests/cases/model/params_CORNER.txt, for
# the logic bench (benches/logic.sh: a bench with no corners of its own), the model's tests and the
# phase-noise plot, with a first line naming the run it came from and which cells that run
# simulated extracted (read from the cells.spice of its run folder, beside RUN_PARAMS: signoff
# writes "* CELL, extracted by ..." there for each). The copy is otherwise unchanged, but for the
# netlist's path, cut back to the part from build/ on.
#   bash tests/cases/model/snapshot.sh RUN_PARAMS CORNER 'RUN (the run and commit that made it)'
# It refuses a file that the model's run refuses: one without kss_code or without the acquisition's
# table (kss_acq_code and kss_acq lines), without the lock window's keys (lock_window_lo_s,
# lock_window_hi_s, lock_held_zero_s), or with the reference's
# noise before the fold (noise_ref_s2_hz in place of noise_ref_s2 and noise_ref_supply_s2_hz:
# docs/notes/model-ref-noise-fold.md).
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: snapshot.sh RUN_PARAMS CORNER 'RUN'" >&2; exit 2; }
src=$1; corner=$2; run=$3
[ -s "$src" ] || { echo "snapshot: $src is missing" >&2; exit 2; }
grep -q "^corner $corner\$" "$src" || { echo "snapshot: $src is not of corner $corner" >&2; exit 2; }
grep -qE '^kss_code [0-9]+$' "$src" || { echo "snapshot: $src has no kss_code line (the model refuses it)" >&2; exit 2; }
grep -qE '^kss_acq_code [0-9]+$' "$src" && grep -qE '^kss_acq ' "$src" \
  || { echo "snapshot: $src has no acquisition table (kss_acq_code, kss_acq: the model's run refuses it)" >&2; exit 2; }
for k in lock_window_lo_s lock_window_hi_s lock_held_zero_s; do
  grep -qE "^$k [^ ]+\$" "$src" || { echo "snapshot: $src has no $k line (a block run before the lock window's two edges; the model refuses it)" >&2; exit 2; }
done
for k in noise_ref_s2 noise_ref_supply_s2_hz; do
  grep -qE "^$k [^ ]+\$" "$src" || { echo "snapshot: $src has no $k line (a block run before the reference noise fold; the model's run refuses it)" >&2; exit 2; }
done
! grep -q '^noise_ref_s2_hz ' "$src" || { echo "snapshot: $src has noise_ref_s2_hz (the key before the reference noise fold)" >&2; exit 2; }
cells="$(dirname "$src")/cells.spice"
[ -s "$cells" ] || { echo "snapshot: $cells is missing (which cells the run simulated extracted)" >&2; exit 2; }
ext=$(awk '$1 == "*" && $3 == "extracted" && $4 == "by" { sub(/,$/, "", $2); s = s (s == "" ? "" : ", ") $2 } END { print s }' "$cells")
if [ -n "$ext" ]; then what="$ext extracted, the other cells schematic"; else what="schematic"; fi
dst="$(dirname "$0")/params_$corner.txt"
{
  echo "# COPY of a block characterisation ($what) by tests/cases/model/snapshot.sh, from: $run"
  # the netlist's path as the project sees it: an absolute path of this machine is cut back to the
  # part from build/ on, so that the copy holds no path of the machine it was made on
  sed -E 's#^(\# from \$SIGNOFF_NETLIST = )/.*/(build/[^ ]*)#\1\2 (the run folder, relative to the project)#' "$src"
} > "$dst"
echo "wrote $dst"
