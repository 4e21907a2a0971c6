#!/usr/bin/env bash
# div2_load (development, not judged by CI): the first div2_cml cell's load on the tank in each of
# its states, as an effective capacitance a side at the tank's frequency, to a few aF.
#   signoff sim benches/dev/creep.toml div2_load --corner typ --out build/dev/div2-load-typ
# Why: the creep deck reads the oscillator's move at the divider shut-off only to about 0.1 MHz
# (its 6-Tref windows scatter by that much with nothing switched), while 0.1 MHz is some 7 aF a side
# of the tank's 338 fF a side (1.5 nH differential at 10 GHz). This deck reads the load apart.
# Deck: ideal sinusoids of 32 fref around vcc, peak ATANK a side (the corner's tank amplitude in the
# whole top, about 0.39 V at typ; 0.34 at slow and 0.45 at fast taken), drive four copies of the
# chain's first two cells, each with an ideal 50 uA into the ib of each cell that is on, the second
# cell's outputs on 20 fF a side:
#   run   both cells on (the chain running: acquisition)
#   lock  the first on, the second off (the IP in lock)
#   nof   as lock, with the first cell's output followers stopped: a copy of the cell, div2_nof,
#         made here from the netlist's with the followers' sinks' gates on gnd (attempt 4 of
#         docs/notes/div2_cml-lock-load.md)
#   off   both off (the first cell cut as well)
# Trap integration at a fixed 0.2 ps step, 19 ns; the sums over 14 to 19 ns (50 periods at
# 10 GHz, whole periods of the cell's 5 GHz output too). The cell's own ib filter settles in
# some 7 ns; the figures over 14 to 19 ns and 19 to 24 ns differed by under 1 aF in the
# differences between states (development run at typ).
# Figures (awk on the linearised wave, a development estimate, not tested code):
#   c_STATE_ff      mean of the two sides' effective capacitance: the 32 fref Fourier component of the
#                   input current in quadrature with the drive, over omega times its peak;
#                   cp_STATE_ff, cn_STATE_ff each side's
#   dc_STATE_af     c_STATE less c_run, in aF
#   df_STATE_mhz    the oscillator's move that it gives, -f dC / (2 x 338 fF)
#   icc_STATE_ma    the two cells' vcc current with their ib (mA)
# Cost: one ngspice run, about 5.5 core-minutes at typ, 6.7 at fast.
set -euo pipefail
ROOT=$(pwd)
for v in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FREF; do
  [ -n "${!v:-}" ] || { echo "div2_load: $v is not set" >&2; exit 2; }
done
: "${PDK_ROOT:?div2_load: PDK_ROOT is not set}"
LIB_WHO=div2_load
# shellcheck source=benches/lib.sh
source "$ROOT/benches/lib.sh"
cd "$SIGNOFF_DIR"
lib_spiceinit .
case "$SIGNOFF_CORNER" in
  typ) ATANK=0.39;; slow) ATANK=0.34;; fast) ATANK=0.45;;
  *) echo "div2_load: no tank amplitude for corner $SIGNOFF_CORNER" >&2; exit 2;;
esac
# state: name, first cell's subcircuit and en, second cell's en (1 high, 0 low)
STATES="run:div2_cml:1:1 lock:div2_cml:1:0 nof:div2_nof:1:0 off:div2_cml:0:0"
grep -q '^\.subckt div2_cml ip in op on en ib vcc gnd' "$SIGNOFF_NETLIST" \
  || { echo "div2_load: no div2_cml with the ports ip in op on en ib vcc gnd in $SIGNOFF_NETLIST" >&2; exit 2; }
