#!/usr/bin/env bash
# Tests of benches/trim_code.sh (the trim's code for a final band, read from the RTL). Known answers
# on the tree's rtl/, then on edited copies of it in a folder of the test's own: a moved TRIM_CODE,
# TRIM_CODE_LOW or TRIM_BAND_INIT must move the answer (the script reads them, it does not hold them), and a
# garbled, repeated or missing declaration, an override, a changed rule or reset, a missing file
# and a bad band must each fail with exit 2. The acquisition code (acq_code, PTRIM_ACQ of
# nossclk_ctrl.sv) likewise: 14 on the tree, moved in a copy it moves, and a garbled, repeated or
# missing declaration, a value given elsewhere, a placement passing another value and a changed
# reset of ptrim_ovr each fail with exit 2.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
TC="$ROOT/benches/trim_code.sh"
W=$(mktemp -d)
trap 'rm -rf "$W"' EXIT
pass=0 fail=0
ok() { echo "case $1: pass${2:+ ($2)}"; pass=$((pass + 1)); }
bad() { echo "case $1: FAIL ($2)"; fail=$((fail + 1)); }

# answer NAME BAND WANT [RTL]: 'code WANT' for BAND
answer() {
  local got rc=0
  got=$(bash "$TC" "$2" ${4:+"$4"} 2>"$W/err") || rc=$?
  got=$(awk '$1 == "code" { print $2 }' <<<"$got")
  if [ "$rc" = 0 ] && [ "$got" = "$3" ]; then ok "$1" "band $2: code $got"
  else bad "$1" "band $2: exit $rc, code '${got}', want $3 ($(head -c 200 "$W/err"))"; fi
}
# refused NAME BAND [RTL]: exit 2 with a message, no code
refused() {
  local out rc=0
  out=$(bash "$TC" "$2" ${3:+"$3"} 2>"$W/err") || rc=$?
  if [ "$rc" = 2 ] && [ -z "$out" ] && grep -q '^trim_code: ' "$W/err"; then ok "$1" "$(grep -m 1 '^trim_code: ' "$W/err" | cut -c 1-120)"
  else bad "$1" "exit $rc, output '$out', want exit 2 and a message"; fi
}
# copy NAME SED_FILE SED_EXPR: rtl/ copied to $W/NAME with one edit (which must change the file)
copy() {
  rm -rf "${W:?}/$1"; cp -r "$ROOT/rtl" "$W/$1"
  sed -i "$3" "$W/$1/$2"
  ! cmp -s "$W/$1/$2" "$ROOT/rtl/$2" || { echo "tests: the edit '$3' did not change $2" >&2; exit 1; }
}

# the tree's RTL: TRIM_CODE 7, TRIM_CODE_LOW 3, TRIM_BAND_INIT 2 (rtl/nossclk_trim.sv, rtl/nossclk_regs.sv)
answer tree_band0 0 3
answer tree_band2_edge 2 3
answer tree_band3_edge 3 7
answer tree_band7 7 7
answer tree_band15 15 7
out=$(bash "$TC" 7)
[ "$(awk '$1 == "trim_code" { print $2 }' <<<"$out") $(awk '$1 == "trim_code_low" { print $2 }' <<<"$out") $(awk '$1 == "trim_band" { print $2 }' <<<"$out")" = "7 3 2" ] \
  && ok tree_figures "trim_code 7, trim_code_low 3, trim_band 2" || bad tree_figures "got: $(tr '\n' ' ' <<<"$out")"

# acq NAME WANT [RTL]: 'acq_code WANT' (band 7)
acq() {
  local got rc=0
  got=$(bash "$TC" 7 ${3:+"$3"} 2>"$W/err") || rc=$?
  got=$(awk '$1 == "acq_code" { print $2 }' <<<"$got")
  if [ "$rc" = 0 ] && [ "$got" = "$2" ]; then ok "$1" "acq_code $got"
  else bad "$1" "exit $rc, acq_code '${got}', want $2 ($(head -c 200 "$W/err"))"; fi
}
acq tree_acq_code 14

