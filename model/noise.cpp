// Noise: the jitter estimate (see noise.h).
#include "noise.h"

#include <cmath>

namespace nossclk {

namespace {
constexpr double PI = 3.14159265358979323846;
constexpr double KB = 1.380649e-23;
}  // namespace

double integrate_jitter(const std::function<double(double)>& psd, double f1, double f2, double fcarrier,
                        int points_per_decade) {
  int n = std::max(2, static_cast<int>(std::ceil(std::log10(f2 / f1) * points_per_decade)));
  double acc = 0;
  double fa = f1, sa = psd(f1) * f1;
  for (int i = 1; i <= n; ++i) {
    double fb = f1 * std::pow(f2 / f1, static_cast<double>(i) / n);
    double sb = psd(fb) * fb;  // integrate S df = S f d(ln f)
    acc += 0.5 * (sa + sb) * std::log(fb / fa);
    fa = fb;
    sa = sb;
  }
  return std::sqrt(acc) / (2 * PI * fcarrier);
}

double fom_pll_db(double jitter_s, double power_mw) {
  if (!(std::isfinite(jitter_s) && jitter_s > 0)) throw ParamsError("the figure of merit needs a finite positive jitter");
  if (!(std::isfinite(power_mw) && power_mw > 0)) throw ParamsError("the figure of merit needs a finite positive power");
  return 10 * std::log10(jitter_s * jitter_s * power_mw);
}

double pn_interp(const std::vector<PnPoint>& pn, double f) {
  size_t i = 1;
  while (i + 1 < pn.size() && f > pn[i].offset_hz) ++i;
  const auto &a = pn[i - 1], &b = pn[i];
  double x = std::log10(f), xa = std::log10(a.offset_hz), xb = std::log10(b.offset_hz);
  return a.dbc_hz + (b.dbc_hz - a.dbc_hz) * (x - xa) / (xb - xa);
}

JitterResult jitter(const Params& p, const Linear& lin, double f1, double f2) {
  std::string missing;
  if (!p.has_noise(&missing)) throw ParamsError(p.source + ": the jitter estimate needs the noise keys:" + missing);
  const double fv = p.ftarget();
  const double tref = p.tref();
  auto h2 = [&lin](double f) { return std::norm(lin.H(f)); };
  auto e2 = [&lin](double f) { return std::norm(1.0 - lin.H(f)); };
  JitterResult r;
  auto pn = p.pn_vco;
  r.sources.push_back({"vco", [pn, e2](double f) { return 2 * std::pow(10.0, pn_interp(pn, f) / 10) * e2(f); }});
  double kib = p.sens_vco_ib, sib = p.bias_a2_hz;
  r.sources.push_back({"bias", [kib, sib, e2](double f) { return kib * kib * sib / (f * f) * e2(f); }});
  // the reference edge, sampled once a period: its variance folded into 0 .. fref/2 (2 t2 / fref,
  // as the sampler's), plus the supply's density (Params::ref_s2_hz)
  double st = p.ref_s2_hz();
  r.sources.push_back({"ref", [st, fv, h2](double f) { return std::pow(2 * PI * fv, 2) * st * h2(f); }});
  // the pump's current noise S_i (1 + fc/f) gated on for tau of each period (duty d = tau/Tref):
  // its white part is a fresh charge each pulse, a white sequence of power S_i d; its flicker
  // part hardly moves within a period (at offsets well under fref), so the pulse carries d times
  // it: power S_i (fc/f) d^2
  double si = p.pump_a2_hz, fc = p.pump_fc_hz, duty = lin.tau() / tref, kd = lin.kd();
  r.sources.push_back(
      {"pump", [si, fc, duty, kd, h2](double f) { return si * (duty + duty * duty * fc / f) / (kd * kd) * h2(f); }});
  double sv = 2 * p.sampler_v2 / (p.sampler_v_per_rad * p.sampler_v_per_rad) * tref;
  r.sources.push_back({"sampler", [sv, h2](double f) { return sv * h2(f); }});
  double vn2 = 4 * KB * (p.temp_c + 273.15) * p.lpf_r;
  r.sources.push_back({"filter", [vn2, &lin](double f) {
    std::complex<double> s(0, 2 * PI * f);
    return vn2 * std::norm(lin.kv() * lin.TR(f) / (s * (1.0 + lin.G(f))));
  }});
  double tot2 = 0;
  for (auto& s : r.sources) {
    s.jitter_s = integrate_jitter(s.psd, f1, f2, fv);
    tot2 += s.jitter_s * s.jitter_s;
  }
  r.total_s = std::sqrt(tot2);
  // the share of the jitter (its power) that the assumed supply noise of the reference buffer
  // gives: the ref source is linear in its density, so its supply part is that density's share
  double ref_s = 0;
  for (const auto& s : r.sources)
    if (s.name == "ref") ref_s = s.jitter_s;
  r.ref_supply_share = st > 0 ? p.ref_supply_s2_hz / st : 0;
  r.supply_share = r.ref_supply_share * ref_s * ref_s / tot2;
  return r;
}

}  // namespace nossclk
