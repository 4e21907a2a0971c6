# benches/lib.sh: shell helpers shared by the command benches (sourced, never run by itself).
#
# A command bench sources it after `set -euo pipefail` and sets LIB_WHO to its own name (used in
# its messages). Every helper fails loudly: a missing variable, tool, file or figure stops the
# bench with a non-zero exit; nothing is printed as a figure from here.
#
#   lib_need_env NAME...        each variable must be set and not empty
#   lib_need_tools              ngspice, the built nossclk_meas ($MEAS) and $PDK_ROOT
#   lib_spiceinit DIR           writes DIR/.spiceinit: one thread, 15 digits, the kit's OSDI devices
#   lib_calc EXPR               awk arithmetic, printed with 12 significant digits
#   lib_fig NAME FILE           the number of the line 'NAME = number' in FILE, or fail
#   lib_deck NAME BODY [LINES]  writes NAME/run.sp (NAME is the run's own folder, with a
#                               .spiceinit from lib_spiceinit): title, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the
#                               lines LINES (parameters), then BODY, then .end. A BODY line
#                               '*@inst XNAME CELL port=net ...' becomes the instance of CELL with
#                               its ports in the order of CELL's .subckt line in $SIGNOFF_NETLIST:
#                               each port takes the net given, else gnd takes 0 and any other port
#                               a net of its own name (so a block that gains or reorders a port is
#                               still wired by name; an unknown cell fails); a BODY line
#                               '*@include F' is replaced by benches/F, expanded the same way
#   lib_run NAME                runs ngspice -b run.sp > run.log in NAME/ through ngspice_gated
#                               (benches/ngspice_gate.sh: on the bench's own core, or on a spare
#                               core that CI grants), counts its CPU seconds
#                               (an "Error", "fatal", "timestep too small" or a missing vector in the
#                               log fails it; a "singular matrix" warning alone does not)
#                               into NAME/cpu, and fails on a non-zero exit or an error in the log;
#                               a deck with .options klu whose operating point failed runs once more
#                               with the default solver (NAME/run_sparse.sp, the first log run_klu.log),
#                               and where that fails too, once more with every node shunted by
#                               1e12 ohm (NAME/run_rshunt.sp, the log before run_sparse.log)
#   lib_run_all NAME...         lib_run for each, LIB_JOBS (default 1) at once; each holds a core
#                               while its ngspice runs (the bench's own, or a spare one of CI's), so
#                               where no spare core is granted the bench runs one ngspice at a time
#                               whatever LIB_JOBS is, and CI, which runs one bench run a core,
#                               never runs more ngspice processes than cores; fails if any did
#   LIB_REUSE=1                 (development only) lib_deck keeps a finished run whose deck, but for
#                               its comments, and netlist are unchanged; lib_run then skips it
#   lib_cpu_total               the sum of every */cpu under the working folder (seconds)

LIB_WHO=${LIB_WHO:-bench}
LIB_ROOT=${LIB_ROOT:-$(pwd)}   # the project's root (benches start there)
# every run starts through ngspice_gated, on a core that it holds
# shellcheck source=benches/ngspice_gate.sh
source "$LIB_ROOT/benches/ngspice_gate.sh"

lib_die() { echo "$LIB_WHO: $*" >&2; exit 2; }

lib_need_env() {
  local v
  for v in "$@"; do
    [ -n "${!v:-}" ] || lib_die "$v is not set"
  done
}

lib_need_tools() {
  command -v ngspice >/dev/null || lib_die "ngspice is not on PATH"
  [ -x "$MEAS" ] || lib_die "$MEAS is not built (run make)"
  [ -n "${PDK_ROOT:-}" ] || lib_die "PDK_ROOT is not set"
  [ -x /usr/bin/time ] || lib_die "/usr/bin/time is missing (it counts each run's CPU time)"
}

lib_spiceinit() {
  local d="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi" m
  {
    printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set numdgt=15"
    for m in psp103 psp103_nqs r3_cmc mosvar; do
      [ -f "$d/$m.osdi" ] || lib_die "no $d/$m.osdi"
      echo "osdi $d/$m.osdi"
    done
  } > "$1/.spiceinit"
}

lib_calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }

lib_fig() {
  local v
  [ -f "$2" ] || lib_die "no file $2 (looking for '$1')"
  v=$(awk -v n="$1" '$1 == n && $2 == "=" { v = $3; f = 1 } END { if (!f) exit 1; print v }' "$2") \
    || lib_die "no '$1 = number' in $2"
  case "$v" in
    ''|*[!0-9eE.+-]*) lib_die "'$1' in $2 is not a number: '$v'";;
  esac
  echo "$v"
}

