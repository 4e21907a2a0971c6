#!/usr/bin/env bash
# Prints the wall time of every bench run that a `signoff run` left under build/signoff/NAME/:
# one line a run folder (bench, corner or sample, fault copy), from the oldest to the newest file in
# it (the deck signoff writes first, the log it writes last), with its CPU time where the folder
# holds the bench's own figure of it, and the sums per bench. signoff itself records no CPU time;
# a command bench that counts its own prints bench_core_min (the whole bench) or char_core_min (its
# block runs) into a log in its folder, and that figure is shown ('-' where there is none). It
# reads file times and those figures only: it judges nothing. A missing folder is an error (the run
# it follows did not happen).
set -euo pipefail
name=${1:?usage: bench-times.sh CONFIG_NAME}
top="build/signoff/$name"
[ -d "$top" ] || { echo "bench-times: $top is missing" >&2; exit 1; }
found=0
rows=$(mktemp)
trap 'rm -f "$rows"' EXIT
while IFS= read -r dir; do
  found=1
  # oldest and newest modification times (seconds) of the files directly in the run folder
  read -r t0 t1 < <(find "$dir" -maxdepth 1 -type f -printf '%T@\n' | sort -n | awk 'NR == 1 { a = $1 } { b = $1 } END { print a, b }')
  rel=${dir#"$top"/}
  # the bench: the folder under spec/ (spec/BENCH/...), else the first part of the path
  bench=$(awk -F/ '{ for (i = 1; i < NF; i++) if ($i == "spec") { print $(i + 1); exit } print $1 }' <<<"$rel")
  # the bench's own CPU figure, in core-minutes: bench_core_min, else char_core_min (block runs)
  core=$(find "$dir" -maxdepth 1 -type f -name '*.log' -exec awk '
      $1 == "bench_core_min" && $2 == "=" && $3 ~ /^[0-9.eE+-]+$/ { b = $3 }
      $1 == "char_core_min" && $2 == "=" && $3 ~ /^[0-9.eE+-]+$/ { c = $3 }
      END { if (b != "") print "b", b; else if (c != "") print "c", c }' {} + |
    awk '$1 == "b" { b = $2 } $1 == "c" { c = $2 } END { if (b != "") print b; else if (c != "") print c " (block runs)"; else print "-" }')
  printf '%s\t%s\t%s\t%s\n' "$bench" "$rel" "$(awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.1f", b - a }')" "$core" >> "$rows"
done < <(find "$top" -type f \( -name run.log -o -name command.log \) -printf '%h\n' | sort -u)
[ "$found" = 1 ] || { echo "bench-times: no run folder under $top" >&2; exit 1; }
awk -F '\t' '{ split($4, a, " "); printf "  %-60s %8.1f s   %s\n", $2, $3,
  ($4 == "-" ? "-" : a[1] " core-min" (a[2] != "" ? " (block runs)" : "")) }' "$rows"
echo "  sums per bench (runs, wall time; CPU time over the runs that hold it):"
awk -F '\t' '{ n[$1]++; w[$1] += $3; if ($4 != "-") { split($4, a, " "); c[$1] += a[1]; k[$1]++ } }
  END { for (b in n) printf "  %-20s %4d runs %9.1f s wall   %s\n", b, n[b], w[b],
          (k[b] ? sprintf("%.1f core-min over %d runs", c[b], k[b]) : "no CPU figure") }' "$rows" | sort
