// Analysis: sine-of-phase injection into the event model (see analysis.h).
#include "analysis.h"

#include <algorithm>
#include <cmath>

#include "loop.h"

namespace nossclk {

namespace {
constexpr double PI = 3.14159265358979323846;
}

double worst_abs(const std::vector<double>& xs) {
  double m = 0;
  for (double x : xs) m = std::max(m, std::fabs(x));
  return m;
}

double locked_ctl(const Params& p, int bank) { return p.ctl_for(bank, p.ftarget(), 0.0, p.vdd); }

std::complex<double> sine_response(const Params& p, const OperatingPoint& op, double fm, double amp, long settle) {
  Loop loop(p);
  Controls c;
  c.bank = op.bank;
  c.ptrim = op.ptrim;
  c.ss_en = true;
  c.fll_en = false;
  c.div_en = false;
  c.hold = false;
  loop.set_controls(c);
  // start at the detector's zero, where the pump's charge is zero (Params::det_zero)
  double th0 = p.det_zero(op.ctl, op.ptrim);
  loop.set_state(op.ctl, op.ctl, -th0 / (2 * PI));
  loop.set_ref_modulation(amp, fm);
  loop.record(true);
  const double tref = p.tref();
  long per = std::max(1L, static_cast<long>(std::llround(1.0 / (fm * tref))));  // cycles a modulation period (nearest)
  long periods = std::max(4L, 2000 / per + 1);
  long n = settle + periods * per;
  loop.run_until((static_cast<double>(n) + 0.5) * tref);
  const auto& smp = loop.samples();
  // least squares on (sin, cos, 1) over k in [settle, n)
  double s[3][4] = {{0}};
  const double fv = p.ftarget();
  for (const auto& r : smp) {
    if (r.k < settle || r.k >= n) continue;
    double tn = static_cast<double>(r.k) * tref;
    double d = amp * std::sin(2 * PI * fm * tn);
    // ph_k - 32 k in cycles: the rising crossing's offset (theta = -2 pi frac)
    double frac = -r.theta / (2 * PI);
    double y = d - frac / fv;
    double b[3] = {std::sin(2 * PI * fm * tn), std::cos(2 * PI * fm * tn), 1.0};
    for (int i = 0; i < 3; ++i) {
      for (int j = 0; j < 3; ++j) s[i][j] += b[i] * b[j];
      s[i][3] += b[i] * y;
    }
  }
  for (int c0 = 0; c0 < 3; ++c0) {
    for (int r = 0; r < 3; ++r) {
      if (r == c0) continue;
      double k = s[r][c0] / s[c0][c0];
      for (int j = c0; j < 4; ++j) s[r][j] -= k * s[c0][j];
    }
  }
  double a = s[0][3] / s[0][0], bc = s[1][3] / s[1][1];
  return {a / amp, bc / amp};
}

StepRun step_run(const Params& p, int bank, int ptrim, double ctl, double start, long cycles, long fll_off, long div_off,
                 double det_mem) {
  if (cycles < 2) throw ParamsError("--cycles must be 2 or more");
  if (fll_off < 0 || div_off < 0 || (div_off > 0 && fll_off > 0 && div_off < fll_off + 1))
    throw ParamsError("--div-off must come after --fll-off");
  if (div_off > 0 && fll_off == 0) throw ParamsError("--div-off needs --fll-off (fll_en falls first)");
  Loop loop(p);
  loop.set_detector_memory(det_mem);
  Controls c;
  c.bank = bank;
  c.ptrim = ptrim;
  c.ss_en = true;
  c.fll_en = true;
  c.div_en = true;
  c.hold = false;
  const double f = p.freq(bank, ctl);
  // the rising crossing at ph = 0 comes start after the first instant (before it when start < 0):
  // the phase at the instant is -start f, and the held error reads +start
  loop.set_state(ctl, ctl, -start * f);
  loop.set_controls(c);
  // the divided edge on that crossing: ahead for start >= 0, already fallen for start < 0
  loop.start_divider_running(0.0);
  loop.record(true);
  auto at_cycle = [&](long k) { return (static_cast<double>(k) + 0.5) * p.tref(); };
  const double t_end = (static_cast<double>(cycles) - 0.5) * p.tref();
  if (fll_off > 0 && at_cycle(fll_off) < t_end) {
    loop.run_until(at_cycle(fll_off));
    c.fll_en = false;
    loop.set_controls(c);
  }
  if (div_off > 0 && at_cycle(div_off) < t_end) {
    loop.run_until(at_cycle(div_off));
    c.div_en = false;
    loop.set_controls(c);
  }
  loop.run_until(t_end);
  return {loop.samples(), f, loop.fll_pulses()};
}

double bw_event(const Params& p, const OperatingPoint& op, double lo, double hi, int iterations) {
  const double target = 1.0 / std::sqrt(2.0);
  double mlo = std::abs(sine_response(p, op, lo)) - target;
  double mhi = std::abs(sine_response(p, op, hi)) - target;
  if (!(mlo > 0 && mhi < 0)) return std::nan("");
  for (int i = 0; i < iterations; ++i) {
    double m = std::sqrt(lo * hi);
    if (std::abs(sine_response(p, op, m)) - target > 0) lo = m; else hi = m;
  }
  return std::sqrt(lo * hi);
}

}  // namespace nossclk