lib_inst() { # XNAME CELL [port=net ...]: the instance line, ports by name
  awk -v x="$1" -v cell="$2" -v maps="${*:3}" '
    BEGIN { n = split(maps, m, " "); for (i = 1; i <= n; i++) { split(m[i], kv, "="); net[kv[1]] = kv[2]; used[kv[1]] = 0 } }
    tolower($1) == ".subckt" && tolower($2) == tolower(cell) { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) p[np++] = $i; next }
    on && $1 == "+" { for (i = 2; i <= NF; i++) if ($i !~ /=/) p[np++] = $i; next }
    on { on = 0; done = 1 }
    END {
      if (!np) { print "no .subckt " cell > "/dev/stderr"; exit 1 }
      line = x
      for (i = 0; i < np; i++) {
        q = p[i]
        if (q in net) { line = line " " net[q]; used[q] = 1 }
        else if (tolower(q) == "gnd") line = line " 0"
        else line = line " " q
      }
      for (k in used) if (!used[k]) { print cell " has no port " k > "/dev/stderr"; exit 1 }
      print line " " cell
    }' "$SIGNOFF_NETLIST" || lib_die "cannot wire $1 ($2) from $SIGNOFF_NETLIST"
}

lib_expand() { # FILE: its lines, with '*@inst' lines wired and '*@include F' (benches/F) expanded
  [ -f "$1" ] || lib_die "no deck body $1"
  local l w
  while IFS= read -r l; do
    case "$l" in
      '*@inst '*) read -r -a w <<<"${l#\*@inst }"; echo "$l"; lib_inst "${w[@]}";;
      '*@include '*) echo "$l"; lib_expand "$LIB_ROOT/benches/${l#\*@include }";;
      *) echo "$l";;
    esac
  done < "$1"
}

