// Loop: the event-driven phase-domain model of the nossclk loop around its logic.
//
// Events ("A Low Noise Sub-Sampling PLL ...", Sections II, III-C and III-D):
//  - reference edge k at t_k = t0 + k Tref + d_k (d_k: an injected phase modulation, seconds).
//    The sampler holds the tank at t_k: with the oscillator's phase ph (cycles; a rising crossing
//    of tp - tn at every integer) the held error is theta = -2 pi ph(t_k) mod 2 pi (positive when
//    the oscillator is late). If ss_en, the pump then gives a pulse of width tau(ptrim) carrying
//    i = kss (sin theta - sin th_z) / cos th_z into ctl, th_z = -ioff/kss the detector's zero
//    (kss: the mean pulse current per radian, measured at that zero; the sine: the sampled tank,
//    Section II-B; Params::pump_current); with the detector's memory m (set_detector_memory)
//    sin(theta) is (1 - m) sin(theta_k) + m sin(theta_(k-1)). The lock comparator decides
//    ss_win: the held difference -a sin(theta - th0) against the comparator's two thresholds
//    (keys lock_window_lo_s, lock_window_hi_s, lock_held_zero_s; Params::outside_lock_window),
//    which reaches its pin DECIDE_S after the edge. clk (fref/4) toggles CLK_DELAY_S after every
//    second reference edge.
//  - divided edges: while div_en is high (after div_start_s) fb_clk toggles each time ph has
//    advanced by 16 cycles (fvco/32).
//  - helper PFD with dead zone (Section III-D): raw flip-flops up_r (set by ref), dn_r (set by
//    fb), both cleared when both are set; up rises when up_r has stayed set for dz_lag and falls
//    when it clears (dn alike with dz_lead); fll_cp then gives +fll_i_up or -fll_i_dn into ctl.
//    fll_en low clears the PFD.
//  - logic clock edges into the logic (Logic), whose outputs set bank, ptrim, ss_en, fll_en,
//    div_en and hold from that instant.
//  - the oscillator's frequency moves by vco_df_div_off_hz (optional key) while div_en is low
//    (the dividers' load on the tank changes with their enable).
// Between events the current into ctl is constant: the filter is solved exactly (filter.h) and
// the oscillator's phase is the integral of f(bank, ctl(t)) from the tune table (Gauss-Legendre,
// 4 points on pieces of at most 0.25 ns, on the exact ctl(t)). ctl is held within 0..vdd (the
// pumps' compliance ends there).
#pragma once
#include <functional>
#include <limits>
#include <vector>

#include "filter.h"
#include "logic.h"
#include "params.h"

namespace nossclk {

struct Controls {
  int bank = 8, ptrim = 8;
  bool ss_en = false, fll_en = false, div_en = false, hold = true;
};

struct RefSample {
  long k;        // reference edge index
  double t;      // sampling instant (s)
  double err_s;  // nearest rising tank crossing (the stable slope) minus the instant (s): + = oscillator late
  double theta;  // held phase error (rad, wrapped to -pi..pi, about the rising crossing)
  double ctl;    // ctl at the instant (V)
  bool ss_en;
  double ph;     // the oscillator's phase at the instant (cycles)
};

struct Transition {  // a change of a logic output, for the bench's checks
  double t;
  long clk_cycle;  // count of clk rising edges so far
  Controls before, after;
  bool lock, lol;
};

class Loop {
 public:
  static constexpr double DECIDE_S = 1.1e-9;    // lock comparator decision after the hold edge (circuits/lockcmp.spice)
  static constexpr double CLK_DELAY_S = 0.1e-9;  // fref/4 divider's edge after the reference edge

  explicit Loop(const Params& p);

  // --- set-up ---
  void set_logic(Logic* logic) { logic_ = logic; }
  void set_controls(const Controls& c);  // direct drive (tests, step mode); with a logic, its outputs rule
  void set_state(double ctl, double v1, double ph) { x_ = {ctl, v1}; ph_ = ph; }
  void set_ref_origin(double t0) { t0_ = t0; }
  void set_ref_modulation(double amp_s, double fm_hz) { mod_amp_ = amp_s; mod_fm_ = fm_hz; }
  void set_reset(bool rst_n);                // the logic's reset pin now
  // a phase jump of the oscillator (cycles) at t
  void set_disturbance(double t, double dph_cycles) { dist_t_ = t; dist_ph_ = dph_cycles; }
  // a frequency offset of the oscillator (Hz) from t_on to t_off (a supply or load kick)
  void set_freq_offset(double t_on, double t_off, double df) { df_on_ = t_on; df_off_ = t_off; df_step_ = df; }
  // where the divider's first rising edge falls after it starts: this many oscillator cycles (0..32)
  void set_divider_origin_offset(double cycles) { div_off_ = cycles; }
  void record(bool on) { record_ = on; }
  // while on, the logic still runs (it reads ss_win and fb_clk, its pins and registers move) but
  // its outputs no longer reach the loop, which keeps the controls it has: the loop's own answer
  // to a disturbance, with the logic's verdict on it (`nossclk_model kick`)
  void hold_controls(bool on) { hold_controls_ = on; }
  // the detector's memory (cycles, 0 by default): the pump's charge at instant k follows
  // (1 - m) sin theta_k + m sin theta_(k-1), the mirrors carrying the held sample of the instant
  // before (circuits/pump.spice: they do not settle inside the pulse); the sweeps of the kss runs
  // give m = (zero sweeping up - zero sweeping down) / (2 x the sweep's step): kss and ioff stay the
  // static ones (a phase standing still). Before the first instant the sample one period earlier
  // is taken at the oscillator's frequency of that instant.
  void set_detector_memory(double m) { det_mem_ = m; }
  // the divider already running (div_en high), its rising edge when ph reaches ph_rise; a ph_rise
  // behind the phase now (by less than 16 cycles) is an edge that already fell: fb_clk high, the
  // helper PFD holding it from then, the next toggle (falling) at ph_rise + 16
  void start_divider_running(double ph_rise);

