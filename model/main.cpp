// nossclk_model: the event-driven loop model of nossclk around the Verilated logic.
//
//   nossclk_model run   --params P [--pn-table F] [--power-mw W]
//       cold start from reset with the logic (lock_us), the gain trim, then at the trimmed
//       operating point: bandwidth and phase margin (sampled and continuous-time linear loop,
//       and a sine of phase injected into the event model), and the jitter estimate; with the
//       loop's power in lock W, the figure of merit fom_db.
//   nossclk_model step  --params P --start-ps S --bank B --ctl V|auto --cycles N --out F [--ptrim C]
//                       [--fll-off K --div-off M] [--start-df-mhz D]
//       the preset phase step of the transistor loop bench: table "t_s err_ps unwrapped_ps" at each sampling
//       instant from the detector's enable (helper loop and divider on, as in that bench).
//   nossclk_model logic --typ P --slow P --fast P [--kick-typ P --kick-slow P --kick-fast P]
//       the logic's self-checking bench: one line a case, then failures = N, cases = N and
//       misses = N (the kick table's listed misses, on the --kick-* params: no failures).
//   nossclk_model trim  --params P [--params P ...]
//       design aid for the gain trim: loop figures for every ptrim at the band the search picks.
//   nossclk_model kick  --params P --df-mhz D [--df-mhz D ...] [--dur-ns T] [--lol-cnt N] [--answer 0|1]
//                       [--trace F]
//       design aid for loss of lock: the loop's answer to frequency kicks, as the logic reads ss_win,
//       its cycle slips and the logic's verdict (--trace, with one --df-mhz: each clk read into F).
//   nossclk_model trace --params P [--reg A=V ...] [--fref F] [--series PHASE]
//       design aid for the cold start: per divider start phase, the time of each phase of the
//       sequencer and the frequency error where each FLL period ends (model/README.md).
// Figures are printed as `name = number`. Errors go to stderr with exit status 2 (bad input) or
// 1 (a figure could not be made); no figure is printed then.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "analysis.h"
#include "bench.h"
#include "linear.h"
#include "loop.h"
#include "noise.h"
#include "params.h"

using namespace nossclk;

