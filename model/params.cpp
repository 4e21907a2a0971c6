// Params: reader of the corner's params file (see params.h and model/PARAMS.md).
#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace nossclk {

namespace {

// A plain finite decimal number, the whole token; otherwise an error.
double number(const std::string& tok, const std::string& where) {
  if (tok.empty()) throw ParamsError(where + ": empty value");
  const char* s = tok.c_str();
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(s, &end);
  if (end == s || *end != '\0' || errno == ERANGE)
    throw ParamsError(where + ": '" + tok + "' is not a number");
  for (char c : tok)
    if (!(std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == '-' || c == '+' ||
          c == 'e' || c == 'E'))
      throw ParamsError(where + ": '" + tok + "' is not a plain decimal number");
  if (!std::isfinite(v)) throw ParamsError(where + ": '" + tok + "' is not finite");
  return v;
}

}  // namespace

double interp(const std::vector<std::pair<double, double>>& xy, double x) {
  if (xy.empty()) throw ParamsError("interp: empty table");
  if (xy.size() == 1) return xy[0].second;
  size_t i = 1;
  while (i + 1 < xy.size() && x > xy[i].first) ++i;
  const auto& a = xy[i - 1];
  const auto& b = xy[i];
  return a.second + (b.second - a.second) * (x - a.first) / (b.first - a.first);
}

namespace {
const std::vector<TunePoint>& band_pts(const Params& p, int band) {
  auto it = p.tune.find(band);
  if (it == p.tune.end()) throw ParamsError(p.source + ": no tune points for band " + std::to_string(band));
  return it->second;
}
// index i >= 1 of the segment [i-1, i] that holds x (the end segments extend outwards)
template <class T, class X>
size_t segment(const std::vector<T>& v, double x, X key) {
  size_t i = 1;
  while (i + 1 < v.size() && x > key(v[i])) ++i;
  return i;
}
}  // namespace

double Params::freq(int band, double ctl) const {
  const auto& v = band_pts(*this, band);
  size_t i = segment(v, ctl, [](const TunePoint& t) { return t.ctl_v; });
  const auto &a = v[i - 1], &b = v[i];
  return a.f_hz + (b.f_hz - a.f_hz) * (ctl - a.ctl_v) / (b.ctl_v - a.ctl_v);
}

double Params::kvco(int band, double ctl) const {
  const auto& v = band_pts(*this, band);
  size_t i = segment(v, ctl, [](const TunePoint& t) { return t.ctl_v; });
  return (v[i].f_hz - v[i - 1].f_hz) / (v[i].ctl_v - v[i - 1].ctl_v);
}

int Params::kss_table_code(int code) const {
  if (kss_acq_code < 0 || code == kss_code) return kss_code;
  if (code == kss_acq_code) return kss_acq_code;
  return std::abs(code - kss_acq_code) < std::abs(code - kss_code) ? kss_acq_code : kss_code;
}

const std::vector<KssPoint>& Params::kss_table(int code) const {
  return kss_table_code(code) == kss_acq_code && kss_acq_code >= 0 ? kss_acq : kss;
}

namespace {
// the table's column (a_per_rad or ioff_a) at ctl: straight between its lines, held at its ends
double kss_col(const std::vector<KssPoint>& t, double ctl, double KssPoint::*col) {
  if (t.empty()) throw ParamsError("kss: empty table");
  if (t.size() == 1) return t[0].*col;
  ctl = std::clamp(ctl, t.front().ctl_v, t.back().ctl_v);
  size_t i = segment(t, ctl, [](const KssPoint& k) { return k.ctl_v; });
  const auto &a = t[i - 1], &b = t[i];
  return a.*col + (b.*col - a.*col) * (ctl - a.ctl_v) / (b.ctl_v - a.ctl_v);
}
}  // namespace

double Params::kss_at(double ctl, int code) const { return kss_col(kss_table(code), ctl, &KssPoint::a_per_rad); }

double Params::ioff_at(double ctl, int code) const { return kss_col(kss_table(code), ctl, &KssPoint::ioff_a); }