# the figures are read, not held: moved in a copy, the answer moves
copy code9 nossclk_trim.sv "s/\(parameter logic \[3:0\] *TRIM_CODE *= *4'd\)7/\19/"
answer moved_trim_code 7 9 "$W/code9"
answer moved_trim_code_band_low 1 3 "$W/code9"
copy low5 nossclk_trim.sv "s/\(parameter logic \[3:0\] *TRIM_CODE_LOW *= *4'd\)3/\15/"
answer moved_trim_code_low 1 5 "$W/low5"
answer moved_trim_code_low_above 3 7 "$W/low5"
copy band7 nossclk_regs.sv "s/\(TRIM_BAND_INIT *= *4'd\)2/\17/"
answer moved_trim_band 7 3 "$W/band7"
answer moved_trim_band_above 8 7 "$W/band7"

# garbled, repeated or missing declarations; an override; the rule or the reset changed
copy garbled nossclk_trim.sv "s/\(TRIM_CODE *= *\)4'd7/\17/"
refused garbled_declaration 7 "$W/garbled"
copy repeated nossclk_trim.sv "s/^\( *parameter logic \[3:0\] *TRIM_CODE *= *4'd7,\)/\1\n    parameter logic [3:0]  TRIM_CODE   = 4'd5,/"
refused repeated_declaration 7 "$W/repeated"
copy nodecl nossclk_regs.sv "/parameter logic \[3:0\] *TRIM_BAND_INIT/d"
refused missing_declaration 7 "$W/nodecl"
copy override nossclk_ctrl.sv "s/nossclk_trim #(\.PTRIM_ACQ(PTRIM_ACQ))/nossclk_trim #(.PTRIM_ACQ(PTRIM_ACQ), .TRIM_CODE(4'd5))/"
refused overridden 7 "$W/override"
copy rule nossclk_trim.sv "s/(bank <= trim_band) ? TRIM_CODE_LOW : TRIM_CODE/(bank < trim_band) ? TRIM_CODE_LOW : TRIM_CODE/"
refused rule_changed 7 "$W/rule"
copy reset nossclk_regs.sv "s/trim_band  <= TRIM_BAND_INIT;/trim_band  <= 4'd3;/"
refused reset_changed 7 "$W/reset"
# the acquisition code: moved, it moves; its faults fail
copy acq12 nossclk_ctrl.sv "s/\(localparam logic \[3:0\] *PTRIM_ACQ *= *4'd\)14/\112/"
acq moved_acq_code 12 "$W/acq12"
answer moved_acq_code_trim_same 7 7 "$W/acq12"
copy acqgarbled nossclk_ctrl.sv "s/\(PTRIM_ACQ *= *\)4'd14/\114/"
refused acq_garbled 7 "$W/acqgarbled"
copy acqrepeated nossclk_ctrl.sv "s/^\( *localparam logic \[3:0\] *PTRIM_ACQ *= *4'd14;\)/\1\n  localparam logic [3:0] PTRIM_ACQ = 4'd13;/"
refused acq_repeated 7 "$W/acqrepeated"
copy acqnodecl nossclk_ctrl.sv "/localparam logic \[3:0\] *PTRIM_ACQ *=/d"
refused acq_missing 7 "$W/acqnodecl"
copy acqdefault nossclk_trim.sv "s/\(parameter logic \[3:0\] *PTRIM_ACQ\)\( *\)\(\/\/\)/\1 = 4'd9\2\3/"
refused acq_value_elsewhere 7 "$W/acqdefault"
copy acqplaced nossclk_ctrl.sv "s/nossclk_trim #(\.PTRIM_ACQ(PTRIM_ACQ))/nossclk_trim #(.PTRIM_ACQ(4'd12))/"
refused acq_placed_other 7 "$W/acqplaced"
copy acqreset nossclk_regs.sv "s/ptrim_ovr  <= PTRIM_ACQ;/ptrim_ovr  <= 4'd14;/"
refused acq_reset_changed 7 "$W/acqreset"
rm -rf "$W/noctrl"; cp -r "$ROOT/rtl" "$W/noctrl"; rm "$W/noctrl/nossclk_ctrl.sv"
refused acq_missing_file 7 "$W/noctrl"
rm -rf "$W/nofile"; cp -r "$ROOT/rtl" "$W/nofile"; rm "$W/nofile/nossclk_regs.sv"
refused missing_file 7 "$W/nofile"
refused no_folder 7 "$W/none"
refused band_16 16
refused band_text x7
refused band_empty ""

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
