#!/usr/bin/env bash
# Writes known.wave, missing_col.wave and garbled.wave into the folder DIR (the inputs of
# tests/loop_power/run_tests.sh, which writes them into its own temporary folder; see README.md):
#   bash tests/cases/loop_power/make_waves.sh DIR
set -euo pipefail
[ $# = 1 ] && [ -d "$1" ] || { echo "make_waves.sh: give an existing folder" >&2; exit 2; }
cd "$1"
FEEDS="rpcc_bias rpdd_bias rpdd_refbuf rpcc_sspd rpdd_sspd rpdd_pulser rpdd_lock rpdd_lpf rpcc_vco rpcc_d1 rpdd_d1 rpcc_d23 rpdd_d4 rpdd_dref rpdd_pfd rpdd_fcp rpcc_ob"
# FILE DROP GARBLE: DROP a feed to leave out (or -), GARBLE the field (1 = time) of the 0.5 ns row
# to write as '1.0e-3x' (or 0)
write() {
  awk -v feeds="$FEEDS" -v drop="$2" -v garble="$3" 'BEGIN {
    split("rpcc_bias 3.0e-4 rpdd_bias 1.0e-4 rpdd_refbuf 2.0e-4 rpcc_sspd 1.0e-3 rpdd_sspd 5.0e-4 rpdd_pulser 1.0e-4 rpdd_lock 5.0e-5 rpdd_lpf 1.0e-6 rpcc_d1 1.2e-3 rpdd_d1 1.0e-9 rpcc_d23 1.0e-7 rpdd_d4 2.0e-6 rpdd_dref 1.0e-4 rpdd_pfd 1.0e-7 rpdd_fcp 1.0e-6 rpcc_ob 2.0e-3", c, " ")
    for (i = 1; i < 34; i += 2) val[c[i]] = c[i + 1]
    nf = split(feeds, f, " ")
    split("0 0.5e-9 1.0e-9", t, " "); split("4e-3 5e-3 9e-3", vco, " ")
    h = "time i(vvcc) i(vvdd)"
    for (i = 1; i <= nf; i++) if (f[i] != drop) h = h " @r.xtop." f[i] "[i]"
    print h
    for (k = 1; k <= 3; k++) {
      val["rpcc_vco"] = vco[k]; icc = 0; idd = 0
      for (i = 1; i <= nf; i++) { if (f[i] ~ /^rpcc_/) icc += val[f[i]]; else idd += val[f[i]] }
      n = 0; r[++n] = sprintf("%.15e", t[k]); r[++n] = sprintf("%.15e", -icc); r[++n] = sprintf("%.15e", -idd)
      for (i = 1; i <= nf; i++) if (f[i] != drop) r[++n] = sprintf("%.15e", val[f[i]])
      if (k == 2 && garble > 0) r[garble] = "1.0e-3x"
      line = r[1]; for (i = 2; i <= n; i++) line = line " " r[i]; print line
    }
  }' > "$1"
}
write known.wave - 0
write missing_col.wave rpdd_fcp 0
write garbled.wave - 6
