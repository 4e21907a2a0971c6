// Params: the block figures of one corner, read from the params file that benches/blockruns.sh
// writes (format and keys: model/PARAMS.md). Lines are `key value [value ...]` in SI units,
// `#` starts a comment. An unknown key, a missing required key, a repeated single key, a value
// that is not a finite number (nan, inf, garbled) or a wrong value count is an error (ParamsError).
// Two uses: ParamsUse::all (every command but step: every band, every trim code, div_start_s) and
// ParamsUse::step (nossclk_model step, which also takes the loop set's params_step.txt: the bands
// and trim codes given, no div_start_s; the step then checks its own band and code, check_step).
#pragma once
#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace nossclk {

struct ParamsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct TunePoint {
  double ctl_v, f_hz;
};

struct KssPoint {
  double ctl_v, a_per_rad, ioff_a;
};

struct PnPoint {
  double offset_hz, dbc_hz;
};

enum class ParamsUse { all, step };

struct Params {
  std::string source;  // file name, for messages
  std::string corner;
  double fref_hz = 0, vdd = 0, vcc = 0, temp_c = 0;
  std::map<int, std::vector<TunePoint>> tune;  // band -> points sorted by ctl
  double hold_v = 0;
  double hold_r_ohm = 0;        // optional key; 0 = not given (see hold_r())
  std::vector<KssPoint> kss;    // sorted by ctl
  // the pulser's code the kss runs measured at (key kss_code, required): the charge per cycle
  // (kss theta + ioff) tau(code) is the measured one at that code and scaled by the pulse width at
  // the others (part of the pump's charge does not scale with it; model/PARAMS.md, kss)
  int kss_code = -1;
  // the acquisition's table (keys kss_acq_code and kss_acq, required by every command but step):
  // kss and ioff measured at the acquisition code (PTRIM_ACQ of the logic), at which the bank
  // search, the helper loop and the capture run until the trim (lock_us)
  std::vector<KssPoint> kss_acq;  // sorted by ctl
  int kss_acq_code = -1;          // -1: not given (ParamsUse::step only)
  std::array<double, 16> tau{}; // pulse width per trim code
  std::array<bool, 16> tau_given{};  // which codes the file gave (all 16 for ParamsUse::all)
  double lpf_r = 0, lpf_c1 = 0, lpf_c2 = 0, ctl_extra = 0, ctl_leak = 0;
  double fll_i_up = 0, fll_i_dn = 0;
  double dz_lead = 0, dz_lag = 0;
  // the lock comparator's window as the block runs' lock-window deck measures it (s of phase
  // error; + = the oscillator late): its two edges, each threshold of the held difference after
  // the pulse (volts) through the held line of the kss runs (slope and value at zero phase error),
  // lo < hi, and that line's own zero (where the held difference is zero, the window's centre).
  // Keys lock_window_lo_s, lock_window_hi_s, lock_held_zero_s, all required. See
  // outside_lock_window.
  double lock_window_lo_s = 0, lock_window_hi_s = 0, lock_held_zero_s = 0;
  double div_start_s = 0;
  double vco_df_div_off = 0;  // optional: the oscillator's frequency change while div_en is low (Hz)
  // noise keys (optional when parsing; the jitter estimate fails without them)
  std::vector<PnPoint> pn_vco;
  bool has_pump = false, has_sampler = false, has_ref = false, has_bias = false;
  double pump_a2_hz = 0, pump_fc_hz = 0;
  double sampler_v2 = 0, sampler_v_per_rad = 0;
  // the reference buffer: noise_ref_s2, the variance of each reference edge's time from the
  // buffer's own noise over its whole band (s2; the jitter folds it into 0 .. fref/2, see
  // ref_s2_hz()), and noise_ref_supply_s2_hz, its delay's supply sensitivity times the supply
  // noise that benches/blockruns.sh assumes (30 nV/rtHz, typed in, not measured), squared: a white
  // density (s2/Hz). The comment line blockruns.sh writes above them ("# reference buffer: n1
  // noise ... of supply ...") is checked against both where a file has it.
  double ref_t2_s2 = 0, ref_supply_s2_hz = 0;
  // noise_ref_s2_hz: the buffer's density at 1 MHz, not folded, which block runs wrote before
  // noise_ref_s2; read so that the other commands still take such a file, never used: the
  // jitter estimate refuses it (has_noise)
  bool ref_density_1mhz_only = false;
  double bias_a2_hz = 0, sens_vco_ib = 0;