vecs=""
{
  echo "div2_load, corner $SIGNOFF_CORNER"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  awk '/^\.subckt div2_cml /, /^\.ends div2_cml/' "$SIGNOFF_NETLIST" \
    | sed -e 's/^\.subckt div2_cml /.subckt div2_nof /' -e 's/^\.ends div2_cml/.ends div2_nof/' \
          -e 's/^\(XMf[12] o[pn]\) gb gnd/\1 gnd gnd/'
  echo ".param fin={32*fref} atank=$ATANK"
  echo "Vvcc vcc 0 {vcc}"
  echo "Vtp tkp 0 sin({vcc} {atank} {fin})"
  echo "Vtn tkn 0 sin({vcc} {-atank} {fin})"
  for s in $STATES; do
    IFS=: read -r n m1 e1 e2 <<< "$s"
    vecs="$vecs i(vsp_$n) i(vsn_$n) i(vcc_$n)"
    echo "Vsp_$n tkp ip_$n 0"
    echo "Vsn_$n tkn in_$n 0"
    echo "Vcc_$n vcc vcc_$n 0"
    echo "Iib1_$n vcc_$n ib1_$n $((e1 * 50))u"
    echo "Iib2_$n vcc_$n ib2_$n $((e2 * 50))u"
    echo "Ve1_$n en1_$n 0 {$e1*vdd}"
    echo "Ve2_$n en2_$n 0 {$e2*vdd}"
    echo "Xc1_$n ip_$n in_$n o1p_$n o1n_$n en1_$n ib1_$n vcc_$n 0 $m1"
    echo "Xc2_$n o1p_$n o1n_$n o2p_$n o2n_$n en2_$n ib2_$n vcc_$n 0 div2_cml"
    echo "Cl2p_$n o2p_$n 0 20f"
    echo "Cl2n_$n o2n_$n 0 20f"
  done
  echo ".options method=trap"
  echo ".tran 0.2p 19n 0 0.2p"
  echo ".control"
  echo "set noaskquit"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "run"
  echo "linearize"
  echo "wrdata div2_load_wave.txt$vecs"
  echo "quit"
  echo ".endc"
  echo ".end"
} > div2_load_run.sp
rm -f div2_load_wave.txt
ngspice -b div2_load_run.sp > div2_load_run.log 2>&1 || { echo "div2_load: ngspice failed" >&2; tail -20 div2_load_run.log >&2; exit 1; }
if grep -qiE '^ *error|fatal|timestep too small' div2_load_run.log; then
  echo "div2_load: ngspice reported an error" >&2; exit 1; fi
[ -s div2_load_wave.txt ] || { echo "div2_load: no waveform" >&2; exit 1; }
FIN=$(lib_calc "32*$SIGNOFF_FREF")
awk -v f="$FIN" -v a="$ATANK" -v t0=14e-9 -v t1=19e-9 -v states="$STATES" '
  NR == 1 { for (k = 2; k <= NF; k++) col[$k] = k; next }
  $1 >= t0 && $1 < t1 {
    w = 2 * 3.141592653589793 * f; c = cos(w * $1); n++
    for (k = 2; k <= NF; k++) { sc[k] += $k * c; sm[k] += $k }
  }
  END {
    if (n < 1000) { print "div2_load: too few points in the window" > "/dev/stderr"; exit 1 }
    w = 2 * 3.141592653589793 * f
    ns = split(states, st, " ")
    for (i = 1; i <= ns; i++) {
      split(st[i], p, ":"); s = p[1]
      kp = col["i(vsp_" s ")"]; kn = col["i(vsn_" s ")"]; kc = col["i(vcc_" s ")"]
      if (!kp || !kn || !kc) { print "div2_load: no vectors of state " s > "/dev/stderr"; exit 1 }
      cp = 2 * sc[kp] / n / (a * w); cn = -2 * sc[kn] / n / (a * w)
      cap[s] = 0.5 * (cp + cn) * 1e15
      printf "c_%s_ff = %.6f\n", s, cap[s]
      printf "cp_%s_ff = %.6f\ncn_%s_ff = %.6f\n", s, cp * 1e15, s, cn * 1e15
      printf "icc_%s_ma = %.5f\n", s, 1e3 * sm[kc] / n
    }
    for (i = 2; i <= ns; i++) {
      split(st[i], p, ":"); s = p[1]
      printf "dc_%s_af = %.3f\n", s, 1e3 * (cap[s] - cap["run"])
      printf "df_%s_mhz = %.4f\n", s, -f * (cap[s] - cap["run"]) / (2 * 338) / 1e6
    }
  }' div2_load_wave.txt
