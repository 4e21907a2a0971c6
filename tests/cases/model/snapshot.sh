#!/usr/bin/env bash
# Copies a params.txt that benches/blockruns.sh wrote (schematic) into tests/cases/model/params_CORNER.txt,
# for the logic bench (benches/logic.sh: a bench with no corners of its own) and the phase-noise
# plot, with a first line naming the run it came from. The copy is otherwise unchanged. (The three
# copies made before the key kss_code came in, measured at code 8, carry it as a line added to
# each, after the comment that names the code, with a comment that says so.)
#   bash tests/cases/model/snapshot.sh RUN_PARAMS CORNER 'RUN (the command that made it)'
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: snapshot.sh RUN_PARAMS CORNER 'RUN'" >&2; exit 2; }
src=$1; corner=$2; run=$3
[ -s "$src" ] || { echo "snapshot: $src is missing" >&2; exit 2; }
grep -q "^corner $corner\$" "$src" || { echo "snapshot: $src is not of corner $corner" >&2; exit 2; }
grep -qE '^kss_code [0-9]+$' "$src" || { echo "snapshot: $src has no kss_code line (the model refuses it)" >&2; exit 2; }
dst="$(dirname "$0")/params_$corner.txt"
{
  echo "# COPY of a block characterisation (schematic) by tests/cases/model/snapshot.sh, from: $run"
  # the netlist's path as the project sees it: an absolute path of this machine is cut back to the
  # part from build/ on, so that the copy holds no path of the machine it was made on
  sed -E 's#^(\# from \$SIGNOFF_NETLIST = )/.*/(build/[^ ]*)#\1\2 (the run folder, relative to the project)#' "$src"
} > "$dst"
echo "wrote $dst"