  // The frequency of band b at ctl (linear interpolation between the table's points, linear
  // extrapolation from the two end points outside it).
  double freq(int band, double ctl) const;
  // df/dctl of band b at ctl (the slope of the segment that holds ctl), Hz/V.
  double kvco(int band, double ctl) const;
  // The code whose table the pulser's code takes: kss_code or kss_acq_code where code is one of
  // them, else the nearer of the two (by code; midway, kss_code's); kss_code alone where the file
  // has no acquisition table. The table's current is the measured one at its code; at any other
  // code the same current flows for tau(code), so the charge is scaled by the pulse width
  // (model/PARAMS.md, kss).
  int kss_table_code(int code) const;
  const std::vector<KssPoint>& kss_table(int code) const;
  // kss and ioff at ctl from the table of the pulser's code (kss_table_code), interpolated
  // linearly (held at the end values outside the table).
  double kss_at(double ctl, int code) const;
  double ioff_at(double ctl, int code) const;
  // The detector's zero at ctl (rad): where the measured charge line (kss theta + ioff) tau crosses
  // zero, -ioff/kss. kss is measured there (model/PARAMS.md, kss): it is the detector's slope in
  // lock, with no cos factor on top.
  double det_zero(double ctl, int code) const { return -ioff_at(ctl, code) / kss_at(ctl, code); }
  // The pump's current during its pulse at the held error theta (rad) at the pulser's code: the
  // sampled tank's sine through the detector's zero with the measured slope kss there,
  // kss (sin theta - sin th_z) / cos th_z (th_z = det_zero). The one bound on th_z is the reader's:
  // |th_z| < DET_ZERO_MAX on every kss and kss_acq line, and interpolation keeps it there.
  double pump_current(double ctl, double theta, int code) const;
  // pi/2: the form's own limit (no sine through a zero at or beyond a quarter period has the
  // positive slope kss there); the recorded zeros lie within 0.6 rad, the hand-made estimates'
  // (params_est_*, from an older typ run) reach 0.84 rad, so a line at pi/2 or beyond is refused
  // as a failed or garbled sweep
  static constexpr double DET_ZERO_MAX = 1.5707963267948966;
  // the control voltage of band b where freq = f (bisection over the monotonic table), or nan
  // when the band does not reach f within [lo, hi].
  double ctl_for(int band, double f, double lo = 0.0, double hi = -1.0) const;
  // source resistance of the hold switch and divider (key hold_r_ohm; if absent, the design value
  // of circuits/lpf.spice: two 39 kohm rppd in parallel plus the 1 kohm gate, 20.5 kohm).
  double hold_r() const { return hold_r_ohm > 0 ? hold_r_ohm : 20.5e3; }
  // The reference edge's timing density (s2/Hz, one-sided, 0 .. fref/2): the edge is sampled once
  // a period, so its variance folds into a white sequence at fref, 2 ref_t2_s2 / fref (as the
  // sampler's held noise), plus the supply's density as it is.
  double ref_s2_hz() const { return 2 * ref_t2_s2 / fref_hz + ref_supply_s2_hz; }
  // The lock comparator's decision (ss_win high) at the held error theta (rad). The comparator
  // compares the held difference v = -a sin(theta - th0) (the sampled tank's sine times the held
  // peak a, shifted to the held zero th0) with two fixed thresholds. The deck gives the held line
  // at zero error (value v0, slope s per rad) and the thresholds through it (edge = (v_thr - v0) /
  // s over 2 pi f0, f0 = 32 fref, the deck's frequency): matching v and its slope at zero error,
  // tan th0 = 2 pi f0 zero and a = -s / cos th0, so v leaves the thresholds where
  // sin(theta - th0) leaves [2 pi f0 (lo - zero) cos th0, 2 pi f0 (hi - zero) cos th0]: the phase
  // error outside [lo, hi] near lock, and in a loss the held sine against the fixed thresholds
  // (a threshold beyond the held peak never trips).
  bool outside_lock_window(double theta) const;
  double tref() const { return 1.0 / fref_hz; }
  double ftarget() const { return 32.0 * fref_hz; }
  bool has_noise(std::string* missing = nullptr) const;
};

// Parse a params file; throws ParamsError with file:line on any fault.
Params read_params(const std::string& path, ParamsUse use = ParamsUse::all);
Params parse_params(const std::string& text, const std::string& name, ParamsUse use = ParamsUse::all);
// What the phase step needs beyond ParamsUse::step: band's tune points and code's tau (ParamsError).
void check_step(const Params& p, int band, int ptrim);

// Linear interpolation in a table of (x, y) sorted by x; extrapolates linearly from the end
// segments. Exposed for the tests.
double interp(const std::vector<std::pair<double, double>>& xy, double x);

}  // namespace nossclk
