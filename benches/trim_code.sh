#!/usr/bin/env bash
# trim_code: the pulse-width code that the logic's trim sets after lock when the bank search ends
# in band BAND, and the acquisition code, read from the RTL (benches/blockruns.sh measures kss at both; tests:
# tests/trim_code/run_tests.sh).
#   bash benches/trim_code.sh BAND [RTL_DIR]     (RTL_DIR: default rtl/ of the project)
# Prints 'code N', 'trim_code T', 'trim_code_low L', 'trim_band B' and 'acq_code A' on stdout: T is
# TRIM_CODE and L TRIM_CODE_LOW, the defaults of nossclk_trim's parameters, B is TRIM_BAND_INIT, the
# default of nossclk_regs's parameter (the TRIM_BAND register's reset value), and N = L for BAND <=
# B, else T: the rule of nossclk_trim (target <= ... (bank <= trim_band) ? TRIM_CODE_LOW :
# TRIM_CODE). It leaves out the case of a
# search whose step did not fall (trim_sat: the code stays PTRIM_OVR), and a TRIM_BAND written
# after reset. A is PTRIM_ACQ, the acquisition code (the localparam of nossclk_ctrl, PTRIM_OVR's
# reset value: the bank search, the helper loop and the capture run at it until the trim), which
# blockruns.sh measures the acquisition's kss table at (kss_acq_code).
# Each figure is read from its one declaration ("parameter logic [3:0] NAME = 4'dN"), not typed a
# second time here; it stops with a message and exit 2 where a declaration is missing, repeated or
# of another form, where a parameter is overridden in any module that places one (only the
# defaults are read), or where the rule's line or trim_band's reset does not read as above (the
# rule changed: this script must follow it). PTRIM_ACQ is read from its one declaration
# ("localparam logic [3:0] PTRIM_ACQ = 4'dN" in nossclk_ctrl.sv); it stops where that is missing,
# repeated or of another form, where any other file gives PTRIM_ACQ a value, where a module
# placement passes it anything but PTRIM_ACQ itself, or where nossclk_regs does not reset
# ptrim_ovr to it (once).
set -euo pipefail
die() { echo "trim_code: $*" >&2; exit 2; }
[ $# -ge 1 ] && [ $# -le 2 ] || die "usage: trim_code.sh BAND [RTL_DIR]"
BAND=$1
RTL=${2:-$(cd "$(dirname "$0")/.." && pwd)/rtl}
[[ "$BAND" =~ ^[0-9]+$ ]] && [ "$BAND" -le 15 ] || die "band '$BAND' is not 0 .. 15"
[ -d "$RTL" ] || die "no RTL folder $RTL"
shopt -s nullglob
SV=("$RTL"/*.sv)
[ ${#SV[@]} -gt 0 ] || die "no .sv file in $RTL"

param() { # FILE NAME: the default N of "parameter logic [3:0] NAME = 4'dN" (its one declaration)
  local f="$RTL/$1" v
  [ -f "$f" ] || die "no $f"
  v=$(awk -v n="$2" '
    { s = $0; sub(/\/\/.*/, "", s) }
    s ~ ("(^|[^A-Za-z0-9_])" n "([^A-Za-z0-9_]|$)") && s ~ /parameter/ {
      c++
      if (match(s, "^[ \t]*parameter[ \t]+logic[ \t]*\\[3:0\\][ \t]*" n "[ \t]*=[ \t]*4'"'"'d[0-9]+[ \t]*,?[ \t]*$")) {
        t = s; sub(/.*4'"'"'d/, "", t); sub(/[^0-9].*$/, "", t); v = t
      }
    }
    END { if (c != 1 || v == "") exit 1; print v + 0 }' "$f") \
    || die "cannot read the default of parameter $2 from $f (one line \"parameter logic [3:0] $2 = 4'dN\" wanted)"
  [ "$v" -le 15 ] || die "$2 = $v in $f is not a code 0 .. 15"
  if grep -nE "\.$2[[:space:]]*\(" "${SV[@]}" >&2; then die "$2 is overridden where its module is placed (above): only its default is read"; fi
  echo "$v"
}
T=$(param nossclk_trim.sv TRIM_CODE)
L=$(param nossclk_trim.sv TRIM_CODE_LOW)
B=$(param nossclk_regs.sv TRIM_BAND_INIT)
[ "$(grep -cE "target[[:space:]]*<=.*\(bank[[:space:]]*<=[[:space:]]*trim_band\)[[:space:]]*\?[[:space:]]*TRIM_CODE_LOW[[:space:]]*:[[:space:]]*TRIM_CODE[[:space:]]*;" "$RTL/nossclk_trim.sv")" = 1 ] \
  || die "$RTL/nossclk_trim.sv does not set its target as '(bank <= trim_band) ? TRIM_CODE_LOW : TRIM_CODE' (once): the rule here is stale"
[ "$(grep -cE "^[[:space:]]*trim_band[[:space:]]*<=[[:space:]]*TRIM_BAND_INIT[[:space:]]*;" "$RTL/nossclk_regs.sv")" = 1 ] \
  || die "$RTL/nossclk_regs.sv does not reset trim_band to TRIM_BAND_INIT (once): the rule here is stale"
# the acquisition code: nossclk_ctrl's localparam, passed down unchanged, PTRIM_OVR's reset
[ -f "$RTL/nossclk_ctrl.sv" ] || die "no $RTL/nossclk_ctrl.sv"
A=$(awk '
  { s = $0; sub(/\/\/.*/, "", s) }
  s ~ /(^|[^A-Za-z0-9_])PTRIM_ACQ[ \t]*=/ {
    c++
    if (match(s, "^[ \t]*localparam[ \t]+logic[ \t]*\\[3:0\\][ \t]*PTRIM_ACQ[ \t]*=[ \t]*4'"'"'d[0-9]+[ \t]*;[ \t]*$")) {
      t = s; sub(/.*4'"'"'d/, "", t); sub(/[^0-9].*$/, "", t); v = t
    }
  }
  END { if (c != 1 || v == "") exit 1; print v + 0 }' "$RTL/nossclk_ctrl.sv" 2>/dev/null) \
  || die "cannot read PTRIM_ACQ from $RTL/nossclk_ctrl.sv (one line \"localparam logic [3:0] PTRIM_ACQ = 4'dN;\" wanted)"
[ "$A" -le 15 ] || die "PTRIM_ACQ = $A in $RTL/nossclk_ctrl.sv is not a code 0 .. 15"
for f in "${SV[@]}"; do
  [ "$f" = "$RTL/nossclk_ctrl.sv" ] && continue
  if sed 's://.*::' "$f" | grep -nE "(^|[^A-Za-z0-9_.])PTRIM_ACQ[[:space:]]*=" >&2; then die "$f gives PTRIM_ACQ a value (above): only nossclk_ctrl's is read"; fi
done
if sed 's://.*::' "${SV[@]}" | grep -oE "\.PTRIM_ACQ[[:space:]]*\([^)]*\)" | grep -vE "^\.PTRIM_ACQ[[:space:]]*\([[:space:]]*PTRIM_ACQ[[:space:]]*\)$" >&2; then
  die "PTRIM_ACQ is placed with another value (above): only nossclk_ctrl's is read"
fi
[ "$(grep -cE "^[[:space:]]*ptrim_ovr[[:space:]]*<=[[:space:]]*PTRIM_ACQ[[:space:]]*;" "$RTL/nossclk_regs.sv")" = 1 ] \
  || die "$RTL/nossclk_regs.sv does not reset ptrim_ovr to PTRIM_ACQ (once): the acquisition code here is stale"
if [ "$BAND" -le "$B" ]; then N=$L; else N=$T; fi
echo "code $N"
echo "trim_code $T"
echo "trim_code_low $L"
echo "trim_band $B"
echo "acq_code $A"
