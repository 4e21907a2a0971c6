#!/usr/bin/env bash
# compare_extracted: the drawn sampler and pump cell (sspd_cp) against its schematic, at each corner.
# `make compare-extracted` runs it; it writes docs/extracted-vs-schematic.md, which is generated
# (committed with this script, never edited by hand) and which `make datasheet` includes.
#
#   bash benches/compare_extracted.sh runs [CORNER ...]   (COMPARE_VARIANTS="sch" runs one variant)
#       runs the benches sspd (nominal devices: --samples 0) and sspd_load of
#       signoff/nossclk.toml at each corner (default typ slow fast) twice: on the cell's
#       extraction (signoff's configured netlist: the layout key of sspd_cp) and with --schematic
#       -D wireload=circuits/wireload.spice (the schematic with its estimated wire loads), into
#       build/compare/C-ext and build/compare/C-sch, one ngspice run at a time (-j 1): 12 runs,
#       about 3 to 6 core-minutes each for sspd and under 1 for sspd_load.
#   bash benches/compare_extracted.sh table --loop-sch 'LABEL=DIR' --loop-ext 'LABEL=DIR' > FILE
#       prints the table from build/compare/ and the loop bench's spur (loop.spur_dbc, row
#       ref_spur) from two runs of the loop bench at the three corners: DIR/spec/loop/C/command.log
#       of a `signoff run`, or DIR/C/command.log, or DIR-C/command.log (a `signoff sim ... loop
#       --corner C --out DIR-C`), or datasheet@REV: the ref_spur values of the generated
#       docs/datasheet.md committed at REV (for a run whose folder is gone); LABEL names the run.
#
# The figures (each as its bench prints it; nothing is measured here):
#   static error  sspd.phase_err_ps: the zero of the pump's charge per reference cycle (nossclk_meas)
#   held slope    sspd.held_slope_mv_per_ps: held sp - sn per ps of phase error at that zero
#   Gm            sspd.gm_us: charge per cycle against the held voltage, over the pulse width
#   kss           sspd.kss_ua_per_rad: the detector's gain at the zero
#   tank load     sspd_load.c_hold_ff, c_track_ff, dc_ff: the cell's load capacitance on each tank
#                 node while it holds and while it tracks (the sspd_load deck's own integrals,
#                 ngspice meas, from ideal tank sources: a design aid, not a row)
#   ref_spur      loop.spur_dbc of the two loop runs
# A figure that a run did not give is printed as "none" with the bench's last error line; the
# table is still written, so that a miss is shown, not skipped. A move in % is that of the figure's
# magnitude (the held slope is negative). Moves of more than 10 % (more than
# 0.5 ps for the static error, more than 1 dB for the spur) are marked; each marked move is
# explained in the note "The drawn cell against its schematic" (docs/notes/).
set -euo pipefail

ROOT=$(pwd)
OUT="$ROOT/build/compare"
CORNERS_ALL="typ slow fast"

die() { echo "compare_extracted: $*" >&2; exit 2; }

# figure NAME FILE: the value of "NAME = value" in FILE, or nothing
figure() { [ -f "$2" ] && awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v != "") print v }' "$2" || true; }

# lasterr DIR: the last line of a log that says error, for a figure that is missing
lasterr() {
  local l
  l=$(cat "$1"/*.log "$1"/*/*.log "$1"/*/*/*.log 2>/dev/null | grep -i -E 'error|no zero|never' | tail -1 || true)
  echo "${l:-no figure and no error line in its logs}" | cut -c1-160 | tr '|' '/'
}

