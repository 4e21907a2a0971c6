// test_meas: known-answer tests of nossclk_meas. Each test writes a waveform whose figure
// is known from its construction (an offset clock edge, a phase-modulated carrier with
// sideband J1(beta)/J0(beta), a square of known duty, a known count, frequency, mean or
// zero), runs the subcommand and compares the printed figure with a tolerance far below a
// factor of 2, a swapped edge or a sign. Worst-of figures are tested with the largest value
// first and last. Malformed inputs must give exit status 2 and print no figure.
// Usage: test_meas BIN TMPDIR CASESDIR; prints "N passed, M failed", exit 1 on any failure.
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"

namespace {

const double kPi = 3.14159265358979323846;

std::string g_bin, g_tmp, g_cases;
int g_pass = 0, g_fail = 0;

void check(const std::string& name, bool ok, const std::string& detail = "") {
    if (ok) {
        ++g_pass;
    } else {
        ++g_fail;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": ") << detail << "\n";
    }
}

struct Run {
    int status = -1;
    std::string out, err;
    std::map<std::string, double> fig;
};

std::vector<std::string> words(const std::string& s) {
    std::istringstream in(s);
    std::vector<std::string> w;
    std::string x;
    while (in >> x) w.push_back(x);
    return w;
}

void parse_figures(Run& r) {
    std::istringstream in(r.out);
    std::string l;
    while (std::getline(in, l)) {
        const auto eq = l.find(" = ");
        if (eq == std::string::npos) continue;
        r.fig[l.substr(0, eq)] = std::atof(l.c_str() + eq + 3);
    }
}

// In-process run of the command line (args as one string of words).
Run run(const std::string& cmdline) {
    Run r;
    std::ostringstream out, err;
    r.status = meas::run_cli(words(cmdline), out, err);
    r.out = out.str();
    r.err = err.str();
    parse_figures(r);
    return r;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream s;
    s << in.rdbuf();
    return s.str();
}

// The real binary, through the shell, for exit status and stdout.
Run run_bin(const std::string& cmdline) {
    Run r;
    const std::string o = g_tmp + "/bin.out", e = g_tmp + "/bin.err";
    std::string c = g_bin;
    for (const auto& w : words(cmdline)) c += " '" + w + "'";  // each word quoted for sh
    c += " >" + o + " 2>" + e;
    const int s = std::system(c.c_str());
    r.status = WIFEXITED(s) ? WEXITSTATUS(s) : -1;
    r.out = slurp(o);
    r.err = slurp(e);
    parse_figures(r);
    return r;
}

bool has(const Run& r, const std::string& k) { return r.fig.count(k) != 0; }
double fig(const Run& r, const std::string& k) { return has(r, k) ? r.fig.at(k) : NAN; }

void near(const std::string& name, const Run& r, const std::string& key, double want, double tol) {
    if (r.status != 0) {
        check(name + " " + key, false, "status " + std::to_string(r.status) + ": " + r.err);
        return;
    }
    const double got = fig(r, key);
    char buf[200];
    std::snprintf(buf, sizeof buf, "%s = %.9g, want %.9g +- %.3g", key.c_str(), got, want, tol);
    check(name + " " + key, has(r, key) && std::fabs(got - want) <= tol, buf);
}

void fails(const std::string& name, const Run& r) {
    check(name + " exits 2", r.status == 2, "status " + std::to_string(r.status));
    check(name + " prints no figure", r.out.find(" = ") == std::string::npos, r.out);
    check(name + " says why", !r.err.empty());
}

// Deterministic time grid: steps uniform in [h*(1-j), h*(1+j)].
std::vector<double> grid(double t_end, double h, double j, unsigned seed) {
    std::vector<double> t;
    unsigned long long s = seed * 2654435761ULL + 12345;
    double x = 0;
    while (x <= t_end) {
        t.push_back(x);
        s = s * 6364136223846793005ULL + 1442695040888963407ULL;
        const double u = static_cast<double>((s >> 11) & ((1ULL << 53) - 1)) / 9007199254740992.0;
        x += h * (1.0 + j * (2.0 * u - 1.0));
    }
    return t;
}

// Writes a wrdata-style file: header of names, rows " %.12e".
void write_wave(const std::string& path, const std::vector<std::string>& names,
                const std::vector<double>& t,
                const std::vector<std::function<double(double)>>& f) {
    std::FILE* fp = std::fopen(path.c_str(), "w");
    if (!fp) {
        std::cerr << "cannot write " << path << "\n";
        std::exit(1);
    }
    for (const auto& n : names) std::fprintf(fp, " %-16s", n.c_str());
    std::fprintf(fp, "\n");
    for (double x : t) {
        std::fprintf(fp, " %.12e", x);
        for (const auto& g : f) std::fprintf(fp, " %.12e", g(x));
        std::fprintf(fp, "\n");
    }
    std::fclose(fp);
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream f(path);
    f << text;
}

// Trapezoid pulse: 0 before a - r/2, 1 from a + r/2 to b - r/2, 0 after b + r/2.
double trap(double t, double a, double b, double r) {
    if (t <= a - r / 2 || t >= b + r / 2) return 0;
    if (t < a + r / 2) return (t - (a - r / 2)) / r;
    if (t > b - r / 2) return ((b + r / 2) - t) / r;
    return 1;
}

double bessel_j(int n, double x) {
    double sum = 0, term = std::pow(x / 2, n);
    for (int k = 1; k <= n; ++k) term /= k;
    for (int m = 0; m < 30; ++m) {
        sum += term;
        term *= -(x / 2) * (x / 2) / ((m + 1.0) * (m + 1.0 + n));
    }
    return sum;
}

