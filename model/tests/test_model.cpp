// Tests of the loop model's parts (make -C model test). Each check has a known answer tight
// enough to catch a factor of 2 or a sign; the last line is "N passed, M failed".
// Arguments: the scratch folder (build/model/tests) and tests/cases/model.
#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.h"
#include "filter.h"
#include "linear.h"
#include "loop.h"
#include "noise.h"
#include "params.h"

using namespace nossclk;

namespace {
int passed = 0, failed = 0;
constexpr double PI = 3.14159265358979323846;

void check(bool ok, const std::string& what) {
  if (ok) ++passed; else { ++failed; std::printf("FAIL: %s\n", what.c_str()); }
}
void near(double got, double want, double tol, const std::string& what) {
  bool ok = std::isfinite(got) && std::fabs(got - want) <= tol;
  char b[256];
  std::snprintf(b, sizeof b, "%s: got %.9g, want %.9g +- %.3g", what.c_str(), got, want, tol);
  check(ok, b);
}
void near_rel(double got, double want, double rel, const std::string& what) {
  near(got, want, std::fabs(want) * rel, what);
}
bool throws(const std::function<void()>& fn, const std::string& must_contain = "") {
  try { fn(); } catch (const ParamsError& e) {
    return must_contain.empty() || std::string(e.what()).find(must_contain) != std::string::npos;
  }
  return false;
}
std::string replace_line(const std::string& text, const std::string& key, const std::string& with) {
  std::istringstream in(text);
  std::string line, out;
  bool done = false;
  while (std::getline(in, line)) {
    if (!done && line.rfind(key + " ", 0) == 0) { out += with + "\n"; done = true; continue; }
    out += line + "\n";
  }
  return out;
}
// the loop set's file (benches/blockruns.sh, BLOCKRUNS_SET=loop): one band's tune lines, no
// div_start_s and no acquisition table (kss_acq_code, kss_acq), the other lines as given
std::string loop_set(const std::string& text, int band) {
  std::istringstream in(text);
  std::string line, out;
  const std::string keep = "tune " + std::to_string(band) + " ";
  while (std::getline(in, line)) {
    if (line.rfind("tune ", 0) == 0 && line.rfind(keep, 0) != 0) continue;
    if (line.rfind("div_start_s ", 0) == 0) continue;
    if (line.rfind("kss_acq ", 0) == 0 || line.rfind("kss_acq_code ", 0) == 0) continue;  // (the loop set has no acquisition table)
    out += line + "\n";
  }
  return out;
}

// ---- the filter's exact solution ----
void test_filter() {
  const double R = 12e3, C1 = 20e-12, C2 = 1.5e-12, I = 1e-6;
  Filter f(R, C1, C2, 20e3, 0.6);
  // known answer, from rest, hold open: v(t) = (I t + I R C1^2/(C1+C2) (1 - e^{-t/tf}))/(C1+C2),
  // tf = R C1 C2/(C1+C2)
  const double ct = C1 + C2, tf = R * C1 * C2 / ct;
  for (double t : {1e-9, 10e-9, 200e-9, 2e-6}) {
    double want = (I * t + I * R * C1 * C1 / ct * (1 - std::exp(-t / tf))) / ct;
    FilterState x = f.step({0, 0}, I, t, false);
    near_rel(x.v, want, 1e-9, "filter: v after " + std::to_string(t) + " s of 1 uA into R-C1 || C2");
    double want_v1 = (I * t - C2 * I * R * C1 / ct * (1 - std::exp(-t / tf))) / ct;
    near_rel(x.v1, want_v1, 1e-9, "filter: v1 after " + std::to_string(t) + " s");
    // the integral of v, against its closed form
    double iw = (I * t * t / 2 + I * R * C1 * C1 / ct * (t - tf * (1 - std::exp(-t / tf)))) / ct;
    near_rel(f.integral_v({0, 0}, I, t, false), iw, 1e-8, "filter: integral of v over " + std::to_string(t) + " s");
  }
  // a negative current gives the mirror image (a sign slip fails this)
  near(f.step({0, 0}, -I, 10e-9, false).v, -f.step({0, 0}, I, 10e-9, false).v, 1e-15, "filter: odd in the current");
  // charge is conserved with the hold open: C1 v1 + C2 v = I t
  FilterState y = f.step({0.3, 0.5}, 2e-6, 37e-9, false);
  near_rel(C1 * y.v1 + C2 * y.v, C1 * 0.5 + C2 * 0.3 + 2e-6 * 37e-9, 1e-12, "filter: charge balance");
  // the hold switch: ctl settles to v_h + I R_h and v1 follows it
  FilterState h = f.step({0.0, 0.0}, 1e-6, 50e-6, true);
  near(h.v, 0.6 + 1e-6 * 20e3, 1e-9, "filter: held ctl goes to v_h + I R_h");
  near(h.v1, h.v, 1e-9, "filter: held v1 follows ctl");
  // with the hold, the slow time constant is about R_h (C1 + C2) (R << R_h is not the case: check
  // against a fine Euler integration instead)
  {
    double v = 0.2, v1 = 0.9, dt = 1e-13;
    for (int i = 0; i < 20000; ++i) {  // 2 ns
      double iv = (v - v1) / R;
      double dv = (I - iv - (v - 0.6) / 20e3) / C2, dv1 = iv / C1;
      v += dv * dt;
      v1 += dv1 * dt;
    }
    FilterState e = f.step({0.2, 0.9}, I, 2e-9, true);
    near(e.v, v, 2e-5, "filter: held step against Euler (v)");
    near(e.v1, v1, 2e-5, "filter: held step against Euler (v1)");
  }
}

// ---- a textbook second-order loop ----
void test_textbook() {
  // C2 -> 0: G = Kd Kv (1 + s R C1)/(s^2 C1), wn = sqrt(Kd Kv/C1), zeta = R C1 wn/2.
  // With zeta = 1/sqrt(2): wc = wn sqrt(1 + sqrt(2)), PM = atan(2 zeta wc/wn) = 65.53 deg,
  // w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2.0582 wn.
  const double fn = 1e6, wn = 2 * PI * fn, zeta = 1 / std::sqrt(2.0), C1 = 20e-12;
  const double kvco = 200e6, kv = 2 * PI * kvco;
  const double kd = wn * wn * C1 / kv, R = 2 * zeta / (wn * C1);
  const double tref = 1e-10;  // fref = 10 GHz, 10^4 times fn, so the sampled form matches too
  const double tau = 1e-11, kss = kd * tref / tau;
  Linear lin(kd, kvco, R, C1, 1e-19, tref, tau, kss);
  LoopFigures f = lin.figures();
  near_rel(f.fc_hz, fn * std::sqrt(1 + std::sqrt(2.0)), 2e-3, "textbook loop: crossover");
  near(f.pm_deg, std::atan(2 * zeta * std::sqrt(1 + std::sqrt(2.0))) * 180 / PI, 0.1, "textbook loop: phase margin");
  near_rel(f.bw_hz, fn * std::sqrt(2 + std::sqrt(5.0)), 2e-3, "textbook loop: -3 dB bandwidth");
  near_rel(f.bw_z_hz, f.bw_hz, 5e-3, "textbook loop: sampled form at 10^4 fn agrees");
  near(f.pm_z_deg, f.pm_deg, 0.5, "textbook loop: sampled phase margin agrees");
  // a loop with twice the gain has a higher bandwidth (a factor-2 slip in Kd moves it by >20 %)
  Linear lin2(2 * kd, kvco, R, C1, 1e-19, tref, tau, kss * 2);
  check(lin2.figures().bw_hz > 1.2 * f.bw_hz, "textbook loop: twice the gain widens the loop");
  // the sampled form departs from the continuous one as fn nears fref: at fref = 20 fn the
  // sampling delay costs phase margin
  Linear slow(kd, kvco, R, C1, 1e-19, 1 / (20 * fn), 1e-9, kd / (20 * fn) / 1e-9);
  check(slow.figures().pm_z_deg < slow.figures().pm_deg - 3, "textbook loop: sampling at 20 fn costs phase margin");
}

// ---- params: the tune table and the reader's faults ----
const char* kMini = R"(# test params
corner typ
fref_hz 312.5e6
vdd 1.2
vcc 1.5
temp_c 27
hold_v 0.6
kss_code 8
kss 0.2 1e-5 0
kss 1.0 2e-5 1e-7
kss_acq_code 14
kss_acq 0.2 3e-5 1e-7
kss_acq 1.0 5e-5 -3e-7
lpf_r_ohm 12e3
lpf_c1_f 20e-12
lpf_c2_f 1.5e-12
ctl_extra_f 0.1e-12
fll_i_up_a 60e-6
fll_i_dn_a 60e-6
fll_dead_zone_s 1.6e-9
lock_window_lo_s -2e-12
lock_window_hi_s 2e-12
lock_held_zero_s 0
div_start_s 2e-9
)";
std::string mini_with_tune(bool descending) {
  std::string s = kMini;
  for (int c = 0; c < 16; ++c) {
    char b[64];
    std::snprintf(b, sizeof b, "tau %d %.6g\n", c, (160 + 30 * c) * 1e-12);
    s += b;
  }
  for (int b = 0; b < 16; ++b) {
    double base = 10.7e9 - b * 85e6;
    if (b == 3) {  // a kinked band: 100 MHz/V up to 0.6 V, 300 MHz/V above
      std::string lo = "tune 3 0.2 " + std::to_string(base) + "\n";
      std::string mid = "tune 3 0.6 " + std::to_string(base + 40e6) + "\n";
      std::string hi = "tune 3 1.0 " + std::to_string(base + 160e6) + "\n";
      s += descending ? hi + mid + lo : lo + mid + hi;
    } else {
      s += "tune " + std::to_string(b) + " 0.2 " + std::to_string(base) + "\n";
      s += "tune " + std::to_string(b) + " 1.0 " + std::to_string(base + 160e6) + "\n";
    }
  }
  return s;
}

