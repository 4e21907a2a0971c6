#!/usr/bin/env bash
# outbuf bench's post script: the duty cycle of v(op) - v(on) over the last twin (6 ns) of the run, from
# the wave file that benches/outbuf.sp writes in $SIGNOFF_DIR, by nossclk_meas duty. It starts in the
# project's root; a missing tool, file or figure fails.
set -euo pipefail
: "${SIGNOFF_DIR:?outbuf_post: SIGNOFF_DIR is not set}"
MEAS="$(pwd)/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "outbuf_post: $MEAS is not built (run make)" >&2; exit 2; }
WAVE="$SIGNOFF_DIR/outbuf_wave.txt"
[ -s "$WAVE" ] || { echo "outbuf_post: no $WAVE" >&2; exit 2; }
out=$("$MEAS" duty "$WAVE" --p 'v(op)' --n 'v(on)')
for f in duty_pct duty_min_pct duty_max_pct periods; do
  v=$(awk -v n="$f" '$1 == n && $2 == "=" { print $3; k = 1 } END { if (!k) exit 1 }' <<<"$out") \
    || { echo "outbuf_post: nossclk_meas printed no $f" >&2; exit 2; }
  echo "$f = $v"
done