  // --- register port: writes go out one a clk rising edge; reads are combinational ---
  void write_reg(uint8_t addr, uint8_t data) { writes_.push_back({addr, data}); }
  uint8_t read_reg(uint8_t addr);
  bool writes_pending() const { return !writes_.empty(); }

  // --- run ---
  void run_until(double t_stop);
  // run until pred() is true (checked after every event) or t_stop; true if pred was met
  bool run_while_not(const std::function<bool()>& pred, double t_stop);

  // --- observation ---
  double t() const { return t_; }
  double ctl() const { return x_.v; }
  double v1() const { return x_.v1; }
  double phase() const { return ph_; }
  const Controls& controls() const { return c_; }
  const LogicPins& pins() const { return pins_; }
  const std::vector<RefSample>& samples() const { return samples_; }
  const std::vector<Transition>& transitions() const { return trans_; }
  long clk_cycles() const { return clk_cycles_; }
  long fll_pulses() const { return fll_pulses_; }
  long fb_edges() const { return fb_rises_; }
  bool ss_win() const { return pins_.ss_win; }
  double freq_now() const { return P_.freq(c_.bank, x_.v) + df_ + fdiv_; }
  const Params& params() const { return P_; }
  std::function<void(const Loop&, const Transition&)> on_transition;  // called at each change

  // --- pieces exposed for the tests and the linear analysis ---
  // the analog state after dt under constant current i (hold as given)
  struct Analog {
    FilterState x;
    double ph;
  };
  Analog propagate(const Analog& a, double i, double dt, bool hold, int bank) const;
  const Filter& filter() const { return filt_; }
  double ref_edge(long k) const;

 private:
  enum Ev { REF, PUMP_END, UP_ON, DN_ON, SSWIN, CLK, DIV_VALID, DIST, FOFF_ON, FOFF_OFF, STOP, NONE };
  double current() const;
  void on_ref();
  void on_fb_toggle();
  void fb_rise_to_pfd(double dn_at);
  void on_clk();
  void eval_logic();
  void apply(const Controls& n);
  void pfd_clear();
  double clamp_ctl(double v) const;

  const Params& P_;
  Filter filt_;
  Logic* logic_ = nullptr;
  LogicPins pins_;
  Controls c_;
  double t_ = 0;
  FilterState x_;
  double ph_ = 0;
  double t0_ = 0, mod_amp_ = 0, mod_fm_ = 0;
  long k_ = 0;  // next reference edge
  // pump
  bool pump_on_ = false;
  double pump_i_ = 0, pump_end_ = inf();
  // pfd
  bool upr_ = false, dnr_ = false, up_ = false, dn_ = false;
  double up_at_ = inf(), dn_at_ = inf();
  long fll_pulses_ = 0;
  // divider: 0 off, 1 starting, 2 running
  int div_state_ = 0;
  double div_valid_at_ = inf(), div_ph0_ = 0, div_off_ = 16;
  long div_n_ = 0;
  long fb_rises_ = 0;
  // lock comparator
  bool sswin_next_ = false;
  double sswin_at_ = inf();
  // logic clock
  double clk_at_ = inf();
  long clk_cycles_ = 0;
  struct W {
    uint8_t a, d;
  };
  std::vector<W> writes_;
  // disturbance
  double dist_t_ = inf(), dist_ph_ = 0;
  double df_ = 0, df_on_ = inf(), df_off_ = inf(), df_step_ = 0;
  double fdiv_ = 0;  // vco_df_div_off while div_en is low
  bool record_ = false;
  bool hold_controls_ = false;
  double det_mem_ = 0, s_prev_ = 0;  // the detector's memory (cycles) and the previous instant's sin theta
  bool have_prev_ = false;
  std::vector<RefSample> samples_;
  std::vector<Transition> trans_;
  static double inf() { return std::numeric_limits<double>::infinity(); }
};

}  // namespace nossclk
