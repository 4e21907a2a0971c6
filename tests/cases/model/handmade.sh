#!/usr/bin/env bash
# Writes the hand-made params files params_hand_typ.txt, params_hand_slow.txt and
# params_hand_fast.txt: test inputs for the loop model and the logic bench, NOT measurements.
# Their figures are estimates read from the block benches' figures typed in the circuits' headers
# and docs/datasheet.md (schematic, first landing): tuning ends and Kvco band ranges of the vco
# bench, the pulser's tau at code 8 and its code range, the detector gain Kss of the sspd bench,
# the lpf values with rppd and cap_cmim moving 10 % at slow and fast, the helper pump's currents,
# the dead zone, and the lock window over an assumed held gain (both edges at that half-width,
# symmetric about zero). The noise keys are rough magnitudes only. The acquisition's table
# (kss_acq_code 14, kss_acq) repeats the kss lines typed at code 8: one typed current at both
# codes, its charge scaled by the pulse width, as the model took it at every code before the
# acquisition's table came in (no figure at code 14 is typed here).
# Run: bash tests/cases/model/handmade.sh (from anywhere).
set -euo pipefail
cd "$(dirname "$0")"
gen() { # corner fref vdd vcc temp fhi flo kvhi kvlo tauscale kss ioff holdv rscale cscale up dn dzlag dzlead win vrad
  awk -v corner="$1" -v fref="$2" -v vdd="$3" -v vcc="$4" -v temp="$5" -v fhi="$6" -v flo="$7" \
      -v kvhi="$8" -v kvlo="$9" -v ts="${10}" -v kss="${11}" -v ioff="${12}" -v holdv="${13}" \
      -v rs="${14}" -v cs="${15}" -v up="${16}" -v dn="${17}" -v dzlag="${18}" -v dzlead="${19}" \
      -v win="${20}" -v vrad="${21}" 'BEGIN {
    printf "# HAND-MADE TEST INPUT for the loop model, not a measurement (tests/cases/model/handmade.sh)\n"
    printf "corner %s\nfref_hz %.6g\nvdd %g\nvcc %g\ntemp_c %g\n", corner, fref, vdd, vcc, temp
    # band b at ctl v: straight tuning of slope kv(b) plus a gentle bow, top band at fhi (1.0 V),
    # bottom band at flo (0.2 V)
    bstep = (fhi - flo - 0.8 * kvlo) / 15
    for (b = 0; b <= 15; b++) {
      kv = kvhi - (kvhi - kvlo) * b / 15
      for (i = 0; i <= 8; i++) {
        v = 0.2 + 0.1 * i
        f = fhi - b * bstep - kv * (1.0 - v) - 0.15 * kv * ((v - 0.6)^2 - 0.16)
        printf "tune %d %.2f %.6e\n", b, v, f
      }
    }
    printf "hold_v %.4f\n", holdv
    # (the gain typed is that of the sspd bench, at code 8)
    printf "kss_code 8\n"
    for (i = 0; i <= 4; i++) { v = 0.2 + 0.2 * i; printf "kss %.2f %.4e %.4e\n", v, kss * (1 - 0.1 * (v - 0.6)), ioff }
    printf "kss_acq_code 14\n"
    for (i = 0; i <= 4; i++) { v = 0.2 + 0.2 * i; printf "kss_acq %.2f %.4e %.4e\n", v, kss * (1 - 0.1 * (v - 0.6)), ioff }
    for (c = 0; c <= 15; c++) printf "tau %d %.4e\n", c, ts * (163 + 1.83 * c + 1.833 * c * c) * 1e-12
    printf "lpf_r_ohm %.6g\nlpf_c1_f %.4e\nlpf_c2_f %.4e\nctl_extra_f %.4e\n", 12e3 * rs, 20e-12 * cs, 1.5e-12 * cs, 0.15e-12
    printf "fll_i_up_a %.4e\nfll_i_dn_a %.4e\n", up, dn
    printf "fll_dz_lag_s %.4e\nfll_dz_lead_s %.4e\n", dzlag, dzlead
    # the lock window: symmetric about zero phase error, win a side (the half-width typed before
    # the two edges came in, so that the answers of the tests stand)
    printf "# lock window: symmetric about a held zero at zero phase error, at the half-width typed (the one key before the two edges)\n"
    printf "lock_window_lo_s %.4e\nlock_window_hi_s %.4e\nlock_held_zero_s 0\ndiv_start_s 2e-9\n", -win, win
    printf "pn_vco_dbc_hz 1e4 -53\npn_vco_dbc_hz 1e5 -83\npn_vco_dbc_hz 1e6 -106\npn_vco_dbc_hz 1e7 -126\npn_vco_dbc_hz 1e8 -146\n"
    printf "noise_pump_a2_hz 2e-24 1e5\nnoise_sampler_v2 1.7e-7\nsampler_v_per_rad %.3f\n", vrad
    printf "noise_ref_s2 1.6e-26\nnoise_ref_supply_s2_hz 0.6e-34\nnoise_bias_a2_hz 2e-23\nsens_vco_ib_hz_per_a 5e11\n"
  }' > "params_hand_$1.txt"
}
#   corner fref      vdd  vcc   temp fhi       flo      kvhi   kvlo   tau   kss      ioff     holdv rs  cs  up     dn     dzlag    dzlead   win     vrad
gen typ  312.5e6   1.2  1.5   27   10.732e9  9.322e9  247e6  165e6  1.000 14.6e-6 -0.20e-6 0.578 1.0 1.0 61e-6  58e-6  1.62e-9  1.66e-9  2.3e-12 0.70
gen slow 318.75e6  1.14 1.425 125  10.346e9  8.945e9  197e6  131e6  1.407 7.74e-6  0.10e-6 0.550 1.1 1.1 59e-6  56e-6  1.60e-9  1.64e-9  3.4e-12 0.46
gen fast 306.25e6  1.26 1.575 -40  11.097e9  9.713e9  275e6  183e6  0.725 22.1e-6 -0.30e-6 0.610 0.9 0.9 64e-6  61e-6  1.64e-9  1.68e-9  1.9e-12 0.88
