// Filter: the loop filter node ctl as a two-state linear system, solved exactly under a constant
// current ("A Low Noise Sub-Sampling PLL ...", Section III-B: R in series with C1, C2 in shunt).
//
//   (C2 + Cx) dv/dt  = I - (v - v1)/R - g_h (v - v_h)      v  = ctl (C2 and the other loads Cx)
//   C1        dv1/dt = (v - v1)/R                          v1 = the node between R and C1
//
// g_h = 1/R_hold while the hold switch is closed (it ties ctl to v_h through the divider), else 0.
// With x = (v, v1): x' = A x + b, b = ((I + g_h v_h)/(C2 + Cx), 0). A has two real, distinct
// eigenvalues l1 < l2 <= 0 (an RC network), so with M_i = A - l_i 1 (Sylvester's formula)
//   exp(A t)          = (e^{l1 t} M2 - e^{l2 t} M1) / (l1 - l2)
//   int_0^t exp(A s)  = (p1(t) M2 - p2(t) M1) / (l1 - l2),   p(l, t) = (e^{l t} - 1)/l
//   int_0^t int_0^s.. = (q1(t) M2 - q2(t) M1) / (l1 - l2),   q(l, t) = (p(l, t) - t)/l
// x(t) = exp(A t) x0 + [int exp] b, and the integral of x over [0, t] (for the oscillator's phase)
// is [int exp] x0 + [double int] b. p and q use their series where l t is small (l2 = 0 exactly
// when g_h = 0: the charge then rises linearly, C1 v1 + (C2 + Cx) v = Q0 + I t).
#pragma once

namespace nossclk {

struct FilterState {
  double v = 0, v1 = 0;
};

class Filter {
 public:
  Filter(double r, double c1, double c2_total, double r_hold, double v_hold);
  // The state after dt under constant current i (into ctl), with the hold switch open or closed.
  FilterState step(const FilterState& x0, double i, double dt, bool hold) const;
  // The integral of v over [0, dt] on the same trajectory.
  double integral_v(const FilterState& x0, double i, double dt, bool hold) const;
  // Impedance parameters, for the linear analysis.
  double r() const { return r_; }
  double c1() const { return c1_; }
  double c2() const { return c2_; }

 private:
  struct Eig {
    double a, b, c, d;  // A = [a b; c d]
    double l1, l2;
  };
  Eig eig(bool hold) const;
  double r_, c1_, c2_, gh_, vh_;
  Eig open_, held_;
};

}  // namespace nossclk
