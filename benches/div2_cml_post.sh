#!/usr/bin/env bash
# div2_cml bench's post script: frequencies, division and power from the wave file that
# benches/div2_cml.sp writes in $SIGNOFF_DIR, by nossclk_meas (freq, mean), over 2 to 8 ns.
# It starts in the project's root; a missing tool, file or figure fails.
#   div_ok        1 if each of chain A's three stages runs at half its input's frequency within 0.1 %
#   ok_12g, ok_7g the same for the lone cells at 12 and 7 GHz
#   div_power_mw  chain A: vcc x (its cells' vcc current + the ib currents they take); cell_power_mw a third
#   off_power_uw  chain D (two cells, en and div_en low): vcc x (their vcc current + their ib currents)
#   off_ib_ua     chain D's two ib currents together
set -euo pipefail
: "${SIGNOFF_DIR:?div2_cml_post: SIGNOFF_DIR is not set}"
: "${SIGNOFF_VCC:?div2_cml_post: SIGNOFF_VCC is not set}"
MEAS="$(pwd)/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "div2_cml_post: $MEAS is not built (run make)" >&2; exit 2; }
W="$SIGNOFF_DIR/div2_wave.txt"
[ -s "$W" ] || { echo "div2_cml_post: no $W" >&2; exit 2; }
T0=2e-9; T1=8e-9
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
get() { # FIGURE then a nossclk_meas command line: the figure's value, or fail
  local f=$1; shift; local out
  out=$("$MEAS" "$@") || { echo "div2_cml_post: nossclk_meas $* failed" >&2; exit 2; }
  awk -v n="$f" '$1 == n && $2 == "=" { print $3; k = 1 } END { if (!k) exit 1 }' <<<"$out" \
    || { echo "div2_cml_post: no $f from nossclk_meas $*" >&2; exit 2; }
}
freq() { get f_ghz freq "$W" --p "v($1p)" --n "v($1n)" --from $T0 --to $T1; }
half() { calc "(($2)/($1) > 0.4995 && ($2)/($1) < 0.5005) ? 1 : 0"; }
mean() { get mean mean "$W" --col "$1" --from $T0 --to $T1; }
fi=$(freq ta); f1=$(freq d1); f2=$(freq d2); f3=$(freq d3)
fb=$(freq tb); fb1=$(freq b1); fc=$(freq tc); fc1=$(freq c1)
ok=$(calc "$(half $fi $f1)*$(half $f1 $f2)*$(half $f2 $f3)")
ia=$(mean 'i(vca)'); id=$(mean 'i(vcd)')
iba=0; ibd=0
for k in 1 2 3; do iba=$(calc "$iba + $(mean "i(vm_a$k)")"); done
for k in 1 2; do ibd=$(calc "$ibd + $(mean "i(vm_d$k)")"); done
pa=$(calc "1e3*$SIGNOFF_VCC*(-($ia) + $iba)")
echo "div_ok = $ok"
echo "f_in_ghz = $fi"
echo "f1_ghz = $f1"
echo "f2_ghz = $f2"
echo "f3_ghz = $f3"
echo "ok_12g = $(half $fb $fb1)"
echo "f12_out_ghz = $fb1"
echo "ok_7g = $(half $fc $fc1)"
echo "f7_out_ghz = $fc1"
echo "div_power_mw = $pa"
echo "cell_power_mw = $(calc "$pa/3")"
echo "off_power_uw = $(calc "1e6*$SIGNOFF_VCC*(-($id) + $ibd)")"
echo "off_ib_ua = $(calc "1e6*$ibd")"