double Params::pump_current(double ctl, double theta, int code) const {
  const double k = kss_at(ctl, code), z = det_zero(ctl, code);
  return k * (std::sin(theta) - std::sin(z)) / std::cos(z);
}

double Params::ctl_for(int band, double f, double lo, double hi) const {
  if (hi < lo) hi = vdd;
  double flo = freq(band, lo) - f, fhi = freq(band, hi) - f;
  if (flo > 0 || fhi < 0) return std::nan("");
  for (int i = 0; i < 100; ++i) {
    double m = 0.5 * (lo + hi);
    if (freq(band, m) < f) lo = m; else hi = m;
  }
  return 0.5 * (lo + hi);
}

bool Params::outside_lock_window(double theta) const {
  const double w = 2 * 3.14159265358979323846 * ftarget(), th0 = std::atan(w * lock_held_zero_s), c = std::cos(th0);
  const double x = std::sin(theta - th0);
  return x < w * (lock_window_lo_s - lock_held_zero_s) * c || x > w * (lock_window_hi_s - lock_held_zero_s) * c;
}

bool Params::has_noise(std::string* missing) const {
  std::string m;
  if (pn_vco.size() < 2) m += " pn_vco_dbc_hz (two or more offsets)";
  if (!has_pump) m += " noise_pump_a2_hz";
  if (!has_sampler) m += " noise_sampler_v2 (with sampler_v_per_rad)";
  if (!has_ref)
    m += ref_density_1mhz_only ? " noise_ref_s2 and noise_ref_supply_s2_hz (the file gives noise_ref_s2_hz, the reference buffer's"
                                 " density at 1 MHz, not folded, which block runs wrote before: model/PARAMS.md)"
                               : " noise_ref_s2 (with noise_ref_supply_s2_hz)";
  if (!has_bias) m += " noise_bias_a2_hz (with sens_vco_ib_hz_per_a)";
  if (missing) *missing = m;
  return m.empty();
}

