#!/usr/bin/env bash
# Copies a params.txt that benches/blockruns.sh wrote (schematic) into tests/cases/model/params_CORNER.txt,
# for the logic bench (benches/logic.sh: a bench with no corners of its own) and the phase-noise
# plot, with a first line naming the run it came from. The copy is otherwise unchanged. (The three
# copies made before the key kss_code came in, measured at code 8, carry it as a line added to
# each, after the comment that names the code, with a comment that says so.)
# With a fourth argument NAME the copy is params_NAME_CORNER.txt (the copies of another run, beside
# those above; params_ext_CORNER.txt: a run with the drawn cell's extraction, for the logic bench's
# kick table), and its first line says what RUN says (schematic or extracted) instead.
#   bash tests/cases/model/snapshot.sh RUN_PARAMS CORNER 'RUN (the command that made it)' [NAME]
set -euo pipefail
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: snapshot.sh RUN_PARAMS CORNER 'RUN' [NAME]" >&2; exit 2; }
src=$1; corner=$2; run=$3; name=${4:-}
[ -z "$name" ] || [[ "$name" =~ ^[a-z0-9]+$ ]] || { echo "snapshot: NAME must be lower-case letters and digits" >&2; exit 2; }
[ -s "$src" ] || { echo "snapshot: $src is missing" >&2; exit 2; }
grep -q "^corner $corner\$" "$src" || { echo "snapshot: $src is not of corner $corner" >&2; exit 2; }
grep -qE '^kss_code [0-9]+$' "$src" || { echo "snapshot: $src has no kss_code line (the model refuses it)" >&2; exit 2; }
if [ -n "$name" ]; then dst="$(dirname "$0")/params_${name}_$corner.txt"; what=""
else dst="$(dirname "$0")/params_$corner.txt"; what=" (schematic)"; fi
{
  echo "# COPY of a block characterisation$what by tests/cases/model/snapshot.sh, from: $run"
  # the netlist's path as the project sees it: an absolute path of this machine is cut back to the
  # part from build/ on, so that the copy holds no path of the machine it was made on
  sed -E 's#^(\# from \$SIGNOFF_NETLIST = )/.*/(build/[^ ]*)#\1\2 (the run folder, relative to the project)#' "$src"
} > "$dst"
echo "wrote $dst"
