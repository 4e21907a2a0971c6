#!/usr/bin/env bash
# vco_start: the oscillator's start-up from its operating point, on the vco bench's circuit
# (benches/vco.sp: the real bias block, refbuf-clocked sampler, first divider and output buffer on
# the tank), at the corner's preset of the loop (benches/loop_presets.txt: bank, ctl held through
# 100 ohm), to 30 ns. Argument 'big': the band runs' 60 fC kick; default the start run's 0.6 fC.
# Figures (nossclk_meas): f_tK_mhz, the frequency less 32 fref in window K of one reference period
# (K = 0..8, window K from K Tref; freq); su_vce_max_v and su_vce_t (largest Vce of xq1, xq2 or the
# detector over the run, and its time; peak); su_amp_max_v (largest v(tp) - v(tn); peak).
# Development deck, not run by CI.
#   signoff sim benches/dev/vco_start.toml vco_start --corner typ --out build/dev/vs_typ
set -euo pipefail
ROOT=$(pwd)
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FREF; do
  [ -n "${!v:-}" ] || { echo "vco_start: $v is not set" >&2; exit 2; }
done
MEAS="$ROOT/build/meas/nossclk_meas"
[ -x "$MEAS" ] || { echo "vco_start: $MEAS is not built (run make)" >&2; exit 2; }
LIB_WHO=vco_start
# shellcheck source=benches/lib.sh
source "$ROOT/benches/lib.sh"
cd "$SIGNOFF_DIR"
lib_spiceinit .
calc() { awk "BEGIN { printf \"%.12g\", $1 }"; }
KICK=10u
for a in "$@"; do case "$a" in big) KICK=1m;; *) echo "vco_start: unknown argument $a" >&2; exit 2;; esac; done
read -r BANK CTL < <(awk -v c="$SIGNOFF_CORNER" '$1 !~ /^#/ && $1 == c { print $2, $3 }' "$ROOT/benches/loop_presets.txt")
[ -n "$BANK" ] || { echo "vco_start: no preset for $SIGNOFF_CORNER" >&2; exit 2; }
# development overrides: VS_BANK, VS_CTL (another code or ctl), VS_NW (windows, default 9),
# VS_VCO (a variant of circuits/vco.spice in place of the netlist's subcircuit vco)
BANK=${VS_BANK:-$BANK}; CTL=${VS_CTL:-$CTL}; NW=${VS_NW:-9}
TREF=$(calc "1/$SIGNOFF_FREF"); TSTOP=$(calc "$NW*$TREF + 0.1e-9")
NETL=$SIGNOFF_NETLIST
if [ -n "${VS_VCO:-}" ]; then
  sed '/^\.subckt vco /,/^\.ends vco/d' "$SIGNOFF_NETLIST" > netlist_vs.spice
  echo ".include $VS_VCO" >> netlist_vs.spice
  NETL=$PWD/netlist_vs.spice
fi
{
  echo "nossclk vco start-up, corner $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $NETL"
  sed -n '/^\.param pctl0=/,/^\.control/p' "$ROOT/benches/vco.sp" | sed '$d' |
    sed -e "s/^\.param pctl0=.*/.param pctl0=$CTL dctl1=0 pb0=$((BANK & 1)) pb1=$(((BANK >> 1) & 1)) pb2=$(((BANK >> 2) & 1)) pb3=$(((BANK >> 3) & 1)) pkick=$KICK dib=0 dvcc=0 dvdd=0/" \
        -e 's/^\.save .*/.save v(tp) v(tn) v(ctl) v(xdut.e) v(xdut.pk) v(xdut.pm) v(ibv) v(xdut.ibf) v(xdut.bp1)/' -e '/^+ v(ibv)/d'
  echo ".tran 2p $TSTOP 0 2p"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "set numdgt=15"
  echo "run"
  echo "let vce1 = v(tp) - v(xdut.e)"
  echo "let vce2 = v(tn) - v(xdut.e)"
  echo "let vced = @vsup[dc] - v(xdut.pk)"
  echo "wrdata vs_wave.txt v(tp) v(tn) v(ctl) v(xdut.e) v(xdut.pk) v(xdut.pm) v(ibv) v(xdut.ibf) vce1 vce2 vced"
  echo "quit"
  echo ".endc"
  echo ".end"
} > vs_run.sp
rm -f vs_wave.txt
/usr/bin/time -f "cpu_s %U %S" ngspice -b vs_run.sp > vs_run.log 2>&1 || { echo "vco_start: ngspice failed" >&2; tail -20 vs_run.log >&2; exit 1; }
if grep -qiE '^ *error|fatal|timestep too small' vs_run.log; then echo "vco_start: ngspice reported an error" >&2; exit 1; fi
[ -s vs_wave.txt ] || { echo "vco_start: no waveform" >&2; exit 1; }
grep cpu_s vs_run.log || true
for k in $(seq 0 $((NW - 1))); do
  f=$("$MEAS" freq vs_wave.txt --p 'v(tp)' --n 'v(tn)' --from "$(calc "$k*$TREF")" --to "$(calc "($k+1)*$TREF")" | awk '$1 == "f_ghz" { print $3 }')
  [ -n "$f" ] || { echo "vco_start: no frequency in window $k" >&2; exit 2; }
  echo "f_t${k}_mhz = $(calc "($f*1e9 - 32*$SIGNOFF_FREF)/1e6")"
done
fig() { awk -v n="$1" '$1 == n && $2 == "=" { print $3; f = 1 } END { if (!f) exit 1 }' || { echo "vco_start: no figure $1" >&2; exit 2; }; }
"$MEAS" peak vs_wave.txt --col vce1 --col vce2 --col vced > pv.txt
echo "su_vce_max_v = $(fig peak < pv.txt)"
echo "su_vce_t = $(fig peak_t < pv.txt)"
echo "su_amp_max_v = $("$MEAS" peak vs_wave.txt --col 'v(tp)' --minus 'v(tn)' | fig peak)"
