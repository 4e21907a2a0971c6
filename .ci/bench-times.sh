#!/usr/bin/env bash
# Prints the wall time of every bench run that a `signoff run` left under build/signoff/NAME/:
# one line a run folder (bench, corner or sample, fault copy), from the oldest to the newest file in
# it (the deck signoff writes first, the log it writes last), with the sum per bench. It reads file
# times only: it judges nothing. A missing folder is an error (the run it follows did not happen).
set -euo pipefail
name=${1:?usage: bench-times.sh CONFIG_NAME}
top="build/signoff/$name"
[ -d "$top" ] || { echo "bench-times: $top is missing" >&2; exit 1; }
found=0
while IFS= read -r dir; do
  found=1
  # oldest and newest modification times (seconds) of the files directly in the run folder
  read -r t0 t1 < <(find "$dir" -maxdepth 1 -type f -printf '%T@\n' | sort -n | awk 'NR == 1 { a = $1 } { b = $1 } END { print a, b }')
  rel=${dir#"$top"/}
  awk -v r="$rel" -v a="$t0" -v b="$t1" 'BEGIN { printf "  %-60s %8.1f s\n", r, b - a }'
done < <(find "$top" -type f \( -name run.log -o -name command.log \) -printf '%h\n' | sort -u)
[ "$found" = 1 ] || { echo "bench-times: no run folder under $top" >&2; exit 1; }
