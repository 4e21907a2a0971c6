#!/usr/bin/env bash
# sspd_spur_post: the reference spur of benches/sspd_spur.sp, from nossclk_meas spur on the tank
# waveform the deck writes in $SIGNOFF_DIR (10 reference periods after 8 ns). Prints spur_dbc,
# spur_k and carrier_ghz; any missing file or figure exits non-zero.
set -euo pipefail
ROOT=$(pwd)
MEAS="$ROOT/build/meas/nossclk_meas"
D="${SIGNOFF_DIR:?sspd_spur_post: SIGNOFF_DIR is not set}"
F="${SIGNOFF_FREF:?sspd_spur_post: SIGNOFF_FREF is not set}"
[ -x "$MEAS" ] || { echo "sspd_spur_post: $MEAS is not built (run make)" >&2; exit 2; }
[ -s "$D/sspd_spur.wave" ] || { echo "sspd_spur_post: $D/sspd_spur.wave is missing (the deck failed)" >&2; exit 2; }
t0=8e-9
t1=$(awk -v f="$F" 'BEGIN { printf "%.12g", 8e-9 + 10 / f }')
"$MEAS" spur "$D/sspd_spur.wave" --p 'v(tp)' --n 'v(tn)' --fref "$F" --from "$t0" --to "$t1" > "$D/sspd_spur.out"
for n in spur_dbc spur_k carrier_ghz; do
  v=$(awk -v n="$n" '$1 == n && $2 == "=" { print $3; f = 1 } END { if (!f) exit 1 }' "$D/sspd_spur.out") \
    || { echo "sspd_spur_post: no $n from nossclk_meas spur" >&2; exit 2; }
  echo "$n = $v"
done