Params parse_params(const std::string& text, const std::string& name, ParamsUse use) {
  Params p;
  p.source = name;
  std::set<std::string> seen;
  std::set<int> tau_seen;
  std::istringstream in(text);
  std::string line;
  int lineno = 0;
  bool has_dz = false, has_dz_lead = false, has_dz_lag = false;
  double line_ref_t2 = -1, line_ref_supply = -1;  // from the reference buffer's comment line
  while (std::getline(in, line)) {
    ++lineno;
    auto hash = line.find('#');
    {
      // the reference buffer's figures, in the comment blockruns.sh writes before noise_ref_s2:
      // a line that begins so and does not parse is an error
      static const std::string tag = "# reference buffer: n1 noise ";
      if (hash != std::string::npos && line.compare(hash, tag.size(), tag) == 0) {
        double v2 = 0, top = 0, slope = 0, kv = 0, vn = 0;
        char tail[32] = {0};
        int n = std::sscanf(line.c_str() + hash,
                            "# reference buffer: n1 noise %lf V2 (1 kHz to 1 THz, %lf %% above 100 GHz) over its slope %lf V/s, "
                            "delay %lf s/V times %lf V/rtHz of suppl%31s",
                            &v2, &top, &slope, &kv, &vn, tail);
        if (n != 6 || std::string(tail) != "y" || !std::isfinite(v2) || !std::isfinite(top) || !std::isfinite(slope) ||
            !std::isfinite(kv) || !std::isfinite(vn) || !(slope != 0) || v2 < 0 || vn < 0 || line_ref_t2 >= 0)
          throw ParamsError(name + ":" + std::to_string(lineno) + ": the reference buffer's noise line does not parse (or repeats)");
        line_ref_t2 = v2 / (slope * slope);
        line_ref_supply = (kv * vn) * (kv * vn);
      }
    }
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ls(line);
    std::vector<std::string> tok;
    std::string t;
    while (ls >> t) tok.push_back(t);
    if (tok.empty()) continue;
    const std::string where = name + ":" + std::to_string(lineno);
    const std::string& key = tok[0];
    const size_t nv = tok.size() - 1;
    auto want = [&](size_t lo, size_t hi) {
      if (nv < lo || nv > hi)
        throw ParamsError(where + ": key '" + key + "' takes " + std::to_string(lo) +
                          (hi != lo ? " to " + std::to_string(hi) : std::string()) + " values, got " +
                          std::to_string(nv));
    };
    auto num = [&](size_t i) { return number(tok[i], where + " (" + key + ")"); };
    auto once = [&]() {
      if (!seen.insert(key).second) throw ParamsError(where + ": key '" + key + "' is repeated");
    };
    auto scalar = [&](double& dst) { want(1, 1); once(); dst = num(1); };
    if (key == "corner") {
      want(1, 1); once(); p.corner = tok[1];
    } else if (key == "fref_hz") scalar(p.fref_hz);
    else if (key == "vdd") scalar(p.vdd);
    else if (key == "vcc") scalar(p.vcc);
    else if (key == "temp_c") scalar(p.temp_c);
    else if (key == "tune") {
      want(3, 3);
      double b = num(1);
      if (b != std::floor(b) || b < 0 || b > 15) throw ParamsError(where + ": band '" + tok[1] + "' is not 0..15");
      p.tune[static_cast<int>(b)].push_back({num(2), num(3)});
      seen.insert(key);
    } else if (key == "hold_v") scalar(p.hold_v);
    else if (key == "hold_r_ohm") scalar(p.hold_r_ohm);
    else if (key == "kss") {
      want(3, 3);
      p.kss.push_back({num(1), num(2), num(3)});
      seen.insert(key);
    } else if (key == "kss_code") {
      want(1, 1); once();
      double c = num(1);
      if (c != std::floor(c) || c < 0 || c > 15) throw ParamsError(where + ": kss_code '" + tok[1] + "' is not a trim code 0..15");
      p.kss_code = static_cast<int>(c);
    } else if (key == "kss_acq") {
      want(3, 3);
      p.kss_acq.push_back({num(1), num(2), num(3)});
      seen.insert(key);
    } else if (key == "kss_acq_code") {
      want(1, 1); once();
      double c = num(1);
      if (c != std::floor(c) || c < 0 || c > 15)
        throw ParamsError(where + ": kss_acq_code '" + tok[1] + "' is not a trim code 0..15");
      p.kss_acq_code = static_cast<int>(c);
    } else if (key == "tau") {
      want(2, 2);
      double c = num(1);
      if (c != std::floor(c) || c < 0 || c > 15) throw ParamsError(where + ": trim code '" + tok[1] + "' is not 0..15");
      if (!tau_seen.insert(static_cast<int>(c)).second) throw ParamsError(where + ": tau of code " + tok[1] + " is repeated");
      p.tau[static_cast<size_t>(c)] = num(2);
      p.tau_given[static_cast<size_t>(c)] = true;
      seen.insert(key);
    } else if (key == "lpf_r_ohm") scalar(p.lpf_r);
    else if (key == "lpf_c1_f") scalar(p.lpf_c1);
    else if (key == "lpf_c2_f") scalar(p.lpf_c2);
    else if (key == "ctl_extra_f") scalar(p.ctl_extra);
    else if (key == "ctl_leak_a") scalar(p.ctl_leak);
    else if (key == "fll_i_up_a") scalar(p.fll_i_up);
    else if (key == "fll_i_dn_a") scalar(p.fll_i_dn);
    else if (key == "fll_dead_zone_s") { scalar(p.dz_lag); has_dz = true; }
    else if (key == "fll_dz_lead_s") { scalar(p.dz_lead); has_dz_lead = true; }
    else if (key == "fll_dz_lag_s") { scalar(p.dz_lag); has_dz_lag = true; }
    else if (key == "lock_window_lo_s") scalar(p.lock_window_lo_s);
    else if (key == "lock_window_hi_s") scalar(p.lock_window_hi_s);
    else if (key == "lock_held_zero_s") scalar(p.lock_held_zero_s);
    else if (key == "lock_window_s")
      throw ParamsError(where + ": key 'lock_window_s' (one half-width about zero phase error) is replaced by lock_window_lo_s "
                                "and lock_window_hi_s, the window's two measured edges in phase error (model/PARAMS.md, lock window)");
    else if (key == "div_start_s") scalar(p.div_start_s);
    else if (key == "vco_df_div_off_hz") scalar(p.vco_df_div_off);
    else if (key == "pn_vco_dbc_hz") {
      want(2, 2);
      p.pn_vco.push_back({num(1), num(2)});
      seen.insert(key);
    } else if (key == "noise_pump_a2_hz") {
      want(1, 2); once();
      p.pump_a2_hz = num(1);
      p.pump_fc_hz = nv == 2 ? num(2) : 0.0;
      p.has_pump = true;
    } else if (key == "noise_sampler_v2") { scalar(p.sampler_v2); }
    else if (key == "sampler_v_per_rad") { scalar(p.sampler_v_per_rad); }
    else if (key == "noise_ref_s2") { scalar(p.ref_t2_s2); }
    else if (key == "noise_ref_supply_s2_hz") { scalar(p.ref_supply_s2_hz); }
    else if (key == "noise_ref_s2_hz") { double unused = 0; scalar(unused); p.ref_density_1mhz_only = true; }
    else if (key == "noise_bias_a2_hz") { scalar(p.bias_a2_hz); }
    else if (key == "sens_vco_ib_hz_per_a") { scalar(p.sens_vco_ib); }
    else throw ParamsError(where + ": unknown key '" + key + "'");
  }
  if (has_dz) {
    if (has_dz_lead || has_dz_lag)
      throw ParamsError(name + ": fll_dead_zone_s and fll_dz_lead_s/fll_dz_lag_s are both given");
    p.dz_lead = p.dz_lag;
  } else if (has_dz_lead != has_dz_lag) {
    throw ParamsError(name + ": give both fll_dz_lead_s and fll_dz_lag_s, or fll_dead_zone_s");
  }
  p.has_sampler = seen.count("noise_sampler_v2") && seen.count("sampler_v_per_rad");
  p.has_bias = seen.count("noise_bias_a2_hz") && seen.count("sens_vco_ib_hz_per_a");
  if (seen.count("noise_sampler_v2") != seen.count("sampler_v_per_rad"))
    throw ParamsError(name + ": noise_sampler_v2 and sampler_v_per_rad go together");
  if (seen.count("noise_bias_a2_hz") != seen.count("sens_vco_ib_hz_per_a"))
    throw ParamsError(name + ": noise_bias_a2_hz and sens_vco_ib_hz_per_a go together");
  if (seen.count("noise_ref_s2") != seen.count("noise_ref_supply_s2_hz"))
    throw ParamsError(name + ": noise_ref_s2 and noise_ref_supply_s2_hz go together");
  if (seen.count("noise_ref_s2") && p.ref_density_1mhz_only)
    throw ParamsError(name + ": noise_ref_s2_hz (the reference buffer's density at 1 MHz, before the fold) and noise_ref_s2 are both given");
  p.has_ref = seen.count("noise_ref_s2") != 0;
  if (p.has_ref && (p.ref_t2_s2 < 0 || p.ref_supply_s2_hz < 0))
    throw ParamsError(name + ": noise_ref_s2 and noise_ref_supply_s2_hz must not be negative");

  // (the phase step runs no divider start: div_start_s is not needed there)
  const bool all = use == ParamsUse::all;
  std::vector<const char*> required = {"corner", "fref_hz", "vdd", "vcc", "temp_c", "tune", "hold_v", "kss", "kss_code", "tau",
                                       "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f", "ctl_extra_f", "fll_i_up_a", "fll_i_dn_a",
                                       "lock_window_lo_s", "lock_window_hi_s", "lock_held_zero_s"};
  if (all) required.push_back("div_start_s");
  for (const char* k : required)
    if (!seen.count(k)) {
      if (std::string(k) == "kss_code")
        throw ParamsError(name + ": required key 'kss_code' is missing: the pulser's code the kss lines were measured at "
                                 "(a file of benches/blockruns.sh before the key measured them at code 8: add 'kss_code 8')");
      throw ParamsError(name + ": required key '" + std::string(k) + "' is missing");
    }
  if (p.kss_code < 0 || p.kss_code > 15 || !p.tau_given[static_cast<size_t>(p.kss_code)])
    throw ParamsError(name + ": no tau for kss_code " + std::to_string(p.kss_code) + " (the code the kss lines were measured at)");
  // the acquisition's table: both keys or neither; every use but the step's needs it (the cold
  // start runs at the acquisition code until the trim)
  const bool acq_lines = seen.count("kss_acq") != 0, acq_code = seen.count("kss_acq_code") != 0;
  if (acq_lines && !acq_code)
    throw ParamsError(name + ": kss_acq lines without kss_acq_code (the acquisition code they were measured at)");
  if (acq_code && !acq_lines) throw ParamsError(name + ": kss_acq_code without kss_acq lines (the acquisition's table)");
  if (all && !acq_code)
    throw ParamsError(name + ": required keys 'kss_acq_code' and 'kss_acq' are missing: the detector's table measured at the "
                             "acquisition code, at which the cold start runs until the trim (a file of benches/blockruns.sh "
                             "before the keys has only the trimmed code's table: model/PARAMS.md, kss)");
  if (acq_code) {
    if (p.kss_acq_code == p.kss_code)
      throw ParamsError(name + ": kss_acq_code " + std::to_string(p.kss_acq_code) + " is kss_code: two tables at one code");
    if (!p.tau_given[static_cast<size_t>(p.kss_acq_code)])
      throw ParamsError(name + ": no tau for kss_acq_code " + std::to_string(p.kss_acq_code) + " (the code the kss_acq lines were measured at)");
  }
  if (!has_dz && !has_dz_lead) throw ParamsError(name + ": required key 'fll_dead_zone_s' (or fll_dz_lead_s and fll_dz_lag_s) is missing");
  if (all && tau_seen.size() != 16) throw ParamsError(name + ": tau needs every trim code 0..15 (" + std::to_string(tau_seen.size()) + " given)");
  for (int b = 0; b < 16; ++b) {
    auto it = p.tune.find(b);
    if (it == p.tune.end()) {
      if (all) throw ParamsError(name + ": no tune points for band " + std::to_string(b));
      continue;
    }
    auto& v = it->second;
    std::sort(v.begin(), v.end(), [](const TunePoint& a, const TunePoint& c) { return a.ctl_v < c.ctl_v; });
    if (v.size() < 2) throw ParamsError(name + ": band " + std::to_string(b) + " has fewer than 2 tune points");
    for (size_t i = 1; i < v.size(); ++i) {
      if (v[i].ctl_v == v[i - 1].ctl_v) throw ParamsError(name + ": band " + std::to_string(b) + " repeats ctl " + std::to_string(v[i].ctl_v));
      if (v[i].f_hz <= v[i - 1].f_hz) throw ParamsError(name + ": band " + std::to_string(b) + " is not monotonic rising in ctl");
    }
  }
  for (auto* t : {&p.kss, &p.kss_acq}) {
    std::sort(t->begin(), t->end(), [](const KssPoint& a, const KssPoint& c) { return a.ctl_v < c.ctl_v; });
    for (size_t i = 1; i < t->size(); ++i)
      if ((*t)[i].ctl_v == (*t)[i - 1].ctl_v) throw ParamsError(name + (t == &p.kss ? ": kss" : ": kss_acq") + " repeats ctl");
  }
  std::sort(p.pn_vco.begin(), p.pn_vco.end(), [](const PnPoint& a, const PnPoint& c) { return a.offset_hz < c.offset_hz; });
  auto positive = [&](double v, const char* k) {
    if (!(v > 0)) throw ParamsError(name + ": " + std::string(k) + " must be positive");
  };
  positive(p.fref_hz, "fref_hz"); positive(p.vdd, "vdd"); positive(p.lpf_r, "lpf_r_ohm");
  positive(p.lpf_c1, "lpf_c1_f"); positive(p.lpf_c2, "lpf_c2_f");
  positive(p.fll_i_up, "fll_i_up_a"); positive(p.fll_i_dn, "fll_i_dn_a");
  positive(p.dz_lag, "fll dead zone (lag)"); positive(p.dz_lead, "fll dead zone (lead)");
  // the window's edges: lo below hi (a swapped pair is a misread deck, not a window)
  if (!(p.lock_window_lo_s < p.lock_window_hi_s))
    throw ParamsError(name + ": lock_window_lo_s (" + std::to_string(p.lock_window_lo_s * 1e12) + " ps) must lie below lock_window_hi_s (" +
                      std::to_string(p.lock_window_hi_s * 1e12) + " ps)");
  if (!(p.lock_held_zero_s > p.lock_window_lo_s && p.lock_held_zero_s < p.lock_window_hi_s))
    throw ParamsError(name + ": lock_held_zero_s (" + std::to_string(p.lock_held_zero_s * 1e12) +
                      " ps) must lie between the lock window's edges (a held zero outside its own window is a misread deck)");
  for (int c = 0; c < 16; ++c)
    if (p.tau_given[c]) positive(p.tau[c], "tau");
  if (p.ctl_extra < 0) throw ParamsError(name + ": ctl_extra_f is negative");
  if (p.div_start_s < 0) throw ParamsError(name + ": div_start_s is negative");
  for (const auto& k : p.kss) positive(k.a_per_rad, "kss");
  for (const auto& k : p.kss_acq) positive(k.a_per_rad, "kss_acq");
  // the detector's zero on each line (and so, k > 0 at both ends, everywhere between: the ratio of
  // two linear interpolants lies between its end values)
  for (const auto* t : {&p.kss, &p.kss_acq})
    for (const auto& k : *t)
      if (!(std::fabs(k.ioff_a / k.a_per_rad) < Params::DET_ZERO_MAX))
        throw ParamsError(name + (t == &p.kss ? ": kss" : ": kss_acq") + " at ctl " + std::to_string(k.ctl_v) +
                          " V puts the detector's zero -ioff/kss at or beyond pi/2 rad");
  for (const auto& n : p.pn_vco) positive(n.offset_hz, "pn_vco_dbc_hz offset");
  // the reference buffer's line must give its keys (its figures carry 6 or more digits)
  if (line_ref_t2 >= 0) {
    if (!p.has_ref) throw ParamsError(name + ": the reference buffer's noise line without noise_ref_s2");
    auto agrees = [](double a, double b) { return std::fabs(a - b) <= 1e-4 * std::max(std::fabs(a), std::fabs(b)); };
    if (!agrees(line_ref_t2, p.ref_t2_s2) || !agrees(line_ref_supply, p.ref_supply_s2_hz)) {
      char b[240];
      std::snprintf(b, sizeof b,
                    ": the reference buffer's noise line (%.6g s2, supply %.6g s2/Hz) does not agree with noise_ref_s2 (%.6g) and "
                    "noise_ref_supply_s2_hz (%.6g)",
                    line_ref_t2, line_ref_supply, p.ref_t2_s2, p.ref_supply_s2_hz);
      throw ParamsError(name + b);
    }
  }
  return p;
}

Params read_params(const std::string& path, ParamsUse use) {
  std::ifstream f(path);
  if (!f) throw ParamsError(path + ": cannot open");
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_params(ss.str(), path, use);
}

void check_step(const Params& p, int band, int ptrim) {
  if (!p.tune.count(band)) throw ParamsError(p.source + ": no tune points for band " + std::to_string(band) + " (the step's --bank)");
  if (ptrim < 0 || ptrim > 15 || !p.tau_given[static_cast<size_t>(ptrim)])
    throw ParamsError(p.source + ": no tau for trim code " + std::to_string(ptrim) + " (the step's --ptrim)");
}

}  // namespace nossclk