void test_params() {
  for (bool desc : {false, true}) {
    std::string tag = desc ? " (points given high to low)" : " (points given low to high)";
    Params p = parse_params(mini_with_tune(desc), "mini");
    near(p.freq(3, 0.4), 10.7e9 - 3 * 85e6 + 20e6, 1.0, "tune: band 3 at 0.4 V" + tag);
    near(p.freq(3, 0.8), 10.7e9 - 3 * 85e6 + 40e6 + 60e6, 1.0, "tune: band 3 at 0.8 V" + tag);
    near(p.kvco(3, 0.4), 100e6, 1e-3, "tune: Kvco of band 3 below the kink" + tag);
    near(p.kvco(3, 0.9), 300e6, 1e-3, "tune: Kvco of band 3 above the kink" + tag);
    near(p.freq(3, 1.1), 10.7e9 - 3 * 85e6 + 190e6, 1.0, "tune: extrapolated past 1.0 V" + tag);
    near(p.ctl_for(3, 10.7e9 - 3 * 85e6 + 100e6), 0.8, 1e-9, "tune: ctl for a frequency" + tag);
    near(p.kss_at(0.6, 8), 1.5e-5, 1e-12, "kss: interpolated" + tag);
    near(p.ioff_at(1.4, 8), 1e-7, 1e-15, "kss: offset held past the table" + tag);
    // two control voltages (the loop set's pair): held at the low end below the table, not extrapolated
    near(p.kss_at(0.05, 8), 1e-5, 1e-15, "kss: held below a table of two" + tag);
    near(p.kss_at(1.3, 8), 2e-5, 1e-15, "kss: held above a table of two" + tag);
    near(p.ioff_at(0.05, 8), 0, 1e-15, "kss: offset held below a table of two" + tag);
    // the acquisition's table at its code: 3e-5 .. 5e-5 A/rad, 1e-7 .. -3e-7 A over 0.2 .. 1.0 V
    near(p.kss_at(0.6, 14), 4e-5, 1e-15, "kss: the acquisition's table at code 14, 4e-5 at 0.6 V" + tag);
    near(p.ioff_at(0.6, 14), -1e-7, 1e-18, "kss: the acquisition's offset at code 14, -1e-7 A at 0.6 V" + tag);
    near(p.kss_at(1.3, 14), 5e-5, 1e-15, "kss: the acquisition's table held above its end" + tag);
  }
  {
    // the table each code takes: its own at kss_code (8) and kss_acq_code (14), else the nearer
    // code's (midway, code 11: kss_code's); the current as measured there (4e-5 or 1.5e-5 at 0.6 V)
    Params p = parse_params(mini_with_tune(false), "mini");
    const int want_code[16] = {8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 14, 14, 14, 14};
    bool codes_ok = true;
    for (int c = 0; c < 16; ++c) codes_ok = codes_ok && p.kss_table_code(c) == want_code[c];
    check(codes_ok, "kss: codes 0 .. 11 take kss_code 8's table, 12 .. 15 kss_acq_code 14's (11 midway: kss_code's)");
    near(p.kss_at(0.6, 12), 4e-5, 1e-15, "kss: code 12 takes the acquisition's current (nearer 14)");
    near(p.kss_at(0.6, 10), 1.5e-5, 1e-15, "kss: code 10 takes the trimmed table's current (nearer 8)");
    near(p.kss_at(0.6, 11), 1.5e-5, 1e-15, "kss: code 11, midway, takes kss_code's");
    // the pump's current at 0.3 rad: kss (sin 0.3 - sin z) / cos z, z = -ioff/kss, from each table
    const double z14 = 1e-7 / 4e-5, z8 = -0.5e-7 / 1.5e-5;
    near_rel(p.pump_current(0.6, 0.3, 14), 4e-5 * (std::sin(0.3) - std::sin(z14)) / std::cos(z14), 1e-12,
             "kss: the pump's current at code 14 from the acquisition's table");
    near_rel(p.pump_current(0.6, 0.3, 7), 1.5e-5 * (std::sin(0.3) - std::sin(z8)) / std::cos(z8), 1e-12,
             "kss: the pump's current at code 7 from the trimmed table");
    // the tables follow their code keys: with the two codes swapped, code 14 takes the kss lines
    std::string sw = replace_line(replace_line(mini_with_tune(false), "kss_code", "kss_code 14"), "kss_acq_code", "kss_acq_code 8");
    Params q = parse_params(sw, "swapped");
    near(q.kss_at(0.6, 14), 1.5e-5, 1e-15, "kss: with the code keys swapped, code 14 takes the kss lines");
    near(q.kss_at(0.6, 8), 4e-5, 1e-15, "kss: with the code keys swapped, code 8 takes the kss_acq lines");
    // no acquisition table (the step's use only): every code takes the kss lines
    std::string none = replace_line(replace_line(replace_line(mini_with_tune(false), "kss_acq_code", "# none"), "kss_acq", "# none"),
                                    "kss_acq", "# none");
    Params r = parse_params(none, "none", ParamsUse::step);
    check(r.kss_table_code(14) == 8 && r.kss_acq.empty(), "kss: without an acquisition table code 14 takes kss_code's");
    near(r.kss_at(0.6, 14), 1.5e-5, 1e-15, "kss: without an acquisition table, code 14 takes the kss current");
  }
  std::string good = mini_with_tune(false);
  check(!throws([&] { parse_params(good, "good"); }), "params: the good file parses");
  check(throws([&] { parse_params(replace_line(good, "lpf_c1_f", "# none"), "m"); }, "lpf_c1_f"),
        "params: a missing key fails and names it");
  check(throws([&] { parse_params(good + "lpf_c3_f 1e-12\n", "u"); }, "unknown key"), "params: an unknown key fails");
  check(throws([&] { parse_params(replace_line(good, "lpf_r_ohm", "lpf_r_ohm nan"), "n"); }), "params: nan fails");
  check(throws([&] { parse_params(replace_line(good, "vdd", "vdd inf"), "n"); }), "params: inf fails");
  check(throws([&] { parse_params(replace_line(good, "vdd", "vdd 1.2x"), "g"); }), "params: a garbled number fails");
  check(throws([&] { parse_params(good + "vdd 1.2\n", "r"); }, "repeated"), "params: a repeated key fails");
  check(throws([&] { parse_params(replace_line(good, "tau 5", "# none"), "t"); }, "tau"), "params: a missing trim code fails");
  check(throws([&] { parse_params(replace_line(good, "tune 4", "# none"), "b"); }), "params: a band with one point fails");
  check(throws([&] { parse_params(replace_line(good, "kss 0.2", "kss 0.2 1e-5"), "c"); }, "values"),
        "params: a short line fails");
  check(throws([&] { read_params("/nonexistent/params.txt"); }, "cannot open"), "params: a missing file fails");
  // kss_code: the pulser's code of the kss runs, required, one trim code with a tau
  check(parse_params(good, "good").kss_code == 8 && parse_params(replace_line(good, "kss_code", "kss_code 6"), "k").kss_code == 6,
        "params: kss_code reads back (8, and 6)");
  check(throws([&] { parse_params(replace_line(good, "kss_code", "# none"), "k"); }, "kss_code"),
        "params: a file without kss_code fails and names it");
  check(throws([&] { parse_params(replace_line(good, "kss_code", "# none"), "k", ParamsUse::step); }, "kss_code"),
        "params: the step's use refuses a file without kss_code too");
  for (const char* bad : {"kss_code 16", "kss_code -1", "kss_code 7.5", "kss_code x", "kss_code 7 8", "kss_code"})
    check(throws([&] { parse_params(replace_line(good, "kss_code", bad), "k"); }), std::string("params: '") + bad + "' fails");
  check(throws([&] { parse_params(good + "kss_code 8\n", "k"); }, "repeated"), "params: a repeated kss_code fails");
  check(throws([&] { parse_params(replace_line(replace_line(loop_set(good, 3), "kss_code", "kss_code 5"), "tau 5", "# none"), "k",
                                  ParamsUse::step); }, "kss_code 5"),
        "params: a kss_code without its tau fails");
  // the acquisition's table: required by every use but the step's; both keys or neither; its
  // code one trim code with a tau, not kss_code; its lines as kss's
  {
    auto drop = [](std::string t, const std::string& k) { while (t.find("\n" + k + " ") != std::string::npos) t = replace_line(t, k, "# none"); return t; };
    const std::string nocode = drop(good, "kss_acq_code"), nolines = drop(good, "kss_acq"), neither = drop(nolines, "kss_acq_code");
    check(parse_params(good, "good").kss_acq_code == 14 && parse_params(good, "good").kss_acq.size() == 2, "params: kss_acq_code and kss_acq read back");
    check(throws([&] { parse_params(neither, "a"); }, "kss_acq_code"), "params: the full use refuses a file without the acquisition's table, naming kss_acq_code");
    check(!throws([&] { parse_params(neither, "a", ParamsUse::step); }), "params: the step's use takes a file without the acquisition's table");
    check(throws([&] { parse_params(nocode, "a"); }, "without kss_acq_code"), "params: kss_acq lines without kss_acq_code fail");
    check(throws([&] { parse_params(nocode, "a", ParamsUse::step); }, "without kss_acq_code"), "params: the step refuses kss_acq lines without their code");
    check(throws([&] { parse_params(nolines, "a"); }, "without kss_acq lines"), "params: kss_acq_code without kss_acq lines fails");
    for (const char* bad : {"kss_acq_code 16", "kss_acq_code -1", "kss_acq_code 14.5", "kss_acq_code x", "kss_acq_code 14 15", "kss_acq_code"})
      check(throws([&] { parse_params(replace_line(good, "kss_acq_code", bad), "a"); }), std::string("params: '") + bad + "' fails");
    check(throws([&] { parse_params(good + "kss_acq_code 14\n", "a"); }, "repeated"), "params: a repeated kss_acq_code fails");
    check(throws([&] { parse_params(replace_line(good, "kss_acq_code", "kss_acq_code 8"), "a"); }, "two tables"),
          "params: kss_acq_code equal to kss_code fails");
    check(throws([&] { parse_params(replace_line(loop_set(good, 3), "tau 14", "# none") + "kss_acq_code 14\nkss_acq 0.6 3e-5 0\n", "a",
                                    ParamsUse::step); }, "kss_acq_code 14"),
          "params: a kss_acq_code without its tau fails");
    for (const char* bad : {"kss_acq 0.2 3e-5", "kss_acq 0.2 3e-5x 1e-7", "kss_acq 0.2 nan 1e-7", "kss_acq 0.2 3e-5 1e-7 1"})
      check(throws([&] { parse_params(replace_line(good, "kss_acq", bad), "a"); }), std::string("params: '") + bad + "' fails");
    check(throws([&] { parse_params(replace_line(good, "kss_acq", "kss_acq 1.0 3e-5 1e-7"), "a"); }, "kss_acq repeats ctl"),
          "params: kss_acq repeating a control voltage fails");
    check(throws([&] { parse_params(replace_line(good, "kss_acq", "kss_acq 0.2 -3e-5 1e-7"), "a"); }, "kss_acq"),
          "params: a negative kss_acq fails");
    check(throws([&] { parse_params(replace_line(good, "kss_acq", "kss_acq 0.2 1e-5 1.6e-5"), "a"); }, "pi/2"),
          "params: a kss_acq line with its zero beyond pi/2 fails");
  }
  // the detector's zero -ioff/kss at or beyond pi/2 rad, either sign, fails; 1.5 rad reads
  check(throws([&] { parse_params(replace_line(good, "kss 0.2", "kss 0.2 1e-5 -1.6e-5"), "z"); }, "pi/2"),
        "params: a detector's zero of +1.6 rad fails");
  check(throws([&] { parse_params(replace_line(good, "kss 0.2", "kss 0.2 1e-5 1.6e-5"), "z"); }, "pi/2"),
        "params: a detector's zero of -1.6 rad fails");
  check(!throws([&] { parse_params(replace_line(good, "kss 0.2", "kss 0.2 1e-5 -1.5e-5"), "z"); }),
        "params: a detector's zero of +1.5 rad reads");
  // the lock window's keys: all three required, lo below hi, the held zero between them, one number
  // each; the old half-width key is refused by name
  {
    Params w = parse_params(good, "good");
    near(w.lock_window_lo_s, -2e-12, 1e-24, "params: lock_window_lo_s read");
    near(w.lock_window_hi_s, 2e-12, 1e-24, "params: lock_window_hi_s read");
    for (const char* k : {"lock_window_lo_s", "lock_window_hi_s", "lock_held_zero_s"}) {
      check(throws([&] { parse_params(replace_line(good, k, "# none"), "w"); }, k), std::string("params: a missing ") + k + " fails");
      check(throws([&] { parse_params(replace_line(good, k, std::string(k) + " 1e-13x"), "w"); }, k),
            std::string("params: a garbled ") + k + " fails");
      check(throws([&] { parse_params(replace_line(good, k, std::string(k) + " -1e-13 1e-13"), "w"); }, "values"),
            std::string("params: ") + k + " with two values fails");
      check(throws([&] { parse_params(replace_line(good, k, std::string(k) + " nan"), "w"); }), std::string("params: ") + k + " nan fails");
    }
    std::string sw = replace_line(replace_line(good, "lock_window_lo_s", "lock_window_lo_s 2e-12"), "lock_window_hi_s", "lock_window_hi_s -2e-12");
    check(throws([&] { parse_params(sw, "w"); }, "must lie below"), "params: a swapped lock window (lo above hi) fails");
    check(throws([&] { parse_params(replace_line(good, "lock_window_hi_s", "lock_window_hi_s -2e-12"), "w"); }, "must lie below"),
          "params: a lock window of no width (lo = hi) fails");
    for (const char* z : {"lock_held_zero_s 3e-12", "lock_held_zero_s -3e-12", "lock_held_zero_s 2e-12"})
      check(throws([&] { parse_params(replace_line(good, "lock_held_zero_s", z), "w"); }, "between the lock window's edges"),
            std::string("params: a held zero outside the window fails (") + z + ")");
    check(throws([&] { parse_params(replace_line(good, "lock_window_lo_s", "lock_window_s 2e-12"), "w"); }, "replaced by lock_window_lo_s"),
          "params: the old key lock_window_s is refused by name");
  }
  // the comparator's decision with an off-centre window, lo = -10 ps, hi = +2 ps, held zero at 0,
  // at 32 fref = 10 GHz: the held sine sin(theta) against 2 pi f lo = -0.6283 and 2 pi f hi = +0.1257
  auto win = [&](const char* lo, const char* hi, const char* z) {
    return parse_params(replace_line(replace_line(replace_line(good, "lock_window_lo_s", std::string("lock_window_lo_s ") + lo),
                                                  "lock_window_hi_s", std::string("lock_window_hi_s ") + hi),
                                     "lock_held_zero_s", std::string("lock_held_zero_s ") + z),
                        "w");
  };
  {
    Params w = win("-10e-12", "2e-12", "0");
    const double r = 2 * PI * w.ftarget() * 1e-12;  // rad a ps
    near(w.ftarget(), 10e9, 1, "window: the mini file's 32 fref is 10 GHz");
    check(w.outside_lock_window(5 * r), "window: +5 ps lies outside lo -10 .. hi +2 ps (a symmetric window of 6 ps reads it inside)");
    check(!w.outside_lock_window(-5 * r), "window: -5 ps lies inside lo -10 .. hi +2 ps");
    check(!w.outside_lock_window(1.9 * r) && w.outside_lock_window(2.1 * r), "window: the upper edge at +2 ps (1.9 in, 2.1 out)");
    // the keys are the thresholds over the held line's slope; the held sine reaches the lower one
    // at asin(2 pi f lo) / (2 pi f) = -10.81 ps, not at -10 ps (a line through the edge would)
    check(!w.outside_lock_window(-10.7 * r) && w.outside_lock_window(-10.9 * r),
          "window: the held sine crosses the lower threshold at -10.81 ps (-10.7 in, -10.9 out)");
    // far from lock: the held sine against the thresholds, never a phase. theta = pi - 5 ps of
    // phase has sin = sin(5 ps): outside on the upper side; both peaks are outside; and an edge
    // beyond the peak (hi 20 ps: 2 pi f hi = 1.257) never trips
    check(w.outside_lock_window(PI - 5 * r) && !w.outside_lock_window(PI + 5 * r),
          "window: pi -+ 5 ps read as the sine of +-5 ps (outside above, inside below)");
    check(w.outside_lock_window(PI / 2) && w.outside_lock_window(-PI / 2), "window: both peaks of the held sine are outside");
    check(!win("-10e-12", "20e-12", "0").outside_lock_window(PI / 2), "window: an upper edge beyond the held peak never trips");
    // the share of a uniform phase inside: (asin(2 pi f hi) - asin(2 pi f lo)) / pi = 0.25636 (the old
    // form |sin theta| <= sin(2 pi f 6 ps), the same width about zero: 0.24)
    const int n = 200000;
    int in = 0;
    for (int i = 0; i < n; ++i) in += !w.outside_lock_window(2 * PI * (i + 0.5) / n - PI);
    near(static_cast<double>(in) / n, 0.25636, 1e-4, "window: the share of a uniform phase inside, known answer 0.25636");
  }
  // the held zero off zero error (fast-like: lo -13.57, hi +2.44, zero -5.35 ps at 10 GHz): the held
  // sine about th0 = atan(2 pi f zero) = -0.3243 rad against (edge - zero) 2 pi f cos th0 = -0.4896 and
  // +0.4639: edges at th0 + asin(...), -13.30 and +2.52 ps; share inside 0.31641 (with the zero
  // taken as an offset of the held voltage instead, -16.25 and +2.45 ps, 0.374)
  {
    Params w = win("-13.57e-12", "2.44e-12", "-5.35e-12");
    const double r = 2 * PI * w.ftarget() * 1e-12;
    check(!w.outside_lock_window(-13.2 * r) && w.outside_lock_window(-13.4 * r), "window: held zero -5.35 ps: the lower edge at -13.30 ps");
    check(!w.outside_lock_window(2.42 * r) && w.outside_lock_window(2.62 * r), "window: held zero -5.35 ps: the upper edge at +2.52 ps");
    const int n = 200000;
    int in = 0;
    for (int i = 0; i < n; ++i) in += !w.outside_lock_window(2 * PI * (i + 0.5) / n - PI);
    near(static_cast<double>(in) / n, 0.31641, 1e-4, "window: held zero -5.35 ps: the share inside, known answer 0.31641");
  }
  // the loop set's file: the phase step's use takes it and reads what the full file gives; every
  // other use refuses it; the step refuses it without a key it needs, its band or its trim code
  std::string red = loop_set(good, 3);
  check(!throws([&] { parse_params(red, "red", ParamsUse::step); }), "params: the step takes the loop set's file");
  check(throws([&] { parse_params(red, "red"); }, "div_start_s"), "params: the full use refuses the loop set's file");
  check(throws([&] { parse_params(replace_line(red, "tune", "div_start_s 2e-9\nkss_acq_code 14\nkss_acq 0.6 3e-5 0"), "red"); }, "band"),
        "params: the full use refuses a file with one band");
  {
    Params r = parse_params(red, "red", ParamsUse::step), f = parse_params(good, "good");
    near(r.freq(3, 0.45), f.freq(3, 0.45), 1e-3, "params: the loop set's band 3 as the full file's");
    near(r.ctl_for(3, 10.7e9 - 3 * 85e6 + 100e6), 0.8, 1e-9, "params: ctl for a frequency in the loop set's band 3");
    near(r.kss_at(0.6, 8), f.kss_at(0.6, 8), 1e-15, "params: the loop set's kss as the full file's");
    check(!throws([&] { check_step(r, 3, 8); }), "params: the step's band and code are in the loop set's file");
    check(throws([&] { check_step(r, 4, 8); }, "band 4"), "params: the step refuses a band the file lacks");
    Params t = parse_params(replace_line(red, "tau 5", "# none"), "red", ParamsUse::step);
    check(!throws([&] { check_step(t, 3, 8); }) && throws([&] { check_step(t, 3, 5); }, "trim code 5"),
          "params: the step refuses a trim code the file lacks, and takes one it has");
  }
  for (const char* k : {"kss", "kss_code", "lpf_r_ohm", "fll_i_up_a", "fll_dead_zone_s", "lock_window_lo_s", "lock_window_hi_s",
                        "lock_held_zero_s", "hold_v", "tune"}) {
    std::string m = red;
    while (m.find("\n" + std::string(k) + " ") != std::string::npos) m = replace_line(m, k, "# none");
    check(throws([&] { parse_params(m, "red", ParamsUse::step); }, k == std::string("fll_dead_zone_s") ? "dead_zone" : k),
          std::string("params: the step refuses the loop set's file without ") + k);
  }
  // the noise keys: absent from this file, so the jitter estimate refuses to run
  Params p = parse_params(good, "good");
  check(!p.has_noise(), "params: no noise keys in the mini file");
  check(throws([&] { Linear lin(p, {3, 8, 0.6}); jitter(p, lin); }, "noise keys"), "jitter: fails without the noise keys");
}