// beta with J1(beta)/J0(beta) = ratio (bisection; the ratio rises with beta below 2.4).
double beta_for(double ratio) {
    double lo = 0, hi = 1;
    for (int i = 0; i < 200; ++i) {
        const double m = 0.5 * (lo + hi);
        (bessel_j(1, m) / bessel_j(0, m) < ratio ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

double db(double dbc) { return std::pow(10.0, dbc / 20.0); }

// ---------------------------------------------------------------- phase
// 10 GHz differential sine p - n = sin(2 pi f (t - t0)): rising zero crossings at t0 + j*100 ps,
// falling ones 50 ps later. Reference edge m is placed off[m] BEFORE the crossing of the slope
// `slope` that it samples (the rising crossing t0 + (5 + 32 m)*100 ps, or the falling one 50 ps
// later), so err = crossing - instant = +off[m] for |off| < 50 ps. The clock stays high for
// 1.623 ns: its falling edge lands 23 ps off the oscillator's phase at its rising edge, so an
// instant taken on the wrong clock edge reads 23 ps off.
std::string phase_file(const std::string& name, const std::vector<double>& off, bool fall = false,
                       double osc_end = 1e9, double tail = 2.0e-9) {
    const double fv = 10e9, t0 = 7e-12, thigh = 1.623e-9;
    const std::size_t edges = off.size();
    std::vector<double> s(edges);
    for (std::size_t m = 0; m < edges; ++m) s[m] = t0 + (10 + 64.0 * m + (fall ? 1 : 0)) * 50e-12 - off[m];
    const double t_end = s.back() + tail;
    const std::vector<double> t = grid(t_end, 1.0e-12, 0.5, 11);
    auto clk = [=](double x) {
        double v = 0;
        for (std::size_t m = 0; m < edges; ++m) v = std::max(v, trap(x, s[m], s[m] + thigh, 20e-12));
        return 1.2 * v;
    };
    // the oscillator stops (p - n held at +0.25) after osc_end
    auto sn = [=](double x) { return x > osc_end ? 1.0 : std::sin(2 * kPi * fv * (x - t0)); };
    const std::string path = g_tmp + "/" + name + ".txt";
    write_wave(path, {"time", "v(xtop.ref)", "v(xtop.tp)", "v(xtop.tn)"}, t,
               {clk, [=](double x) { return 0.9 + 0.25 * sn(x); },
                [=](double x) { return 0.9 - 0.25 * sn(x); }});
    return path;
}

std::string phase_args(const std::string& f, int k, const std::string& dir = "rise") {
    return "phase " + f + " --clk v(xtop.ref) --p v(xtop.tp) --n v(xtop.tn) --vth 0.6 --dir " + dir +
           " --last " + std::to_string(k);
}

// the numbers of an --out file after its header of `cols` names, row by row
std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t cols) {
    const std::vector<std::string> w = words(slurp(path));
    std::vector<std::vector<double>> rows;
    for (std::size_t i = cols; i + cols <= w.size(); i += cols) {
        std::vector<double> r;
        for (std::size_t c = 0; c < cols; ++c) r.push_back(std::atof(w[i + c].c_str()));
        rows.push_back(r);
    }
    return rows;
}

void test_phase() {
    {
        const std::string f = phase_file("phase_lead", std::vector<double>(14, 2.5e-12));
        Run r = run(phase_args(f, 8));
        near("phase edges 2.5 ps before crossings", r, "tail_err_ps", 2.5, 0.01);
        near("phase edges 2.5 ps before crossings", r, "tail_mean_ps", 2.5, 0.01);
        near("phase edges 2.5 ps before crossings", r, "edges", 14, 0);
        near("phase edges 2.5 ps before crossings", r, "cycle_slips", 0, 0);
        // --out: one line per instant after the header
        Run o = run(phase_args(f, 8) + " --from 10e-9 --out " + g_tmp + "/phase_lead.err");
        const std::vector<std::string> w = words(slurp(g_tmp + "/phase_lead.err"));
        near("phase --from", o, "edges", 11, 0);
        check("phase --out lines", w.size() == 3 + 3 * 11, std::to_string(w.size()) + " words");
        check("phase --out header", w.size() > 3 && w[0] == "t_s" && w[1] == "err_ps" && w[2] == "unwrapped_ps");
        check("phase --out value", w.size() > 5 && std::fabs(std::atof(w[4].c_str()) - 2.5) < 0.01,
              w.size() > 4 ? w[4] : "");
        fails("phase fewer than K instants after --from",
              run(phase_args(f, 12) + " --from 10e-9"));
        fails("phase K larger than the run", run(phase_args(f, 15)));
        // the stable slope is falling: the nearest falling crossing is 47.5 ps before the instant
        near("phase --dir fall on rising-slope edges", run(phase_args(f, 8, "fall")), "tail_mean_ps", -47.5, 0.01);
        fails("phase --dir missing", run("phase " + f + " --clk v(xtop.ref) --p v(xtop.tp) --n v(xtop.tn) --vth 0.6 --last 8"));
        fails("phase --dir any", run(phase_args(f, 8, "any")));
    }
    {
        const std::string f = phase_file("phase_lag", std::vector<double>(14, -2.5e-12));
        Run r = run(phase_args(f, 8));
        near("phase edges 2.5 ps after crossings", r, "tail_err_ps", 2.5, 0.01);
        near("phase edges 2.5 ps after crossings", r, "tail_mean_ps", -2.5, 0.01);
    }
    {   // edges 49 ps before a rising crossing: 49 ps on the rising slope, although a falling
        // crossing lies 1 ps before each instant
        const std::string f = phase_file("phase_49", std::vector<double>(14, 49e-12));
        Run r = run(phase_args(f, 8));
        near("phase 49 ps on the rising slope", r, "tail_err_ps", 49, 0.01);
        near("phase 49 ps on the rising slope", r, "tail_mean_ps", 49, 0.01);
        near("phase 49 ps, falling slope", run(phase_args(f, 8, "fall")), "tail_mean_ps", -1, 0.01);
    }
    {   // the same on the falling slope: edges 3 ps after a falling crossing, and 49 ps before one
        const std::string f = phase_file("phase_fall", std::vector<double>(14, -3e-12), true);
        near("phase --dir fall, 3 ps after", run(phase_args(f, 8, "fall")), "tail_mean_ps", -3, 0.01);
        near("phase --dir fall read on the rising slope", run(phase_args(f, 8, "rise")), "tail_mean_ps", 47, 0.01);
        const std::string g = phase_file("phase_fall49", std::vector<double>(14, 49e-12), true);
        near("phase --dir fall, 49 ps before", run(phase_args(g, 8, "fall")), "tail_err_ps", 49, 0.01);
        near("phase --dir fall, 49 ps before", run(phase_args(g, 8, "fall")), "tail_mean_ps", 49, 0.01);
    }
    {   // 60 ps before a crossing is 40 ps after the one before it: wrapped to -40
        const std::string f = phase_file("phase_wrap", std::vector<double>(14, 60e-12));
        Run r = run(phase_args(f, 8));
        near("phase wrapped into +-T/2", r, "tail_mean_ps", -40, 0.01);
        near("phase wrapped into +-T/2", r, "tail_err_ps", 40, 0.01);
        near("phase wrapped, no slip", r, "cycle_slips", 0, 0);
        near("phase wrapped, no slip: unwrapped tail equals the wrapped one", r, "tail_err_unwrapped_ps", 40, 0.01);
        const std::string g = phase_file("phase_wrapm", std::vector<double>(14, -60e-12));
        near("phase wrapped into +-T/2, late", run(phase_args(g, 8)), "tail_mean_ps", 40, 0.01);
    }
    {   // an error that walks past half a period: 10 .. 110 ps, read wrapped and unwrapped
        const std::vector<double> walk = {0, 5, 10, 30, 45, 55, 70, 90, 110, 112, 112, 112, 112, 112};
        std::vector<double> off;
        for (double x : walk) off.push_back(x * 1e-12);
        const std::string f = phase_file("phase_slip", off);
        Run r = run(phase_args(f, 4) + " --out " + g_tmp + "/phase_slip.err");
        near("phase slip forward", r, "cycle_slips", 1, 0);
        near("phase slip before the tail", r, "tail_slips", 0, 0);
        near("phase slip forward tail", r, "tail_mean_ps", 12, 0.01);
        // the unwrapped tail keeps the slip: 112 ps from the crossing first aimed at
        near("phase slip forward, unwrapped tail", r, "tail_err_unwrapped_ps", 112, 0.01);
        near("phase slip forward, unwrapped mean", r, "tail_mean_unwrapped_ps", 112, 0.01);
        // the same with a tail of 9: the slip (between 45 and 55 ps, instants 4 and 5) is in it
        near("phase slip in the tail", run(phase_args(f, 9)), "tail_slips", 1, 0);
        near("phase slip just before the tail", run(phase_args(f, 8)), "tail_slips", 0, 0);
        const auto rows = read_rows(g_tmp + "/phase_slip.err", 3);
        bool ok = rows.size() == walk.size();
        for (std::size_t i = 0; ok && i < rows.size(); ++i) {
            const double wrapped = walk[i] > 50 ? walk[i] - 100 : walk[i];
            ok = std::fabs(rows[i][1] - wrapped) < 0.01 && std::fabs(rows[i][2] - walk[i]) < 0.01;
        }
        check("phase slip: wrapped and unwrapped columns", ok, slurp(g_tmp + "/phase_slip.err"));
        // backwards twice: 0 .. -160 ps
        const std::vector<double> back = {0, -20, -40, -60, -80, -100, -120, -140, -160, -160, -160, -160, -160, -160};
        off.clear();
        for (double x : back) off.push_back(x * 1e-12);
        Run q = run(phase_args(phase_file("phase_slip2", off), 4) + " --out " + g_tmp + "/phase_slip2.err");
        near("phase two slips backwards", q, "cycle_slips", 2, 0);
        near("phase two slips backwards, unwrapped tail", q, "tail_err_unwrapped_ps", 160, 0.01);
        near("phase two slips backwards, unwrapped mean", q, "tail_mean_unwrapped_ps", -160, 0.01);
        near("phase two slips backwards, wrapped tail", q, "tail_err_ps", 40, 0.01);
        near("phase two slips backwards, one in a tail of 10", run(phase_args(g_tmp + "/phase_slip2.txt", 10)), "tail_slips", 1, 0);
        const auto rows2 = read_rows(g_tmp + "/phase_slip2.err", 3);
        check("phase two slips backwards: unwrapped end", rows2.size() == back.size() &&
              std::fabs(rows2.back()[2] + 160) < 0.01 && std::fabs(rows2.back()[1] - 40) < 0.01,
              slurp(g_tmp + "/phase_slip2.err"));
    }
    // worst of the last K, with larger errors before the tail that must be ignored
    struct Case { const char* name; std::vector<double> tail; double worst, mean; };
    const std::vector<Case> cases = {
        {"phase tail rising (largest last)", {1, 2, 3, 4}, 4, 2.5},
        {"phase tail falling (largest first)", {4, 3, 2, 1}, 4, 2.5},
        {"phase tail negative largest first", {-4, 1, 1, 1}, 4, -0.25},
        {"phase tail negative largest last", {1, 1, 1, -4}, 4, -0.25},
    };
    int i = 0;
    for (const auto& c : cases) {
        std::vector<double> off(10, 10e-12);
        for (double x : c.tail) off.push_back(x * 1e-12);
        Run r = run(phase_args(phase_file("phase_tail" + std::to_string(i++), off), 4));
        near(c.name, r, "tail_err_ps", c.worst, 0.01);
        near(c.name, r, "tail_mean_ps", c.mean, 0.01);
    }
    // the data ends 30 ps after the last instant, before the next crossing of the slope: the
    // crossing 10 ps before the instant is still the nearest (within T/2, nearer than the end)
    {
        const std::string f = phase_file("phase_end_ok", std::vector<double>(14, -10e-12), false, 1e9, 30e-12);
        Run r = run(phase_args(f, 4));
        near("phase last instant near the data's end", r, "tail_mean_ps", -10, 0.01);
        near("phase last instant near the data's end", r, "edges", 14, 0);
        // 30 ps after its crossing, with the data ending 10 ps after the instant: a crossing
        // nearer than 30 ps could lie beyond the data, so the nearest can't be told
        fails("phase last instant's crossing beyond the data",
              run(phase_args(phase_file("phase_end_bad", std::vector<double>(14, -30e-12), false, 1e9, 10e-12), 4)));
    }
    // the oscillator stops before the last instants: they have no crossing after them, and the
    // data runs on for 30 ns, so only the half period tells that the last crossing is too far
    fails("phase instants after the oscillator stops",
          run(phase_args(phase_file("phase_stop", std::vector<double>(14, 2.5e-12), false, 30e-9, 30e-9), 4)));
    // p - n never crosses zero
    {
        const std::vector<double> t = grid(10e-9, 5e-12, 0.5, 13);
        const std::string f = g_tmp + "/phase_flat.txt";
        write_wave(f, {"time", "v(xtop.ref)", "v(xtop.tp)", "v(xtop.tn)"}, t,
                   {[](double x) { return 1.2 * trap(x, 2e-9, 4e-9, 20e-12); },
                    [](double) { return 1.0; }, [](double) { return 0.8; }});
        Run r = run(phase_args(f, 1));
        fails("phase p - n never crosses", r);
        check("phase p - n never crosses says so", r.err.find("crosses zero") != std::string::npos, r.err);
    }
}

// ---------------------------------------------------------------- spur
// Differential carrier 0.5 * s(t) on a 50-points-a-cycle jittered grid; window of 16
// reference periods (fref = 312.5 MHz).
const double kFref = 312.5e6, kFrom = 2e-9, kTo = 2e-9 + 16 / 312.5e6;

std::string spur_file(const std::string& name, std::function<double(double)> s,
                      const std::vector<double>& t) {
    const std::string path = g_tmp + "/" + name + ".txt";
    write_wave(path, {"time", "v(p)", "v(n)"}, t,
               {[=](double x) { return 0.8 + 0.25 * s(x); }, [=](double x) { return 0.8 - 0.25 * s(x); }});
    return path;
}

std::string spur_args(const std::string& f, double from = kFrom, double to = kTo) {
    char buf[400];
    std::snprintf(buf, sizeof buf, "spur %s --p v(p) --n v(n) --fref %.9g --from %.12g --to %.12g",
                  f.c_str(), kFref, from, to);
    return buf;
}

void test_spur() {
    const std::vector<double> t = grid(kTo + 1e-9, 2e-12, 0.5, 21);
    const double wc = 2 * kPi * 10e9, wr = 2 * kPi * kFref;
    {   // phase modulation: sidebands J1(beta)/J0(beta) = -46 dBc
        const double beta = beta_for(db(-46));
        Run r = run(spur_args(spur_file("spur_pm46", [=](double x) { return std::sin(wc * x + beta * std::sin(wr * x)); }, t)));
        near("spur PM -46 dBc", r, "spur_dbc", -46, 0.2);
        near("spur PM -46 dBc", r, "carrier_ghz", 10, 1e-5);
        check("spur PM -46 dBc at k=+-1", std::fabs(fig(r, "spur_k")) == 1, r.out);
    }
    {   // the same off the bin grid: a 9.8 GHz carrier
        const double beta = beta_for(db(-46)), w = 2 * kPi * 9.8e9;
        Run r = run(spur_args(spur_file("spur_pm46_off", [=](double x) { return std::sin(w * x + beta * std::sin(wr * x)); }, t)));
        near("spur PM -46 dBc, 9.8 GHz carrier", r, "spur_dbc", -46, 0.2);
        near("spur PM -46 dBc, 9.8 GHz carrier", r, "carrier_ghz", 9.8, 1e-5);
    }
    {   // amplitude modulation, sidebands of a_k each side: largest at k=1, then at k=3
        const double a1 = db(-40), a3 = db(-50);
        Run r = run(spur_args(spur_file("spur_am13", [=](double x) {
            return (1 + 2 * a1 * std::cos(wr * x) + 2 * a3 * std::cos(3 * wr * x)) * std::sin(wc * x); }, t)));
        near("spur AM largest at k=1 (first)", r, "spur_dbc", -40, 0.2);
        check("spur AM largest at k=1 (first) k", std::fabs(fig(r, "spur_k")) == 1, r.out);
        Run q = run(spur_args(spur_file("spur_am31", [=](double x) {
            return (1 + 2 * a3 * std::cos(wr * x) + 2 * a1 * std::cos(3 * wr * x)) * std::sin(wc * x); }, t)));
        near("spur AM largest at k=3 (last)", q, "spur_dbc", -40, 0.2);
        check("spur AM largest at k=3 (last) k", std::fabs(fig(q, "spur_k")) == 3, q.out);
    }
    {   // single tones: -45 dBc at -2 fref with -52 at +1, and mirrored
        const double a = db(-45), b = db(-52);
        Run r = run(spur_args(spur_file("spur_ssb_lo", [=](double x) {
            return std::sin(wc * x) + a * std::sin((wc - 2 * wr) * x) + b * std::sin((wc + wr) * x); }, t)));
        near("spur tone at -2 fref", r, "spur_dbc", -45, 0.2);
        near("spur tone at -2 fref", r, "spur_k", -2, 0);
        Run q = run(spur_args(spur_file("spur_ssb_hi", [=](double x) {
            return std::sin(wc * x) + b * std::sin((wc - wr) * x) + a * std::sin((wc + 2 * wr) * x); }, t)));
        near("spur tone at +2 fref", q, "spur_dbc", -45, 0.2);
        near("spur tone at +2 fref", q, "spur_k", 2, 0);
        // --out: six sidebands
        Run o = run(spur_args(g_tmp + "/spur_ssb_hi.txt") + " --out " + g_tmp + "/spur_ssb_hi.sb");
        check("spur --out sidebands", words(slurp(g_tmp + "/spur_ssb_hi.sb")).size() == 3 + 6 * 3);
    }
    {   // a pure carrier on a time grid that repeats every reference period (as a
        // simulator's breakpoints do): resampling must not make a spur
        std::vector<double> tp;
        const std::vector<double> one = grid(1 / kFref, 2e-12, 0.8, 5);
        for (int m = 0; m * (1 / kFref) < kTo + 1e-9; ++m)
            for (double x : one)
                if (x < 1 / kFref) tp.push_back(m / kFref + x);
        Run r = run(spur_args(spur_file("spur_clean", [=](double x) { return std::sin(wc * x); }, tp)));
        check("spur clean carrier below -80 dBc", r.status == 0 && fig(r, "spur_dbc") < -80, r.out + r.err);
    }
    {   // a window of 15.3 reference periods: a warning on stderr, and the lobe peak still reads
        Run r = run(spur_args(g_tmp + "/spur_pm46.txt", kFrom, kFrom + 15.3 / kFref));
        near("spur window of 15.3 periods", r, "spur_dbc", -46, 0.5);
        check("spur window of 15.3 periods warns", r.err.find("warning") != std::string::npos, r.err);
        Run q = run(spur_args(g_tmp + "/spur_pm46.txt"));
        check("spur window of 16 periods does not warn", q.status == 0 && q.err.empty(), q.err);
    }
    {   // a common-mode step on one side only: p - n carries a DC offset
        const double beta = beta_for(db(-46));
        const std::string path = g_tmp + "/spur_offset.txt";
        write_wave(path, {"time", "v(p)", "v(n)"}, t,
                   {[=](double x) { return 1.5 + 0.25 * std::sin(wc * x + beta * std::sin(wr * x)); },
                    [=](double x) { return 0.8 - 0.25 * std::sin(wc * x + beta * std::sin(wr * x)); }});
        near("spur with an offset of 0.7 V in p - n (no zero crossing)", run(spur_args(path)), "spur_dbc", -46, 0.2);
    }
    {   // carriers between bins on either side of the nearest bin (501.76 and 502.27 bins)
        const double beta = beta_for(db(-46)), w = 2 * kPi * 9.81e9;
        Run r = run(spur_args(spur_file("spur_pm46_up", [=](double x) { return std::sin(w * x + beta * std::sin(wr * x)); }, t)));
        near("spur PM -46 dBc, 9.81 GHz carrier", r, "spur_dbc", -46, 0.2);
        near("spur PM -46 dBc, 9.81 GHz carrier", r, "carrier_ghz", 9.81, 1e-5);
    }
    {   // the sideband search spans +-2 bins (bin = 1/T) about carrier + k fref: a tone 1.5 bins
        // off +1 fref reads its level; a strong tone 6 bins off +2 fref lies outside the search
        const double bin = 1 / (kTo - kFrom), a = db(-45), b = db(-20);
        Run r = run(spur_args(spur_file("spur_off15", [=](double x) {
            return std::sin(wc * x) + a * std::sin((wc + wr + 2 * kPi * 1.5 * bin) * x); }, t)));
        near("spur tone 1.5 bins off the expected sideband", r, "spur_dbc", -45, 0.2);
        near("spur tone 1.5 bins off the expected sideband", r, "spur_k", 1, 0);
        Run q = run(spur_args(spur_file("spur_off6", [=](double x) {
            return std::sin(wc * x) + b * std::sin((wc + 2 * wr + 2 * kPi * 6 * bin) * x); }, t)));
        check("spur tone 6 bins off is not a sideband", q.status == 0 && fig(q, "spur_dbc") < -80, q.out + q.err);
    }
    fails("spur window before the data", run(spur_args(g_tmp + "/spur_pm46.txt", -1e-9, kTo)));
    fails("spur window of 4 reference periods", run(spur_args(g_tmp + "/spur_pm46.txt", kFrom, kFrom + 4 / kFref)));
    fails("spur window beyond the data", run(spur_args(g_tmp + "/spur_pm46.txt", kFrom, kTo + 5e-9)));
}

// ---------------------------------------------------------------- duty
// 2.5 GHz differential square, 10 ps edges; period j rises at r_j = 0.1 ns + j*0.4 ns and
// falls at r_j + d_j*0.4 ns. 20 rising edges, so 19 full periods.
std::string duty_file(const std::string& name, const std::vector<double>& d) {
    const double per = 0.4e-9, t0 = 0.1e-9;
    const std::size_t n = d.size();
    const std::vector<double> t = grid(t0 + n * per - 0.2e-9 + 0.05e-9, 2e-12, 0.5, 31);
    auto s = [=](double x) {
        double v = 0;
        for (std::size_t j = 0; j < n; ++j) {
            const double r = t0 + j * per;
            const double f = (j + 1 == n) ? r + 0.3e-9 : r + d[j] * per;
            v = std::max(v, trap(x, r, f, 10e-12));
        }
        return 2 * v - 1;
    };
    const std::string path = g_tmp + "/" + name + ".txt";
    write_wave(path, {"time", "v(op)", "v(on)"}, t,
               {[=](double x) { return 0.6 + 0.2 * s(x); }, [=](double x) { return 0.6 - 0.2 * s(x); }});
    return path;
}

void test_duty() {
    {
        const std::string f = duty_file("duty45", std::vector<double>(20, 0.45));
        Run r = run("duty " + f + " --p v(op) --n v(on)");
        near("duty 45 %", r, "duty_pct", 45, 0.01);
        near("duty 45 %", r, "duty_min_pct", 45, 0.01);
        near("duty 45 %", r, "duty_max_pct", 45, 0.01);
        near("duty 45 %", r, "periods", 19, 0);
        Run q = run("duty " + f + " --p v(on) --n v(op)");
        near("duty 45 % with p and n swapped", q, "duty_pct", 55, 0.01);
        Run w = run("duty " + f + " --p v(op) --n v(on) --from 1.0e-9 --to 3.0e-9");
        near("duty window", w, "periods", 4, 0);  // rises at 1.3 .. 2.9 ns
    }
    std::vector<double> d(20, 0.45);
    d[0] = 0.48;
    d[18] = 0.42;
    Run a = run("duty " + duty_file("duty_maxfirst", d) + " --p v(op) --n v(on)");
    near("duty largest first", a, "duty_max_pct", 48, 0.01);
    near("duty largest first", a, "duty_min_pct", 42, 0.01);
    near("duty largest first", a, "duty_pct", 45, 0.01);
    d[0] = 0.42;
    d[18] = 0.48;
    Run b = run("duty " + duty_file("duty_maxlast", d) + " --p v(op) --n v(on)");
    near("duty largest last", b, "duty_max_pct", 48, 0.01);
    near("duty largest last", b, "duty_min_pct", 42, 0.01);
    fails("duty no full period", run("duty " + g_tmp + "/duty45.txt --p v(op) --n v(on) --from 1.0e-9 --to 1.2e-9"));
}

// ---------------------------------------------------------------- pulses
void test_pulses() {
    const std::vector<double> t = grid(40e-9, 5e-12, 0.5, 41);
    // up: pulses at 1, 3 ns (before --from 5 ns), one that rises at 4.85 ns and falls after 5 ns
    // (not counted: it rose before --from), and 6, 9, 12, 15, 18, 21, 24 ns (7 after), plus a
    // runt to 0.5 V at 30 ns; dn: pulses at 7, 17, 27 ns; quiet: 0 V all along, with 1 mV of ripple.
    auto up = [](double x) {
        double v = 0;
        for (double a : {1.0, 3.0, 4.85, 6.0, 9.0, 12.0, 15.0, 18.0, 21.0, 24.0})
            v = std::max(v, trap(x, a * 1e-9, a * 1e-9 + 0.3e-9, 30e-12));
        v = std::max(v, 0.5 / 1.2 * trap(x, 30e-9, 30.3e-9, 30e-12));
        return 1.2 * v;
    };
    auto dn = [](double x) {
        double v = 0;
        for (double a : {7, 17, 27}) v = std::max(v, trap(x, a * 1e-9, a * 1e-9 + 0.3e-9, 30e-12));
        return 1.2 * v;
    };
    auto quiet = [](double x) { return 1e-3 * std::sin(2 * kPi * 1e9 * x); };
    const std::string f = g_tmp + "/pulses.txt";
    write_wave(f, {"time", "v(xtop.up)", "v(xtop.dn)", "v(quiet)"}, t, {up, dn, quiet});
    Run r = run("pulses " + f + " --col v(xtop.up) --col v(xtop.dn) --vth 0.6 --from 5e-9");
    near("pulses", r, "pulses", 10, 0);
    near("pulses", r, "pulses_v_xtop_up", 7, 0);
    near("pulses", r, "pulses_v_xtop_dn", 3, 0);
    Run a = run("pulses " + f + " --col v(xtop.up) --vth 0.6");
    near("pulses from the start", a, "pulses", 10, 0);
    Run b = run("pulses " + f + " --col v(xtop.up) --vth 0.4");
    near("pulses low threshold counts the runt", b, "pulses", 11, 0);
    // --to: the pulse at 24 ns rises before 24.1 ns; those at 6 .. 21 and 24 count, 12 .. 24 here
    Run w = run("pulses " + f + " --col v(xtop.up) --vth 0.6 --from 11e-9 --to 24.1e-9");
    near("pulses in a window", w, "pulses", 5, 0);
    Run w2 = run("pulses " + f + " --col v(xtop.up) --vth 0.6 --from 11e-9 --to 23.9e-9");
    near("pulses in a window ending before a pulse", w2, "pulses", 4, 0);
    // a column that never moves counts 0 only against its declared logic levels
    Run z = run("pulses " + f + " --col v(quiet) --col v(xtop.dn) --vth 0.6 --low 0 --high 1.2 --from 5e-9");
    near("pulses quiet column with its levels", z, "pulses_v_quiet", 0, 0);
    near("pulses quiet column with its levels", z, "pulses", 3, 0);
    fails("pulses quiet column without levels", run("pulses " + f + " --col v(quiet) --vth 0.6"));
    fails("pulses threshold above the rail", run("pulses " + f + " --col v(xtop.up) --vth 2.0"));
    fails("pulses threshold below the column", run("pulses " + f + " --col v(xtop.up) --vth -0.5"));
    fails("pulses threshold outside the levels",
          run("pulses " + f + " --col v(quiet) --vth 2.0 --low 0 --high 1.2"));
    fails("pulses column outside its levels",
          run("pulses " + f + " --col v(xtop.up) --vth 0.3 --low 0 --high 0.6"));
    fails("pulses --low without --high", run("pulses " + f + " --col v(quiet) --vth 0.6 --low 0"));
    fails("pulses window after the data", run("pulses " + f + " --col v(xtop.up) --vth 0.6 --from 50e-9"));
    fails("pulses window before the data",
          run("pulses " + f + " --col v(xtop.up) --vth 0.6 --from -5e-9 --to 10e-9"));
    fails("pulses window past the end", run("pulses " + f + " --col v(xtop.up) --vth 0.6 --to 45e-9"));
    fails("pulses empty window", run("pulses " + f + " --col v(xtop.up) --vth 0.6 --from 10e-9 --to 10e-9"));
}

// ---------------------------------------------------------------- freq
void test_freq() {
    const double f0 = 9.876e9, tc = 13e-12;
    const std::vector<double> t = grid(20e-9, 2e-12, 0.5, 51);
    auto s = [=](double x) { return 0.3 * std::sin(2 * kPi * f0 * (x - tc)); };
    const std::string f = g_tmp + "/freq.txt";
    write_wave(f, {"time", "v(p)", "v(n)"}, t,
               {[=](double x) { return 0.9 + s(x); }, [=](double x) { return 0.9 - s(x); }});
    Run r = run("freq " + f + " --p v(p) --n v(n) --from 2e-9 --to 18e-9");
    near("freq 9.876 GHz", r, "f_ghz", 9.876, 1e-5);
    // rising crossings at tc + m/f0 within [2, 18] ns
    int n = 0;
    for (int m = 0; m < 1000; ++m) {
        const double x = tc + m / f0;
        if (x >= 2e-9 && x <= 18e-9) ++n;
    }
    near("freq cycles", r, "cycles", n - 1, 0);
    Run q = run("freq " + f + " --p v(n) --n v(p) --from 2e-9 --to 18e-9");
    near("freq with p and n swapped", q, "f_ghz", 9.876, 1e-5);
    fails("freq one crossing", run("freq " + f + " --p v(p) --n v(n) --from 2e-9 --to 2.1e-9"));
}

// ---------------------------------------------------------------- pfreq
// An FM carrier p - n = 0.3 sin(2 pi phi(t)), phi(t) = f0 (t - tc) + a sin(2 pi fm (t - A)), in
// cycles: its rising zero crossings lie where phi is a whole number. The window [A, A + 1/fm]
// holds one whole period of the modulation, so its mean frequency is f0 exactly and its phase
// advance f0/fm cycles; tc puts phi(A) 0.2 cycle past a crossing. The modulation's phase is 0 at
// both ends, where its frequency slope is largest (a = 0.05: +-98 MHz of deviation at 9.876 GHz),
// so the whole cycles inside the window (freq) read a mean over a span that misses 1.6 cycles of
// it: about 5 MHz low. Interpolating the phase between the crossings either side of each end is
// off only by the phase's curvature there, which is 0 at both ends.
double fm_phase(double x, double f0, double tc, double a, double fm, double ta) {
    return f0 * (x - tc) + a * std::sin(2 * kPi * fm * (x - ta));
}
// the time where phi = k, by Newton from the carrier alone (phi rises steadily: |a 2 pi fm| < f0)
double fm_crossing(double k, double f0, double tc, double a, double fm, double ta) {
    double x = tc + k / f0;
    for (int i = 0; i < 60; ++i) {
        const double d = f0 + a * 2 * kPi * fm * std::cos(2 * kPi * fm * (x - ta));
        x -= (fm_phase(x, f0, tc, a, fm, ta) - k) / d;
    }
    return x;
}

void test_pfreq() {
    const double f0 = 9.876e9, fm = 312.5e6, a = 0.05, A = 4e-9, B = A + 1 / fm;
    const double tc = A - 39.2 / f0;  // phi(A) = 39.2, phi(B) = 39.2 + f0/fm = 70.8032
    const std::vector<double> t = grid(10e-9, 1e-12, 0.5, 71);
    auto s = [=](double x) { return 0.3 * std::sin(2 * kPi * fm_phase(x, f0, tc, a, fm, A)); };
    const std::string f = g_tmp + "/pfreq_fm.txt";
    write_wave(f, {"time", "v(p)", "v(n)"}, t,
               {[=](double x) { return 0.9 + s(x); }, [=](double x) { return 0.9 - s(x); }});
    char wb[100];
    std::snprintf(wb, sizeof wb, " --from %.15g --to %.15g", A, B);
    const std::string w = wb;
    Run r = run("pfreq " + f + " --p v(p) --n v(n)" + w);
    // 20 kHz: the crossings' linear interpolation between samples reads a few kHz here; the
    // whole cycles read 5 MHz off, a fraction from the wrong side 0.4 cycle (125 MHz)
    near("pfreq FM carrier over one modulation period", r, "f_ghz", f0 * 1e-9, 2e-5);
    near("pfreq FM cycles", r, "cycles", f0 / fm, 1e-4);
    near("pfreq FM fraction at the start", r, "frac_from", 0.2, 1e-4);
    near("pfreq FM fraction at the end", r, "frac_to", 0.8032, 1e-4);
    // whole cycles: the crossings phi = 40 .. 70 inside the window, 30 cycles between them
    const double r40 = fm_crossing(40, f0, tc, a, fm, A), r70 = fm_crossing(70, f0, tc, a, fm, A);
    const double whole = 30 / (r70 - r40);
    Run q = run("freq " + f + " --p v(p) --n v(n)" + w);
    near("freq FM: whole cycles, as computed", q, "f_ghz", whole * 1e-9, 2e-6);
    near("freq FM: whole cycles count", q, "cycles", 30, 0);
    check("freq FM: whole cycles read over 2 MHz off f0", std::fabs(whole - f0) > 2e6,
          std::to_string((whole - f0) * 1e-6) + " MHz");
    // p and n swapped: the rising crossings of n - p lie half a cycle on; the same frequency
    Run sw = run("pfreq " + f + " --p v(n) --n v(p)" + w);
    near("pfreq FM p and n swapped", sw, "f_ghz", f0 * 1e-9, 2e-5);
    near("pfreq FM p and n swapped: fraction at the start", sw, "frac_from", 0.7, 1e-4);

    // a steady 9.876 GHz carrier less 0.15 V (p - n = 0.3 sin + 0.15, rising through 0 at a
    // phase of -1/12 cycle, falling at 7/12: a third of the cycle apart, not a half), window
    // ends mid-cycle: f0, its phase advance, and each end's fraction from the rising crossings
    {
        const double ta = 2.00037e-9, tb = 13.51e-9, tz = 17e-12;
        auto y = [=](double x) { return 0.3 * std::sin(2 * kPi * f0 * (x - tz)) + 0.15; };
        const std::string g = g_tmp + "/pfreq_offset.txt";
        write_wave(g, {"time", "v(p)", "v(n)"}, grid(15e-9, 2e-12, 0.5, 72),
                   {[=](double x) { return 0.9 + y(x); }, [](double) { return 0.9; }});
        auto frac = [=](double x) {
            const double ph = f0 * (x - tz) + 1.0 / 12;
            return ph - std::floor(ph);
        };
        char gw[100];
        std::snprintf(gw, sizeof gw, " --from %.15g --to %.15g", ta, tb);
        Run o = run("pfreq " + g + " --p v(p) --n v(n)" + gw);
        near("pfreq steady, offset", o, "f_ghz", f0 * 1e-9, 2e-5);
        near("pfreq steady, offset: cycles", o, "cycles", f0 * (tb - ta), 1e-4);
        near("pfreq steady, offset: fraction at the start", o, "frac_from", frac(ta), 1e-3);
        near("pfreq steady, offset: fraction at the end", o, "frac_to", frac(tb), 1e-3);
        // p and n swapped: the rising crossings of -(p - n) are p - n's falling ones, 2/3 cycle on
        Run os = run("pfreq " + g + " --p v(n) --n v(p)" + gw);
        near("pfreq steady, offset, p and n swapped", os, "f_ghz", f0 * 1e-9, 2e-5);
        const double fs = frac(ta) - 2.0 / 3 - std::floor(frac(ta) - 2.0 / 3);
        near("pfreq steady, offset, swapped: fraction at the start", os, "frac_from", fs, 1e-3);
        // a window of its own whole cycles reads what freq reads
        const double c1 = tz - 1.0 / (12 * f0) + 30 / f0, c2 = c1 + 100 / f0;
        char cw[100];
        std::snprintf(cw, sizeof cw, " --from %.15g --to %.15g", c1 - 1e-15, c2 - 1e-15);
        near("pfreq on a window of whole cycles", run("pfreq " + g + " --p v(p) --n v(n)" + cw), "cycles", 100, 1e-4);
        // failures: a window that ends after the last crossing or starts before the first, an
        // empty or reversed window, no --from or --to, a p - n that never crosses, a missing column
        fails("pfreq: window past the last crossing", run("pfreq " + g + " --p v(p) --n v(n) --from 2e-9 --to 14.998e-9"));
        fails("pfreq: window before the first crossing", run("pfreq " + g + " --p v(p) --n v(n) --from 1e-12 --to 5e-9"));
        fails("pfreq: empty window", run("pfreq " + g + " --p v(p) --n v(n) --from 5e-9 --to 5e-9"));
        fails("pfreq: reversed window", run("pfreq " + g + " --p v(p) --n v(n) --from 6e-9 --to 5e-9"));
        fails("pfreq: no --to", run("pfreq " + g + " --p v(p) --n v(n) --from 5e-9"));
        fails("pfreq: no --from", run("pfreq " + g + " --p v(p) --n v(n) --to 5e-9"));
        fails("pfreq: --to not a number", run("pfreq " + g + " --p v(p) --n v(n) --from 5e-9 --to 6e-9s"));
        fails("pfreq: never crosses", run("pfreq " + g + " --p v(n) --n v(n) --from 5e-9 --to 6e-9"));
        fails("pfreq: missing column", run("pfreq " + g + " --p v(p) --n v(nope) --from 5e-9 --to 6e-9"));
        Run bin = run_bin("pfreq " + g + " --p v(p) --n v(n) --from 2e-9 --to 14.998e-9");
        fails("binary: pfreq past the last crossing", bin);
        check("binary: pfreq stdout empty on error", bin.out.empty(), bin.out);
    }
    // the committed waveform with a garbled field between crossings, and a missing file
    const std::string c = g_cases;
    const std::string gw = " --p v(tp) --n v(tn) --from 40e-12 --to 180e-12";
    fails("pfreq: garbled field (committed)", run("pfreq " + c + "/pfreq_garbled.txt" + gw));
    fails("binary: pfreq garbled field", run_bin("pfreq " + c + "/pfreq_garbled.txt" + gw));
    {   // the same file with the field mended reads its 10 GHz: the failure is the field's
        std::string text = slurp(c + "/pfreq_garbled.txt");
        const std::size_t at = text.find("8.99999e-01e2");
        check("pfreq_garbled.txt holds its garbled field", at != std::string::npos);
        if (at != std::string::npos) text.replace(at, 13, "8.99999e-01  ");
        write_text(g_tmp + "/pfreq_mended.txt", text);
        near("pfreq: the garbled file mended", run("pfreq " + g_tmp + "/pfreq_mended.txt" + gw), "f_ghz", 10, 1e-3);
    }
    fails("pfreq: missing file", run("pfreq " + g_tmp + "/no_such_file.txt --p a --n b --from 0 --to 1e-9"));
}

// ---------------------------------------------------------------- mean
void test_mean() {
    const std::vector<double> t = grid(5e-9, 7e-12, 0.6, 61);
    const std::string f = g_tmp + "/mean.txt";
    write_wave(f, {"time", "v(ramp)", "i(vdd)"}, t,
               {[](double x) { return 2 + 1e9 * x; },
                [](double x) { return -1e-3 + 0.4e-3 * std::sin(2 * kPi * 1e9 * x); }});
    Run r = run("mean " + f + " --col v(ramp) --from 1.0003e-9 --to 3.0003e-9");
    near("mean ramp over 1 to 3 ns", r, "mean", 4.0003, 1e-9);
    Run a = run("mean " + f + " --col v(ramp)");
    near("mean ramp, whole run", a, "mean", 2 + 1e9 * (t.front() + t.back()) / 2, 1e-7);
    Run q = run("mean " + f + " --col i(vdd) --from 0.5e-9 --to 4.5e-9");
    near("mean supply current", q, "mean", -1e-3, 1e-7);
    fails("mean empty window", run("mean " + f + " --col v(ramp) --from 3e-9 --to 2e-9"));
    fails("mean window before the data", run("mean " + f + " --col v(ramp) --from -1e-9 --to 2e-9"));
    fails("mean window after the data", run("mean " + f + " --col v(ramp) --from 1e-9 --to 6e-9"));
}

// ---------------------------------------------------------------- peak
void test_peak() {
    // a: 1.2 + 0.3 sin at 5 GHz, with a bump to 1.75 at 2 ns (30 ps wide); b: 1.1 + 0.2 sin at 5 GHz
    // with a bump to 1.6 at 4 ns; e: 0.5 V; the worst of a - e and b - e is 1.25 at 2 ns; with the
    // bump window left out (from 2.5 ns) a - e peaks at 1.0, b - e at 1.1 (at 4 ns)
    const std::vector<double> t = grid(6e-9, 3e-12, 0.4, 71);
    auto bump = [](double x, double c) { const double d = (x - c) / 10e-12; return std::exp(-d * d); };
    auto a = [&](double x) { return 1.2 + 0.3 * std::sin(2 * kPi * 5e9 * x) + 0.55 * bump(x, 2e-9); };
    auto b = [&](double x) { return 1.1 + 0.2 * std::sin(2 * kPi * 5e9 * x) + 0.5 * bump(x, 4e-9); };
    auto e = [](double) { return 0.5; };
    const std::string f = g_tmp + "/peak.txt";
    write_wave(f, {"time", "v(a)", "v(b)", "v(e)"}, t, {a, b, e});
    for (const std::string order : {"--col v(a) --col v(b)", "--col v(b) --col v(a)"}) {
        Run r = run("peak " + f + " " + order + " --minus v(e)");
        near("peak of a - e and b - e (" + order + ")", r, "peak", 1.25, 0.02);
        near("peak time (" + order + ")", r, "peak_t", 2e-9, 10e-12);
        near("peak of a - e (" + order + ")", r, "peak_v_a", 1.25, 0.02);
        near("peak of b - e (" + order + ")", r, "peak_v_b", 1.1, 0.02);
    }
    Run w = run("peak " + f + " --col v(a) --col v(b) --minus v(e) --from 2.5e-9 --to 5.9e-9");
    near("peak after the first bump", w, "peak", 1.1, 0.02);
    near("peak after the first bump, its time", w, "peak_t", 4e-9, 10e-12);
    near("peak after the first bump, a - e", w, "peak_v_a", 1.0, 0.01);
    Run v = run("peak " + f + " --col v(b) --minus v(e) --to 3.5e-9");
    near("peak before the second bump, b - e", v, "peak_v_b", 0.8, 0.01);
    Run n = run("peak " + f + " --col v(a)");
    near("peak without --minus", n, "peak", 1.75, 0.02);
    fails("peak missing column", run("peak " + f + " --col v(z)"));
    fails("peak missing --minus column", run("peak " + f + " --col v(a) --minus v(z)"));
    fails("peak no --col", run("peak " + f));
    fails("peak empty window", run("peak " + f + " --col v(a) --from 3e-9 --to 2e-9"));
    fails("peak window after the data", run("peak " + f + " --col v(a) --from 1e-9 --to 7e-9"));
    fails("peak missing file", run("peak " + g_tmp + "/no_such_peak.txt --col v(a)"));
}

// ---------------------------------------------------------------- edges
void test_edges() {
    // p - n = sin(2 pi f (t - tc)): rising zero crossings at tc + m/f, falling at tc + (m + 1/2)/f.
    const double f0 = 10e9, tc = 17e-12;
    const std::vector<double> t = grid(3e-9, 1e-12, 0.5, 71);
    auto s = [=](double x) { return 0.4 * std::sin(2 * kPi * f0 * (x - tc)); };
    const std::string f = g_tmp + "/edges.txt";
    write_wave(f, {"time", "v(p)", "v(n)", "v(clk)"}, t,
               {[=](double x) { return 1.5 + s(x); }, [=](double x) { return 1.5 - s(x); },
                [](double x) { return 1.2 * trap(x, 1.0e-9, 2.6e-9, 20e-12); }});
    Run r = run("edges " + f + " --p v(p) --n v(n) --vth 0 --dir rise --from 1e-9 --count 2");
    near("edges rising first", r, "t1", tc + 10 / f0, 0.01e-12);
    near("edges rising second", r, "t2", tc + 11 / f0, 0.01e-12);
    near("edges count", r, "edges", 2, 0);
    Run q = run("edges " + f + " --p v(p) --n v(n) --vth 0 --dir fall --from 1e-9 --count 1");
    near("edges falling is half a period later, not earlier", q, "t1", tc + 10.5 / f0, 0.01e-12);
    Run w = run("edges " + f + " --p v(n) --n v(p) --vth 0 --dir rise --from 1e-9 --count 1");
    near("edges with p and n swapped rise where p - n falls", w, "t1", tc + 10.5 / f0, 0.01e-12);
    // the trapezoid's 20 ps ramp is centred on 1.0 ns: it crosses 0.6 V (half of 1.2 V) there,
    // and 0.3 V 5 ps earlier; it falls through 0.6 V at 2.6 ns
    Run c = run("edges " + f + " --p v(clk) --vth 0.6 --dir rise");
    near("edges single-ended rising", c, "t1", 1.0e-9, 0.05e-12);
    Run c3 = run("edges " + f + " --p v(clk) --vth 0.3 --dir rise");
    near("edges single-ended rising, lower threshold", c3, "t1", 1.0e-9 - 5e-12, 0.05e-12);
    Run cf = run("edges " + f + " --p v(clk) --vth 0.6 --dir fall");
    near("edges single-ended falling", cf, "t1", 2.6e-9, 0.05e-12);
    Run d = run("edges " + f + " --p v(clk) --vth 0.6 --dir any");
    near("edges any finds both", d, "edges", 2, 0);
    fails("edges none after --from", run("edges " + f + " --p v(clk) --vth 0.6 --dir rise --from 2e-9"));
    fails("edges bad direction", run("edges " + f + " --p v(clk) --vth 0.6 --dir up"));
    fails("edges missing column", run("edges " + f + " --p v(nope) --vth 0.6 --dir rise"));
    fails("edges missing file", run_bin("edges " + g_tmp + "/no_such_file.txt --p v(clk) --vth 0.6 --dir rise"));
}

// ---------------------------------------------------------------- step
// The phase error after a phase step of a second-order loop, at the reference sampling instants
// t_i = i * 3.2 ns (i = 0 .. 59): x(t) = xf + A exp(-zeta wn t) (cos(wd t) + zeta/sqrt(1-zeta^2) sin(wd t)),
// with A = 8 ps, xf = -1.5 ps, wn = 2 pi 4 MHz, zeta = 0.7.
double step_x(double t) {
    const double A = 8, xf = -1.5, wn = 2 * kPi * 4e6, z = 0.7, wd = wn * std::sqrt(1 - z * z);
    return xf + A * std::exp(-z * wn * t) * (std::cos(wd * t) + z / std::sqrt(1 - z * z) * std::sin(wd * t));
}

// A table "t_s err_ps" at the given instants.
std::string step_table(const std::string& name, const std::vector<double>& t, std::function<double(double)> e,
                       double shift = 0) {
    std::ostringstream o;
    o << "t_s err_ps\n";
    char buf[100];
    for (double x : t) {
        std::snprintf(buf, sizeof buf, "%.15g %.15g\n", x + shift, e(x));
        o << buf;
    }
    const std::string path = g_tmp + "/" + name + ".txt";
    write_text(path, o.str());
    return path;
}

// The definition of README.md, computed here from the functions themselves (no interpolation):
// 100 rms(m - x) / rms(x - x_f), x_f the mean of x over the last `settle` instants.
double step_expect(const std::vector<double>& t, std::function<double(double)> m, std::function<double(double)> x,
                   std::size_t settle = 10) {
    const std::size_t n = t.size();
    double xf = 0;
    for (std::size_t i = n - settle; i < n; ++i) xf += x(t[i]);
    xf /= settle;
    double sd = 0, sx = 0;
    for (double v : t) {
        const double d = m(v) - x(v);
        sd += d * d;
        sx += (x(v) - xf) * (x(v) - xf);
    }
    return 100 * std::sqrt(sd / sx);
}

void test_step() {
    std::vector<double> ti, dense;
    for (int i = 0; i < 60; ++i) ti.push_back(i * 3.2e-9);
    for (int i = 0; i <= 59 * 16; ++i) dense.push_back(i * 0.2e-9);
    const std::string tran = step_table("step_tran", ti, step_x);
    auto args = [&](const std::string& model, const std::string& tr) { return "step " + model + " " + tr; };
    {
        Run r = run(args(tran, tran));
        near("step against itself", r, "step_err_pct", 0, 1e-9);
        near("step against itself", r, "step_peak_pct", 0, 1e-9);
        near("step against itself", r, "points", 60, 0);
        // rms(x - x_f) of the transistor's response, from the construction
        double xf = 0, sx = 0;
        for (int i = 50; i < 60; ++i) xf += step_x(ti[i]) / 10;
        for (double v : ti) sx += (step_x(v) - xf) * (step_x(v) - xf);
        near("step against itself", r, "step_rms_ps", std::sqrt(sx / 60), 1e-6);
    }
    {   // the model on a finer grid, its own time origin, and a static offset of +3 ps
        const std::string m = step_table("step_model_dense", dense, [](double t) { return step_x(t) + 3; }, 20e-9);
        Run r = run(args(m, tran) + " --model-t0 20e-9");
        auto plus3 = [](double t) { return step_x(t) + 3; };
        near("step model on a dense grid, offset +3 ps", r, "step_err_pct", step_expect(ti, plus3, step_x), 0.5);
        near("step model on a dense grid, offset +3 ps", r, "step_offset_ps", 3, 0.01);
        const std::string x = step_table("step_tran_shift", ti, step_x, 50e-9);
        near("step both shifted in time", run(args(m, x) + " --model-t0 20e-9 --tran-t0 50e-9"), "step_err_pct",
             step_expect(ti, plus3, step_x), 0.5);
        const std::string same = step_table("step_model_dense0", dense, step_x);
        near("step model on a dense grid", run(args(same, tran)), "step_err_pct", 0, 0.5);
        // a model grid of 1.1 ns, out of step with the 3.2 ns instants: read by interpolation
        std::vector<double> coarse;
        for (int i = 0; i * 1.1e-9 <= 59 * 3.2e-9 + 1.1e-9; ++i) coarse.push_back(i * 1.1e-9);
        near("step model on an unaligned 1.1 ns grid", run(args(step_table("step_model_coarse", coarse, step_x), tran)),
             "step_err_pct", 0, 0.05);  // reading the sample before each instant gives 0.8 %
        // without the shift the model's table starts 20 ns after the transistor's first instant
        fails("step model table starts after the first instant", run(args(m, tran)));
    }
    {   // sign flipped about the final value: m - x = -2 (x - x_f), 200 %
        double xf = 0;
        for (int i = 50; i < 60; ++i) xf += step_x(ti[i]) / 10;
        const std::string m = step_table("step_flip", ti, [=](double t) { return 2 * xf - step_x(t); });
        Run r = run(args(m, tran));
        near("step sign flipped", r, "step_err_pct", 200, 1e-6);
        near("step sign flipped", r, "step_peak_pct", 200, 1e-6);
        near("step sign flipped", r, "step_offset_ps", 0, 1e-9);
        // the other way round: the transistor's response is the one that starts negative
        Run w = run(args(tran, m));
        near("step sign flipped, files swapped", w, "step_err_pct", 200, 1e-6);
        near("step sign flipped, files swapped", w, "step_peak_pct", 200, 1e-6);
        // flipped about zero: the offset counts too
        auto neg = [](double t) { return -step_x(t); };
        Run q = run(args(step_table("step_neg", ti, neg), tran));
        near("step sign flipped about zero", q, "step_err_pct", step_expect(ti, neg, step_x), 1e-6);
        near("step sign flipped about zero", q, "step_offset_ps", -2 * xf, 1e-6);
    }
    {   // the model's time axis stretched by 2: a loop of half the bandwidth
        auto slow = [](double t) { return step_x(t / 2); };
        const std::string m = step_table("step_stretch", dense, slow);
        const double want = step_expect(ti, slow, step_x);
        Run r = run(args(m, tran));
        near("step time stretched by 2", r, "step_err_pct", want, 0.01 * want);
        check("step time stretched by 2 is large", r.status == 0 && fig(r, "step_err_pct") > 20, r.out);
        // the files the other way round: the stretched run is the transistors' now
        const std::string x2 = step_table("step_stretch_ti", ti, slow);
        const std::string m2 = step_table("step_tran_dense", dense, step_x);
        const double want2 = step_expect(ti, step_x, slow);
        check("step orders differ", std::fabs(want - want2) > 1, std::to_string(want) + " " + std::to_string(want2));
        near("step files swapped", run(args(m2, x2)), "step_err_pct", want2, 0.01 * want2);
        // --from and --settle change the instants compared and the finals
        const std::vector<double> late(ti.begin() + 20, ti.end());
        near("step --from", run(args(m, tran) + " --from 63e-9"), "step_err_pct", step_expect(late, slow, step_x), 0.01 * want);
        near("step --from", run(args(m, tran) + " --from 63e-9"), "points", 40, 0);
        near("step --settle 20", run(args(m, tran) + " --settle 20"), "step_err_pct", step_expect(ti, slow, step_x, 20), 0.01 * want);
    }
    {   // the worst deviation, placed early then late: 2 ps at instant 5 and 1 ps at instant 40
        auto bumps = [&](int big, int small) {
            return [=](double t) {
                const int i = static_cast<int>(std::lround(t / 3.2e-9));
                return step_x(t) + (i == big ? 2.0 : 0.0) + (i == small ? 1.0 : 0.0);
            };
        };
        double px = 0, xf = 0;
        for (int i = 50; i < 60; ++i) xf += step_x(ti[i]) / 10;
        for (double v : ti) px = std::max(px, std::fabs(step_x(v) - xf));
        const std::string a = step_table("step_bump_early", ti, bumps(5, 40));
        const std::string b = step_table("step_bump_late", ti, bumps(40, 5));
        Run ra = run(args(a, tran)), rb = run(args(b, tran));
        near("step largest deviation first", ra, "step_peak_t", 5 * 3.2e-9, 1e-15);
        near("step largest deviation first", ra, "step_peak_pct", 200 / px, 1e-6);
        near("step largest deviation last", rb, "step_peak_t", 40 * 3.2e-9, 1e-15);
        near("step largest deviation last", rb, "step_peak_pct", 200 / px, 1e-6);
        near("step deviations, rms", ra, "step_err_pct", step_expect(ti, bumps(5, 40), step_x), 1e-6);
        // --out: t, model, transistor, deviation
        run(args(a, tran) + " --out " + g_tmp + "/step_bump.out");
        const auto rows = read_rows(g_tmp + "/step_bump.out", 4);
        check("step --out", rows.size() == 60 && std::fabs(rows[5][3] - 2) < 1e-9 && std::fabs(rows[40][3] - 1) < 1e-9 &&
              std::fabs(rows[7][3]) < 1e-9 && std::fabs(rows[5][2] - step_x(ti[5])) < 1e-6,
              slurp(g_tmp + "/step_bump.out").substr(0, 200));
    }
    // failures
    const std::string missing = g_tmp + "/no_such_file.txt";
    fails("step missing model file", run(args(missing, tran)));
    fails("step missing transistor file", run(args(tran, missing)));
    fails("step one file", run("step " + tran));
    fails("step three files", run("step " + tran + " " + tran + " " + tran));
    fails("step garbled model", run(args(g_cases + "/step_garbled.txt", tran)));
    fails("step garbled transistors", run(args(tran, g_cases + "/step_garbled.txt")));
    const std::vector<double> short_t(ti.begin(), ti.begin() + 40);
    fails("step model ends before the transistor run", run(args(step_table("step_short", short_t, step_x), tran)));
    {   // the model's instants 30 ps later than the transistor's (a reference buffer's delay):
        // the first transistor instant lies 30 ps before the model's table, within a quarter step
        std::vector<double> late;
        for (double v : ti) late.push_back(v + 30e-12);
        const std::string m = step_table("step_model_late", late, [](double t) { return step_x(t - 30e-12); });
        near("step model 30 ps later", run(args(m, tran)), "step_err_pct", 0, 0.1);
        std::vector<double> early;
        for (double v : ti) early.push_back(v - 30e-12);
        const std::string e = step_table("step_model_early", early, [](double t) { return step_x(t + 30e-12); });
        near("step model 30 ps earlier", run(args(e, tran)), "step_err_pct", 0, 0.1);
        // 0.9 ns past a 3.2 ns end step (more than a quarter) is no delay: an error
        std::vector<double> off;
        for (double v : ti) off.push_back(v + 0.9e-9);
        fails("step model 0.9 ns later", run(args(step_table("step_model_off", off, step_x), tran)));
        std::vector<double> off2;
        for (double v : ti) off2.push_back(v - 0.9e-9);
        fails("step model 0.9 ns earlier", run(args(step_table("step_model_off2", off2, step_x), tran)));
        // 1.5 ns short at the end of a 3.2 ns step: less than half, more than a quarter
        std::vector<double> off3;
        for (double v : ti) off3.push_back(v - 1.5e-9);
        fails("step model 1.5 ns earlier", run(args(step_table("step_model_off3", off3, step_x), tran)));
    }
    fails("step too few instants for --settle", run(args(tran, tran) + " --settle 60"));
    fails("step --settle 0", run(args(tran, tran) + " --settle 0"));
    fails("step --from after every instant", run(args(tran, tran) + " --from 1e-6"));
    const std::string flat = step_table("step_flat", ti, [](double t) { return -1.5 + 0.005 * std::sin(t * 1e9); });
    fails("step flat transistor response", run(args(tran, flat)));
    fails("step missing column", run(args(tran, tran) + " --tran-col err_fs"));
    write_text(g_tmp + "/step_one_col.txt", "t_s\n0\n1e-9\n");
    fails("step table without an error column", run(args(tran, g_tmp + "/step_one_col.txt")));
    Run b = run_bin(args(g_cases + "/step_garbled.txt", tran));
    fails("binary: step garbled", b);
    check("binary: step stdout empty on error", b.out.empty(), b.out);
    Run ok = run_bin(args(tran, tran));
    check("binary: step exits 0", ok.status == 0 && has(ok, "step_err_pct"), ok.out + ok.err);
}

// ---------------------------------------------------------------- zero
void test_zero() {
    write_text(g_tmp + "/zero_lin.txt", "err_ps q_c\n3 1.3e-15\n-2 -3.7e-15\n0 -1.7e-15\n1 -0.7e-15\n2 0.3e-15\n");
    near("zero of a line, unsorted", run("zero " + g_tmp + "/zero_lin.txt"), "zero_x", 1.7, 1e-9);
    // zeros at -3 and +1 (nearest +1), then at -1 and +3 (nearest -1)
    write_text(g_tmp + "/zero_pos.txt", "0 -1\n-4 1\n4 1\n-2 -1\n2 1\n");
    near("zero nearest origin, positive", run("zero " + g_tmp + "/zero_pos.txt"), "zero_x", 1, 1e-12);
    write_text(g_tmp + "/zero_neg.txt", "4 1\n2 -1\n0 -1\n-2 1\n-4 1\n");
    near("zero nearest origin, negative", run("zero " + g_tmp + "/zero_neg.txt"), "zero_x", -1, 1e-12);
    write_text(g_tmp + "/zero_none.txt", "-1 2\n0 1\n1 3\n");
    fails("zero y never changes sign", run("zero " + g_tmp + "/zero_none.txt"));
    // the committed table (pump charge per cycle against phase error)
    near("zero committed table", run("zero " + g_cases + "/charge_vs_phase.txt"), "zero_x", 0.75, 1e-9);
}

// ---------------------------------------------------------------- density, flicker
// A pump-like spectrum S^2 = w (1 + fc/f) on the .noise grid (10 points a decade, 1 kHz to 10 GHz):
// the white level read at 100 MHz is w (1 + fc/1e8), and S^2 = R times it where
// 1 + fc/f = R (1 + fc/1e8), f = fc / (R - 1 + R fc/1e8): 2.19885 MHz for fc = 2.3 MHz and R = 2,
// between the grid points 1.995 and 2.512 MHz (each over 9 % away), 0.74386 MHz for R = 4. The
// log-log interpolation of this curve reads 0.32 % and 0.13 % high; 0.5 % is allowed.
std::vector<double> decade_grid(double f0, double f1, int per_decade) {
    std::vector<double> g;
    const int n = static_cast<int>(std::lround(std::log10(f1 / f0) * per_decade));
    for (int i = 0; i <= n; ++i) g.push_back(f0 * std::pow(10.0, static_cast<double>(i) / per_decade));
    return g;
}

std::string spectrum_file(const std::string& name, std::vector<double> f, const std::function<double(double)>& s2,
                          bool reversed = false) {
    if (reversed) f = std::vector<double>(f.rbegin(), f.rend());
    const std::string path = g_tmp + "/" + name + ".txt";
    write_wave(path, {"frequency", "onoise_spectrum", "inoise_spectrum"}, f,
               {[=](double x) { return std::sqrt(s2(x)); }, [=](double x) { return 3 * std::sqrt(s2(x)); }});
    return path;
}

void near_rel(const std::string& name, const Run& r, const std::string& key, double want, double rel) {
    near(name, r, key, want, std::fabs(want) * rel);
}

void test_psd() {
    const std::vector<double> g = decade_grid(1e3, 1e10, 10);
    const double w = 1.6e-17, fc = 2.3e6;
    auto pump = [=](double f) { return w * (1 + fc / f); };
    const double white = w * (1 + fc / 1e8);
    for (bool rev : {false, true}) {
        const std::string tag = rev ? " (table descending)" : " (table ascending)";
        const std::string f = spectrum_file(rev ? "pump_desc" : "pump_asc", g, pump, rev);
        Run r = run("flicker " + f + " --white-at 1e8");
        near_rel("flicker: white level" + tag, r, "white2", white, 1e-8);
        near_rel("flicker: corner, interpolated" + tag, r, "flicker_corner_hz", fc / (1 + 2 * fc / 1e8), 5e-3);
        near_rel("flicker: the grid point below" + tag, r, "corner_below_hz", 1.99526231e6, 1e-6);
        near_rel("flicker: the grid point above" + tag, r, "corner_above_hz", 2.51188643e6, 1e-6);
        near_rel("flicker: --ratio 4" + tag, run("flicker " + f + " --white-at 1e8 --ratio 4"), "flicker_corner_hz",
                 fc / (3 + 4 * fc / 1e8), 5e-3);
        // the third column is 3 times the second: 9 times the white, the same corner
        Run c = run("flicker " + f + " --white-at 1e8 --col inoise_spectrum");
        near_rel("flicker: --col" + tag, c, "white2", 9 * white, 1e-8);
        near_rel("flicker: --col" + tag, c, "flicker_corner_hz", fc / (1 + 2 * fc / 1e8), 5e-3);
    }
    // a bump above the corner (S^2 up to 5 w about 20 MHz): the highest crossing below 100 MHz is
    // the bump's upper side, where w (1 + 4 exp(-(ln(f/2e7)/0.3)^2)) = 2 w (f = 2e7 exp(0.3
    // sqrt(ln 4)) = 28.25 MHz, the flicker part adding 0.08 % there), in both orders
    auto bump = [=](double f) { const double x = std::log(f / 2e7) / 0.3; return w * (1 + fc / f + 4 * std::exp(-x * x)); };
    const double fb_want = 2e7 * std::exp(0.3 * std::sqrt(std::log(4.0)));
    for (bool rev : {false, true}) {
        const std::string f = spectrum_file(rev ? "bump_desc" : "bump_asc", decade_grid(1e3, 1e10, 40), bump, rev);
        near_rel(std::string("flicker: the highest crossing, a bump above the corner") + (rev ? " (descending)" : " (ascending)"),
                 run("flicker " + f + " --white-at 1e8"), "flicker_corner_hz", fb_want, 1e-2);
    }
    // density: a power law S = 5e-9 (f/1 MHz)^-0.5 is exact in log-log: S^2(3.7 MHz) = 25e-18/3.7
    // (linear interpolation reads 1.3 % off, the unsquared density 2.6e-9)
    auto law = [](double f) { return 25e-18 / (f / 1e6); };
    for (bool rev : {false, true}) {
        const std::string f = spectrum_file(rev ? "law_desc" : "law_asc", g, law, rev);
        near_rel(std::string("density: power law between grid points") + (rev ? " (descending)" : ""), run("density " + f + " --at 3.7e6"),
                 "density2", 25e-18 / 3.7, 1e-6);
        near_rel("density: at a grid point", run("density " + f + " --at 1e8"), "density2", 25e-18 / 100, 1e-6);
        near_rel("density: the table's ends", run("density " + f + " --at 1e3"), "density2", 25e-18 * 1e3, 1e-6);
        near_rel("density: --col", run("density " + f + " --at 3.7e6 --col inoise_spectrum"), "density2", 9 * 25e-18 / 3.7, 1e-6);
        fails("density: below the table", run("density " + f + " --at 999"));
        fails("density: above the table", run("density " + f + " --at 1.1e10"));
        fails("flicker: white frequency above the table", run("flicker " + f + " --white-at 2e10"));
        fails("density: --col is the frequency", run("density " + f + " --at 1e6 --col frequency"));
    }
    // never crossing: white everywhere, or the only excess above the white frequency
    const std::string flat = spectrum_file("white_only", g, [=](double) { return w; });
    fails("flicker: white everywhere, no corner", run("flicker " + flat + " --white-at 1e8"));
    fails("flicker: the binary, white everywhere", run_bin("flicker " + flat + " --white-at 1e8"));
    check("flicker: the binary prints nothing when there is no corner", run_bin("flicker " + flat + " --white-at 1e8").out.empty());
    const std::string high = spectrum_file("excess_above", g, [=](double f) { return f > 1e8 ? w * (1 + f / 2e8) : w; });
    fails("flicker: excess only above the white frequency", run("flicker " + high + " --white-at 1e8"));
    fails("flicker: ratio 1", run("flicker " + spectrum_file("pump_r1", g, pump) + " --white-at 1e8 --ratio 1"));
    // malformed spectra
    const std::string good = spectrum_file("pump_good", g, pump);
    fails("flicker: missing file", run("flicker " + g_tmp + "/no_such_spectrum.txt --white-at 1e8"));
    fails("density: missing file", run("density " + g_tmp + "/no_such_spectrum.txt --at 1e6"));
    fails("flicker: missing column", run("flicker " + good + " --white-at 1e8 --col onoise_total"));
    fails("flicker: no --white-at", run("flicker " + good));
    fails("density: no --at", run("density " + good));
    fails("flicker: garbled spectrum (committed)", run("flicker " + g_cases + "/noise_garbled.txt --white-at 1e8"));
    fails("density: garbled spectrum (committed)", run("density " + g_cases + "/noise_garbled.txt --at 1e6"));
    fails("flicker: the binary, garbled spectrum", run_bin("flicker " + g_cases + "/noise_garbled.txt --white-at 1e8"));
    write_text(g_tmp + "/noise_zero.txt", " frequency onoise_spectrum\n1e3 1e-8\n1e4 0\n1e5 1e-8\n1e6 1e-8\n");
    fails("density: a density of 0", run("density " + g_tmp + "/noise_zero.txt --at 5e5"));
    write_text(g_tmp + "/noise_negf.txt", " frequency onoise_spectrum\n-1e3 1e-8\n1e4 1e-8\n1e5 1e-8\n");
    fails("density: a frequency below 0", run("density " + g_tmp + "/noise_negf.txt --at 5e4"));
    write_text(g_tmp + "/noise_repeat.txt", " frequency onoise_spectrum\n1e3 2e-8\n1e4 1e-8\n1e4 1e-8\n1e5 1e-8\n");
    fails("flicker: a repeated frequency", run("flicker " + g_tmp + "/noise_repeat.txt --white-at 1e5"));
    write_text(g_tmp + "/noise_onecol.txt", " frequency\n1e3\n1e4\n");
    fails("density: no density column", run("density " + g_tmp + "/noise_onecol.txt --at 5e3"));
    write_text(g_tmp + "/noise_onerow.txt", " frequency onoise_spectrum\n1e3 1e-8\n");
    fails("density: one row", run("density " + g_tmp + "/noise_onerow.txt --at 1e3"));
}

// ---------------------------------------------------------------- malformed input
void test_malformed() {
    const std::string good = g_tmp + "/freq.txt";
    const std::string missing = g_tmp + "/no_such_file.txt";
    // a missing file, for every subcommand
    fails("missing file: phase", run("phase " + missing + " --clk a --p b --n c --vth 0.6 --last 1"));
    fails("missing file: spur", run("spur " + missing + " --p a --n b --fref 3e8 --from 0 --to 1e-7"));
    fails("missing file: duty", run("duty " + missing + " --p a --n b"));
    fails("missing file: pulses", run("pulses " + missing + " --col a --vth 0.6"));
    fails("missing file: freq", run("freq " + missing + " --p a --n b"));
    fails("missing file: mean", run("mean " + missing + " --col a"));
    fails("missing file: zero", run("zero " + missing));
    // a missing column, for every subcommand that names one
    fails("missing column: phase", run("phase " + g_tmp + "/phase_lead.txt --clk v(nope) --p v(xtop.tp) --n v(xtop.tn) --vth 0.6 --last 1"));
    fails("missing column: spur", run("spur " + good + " --p v(p) --n v(nope) --fref 312.5e6 --from 0 --to 19e-9"));
    fails("missing column: duty", run("duty " + good + " --p v(nope) --n v(n)"));
    fails("missing column: pulses", run("pulses " + good + " --col v(p) --col v(nope) --vth 0.9"));
    fails("missing column: freq", run("freq " + good + " --p v(p) --n v(nope)"));
    fails("missing column: mean", run("mean " + good + " --col v(nope)"));
    // committed malformed files
    const std::string c = g_cases;
    fails("garbled number", run("freq " + c + "/garbled.txt --p v(p) --n v(n)"));
    {
        Run r = run("mean " + c + "/short.txt --col v(p)");
        fails("too short (one row)", r);
        check("too short (one row) says so", r.err.find("at least 2 are needed") != std::string::npos, r.err);
    }
    fails("time not increasing", run("freq " + c + "/not_increasing.txt --p v(p) --n v(n)"));
    fails("garbled number in a table", run("zero " + c + "/garbled_table.txt"));
    // written malformed files
    write_text(g_tmp + "/header_only.txt", " time v(p) v(n)\n");
    fails("header only", run("mean " + g_tmp + "/header_only.txt --col v(p)"));
    write_text(g_tmp + "/no_header.txt", "0 1 2\n1e-12 1 2\n2e-12 1 2\n");
    fails("no header", run("mean " + g_tmp + "/no_header.txt --col v(p)"));
    write_text(g_tmp + "/short_row.txt", " time v(p) v(n)\n0 1 2\n1e-12 1\n2e-12 1 2\n");
    fails("row with a missing field", run("mean " + g_tmp + "/short_row.txt --col v(p)"));
    write_text(g_tmp + "/long_row.txt", " time v(p) v(n)\n0 1 2\n1e-12 1 2 3\n2e-12 1 2\n");
    {   // the reason is checked too: a row read past its columns could also end in exit 2
        Run r = run("mean " + g_tmp + "/long_row.txt --col v(p)");
        fails("row with an extra field", r);
        check("row with an extra field says so", r.err.find("4 fields, header has 3") != std::string::npos, r.err);
    }
    write_text(g_tmp + "/long_table.txt", "x y\n1 2\n2 -1 7\n3 -2\n");
    {
        Run r = run("zero " + g_tmp + "/long_table.txt");
        fails("table row with an extra field", r);
        check("table row with an extra field says so", r.err.find("3 fields, expected 2") != std::string::npos, r.err);
    }
    write_text(g_tmp + "/nan.txt", " time v(p) v(n)\n0 1 2\n1e-12 nan 2\n2e-12 1 2\n");
    fails("nan field", run("mean " + g_tmp + "/nan.txt --col v(p)"));
    write_text(g_tmp + "/hex.txt", " time v(p) v(n)\n0 1 2\n1e-12 0x1A 2\n2e-12 1 2\n");
    fails("hexadecimal field", run("mean " + g_tmp + "/hex.txt --col v(p)"));
    write_text(g_tmp + "/overflow.txt", " time v(p) v(n)\n0 1 2\n1e-12 1e999 2\n2e-12 1 2\n");
    fails("number too large (inf)", run("mean " + g_tmp + "/overflow.txt --col v(p)"));
    write_text(g_tmp + "/equal_time.txt", " time v(p) v(n)\n0 1 2\n1e-12 1 2\n1e-12 1 2\n");
    fails("repeated time", run("mean " + g_tmp + "/equal_time.txt --col v(p)"));
    write_text(g_tmp + "/short_table.txt", "x y\n1 2\n");
    fails("table of one row", run("zero " + g_tmp + "/short_table.txt"));
    // command-line errors
    fails("unknown subcommand", run("jitter " + good));
    fails("unknown option", run("mean " + good + " --col v(p) --colour red"));
    fails("missing option", run("freq " + good + " --p v(p)"));
    fails("option not a number", run("pulses " + good + " --col v(p) --vth high"));
    fails("option without value", run("mean " + good + " --col"));
    fails("pulses without --col", run("pulses " + good + " --vth 0.9"));
    // the real binary: exit status 2 and an empty stdout
    Run b1 = run_bin("duty " + missing + " --p a --n b");
    fails("binary: missing file", b1);
    check("binary: stdout empty on error", b1.out.empty(), b1.out);
    fails("binary: garbled number", run_bin("mean " + c + "/garbled.txt --col v(p)"));
    fails("binary: too short", run_bin("mean " + c + "/short.txt --col v(p)"));
    fails("binary: missing column", run_bin("mean " + good + " --col v(nope)"));
    Run ok = run_bin("mean " + good + " --col v(p)");
    check("binary: success exits 0", ok.status == 0 && has(ok, "mean"), ok.out + ok.err);
    Run h = run_bin("help");
    check("binary: help exits 0", h.status == 0 && h.out.find("integer number of reference periods") != std::string::npos);
}

// ---------------------------------------------------------------- ngspice format
void test_ngspice_format() {
    // committed file in the layout ngspice's wrdata writes (padded names, %e numbers)
    Run r = run("pulses " + g_cases + "/ngspice_style.txt --col v(xtop.up) --col v(xtop.dn) --vth 0.6");
    near("ngspice-style file", r, "pulses_v_xtop_up", 2, 0);
    near("ngspice-style file", r, "pulses_v_xtop_dn", 1, 0);
    Run m = run("mean " + g_cases + "/ngspice_style.txt --col V(XTOP.UP)");
    check("column names ignore case", m.status == 0, m.err);
}


// ---------------------------------------------------------------- pnr
// Known answer from the committed reports (tests/cases/pnr): slow and fast differ and setup and
// hold differ in each, so a swap of corners or of setup and hold gives other figures; the route
// log's last count (4) is neither its first (120) nor its least (1). Derates: the least of every
// line, written in both orders, early and late. Missing, repeated and garbled lines fail.
std::string pnr_case(const std::string& f) { return g_cases + "/../pnr/" + f; }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos) {
        std::cerr << "test_pnr: '" << from << "' not in the case\n";
        std::exit(1);
    }
    return text.replace(at, from.size(), to);
}