namespace {

constexpr double PI = 3.14159265358979323846;

struct Args {
  std::map<std::string, std::vector<std::string>> kv;
  std::string get(const std::string& k) const {
    auto it = kv.find(k);
    if (it == kv.end() || it->second.empty()) throw ParamsError("option --" + k + " is required");
    if (it->second.size() > 1) throw ParamsError("option --" + k + " is repeated");
    return it->second[0];
  }
  std::string get(const std::string& k, const std::string& dflt) const { return kv.count(k) ? get(k) : dflt; }
  double num(const std::string& k) const {
    std::string s = get(k);
    char* e = nullptr;
    double v = std::strtod(s.c_str(), &e);
    if (e == s.c_str() || *e || !std::isfinite(v)) throw ParamsError("option --" + k + ": '" + s + "' is not a number");
    return v;
  }
  double num(const std::string& k, double d) const { return kv.count(k) ? num(k) : d; }
};

Args parse(int argc, char** argv, int from, const std::vector<std::string>& allowed) {
  Args a;
  for (int i = from; i < argc; ++i) {
    std::string s = argv[i];
    if (s.rfind("--", 0) != 0) throw ParamsError("unexpected argument '" + s + "'");
    std::string k = s.substr(2);
    bool ok = false;
    for (const auto& x : allowed) ok = ok || x == k;
    if (!ok) throw ParamsError("unknown option '" + s + "'");
    if (i + 1 >= argc) throw ParamsError("option '" + s + "' needs a value");
    a.kv[k].push_back(argv[++i]);
  }
  return a;
}

void fig(const char* name, double v) {
  if (!std::isfinite(v)) throw ParamsError(std::string("figure ") + name + " is not finite");
  std::printf("%s = %.6g\n", name, v);
}

int cmd_run(const Args& a) {
  Params p = read_params(a.get("params"));
  // the loop's power in lock (mW) for the figure of merit: the loop bench measures it on the
  // transistor loop (benches/loop.sh, power_mw); the block runs do not, so it is an option
  double power_mw = a.num("power-mw", -1);
  if (a.kv.count("power-mw") && !(power_mw > 0)) throw ParamsError("--power-mw must be positive");
  ColdStart cs = cold_start(p);
  if (!cs.locked) {
    std::fprintf(stderr, "nossclk_model: no lock within 60 us at corner %s\n", p.corner.c_str());
    return 1;
  }
  // the divider's phase at its start is not known: the cold start again for 16 start phases,
  // and lock_us is the worst of them (the first run above, phase 16 cycles, is one of them)
  // a start phase that never locks within 60 us leaves lock_us unprinted (the row then has no
  // figure and fails); the loop figures at the trimmed point are still given
  double lock_worst = cs.lock_us, lock_best = cs.lock_us;
  int no_lock = 0;
  for (int k = 0; k < 16; ++k) {
    ColdStart c = cold_start(p, 60e-6, 2.0 * k + 0.5);
    if (!c.locked) {
      std::fprintf(stderr, "nossclk_model: no lock within 60 us at corner %s with the divider started %.1f cycles in\n",
                   p.corner.c_str(), 2.0 * k + 0.5);
      ++no_lock;
      continue;
    }
    lock_worst = std::max(lock_worst, c.lock_us);
    lock_best = std::min(lock_best, c.lock_us);
  }
  if (!cs.trimmed) std::fprintf(stderr, "nossclk_model: warning: the trim did not finish (status 0x%02x)\n", cs.status);
  OperatingPoint op{cs.bank, cs.ptrim, cs.ctl};
  Linear lin(p, op);
  LoopFigures lf = lin.figures();
  double bwe = bw_event(p, op, 0.4 * lf.bw_z_hz, 2.5 * lf.bw_z_hz);
  JitterResult jr = jitter(p, lin);
  std::printf("# corner %s, params %s\n", p.corner.c_str(), p.source.c_str());
  std::printf("# bw_mhz, pm_deg: the sampled (z-domain) linear loop at the trimmed point; *_ct_*: the\n"
              "# continuous-time approximation; bw_event_mhz: a sine of phase injected into the event model\n");
  // which of the detector's tables each figure took (model/PARAMS.md, kss): measured at its code,
  // or the nearer code's current scaled by the pulse width
  auto gain_of = [&](int code) {
    const int t = p.kss_table_code(code);
    const char* key = t == p.kss_code ? "kss" : "kss_acq";
    char b[200];
    if (t == code) std::snprintf(b, sizeof b, "the %s table, measured at code %d", key, t);
    else std::snprintf(b, sizeof b, "the %s table of code %d, its current scaled by the pulse width tau(%d)/tau(%d)", key, t, code, t);
    return std::string(b);
  };
  std::printf("# kss: lock_us (the pulser at code %d from reset to lock) takes %s;\n", cs.ptrim_lock, gain_of(cs.ptrim_lock).c_str());
  std::printf("# the loop figures at the trimmed code %d take %s\n", cs.ptrim, gain_of(cs.ptrim).c_str());
  if (no_lock == 0) fig("lock_us", lock_worst);
  fig("lock_phases_without_lock", no_lock);
  fig("lock_best_us", lock_best);
  fig("trim_done", cs.trimmed ? 1 : 0);
  fig("bank_code", cs.bank);
  fig("ptrim_code", cs.ptrim);
  fig("band_step_counts", cs.step);
  fig("ctl_lock_v", cs.ctl);
  fig("kd_ua_per_rad", lf.kd_a_per_rad * 1e6);
  fig("kvco_mhz_per_v", lf.kvco_hz_per_v / 1e6);
  fig("tau_ps", lf.tau_s * 1e12);
  fig("fc_mhz", lf.fc_z_hz / 1e6);
  fig("bw_mhz", lf.bw_z_hz / 1e6);
  fig("pm_deg", lf.pm_z_deg);
  fig("peak_db", lf.peak_z_db);
  fig("bw_ct_mhz", lf.bw_hz / 1e6);
  fig("pm_ct_deg", lf.pm_deg);
  fig("bw_event_mhz", bwe / 1e6);
  fig("bw_event_diff_pct", 100 * (bwe - lf.bw_z_hz) / lf.bw_z_hz);
  fig("bw_ct_diff_pct", 100 * (lf.bw_hz - lf.bw_z_hz) / lf.bw_z_hz);
  fig("tail_err_ps", cs.tail_err_ps);
  for (const auto& s : jr.sources) fig(("jitter_" + s.name + "_ps").c_str(), s.jitter_s * 1e12);
  fig("jitter_ps", jr.total_s * 1e12);
  // the share of the jitter's power from the reference buffer's supply noise, which the block runs
  // assume (30 nV/rtHz), not measure
  fig("jitter_supply_share_pct", 100 * jr.supply_share);
  fig("jitter_ref_supply_share_pct", 100 * jr.ref_supply_share);
  // "Jitter Analysis and a Benchmarking Figure-of-Merit ...", Section V, eq. (34), from the model's
  // jitter estimate and the power given
  if (power_mw > 0) {
    fig("power_mw_given", power_mw);
    fig("fom_db", fom_pll_db(jr.total_s, power_mw));
  } else {
    std::printf("# fom_db: not made (no --power-mw: the loop's power in lock comes from the loop bench)\n");
  }
  if (a.kv.count("pn-table")) {
    std::ofstream t(a.get("pn-table"));
    if (!t) throw ParamsError("cannot write " + a.get("pn-table"));
    t << "# model estimate (from .noise and simulated sensitivities), corner " << p.corner << ", params " << p.source
      << "\n# L(f) in dBc/Hz at the output, by source, then the total\nf_hz";
    for (const auto& s : jr.sources) t << " " << s.name;
    t << " total\n";
    for (int i = 0; i <= 160; ++i) {
      double f = 1e4 * std::pow(1e4, i / 160.0);
      t << f;
      double tot = 0;
      for (const auto& s : jr.sources) {
        double v = s.psd(f);
        tot += v;
        t << " " << 10 * std::log10(v / 2);
      }
      t << " " << 10 * std::log10(tot / 2) << "\n";
    }
  }
  return 0;
}

int cmd_step(const Args& a) {
  // (the full params.txt, or the loop set's params_step.txt: benches/blockruns.sh, BLOCKRUNS_SET=loop)
  Params p = read_params(a.get("params"), ParamsUse::step);
  int bank = static_cast<int>(a.num("bank"));
  if (bank < 0 || bank > 15) throw ParamsError("--bank must be 0..15");
  int ptrim = static_cast<int>(a.num("ptrim", 8));
  if (ptrim < 0 || ptrim > 15) throw ParamsError("--ptrim must be 0..15");
  check_step(p, bank, ptrim);
  // --start-df-mhz D: the oscillator D MHz off 32 fref at the first enabled instant (the transistor
  // pass's own measured preset_df_mhz), by its control voltage through the band's tuning; it sets
  // ctl, so it goes with --ctl auto only
  const bool has_df = a.kv.count("start-df-mhz") > 0;
  const double start_df = has_df ? a.num("start-df-mhz") * 1e6 : 0.0;
  if (has_df && a.get("ctl") != "auto") throw ParamsError("--start-df-mhz sets ctl: it needs --ctl auto");
  double ctl = a.get("ctl") == "auto" ? p.ctl_for(bank, p.ftarget() + start_df, 0.0, p.vdd) : a.num("ctl");
  if (!std::isfinite(ctl))
    throw ParamsError("band " + std::to_string(bank) + " does not reach 32 fref" +
                      (has_df ? " + " + a.get("start-df-mhz") + " MHz" : std::string()));
  double start = a.num("start-ps") * 1e-12;
  // either side of lock; within half an oscillator period, so that the crossing the preset aims at
  // is the nearest one (the specification's steps lie within 20 ps)
  if (!(std::fabs(start) * p.freq(bank, ctl) < 0.5)) throw ParamsError("--start-ps must lie within half an oscillator period of 0");
  long cycles = static_cast<long>(a.num("cycles"));
  // --kss-mem M: the detector's memory in cycles (Loop::set_detector_memory), 0 without it
  const double kss_mem = a.num("kss-mem", 0.0);
  if (!(kss_mem >= 0 && kss_mem <= 4)) throw ParamsError("--kss-mem must lie within 0..4 cycles");
  long fll_off = static_cast<long>(a.num("fll-off", 0)), div_off = static_cast<long>(a.num("div-off", 0));
  StepRun run = step_run(p, bank, ptrim, ctl, start, cycles, fll_off, div_off, kss_mem);
  const double f = run.f_preset;
  std::ofstream o(a.get("out"));
  if (!o) throw ParamsError("cannot write " + a.get("out"));
  o << "# model step: corner " << p.corner << ", params " << p.source << ", bank " << bank << ", ctl " << ctl
    << " V, ptrim " << ptrim << ", start " << start * 1e12 << " ps, " << start_df / 1e6 << " MHz off 32 fref, fll_en off after cycle " << fll_off
    << ", div_en off after cycle " << div_off << " (0: never)\n"
    << "# err_ps: against the nearest rising crossing; unwrapped_ps: against the crossing the preset aimed at\n"
    << "t_s err_ps unwrapped_ps\n";
  char buf[64];
  std::vector<double> last;
  const auto& s = run.samples;
  for (size_t i = 0; i < s.size(); ++i) {
    // the crossing aimed at: 32 cycles a reference period on from the one the preset put at 0
    double unwrapped = -(s[i].ph - 32.0 * static_cast<double>(s[i].k - s[0].k)) / p.freq(bank, s[i].ctl) * 1e12;
    std::snprintf(buf, sizeof buf, "%.9e %.6f %.6f\n", s[i].t - s[0].t, s[i].err_s * 1e12, unwrapped);
    o << buf;
    if (i + 10 >= s.size()) last.push_back(s[i].err_s * 1e12);
  }
  double tail = worst_abs(last);
  long slips = 0;
  for (size_t i = 1; i < s.size(); ++i)
    slips += std::lround(std::fabs(std::round(s[i].ph - 32.0 * (s[i].k - s[0].k)) - std::round(s[i - 1].ph - 32.0 * (s[i - 1].k - s[0].k))));
  fig("step_cycles", static_cast<double>(s.size()));
  fig("start_err_ps", s.front().err_s * 1e12);
  fig("tail_err_ps", tail);
  fig("cycle_slips", static_cast<double>(slips));
  fig("preset_df_mhz", (f - p.ftarget()) / 1e6);
  fig("fll_pulses", static_cast<double>(run.fll_pulses));
  return 0;
}

int cmd_logic(const Args& a) {
  int failures = 0, cases = 0, misses = 0;
  std::vector<CaseResult> res;
  try {
    Params typ = read_params(a.get("typ")), slow = read_params(a.get("slow")), fast = read_params(a.get("fast"));
    int nk = static_cast<int>(a.kv.count("kick-typ") + a.kv.count("kick-slow") + a.kv.count("kick-fast"));
    if (nk != 0 && nk != 3) throw ParamsError("--kick-typ, --kick-slow and --kick-fast go together");
    if (nk == 3) {
      Params kt = read_params(a.get("kick-typ")), ks = read_params(a.get("kick-slow")), kf = read_params(a.get("kick-fast"));
      res = logic_bench(typ, slow, fast, &kt, &ks, &kf);
    } else {
      res = logic_bench(typ, slow, fast);
    }
  } catch (const ParamsError& e) {
    std::fprintf(stderr, "nossclk_model: %s\n", e.what());
    return 2;
  }
  for (const auto& r : res) {
    ++cases;
    bool ok = r.ran && r.failures.empty();
    if (!ok) ++failures;
    misses += static_cast<int>(r.misses.size());
    std::printf("case %-22s %s", r.name.c_str(), ok ? "pass" : "FAIL");
    if (!r.misses.empty()) std::printf(" (%d listed misses)", static_cast<int>(r.misses.size()));
    for (const auto& n : r.notes) std::printf("  (%s)", n.c_str());
    std::printf("\n");
    for (const auto& f : r.failures) std::printf("    - %s\n", f.c_str());
    for (const auto& m : r.misses) std::printf("    ~ listed miss: %s\n", m.c_str());
  }
  std::printf("failures = %d\ncases = %d\nmisses = %d\n", failures, cases, misses);
  return 0;
}

// emulate the bank search's windows at hold_v (counts floored), the final band (the nearer of f
// and f + 1), the step of the final pair (unquantised), and the trim's code by its rule
// (rtl/nossclk_trim.sv: TRIM_CODE_LOW on the bands 0..TRIM_BAND, TRIM_CODE below them)
constexpr int TRIM_CODE = 7, TRIM_CODE_LOW = 3, TRIM_BAND = 2;
struct TrimView {
  int band;
  double step;  // count(f) - count(f + 1) of the final pair at W, unquantised (14 and 15 if f = 15)
  int code;
};
TrimView search_view(const Params& p, int log2w) {
  const double W = std::ldexp(1.0, log2w);
  auto exact = [&](int b) { return 4 * W * p.freq(b, p.hold_v) / p.ftarget(); };
  auto count = [&](int b) { return std::floor(exact(b)); };
  int code = 0;
  for (int bit = 3; bit >= 0; --bit) {
    int trial = code | (1 << bit);
    if (count(trial) > 4 * W) code = trial;
  }
  int best = code;
  if (code < 15 && std::fabs(count(code + 1) - 4 * W) < std::fabs(count(code) - 4 * W)) best = code + 1;
  double step = code < 15 ? exact(code) - exact(code + 1) : exact(14) - exact(15);
  return {best, step, best <= TRIM_BAND ? TRIM_CODE_LOW : TRIM_CODE};
}

// the trim over the reference range: for every corner's params and every reference in
// 306.25..318.75 MHz, the band the search picks, the step of its final pair, the code the trim's
// rule gives, and the ptrim codes that keep the sampled loop within the rows (bw 2..5 MHz,
// pm >= 55 deg); "ok" when the rule's code is one of them
int cmd_trim_table(const Args& a) {
  auto it = a.kv.find("params");
  if (it == a.kv.end()) throw ParamsError("option --params is required");
  std::printf("# corner fref_mhz band step_counts code bw_mhz pm_deg codes_in_rows\n");
  for (const auto& path : it->second) {
    Params p0 = read_params(path);
    for (int i = 0; i <= 25; ++i) {
      Params p = p0;
      p.fref_hz = 306.25e6 + 0.5e6 * i;
      TrimView tv = search_view(p, 7);
      double ctl = locked_ctl(p, tv.band);
      if (!std::isfinite(ctl)) continue;
      int lo = 99, hi = -1;
      for (int c = 0; c < 16; ++c) {
        LoopFigures f = Linear(p, {tv.band, c, ctl}).figures();
        if (f.bw_z_hz >= 2e6 && f.bw_z_hz <= 5e6 && f.pm_z_deg >= 55) { lo = std::min(lo, c); hi = std::max(hi, c); }
      }
      LoopFigures f = Linear(p, {tv.band, tv.code, ctl}).figures();
      std::printf("%s %.2f %2d %5.2f %2d %6.3f %5.1f [%d,%d]%s\n", p0.corner.c_str(), p.fref_hz / 1e6, tv.band, tv.step, tv.code,
                  f.bw_z_hz / 1e6, f.pm_z_deg, lo, hi, (tv.code >= lo && tv.code <= hi) ? " ok" : " OUT");
    }
  }
  return 0;
}

int cmd_trim(const Args& a) {
  auto it = a.kv.find("params");
  if (it == a.kv.end()) throw ParamsError("option --params is required");
  for (const auto& path : it->second) {
    Params p = read_params(path);
    TrimView tv = search_view(p, 7);
    double ctl = locked_ctl(p, tv.band);
    std::printf("# corner %s (%s): search band %d, locked ctl %.3f V, step of the final pair %.2f counts at W = 128, the trim's code %d\n",
                p.corner.c_str(), path.c_str(), tv.band, ctl, tv.step, tv.code);
    std::printf("# ptrim tau_ps kd_ua bw_mhz pm_deg bw_ct_mhz pm_ct_deg\n");
    for (int c = 0; c < 16; ++c) {
      Linear lin(p, {tv.band, c, ctl});
      LoopFigures f = lin.figures();
      std::printf("%s %2d %6.1f %6.3f %6.3f %5.1f %6.3f %5.1f%s\n", p.corner.c_str(), c, f.tau_s * 1e12, f.kd_a_per_rad * 1e6,
                  f.bw_z_hz / 1e6, f.pm_z_deg, f.bw_hz / 1e6, f.pm_deg,
                  (f.bw_z_hz >= 2e6 && f.bw_z_hz <= 5e6 && f.pm_z_deg >= 55) ? "  ok" : "");
    }
  }
  return 0;
}


// the cold start's time per phase of the sequencer, for every divider start phase: the search's end
// (hold falls), each FLL and SS period (fll_en high, fll_en low with ss_en), the frequency error
// when each SS starts, and the lock
int cmd_trace(const Args& a) {
  Params p = read_params(a.get("params"));
  // --fref F: the same blocks at another reference (a sweep of the reference range)
  if (a.kv.count("fref")) p.fref_hz = a.num("fref");
  std::printf("# model trace: corner %s, params %s; times in us from the reset's release\n", p.corner.c_str(), p.source.c_str());
  std::printf("# phase search_end [fll_on fll_off df_at_ss_mhz]... lock_us\n");
  double worst = 0;
  for (int k = -1; k < 16; ++k) {
    double off = k < 0 ? 16.0 : 2.0 * k + 0.5;
    Harness h(p);
    h.loop().set_divider_origin_offset(off);
    h.loop().record(true);
    h.power_on();
    // register writes before the search's first window (design exploration): --reg ADDR=VALUE
    if (a.kv.count("reg"))
      for (const auto& w : a.kv.at("reg")) {
        unsigned ad = 0, v = 0;
        if (std::sscanf(w.c_str(), "%u=%u", &ad, &v) != 2 || ad > 15 || v > 255) throw ParamsError("--reg wants ADDR=VALUE");
        h.write(static_cast<uint8_t>(ad), static_cast<uint8_t>(v));
      }
    h.flush_writes(h.loop().t() + 1e-6);
    bool locked = h.run_until_lock(60e-6);
    const double t0 = h.t_release();
    const auto& s = h.loop().samples();
    auto df_at = [&](double t, int bank) {
      // the frequency at the reference sample nearest t
      size_t lo = 0, hi = s.size();
      while (hi - lo > 1) {
        size_t m = (lo + hi) / 2;
        if (s[m].t <= t) lo = m; else hi = m;
      }
      return s.empty() ? 0.0 : (p.freq(bank, s[lo].ctl) - p.ftarget()) / 1e6;
    };
    if (a.kv.count("series")) {
      // one row every 32 reference cycles: t_us ss_en df_mhz ctl_v err_ps, then the share below
      if (std::fabs(off - a.num("series")) > 1e-9) continue;
      // the last column: the share of the 32 cycles with the lock comparator's window out (ss_win high)
      long n = 0, hi = 0;
      for (const auto& r : s) {
        hi += p.outside_lock_window(r.theta);
        if (++n % 32) continue;
        std::printf("%8.3f %d %+8.3f %.4f %+8.2f %5.2f\n", (r.t - t0) * 1e6, r.ss_en ? 1 : 0,
                    (p.freq(h.loop().controls().bank, r.ctl) - p.ftarget()) / 1e6, r.ctl, r.err_s * 1e12, hi / 32.0);
        hi = 0;
      }
    }
    std::printf("%5.1f", off);
    worst = std::max(worst, locked ? (h.t_lock_rise() - t0) * 1e6 : 1e9);
    bool first = true;
    for (const auto& tr : h.loop().transitions()) {
      if (tr.t > t0 && tr.before.hold && !tr.after.hold && first) { std::printf("  srch %6.3f", (tr.t - t0) * 1e6); first = false; }
      if (!tr.before.fll_en && tr.after.fll_en) std::printf("  fll %6.3f", (tr.t - t0) * 1e6);
      if (tr.before.fll_en && !tr.after.fll_en) std::printf("-%6.3f ss(df %+6.2f)", (tr.t - t0) * 1e6, df_at(tr.t, tr.after.bank));
    }
    if (locked) std::printf("  lock %6.3f", (h.t_lock_rise() - t0) * 1e6); else std::printf("  NO LOCK");
    std::printf("  bank %d\n", h.loop().controls().bank);
  }
  if (!a.kv.count("series")) std::printf("worst_lock_us = %.4g\n", worst);
  return 0;
}


// the loop's answer to a frequency kick of the oscillator (df for dur, 15 us after the lock, the
// trim done): the lock comparator as the logic reads it (ss_win at each clk rising edge), for every
// kick size given. By default the logic's outputs are held from the kick on, so the loop gives its
// own answer and the logic only its verdict (when its lol pin rose); --answer 1 lets it act. Per
// kick: the longest run of reads out of the window (clk cycles), the reads out of the window in
// all, the largest score of half reads (+2 out, -1 in), the largest |error| (ps), the cycle slips
// (the crossing the loop holds 3 us after the kick against the one before it; during the offset;
// the first slip's time in it, and after its end), whether lock was held, and the lol pin's rise.
int cmd_kick(const Args& a) {
  Params p = read_params(a.get("params"));
  double dur = a.num("dur-ns", 100) * 1e-9;
  if (!(dur > 0) || dur > 10e-6) throw ParamsError("--dur-ns must be in (0, 10000]");
  auto it = a.kv.find("df-mhz");
  if (it == a.kv.end()) throw ParamsError("option --df-mhz is required (one or more)");
  if (a.kv.count("trace") && it->second.size() != 1) throw ParamsError("--trace takes one --df-mhz");
  std::vector<double> dfs;
  for (const auto& v : it->second) {
    char* e = nullptr;
    double df = std::strtod(v.c_str(), &e) * 1e6;
    if (e == v.c_str() || *e || !std::isfinite(df)) throw ParamsError("--df-mhz: '" + v + "' is not a number");
    dfs.push_back(df);
  }
  int lol_cnt = static_cast<int>(a.num("lol-cnt", -1));
  if (a.kv.count("lol-cnt") && (lol_cnt < 0 || lol_cnt > 255)) throw ParamsError("--lol-cnt must be 0..255");
  std::string ans = a.get("answer", "0");
  if (ans != "0" && ans != "1") throw ParamsError("--answer must be 0 or 1");
  bool answer = ans == "1";
  std::vector<KickResponse> res;
  for (double df : dfs) {
    res.push_back(kick_response(p, df, dur, lol_cnt, answer, a.get("trace", "")));
    if (!res.back().locked) throw std::runtime_error("no lock before the kick at corner " + p.corner);
  }
  char cnt[32];
  if (lol_cnt < 0) std::snprintf(cnt, sizeof cnt, "its reset value");
  else std::snprintf(cnt, sizeof cnt, "%d", lol_cnt);
  std::printf("# kick: corner %s, params %s, kick length %.0f ns, LOL_CNT %s, %s\n", p.corner.c_str(), p.source.c_str(),
              dur * 1e9, cnt, answer ? "the logic answers a loss of lock" : "the logic's outputs held from the kick on (its verdict only)");
  std::printf("# df_mhz longest_out_run_clk out_reads peak_score_half_reads peak_err_ps slips lock_held lol_us"
              " slips_in slip_in_us slip_after_us\n");
  for (size_t i = 0; i < dfs.size(); ++i) {
    const KickResponse& r = res[i];
    std::printf("%8.3f %4d %5d %5d %8.2f %3ld %d %7.3f %5ld %7.3f %7.3f\n", dfs[i] / 1e6, r.longest_run, r.out_reads, r.peak_score,
                r.peak_err_ps, r.slips, r.lock_held ? 1 : 0, r.t_lol * 1e6, r.slips_in, r.t_slip_in * 1e6, r.t_slip_after * 1e6);
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: nossclk_model run|step|logic|trim|trim-table|trace ... (see model/README.md)\n");
    return 2;
  }
  std::string cmd = argv[1];
  try {
    if (cmd == "run") return cmd_run(parse(argc, argv, 2, {"params", "pn-table", "power-mw"}));
    if (cmd == "step")
      return cmd_step(parse(argc, argv, 2, {"params", "start-ps", "bank", "ctl", "cycles", "out", "ptrim", "fll-off", "div-off", "start-df-mhz", "kss-mem"}));
    if (cmd == "logic") return cmd_logic(parse(argc, argv, 2, {"typ", "slow", "fast", "kick-typ", "kick-slow", "kick-fast"}));
    if (cmd == "trim") return cmd_trim(parse(argc, argv, 2, {"params"}));
    if (cmd == "trace") return cmd_trace(parse(argc, argv, 2, {"params", "reg", "series", "fref"}));
    if (cmd == "kick") return cmd_kick(parse(argc, argv, 2, {"params", "df-mhz", "dur-ns", "lol-cnt", "answer", "trace"}));
    if (cmd == "trim-table") return cmd_trim_table(parse(argc, argv, 2, {"params"}));
    std::fprintf(stderr, "nossclk_model: unknown command '%s'\n", cmd.c_str());
    return 2;
  } catch (const ParamsError& e) {
    std::fprintf(stderr, "nossclk_model: error: %s\n", e.what());
    return 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "nossclk_model: error: %s\n", e.what());
    return 1;
  }
}