// ---- the jitter integral of known spectra ----
void test_jitter_integral() {
  // flat S = 2e-12 rad^2/Hz over 10 kHz .. 100 MHz at 10 GHz:
  // sigma = sqrt(2e-12 (1e8 - 1e4)) / (2 pi 1e10)
  auto flat = [](double) { return 2e-12; };
  near_rel(integrate_jitter(flat, 1e4, 1e8, 1e10), std::sqrt(2e-12 * (1e8 - 1e4)) / (2 * PI * 1e10), 1e-4,
           "jitter: flat spectrum");
  // S = A/f^2: integral A (1/f1 - 1/f2)
  auto f2 = [](double f) { return 1e2 / (f * f); };
  near_rel(integrate_jitter(f2, 1e4, 1e8, 1e10), std::sqrt(1e2 * (1e-4 - 1e-8)) / (2 * PI * 1e10), 1e-4,
           "jitter: 1/f^2 spectrum");
  // the phase-noise table: -100 dBc/Hz at 1 MHz, -120 at 10 MHz -> -110 at sqrt(10) MHz
  std::vector<PnPoint> pn{{1e6, -100}, {1e7, -120}};
  near(pn_interp(pn, std::sqrt(10.0) * 1e6), -110, 1e-9, "phase noise: log-log interpolation");
  near(pn_interp(pn, 1e8), -140, 1e-9, "phase noise: extrapolated at the end slope");
}

