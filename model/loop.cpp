// Loop: the event-driven loop model (see loop.h for the events and their equations).
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace nossclk {

namespace {
constexpr double PI = 3.14159265358979323846;
constexpr double PIECE_S = 0.25e-9;  // longest piece of the phase integral
// Gauss-Legendre, 4 points on [0, 1]
constexpr double GL_X[4] = {0.0694318442029737, 0.3300094782075719, 0.6699905217924281, 0.9305681557970263};
constexpr double GL_W[4] = {0.1739274225687269, 0.3260725774312731, 0.3260725774312731, 0.1739274225687269};
}  // namespace

Loop::Loop(const Params& p)
    : P_(p), filt_(p.lpf_r, p.lpf_c1, p.lpf_c2 + p.ctl_extra, p.hold_r(), p.hold_v), fdiv_(p.vco_df_div_off) {}

double Loop::clamp_ctl(double v) const { return std::clamp(v, 0.0, P_.vdd); }

double Loop::ref_edge(long k) const {
  double tn = static_cast<double>(k) * P_.tref();
  return t0_ + tn + (mod_amp_ != 0 ? mod_amp_ * std::sin(2 * PI * mod_fm_ * tn) : 0.0);
}

Loop::Analog Loop::propagate(const Analog& a, double i, double dt, bool hold, int bank) const {
  Analog b;
  b.x = filt_.step(a.x, i, dt, hold);
  int n = std::max(1, static_cast<int>(std::ceil(dt / PIECE_S)));
  double h = dt / n, acc = 0;
  FilterState s = a.x;
  for (int j = 0; j < n; ++j) {
    double part = 0;
    for (int q = 0; q < 4; ++q) {
      double v = filt_.step(s, i, GL_X[q] * h, hold).v;
      part += GL_W[q] * (P_.freq(bank, clamp_ctl(v)) + df_ + fdiv_);
    }
    acc += part * h;
    s = filt_.step(s, i, h, hold);
  }
  b.ph = a.ph + acc;
  b.x.v = clamp_ctl(b.x.v);
  b.x.v1 = clamp_ctl(b.x.v1);
  return b;
}

double Loop::current() const {
  double i = P_.ctl_leak;
  if (pump_on_) i += pump_i_;
  if (up_) i += P_.fll_i_up;
  if (dn_) i -= P_.fll_i_dn;
  return i;
}

void Loop::set_controls(const Controls& c) { apply(c); }

void Loop::start_divider_running(double ph_rise) {
  if (!c_.div_en) {
    Controls n = c_;
    n.div_en = true;
    apply(n);
  }
  div_state_ = 2;
  div_valid_at_ = inf();
  div_ph0_ = ph_rise - 16.0;
  div_n_ = 0;
  pins_.fb_clk = false;
  if (ph_rise < ph_) {
    // the rising edge already fell (the oscillator early: its crossing came before now): fb_clk
    // is high, its next toggle (falling) at ph_rise + 16, and the helper PFD holds the edge
    // (dn_r set, its dead-zone time counted from the edge), as it would had the run begun before it
    if (ph_ - ph_rise >= 16.0) throw std::logic_error("start_divider_running: the rising edge lies 16 cycles or more behind the phase");
    div_n_ = 1;
    pins_.fb_clk = true;
    fb_rise_to_pfd(t_ - (ph_ - ph_rise) / freq_now() + P_.dz_lead);
    eval_logic();
  }
}

void Loop::set_reset(bool rst_n) {
  pins_.rst_n = rst_n;
  eval_logic();
}

uint8_t Loop::read_reg(uint8_t addr) {
  pins_.reg_addr = addr;
  eval_logic();
  return pins_.reg_rdata;
}

void Loop::eval_logic() {
  if (!logic_) return;
  bool lock0 = pins_.lock, lol0 = pins_.lol;
  logic_->eval(pins_);
  Controls n;
  n.bank = pins_.bank;
  n.ptrim = pins_.ptrim;
  n.ss_en = pins_.ss_en;
  n.fll_en = pins_.fll_en;
  n.div_en = pins_.div_en;
  n.hold = pins_.hold;
  bool flags = lock0 != pins_.lock || lol0 != pins_.lol;
  if (!hold_controls_) apply(n);
  if (flags && (trans_.empty() || trans_.back().t != t_ || trans_.back().lock != pins_.lock ||
                trans_.back().lol != pins_.lol)) {
    Transition tr{t_, clk_cycles_, c_, c_, pins_.lock, pins_.lol};
    trans_.push_back(tr);
    if (on_transition) on_transition(*this, tr);
  }
}

void Loop::pfd_clear() {
  upr_ = dnr_ = up_ = dn_ = false;
  up_at_ = dn_at_ = inf();
}

void Loop::apply(const Controls& n) {
  Controls o = c_;
  bool changed = o.bank != n.bank || o.ptrim != n.ptrim || o.ss_en != n.ss_en || o.fll_en != n.fll_en ||
                 o.div_en != n.div_en || o.hold != n.hold;
  if (!changed) return;
  c_ = n;
  if (o.div_en != n.div_en) {
    fdiv_ = n.div_en ? 0.0 : P_.vco_df_div_off;
    if (n.div_en) {
      div_state_ = 1;
      div_valid_at_ = t_ + P_.div_start_s;
    } else {
      div_state_ = 0;
      div_valid_at_ = inf();
      pins_.fb_clk = false;  // the divider stops low
    }
  }
  if (o.fll_en && !n.fll_en) pfd_clear();
  if (o.ss_en && !n.ss_en) pump_on_ = false;
  Transition tr{t_, clk_cycles_, o, n, pins_.lock, pins_.lol};
  trans_.push_back(tr);
  if (on_transition) on_transition(*this, tr);
}

void Loop::on_ref() {
  const double f = P_.freq(c_.bank, x_.v) + df_ + fdiv_;
  const double s = std::sin(2 * PI * ph_);
  const double err = -(ph_ - std::round(ph_)) / f;  // against the nearest rising (stable) crossing
  const double theta = -2 * PI * (ph_ - std::round(ph_));
  if (record_) samples_.push_back({k_, t_, err, theta, x_.v, c_.ss_en, ph_});
  // the previous instant's sample: before the first one, that of one period earlier at this frequency
  if (!have_prev_) s_prev_ = std::sin(2 * PI * (ph_ - f * P_.tref()));
  const double s_det = (1 - det_mem_) * s + det_mem_ * s_prev_;
  s_prev_ = s;
  have_prev_ = true;
  if (c_.ss_en) {
    pump_on_ = true;
    // kss (sin theta - sin th_z) / cos th_z, sin theta taken with the detector's memory:
    // (1 - m) sin theta_k + m sin theta_(k-1) = -s_det (sin theta = -s at each instant)
    // (the table of the pulser's code now: Params::kss_table_code)
    const double z = P_.det_zero(x_.v, c_.ptrim);
    pump_i_ = P_.kss_at(x_.v, c_.ptrim) * (-s_det - std::sin(z)) / std::cos(z);
    pump_end_ = t_ + P_.tau[static_cast<size_t>(c_.ptrim)];
  }
  // the lock comparator: the held difference after the pulse against its two thresholds
  // (Params::outside_lock_window)
  sswin_next_ = P_.outside_lock_window(theta);
  sswin_at_ = t_ + DECIDE_S;
  if (c_.fll_en) {
    if (dnr_) {  // both set: the PFD resets
      dnr_ = dn_ = false;
      dn_at_ = inf();
    } else if (!upr_) {
      upr_ = true;
      up_at_ = t_ + P_.dz_lag;
    }
  }
  if (k_ % 2 == 0) clk_at_ = t_ + CLK_DELAY_S;
  ++k_;
}

// a rising edge of fb_clk at the helper PFD: it clears a pending up, or sets dn, whose pulse
// starts at dn_at (the edge's time plus the dead zone's lead)
void Loop::fb_rise_to_pfd(double dn_at) {
  ++fb_rises_;
  if (!c_.fll_en) return;
  if (upr_) {
    upr_ = up_ = false;
    up_at_ = inf();
  } else if (!dnr_) {
    dnr_ = true;
    dn_at_ = dn_at;
  }
}

void Loop::on_fb_toggle() {
  ++div_n_;
  bool rising = (div_n_ % 2) == 1;
  if (rising) fb_rise_to_pfd(t_ + P_.dz_lead);
  pins_.fb_clk = rising;
  eval_logic();
}

void Loop::on_clk() {
  clk_at_ = inf();
  bool rising = !pins_.clk;
  if (rising) {
    ++clk_cycles_;
    bool wrote = false;
    if (!writes_.empty()) {
      pins_.reg_addr = writes_.front().a;
      pins_.reg_wdata = writes_.front().d;
      pins_.reg_we = true;
      writes_.erase(writes_.begin());
      wrote = true;
    }
    pins_.clk = true;
    eval_logic();
    if (wrote) {
      pins_.reg_we = false;
      eval_logic();
    }
  } else {
    pins_.clk = false;
    eval_logic();
  }
}

void Loop::run_until(double t_stop) { run_while_not(nullptr, t_stop); }

bool Loop::run_while_not(const std::function<bool()>& pred, double t_stop) {
  for (;;) {
    Ev ev = NONE;
    double tn = inf();
    auto cand = [&](double t, Ev e) {
      if (t < tn) {
        tn = t;
        ev = e;
      }
    };
    cand(ref_edge(k_), REF);
    if (pump_on_) cand(pump_end_, PUMP_END);
    cand(up_at_, UP_ON);
    cand(dn_at_, DN_ON);
    cand(sswin_at_, SSWIN);
    cand(clk_at_, CLK);
    if (div_state_ == 1) cand(div_valid_at_, DIV_VALID);
    cand(dist_t_, DIST);
    if (df_on_ < inf()) cand(df_on_, FOFF_ON);
    if (df_off_ < inf()) cand(df_off_, FOFF_OFF);
    if (tn > t_stop) {
      tn = t_stop;
      ev = STOP;
    }
    const double i = current();
    const Analog a{x_, ph_};
    double dt = std::max(0.0, tn - t_);
    Analog b = propagate(a, i, dt, c_.hold, c_.bank);
    if (div_state_ == 2) {
      const double target = div_ph0_ + 16.0 * static_cast<double>(div_n_ + 1);
      if (a.ph >= target) {
        // the phase already stands at or past the edge (a jump of the phase): the divider toggles
        // now, and the phase is kept as it is (never set back to the edge)
        on_fb_toggle();
        if (pred && pred()) return true;
        continue;
      }
      if (b.ph >= target) {
        // the divided edge falls inside this piece: Newton on the phase, which rises monotonically
        double tau = std::clamp((target - a.ph) / (P_.freq(c_.bank, a.x.v) + df_ + fdiv_), 0.0, dt);
        Analog c = a;
        for (int it = 0; it < 60; ++it) {
          c = propagate(a, i, tau, c_.hold, c_.bank);
          double e = target - c.ph;
          if (std::fabs(e) < 1e-12) break;
          tau = std::clamp(tau + e / (P_.freq(c_.bank, c.x.v) + df_ + fdiv_), 0.0, dt);
        }
        t_ += tau;
        x_ = c.x;
        ph_ = target;
        on_fb_toggle();
        if (pred && pred()) return true;
        continue;
      }
    }
    t_ = tn;
    x_ = b.x;
    ph_ = b.ph;
    switch (ev) {
      case REF: on_ref(); break;
      case PUMP_END: pump_on_ = false; pump_end_ = inf(); break;
      case UP_ON:
        up_at_ = inf();
        if (upr_) { up_ = true; ++fll_pulses_; }
        break;
      case DN_ON:
        dn_at_ = inf();
        if (dnr_) { dn_ = true; ++fll_pulses_; }
        break;
      case SSWIN:
        sswin_at_ = inf();
        pins_.ss_win = sswin_next_;
        eval_logic();
        break;
      case CLK: on_clk(); break;
      case DIV_VALID:
        div_valid_at_ = inf();
        div_state_ = 2;
        div_ph0_ = ph_ + div_off_ - 16.0;  // first toggle (rising) div_off_ cycles from now
        div_n_ = 0;
        break;
      case DIST: ph_ += dist_ph_; dist_t_ = inf(); break;
      case FOFF_ON: df_ = df_step_; df_on_ = inf(); break;
      case FOFF_OFF: df_ = 0; df_off_ = inf(); break;
      case STOP: return false;
      case NONE: return false;
    }
    if (pred && pred()) return true;
  }
}

}  // namespace nossclk