runs() {
  local cs=("$@")
  [ ${#cs[@]} -gt 0 ] || cs=($CORNERS_ALL)
  command -v signoff >/dev/null || die "signoff is not on PATH"
  mkdir -p "$OUT"
  echo "made at commit $(git rev-parse --short HEAD 2>/dev/null || echo unknown)$(git diff --quiet HEAD 2>/dev/null || echo ' with uncommitted changes') on $(date -u +%Y-%m-%d)" > "$OUT/runs.txt"
  local c v cfg rc flag
  for c in "${cs[@]}"; do
    for v in ${COMPARE_VARIANTS:-ext sch}; do
      # signoff/nossclk.toml gives sspd_cp its layout and extracted keys, so its schematic is
      # asked for (--schematic) with the estimated wire loads (-D wireload=...)
      cfg=signoff/sspd_cp.toml; flag=()
      [ "$v" = sch ] && { cfg=signoff/nossclk.toml; flag=(--schematic -D wireload=circuits/wireload.spice); }
      rc=0
      /usr/bin/time -f "%U %S" -o "$OUT/$c-$v.time" \
        signoff sim "$cfg" sspd sspd_load --corner "$c" --samples 0 -j 1 "${flag[@]}" \
        --out "$OUT/$c-$v" > "$OUT/$c-$v.log" 2>&1 || rc=$?
      echo "compare_extracted: $c $v exit $rc, $(tail -1 "$OUT/$c-$v.time" | awk '{ printf "%.1f core-min", ($1 + $2)/60 }')" >&2
    done
  done
}

# sspd figure F of corner C, variant V (from the bench's post.log)
sspdfig() { figure "$1" "$OUT/$2-$3/spec/sspd/$2/post.log"; }
loadfig() { figure "$1" "$OUT/$2-$3/spec/sspd_load/$2/run.log"; }

loopfile() {  # loopfile DIR C
  local d=$1 c=$2 f
  for f in "$d/spec/loop/$c/command.log" "$d/$c/command.log" "$d-$c/command.log"; do
    [ -f "$f" ] && { echo "$f"; return; }
  done
  echo ""
}
# loopspur SOURCE C: the loop's spur at corner C from a run folder (above), or from the "Every
# value" table of a generated datasheet committed at REV (SOURCE = datasheet@REV), for a run whose
# folder is gone
loopspur() {
  local src=$1 c=$2 f
  case "$src" in
    datasheet@*)
      git show "${src#datasheet@}:docs/datasheet.md" 2>/dev/null \
        | awk -F'|' -v c="$c" '{ for (i = 1; i <= NF; i++) gsub(/^ +| +$/, "", $i) }
            $2 == "ref_spur" && $3 == c && $5 == "dBc" { v = $4 } END { if (v != "") print v }' ;;
    *) f=$(loopfile "$src" "$c"); [ -n "$f" ] && figure spur_dbc "$f" ;;
  esac
}

# cell SCH EXT KIND: the two figures and their move; KIND pct (relative) or ps or db (absolute)
row() {
  local name=$1 s=$2 e=$3 kind=$4 note_s=$5 note_e=$6
  local ss=${s:-"none ($note_s)"} es=${e:-"none ($note_e)"} mv="-"
  if [ -n "$s" ] && [ -n "$e" ]; then
    mv=$(awk -v s="$s" -v e="$e" -v k="$kind" 'BEGIN {
      if (k == "pct") { if (s == 0) { print "-"; exit } as = (s < 0 ? -s : s); ae = (e < 0 ? -e : e); d = 100*(ae - as)/as; m = (d > 10 || d < -10);
                        printf "%+.1f %%%s", d, m ? " **(over 10 %)**" : "" }
      else if (k == "ps") { d = e - s; m = (d > 0.5 || d < -0.5); printf "%+.2f ps%s", d, m ? " **(over 0.5 ps)**" : "" }
      else { d = e - s; m = (d > 1 || d < -1); printf "%+.2f dB%s", d, m ? " **(over 1 dB)**" : "" } }')
  fi
  echo "| $name | $ss | $es | $mv |"
}