// ---- the jitter estimate's sources, each against a closed form ----
// Two loops from the test constructor: a wide one (crossover near 100 GHz: |H|^2 = 1 over 10 kHz ..
// 100 MHz) for the sources seen through H, and a narrow one (|1 - H|^2 = 1 there) for the
// oscillator. Each known answer is the source's jitter with that transfer at 1: a missing factor
// (S = 2 L, the reference referred at fref instead of fvco, the pump's duty d, the sampler's 2)
// moves it by sqrt 2 or more.
double source_jitter(const JitterResult& r, const std::string& name) {
  for (const auto& s : r.sources)
    if (s.name == name) return s.jitter_s;
  return std::nan("");
}
void test_noise_known(const std::string& cases) {
  Params p = read_params(cases + "/params_hand_typ.txt");
  const double f1 = 1e4, f2 = 1e8, fv = p.ftarget(), tref = p.tref(), fref = p.fref_hz, w = 2 * PI * fv;
  p.pn_vco = {{1e4, -100}, {1e8, -100}};
  // the reference edge: white noise of 1e-35 s2/Hz over a band of 10 GHz, t2 = 1e-25 s2, folds
  // into 0 .. fref/2 at 10 GHz / 156.25 MHz = 64 times its density, 6.4e-34 s2/Hz (no supply)
  p.ref_t2_s2 = 1e-35 * 1e10;
  p.ref_supply_s2_hz = 0;
  p.pump_a2_hz = 1e-23;
  p.pump_fc_hz = 0;
  p.sampler_v2 = 1e-7;
  p.sampler_v_per_rad = 0.1;
  const double d = 0.25, kd = 1e-3;
  Linear wide(kd, 1e10, 1e4, 1e-9, 1e-20, tref, d * tref, kd / d);
  Linear narrow(1e-12, 1e6, 1e3, 1e-9, 1e-12, tref, d * tref, 1e-12 / d);
  double dev_h = 0, dev_e = 0;
  for (double f = f1; f <= f2 * 1.0001; f *= 1.2) {
    dev_h = std::max(dev_h, std::fabs(std::norm(wide.H(f)) - 1));
    dev_e = std::max(dev_e, std::fabs(std::norm(1.0 - narrow.H(f)) - 1));
  }
  check(dev_h < 1e-3, "noise: the wide loop's |H|^2 is 1 within 1e-3 over 10 kHz .. 100 MHz");
  check(dev_e < 1e-3, "noise: the narrow loop's |1 - H|^2 is 1 within 1e-3 over 10 kHz .. 100 MHz");
  JitterResult jw = jitter(p, wide), jn = jitter(p, narrow);
  // oscillator: L = -100 dBc/Hz flat, S = 2 L: sigma^2 = 2e-10 (f2 - f1) / (2 pi fvco)^2
  near_rel(source_jitter(jn, "vco"), std::sqrt(2e-10 * (f2 - f1)) / w, 5e-3, "noise: vco, flat L of -100 dBc/Hz, S = 2 L");
  // reference timing: S_t (f2 - f1), whatever the carrier (it is referred at fvco and divided by
  // it again), S_t the fold: 1e-35 x 1e10 / (fref/2) = 6.4e-34 s2/Hz (without the fold 1e-25 s2
  // read as s2/Hz, with a fold over fref or fref/4 off by sqrt 2)
  near(fref, 312.5e6, 0, "noise: the hand-made typ file's fref is 312.5 MHz");
  near_rel(p.ref_s2_hz(), 6.4e-34, 1e-12, "noise: ref, 1e-35 s2/Hz over 10 GHz folds to 64 times its density");
  near_rel(source_jitter(jw, "ref"), std::sqrt(6.4e-34 * (f2 - f1)), 5e-3, "noise: ref, t2 = 1e-25 s2 folded: 6.4e-34 s2/Hz flat");
  near(jw.ref_supply_share, 0, 0, "noise: ref with no supply part: its share 0");
  {
    // the supply's density adds as it is (not folded): 6.4e-34 + 1.6e-34 s2/Hz, its share 20 %
    Params q = p;
    q.ref_supply_s2_hz = 1.6e-34;
    JitterResult jq = jitter(q, wide);
    near_rel(source_jitter(jq, "ref"), std::sqrt(8e-34 * (f2 - f1)), 5e-3, "noise: ref, the fold plus the supply's 1.6e-34 s2/Hz");
    near(jq.ref_supply_share, 0.2, 1e-9, "noise: ref, the supply's share of the reference's noise (20 %)");
    near_rel(jq.supply_share, 0.2 * std::pow(source_jitter(jq, "ref") / jq.total_s, 2), 1e-9, "noise: the supply's share of the jitter's power");
    // the same variance at twice the reference folds into twice the band: half the density
    q.ref_supply_s2_hz = 0;
    q.fref_hz = 2 * fref;
    near_rel(q.ref_s2_hz(), 3.2e-34, 1e-12, "noise: ref, the fold at twice fref is half the density");
  }
  // sampler: a held sample a fref, 2 v2 / (a^2 fref) rad^2/Hz
  near_rel(source_jitter(jw, "sampler"), std::sqrt(2 * 1e-7 / (0.1 * 0.1 * fref) * (f2 - f1)) / w, 5e-3,
           "noise: sampler, 1e-7 V2 over 0.1 V/rad held at fref");
  // pump, white only: S_i d / Kd^2
  near_rel(source_jitter(jw, "pump"), std::sqrt(1e-23 * d / (kd * kd) * (f2 - f1)) / w, 5e-3, "noise: pump white, power S_i d (d = 0.25)");
  // pump, flicker dominated (corner 1 THz): S_i d^2 fc / f / Kd^2, integral fc ln(f2/f1)
  p.pump_fc_hz = 1e12;
  JitterResult jf = jitter(p, wide);
  near_rel(source_jitter(jf, "pump"), std::sqrt(1e-23 * (d * (f2 - f1) + d * d * 1e12 * std::log(f2 / f1)) / (kd * kd)) / w, 5e-3,
           "noise: pump flicker, power S_i d^2 fc/f (d = 0.25, fc 1 THz)");
  // a file of block runs before the fold gives noise_ref_s2_hz, a density at 1 MHz: read, and
  // refused by the jitter estimate. Kept on a real file of that kind, params_typ_before_fold.txt
  // (the typ copy of commit ebe9ee2's loop-bench block runs that stood as params_typ.txt until the
  // copies of CI's run of 575c2ff replaced it): such files exist outside the tree (any run folder
  // of a tree before the fold), and the reader must still take their old comment lines and key,
  // and the jitter refuse them. Band 6 and code 7: that run's lock band and trimmed code.
  Params t0 = read_params(cases + "/params_typ_before_fold.txt");
  check(t0.ref_density_1mhz_only && !t0.has_ref, "noise: the typ file before the fold: noise_ref_s2_hz is read as the density before the fold");
  {
    OperatingPoint op0{6, 7, locked_ctl(t0, 6)};
    Linear l0(t0, op0);
    check(throws([&] { jitter(t0, l0); }, "noise_ref_s2_hz"), "noise: the jitter refuses a file with the density at 1 MHz only");
  }
  // the recorded typ copy (CI's clean-clone run of commit 575c2ff, its model bench's block runs)
  // holds the fold's reference lines as benches/blockruns.sh writes them; its refnoise run gave
  // 1.31341e-6 V2 on n1 over its slope 7.4577e9 V/s, a delay of -4.63671e-10 s/V, times the typed-in
  // 30 nV/rtHz of supply. The known answers below are those figures of its comment line through
  // the fold's formulas: t2 = V2 / slope^2, supply = (delay x 30 nV)^2, S = 2 t2 / fref + supply
  std::ifstream g(cases + "/params_typ.txt");
  std::stringstream ss;
  ss << g.rdbuf();
  const std::string ref_line = "# reference buffer: n1 noise 1.31341E-06 V2 (1 kHz to 1 THz, 2.24 % above 100 GHz) over its slope "
                               "7457700852.97 V/s, delay -4.63671e-10 s/V times 30e-9 V/rtHz of supply (typed in, not measured)\n";
  const std::string ref_keys_s2 = "noise_ref_s2 2.36151332855e-26\n", ref_keys_sup = "noise_ref_supply_s2_hz 1.93491716617e-34\n";
  check(ss.str().find(ref_line) != std::string::npos && ss.str().find(ref_keys_s2) != std::string::npos &&
            ss.str().find(ref_keys_sup) != std::string::npos,
        "noise: the recorded typ copy holds the reference line and keys these tests type");
  // the same file without the reference's line and keys (the faults below add them back)
  std::string text;
  {
    std::istringstream in(ss.str());
    std::string l;
    while (std::getline(in, l)) {
      if (l.rfind("# reference buffer:", 0) == 0 || l.rfind("noise_ref_s2 ", 0) == 0 || l.rfind("noise_ref_supply_s2_hz ", 0) == 0) continue;
      text += l + "\n";
    }
  }
  const std::string ref_keys = ref_keys_s2 + ref_keys_sup;
  const double v2_n1 = 1.31341e-6, slope = 7457700852.97, delay = -4.63671e-10, vsup = 30e-9;
  const double t2_want = v2_n1 / (slope * slope), sup_want = std::pow(delay * vsup, 2);
  Params t = read_params(cases + "/params_typ.txt");
  near(t.fref_hz, 312.5e6, 0, "noise: the recorded typ copy's fref is 312.5 MHz");
  near_rel(t.ref_t2_s2, t2_want, 1e-9, "noise: the reference's variance, n1's noise over its slope");
  near_rel(t.ref_supply_s2_hz, sup_want, 1e-9, "noise: the reference's supply part (4.64e-10 s/V x 30 nV/rtHz)");
  // the fold at 312.5 MHz: 2 x 2.3615e-26 / 312.5e6 = 1.5114e-34 s2/Hz, and the supply's 1.9349e-34:
  // 3.446e-34 s2/Hz, the supply's share of the reference's noise 56.1 % (35.3 % with the density at
  // 1 MHz, before the fold)
  const double fold_want = 2 * t2_want / 312.5e6;
  near_rel(t.ref_s2_hz(), fold_want + sup_want, 1e-6, "noise: typ: the folded density plus the supply's");
  // band 7, code 7: the lock band that the copy's own comment gives (blockruns.sh: "the loop locks
  // in band 7") and the trim's code for it (TRIM_CODE 7, band 7 above TRIM_BAND 2: kss_code 7)
  OperatingPoint op{7, 7, locked_ctl(t, 7)};
  Linear lt(t, op);
  JitterResult jt = jitter(t, lt);
  const double share_want = sup_want / (fold_want + sup_want);
  near_rel(jt.ref_supply_share, share_want, 1e-6, "noise: typ: the supply's share of the reference's noise, supply / (fold + supply)");
  near(share_want, 0.5614, 0.0005, "noise: typ: that share is 56.1 % (the arithmetic above)");
  double rs = source_jitter(jt, "ref");
  near_rel(jt.supply_share, share_want * rs * rs / (jt.total_s * jt.total_s), 1e-6, "noise: typ: the supply's share of the jitter's power");
  check(jt.supply_share > 0.005 && jt.supply_share < 0.05, "noise: typ: the supply's share of the jitter's power lies in 0.5 .. 5 %");
  // the line garbled, repeated, or not agreeing with its keys fails; so do the keys' faults
  auto swap = [](std::string x, const std::string& from, const std::string& to) {
    auto i = x.find(from);
    if (i == std::string::npos) return std::string();
    return x.replace(i, from.size(), to);
  };
  const std::string good = text + ref_line + ref_keys;
  std::string garbled = swap(good, "delay -4.63671e-10 s/V", "delay -4.63671e-10x s/V");
  std::string off_sup = swap(good, "times 30e-9 V/rtHz", "times 60e-9 V/rtHz");
  std::string off_t2 = swap(good, "over its slope 7457700852.97", "over its slope 3728850426.49");
  check(!garbled.empty() && throws([&] { parse_params(garbled, "g"); }, "does not parse"), "noise: a garbled reference line fails");
  check(!off_sup.empty() && throws([&] { parse_params(off_sup, "o"); }, "does not agree"), "noise: a reference line whose supply disagrees fails");
  check(!off_t2.empty() && throws([&] { parse_params(off_t2, "o"); }, "does not agree"), "noise: a reference line whose variance disagrees fails");
  check(throws([&] { parse_params(good + ref_line, "r"); }, "repeats"), "noise: a repeated reference line fails");
  check(throws([&] { parse_params(text + ref_line, "k"); }, "without noise_ref_s2"), "noise: the reference line without its keys fails");
  check(throws([&] { parse_params(text + "noise_ref_s2 2.36e-26\n", "s"); }, "go together"), "noise: noise_ref_s2 without the supply's key fails");
  check(throws([&] { parse_params(text + "noise_ref_supply_s2_hz 1.9e-34\n", "s"); }, "go together"), "noise: the supply's key alone fails");
  check(throws([&] { parse_params(good + "noise_ref_s2_hz 5.48e-34\n", "b"); }, "both given"), "noise: the density at 1 MHz beside noise_ref_s2 fails");
  check(throws([&] { parse_params(text + "noise_ref_s2 -2.36e-26\nnoise_ref_supply_s2_hz 1.9e-34\n", "n"); }, "negative"),
        "noise: a negative noise_ref_s2 fails");
  check(throws([&] { parse_params(text + "noise_ref_s2 2.36e-26\nnoise_ref_supply_s2_hz -1.9e-34\n", "n"); }, "negative"),
        "noise: a negative supply part fails");
  check(throws([&] { parse_params(good + "noise_ref_s2 2.36e-26\n", "r"); }, "repeated"), "noise: a repeated noise_ref_s2 fails");
}

