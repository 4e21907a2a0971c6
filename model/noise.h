// Noise: the integrated jitter estimate from the params file's noise keys, through the loop's
// transfer functions (continuous-time, linear.h). It is an ESTIMATE from .noise analyses and
// simulated sensitivities, never the jitter of a noiseless transient.
//
// Each source as a one-sided phase PSD S(f) (rad^2/Hz) of the oscillator's output:
//   vco      S_vco(f) |1 - H|^2,  S_vco = 2 * 10^(L/10), L (dBc/Hz) from pn_vco_dbc_hz,
//            interpolated in (log f, dB), extrapolated with the end segments' slopes
//   bias     (K^2 S_ib / f^2) |1 - H|^2  (frequency noise K^2 S_ib, K = sens_vco_ib_hz_per_a)
//   ref      (2 pi fvco)^2 S_t |H|^2   (S_t = 2 t2 / fref + S_sup, s^2/Hz: the reference edge's
//            time variance t2 = noise_ref_s2 over the buffer's whole band, sampled once a period
//            and so folded into 0 .. fref/2 as the sampler's, plus the supply's white density
//            S_sup = noise_ref_supply_s2_hz)
//   pump     S_i (d + d^2 fc/f) / Kd^2 |H|^2, d = tau/Tref   (the current noise during the pulse,
//            kept for tau of each period: its white part a fresh charge each pulse, power S_i d,
//            "A Low Noise Sub-Sampling PLL ...", Section III-C, eq. (19); its flicker part nearly
//            constant over a period, so the pulse keeps d of its amplitude, power d^2)
//   sampler  (2 v2 / a^2 / fref) |H|^2   (held noise v2 per sample, a = sampler_v_per_rad: a white
//            sequence at fref, Section III-A, eqs. (12)-(13))
//   filter   4 k T R |Kv TR(f) / (j 2 pi f (1 + G))|^2   (the resistor's thermal noise)
// Jitter: sigma_t^2 = integral of S over 10 kHz .. 100 MHz / (2 pi fvco)^2 ("Jitter Analysis and
// a Benchmarking Figure-of-Merit ...", Section V-A, eq. (21), with S = 2 L).
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "linear.h"
#include "params.h"

namespace nossclk {

struct NoiseSource {
  std::string name;
  std::function<double(double)> psd;  // rad^2/Hz at the output, one-sided
  double jitter_s = 0;
};

// sigma_t (s) of a one-sided phase PSD over [f1, f2] at carrier fc (trapezoid in log f).
double integrate_jitter(const std::function<double(double)>& psd, double f1, double f2, double fcarrier,
                        int points_per_decade = 400);
// L (dBc/Hz) of the free-running oscillator at f from the table
double pn_interp(const std::vector<PnPoint>& pn, double f);

struct JitterResult {
  std::vector<NoiseSource> sources;
  double total_s = 0;
  // the share of total_s^2 from the reference buffer's assumed supply noise, and that part's share
  // of the ref source alone (Params::ref_supply_s2_hz of Params::ref_s2_hz())
  double supply_share = 0, ref_supply_share = 0;
};

// The PLL figure of merit ("Jitter Analysis and a Benchmarking Figure-of-Merit for Phase-Locked
// Loops", Section V, eq. (34)): 10 log10((sigma_t / 1 s)^2 (P / 1 mW)), in dB; a smaller one is a
// better loop. ParamsError unless sigma_t and P are finite and positive.
double fom_pll_db(double jitter_s, double power_mw);

JitterResult jitter(const Params& p, const Linear& lin, double f1 = 1e4, double f2 = 1e8);

}  // namespace nossclk