table() {
  local lsch="" lext=""
  while [ $# -gt 0 ]; do
    case "$1" in
      --loop-sch) lsch=$2; shift 2 ;;
      --loop-ext) lext=$2; shift 2 ;;
      *) die "unknown argument '$1'" ;;
    esac
  done
  [ -n "$lsch" ] && [ -n "$lext" ] || die "table needs --loop-sch 'LABEL=DIR' and --loop-ext 'LABEL=DIR'"
  local labs=${lsch%%=*} dirs=${lsch#*=} labe=${lext%%=*} dire=${lext#*=}
  [ -d "$OUT" ] || die "$OUT is missing: run 'bash benches/compare_extracted.sh runs' first"
  local c v
  for c in $CORNERS_ALL; do for v in ext sch; do
    [ -d "$OUT/$c-$v" ] || die "$OUT/$c-$v is missing: run the runs of corner $c first"
  done; done
  echo "# The drawn sampler and pump cell against its schematic"
  echo
  echo "<!-- generated by benches/compare_extracted.sh (make compare-extracted): do not edit -->"
  echo "Generated by \`make compare-extracted\` (benches/compare_extracted.sh) on $(date -u +%Y-%m-%d): the table by the tree at commit $(git rev-parse --short HEAD 2>/dev/null || echo unknown), from the runs in build/compare/ (\`runs.txt\` there: $(tr '\n' ' ' < "$OUT/runs.txt" 2>/dev/null || echo 'no record')); do not edit it by hand."
  echo
  echo "- **schematic**: \`signoff sim signoff/nossclk.toml sspd sspd_load --corner C --samples 0 --schematic -D wireload=circuits/wireload.spice\`, the cell's schematic with its estimated wire loads (circuits/wireload.spice), nominal devices."
  echo "- **extracted**: \`signoff sim signoff/sspd_cp.toml sspd sspd_load --corner C --samples 0\`, the capacitance-only extraction of layout/sspd_cp.py's GDS (\`make extract\`: Magic's extraction through signoff, its parallel fingers merged; the extracted key of sspd_cp there), nominal devices, the same blocks around it."
  echo "- The loop's spur: loop.spur_dbc (row ref_spur) of the loop bench, schematic: $labs; extracted: $labe."
  echo "- A move in % is that of the figure's magnitude (the held slope is negative): extracted against schematic. Moves of more than 10 % (0.5 ps for the static error, 1 dB for the spur) are marked, and explained in the note \"The drawn cell against its schematic\" (docs/notes/layout-extracted-vs-schematic.md)."
  echo "- The tank load is the sspd_load deck's own integral of the current from ideal tank sources (a design aid, ngspice meas), not a row's figure."
  for c in $CORNERS_ALL; do
    local es ee ls le
    ee=$(lasterr "$OUT/$c-ext"); es=$(lasterr "$OUT/$c-sch")
    # the two runs of a corner must have simulated two netlists: every figure alike means that
    # both took the same one (as when the configuration's keys and the flags here disagree)
    local fs fe same=1 f
    for f in phase_err_ps held_slope_mv_per_ps gm_us kss_ua_per_rad; do
      fs=$(sspdfig "$f" "$c" sch); fe=$(sspdfig "$f" "$c" ext)
      { [ -z "$fs" ] || [ "$fs" != "$fe" ]; } && same=0
    done
    [ "$same" = 0 ] || die "at $c the schematic and extracted runs give the same sspd figures: both simulated one netlist"
    echo
    echo "## $c"
    echo
    echo "| figure | schematic | extracted | move |"
    echo "|---|---|---|---|"
    row "static error (ps)" "$(sspdfig phase_err_ps "$c" sch)" "$(sspdfig phase_err_ps "$c" ext)" ps "$es" "$ee"
    row "held slope (mV/ps)" "$(sspdfig held_slope_mv_per_ps "$c" sch)" "$(sspdfig held_slope_mv_per_ps "$c" ext)" pct "$es" "$ee"
    row "Gm (uS)" "$(sspdfig gm_us "$c" sch)" "$(sspdfig gm_us "$c" ext)" pct "$es" "$ee"
    row "kss (uA/rad)" "$(sspdfig kss_ua_per_rad "$c" sch)" "$(sspdfig kss_ua_per_rad "$c" ext)" pct "$es" "$ee"
    row "tank load holding (fF)" "$(loadfig c_hold_ff "$c" sch)" "$(loadfig c_hold_ff "$c" ext)" pct "$es" "$ee"
    row "tank load tracking (fF)" "$(loadfig c_track_ff "$c" sch)" "$(loadfig c_track_ff "$c" ext)" pct "$es" "$ee"
    row "hold - track (fF)" "$(loadfig dc_ff "$c" sch)" "$(loadfig dc_ff "$c" ext)" pct "$es" "$ee"
    row "ref_spur (dBc)" "$(loopspur "$dirs" "$c")" "$(loopspur "$dire" "$c")" db \
      "no spur of $c in $labs" "no spur of $c in $labe"
  done
}

case "${1:-}" in
  runs) shift; runs "$@" ;;
  table) shift; table "$@" ;;
  *) die "usage: bash benches/compare_extracted.sh runs [CORNER ...] | table --loop-sch 'LABEL=DIR' --loop-ext 'LABEL=DIR'" ;;
esac