// the PLL figure of merit ("Jitter Analysis and a Benchmarking Figure-of-Merit ...", Section V,
// eq. (34)) on the sub-sampling PLL paper's own figures ("A Low Noise Sub-Sampling PLL ...",
// Abstract and Section V): 0.15 ps rms (10 kHz to 40 MHz) at 4.2 mA from 1.8 V (7.56 mW):
// 10 log10((0.15e-12)^2 x 7.56) = -247.69 dB; twice the jitter is +6.02 dB, twice the power +3.01 dB
void test_fom() {
  near(fom_pll_db(0.15e-12, 4.2 * 1.8), -247.692, 0.005, "fom: the sub-sampling PLL's 0.15 ps at 7.56 mW is -247.69 dB");
  near(fom_pll_db(0.30e-12, 4.2 * 1.8) - fom_pll_db(0.15e-12, 4.2 * 1.8), 6.0206, 1e-3, "fom: twice the jitter, +6.02 dB");
  near(fom_pll_db(0.15e-12, 2 * 4.2 * 1.8) - fom_pll_db(0.15e-12, 4.2 * 1.8), 3.0103, 1e-3, "fom: twice the power, +3.01 dB");
  near(fom_pll_db(1e-12, 1.0), -240.0, 1e-9, "fom: 1 ps at 1 mW is -240 dB");
  check(throws([] { fom_pll_db(0.15e-12, 0); }), "fom: a power of 0 fails");
  check(throws([] { fom_pll_db(0.15e-12, -7.56); }), "fom: a negative power fails");
  check(throws([] { fom_pll_db(std::nan(""), 7.56); }), "fom: a jitter of nan fails");
  check(throws([] { fom_pll_db(0, 7.56); }), "fom: a jitter of 0 fails");
}

// ---- the event core ----
Params handmade(const std::string& dir, const std::string& corner) { return read_params(dir + "/params_hand_" + corner + ".txt"); }

void test_event_core(const std::string& cases) {
  Params p = handmade(cases, "typ");
  const int bank = 7;
  double ctl = locked_ctl(p, bank);
  check(std::isfinite(ctl), "event: band 7 reaches 32 fref at typ (hand-made)");
  // a preset step of +5 ps (oscillator late) at the first enabled instant, fixed controls
  {
    Loop loop(p);
    Controls c;
    c.bank = bank; c.ptrim = 4; c.ss_en = true; c.hold = false;
    loop.set_controls(c);
    double f = p.freq(bank, ctl);
    loop.set_state(ctl, ctl, -5e-12 * f);
    loop.record(true);
    loop.run_until(400.5 * p.tref());
    const auto& s = loop.samples();
    near(s.front().err_s * 1e12, 5.0, 1e-6, "event: the first sample reads the preset +5 ps");
    // the late oscillator is sped up: ctl rises after the first pulse
    check(s[1].ctl > s[0].ctl, "event: a late oscillator raises ctl (sign)");
    double th0 = -p.ioff_at(ctl, 4) / p.kss_at(ctl, 4);
    double static_ps = th0 / (2 * PI * f) * 1e12;
    near(s.back().err_s * 1e12, static_ps, 0.05, "event: settles to the offset's static error");
  }
  // the lock comparator's pin: an off-centre window (lo -10 ps, hi +2 ps), the held error preset,
  // the pump off; ss_win after the decision delay is high at +5 ps and -12 ps, low at -5 ps and
  // +1 ps (a window symmetric about zero of the same width, +-6 ps, reads +5 ps inside)
  {
    Params q = p;
    q.lock_window_lo_s = -10e-12;
    q.lock_window_hi_s = 2e-12;
    q.lock_held_zero_s = 0;
    for (double e : {5.0, -12.0, -5.0, 1.0}) {
      Loop loop(q);
      Controls c;
      c.bank = bank; c.ptrim = 4; c.ss_en = false; c.hold = true;
      loop.set_controls(c);
      loop.set_state(ctl, ctl, -e * 1e-12 * p.freq(bank, ctl));
      loop.run_until(Loop::DECIDE_S + 0.2e-9);
      const bool want = e > 2 || e < -10;
      char b[128];
      std::snprintf(b, sizeof b, "event: ss_win %s at %+.0f ps with the window -10 .. +2 ps", want ? "high" : "low", e);
      check(loop.ss_win() == want, b);
    }
  }
  // the detector's memory m: the first pulse's charge follows (1 - m) sin theta_0 + m sin theta_-1,
  // theta_-1 the sample one period earlier at the oscillator's frequency. With the oscillator
  // 6.25 MHz fast (0.02 cycles a period), the loop with m = 1 gives the charge that a loop with
  // no memory gives at the phase 0.02 cycles earlier (same ctl), and m = 0.5 lies midway
  {
    const double df = 0.02 / p.tref();
    const double cf = p.ctl_for(bank, p.ftarget() + df, 0.0, p.vdd);
    check(std::isfinite(cf), "memory: band 7 reaches 32 fref + 6.25 MHz");
    const double f = p.freq(bank, cf), ph0 = -5e-12 * f;
    auto rise = [&](double m, double ph, double v) {
      Loop loop(p);
      loop.set_detector_memory(m);
      Controls c;
      c.bank = bank; c.ptrim = 4; c.ss_en = true; c.hold = false;
      loop.set_controls(c);
      loop.set_state(v, v, ph);
      loop.run_until(p.tau[4] + 0.2e-9);  // the first pulse, and no second instant
      return loop.ctl() - v;
    };
    const double r0 = rise(0, ph0, cf), r1 = rise(1, ph0, cf), rh = rise(0.5, ph0, cf), rp = rise(0, ph0 - f * p.tref() + 32, cf);
    near_rel(r1, rp, 1e-6, "memory: m = 1 pumps the charge of the sample one period before");
    near_rel(rh, 0.5 * (r0 + r1), 1e-6, "memory: m = 0.5 pumps the mean of the two samples' charges");
    check(r0 > 0 && r1 > 1.1 * r0, "memory: the earlier sample (the oscillator later) pumps more charge up (sign)");
    // at 32 fref the sample one period before is the same: the memory leaves the first charge as it is
    const double pl = -5e-12 * p.freq(bank, ctl);
    near_rel(rise(1.5, pl, ctl), rise(0, pl, ctl), 1e-6, "memory: a phase standing still pumps the same charge");
  }
  // the pulser's code picks the table at each pulse (Loop::on_ref): with the acquisition's lines
  // 2.5 times the hand file's (its two tables are the same typed lines, at codes 8 and 14), the
  // first pulse moves ctl 2.5 times as far at codes 14 and 12 (nearer 14) and as far at codes 8,
  // 7 and 11 (midway: kss_code's); with the factor put on the kss lines instead (a swapped table)
  // the other way round. The filter is linear and the pulse the same: the ratio is the current's.
  {
    const double ph0 = -5e-12 * p.freq(bank, ctl);
    auto rise = [&](const Params& q, int code) {
      Loop loop(q);
      Controls c;
      c.bank = bank; c.ptrim = code; c.ss_en = true; c.hold = false;
      loop.set_controls(c);
      loop.set_state(ctl, ctl, ph0);
      loop.run_until(q.tau[static_cast<size_t>(code)] + 0.2e-9);  // the first pulse, and no second instant
      return loop.ctl() - ctl;
    };
    Params qa = p, qk = p;
    for (auto& k : qa.kss_acq) { k.a_per_rad *= 2.5; k.ioff_a *= 2.5; }
    for (auto& k : qk.kss) { k.a_per_rad *= 2.5; k.ioff_a *= 2.5; }
    check(p.kss_code == 8 && p.kss_acq_code == 14, "tables: the hand-made typ file's codes are 8 and 14");
    for (int code : {14, 12}) {
      near_rel(rise(qa, code) / rise(p, code), 2.5, 1e-9, "tables: code " + std::to_string(code) + " pumps with the acquisition's table (2.5 x)");
      near_rel(rise(qk, code) / rise(p, code), 1.0, 1e-9, "tables: code " + std::to_string(code) + " leaves the kss lines alone");
    }
    for (int code : {8, 7, 11}) {
      near_rel(rise(qa, code) / rise(p, code), 1.0, 1e-9, "tables: code " + std::to_string(code) + " leaves the acquisition's table alone");
      near_rel(rise(qk, code) / rise(p, code), 2.5, 1e-9, "tables: code " + std::to_string(code) + " pumps with the kss lines (2.5 x)");
    }
    check(rise(p, 14) > 0, "tables: a late oscillator raises ctl at code 14 (sign)");
  }
  // the sampled error follows the linear sampled model: the first cycles of the step response
  {
    OperatingPoint op{bank, 4, ctl};
    Linear lin(p, op);
    std::complex<double> h = sine_response(p, op, 1e6, 0.5e-12, 3000);
    near(std::abs(h), std::abs(lin.Hz(1e6)), 0.01 * std::abs(lin.Hz(1e6)), "event: |H| at 1 MHz matches the sampled linear loop");
    near(std::arg(h), std::arg(lin.Hz(1e6)), 0.02, "event: arg H at 1 MHz matches the sampled linear loop");
    std::complex<double> h2 = sine_response(p, op, 8e6, 0.5e-12, 3000);
    near(std::abs(h2), std::abs(lin.Hz(8e6)), 0.02 * std::abs(lin.Hz(8e6)), "event: |H| at 8 MHz matches the sampled linear loop");
  }
  // the dividers' load: with vco_df_div_off_hz the oscillator moves by it while div_en is low
  {
    Params q = p;
    q.vco_df_div_off = -60e6;
    Loop loop(q);
    Controls c;
    c.bank = bank; c.hold = false; c.div_en = true;
    loop.set_state(ctl, ctl, 0);
    loop.set_controls(c);
    double f_on = loop.freq_now();
    c.div_en = false;
    loop.set_controls(c);
    near(loop.freq_now() - f_on, -60e6, 1.0, "divider load: the frequency falls by vco_df_div_off_hz with div_en low");
    loop.run_until(10e-9);
    // 10 ns at 60 MHz low: the phase falls 0.6 cycles behind the free run
    near(loop.phase() - f_on * 10e-9, -0.6, 1e-6, "divider load: the phase integrates the offset");
  }
  // a large offset current moves the detector's zero to -ioff/kss = 0.45 rad; kss is its slope
  // there as measured (no cos(theta0) on top: cos 0.45 = 0.90), in the linear loop and in the
  // event model's pump alike, and the two still agree
  {
    Params q = p;
    for (auto& k : q.kss) k.ioff_a = -0.45 * k.a_per_rad;
    OperatingPoint op{bank, 8, ctl};
    Linear lin(q, op);
    near(lin.theta0(), 0.45, 1e-12, "offset: theta0 = -ioff/kss");
    near_rel(lin.kd(), q.kss_at(ctl, 8) * q.tau[8] / q.tref(), 1e-12, "offset: Kd = kss tau / Tref at the zero (no cos)");
    // the pump's current: zero at the detector's zero, slope kss there, the sign of a late oscillator
    near(q.pump_current(ctl, 0.45, 8), 0.0, 1e-18, "offset: the pump's current is zero at the detector's zero");
    double d = 1e-6;
    near_rel((q.pump_current(ctl, 0.45 + d, 8) - q.pump_current(ctl, 0.45 - d, 8)) / (2 * d), q.kss_at(ctl, 8), 1e-6,
             "offset: the pump's slope at its zero is kss");
    near_rel(q.pump_current(ctl, 0.0, 8), -q.kss_at(ctl, 8) * std::tan(0.45), 1e-9, "offset: at zero error the pump gives -kss tan(theta0)");
    std::complex<double> h = sine_response(q, op, 4e6, 0.5e-12, 3000);
    near(std::abs(h), std::abs(lin.Hz(4e6)), 0.01 * std::abs(lin.Hz(4e6)), "offset: |H| at 4 MHz, event against linear (kss at the zero)");
    std::complex<double> hb = sine_response(q, op, 1.5 * lin.figures().bw_z_hz, 0.5e-12, 3000);
    near(std::abs(hb), std::abs(lin.Hz(1.5 * lin.figures().bw_z_hz)), 0.01 * std::abs(lin.Hz(1.5 * lin.figures().bw_z_hz)),
         "offset: |H| at 1.5 bw, event against linear");
  }
  // the helper PFD: an oscillator 20 MHz slow gets up pulses only; 20 MHz fast, dn only; inside
  // the dead zone none
  for (int sgn : {-1, +1}) {
    Loop loop(p);
    Controls c;
    c.bank = bank; c.fll_en = true; c.div_en = true; c.hold = false; c.ss_en = false;
    double ctl_off = p.ctl_for(bank, p.ftarget() + sgn * 20e6);
    loop.set_state(ctl_off, ctl_off, 0);
    loop.set_controls(c);
    double v0 = loop.ctl();
    loop.run_until(1.5e-6);
    check(loop.fll_pulses() > 0, std::string("pfd: pulses when the oscillator is 20 MHz ") + (sgn < 0 ? "slow" : "fast"));
    check(sgn < 0 ? loop.ctl() > v0 : loop.ctl() < v0, std::string("pfd: ctl moves the right way when ") + (sgn < 0 ? "slow" : "fast"));
  }
  {
    Loop loop(p);
    Controls c;
    c.bank = bank; c.fll_en = true; c.div_en = true; c.hold = true; c.ss_en = false;
    loop.set_state(p.hold_v, p.hold_v, 0);
    // exactly on frequency (ctl held at the locked value by a hold voltage set there)
    Params q = p;
    q.hold_v = ctl;
    Loop l2(q);
    l2.set_state(ctl, ctl, 0);
    // the divider starts first (its first rising edge 12 cycles after it is valid, at 3.2 ns, on
    // a reference edge), and the PFD is enabled after it, as the sequencer does
    l2.set_divider_origin_offset(12.0);
    Controls c0 = c;
    c0.fll_en = false;
    l2.set_controls(c0);
    l2.run_until(3.0e-9);
    l2.set_controls(c);
    l2.run_until(2e-6);
    check(l2.fll_pulses() == 0, "pfd: no pulse inside the dead zone");
    // fb edges: fvco/32 rising edges over 2 us minus the start
    double want = (2e-6 - p.div_start_s) * p.ftarget() / 32;
    near(static_cast<double>(l2.fb_edges()), want, 1.5, "divider: fb rising edges at fvco/32");
  }
}