lib_deck() {
  local name=$1 body=$2 l
  shift 2
  case "$name" in ""|*/*|.*) lib_die "bad run name '$name'";; esac
  {
    echo "$name ($LIB_WHO, corner ${SIGNOFF_CORNER:-?})"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    for l in "$@"; do echo "$l"; done
    lib_expand "$body"
    echo ".end"
  } > "$name.deck.tmp"
  # LIB_REUSE=1 (a development aid, never in signoff): keep a finished run whose deck (but for its
  # comment lines) and netlist are unchanged
  if [ "${LIB_REUSE:-0}" = 1 ] && [ -f "$name/cpu" ] && [ -f "$name/run.sp" ] \
     && cmp -s <(grep -v '^\*' "$name.deck.tmp") <(grep -v '^\*' "$name/run.sp") \
     && [ "$name/cpu" -nt "$SIGNOFF_NETLIST" ]; then
    rm -f "$name.deck.tmp"; touch "$name/reused"; return 0
  fi
  rm -rf "$name"
  mkdir "$name"
  lib_spiceinit "$name"
  mv "$name.deck.tmp" "$name/run.sp"
}

lib_run() {
  local name=$1 rc=0 deck=run.sp
  [ -f "$name/run.sp" ] || lib_die "no deck $name/run.sp"
  if [ -f "$name/reused" ]; then echo "$LIB_WHO: run $name reused (LIB_REUSE=1)" >&2; return 0; fi
  rm -f "$name/run_klu.log" "$name/time_klu.txt" "$name/run_sparse.sp" "$name/run_sparse.log" \
    "$name/time_sparse.txt" "$name/run_rshunt.sp"
  # every run holds a core while it runs: the bench's own, or a spare one (benches/ngspice_gate.sh)
  local gate=(ngspice_gated)
  export CORE_OWN=${CORE_OWN:-$PWD/.core_own}
  ( cd "$name" && "${gate[@]}" /usr/bin/time -f '%U %S' -o time.txt ngspice -b run.sp > run.log 2>&1 ) || rc=$?
  # A deck with .options klu whose operating point failed (KLU's gmin and source stepping can fail
  # where the default sparse solver's dynamic gmin stepping converges at once: on the sampler and
  # pump cell's extraction, docs/notes/layout-extracted-klu-operating-point.md) runs once more,
  # the same deck with the default solver (run_sparse.sp; the failed attempt's log is run_klu.log
  # and its CPU time counts in cpu). A run whose operating point KLU found is not touched.
  if grep -qE 'operating point could not be simulated|Transient op failed' "$name/run.log" \
     && grep -qiE '^\.options?( .*)? klu( |$)' "$name/run.sp"; then
    echo "$LIB_WHO: run $name: KLU found no operating point; run again with the default solver" >&2
    mv "$name/run.log" "$name/run_klu.log"; mv "$name/time.txt" "$name/time_klu.txt"
    sed -E '/^\.[oO][pP][tT][iI][oO][nN][sS]? / s/ [kK][lL][uU]( |$)/\1/' "$name/run.sp" > "$name/run_sparse.sp"
    ! grep -qiE '^\.options?( .*)? klu( |$)' "$name/run_sparse.sp" || lib_die "run $name: klu left in run_sparse.sp"
    deck=run_sparse.sp; rc=0
    ( cd "$name" && "${gate[@]}" /usr/bin/time -f '%U %S' -o time.txt ngspice -b "$deck" > run.log 2>&1 ) || rc=$?
    # Where the default solver fails too (the sampler's hold nodes, DC-floating behind switches that
    # leak almost nothing at -40 C at the slow process corner: every node went to nan), the same deck
    # once more with rshunt = 1e12 ohm from every node to ground (ngspice's option): 1 pA at 1 V,
    # which the operating point needs and the transient hardly feels; the run's first cycles start
    # from that operating point (docs/notes/char-cold-operating-point.md)
    if grep -qE 'operating point could not be simulated|Transient op failed' "$name/run.log"; then
      echo "$LIB_WHO: run $name: the default solver found no operating point either; run again with rshunt = 1e12 ohm" >&2
      mv "$name/run.log" "$name/run_sparse.log"; mv "$name/time.txt" "$name/time_sparse.txt"
      sed -E '/^\.[oO][pP][tT][iI][oO][nN][sS]? / s/$/ rshunt=1e12/' "$name/run_sparse.sp" > "$name/run_rshunt.sp"
      grep -qiE '^\.options?( .*)? rshunt=1e12$' "$name/run_rshunt.sp" || lib_die "run $name: no .options line for rshunt"
      deck=run_rshunt.sp; rc=0
      ( cd "$name" && "${gate[@]}" /usr/bin/time -f '%U %S' -o time.txt ngspice -b "$deck" > run.log 2>&1 ) || rc=$?
    fi
  fi
  [ -s "$name/time.txt" ] || lib_die "no CPU time for run $name"
  local tf t s=0
  tf=("$name/time.txt"); [ -f "$name/time_klu.txt" ] && tf+=("$name/time_klu.txt")
  [ -f "$name/time_sparse.txt" ] && tf+=("$name/time_sparse.txt")
  for t in "${tf[@]}"; do
    t=$(awk 'END { if (NF < 2) exit 1; printf "%.3f\n", $(NF-1) + $NF }' "$t") || lib_die "unreadable CPU time for run $name"
    s=$(lib_calc "$s + $t")
  done
  printf '%.3f\n' "$s" > "$name/cpu"
  if [ $rc -ne 0 ]; then
    echo "$LIB_WHO: ngspice failed in run $name (exit $rc; see $(pwd)/$name/run.log)" >&2
    grep -v 'Reference value' "$name/run.log" | tail -20 >&2
    exit 1
  fi
  if grep -qiE '^ *error|fatal|timestep too small|no such vector|is not available' "$name/run.log"; then
    echo "$LIB_WHO: run $name reported an error (see $(pwd)/$name/run.log)" >&2
    grep -iE 'error|fatal|timestep|no such vector|not available' "$name/run.log" | head >&2
    exit 1
  fi
}

lib_run_all() {
  local n running=0 fail=0
  for n in "$@"; do
    if [ $running -ge "${LIB_JOBS:-1}" ]; then
      wait -n || fail=1
      running=$((running - 1))
    fi
    # each run waits in ngspice_gated for the bench's own core or a spare one
    ( lib_run "$n" ) &
    running=$((running + 1))
  done
  while [ $running -gt 0 ]; do
    wait -n || fail=1
    running=$((running - 1))
  done
  [ $fail = 0 ] || lib_die "a run failed (above)"
}

lib_cpu_total() {
  local f n=0
  for f in */cpu; do [ -f "$f" ] && n=$((n + 1)); done
  [ $n -gt 0 ] || lib_die "no CPU time recorded"
  cat ./*/cpu | awk '{ s += $1 } END { printf "%.1f\n", s }'
}