std::string pnr_args(const std::string& route, const std::string& slow, const std::string& fast) {
    return "pnr " + route + " --slow " + slow + " --fast " + fast;
}

void test_pnr() {
    const std::string route = pnr_case("route.log"), slow = pnr_case("sta_slow.txt"), fast = pnr_case("sta_fast.txt");
    Run r = run(pnr_args(route, slow, fast));
    near("pnr known answer", r, "setup_slack_slow_ns", 1.2345, 1e-9);
    near("pnr known answer", r, "setup_slack_fast_ns", 7.8912, 1e-9);
    near("pnr known answer", r, "hold_slack_slow_ns", 0.0567, 1e-9);
    near("pnr known answer", r, "hold_slack_fast_ns", 0.3012, 1e-9);
    near("pnr known answer", r, "derate_pct", 5, 1e-9);
    near("pnr known answer", r, "route_violations", 4, 0);
    Run b = run_bin(pnr_args(route, slow, fast));
    check("pnr binary exits 0", b.status == 0 && has(b, "route_violations"), b.out + b.err);

    // the files swapped: each names its own corner and Liberty
    fails("pnr slow and fast swapped", run(pnr_args(route, fast, slow)));
    const std::string s_text = slurp(slow), f_text = slurp(fast);
    const std::string t = g_tmp + "/pnr_";
    write_text(t + "lib_swapped.txt", replaced(s_text, "sg13g2_stdcell_slow_1p08V_125C", "sg13g2_stdcell_fast_1p32V_m40C"));
    fails("pnr slow report of the fast Liberty", run(pnr_args(route, t + "lib_swapped.txt", fast)));
    write_text(t + "corner_named_fast.txt", replaced(s_text, "corner = slow", "corner = fast"));
    fails("pnr slow Liberty in a report named fast", run(pnr_args(route, t + "corner_named_fast.txt", fast)));

    // negative slack passes through with its sign
    write_text(t + "neg.txt", replaced(s_text, "worst slack max 1.2345", "worst slack max -0.4321"));
    near("pnr negative setup slack", run(pnr_args(route, t + "neg.txt", fast)), "setup_slack_slow_ns", -0.4321, 1e-9);

    // derates: the least one, whichever line comes first, early and late, on either corner
    const std::string d2 = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n";
    write_text(t + "early_a.txt", replaced(s_text, d2,
        "set_timing_derate -early 0.9700\nset_timing_derate -early -cell_delay 0.9400\nset_timing_derate -late 1.0500\n"));
    write_text(t + "early_b.txt", replaced(s_text, d2,
        "set_timing_derate -early -cell_delay 0.9400\nset_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"));
    near("pnr derate early, least last", run(pnr_args(route, t + "early_a.txt", fast)), "derate_pct", 3, 1e-9);
    near("pnr derate early, least first", run(pnr_args(route, t + "early_b.txt", fast)), "derate_pct", 3, 1e-9);
    write_text(t + "late_a.txt", replaced(f_text, d2,
        "set_timing_derate -early 0.9500\nset_timing_derate -late -net_delay 1.0600\nset_timing_derate -late 1.0200\n"));
    write_text(t + "late_b.txt", replaced(f_text, d2,
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\nset_timing_derate -late -net_delay 1.0600\n"));
    near("pnr derate late on fast, least last", run(pnr_args(route, slow, t + "late_a.txt")), "derate_pct", 2, 1e-9);
    near("pnr derate late on fast, least first", run(pnr_args(route, slow, t + "late_b.txt")), "derate_pct", 2, 1e-9);
    // a derate on cells alone leaves the nets underated: no figure
    write_text(t + "cells_only.txt", replaced(s_text, d2, "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n"));
    fails("pnr no early net derate", run(pnr_args(route, t + "cells_only.txt", fast)));
    write_text(t + "no_derate.txt", replaced(s_text, d2, ""));
    fails("pnr no derate", run(pnr_args(route, t + "no_derate.txt", fast)));

    // missing, repeated and garbled reports
    fails("pnr missing slow report", run(pnr_args(route, t + "absent.txt", fast)));
    fails("pnr missing route log", run(pnr_args(t + "absent.log", slow, fast)));
    fails("pnr no --fast", run("pnr " + route + " --slow " + slow));
    write_text(t + "no_hold.txt", replaced(s_text, "worst slack min 0.0567\n", ""));
    fails("pnr no hold line", run(pnr_args(route, t + "no_hold.txt", fast)));
    write_text(t + "twice.txt", replaced(s_text, "worst slack max 1.2345\n", "worst slack max 1.2345\nworst slack max 0.2000\n"));
    fails("pnr setup line twice", run(pnr_args(route, t + "twice.txt", fast)));
    write_text(t + "garbled.txt", replaced(s_text, "worst slack max 1.2345", "worst slack max 1.2e3x"));
    fails("pnr garbled slack", run(pnr_args(route, t + "garbled.txt", fast)));
    write_text(t + "inf.txt", replaced(f_text, "worst slack min 0.3012", "worst slack min INF"));
    fails("pnr slack INF (no path)", run(pnr_args(route, slow, t + "inf.txt")));
    write_text(t + "unannotated.txt", replaced(s_text, "unannotated_loaded_drivers = 0", "unannotated_loaded_drivers = 12"));
    fails("pnr unannotated nets", run(pnr_args(route, t + "unannotated.txt", fast)));
    write_text(t + "no_annotation.txt", replaced(s_text, "unannotated_loaded_drivers = 0\n", ""));
    fails("pnr no annotation count", run(pnr_args(route, t + "no_annotation.txt", fast)));
    write_text(t + "partial.txt", replaced(f_text, "Found 0 partially", "Found 2 partially"));
    fails("pnr partially annotated nets", run(pnr_args(route, slow, t + "partial.txt")));
    write_text(t + "empty.txt", "");
    fails("pnr empty report", run(pnr_args(route, t + "empty.txt", fast)));
    const std::string r_text = slurp(route);
    write_text(t + "unfinished.log", replaced(r_text, "[INFO DRT-0198] Complete detail routing.\n", ""));
    fails("pnr routing not complete", run(pnr_args(t + "unfinished.log", slow, fast)));
    write_text(t + "garbled.log", replaced(r_text, "Number of violations = 4.", "Number of violations = four."));
    fails("pnr garbled violation count", run(pnr_args(t + "garbled.log", slow, fast)));
    write_text(t + "no_count.log", "[INFO DRT-0198] Complete detail routing.\n");
    fails("pnr no violation count", run(pnr_args(t + "no_count.log", slow, fast)));
}

}  // namespace

// settle: tables of phase error at each instant from the enable (t_s err_ps, 3.2 ns apart)
std::string settle_table(const std::string& name, int n, const std::function<double(int)>& e) {
    std::ostringstream s;
    s << "# settle test case\nt_s err_ps\n";
    char buf[80];
    for (int i = 0; i < n; ++i) {
        std::snprintf(buf, sizeof buf, "%.6e %.6f\n", 1.6e-9 + i * 3.2e-9, e(i));
        s << buf;
    }
    const std::string path = g_tmp + "/" + name + ".txt";
    write_text(path, s.str());
    return path;
}

// the words of the --out line for count k, or none
std::vector<std::string> settle_line(const std::string& path, int k) {
    std::istringstream in(slurp(path));
    std::string l;
    while (std::getline(in, l)) {
        std::vector<std::string> w = words(l);
        if (!w.empty() && w[0] == std::to_string(k)) return w;
    }
    return {};
}

void test_settle() {
    const std::string opts = " --k-min 40 --k-max 66 --limit 3 --share 0.1 --gain 1.91";
    {   // a step of -10 ps at instant 25: d(K) is 0 from K = 45, d(K-1) and d(K-2) from 47, and
        // d(K) - d(K-10) from 55, where it first passes (at 54 it is +1: d(44) = -1)
        const std::string f = settle_table("settle_step", 66, [](int i) { return i < 25 ? 10.0 : 0.0; });
        const std::string out = g_tmp + "/settle_step.out";
        Run r = run("settle " + f + opts + " --out " + out);
        near("settle after a step", r, "settle_k", 55, 0);
        near("settle after a step", r, "settled", 1, 0);
        near("settle after a step", r, "counts", 27, 0);
        std::vector<std::string> w = settle_line(out, 54);
        check("settle after a step: count 54 fails with dd = +1",
              w.size() == 9 && std::fabs(std::atof(w[6].c_str()) - 1) < 1e-9 && w[8] == "0", slurp(out));
        w = settle_line(out, 45);
        check("settle after a step: count 45 has d0 = 0, d1 = -1, d2 = -2",
              w.size() == 9 && std::fabs(std::atof(w[1].c_str())) < 1e-9 && std::fabs(std::atof(w[2].c_str()) + 1) < 1e-9 &&
                  std::fabs(std::atof(w[3].c_str()) + 2) < 1e-9, slurp(out));
        // the same step from below, and from -10 to -2 ps (the drifts' signs, and |e| in the bound)
        near("settle after a rising step", run("settle " + settle_table("settle_up", 66, [](int i) { return i < 25 ? -10.0 : 0.0; }) + opts),
             "settle_k", 55, 0);
        near("settle after a step to -2 ps", run("settle " + settle_table("settle_m2", 66, [](int i) { return i < 25 ? -12.0 : -2.0; }) + opts),
             "settle_k", 55, 0);
        // the column by name, and the last count below the stop: not settled, settle_k = k-max
        Run c = run("settle " + f + " --col err_ps --k-min 40 --k-max 50 --limit 3 --share 0.1 --gain 1.91");
        near("settle with the last count at 50", c, "settle_k", 50, 0);
        near("settle with the last count at 50", c, "settled", 0, 0);
    }
    {   // a ramp 2 + c i: every drift is 10 c and d(K) - d(K-10) is 0; the bound at K = 40 is
        // 0.1 (3 - 2 - 39 c) / 1.91: 0.0442 ps at c = 0.004 (passes at 40), 0.0421 at c = 0.005
        // (d = 0.05 fails there, and the bound only falls after it)
        near("settle on a ramp of 0.04 ps a 10 cycles", run("settle " + settle_table("settle_r4", 66, [](int i) { return 2 + 0.004 * i; }) + opts),
             "settle_k", 40, 0);
        Run r5 = run("settle " + settle_table("settle_r5", 66, [](int i) { return 2 + 0.005 * i; }) + opts);
        near("settle on a ramp of 0.05 ps a 10 cycles", r5, "settle_k", 66, 0);
        near("settle on a ramp of 0.05 ps a 10 cycles", r5, "settled", 0, 0);
        near("settle on a falling ramp from -2 ps", run("settle " + settle_table("settle_rm4", 66, [](int i) { return -2 - 0.004 * i; }) + opts),
             "settle_k", 40, 0);
        near("settle on a falling ramp of 0.05 ps", run("settle " + settle_table("settle_rm5", 66, [](int i) { return -2 - 0.005 * i; }) + opts),
             "settled", 0, 0);
    }
    {   // one count (40) where d(K) alone is off: e[10] = s 5 and e[39] = -s 5 give d(40) = -s 0.5
        // with d(39) = d(38) = 0 and d(40) - d(30) = 0, against a bound of 0.1 (5 - 3) / 1.91:
        // fails for either sign s
        for (int sg = -1; sg <= 1; sg += 2) {
            const std::string f = settle_table("settle_d0_" + std::to_string(sg + 1), 40,
                                               [=](int i) { return i == 10 ? sg * 5.0 : (i == 39 ? -sg * 5.0 : 0.0); });
            Run r = run("settle " + f + " --k-min 40 --k-max 40 --limit 3 --share 0.1 --gain 1.91");
            near("settle with d(K) alone at " + std::string(sg > 0 ? "-" : "+") + "0.5 ps", r, "settled", 0, 0);
        }
    }
    {   // tail_max, the largest |e| of the tail: +1.5 and -2.5 in both orders
        for (int order = 0; order < 2; ++order) {
            const double a = order ? -2.5 : 1.5, b = order ? 1.5 : -2.5;
            const std::string f = settle_table("settle_max" + std::to_string(order), 66,
                                               [=](int i) { return i == 50 ? a : (i == 52 ? b : 0.0); });
            const std::string out = g_tmp + "/settle_max.out";
            Run r = run("settle " + f + opts + " --out " + out);
            std::vector<std::string> w = settle_line(out, 60);
            check("settle tail_max of +1.5 and -2.5, order " + std::to_string(order),
                  r.status == 0 && w.size() == 9 && std::fabs(std::atof(w[5].c_str()) - 2.5) < 1e-9 &&
                      std::fabs(std::atof(w[7].c_str()) - 0.1 * 0.5 / 1.91) < 1e-6, slurp(out));
        }
    }
    {   // the real binary: a figure and exit 0, and a failure with exit 2
        const std::string f = settle_table("settle_bin", 66, [](int i) { return i < 25 ? 10.0 : 0.0; });
        Run r = run_bin("settle " + f + opts);
        near("settle through the binary", r, "settle_k", 55, 0);
        fails("settle through the binary, too few instants", run_bin("settle " + settle_table("settle_short", 60, [](int) { return 0.0; }) + opts));
    }
    {   // malformed input
        const std::string ok = settle_table("settle_ok", 66, [](int) { return 0.0; });
        fails("settle on a missing file", run("settle " + g_tmp + "/no_such_settle.txt" + opts));
        fails("settle with 65 instants for 66 counts", run("settle " + settle_table("settle_65", 65, [](int) { return 0.0; }) + opts));
        fails("settle with a first count of 29", run("settle " + ok + " --k-min 29 --k-max 66 --limit 3 --share 0.1 --gain 1.91"));
        fails("settle with the last count below the first", run("settle " + ok + " --k-min 50 --k-max 40 --limit 3 --share 0.1 --gain 1.91"));
        fails("settle with a count of 40.5", run("settle " + ok + " --k-min 40.5 --k-max 66 --limit 3 --share 0.1 --gain 1.91"));
        fails("settle without --limit", run("settle " + ok + " --k-min 40 --k-max 66 --share 0.1 --gain 1.91"));
        fails("settle with a gain of 0", run("settle " + ok + " --k-min 40 --k-max 66 --limit 3 --share 0.1 --gain 0"));
        fails("settle with a negative share", run("settle " + ok + " --k-min 40 --k-max 66 --limit 3 --share -0.1 --gain 1.91"));
        fails("settle on an unknown column", run("settle " + ok + " --col nope" + opts));
        write_text(g_tmp + "/settle_garbled.txt", "t_s err_ps\n1e-9 0.1\n4.2e-9 abc\n");
        fails("settle on a garbled line", run("settle " + g_tmp + "/settle_garbled.txt" + opts));
    }
}

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_meas BIN TMPDIR CASESDIR\n";
        return 2;
    }
    g_bin = argv[1];
    g_tmp = argv[2];
    g_cases = argv[3];
    test_phase();
    test_spur();
    test_duty();
    test_pulses();
    test_freq();
    test_pfreq();
    test_mean();
    test_peak();
    test_zero();
    test_edges();
    test_step();
    test_settle();
    test_malformed();
    test_ngspice_format();
    test_pnr();
    test_psd();
    std::cout << g_pass << " passed, " << g_fail << " failed\n";
    return g_fail == 0 ? 0 : 1;
}