// The recorded typ copy's figures read straight from its lines (tune, kss, tau, the filter), for
// the known answers of the step below: a reader written here, not the model's.
struct RawTyp {
  std::map<int, std::vector<std::pair<double, double>>> tune;  // band -> (ctl, f), as the file orders them
  std::vector<std::array<double, 3>> kss, kss_acq;             // (ctl, kss, ioff): the kss and kss_acq lines
  std::map<int, double> tau;
  std::map<std::string, double> one;  // the single-valued keys
};
RawTyp read_raw(const std::string& path) {
  RawTyp r;
  std::ifstream in(path);
  std::string l;
  while (std::getline(in, l)) {
    std::istringstream ls(l);
    std::string k;
    ls >> k;
    if (k.empty() || k[0] == '#') continue;
    std::vector<double> x;
    double d;
    while (ls >> d) x.push_back(d);
    if (k == "tune" && x.size() == 3) r.tune[static_cast<int>(x[0])].push_back({x[1], x[2]});
    else if (k == "kss" && x.size() == 3) r.kss.push_back({x[0], x[1], x[2]});
    else if (k == "kss_acq" && x.size() == 3) r.kss_acq.push_back({x[0], x[1], x[2]});
    else if (k == "tau" && x.size() == 2) r.tau[static_cast<int>(x[0])] = x[1];
    else if (x.size() == 1) r.one[k] = x[0];
  }
  return r;
}
// straight-line interpolation between the two points about x (the file's points rise in x)
double lerp_pts(const std::vector<std::pair<double, double>>& t, double x) {
  size_t i = 1;
  while (i + 1 < t.size() && x > t[i].first) ++i;
  return t[i - 1].second + (x - t[i - 1].first) / (t[i].first - t[i - 1].first) * (t[i].second - t[i - 1].second);
}

// the preset step from either side of lock (the recorded typ copy, tests/cases/model/params_typ.txt:
// bank 7 and code 7, the lock band its own comment gives and the trim's code there; the
// locked ctl): the first row reads the start, negative or positive; from es + D and es - D (es the
// detector's static error, -ioff/kss at the lock point over 2 pi f) the error follows, cycle by
// cycle, a loop integrated here from the file's lines alone (below), mirrored about es while near
// lock (e+ + e- = 2 es where the loop is linear), stays on its side of es until it overshoots, and
// settles to es
void test_step_sides(const std::string& cases) {
  Params p = read_params(cases + "/params_typ.txt");
  const RawTyp raw = read_raw(cases + "/params_typ.txt");
  const int bank = 7, ptrim = 7;
  const double ctl = locked_ctl(p, bank);
  check(std::isfinite(ctl), "step: band 7 reaches 32 fref at typ (recorded)");
  // the known answers for the lock point and es, by hand from the file's lines: band 7 holds
  // 9.993364 GHz at 0.7 V and 10.01283 GHz at 0.8 V, so 10 GHz at 0.7 + 0.1 x 6.636 / 19.466 =
  // 0.73409 V (the file's comment: 0.734 V); kss and ioff between their 0.7 and 0.9 V lines at
  // 0.17045 of the way: 2.61008e-5 A/rad and -3.11388e-6 A, the zero 0.119302 rad, es 1.89875 ps
  const double ft = 32 * raw.one.at("fref_hz");
  const auto& t7 = raw.tune.at(bank);
  double ctl_hand = std::nan("");
  for (size_t i = 1; i < t7.size(); ++i)
    if (t7[i - 1].second <= ft && ft < t7[i].second)
      ctl_hand = t7[i - 1].first + (ft - t7[i - 1].second) / (t7[i].second - t7[i - 1].second) * (t7[i].first - t7[i - 1].first);
  near(ctl_hand, 0.73409, 5e-6, "step: band 7's 32 fref from the file's lines, 0.73409 V");
  near(ctl, ctl_hand, 1e-9, "step: the model's locked ctl is the file's");
  auto kss_raw = [&](double v, int col) {  // held at the table's ends, straight between its lines
    const auto& k = raw.kss;
    if (v <= k.front()[0]) return k.front()[col];
    if (v >= k.back()[0]) return k.back()[col];
    size_t i = 1;
    while (v > k[i][0]) ++i;
    return k[i - 1][col] + (v - k[i - 1][0]) / (k[i][0] - k[i - 1][0]) * (k[i][col] - k[i - 1][col]);
  };
  const double z_hand = -kss_raw(ctl_hand, 2) / kss_raw(ctl_hand, 1), es_hand = z_hand / (2 * PI * ft);
  near(es_hand * 1e12, 1.89875, 5e-4, "step: es from the file's kss lines at the lock point, 1.89875 ps");
  // the copy's two tables at the lock point (0.17045 of the way from 0.7 to 0.9 V), by hand: code 7
  // (kss_code) 2.61008e-5 A/rad from its kss lines, code 14 (kss_acq_code) 2.23633e-5 A/rad and
  // -1.18048e-7 A from its kss_acq lines (2.088860e-5 .. 2.954054e-5, 1.625493e-7 .. -1.483663e-6)
  near_rel(p.kss_at(ctl, 7), 2.61008e-5, 2e-5, "tables: the typ copy at code 7 takes its kss lines, 2.61008e-5 A/rad");
  near_rel(p.kss_at(ctl, 14), 2.23633e-5, 2e-5, "tables: the typ copy at code 14 takes its kss_acq lines, 2.23633e-5 A/rad");
  near_rel(p.ioff_at(ctl, 14), -1.18048e-7, 2e-4, "tables: the typ copy's offset at code 14 from its kss_acq lines, -1.18048e-7 A");
  check(raw.kss_acq.size() == 4 && raw.kss.size() == 2, "tables: the typ copy has two kss and four kss_acq lines");
  const double f = p.freq(bank, ctl);
  const double es = -p.ioff_at(ctl, ptrim) / p.kss_at(ctl, ptrim) / (2 * PI * f);
  near(es * 1e12, es_hand * 1e12, 1e-6, "step: the model's es is the file's");
  for (double s0 : {-11.6478e-12, 11.6478e-12}) {
    StepRun r = step_run(p, bank, ptrim, ctl, s0, 40, 17, 25);
    near(r.samples.front().err_s * 1e12, s0 * 1e12, 1e-6, "step: the first row reads the start " + std::to_string(s0 * 1e12) + " ps");
    near(r.samples.front().t, 0.0, 1e-15, "step: the first row is the first instant");
    check(r.samples.size() == 40, "step: 40 rows");
  }
  // the loop integrated here (forward Euler, 20000 steps a reference period) from the file's lines:
  // ctl on C2 + ctl_extra, R to C1; the pump's pulse of tau(7) from each sampling instant, carrying
  // kss (sin theta - sin z) / cos z (model/PARAMS.md, kss; kss, z at the instant's ctl) with theta
  // the held error, and ctl_leak always; the phase the integral of band 7's frequency at ctl, read
  // straight between the file's points. The helper is left out: it gives no pulse, the error (at
  // most 10 ps) being far inside its dead zone (1.66 ns), and the file has no vco_df_div_off_hz.
  const double R = raw.one.at("lpf_r_ohm"), C1 = raw.one.at("lpf_c1_f"), C2 = raw.one.at("lpf_c2_f") + raw.one.at("ctl_extra_f");
  const double leak = raw.one.at("ctl_leak_a"), tw = raw.tau.at(ptrim), T = 1 / raw.one.at("fref_hz");
  auto by_hand = [&](double start, int cycles) {
    std::vector<double> e;
    double v = ctl_hand, v1 = ctl_hand, ph = -start * ft;
    const int N = 20000;
    const double dt = T / N;
    for (int k = 0; k < cycles; ++k) {
      const double fr = ph - std::round(ph), th = -2 * PI * fr;
      e.push_back(-fr / lerp_pts(t7, v));
      const double zk = -kss_raw(v, 2) / kss_raw(v, 1);
      const double ip = kss_raw(v, 1) * (std::sin(th) - std::sin(zk)) / std::cos(zk);
      for (int j = 0; j < N; ++j) {
        const double on = std::clamp((tw - j * dt) / dt, 0.0, 1.0);  // the part of this step inside the pulse
        const double iv = (v - v1) / R, f0 = lerp_pts(t7, v);
        v += (leak + ip * on - iv) / C2 * dt;
        v1 += iv / C1 * dt;
        ph += 0.5 * (f0 + lerp_pts(t7, v)) * dt;
      }
    }
    return e;
  };
  const double D = 8e-12;
  StepRun up = step_run(p, bank, ptrim, ctl, es + D, 400, 17, 25), dn = step_run(p, bank, ptrim, ctl, es - D, 400, 17, 25);
  const std::vector<double> hu = by_hand(es_hand + D, 40), hd = by_hand(es_hand - D, 40);
  double worst_sum = 0, worst_u = 0, worst_d = 0;
  bool same_side = true;
  for (size_t k = 0; k < 40; ++k) {
    double a = up.samples[k].err_s - es, b = dn.samples[k].err_s - es;
    worst_sum = std::max(worst_sum, std::fabs(a + b));
    worst_u = std::max(worst_u, std::fabs(up.samples[k].err_s - hu[k]));
    worst_d = std::max(worst_d, std::fabs(dn.samples[k].err_s - hd[k]));
    if (k < 30) same_side = same_side && a > -0.05e-12 && b < 0.05e-12;
  }
  char msg[200];
  // the known answer: 10 cycles in, 5.94 ps of the +8 ps are left (0.74 D), -5.85 of the -8 ps; 20
  // cycles in 3.09 and -2.94; the error crosses es at cycle 37 (the overshoot). Twice the
  // detector's gain about doubles the 2.06 ps gone at 10 cycles, a swapped sign runs away: either
  // is more than 1 ps off
  std::snprintf(msg, sizeof msg, "step: from es + 8 ps the 40 cycles follow the loop integrated from the file (worst %.4f ps)", worst_u * 1e12);
  check(worst_u < 0.005e-12, msg);
  std::snprintf(msg, sizeof msg, "step: from es - 8 ps the 40 cycles follow the loop integrated from the file (worst %.4f ps)", worst_d * 1e12);
  check(worst_d < 0.005e-12, msg);
  near((hu[10] - es_hand) * 1e12, 5.94, 0.05, "step: by hand, 10 cycles in 5.94 ps of the 8 ps start is left");
  std::snprintf(msg, sizeof msg, "step: from es +- 8 ps the errors mirror about es over 40 cycles (worst |e+ + e- - 2 es| %.3f ps)",
                worst_sum * 1e12);
  // the sine's even term about theta0 (sin(theta0) x^2 / 2 against x: 2.9 % of the first cycle's
  // charge at x = 0.5 rad, 8 ps, theta0 = 0.119 rad) leaves 0.15 ps at typ; a swapped sign or a
  // start on the wrong side leaves about 2 D
  check(worst_sum < 0.05 * D, msg);
  check(same_side, "step: from es + 8 ps the error stays above es, from es - 8 ps below, over 30 cycles");
  near(up.samples.back().err_s, es, 0.05e-12, "step: from es + 8 ps it settles to es");
  near(dn.samples.back().err_s, es, 0.05e-12, "step: from es - 8 ps it settles to es");
}

