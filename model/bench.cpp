// Bench: the cold start and the logic's self-checking bench (see bench.h).
#include "bench.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>

#include "analysis.h"

namespace nossclk {

namespace {
std::string fmt(const char* f, double a = 0, double b = 0, double c = 0) {
  char buf[256];
  std::snprintf(buf, sizeof buf, f, a, b, c);
  return buf;
}
}  // namespace

void OrderCheck::see(const Transition& tr) {
  const Controls &o = tr.before, &n = tr.after;
  if (o.fll_en == n.fll_en && o.div_en == n.div_en) return;
  ++checked;
  long c = tr.clk_cycle;
  // a change of both on one edge counts as 0 cycles apart
  if (!o.div_en && n.div_en) div_rise = c;
  if (o.fll_en && !n.fll_en) fll_fall = c;
  if (n.fll_en && !n.div_en) {
    ++violations;
    notes.push_back(fmt("t = %.3f us: fll_en high with div_en low", tr.t * 1e6));
  }
  if (!o.fll_en && n.fll_en && c - div_rise < 2) {
    ++violations;
    notes.push_back(fmt("t = %.3f us: fll_en rose %.0f clk cycles after div_en", tr.t * 1e6, double(c - div_rise)));
  }
  if (o.div_en && !n.div_en && (n.fll_en || c - fll_fall < 2)) {
    ++violations;
    notes.push_back(fmt("t = %.3f us: div_en fell %.0f clk cycles after fll_en", tr.t * 1e6, double(c - fll_fall)));
  }
}

Harness::Harness(const Params& p) : p_(p), loop_(p) {
  loop_.set_logic(&logic_);
  loop_.on_transition = [this](const Loop& l, const Transition& tr) {
    order_.see(tr);
    if (tr.lock && !lock_prev_) {
      ++lock_rises_;
      t_lock_rise_ = l.t();
    }
    if (tr.lol && !lol_prev_) t_lol_rise_ = l.t();
    lock_prev_ = tr.lock;
    lol_prev_ = tr.lol;
  };
}

void Harness::power_on(double ctl0, double reset_s) {
  loop_.set_state(ctl0, ctl0, 0.0);
  loop_.set_reset(false);
  loop_.run_until(loop_.t() + reset_s);
  loop_.set_reset(true);
  t_rel_ = loop_.t();
  // the reset's release reaches the logic through two flops of clk: register writes in the first
  // clk cycles after it are not taken, so the bench's writes start 6 clk cycles later
  loop_.run_until(t_rel_ + 6 * 4 * p_.tref());
}

void Harness::flush_writes(double t_max) {
  loop_.run_while_not([&] { return !loop_.writes_pending(); }, t_max);
}

bool Harness::run_until_lock(double t_max) {
  return loop_.run_while_not([&] { return loop_.pins().lock; }, t_max);
}

bool Harness::run_until_status(uint8_t mask, double t_max) {
  // STATUS is read through the register port: poll it once a reference cycle
  double next = loop_.t();
  return loop_.run_while_not(
      [&] {
        if (loop_.t() < next) return false;
        next = loop_.t() + p_.tref();
        return (loop_.read_reg(R_STATUS) & mask) == mask;
      },
      t_max);
}

bool Harness::run_until_state(uint8_t st, double t_max) {
  double next = loop_.t();
  return loop_.run_while_not(
      [&] {
        if (loop_.t() < next) return false;
        next = loop_.t() + p_.tref();
        return (loop_.read_reg(R_STATE) & 0x0F) == st;
      },
      t_max);
}

static double tail_err_ps(const Loop& l, int n) {
  const auto& s = l.samples();
  std::vector<double> e;
  for (size_t i = s.size() > static_cast<size_t>(n) ? s.size() - n : 0; i < s.size(); ++i) e.push_back(s[i].err_s * 1e12);
  return worst_abs(e);
}

// each of the last n samples inside the lock comparator's window (Params::outside_lock_window)
static bool tail_in_window(const Loop& l, const Params& p, int n) {
  const auto& s = l.samples();
  for (size_t i = s.size() > static_cast<size_t>(n) ? s.size() - n : 0; i < s.size(); ++i)
    if (p.outside_lock_window(s[i].theta)) return false;
  return true;
}

ColdStart cold_start(const Params& p, double t_max, double div_offset) {
  ColdStart r;
  Harness h(p);
  h.loop().set_divider_origin_offset(div_offset);
  h.loop().record(true);
  h.power_on();
  r.locked = h.run_until_lock(t_max);
  if (r.locked) r.lock_us = (h.t_lock_rise() - h.t_release()) * 1e6;
  r.ptrim_lock = h.loop().controls().ptrim;
  if (r.locked) r.trimmed = h.run_until_status(S_TRIM_DONE, h.loop().t() + 20e-6);
  // let the loop settle on the trimmed code: 5 us
  h.loop().run_until(h.loop().t() + 5e-6);
  r.status = h.reg(R_STATUS);
  r.step = h.reg(R_STEP);
  r.bank = h.loop().controls().bank;
  r.ptrim = h.loop().controls().ptrim;
  // mean ctl over the last 200 reference cycles
  const auto& s = h.loop().samples();
  double acc = 0;
  int n = 0;
  for (size_t i = s.size() > 200 ? s.size() - 200 : 0; i < s.size(); ++i, ++n) acc += s[i].ctl;
  r.ctl = n ? acc / n : h.loop().ctl();
  r.tail_err_ps = tail_err_ps(h.loop(), 10);
  r.fvco = h.loop().freq_now();
  return r;
}

KickResponse kick_response(const Params& p, double df, double dur, int lol_cnt, bool answer, const std::string& trace) {
  KickResponse r;
  std::unique_ptr<FILE, int (*)(FILE*)> tfile(nullptr, std::fclose);
  if (!trace.empty()) {
    tfile.reset(std::fopen(trace.c_str(), "w"));
    if (!tfile) throw std::runtime_error("cannot write " + trace);
  }
  FILE* tf = tfile.get();
  Harness h(p);
  h.loop().record(true);
  h.power_on();
  if (lol_cnt >= 0) h.write(R_LOL_CNT, static_cast<uint8_t>(lol_cnt));
  if (!h.run_until_lock(h.t_release() + 60e-6)) return r;
  if (!h.run_until_status(S_TRIM_DONE, h.loop().t() + 20e-6)) return r;
  r.locked = true;
  h.loop().run_until(std::max(h.loop().t() + 2e-6, h.t_lock_rise() + 15e-6));
  // the crossing held before the kick: ph - 32 k at the last sampling instant
  auto held = [&] {
    const RefSample& s = h.loop().samples().back();
    return std::lround(s.ph - 32.0 * static_cast<double>(s.k));
  };
  long n0 = held();
  const size_t i0 = h.loop().samples().size();
  double tk = h.loop().t();
  h.loop().set_freq_offset(tk, tk + dur, df);
  if (!answer) h.loop().hold_controls(true);
  long rises = h.lock_rises();
  bool dropped = false;
  long cyc = h.loop().clk_cycles();
  int run = 0, score = 0;
  long n_end = 0;
  bool end_seen = false;
  h.loop().run_while_not(
      [&] {
        if (!h.loop().pins().lock) dropped = true;
        if (h.loop().pins().lol && r.t_lol < 0) r.t_lol = h.loop().t() - tk;
        if (h.loop().clk_cycles() == cyc) return false;
        cyc = h.loop().clk_cycles();
        // the value at this rising edge (the synchroniser's first flop takes it)
        if (h.loop().pins().ss_win) {
          ++r.out_reads;
          r.longest_run = std::max(r.longest_run, ++run);
          score += 2;
        } else {
          run = 0;
          score = std::max(0, score - 1);
        }
        r.peak_score = std::max(r.peak_score, score);
        // cycle slips: the crossing held against the one before the kick, during the offset and
        // after its end (against the one held at the end)
        long n = held() - n0;
        double t = h.loop().t() - tk;
        if (t < dur) {
          r.slips_in = n;
          if (n != 0 && r.t_slip_in < 0) r.t_slip_in = t;
        } else {
          if (!end_seen) { n_end = n; end_seen = true; }
          if (n != n_end && r.t_slip_after < 0) r.t_slip_after = t;
        }
        if (tf)
          std::fprintf(tf, "%.4f %d %.2f %.4f %d %d %ld\n", t * 1e6, h.loop().pins().ss_win ? 1 : 0,
                       h.loop().samples().back().err_s * 1e12, h.loop().ctl(), score, h.loop().pins().lol ? 1 : 0, n);
        return false;
      },
      tk + dur + 3e-6);
  const auto& s = h.loop().samples();
  for (size_t i = i0; i < s.size(); ++i) r.peak_err_ps = std::max(r.peak_err_ps, std::fabs(s[i].err_s) * 1e12);
  r.slips = held() - n0;
  r.lock_held = !dropped && h.lock_rises() == rises;
  return r;
}

// ---------------------------------------------------------------------------------------------
// The cases. Each returns its failures (an empty list passes); a case that throws counts as
// failed. Times are limits by simulated time (counts of reference cycles), never wall-clock.
namespace {

using Fails = std::vector<std::string>;

// the band the search should pick: the one whose count at hold_v is nearest 32 fref
int expected_band(const Params& p) {
  int best = -1;
  double bd = 1e99;
  for (int b = 0; b < 16; ++b) {
    double d = std::fabs(p.freq(b, p.hold_v) - p.ftarget());
    if (d < bd) { bd = d; best = b; }
  }
  return best;
}

// checks common to a good lock: right N, ctl in range, helpers off, order kept
void check_locked(Harness& h, const Params& p, Fails& f, const std::string& tag) {
  Loop& l = h.loop();
  double fv = l.freq_now();
  if (std::fabs(fv / p.ftarget() - 1) > 1e-3)
    f.push_back(tag + fmt(": locked at %.4f GHz, not 32 fref = %.4f GHz", fv / 1e9, p.ftarget() / 1e9));
  if (l.ctl() < 0.2 || l.ctl() > 1.0) f.push_back(tag + fmt(": ctl %.3f V outside 0.2..1.0 V in lock", l.ctl()));
  if (l.controls().fll_en) f.push_back(tag + ": fll_en still high in lock");
  if (l.controls().div_en) f.push_back(tag + ": div_en still high in lock (keep_div not set)");
  if (!l.controls().ss_en) f.push_back(tag + ": ss_en low in lock");
  if (l.controls().hold) f.push_back(tag + ": hold high in lock");
}

void order_fails(Harness& h, Fails& f) {
  for (const auto& n : h.order().notes) f.push_back("order: " + n);
}

Fails case_corner(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.loop().record(true);
  h.power_on();
  // the logic's bench judges the logic: lock on the right band within a generous 60 us; the lock
  // time is listed (the row cold_lock is the model bench's lock_us)
  if (!h.run_until_lock(h.t_release() + 60e-6)) {
    f.push_back(fmt("no lock within 60 us (state %.0f, bank %.0f)", h.state(), h.loop().controls().bank));
    return f;
  }
  double lock_us = (h.t_lock_rise() - h.t_release()) * 1e6;
  uint8_t st = h.reg(R_STATUS);
  if (!(st & S_SEARCH_DONE)) f.push_back("status.search_done low after lock");
  if (st & (S_NO_BAND | S_LOL)) f.push_back(fmt("status %.0f flags no_band or lol at lock", st));
  int eb = expected_band(p);
  int bank = h.loop().controls().bank;
  // the search resolves a band's frequency to one count of its window (fvco/4W, W = 128 at reset):
  // the chosen band may be off the nearest by that, never by more than 1.5 counts
  const double count_hz = p.ftarget() / (4 * 128);
  double miss = std::fabs(p.freq(bank, p.hold_v) - p.ftarget()) - std::fabs(p.freq(eb, p.hold_v) - p.ftarget());
  if (bank != eb && miss > 1.5 * count_hz)
    f.push_back(fmt("bank %.0f chosen, band %.0f is nearer the target at hold_v by %.1f MHz", bank, eb, miss / 1e6));
  // the helper goes off within 16 clk cycles of lock, then the trim
  h.loop().run_until(h.loop().t() + 16 * 4 * p.tref());
  check_locked(h, p, f, "at lock");
  if (!h.run_until_status(S_TRIM_DONE, h.loop().t() + 20e-6)) f.push_back("trim_done not within 20 us of lock");
  h.loop().run_until(h.loop().t() + 5e-6);
  check_locked(h, p, f, "after the trim");
  if (h.lock_rises() != 1) f.push_back(fmt("lock rose %.0f times (once expected)", h.lock_rises()));
  if (h.reg(R_STATUS) & S_LOL) f.push_back("lol during or after the trim");
  double te = tail_err_ps(h.loop(), 10);
  if (!tail_in_window(h.loop(), p, 10))
    f.push_back(fmt("tail error beyond the lock window %.2f .. %.2f ps", p.lock_window_lo_s * 1e12, p.lock_window_hi_s * 1e12) +
                fmt(" (worst %.2f ps)", te));
  if (h.order().checked < 3) f.push_back(fmt("only %.0f helper transitions seen", h.order().checked));
  order_fails(h, f);
  notes.push_back(fmt("lock %.2f us, bank %.0f", lock_us, bank) + fmt(", ptrim %.0f, step %.0f", h.loop().controls().ptrim, h.reg(R_STEP)) +
                  fmt(", tail %.2f ps", te));
  return f;
}

Fails case_no_band(const Params& base, double fvco_target, std::vector<std::string>& notes) {
  Fails f;
  Params p = base;
  p.fref_hz = fvco_target / 32;
  Harness h(p);
  h.power_on();
  double t_end = h.t_release() + 40e-6;
  bool locked = h.run_until_lock(t_end);
  if (locked) f.push_back(fmt("locked at bank %.0f on a target (%.3f GHz) that no band reaches", h.loop().controls().bank, fvco_target / 1e9));
  uint8_t st = h.reg(R_STATUS);
  if (!(st & S_NO_BAND)) f.push_back("status.no_band not set");
  if (h.state() != ST_FAIL) f.push_back(fmt("state %.0f, not FAIL", h.state()));
  const Controls& c = h.loop().controls();
  if (!c.hold || c.fll_en || c.ss_en) f.push_back("in FAIL: hold must be high and fll_en, ss_en low");
  if (h.loop().pins().lock) f.push_back("lock pin high in FAIL");
  if (h.lock_rises() != 0) f.push_back("lock rose during the run");
  // restart: it must search again and fail again
  h.write(R_CTRL, 0x13);
  h.flush_writes(h.loop().t() + 1e-6);
  h.loop().run_until(h.loop().t() + 12e-6);
  if (!(h.reg(R_STATUS) & S_NO_BAND) || h.state() != ST_FAIL) f.push_back("after CTRL.restart it does not fail again");
  if (h.lock_rises() != 0) f.push_back("lock rose after the restart");
  order_fails(h, f);
  notes.push_back(fmt("target %.3f GHz, final bank %.0f", fvco_target / 1e9, c.bank));
  return f;
}

// the divider never starts (fb_clk absent): the search must flag it and never lock
Fails case_no_fb(const Params& base, std::vector<std::string>& notes) {
  Fails f;
  Params p = base;
  p.div_start_s = 1.0;  // no divided edge within the run
  Harness h(p);
  h.power_on();
  if (h.run_until_lock(h.t_release() + 60e-6)) f.push_back("locked without fb_clk");
  uint8_t st = h.reg(R_STATUS);
  if (!(st & S_NO_BAND)) f.push_back("status.no_band not set without fb_clk");
  if (!(st & 64)) f.push_back("status.no_fb (bit 6) not set without fb_clk");
  if (h.state() != ST_FAIL) f.push_back(fmt("state %.0f, not FAIL", h.state()));
  if (h.loop().controls().fll_en || h.loop().controls().ss_en) f.push_back("helper or detector on without fb_clk");
  order_fails(h, f);
  notes.push_back(fmt("status %.0f", st));
  return f;
}

// the trim's band register: TRIM_BAND written 15 (every band is at or below it) gives
// TRIM_CODE_LOW (3), written 0 (only band 0 is) gives TRIM_CODE (7) on a corner that does not land on
// band 0; the code is read back from the pin and PTRIM, and the loop stays locked at it
Fails case_trim_band(const Params& p, uint8_t trim_band, int want_code, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.loop().record(true);
  h.power_on();
  h.write(R_TRIM_BAND, trim_band);
  if (!h.run_until_lock(h.t_release() + 60e-6)) { f.push_back("no lock"); return f; }
  if (!h.run_until_status(S_TRIM_DONE, h.loop().t() + 20e-6)) f.push_back("trim_done not set");
  uint8_t st = h.reg(R_STATUS);
  if (st & S_TRIM_SAT) f.push_back("trim_sat set although the search counted a falling step");
  int pt = h.loop().controls().ptrim;
  if (pt != want_code) f.push_back(fmt("ptrim %.0f with TRIM_BAND = %.0f, not %.0f", pt, trim_band, want_code));
  if (h.reg(R_PTRIM) != pt) f.push_back("PTRIM does not read the pin");
  if (h.reg(R_TRIM_BAND) != trim_band) f.push_back("TRIM_BAND does not read back");
  if (h.loop().controls().bank == 0) f.push_back("the case wants a corner that does not land on band 0");
  h.loop().run_until(h.loop().t() + 5e-6);
  if (!h.loop().pins().lock || (h.reg(R_STATUS) & S_LOL)) f.push_back("lost lock at the trimmed code");
  order_fails(h, f);
  notes.push_back(fmt("TRIM_BAND %.0f: bank %.0f, ptrim %.0f", trim_band, h.loop().controls().bank, pt) + fmt(", step %.0f", h.reg(R_STEP)));
  return f;
}

// lock, trim, then a frequency kick of the oscillator (df for dur): lol, helper back on
// (div_en first), relock on the same band
Fails case_lol(const Params& p, double df, double dur, uint8_t lol_cnt, bool expect_lol, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.loop().record(true);
  h.power_on();
  if (lol_cnt != 0) h.write(R_LOL_CNT, lol_cnt);  // 0: the reset value
  if (!h.run_until_lock(h.t_release() + 60e-6)) { f.push_back("no first lock"); return f; }
  if (!h.run_until_status(S_TRIM_DONE, h.loop().t() + 20e-6)) f.push_back("trim_done not set before the kick");
  // the kick comes 15 us after the lock: past the logic's watch for a loss soon after the
  // helper's shut-off (1024 clk cycles), so that the relock shuts the helper off again
  h.loop().run_until(std::max(h.loop().t() + 2e-6, h.t_lock_rise() + 15e-6));
  int bank0 = h.loop().controls().bank;
  double tk = h.loop().t() + 0.1e-6;
  h.loop().set_freq_offset(tk, tk + dur, df);
  long checked0 = h.order().checked;
  h.loop().run_until(tk + dur + 0.2e-6);
  bool lol = (h.reg(R_STATUS) & S_LOL) != 0;
  if (!expect_lol) {
    if (lol || !h.loop().pins().lock) f.push_back(fmt("loss of lock with LOL_CNT = %.0f on a %.1f MHz kick of %.0f ns", h.reg(R_LOL_CNT), df / 1e6, dur * 1e9));
    h.loop().run_until(h.loop().t() + 5e-6);
    if (!h.loop().pins().lock) f.push_back("not locked 5 us after the kick");
    if (h.lock_rises() != 1) f.push_back(fmt("lock rose %.0f times (once expected)", h.lock_rises()));
    if (h.reg(R_LOL_EVENTS) != 0) f.push_back("LOL_EVENTS counted");
    order_fails(h, f);
    notes.push_back(fmt("LOL_CNT %.0f, kick %.1f MHz for %.0f ns: no lol", h.reg(R_LOL_CNT), df / 1e6, dur * 1e9));
    return f;
  }
  if (!lol) f.push_back(fmt("no lol after a %.0f MHz kick of %.0f ns", df / 1e6, dur * 1e9));
  if (!h.loop().pins().lol) f.push_back("lol pin low after a loss of lock");
  if (h.loop().pins().lock && h.lock_rises() < 2) f.push_back("lock pin still high after the loss of lock");
  // relock on the same band
  bool relocked = h.loop().pins().lock && h.lock_rises() >= 2;
  if (!relocked) relocked = h.run_until_lock(h.loop().t() + 20e-6);
  if (!relocked) f.push_back("no relock within 20 us");
  else {
    h.loop().run_until(h.loop().t() + 16 * 4 * p.tref());
    check_locked(h, p, f, "after the relock");
    if (h.loop().controls().bank != bank0) f.push_back("bank changed on the relock");
  }
  if (h.order().checked - checked0 < 4) f.push_back(fmt("only %.0f helper transitions in the loss and relock", double(h.order().checked - checked0)));
  uint8_t ev = h.reg(R_LOL_EVENTS);
  if (ev < 1) f.push_back("LOL_EVENTS did not count");
  // write 1 to clear the sticky lol
  h.write(R_STATUS, S_LOL);
  h.flush_writes(h.loop().t() + 1e-6);
  h.loop().run_until(h.loop().t() + 4 * 4 * p.tref());
  if (h.reg(R_STATUS) & S_LOL) f.push_back("STATUS.lol not cleared by writing 1");
  if (h.loop().pins().lol) f.push_back("lol pin still high after the clear");
  order_fails(h, f);
  notes.push_back(fmt("kick %.0f MHz for %.0f ns: relock %.2f us after it", df / 1e6, dur * 1e9, (h.t_lock_rise() - tk - dur) * 1e6) +
                  fmt(", LOL_EVENTS %.0f", ev));
  return f;
}

// a loss of lock that the loop cannot ride: the oscillator held df off for dur, slipping cycles
// all the while (beyond the loop's reach of a frequency step, about 3 MHz at every corner:
// `nossclk_model kick`): lol must rise during the offset, and once it is over the loop must be
// locked again on the same band, at 32 fref, for the last 5 us of a 40 us watch
Fails case_loss(const Params& p, double df, double dur, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.loop().record(true);
  h.power_on();
  if (!h.run_until_lock(h.t_release() + 60e-6)) { f.push_back("no first lock"); return f; }
  if (!h.run_until_status(S_TRIM_DONE, h.loop().t() + 20e-6)) f.push_back("trim_done not set before the kick");
  h.loop().run_until(std::max(h.loop().t() + 2e-6, h.t_lock_rise() + 15e-6));
  int bank0 = h.loop().controls().bank;
  double tk = h.loop().t() + 0.1e-6;
  h.loop().set_freq_offset(tk, tk + dur, df);
  bool seen = h.loop().run_while_not([&] { return h.loop().pins().lol; }, tk + dur);
  if (!seen) f.push_back(fmt("no loss of lock during a %.0f MHz offset of %.1f us", df / 1e6, dur * 1e6));
  double t_det = seen ? h.loop().t() - tk : -1;
  h.loop().run_until(tk + dur);
  // after the offset: locked again, and held for the last 5 us of 40 us
  double last_fall = tk + dur;
  h.loop().run_while_not(
      [&] {
        if (!h.loop().pins().lock) last_fall = h.loop().t();
        return false;
      },
      tk + dur + 40e-6);
  if (!h.loop().pins().lock || last_fall > h.loop().t() - 5e-6)
    f.push_back(fmt("not locked for the last 5 us of 40 us after the offset (last loss at %.2f us after it)", (last_fall - tk - dur) * 1e6));
  else {
    // the offset's end is a second step beyond the loop's reach: a loss soon after a relock's
    // shut-off sets auto_keep (STATUS[7]), which keeps the dividers on in lock
    Fails g;
    check_locked(h, p, g, "after the offset");
    bool keep = (h.reg(R_STATUS) & 128) != 0;
    for (auto& x : g)
      if (!(keep && x.find("div_en still high") != std::string::npos)) f.push_back(x);
  }
  if (h.loop().controls().bank != bank0) f.push_back("bank changed on the relock");
  uint8_t ev = h.reg(R_LOL_EVENTS);
  if (ev < 1) f.push_back("LOL_EVENTS did not count");
  if (!h.loop().pins().lol) f.push_back("the lol pin is not sticky");
  h.write(R_STATUS, S_LOL);
  h.flush_writes(h.loop().t() + 1e-6);
  h.loop().run_until(h.loop().t() + 4 * 4 * p.tref());
  if ((h.reg(R_STATUS) & S_LOL) || h.loop().pins().lol) f.push_back("STATUS.lol not cleared by writing 1");
  order_fails(h, f);
  notes.push_back(fmt("offset %.0f MHz for %.1f us: lol %.2f us into it", df / 1e6, dur * 1e6, t_det * 1e6) + fmt(", LOL_EVENTS %.0f", ev));
  return f;
}

// disturbances that the loop absorbs (no cycle slip: `nossclk_model kick`) must not raise loss of
// lock at the reset value of LOL_CNT: each (df, dur) a fresh start, kicked 15 us after the lock
Fails case_ride(const Params& p, const std::vector<std::pair<double, double>>& kicks, std::vector<std::string>& notes) {
  Fails f;
  for (const auto& k : kicks) {
    std::vector<std::string> n;
    Fails g = case_lol(p, k.first, k.second, 0, false, n);
    for (auto& x : g) f.push_back(fmt("%.1f MHz for %.0f ns: ", k.first / 1e6, k.second * 1e9) + x);
    for (auto& x : n) notes.push_back(x);
  }
  return f;
}

// the helper's order on the way down, FLL to IDLE: CTRL.run written low while the helper loop
// runs (fll_en high), then run high again, and CTRL.restart while the helper loop runs: fll_en must
// fall first and div_en at least 2 clk cycles later (run low: the dividers stop; restart: they
// stay on for the new search, so a div_en that falls with fll_en shows as a one-cycle dip)
Fails case_fll_to_idle(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.power_on();
  int falls = 0, dips = 0;
  auto to_fll = [&](const char* what) {
    if (!h.loop().run_while_not([&] { return h.state() == ST_FLL && h.loop().controls().fll_en; }, h.loop().t() + 40e-6)) {
      f.push_back(std::string("never in FLL with fll_en high before ") + what);
      return false;
    }
    h.loop().run_until(h.loop().t() + 8 * 4 * p.tref());
    if (h.state() != ST_FLL || !h.loop().controls().fll_en) {
      f.push_back(std::string("FLL ended within 8 clk cycles before ") + what);
      return false;
    }
    return true;
  };
  if (to_fll("run low")) {
    long c0 = h.order().checked;
    h.write(R_CTRL, 0x10);  // run low (trim_en kept)
    h.flush_writes(h.loop().t() + 1e-6);
    h.loop().run_until(h.loop().t() + 1e-6);
    if (h.state() != ST_IDLE) f.push_back(fmt("state %.0f after run low, not IDLE", h.state()));
    if (h.loop().controls().fll_en || h.loop().controls().div_en) f.push_back("fll_en or div_en high in IDLE");
    if (h.order().checked - c0 < 2) f.push_back("fll_en and div_en did not both fall after run low");
    ++falls;
  }
  h.write(R_CTRL, 0x11);  // run again: a new start
  h.flush_writes(h.loop().t() + 1e-6);
  if (to_fll("restart")) {
    bool div_low = false;
    h.write(R_CTRL, 0x13);  // restart
    double t_end = h.loop().t() + 2e-6;
    h.loop().run_while_not(
        [&] {
          if (!h.loop().controls().div_en) div_low = true;
          return false;
        },
        t_end);
    if (div_low) ++dips;
    if (h.state() != ST_SEARCH) f.push_back(fmt("state %.0f 2 us after the restart, not SEARCH", h.state()));
    if (!h.loop().controls().div_en || h.loop().controls().fll_en) f.push_back("after the restart: div_en low or fll_en high in SEARCH");
    if (div_low) f.push_back("div_en dipped low on the restart (the search needs the dividers)");
    ++falls;
    if (!h.run_until_lock(h.loop().t() + 60e-6)) f.push_back("no lock after the restart");
  }
  order_fails(h, f);
  notes.push_back(fmt("%.0f FLL-to-IDLE paths, %.0f helper transitions checked, %.0f violations", falls, h.order().checked,
                      h.order().violations));
  return f;
}

// a target next to an end band: locks on that band (inside its reach), or no_band (outside it)
Fails case_edge_lock(const Params& base, double fvco_target, int want_bank, std::vector<std::string>& notes) {
  Fails f;
  Params p = base;
  p.fref_hz = fvco_target / 32;
  Harness h(p);
  h.power_on();
  if (!h.run_until_lock(h.t_release() + 60e-6)) {
    f.push_back(fmt("no lock within 60 us on %.3f GHz (state %.0f, STATUS %.0f)", fvco_target / 1e9, h.state(), h.reg(R_STATUS)));
    return f;
  }
  h.loop().run_until(h.loop().t() + 16 * 4 * p.tref());
  check_locked(h, p, f, "at lock");
  if (h.loop().controls().bank != want_bank) f.push_back(fmt("bank %.0f, not %.0f", h.loop().controls().bank, want_bank));
  if (h.reg(R_STATUS) & S_NO_BAND) f.push_back("no_band set");
  order_fails(h, f);
  notes.push_back(fmt("target %.3f GHz: bank %.0f, ctl %.3f V", fvco_target / 1e9, h.loop().controls().bank, h.loop().ctl()));
  return f;
}

// the acquisition time-out: a band that cannot reach the target (BANK_OVR with ovr_bank): FLL and
// SS take turns until the time-out (4096 clk cycles of them), then FAIL with STATE[4], never lock
Fails case_acq_timeout(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.power_on();
  int eb = expected_band(p);
  int wrong = eb < 8 ? 15 : 0;
  h.write(R_BANK_OVR, static_cast<uint8_t>(wrong));
  h.write(R_CTRL, 0x01 | 0x02 | 0x04 | 0x10);  // run, restart, ovr_bank, trim_en
  h.flush_writes(h.loop().t() + 1e-6);
  double t0 = h.loop().t();
  bool failed = h.run_until_state(ST_FAIL, t0 + 80e-6);
  double t_fail = h.loop().t() - t0;
  if (!failed) f.push_back(fmt("not in FAIL within 80 us on band %.0f (state %.0f)", wrong, h.state()));
  uint8_t sr = h.reg(R_STATE);
  if (failed && !(sr & STATE_ACQ_TIMEOUT)) f.push_back("STATE[4] (acq_timeout) not set in FAIL");
  // the time-out counts 4096 clk cycles of FLL and SS after the 128 cycles of hold
  double clk = 4 * p.tref();
  if (failed && (t_fail < (128 + 4096) * clk || t_fail > (128 + 4096 + 64) * clk))
    f.push_back(fmt("FAIL %.2f us after the start, not 4096 clk cycles of FLL and SS after the hold (%.2f us)", t_fail * 1e6,
                    (128 + 4096) * clk * 1e6));
  if (h.lock_rises() != 0) f.push_back("lock rose on a band that cannot reach the target");
  h.loop().run_until(h.loop().t() + 2e-6);
  const Controls& c = h.loop().controls();
  if (!c.hold || c.fll_en || c.ss_en) f.push_back("in FAIL: hold must be high and fll_en, ss_en low");
  if (h.reg(R_STATUS) & S_NO_BAND) f.push_back("no_band set by the time-out");
  // a restart clears the flag (and times out again)
  h.write(R_CTRL, 0x01 | 0x02 | 0x04 | 0x10);
  h.flush_writes(h.loop().t() + 1e-6);
  h.loop().run_until(h.loop().t() + 1e-6);
  if (h.reg(R_STATE) & STATE_ACQ_TIMEOUT) f.push_back("STATE[4] not cleared by the restart");
  order_fails(h, f);
  notes.push_back(fmt("band %.0f forced: FAIL %.2f us after the start, STATE %.0f", wrong, t_fail * 1e6, sr));
  return f;
}

// no lock at a wrong frequency: each of the 16 bands forced by register (BANK_OVR, CTRL.ovr_bank)
// in turn. The helper (FLL) drives a band that cannot reach 32 fref to its end (ctl at a rail);
// on the way, or there, the sub-sampling loop can hold a harmonic (fvco = N fref, N not 32) or the
// comparator's read, every fourth reference decision, can alias to a still phase (fvco = (N +
// k/4) fref, or (N + k/8) fref), and ss_win then reads in the window as in a lock. Before the
// frequency gate (rtl/nossclk_fgate.sv) five forced bands locked so (typ 15 at 30.25 fref and 0
// at 33.5, slow 13 at 28.875, fast 5 at 34 and 1 at 35: docs/notes/logic-false-lock-frequency-
// gate.md). A band that reaches the target over ctl = 0.2 to 1.0 V must lock at 32 fref; one that
// does not reach it even at the rails (0 V and vdd) must end in FAIL with STATE[4], lock never
// rising; a band between (the target inside its extrapolated reach beyond 0.2 to 1.0 V) may do
// either, but a lock must be at 32 fref. The notes list the bands by outcome.
Fails case_forced_bands(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  std::string locked, failed, edge;
  for (int b = 0; b < 16; ++b) {
    const double ft = p.ftarget();
    const double lo = std::min(p.freq(b, 0.2), p.freq(b, 1.0)), hi = std::max(p.freq(b, 0.2), p.freq(b, 1.0));
    const double lo_r = std::min(p.freq(b, 0.0), p.freq(b, p.vdd)), hi_r = std::max(p.freq(b, 0.0), p.freq(b, p.vdd));
    const bool reach = lo <= ft && ft <= hi, never = ft < lo_r || ft > hi_r;
    Harness h(p);
    h.power_on();
    h.write(R_BANK_OVR, static_cast<uint8_t>(b));
    h.write(R_CTRL, 0x01 | 0x02 | 0x04 | 0x10);  // run, restart, ovr_bank, trim_en
    h.flush_writes(h.loop().t() + 1e-6);
    const double t0 = h.loop().t();
    // until lock or FAIL (the time-out is 128 + 4096 clk cycles, 54 us at 312.5 MHz), at most 80 us
    double next = t0;
    bool ended = h.loop().run_while_not(
        [&] {
          if (h.loop().pins().lock) return true;
          if (h.loop().t() < next) return false;
          next = h.loop().t() + p.tref();
          return (h.loop().read_reg(R_STATE) & 0x0F) == ST_FAIL;
        },
        t0 + 80e-6);
    const bool lock = h.loop().pins().lock;
    const double fv = h.loop().freq_now();
    const double n_eff = fv / p.fref_hz;
    if (!ended) f.push_back(fmt("band %.0f: neither lock nor FAIL within 80 us (state %.0f)", b, h.state()));
    if (lock && std::fabs(fv / ft - 1) > 1e-3)
      f.push_back(fmt("band %.0f: lock at %.4f GHz = %.3f fref, not 32 fref", b, fv / 1e9, n_eff));
    if (reach && !lock) f.push_back(fmt("band %.0f reaches the target but did not lock (state %.0f)", b, h.state()));
    if (never && h.lock_rises() != 0) f.push_back(fmt("band %.0f cannot reach the target: lock rose (at %.3f fref)", b, n_eff));
    if (!lock && ended && !(h.reg(R_STATE) & STATE_ACQ_TIMEOUT)) f.push_back(fmt("band %.0f: FAIL without STATE[4]", b));
    std::string tag = fmt(" %.0f", b);
    if (lock) locked += tag;
    else if (never) failed += tag;
    else edge += tag + "(FAIL)";
    order_fails(h, f);
  }
  notes.push_back("locked at 32 fref:" + locked + "; FAIL, out of reach:" + failed + (edge.empty() ? "" : "; FAIL, at the edge of reach:" + edge));
  return f;
}

// the divider shut-off moves the oscillator further than the loop follows (vco_df_div_off_hz):
// the logic must stop the lol / relock / shut-off cycle (auto_keep, STATUS[7]) and stay locked
// with the dividers on
Fails case_shutoff_livelock(const Params& base, double df, std::vector<std::string>& notes) {
  Fails f;
  Params p = base;
  p.vco_df_div_off = df;
  Harness h(p);
  h.power_on();
  if (!h.run_until_lock(h.t_release() + 60e-6)) { f.push_back("no first lock"); return f; }
  h.loop().run_until(h.loop().t() + 40e-6);
  uint8_t st = h.reg(R_STATUS), ev = h.reg(R_LOL_EVENTS);
  if (ev > 2) f.push_back(fmt("%.0f losses of lock in 40 us: the shut-off cycle goes on", ev));
  if (!(st & 128)) f.push_back("STATUS[7] (auto_keep) not set");
  long rises = h.lock_rises();
  double t_end = h.loop().t() + 10e-6;
  bool lost = h.loop().run_while_not([&] { return !h.loop().pins().lock; }, t_end);
  if (lost || h.lock_rises() != rises) f.push_back("lock not held for 10 us at the end");
  if (!h.loop().controls().div_en) f.push_back("div_en low at the end (the shift comes back)");
  if (h.loop().controls().fll_en) f.push_back("fll_en high at the end");
  if (std::fabs(h.loop().freq_now() / p.ftarget() - 1) > 1e-3) f.push_back("not at 32 fref at the end");
  order_fails(h, f);
  notes.push_back(fmt("shift %.0f MHz: %.0f lol events, status %.0f", df / 1e6, ev, st));
  return f;
}

// every helper transition of a cold start, a loss of lock and a relock, checked for the order
Fails case_order(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.power_on();
  if (!h.run_until_lock(h.t_release() + 60e-6)) { f.push_back("no lock"); return f; }
  h.loop().run_until(h.loop().t() + 15e-6);
  double tk = h.loop().t();
  h.loop().set_freq_offset(tk, tk + 5e-6, 100e6);
  if (!h.loop().run_while_not([&] { return h.loop().pins().lol; }, tk + 5e-6)) f.push_back("no lol during the offset");
  h.loop().run_until(tk + 5e-6);
  if (!h.run_until_lock(h.loop().t() + 30e-6)) f.push_back("no relock");
  h.loop().run_until(h.loop().t() + 1e-6);
  if (h.order().checked < 8) {
    f.push_back(fmt("only %.0f helper transitions checked (8 expected)", h.order().checked));
    for (const auto& tr : h.loop().transitions())
      if (tr.before.fll_en != tr.after.fll_en || tr.before.div_en != tr.after.div_en)
        f.push_back(fmt("  t = %.3f us: fll_en %.0f, div_en %.0f", tr.t * 1e6, tr.after.fll_en, tr.after.div_en));
  }
  order_fails(h, f);
  notes.push_back(fmt("%.0f transitions checked, %.0f violations", h.order().checked, h.order().violations));
  return f;
}

// a reset in mid-search: the outputs go to their reset values and the search starts again
Fails case_reset_mid_search(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.power_on();
  if (!h.run_until_state(ST_SEARCH, h.t_release() + 2e-6)) { f.push_back("never in SEARCH"); return f; }
  h.loop().run_until(h.loop().t() + 2.5e-6);
  if (h.state() != ST_SEARCH) f.push_back(fmt("not in SEARCH 2.5 us into it (state %.0f)", h.state()));
  h.loop().set_reset(false);
  h.loop().run_until(h.loop().t() + 50e-9);
  const LogicPins& pn = h.loop().pins();
  if (pn.lock || pn.lol || pn.ss_en || pn.fll_en) f.push_back("outputs not at reset values during reset");
  if (h.state() != ST_IDLE) f.push_back("STATE not IDLE during reset");
  if (h.reg(R_STATUS) & S_SEARCH_DONE) f.push_back("search_done set during reset");
  h.loop().set_reset(true);
  double trel = h.loop().t();
  if (!h.run_until_state(ST_SEARCH, trel + 1e-6)) f.push_back("the search did not start again");
  if (h.loop().controls().bank != 8) f.push_back(fmt("search restarted at code %.0f, not 8", h.loop().controls().bank));
  if (!h.run_until_lock(trel + 60e-6)) f.push_back("no lock after the reset");
  else {
    double us = (h.t_lock_rise() - trel) * 1e6;
    h.loop().run_until(h.loop().t() + 16 * 4 * p.tref());
    check_locked(h, p, f, "after the reset");
    notes.push_back(fmt("lock %.2f us after the release, bank %.0f", us, h.loop().controls().bank));
  }
  order_fails(h, f);
  return f;
}

// register overrides: BANK_OVR with ovr_bank skips the search; PTRIM_OVR with ovr_trim holds
// ptrim; keep_div keeps the divider on in lock
Fails case_overrides(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  Harness h(p);
  h.power_on();
  int eb = expected_band(p);
  h.write(R_CTRL, 0x00);  // stop: IDLE holds ctl at hold_v while the registers are set
  h.write(R_BANK_OVR, static_cast<uint8_t>(eb));
  h.write(R_PTRIM_OVR, 5);
  h.flush_writes(h.t_release() + 1e-6);
  if (h.state() != ST_IDLE) f.push_back("not IDLE with CTRL.run low");
  h.loop().run_until(h.loop().t() + 3e-6);  // ctl settles to hold_v (7 time constants)
  h.write(R_CTRL, 0x01 | 0x04 | 0x08 | 0x10 | 0x20);  // run, ovr_bank, ovr_trim, trim_en, keep_div
  h.flush_writes(h.loop().t() + 1e-6);
  if (h.reg(R_BANK_OVR) != eb || h.reg(R_PTRIM_OVR) != 5) f.push_back("override registers do not read back");
  if (!h.run_until_lock(h.loop().t() + 60e-6)) { f.push_back("no lock with the bank override"); return f; }
  if (h.reg(R_STATUS) & S_SEARCH_DONE) f.push_back("search_done set although the search was skipped");
  h.loop().run_until(h.loop().t() + 10e-6);
  if (h.loop().controls().bank != eb) f.push_back(fmt("bank %.0f, not BANK_OVR %.0f", h.loop().controls().bank, eb));
  if (h.loop().controls().ptrim != 5) f.push_back(fmt("ptrim %.0f, not PTRIM_OVR 5", h.loop().controls().ptrim));
  if (h.reg(R_STATUS) & S_TRIM_DONE) f.push_back("trim ran although ovr_trim is set");
  if (!h.loop().controls().div_en) f.push_back("div_en low in lock with keep_div");
  if (h.loop().controls().fll_en) f.push_back("fll_en high in lock");
  if (!h.loop().pins().lock) f.push_back("lock lost with keep_div");
  // PTRIM_OVR moves ptrim while overridden
  h.write(R_PTRIM_OVR, 9);
  h.flush_writes(h.loop().t() + 1e-6);
  h.loop().run_until(h.loop().t() + 1e-6);
  if (h.loop().controls().ptrim != 9) f.push_back("ptrim does not follow a new PTRIM_OVR");
  order_fails(h, f);
  notes.push_back(fmt("bank %.0f forced, ptrim 5 then 9 forced, keep_div", eb));
  return f;
}

// lock thresholds from registers: LOCK_CNT sets the time from ss_en to lock
Fails case_lock_cnt(const Params& p, std::vector<std::string>& notes) {
  Fails f;
  double dt[2];
  const int cnt[2] = {32, 200};
  for (int i = 0; i < 2; ++i) {
    Harness h(p);
    h.power_on();
    h.write(R_LOCK_CNT, static_cast<uint8_t>(cnt[i]));
    // from the LAST rise of ss_en before the lock (an SS attempt that gives up goes back to FLL)
    double t_ss = -1;
    bool ss_prev = false;
    bool ok = h.loop().run_while_not(
        [&] {
          bool ss = h.loop().controls().ss_en;
          if (ss && !ss_prev) t_ss = h.loop().t();
          ss_prev = ss;
          return h.loop().pins().lock;
        },
        h.t_release() + 60e-6);
    if (!ok || t_ss < 0) { f.push_back(fmt("no lock within 60 us with LOCK_CNT = %.0f", cnt[i])); return f; }
    dt[i] = (h.t_lock_rise() - t_ss) / (4 * p.tref());  // clk cycles from ss_en to lock
    if (dt[i] < cnt[i]) f.push_back(fmt("lock %.1f clk cycles after ss_en, fewer than LOCK_CNT = %.0f", dt[i], cnt[i]));
    if (h.reg(R_LOCK_CNT) != cnt[i]) f.push_back("LOCK_CNT does not read back");
  }
  double d = dt[1] - dt[0];
  if (std::fabs(d - (cnt[1] - cnt[0])) > 8)
    f.push_back(fmt("LOCK_CNT 200 against 32 moved the lock by %.1f clk cycles, not %.0f", d, cnt[1] - cnt[0]));
  notes.push_back(fmt("ss_en to lock: %.1f clk cycles (LOCK_CNT 32), %.1f (200)", dt[0], dt[1]));
  return f;
}

// the kick table (docs/notes/logic-lol-score.md): at one corner, each kick (df for dur) a fresh
// start kicked 15 us after the lock, the logic's outputs held from the kick on, so that the loop
// gives its own answer and the logic its verdict (kick_response). A designer's rule: a kick during
// which the loop slips a cycle must raise loss of lock before the kick ends; one during which it
// slips none must not raise it before the kick ends, and afterwards only if the loop slips after
// the kick's end (within the 3 us that follow). A kick in `listed` that breaks the rule is a listed
// miss (printed, not a failure); one that keeps it is noted as passing now.
struct Kick {
  double df_mhz, dur_ns;
};
Fails case_kick_table(const Params& p, const std::vector<Kick>& kicks, const std::vector<Kick>& listed,
                      std::vector<std::string>& notes, std::vector<std::string>& misses) {
  Fails f;
  int slipped = 0, raised_in = 0, absorbed = 0, rode = 0, after = 0, raised_after = 0;
  for (const Kick& k : kicks) {
    KickResponse r = kick_response(p, k.df_mhz * 1e6, k.dur_ns * 1e-9);
    std::string tag = fmt("%.1f MHz for %.0f ns", k.df_mhz, k.dur_ns);
    if (!r.locked) { f.push_back(tag + ": no lock before the kick"); continue; }
    double dur = k.dur_ns * 1e-9;
    bool in = r.t_lol >= 0 && r.t_lol < dur;
    std::string bad;
    if (r.slips_in != 0) {
      ++slipped;
      if (in) ++raised_in;
      else bad = r.t_lol >= 0 ? fmt("%.0f cycles slipped from %.3f us, loss of lock only %.3f us after the kick's end", double(r.slips_in), r.t_slip_in * 1e6, (r.t_lol - dur) * 1e6)
                              : fmt("%.0f cycles slipped from %.3f us, no loss of lock", double(r.slips_in), r.t_slip_in * 1e6);
    } else if (in) {
      ++absorbed;
      bad = fmt("no cycle slipped, loss of lock %.3f us into the kick", r.t_lol * 1e6);
    } else if (r.t_slip_after >= 0) {
      ++after;
      if (r.t_lol >= 0) ++raised_after;
      else bad = fmt("no cycle slipped in the kick, some after its end (from %.3f us), no loss of lock", r.t_slip_after * 1e6);
    } else {
      ++absorbed;
      if (r.t_lol >= 0) bad = fmt("no cycle slipped, loss of lock %.3f us after the kick's end", (r.t_lol - dur) * 1e6);
      else ++rode;
    }
    bool is_listed = std::any_of(listed.begin(), listed.end(), [&](const Kick& l) { return l.df_mhz == k.df_mhz && l.dur_ns == k.dur_ns; });
    if (!bad.empty()) (is_listed ? misses : f).push_back(tag + ": " + bad);
    else if (is_listed) notes.push_back("listed miss passes now: " + tag);
  }
  notes.push_back(fmt("%.0f kicks slipped a cycle, %.0f raised loss of lock before their end", slipped, raised_in) +
                  fmt("; %.0f slipped none, %.0f raised none", absorbed, rode) +
                  fmt("; %.0f slipped after their end only, %.0f raised it then", after, raised_after));
  return f;
}

// the kick table's kicks: 50 ns to 1 us of 1 to 7 MHz either way, 3 us of up to 3.5 MHz, and
// offsets of 10 us of 2 to 300 MHz either way (3.5 MHz: between the largest step no corner slips
// on and the smallest that slips; 39, 78 and 156 MHz near fref / 8, / 4 and / 2, where the reads,
// one every fourth decision, alias)
std::vector<Kick> kick_table_kicks() {
  std::vector<Kick> v;
  for (double t : {50.0, 100.0, 200.0, 300.0, 500.0, 1000.0})
    for (double d : {1.0, 2.0, 3.0, 4.0, 5.0, -1.0, -2.0, -3.0, -4.0, -5.0, 7.0, -7.0}) v.push_back({d, t});
  for (double d : {1.0, 2.0, 3.0, -1.0, -2.0, -3.0, 3.5, -3.5}) v.push_back({d, 3000.0});
  return v;
}
std::vector<Kick> kick_table_offsets() {
  std::vector<Kick> v;
  for (double d : {2.0, 3.0, 3.5, 4.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 39.0, 50.0, 78.0, 100.0, 156.0, 200.0, 300.0}) {
    v.push_back({d, 10000.0});
    v.push_back({-d, 10000.0});
  }
  return v;
}

}  // namespace

std::vector<CaseResult> logic_bench(const Params& typ, const Params& slow, const Params& fast, const Params* kick_typ,
                                    const Params* kick_slow, const Params* kick_fast) {
  std::vector<CaseResult> out;
  std::vector<std::string> no_misses;
  std::vector<std::string>* misses = &no_misses;
  auto run = [&](const std::string& name, const std::function<Fails(std::vector<std::string>&)>& fn) {
    CaseResult r;
    r.name = name;
    misses = &r.misses;
    try {
      r.failures = fn(r.notes);
      r.ran = true;
    } catch (const std::exception& e) {
      r.failures.push_back(std::string("the case could not run: ") + e.what());
    }
    misses = &no_misses;
    out.push_back(r);
  };
  run("corner_typ", [&](auto& n) { return case_corner(typ, n); });
  run("corner_slow", [&](auto& n) { return case_corner(slow, n); });
  run("corner_fast", [&](auto& n) { return case_corner(fast, n); });
  run("no_band_high", [&](auto& n) { return case_no_band(typ, 11.6e9, n); });
  run("no_band_low", [&](auto& n) { return case_no_band(typ, 8.6e9, n); });
  run("no_fb_clk", [&](auto& n) { return case_no_fb(typ, n); });
  // the end bands at fast: 9.64 GHz, beyond band 15's reach (it holds 9.73 GHz and reaches
  // 9.68 GHz at 0.2 V); 0.9 count (at W = 128) beyond each end band's hold frequency, inside the
  // search's tolerance of one count and the bands' reach: lock on that band; three counts beyond
  // band 0's: no_band
  const double count_rel = 1.0 / 512;
  run("band_edge_low_fast_out", [&](auto& n) { return case_no_band(fast, 9.64e9, n); });
  run("band_edge_low_fast_in", [&](auto& n) { return case_edge_lock(fast, fast.freq(15, fast.hold_v) * (1 - 0.9 * count_rel), 15, n); });
  run("band_edge_high_fast_in", [&](auto& n) { return case_edge_lock(fast, fast.freq(0, fast.hold_v) * (1 + 0.9 * count_rel), 0, n); });
  run("band_edge_high_fast_out", [&](auto& n) { return case_no_band(fast, fast.freq(0, fast.hold_v) * (1 + 3 * count_rel), n); });
  run("acq_timeout", [&](auto& n) { return case_acq_timeout(typ, n); });
  // every band forced at each corner: lock at 32 fref or FAIL, never a lock at a harmonic or an
  // aliased read (the frequency gate)
  run("forced_bands_typ", [&](auto& n) { return case_forced_bands(typ, n); });
  run("forced_bands_slow", [&](auto& n) { return case_forced_bands(slow, n); });
  run("forced_bands_fast", [&](auto& n) { return case_forced_bands(fast, n); });
  run("trim_band_all", [&](auto& n) { return case_trim_band(typ, 15, 3, n); });
  run("trim_band_none", [&](auto& n) { return case_trim_band(typ, 0, 7, n); });
  // the disturbances that the loop absorbs (100 ns kicks up to 5 MHz, the kicks of 3 MHz at typ
  // and 1 MHz at fast, a 3 MHz step held 3 us) and the losses it cannot ride (20 MHz held 8 us)
  run("lol_rides_kicks_typ", [&](auto& n) { return case_ride(typ, {{3e6, 0.1e-6}, {5e6, 0.1e-6}, {3e6, 3e-6}}, n); });
  run("lol_rides_kicks_slow", [&](auto& n) { return case_ride(slow, {{3e6, 0.1e-6}, {5e6, 0.1e-6}, {3e6, 3e-6}}, n); });
  run("lol_rides_kicks_fast", [&](auto& n) { return case_ride(fast, {{1e6, 0.1e-6}, {5e6, 0.1e-6}, {3e6, 3e-6}}, n); });
  run("lol_on_loss_typ", [&](auto& n) { return case_loss(typ, 20e6, 8e-6, n); });
  run("lol_on_loss_slow", [&](auto& n) { return case_loss(slow, 20e6, 8e-6, n); });
  run("lol_on_loss_fast", [&](auto& n) { return case_loss(fast, 20e6, 8e-6, n); });
  run("lol_and_relock", [&](auto& n) { return case_lol(typ, 100e6, 5e-6, 0, true, n); });
  run("lol_cnt_register", [&](auto& n) {
    // the same absorbed kick (5 MHz for 100 ns, a score of about 41 half reads): LOL_CNT = 8
    // declares a loss, the reset value rides it out
    Fails a = case_lol(typ, 5e6, 0.1e-6, 8, true, n);
    Fails b = case_lol(typ, 5e6, 0.1e-6, 0, false, n);
    for (auto& x : a) x = "LOL_CNT 8: " + x;
    for (auto& x : b) a.push_back("LOL_CNT reset value: " + x);
    return a;
  });
  run("fll_to_idle", [&](auto& n) { return case_fll_to_idle(typ, n); });
  run("helper_order", [&](auto& n) { return case_order(typ, n); });
  run("shutoff_livelock", [&](auto& n) { return case_shutoff_livelock(typ, -20e6, n); });
  run("reset_mid_search", [&](auto& n) { return case_reset_mid_search(typ, n); });
  run("register_overrides", [&](auto& n) { return case_overrides(typ, n); });
  run("lock_cnt_register", [&](auto& n) { return case_lock_cnt(typ, n); });
  // the kick table on the other run's params: the kicks that break the rule in
  // docs/notes/logic-lol-score.md (attempt 3) are listed misses
  if (kick_typ && kick_slow && kick_fast) {
    const std::vector<Kick> kicks = kick_table_kicks(), offsets = kick_table_offsets();
    // at typ: one slip in kicks of 100 to 300 ns, raised after their end or not at all
    // (7 MHz for 300 ns, two slips, left the list with the model's comparator centred on the held
    // zero, docs/notes/model-lock-window-edges.md)
    // (7 MHz for 100 ns, no slip, loss of lock 0.31 us after its end, joined the list with kss read
    // with the phase standing still: docs/notes/char-kss-standing-phase.md)
    const std::vector<Kick> miss_typ = {{7, 100}, {-7, 100}, {5, 200}, {-5, 200}, {7, 200}, {-7, 200}, {5, 300}, {-4, 300}, {-5, 300}};
    // at slow: the same, two slips in -7 MHz for 300 ns among them (7 MHz for 100 ns, no slip,
    // left the list with the centred window: it no longer rings out of it)
    // (-5 and -7 MHz for 300 ns left the list, raised in the kick now, and -4 MHz for 200 ns, a
    // slip after its end only and no loss of lock, joined it, with kss read with the phase standing
    // still and slow's trimmed code 3)
    const std::vector<Kick> miss_slow = {{-7, 100}, {-4, 200}, {-5, 200}, {7, 200}, {-7, 200}, {-4, 300}, {7, 300}};
    // at fast: the same, two slips in 7 MHz for 300 ns among them (5 and -7 MHz for 300 ns left
    // the list with the two-read debounce of attempt 3: raised in the kick now)
    // (-7 MHz for 100 ns, no slip, loss of lock 0.23 us after its end, joined the list with kss read
    // with the phase standing still)
    const std::vector<Kick> miss_fast = {{7, 100}, {-7, 100}, {4, 200}, {5, 200}, {7, 200}, {-7, 200}, {4, 300}, {7, 300}};
    const std::vector<Kick> none;
    run("lol_kicks_typ", [&](auto& n) { return case_kick_table(*kick_typ, kicks, miss_typ, n, *misses); });
    run("lol_kicks_slow", [&](auto& n) { return case_kick_table(*kick_slow, kicks, miss_slow, n, *misses); });
    run("lol_kicks_fast", [&](auto& n) { return case_kick_table(*kick_fast, kicks, miss_fast, n, *misses); });
    run("lol_offsets_typ", [&](auto& n) { return case_kick_table(*kick_typ, offsets, none, n, *misses); });
    run("lol_offsets_slow", [&](auto& n) { return case_kick_table(*kick_slow, offsets, none, n, *misses); });
    run("lol_offsets_fast", [&](auto& n) { return case_kick_table(*kick_fast, offsets, none, n, *misses); });
  }
  return out;
}

}  // namespace nossclk
