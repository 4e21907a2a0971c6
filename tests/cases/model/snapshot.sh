#!/usr/bin/env bash
# Copies a params.txt that benches/blockruns.sh wrote (schematic) into tests/cases/model/params_CORNER.txt,
# for the logic bench (benches/logic.sh: a bench with no corners of its own) and the phase-noise
# plot, with a first line naming the run it came from. The copy is otherwise unchanged.
#   bash tests/cases/model/snapshot.sh RUN_PARAMS CORNER 'RUN (the command that made it)'
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: snapshot.sh RUN_PARAMS CORNER 'RUN'" >&2; exit 2; }
src=$1; corner=$2; run=$3
[ -s "$src" ] || { echo "snapshot: $src is missing" >&2; exit 2; }
grep -q "^corner $corner\$" "$src" || { echo "snapshot: $src is not of corner $corner" >&2; exit 2; }
dst="$(dirname "$0")/params_$corner.txt"
{
  echo "# COPY of a block characterisation (schematic) by tests/cases/model/snapshot.sh, from: $run"
  cat "$src"
} > "$dst"
echo "wrote $dst"
