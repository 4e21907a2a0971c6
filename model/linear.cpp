// Linear: the linearised loop, continuous-time and sampled (see linear.h).
#include "linear.h"

#include <algorithm>
#include <cmath>
#include <functional>

#include "filter.h"

namespace nossclk {

namespace {
constexpr double PI = 3.14159265358979323846;
using cd = std::complex<double>;

// highest f in [lo, hi] (log scan, then bisection) where fn(f) falls through 0 going up in f
double last_fall(const std::function<double(double)>& fn, double lo, double hi) {
  const int n = 4000;
  double best = std::nan("");
  double fa = lo, va = fn(lo);
  for (int i = 1; i <= n; ++i) {
    double fb = lo * std::pow(hi / lo, static_cast<double>(i) / n);
    double vb = fn(fb);
    if (va >= 0 && vb < 0) {
      double a = fa, b = fb;
      for (int it = 0; it < 80; ++it) {
        double m = std::sqrt(a * b);
        if (fn(m) >= 0) a = m; else b = m;
      }
      best = std::sqrt(a * b);
    }
    fa = fb;
    va = vb;
  }
  return best;
}
}  // namespace

Linear::Linear(const Params& p, const OperatingPoint& op) {
  // the detector's slope at its operating point: kss is measured at the charge's zero
  // (model/PARAMS.md, kss), where the loop sits in lock, so it is the small-signal gain as it is
  // (at the operating point's code: the table of op.ptrim, Params::kss_table_code)
  theta0_ = p.det_zero(op.ctl, op.ptrim);
  kss_ = p.kss_at(op.ctl, op.ptrim);
  tau_ = p.tau[static_cast<size_t>(op.ptrim)];
  tref_ = p.tref();
  kd_ = kss_ * tau_ / tref_;
  kvco_ = p.kvco(op.bank, op.ctl);
  kv_ = 2 * PI * kvco_;
  r_ = p.lpf_r;
  c1_ = p.lpf_c1;
  c2_ = p.lpf_c2 + p.ctl_extra;
  build_z();
}

Linear::Linear(double kd, double kvco, double r, double c1, double c2, double tref, double tau, double kss)
    : kd_(kd), kvco_(kvco), kv_(2 * PI * kvco), r_(r), c1_(c1), c2_(c2), tref_(tref), tau_(tau), kss_(kss) {
  build_z();
}

cd Linear::G(double f) const {
  cd s(0, 2 * PI * f);
  double ct = c1_ + c2_;
  cd z = (1.0 + s * r_ * c1_) / (s * ct * (1.0 + s * r_ * c1_ * c2_ / ct));
  return kd_ * z * kv_ / s;
}

cd Linear::TR(double f) const {
  cd s(0, 2 * PI * f);
  cd z2 = 1.0 / (s * c2_), z1 = 1.0 / (s * c1_);
  return z2 / (r_ + z1 + z2);
}

void Linear::build_z() {
  Filter filt(r_, c1_, c2_, 0.0, 0.0);
  // columns of Ad: unit v, unit v1, unit phi, with no current over one period
  for (int j = 0; j < 3; ++j) {
    FilterState x0{j == 0 ? 1.0 : 0.0, j == 1 ? 1.0 : 0.0};
    FilterState x1 = filt.step(x0, 0.0, tref_, false);
    double dphi = kv_ * filt.integral_v(x0, 0.0, tref_, false);
    ad_[0][j] = x1.v;
    ad_[1][j] = x1.v1;
    ad_[2][j] = (j == 2 ? 1.0 : 0.0) + dphi;
  }
  // Bd: a pulse of kss (per rad of theta) for tau, then none to the next instant
  FilterState z{0, 0};
  FilterState xa = filt.step(z, kss_, tau_, false);
  double pa = kv_ * filt.integral_v(z, kss_, tau_, false);
  FilterState xb = filt.step(xa, 0.0, tref_ - tau_, false);
  double pb = kv_ * filt.integral_v(xa, 0.0, tref_ - tau_, false);
  bd_[0] = xb.v;
  bd_[1] = xb.v1;
  bd_[2] = pa + pb;
}

cd Linear::L(double f) const {
  cd zz = std::exp(cd(0, 2 * PI * f * tref_));
  // solve (z I - Ad) y = Bd by Gaussian elimination with partial pivoting; L = y[2]
  cd m[3][4];
  for (int i = 0; i < 3; ++i) {
    for (int j = 0; j < 3; ++j) m[i][j] = (i == j ? zz : cd(0)) - ad_[i][j];
    m[i][3] = bd_[i];
  }
  for (int c = 0; c < 3; ++c) {
    int piv = c;
    for (int r = c + 1; r < 3; ++r)
      if (std::abs(m[r][c]) > std::abs(m[piv][c])) piv = r;
    for (int j = 0; j < 4; ++j) std::swap(m[c][j], m[piv][j]);
    for (int r = 0; r < 3; ++r) {
      if (r == c) continue;
      cd k = m[r][c] / m[c][c];
      for (int j = c; j < 4; ++j) m[r][j] -= k * m[c][j];
    }
  }
  return m[2][3] / m[2][2];
}

LoopFigures Linear::figures() const {
  LoopFigures r;
  r.kd_a_per_rad = kd_;
  r.kvco_hz_per_v = kvco_;
  r.kss_a_per_rad = kss_;
  r.tau_s = tau_;
  const double lo = 1e4, hi = 0.45 / tref_;
  r.fc_hz = last_fall([&](double f) { return std::abs(G(f)) - 1.0; }, lo, hi);
  r.pm_deg = 180.0 + std::arg(G(r.fc_hz)) * 180.0 / PI;
  r.bw_hz = last_fall([&](double f) { return std::abs(H(f)) - 1.0 / std::sqrt(2.0); }, lo, hi);
  r.fc_z_hz = last_fall([&](double f) { return std::abs(L(f)) - 1.0; }, lo, hi);
  r.pm_z_deg = 180.0 + std::arg(L(r.fc_z_hz)) * 180.0 / PI;
  r.bw_z_hz = last_fall([&](double f) { return std::abs(Hz(f)) - 1.0 / std::sqrt(2.0); }, lo, hi);
  double pk = 0, pkz = 0;
  for (int i = 0; i <= 2000; ++i) {
    double f = lo * std::pow(hi / lo, i / 2000.0);
    pk = std::max(pk, std::abs(H(f)));
    pkz = std::max(pkz, std::abs(Hz(f)));
  }
  r.peak_db = 20 * std::log10(pk);
  r.peak_z_db = 20 * std::log10(pkz);
  // wrap the margins into (-180, 180]
  auto wrap = [](double d) { while (d > 180) d -= 360; while (d <= -180) d += 360; return d; };
  r.pm_deg = wrap(r.pm_deg);
  r.pm_z_deg = wrap(r.pm_z_deg);
  return r;
}

}  // namespace nossclk
