// Filter: exact solution of the loop filter under a constant current (see filter.h).
#include "filter.h"

#include <cmath>

namespace nossclk {

namespace {
// p(l, t) = (e^{l t} - 1)/l and q(l, t) = (p - t)/l, with their series for small l t.
double pfun(double l, double t) {
  double x = l * t;
  if (std::fabs(x) < 1e-6) return t * (1 + x / 2 + x * x / 6);
  return std::expm1(x) / l;
}
double qfun(double l, double t) {
  double x = l * t;
  if (std::fabs(x) < 1e-4) return t * t * (0.5 + x / 6 + x * x / 24 + x * x * x / 120);
  return (pfun(l, t) - t) / l;
}
}  // namespace

Filter::Filter(double r, double c1, double c2_total, double r_hold, double v_hold)
    : r_(r), c1_(c1), c2_(c2_total), gh_(r_hold > 0 ? 1.0 / r_hold : 0.0), vh_(v_hold) {
  open_ = eig(false);
  held_ = eig(true);
}

Filter::Eig Filter::eig(bool hold) const {
  Eig e;
  double g = hold ? gh_ : 0.0;
  e.a = -(1.0 / r_ + g) / c2_;
  e.b = 1.0 / (r_ * c2_);
  e.c = 1.0 / (r_ * c1_);
  e.d = -1.0 / (r_ * c1_);
  double tr = e.a + e.d;
  double det = (g / c2_) * (1.0 / (r_ * c1_));  // = a d - b c, written without cancellation
  double disc = std::sqrt(tr * tr / 4 - det);
  e.l1 = tr / 2 - disc;   // the fast (most negative) eigenvalue
  e.l2 = det / e.l1;      // the slow one, exactly 0 when the hold switch is open
  return e;
}

FilterState Filter::step(const FilterState& x0, double i, double dt, bool hold) const {
  const Eig& e = hold ? held_ : open_;
  double g = hold ? gh_ : 0.0;
  double bu = (i + g * vh_) / c2_;  // b = (bu, 0)
  double e1 = std::exp(e.l1 * dt), e2 = std::exp(e.l2 * dt);
  double p1 = pfun(e.l1, dt), p2 = pfun(e.l2, dt);
  double k = 1.0 / (e.l1 - e.l2);
  // M1 = A - l1, M2 = A - l2
  auto apply = [&](double w1, double w2, double x, double y, double& ox, double& oy) {
    // (w1 M2 - w2 M1) (x, y)
    double m2x = (e.a - e.l2) * x + e.b * y, m2y = e.c * x + (e.d - e.l2) * y;
    double m1x = (e.a - e.l1) * x + e.b * y, m1y = e.c * x + (e.d - e.l1) * y;
    ox = k * (w1 * m2x - w2 * m1x);
    oy = k * (w1 * m2y - w2 * m1y);
  };
  double hx, hy, fx, fy;
  apply(e1, e2, x0.v, x0.v1, hx, hy);
  apply(p1, p2, bu, 0.0, fx, fy);
  return {hx + fx, hy + fy};
}

double Filter::integral_v(const FilterState& x0, double i, double dt, bool hold) const {
  const Eig& e = hold ? held_ : open_;
  double g = hold ? gh_ : 0.0;
  double bu = (i + g * vh_) / c2_;
  double p1 = pfun(e.l1, dt), p2 = pfun(e.l2, dt);
  double q1 = qfun(e.l1, dt), q2 = qfun(e.l2, dt);
  double k = 1.0 / (e.l1 - e.l2);
  auto first = [&](double w1, double w2, double x, double y) {
    double m2x = (e.a - e.l2) * x + e.b * y;
    double m1x = (e.a - e.l1) * x + e.b * y;
    return k * (w1 * m2x - w2 * m1x);
  };
  return first(p1, p2, x0.v, x0.v1) + first(q1, q2, bu, 0.0);
}

}  // namespace nossclk