// the worst pick of the tail figures, with the largest first and last, and a negative largest
void test_worst() {
  near(worst_abs({1, 2, 3, 4.5}), 4.5, 0, "worst: largest last");
  near(worst_abs({4.5, 3, 2, 1}), 4.5, 0, "worst: largest first");
  near(worst_abs({1, -4.5, 1, 1}), 4.5, 0, "worst: a negative largest");
  near(worst_abs({1, 1, 1, -4.5}), 4.5, 0, "worst: a negative largest last");
}

// the program itself: a bad params file exits 2 and prints no figure
void test_program(const std::string& bin, const std::string& scratch, const std::string& cases) {
  std::string good = cases + "/params_hand_typ.txt";
  std::ifstream g(good);
  std::stringstream ss;
  ss << g.rdbuf();
  struct Bad { std::string name, text; };
  std::vector<Bad> bad = {
      {"missing", replace_line(ss.str(), "lpf_r_ohm", "# removed")},
      {"unknown", ss.str() + "lpf_r2_ohm 1e3\n"},
      {"nan", replace_line(ss.str(), "hold_v", "hold_v nan")},
  };
  for (const auto& b : bad) {
    std::string path = scratch + "/params_" + b.name + ".txt";
    std::ofstream(path) << b.text;
    for (const char* mode : {"run", "step"}) {
      std::string out = scratch + "/out_" + b.name + ".txt";
      std::string cmd = bin + " " + mode + " --params " + path +
                        (std::string(mode) == "step" ? " --start-ps 5 --bank 7 --ctl auto --cycles 10 --out " + scratch + "/s.txt" : "") +
                        " > " + out + " 2> /dev/null";
      int rc = std::system(cmd.c_str());
      std::ifstream o(out);
      std::string first;
      std::getline(o, first);
      check(WIFEXITED(rc) && WEXITSTATUS(rc) == 2 && first.empty(),
            std::string("program: ") + mode + " with a " + b.name + " key exits 2 with no figure");
    }
  }
  // the loop set's file: step takes it (a table of 10 instants), run refuses it; step refuses it
  // without kss, and for a band it lacks
  {
    std::string red = loop_set(ss.str(), 7);
    std::string path = scratch + "/params_loopset.txt", nokss = scratch + "/params_loopset_nokss.txt";
    std::ofstream(path) << red;
    std::string m = red;
    while (m.find("\nkss ") != std::string::npos) m = replace_line(m, "kss", "# none");
    std::ofstream(nokss) << m;
    auto status = [&](const std::string& args) {
      int rc = std::system((bin + " " + args + " > " + scratch + "/out_ls.txt 2> /dev/null").c_str());
      return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
    };
    std::string step = " --start-ps 5 --ctl auto --cycles 10 --ptrim 8 --fll-off 4 --div-off 12 --out " + scratch + "/s_ls.txt";
    std::remove((scratch + "/s_ls.txt").c_str());
    check(status("step --params " + path + " --bank 7" + step) == 0, "program: step takes the loop set's file");
    std::ifstream t(scratch + "/s_ls.txt");
    std::string l;
    int rows = 0;
    while (std::getline(t, l)) if (!l.empty() && (std::isdigit(static_cast<unsigned char>(l[0])) || l[0] == '-')) ++rows;
    check(rows == 10, "program: the loop set's step table has its 10 instants");
    check(status("run --params " + path) == 2, "program: run refuses the loop set's file");
    check(status("step --params " + nokss + " --bank 7" + step) == 2, "program: step refuses the loop set's file without kss");
    check(status("step --params " + path + " --bank 6" + step) == 2, "program: step refuses a band the loop set's file lacks");

    // --start-df-mhz D: the step starts D MHz off 32 fref (ctl through band 7's tuning), so it
    // prints preset_df_mhz = D; one period after the first instant the error has moved by
    // -D Tref / fvco against the start at the lock point (+0.2 MHz: -0.064 ps at 10 GHz), the pump's
    // charge of the first instant being the same (the same start phase); a garbled value, or
    // a value with a fixed --ctl, exits 2 with no figure
    auto rows_of = [&](const std::string& f) {
      std::ifstream in(f);
      std::string ln;
      std::vector<double> u;
      while (std::getline(in, ln)) {
        if (ln.empty() || !(std::isdigit(static_cast<unsigned char>(ln[0])) || ln[0] == '-')) continue;
        std::istringstream ls(ln);
        double t0, e0, u0;
        if (ls >> t0 >> e0 >> u0) u.push_back(u0);
      }
      return u;
    };
    auto figure = [&](const std::string& name) {
      std::ifstream in(scratch + "/out_ls.txt");
      std::string n, eq;
      double v = std::nan("");
      while (in >> n >> eq) {
        double x;
        if (in >> x && n == name) v = x;
      }
      return v;
    };
    std::string s0 = " --start-ps 5 --ctl auto --cycles 10 --ptrim 8 --fll-off 4 --div-off 12 --bank 7 --out ";
    check(status("step --params " + path + s0 + scratch + "/s_df0.txt") == 0, "program: step at the lock point");
    check(status("step --params " + path + s0 + scratch + "/s_dfp.txt --start-df-mhz 0.2") == 0,
          "program: step with --start-df-mhz 0.2");
    near(figure("preset_df_mhz"), 0.2, 1e-4, "step: --start-df-mhz 0.2 starts 0.2 MHz off 32 fref");
    check(status("step --params " + path + s0 + scratch + "/s_dfm.txt --start-df-mhz -0.2") == 0,
          "program: step with --start-df-mhz -0.2");
    near(figure("preset_df_mhz"), -0.2, 1e-4, "step: --start-df-mhz -0.2 starts 0.2 MHz under 32 fref");
    {
      auto z = rows_of(scratch + "/s_df0.txt"), up = rows_of(scratch + "/s_dfp.txt"), dn = rows_of(scratch + "/s_dfm.txt");
      bool ok = z.size() == 10 && up.size() == 10 && dn.size() == 10;
      check(ok, "step: the three --start-df-mhz tables have their 10 instants");
      if (ok) {
        const double want = -0.2e6 * 3.2e-9 / 1.0e10 * 1e12;  // -0.064 ps
        near(up[0] - z[0], 0.0, 1e-6, "step: --start-df-mhz leaves the first instant's error");
        near(up[1] - z[1], want, 0.1 * std::fabs(want), "step: +0.2 MHz at the start moves instant 1 by -D Tref / fvco");
        near(dn[1] - z[1], -want, 0.1 * std::fabs(want), "step: -0.2 MHz at the start moves instant 1 by +D Tref / fvco");
      }
    }
    check(status("step --params " + path + s0 + scratch + "/s_dfx.txt --start-df-mhz 0.2x") == 2 && std::isnan(figure("preset_df_mhz")),
          "program: step with a garbled --start-df-mhz exits 2 with no figure");
    check(status("step --params " + path + " --start-ps 5 --ctl 0.5 --cycles 10 --ptrim 8 --bank 7 --out " + scratch +
                 "/s_dfc.txt --start-df-mhz 0.2") == 2,
          "program: step refuses --start-df-mhz with a fixed --ctl");
    check(status("step --params " + path + s0 + scratch + "/s_dfb.txt --start-df-mhz 500") == 2,
          "program: step refuses a --start-df-mhz the band's tuning does not reach");
    // --kss-mem M (the detector's memory, cycles): taken within 0..4; garbled or outside, exit 2
    check(status("step --params " + path + s0 + scratch + "/s_km.txt --kss-mem 1.5") == 0 && figure("step_cycles") == 10,
          "program: step with --kss-mem 1.5");
    check(status("step --params " + path + s0 + scratch + "/s_km.txt --kss-mem 1.5x") == 2 && std::isnan(figure("step_cycles")),
          "program: step with a garbled --kss-mem exits 2 with no figure");
    check(status("step --params " + path + s0 + scratch + "/s_km.txt --kss-mem -0.5") == 2,
          "program: step refuses a negative --kss-mem");
  }
  // step from a negative start (the recorded typ copy, bank 7 at 0.7341 V and ptrim 7: the lock
  // point that its own comment gives, 0.734 V, and the trim's code there): the table's first row is
  // the start; a garbled start, a missing one and one past half an oscillator period exit 2
  {
    std::string tab = scratch + "/s_neg.txt", out = scratch + "/out_neg.txt";
    std::remove(tab.c_str());
    auto run_step = [&](const std::string& start) {
      int rc = std::system((bin + " step --params " + cases + "/params_typ.txt --bank 7 --ctl 0.7341 --ptrim 7 --cycles 20" + start +
                            " --out " + tab + " > " + out + " 2> /dev/null").c_str());
      return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
    };
    check(run_step(" --start-ps -11.6478") == 0, "program: step from -11.6478 ps runs");
    std::ifstream t(tab);
    std::string l;
    double t0 = -1, e0 = 0;
    while (std::getline(t, l))
      if (!l.empty() && (std::isdigit(static_cast<unsigned char>(l[0])) || l[0] == '-')) {
        std::istringstream ls(l);
        ls >> t0 >> e0;
        break;
      }
    near(e0, -11.6478, 1e-5, "program: step from -11.6478 ps: the first row reads -11.6478 ps");
    near(t0, 0.0, 0.0, "program: step from -11.6478 ps: the first row at t = 0");
    check(run_step(" --start-ps -11.6x") == 2, "program: step with a garbled start exits 2");
    check(run_step("") == 2, "program: step without a start exits 2");
    check(run_step(" --start-ps -60") == 2, "program: step from -60 ps (past half a period) exits 2");
  }
  // the recorded copies of block runs: each corner's (CI's clean-clone run of commit 575c2ff) runs,
  // on the band and code that its own comment and the trim's rule give (bank_code from the line
  // "the loop locks in band B", ptrim_code TRIM_CODE 7, or TRIM_CODE_LOW 3 at or below TRIM_BAND 2); the typ file
  // before the fold (noise_ref_s2_hz) makes run exit 2 with nothing on stdout and name the key it
  // lacks, and step still takes it (the commands but run read such a file)
  {
    auto run_fig = [&](const std::string& params, const std::string& out, const std::string& err) {
      int r = std::system((bin + " run --params " + params + " > " + out + " 2> " + err).c_str());
      return WIFEXITED(r) ? WEXITSTATUS(r) : -1;
    };
    auto value = [](const std::string& file, const std::string& name) {
      std::ifstream in(file);
      std::string l;
      double v = std::nan("");
      while (std::getline(in, l)) {
        std::istringstream ls(l);
        std::string n, eq;
        double x;
        if (ls >> n >> eq >> x && n == name && eq == "=") v = x;
      }
      return v;
    };
    for (const char* c : {"typ", "slow", "fast"}) {
      const std::string pf = cases + "/params_" + c + ".txt", out = scratch + "/out_rec.txt", err = scratch + "/err_rec.txt";
      std::ifstream in(pf);
      std::string l;
      int band = -1;
      while (std::getline(in, l))
        if (l.rfind("# the loop locks in band ", 0) == 0) band = std::atoi(l.c_str() + 25);
      check(band >= 0 && band <= 15, std::string("program: the ") + c + " copy names its lock band");
      check(run_fig(pf, out, err) == 0, std::string("program: run takes the recorded ") + c + " copy");
      near(value(out, "bank_code"), band, 0, std::string("program: run on the ") + c + " copy locks on the band its comment gives");
      near(value(out, "ptrim_code"), band <= 2 ? 3 : 7, 0, std::string("program: run on the ") + c + " copy trims to the rule's code");
      check(std::isfinite(value(out, "jitter_ps")), std::string("program: run on the ") + c + " copy gives jitter_ps");
    }
    {
      // run on the typ copy says which table each figure took
      const std::string out = scratch + "/out_rec.txt", err = scratch + "/err_rec.txt";
      check(run_fig(cases + "/params_typ.txt", out, err) == 0, "program: run on the typ copy");
      std::ifstream in(out);
      std::string all((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
      check(all.find("# kss: lock_us (the pulser at code 14 from reset to lock) takes the kss_acq table, measured at code 14;") != std::string::npos &&
                all.find("# the loop figures at the trimmed code 7 take the kss table, measured at code 7") != std::string::npos,
            "program: run says that lock_us took the kss_acq table (code 14) and the loop figures the kss table (code 7)");
      // without the acquisition's table: run exits 2 with nothing printed, naming the key; step takes it
      std::ifstream h(good);
      std::string t((std::istreambuf_iterator<char>(h)), std::istreambuf_iterator<char>());
      while (t.find("\nkss_acq") != std::string::npos) t = replace_line(t, t.find("\nkss_acq_code") != std::string::npos ? "kss_acq_code" : "kss_acq", "# none");
      const std::string noacq = scratch + "/params_noacq.txt";
      std::ofstream(noacq) << t;
      int r = run_fig(noacq, out, err);
      std::ifstream o(out), e(err);
      std::string first, msg((std::istreambuf_iterator<char>(e)), std::istreambuf_iterator<char>());
      std::getline(o, first);
      check(r == 2 && first.empty() && msg.find("kss_acq_code") != std::string::npos,
            "program: run refuses a file without the acquisition's table, exit 2, nothing printed, naming kss_acq_code");
      int rs = std::system((bin + " step --params " + noacq + " --bank 7 --ctl auto --ptrim 8 --start-ps 5 --cycles 10 --out " + scratch +
                            "/s_noacq.txt > " + scratch + "/out_noacq_step.txt 2> /dev/null").c_str());
      check(WIFEXITED(rs) && WEXITSTATUS(rs) == 0, "program: step takes a file without the acquisition's table");
    }
    const std::string old = cases + "/params_typ_before_fold.txt", out = scratch + "/out_old.txt", err = scratch + "/err_old.txt";
    int r = run_fig(old, out, err);
    std::ifstream o(out), e(err);
    std::string first, msg((std::istreambuf_iterator<char>(e)), std::istreambuf_iterator<char>());
    std::getline(o, first);
    check(r == 2 && first.empty() && msg.find("noise_ref_s2") != std::string::npos,
          "program: run refuses the typ file before the fold, exit 2, nothing printed, naming noise_ref_s2");
    int rs = std::system((bin + " step --params " + old + " --bank 6 --ctl auto --ptrim 7 --start-ps 5 --cycles 10 --out " + scratch +
                          "/s_old.txt > " + scratch + "/out_old_step.txt 2> /dev/null").c_str());
    check(WIFEXITED(rs) && WEXITSTATUS(rs) == 0, "program: step takes the typ file before the fold");
  }
  // kick: a garbled or missing kick size exits 2 with nothing on stdout; known answers on the
  // hand-made typ file, the logic's outputs held from the kick on: a 0.2 MHz kick of 1 us stays in
  // the window with no slip and raises no loss of lock, and a 1 us kick of +100 MHz or -100 MHz
  // slips about df x dur = 100 cycles in the kick, with the sign of df (a factor of 2 or a swapped
  // sign fails), from its first 0.1 us, is out of the window longer than the small one, and raises
  // loss of lock before the kick's end
  {
    auto run_to = [&](const std::string& args, const std::string& out) {
      int rc = std::system((bin + " kick --params " + good + args + " > " + out + " 2> /dev/null").c_str());
      return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
    };
    std::string out = scratch + "/out_kick.txt";
    auto empty = [&] {
      std::ifstream o(out);
      std::string first;
      std::getline(o, first);
      return first.empty();
    };
    check(run_to(" --df-mhz 1x", out) == 2 && empty(), "program: kick with a garbled size exits 2 with nothing printed");
    check(run_to("", out) == 2 && empty(), "program: kick without a size exits 2 with nothing printed");
    check(run_to(" --df-mhz 1 --dur-ns 0", out) == 2 && empty(), "program: kick with a length of 0 exits 2");
    check(run_to(" --df-mhz 1 --lol-cnt 300", out) == 2 && empty(), "program: kick with LOL_CNT over 255 exits 2");
    check(run_to(" --df-mhz 1 --answer 2", out) == 2 && empty(), "program: kick with --answer 2 exits 2");
    check(run_to(" --df-mhz 1 --df-mhz 2 --trace " + scratch + "/kick_trace.txt", out) == 2 && empty(),
          "program: kick --trace with two sizes exits 2");
    int rc = run_to(" --dur-ns 1000 --df-mhz 0.2 --df-mhz 100 --df-mhz -100", out);
    std::ifstream o(out);
    std::string l;
    std::vector<std::vector<double>> rows;
    while (std::getline(o, l)) {
      if (l.empty() || l[0] == '#') continue;
      std::istringstream ls(l);
      std::vector<double> r;
      double x;
      while (ls >> x) r.push_back(x);
      if (r.size() == 11) rows.push_back(r);
    }
    bool ok = rc == 0 && rows.size() == 3;
    check(ok, "program: kick prints a row for each of its 3 sizes");
    if (ok) {
      check(rows[0][5] == 0 && rows[0][8] == 0 && rows[0][1] == 0, "kick: 0.2 MHz for 1 us: no slip, never out of the window");
      check(rows[1][8] >= 70 && rows[1][8] <= 130 && rows[1][5] == rows[1][8], "kick: +100 MHz for 1 us slips about +100 cycles in it");
      check(rows[2][8] <= -70 && rows[2][8] >= -130, "kick: -100 MHz for 1 us slips about -100 cycles in it");
      check(rows[1][9] > 0 && rows[1][9] < 0.1 && rows[0][9] < 0, "kick: the first slip of +100 MHz within 0.1 us, none at 0.2 MHz");
      check(rows[1][3] > rows[0][3] && rows[1][2] > 20, "kick: the large kick scores more and is read out of the window");
      check(rows[0][7] < 0, "kick: the 0.2 MHz kick raises no loss of lock");
      check(rows[1][7] > 0 && rows[1][7] < 1 && rows[2][7] > 0 && rows[2][7] < 1, "kick: +-100 MHz raise loss of lock before the kick's end");
    }
    // --trace: one line a clk read from the kick's start to 3 us after its end (4 us: about 310
    // reads at fref / 4), seven fields each, the slips' column ending at the row's figure
    rc = run_to(" --dur-ns 1000 --df-mhz 100 --trace " + scratch + "/kick_trace.txt", out);
    std::ifstream tr(scratch + "/kick_trace.txt");
    int lines = 0;
    double last_slips = 0;
    bool seven = true;
    while (std::getline(tr, l)) {
      std::istringstream ls(l);
      std::vector<double> r;
      double x;
      while (ls >> x) r.push_back(x);
      seven = seven && r.size() == 7;
      if (r.size() == 7) last_slips = r[6];
      ++lines;
    }
    check(rc == 0 && seven && lines >= 300 && lines <= 320 && last_slips >= 70 && last_slips <= 130,
          "program: kick --trace writes one line a read, seven fields, the slips at the end");
  }
  // run's --power-mw: garbled, 0 or negative exits 2 with nothing printed
  for (const char* pw : {"13.7x", "0", "-5", ""}) {
    std::string o2 = scratch + "/out_pw.txt";
    int r2 = std::system((bin + " run --params " + good + " --power-mw " + pw + " > " + o2 + " 2> /dev/null").c_str());
    std::ifstream oi(o2);
    std::string first;
    std::getline(oi, first);
    check(WIFEXITED(r2) && WEXITSTATUS(r2) == 2 && first.empty(), std::string("program: run --power-mw '") + pw + "' exits 2 with no figure");
  }
  // and a good run (with the power) prints its figures, each a finite number, and fom_db agrees
  // with its own jitter_ps and the power given
  std::string out = scratch + "/out_good.txt";
  int rc = std::system((bin + " run --params " + good + " --power-mw 13.69 > " + out + " 2> /dev/null").c_str());
  std::ifstream o(out);
  std::string line;
  int figs = 0, bad_figs = 0;
  double jit_ps = std::nan(""), fom = std::nan("");
  while (std::getline(o, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream ls(line);
    std::string n, eq, v;
    ls >> n >> eq >> v;
    char* e = nullptr;
    double x = std::strtod(v.c_str(), &e);
    if (eq != "=" || v.empty() || *e || !std::isfinite(x)) ++bad_figs; else ++figs;
    if (n == "jitter_ps") jit_ps = x;
    if (n == "fom_db") fom = x;
  }
  near(fom, 10 * std::log10(jit_ps * 1e-12 * jit_ps * 1e-12 * 13.69), 0.01, "program: fom_db from its jitter_ps at 13.69 mW");
  check(WIFEXITED(rc) && WEXITSTATUS(rc) == 0 && figs >= 20 && bad_figs == 0, "program: a good run prints its figures");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) { std::fprintf(stderr, "usage: test_model SCRATCH CASES\n"); return 2; }
  std::string cases = argv[2];
  test_filter();
  test_textbook();
  test_params();
  test_jitter_integral();
  test_noise_known(cases);
  test_fom();
  test_event_core(cases);
  test_worst();
  test_step_sides(cases);
  if (argc > 3) test_program(argv[3], argv[1], cases);
  else check(false, "program: the path of nossclk_model was not given");
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
