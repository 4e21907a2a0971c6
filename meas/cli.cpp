// cli: subcommands phase, spur, duty, pulses, freq, pfreq, mean, peak, zero, edges, step, settle, pnr, density,
// flicker. Each figure is printed as
// "name = number" only after every check has passed; figures in ps, GHz, % or dBc as named.
#include "cli.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <utility>

#include "edges.h"
#include "figures.h"
#include "pnr.h"
#include "psd.h"
#include "spectrum.h"
#include "wave.h"

namespace meas {

namespace {

const char* kHelp =
    "nossclk_meas: measurements on ngspice wrdata files (set wr_singlescale, set wr_vecnames).\n"
    "Each prints lines 'name = number'; any error prints on stderr and exits 2 (no figure).\n"
    "\n"
    "  phase FILE --clk NAME --p NAME --n NAME --vth V --dir rise|fall --last K [--from T] [--out F]\n"
    "      Sampling instants: rising crossings of clk through vth. Oscillator crossings:\n"
    "      zero crossings of p - n in the direction --dir (the stable slope). err = nearest\n"
    "      such crossing - instant, within +-T/2 of the local oscillator period T. Prints\n"
    "      tail_err_ps (max |err| over the last K instants), tail_mean_ps (their signed\n"
    "      mean), edges (instants at or after --from), cycle_slips (instants where err\n"
    "      jumped by more than T/2) and tail_slips (those among the last K). --out writes\n"
    "      't_s err_ps unwrapped_ps'.\n"
    "  spur FILE --p NAME --n NAME --fref HZ --from T --to T\n"
    "      p - n resampled uniformly (>= 32 points a carrier cycle), Blackman-Harris window,\n"
    "      carrier = largest bin, spur = largest main-lobe peak at carrier +- k*fref, k=1..3.\n"
    "      Prints carrier_ghz, spur_dbc, spur_k (signed k of the largest). The window\n"
    "      [--from, --to] should hold an integer number of reference periods (at least 8);\n"
    "      a warning goes to stderr otherwise. --out F writes 'k f_ghz dbc' per sideband.\n"
    "  duty FILE --p NAME --n NAME [--from T] [--to T]\n"
    "      Share of each full period (rising to rising zero crossing of p - n) with p - n\n"
    "      positive. Prints duty_pct (mean), duty_min_pct, duty_max_pct, periods.\n"
    "  pulses FILE --col NAME [--col NAME ...] --vth V [--from T] [--to T] [--low V --high V]\n"
    "      Rising crossings through vth in (--from, --to]. Prints pulses (sum) and pulses_NAME\n"
    "      for each column (NAME made safe: v(xtop.up) -> v_xtop_up). vth must lie inside\n"
    "      each column's range: its data's over the run, or --low..--high (its logic levels,\n"
    "      which its data must keep to within 10 % of the swing) for a column that may not move.\n"
    "  freq FILE --p NAME --n NAME [--from T] [--to T]\n"
    "      f_ghz = cycles / (last - first rising zero crossing of p - n in the window);\n"
    "      prints f_ghz and cycles.\n"
    "  mean FILE --col NAME [--from T] [--to T]\n"
    "      Time-weighted (trapezoidal) mean of the column over the window; prints mean.\n"
    "  peak FILE --col NAME [--col NAME ...] [--minus NAME] [--from T] [--to T]\n"
    "      Largest sample of each column (less the column --minus, if given) in the window,\n"
    "      the window's ends interpolated; prints peak (the largest of all), peak_t (its\n"
    "      time, s) and peak_NAME for each column (NAME made safe as for pulses).\n"
    "  edges FILE --p NAME [--n NAME] --vth V --dir rise|fall|any [--from T] [--count K]\n"
    "      Crossings of p (or p - n) through vth in the given direction at or after --from,\n"
    "      interpolated; prints edges (how many, at most K) and t1, t2, ... (s).\n"
    "  step MODELFILE TRANFILE [--model-col NAME] [--tran-col NAME] [--model-t0 T] [--tran-t0 T]\n"
    "       [--from T] [--settle K] [--out F]\n"
    "      Phase-step response, model against transistors: tables of t (s, since the detector's\n"
    "      enable, less --*-t0) and phase error (ps). The model is interpolated at the\n"
    "      transistor's instants t >= --from; x_f, m_f = means over the last K (default 10);\n"
    "      d = m - x. Prints step_err_pct = 100 rms(d)/rms(x - x_f),\n"
    "      step_peak_pct = 100 max|d|/max|x - x_f|, step_peak_t, step_offset_ps = m_f - x_f,\n"
    "      step_rms_ps = rms(x - x_f), points. --out writes 't_s model_ps tran_ps diff_ps'.\n"
    "  settle FILE --k-min K --k-max K --limit PS --share S --gain G [--col NAME] [--out F]\n"
    "      The loop bench's settling test on a table of phase error (ps) at each sampling\n"
    "      instant from the enable (column --col, default the one after the time). At each\n"
    "      count K (k-min >= 30 .. k-max) over the first K instants: d(K) = mean of the last\n"
    "      10 less the mean of the 10 before; the test passes when |d(K)|, |d(K-1)|, |d(K-2)|\n"
    "      and |d(K) - d(K-10)| are all within share |limit - tail_max| / gain, tail_max the\n"
    "      largest |error| of the last 10. Prints settle_k (the first passing K, else k-max),\n"
    "      settled (1 or 0) and counts. --out writes 'k d0 d1 d2 tail_mean tail_max dd bound\n"
    "      pass' for every count.\n"
    "  pnr ROUTELOG --slow STAFILE --fast STAFILE\n"
    "      The routed logic (bench pnr): each STAFILE is benches/pnr_sta.tcl's report at that\n"
    "      corner ('corner = ', 'liberty = ', OpenSTA's 'worst slack max/min', the\n"
    "      set_timing_derate lines, 'Found N unannotated drivers'); ROUTELOG is the detailed\n"
    "      router's log. Prints setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns,\n"
    "      hold_slack_fast_ns, derate_pct (least derate of either corner, early or late) and\n"
    "      route_violations (the router's last count).\n"
    "  density FILE --at F [--col NAME]\n"
    "      A .noise spectrum (wrdata: frequency, then densities per rtHz; any order of\n"
    "      frequency): the density of column --col (default the one after the frequency) at F,\n"
    "      interpolated in (log f, log density) between the points either side; prints\n"
    "      density2 (the squared density, per Hz). F must lie inside the table.\n"
    "  flicker FILE --white-at F [--ratio R] [--col NAME]\n"
    "      The same spectrum: white2 = density2 at F; flicker_corner_hz = the highest frequency\n"
    "      below F where the squared density falls through R (default 2) times white2,\n"
    "      interpolated (log f linear in log density) between the points either side of the\n"
    "      crossing; also corner_below_hz and corner_above_hz, those points. It fails if the\n"
    "      density never reaches R times white2 below F.\n"
    "  zero TABLEFILE\n"
    "      Two columns x y (optional header line), any order: x where y crosses zero by\n"
    "      linear interpolation, the crossing nearest x = 0; prints zero_x.\n"
    "\n"
    "Times in seconds, --fref in hertz. Columns are named by their header text. The time\n"
    "column must increase strictly: write waveforms after 'set numdgt=15'.\n";

struct Options {
    std::string file;
    std::map<std::string, std::vector<std::string>> opt;

    bool has(const std::string& k) const { return opt.count(k) != 0; }
    const std::string& str(const std::string& k) const {
        auto it = opt.find(k);
        if (it == opt.end()) throw MeasError("missing option --" + k);
        if (it->second.size() != 1) throw MeasError("option --" + k + " given more than once");
        return it->second[0];
    }
    double num(const std::string& k) const {
        double v;
        if (!parse_number(str(k), v)) throw MeasError("--" + k + ": not a number: '" + str(k) + "'");
        return v;
    }
    double num_or(const std::string& k, double dflt) const { return has(k) ? num(k) : dflt; }
};

Options parse(const std::vector<std::string>& args, const std::vector<std::string>& allowed,
              const std::vector<std::string>& repeatable = {}) {
    Options o;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.size() > 2 && a.compare(0, 2, "--") == 0) {
            const std::string k = a.substr(2);
            bool ok = false;
            for (const auto& al : allowed) ok = ok || al == k;
            if (!ok) throw MeasError("unknown option " + a + " for " + args[0]);
            if (i + 1 >= args.size()) throw MeasError("option " + a + " needs a value");
            bool rep = false;
            for (const auto& r : repeatable) rep = rep || r == k;
            if (o.has(k) && !rep) throw MeasError("option " + a + " given more than once");
            o.opt[k].push_back(args[++i]);
        } else if (o.file.empty()) {
            o.file = a;
        } else {
            throw MeasError("unexpected argument '" + a + "'");
        }
    }
    if (o.file.empty()) throw MeasError(args[0] + ": no input file given");
    return o;
}

std::string fmt(double v) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.9g", v);
    return buf;
}

void line(std::ostringstream& o, const std::string& name, double v) {
    o << name << " = " << fmt(v) << "\n";
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream f(path);
    if (!f) throw MeasError("cannot write '" + path + "'");
    f << text;
    f.close();
    if (!f) throw MeasError("cannot write '" + path + "'");
}

std::vector<double> pn(const Table& t, const Options& o) {
    const auto& p = t.col(o.str("p"));
    const auto& n = t.col(o.str("n"));
    return difference(p, n);
}

void cmd_phase(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"clk", "p", "n", "vth", "dir", "last", "from", "out"});
    const std::string clk = o.str("clk"), p = o.str("p"), n = o.str("n"), dir = o.str("dir");
    if (dir != "rise" && dir != "fall")
        throw MeasError("--dir must be rise or fall (the oscillator's stable slope), not '" + dir + "'");
    const double vth = o.num("vth");
    const double last = o.num("last");
    if (!(last >= 1) || last != std::floor(last)) throw MeasError("--last must be a whole number >= 1");
    Table t = read_wrdata(o.file);
    const auto& time = t.time();
    const std::vector<double> inst = rising(time, t.col(clk), vth);
    const std::vector<double> y = difference(t.col(p), t.col(n));
    const std::vector<double> osc = dir == "rise" ? rising(time, y, 0.0) : falling(time, y, 0.0);
    const double from = o.num_or("from", time.front());
    PhaseResult r = phase_error(inst, osc, static_cast<std::size_t>(last), from, time.front(), time.back());
    if (o.has("out")) {
        std::ostringstream d;
        d << "t_s err_ps unwrapped_ps\n";
        for (std::size_t i = 0; i < r.instants.size(); ++i)
            d << fmt(r.instants[i]) << " " << fmt(r.err[i] * 1e12) << " " << fmt(r.unwrapped[i] * 1e12) << "\n";
        write_file(o.str("out"), d.str());
    }
    line(out, "tail_err_ps", r.tail_err * 1e12);
    line(out, "tail_mean_ps", r.tail_mean * 1e12);
    line(out, "tail_err_unwrapped_ps", r.tail_err_unwrapped * 1e12);
    line(out, "tail_mean_unwrapped_ps", r.tail_mean_unwrapped * 1e12);
    line(out, "edges", static_cast<double>(r.edges));
    line(out, "cycle_slips", static_cast<double>(r.cycle_slips));
    line(out, "tail_slips", static_cast<double>(r.tail_slips));
}

void cmd_spur(const std::vector<std::string>& args, std::ostringstream& out, std::ostream& err) {
    Options o = parse(args, {"p", "n", "fref", "from", "to", "out"});
    const double fref = o.num("fref"), from = o.num("from"), to = o.num("to");
    o.str("p");
    o.str("n");
    Table t = read_wrdata(o.file);
    SpurResult r = reference_spur(t.time(), pn(t, o), fref, from, to);
    if (std::fabs(r.periods - std::round(r.periods)) > 1e-3)
        err << "nossclk_meas: warning: the window holds " << fmt(r.periods)
            << " reference periods, not a whole number; spurs may read low\n";
    if (o.has("out")) {
        std::ostringstream d;
        d << "k f_ghz dbc\n";
        for (const auto& s : r.sidebands) d << s.k << " " << fmt(s.f_hz * 1e-9) << " " << fmt(s.dbc) << "\n";
        write_file(o.str("out"), d.str());
    }
    line(out, "carrier_ghz", r.carrier_hz * 1e-9);
    line(out, "spur_dbc", r.spur_dbc);
    line(out, "spur_k", r.spur_k);
}

void cmd_duty(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"p", "n", "from", "to"});
    o.str("p");
    o.str("n");
    Table t = read_wrdata(o.file);
    const double from = o.num_or("from", t.time().front()), to = o.num_or("to", t.time().back());
    DutyResult r = duty_cycle(crossings(t.time(), pn(t, o), 0.0), from, to);
    line(out, "duty_pct", r.mean * 100);
    line(out, "duty_min_pct", r.min * 100);
    line(out, "duty_max_pct", r.max * 100);
    line(out, "periods", static_cast<double>(r.duty.size()));
}

void cmd_pulses(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"col", "vth", "from", "to", "low", "high"}, {"col"});
    if (!o.has("col")) throw MeasError("missing option --col");
    const double vth = o.num("vth");
    if (o.has("low") != o.has("high")) throw MeasError("--low and --high go together");
    const bool levels = o.has("low");
    const double low = levels ? o.num("low") : 0, high = levels ? o.num("high") : 0;
    if (levels && !(low < vth && vth < high))
        throw MeasError("--vth " + fmt(vth) + " lies outside the logic levels " + fmt(low) + " .. " + fmt(high));
    Table t = read_wrdata(o.file);
    const auto& time = t.time();
    const double from = o.num_or("from", time.front()), to = o.num_or("to", time.back());
    if (!(from >= time.front() && to <= time.back() && to > from))
        throw MeasError("the window " + fmt(from) + " .. " + fmt(to) + " s holds no data (the run spans " +
                        fmt(time.front()) + " .. " + fmt(time.back()) + " s)");
    std::ostringstream each;
    std::size_t total = 0;
    for (const auto& name : o.opt.at("col")) {
        const auto& y = t.col(name);
        const double lo = *std::min_element(y.begin(), y.end()), hi = *std::max_element(y.begin(), y.end());
        if (levels) {
            const double slack = 0.1 * (high - low);
            if (lo < low - slack || hi > high + slack)
                throw MeasError("column " + name + " spans " + fmt(lo) + " .. " + fmt(hi) +
                                ", outside its logic levels " + fmt(low) + " .. " + fmt(high));
        } else if (!(lo < vth && vth < hi)) {
            throw MeasError("--vth " + fmt(vth) + " lies outside the range of column " + name + " (" + fmt(lo) +
                            " .. " + fmt(hi) + "); a column that may stay still needs --low and --high");
        }
        std::size_t count = 0;
        for (double x : rising(time, y, vth))
            if (x > from && x <= to) ++count;
        total += count;
        line(each, "pulses_" + safe_name(name), static_cast<double>(count));
    }
    line(out, "pulses", static_cast<double>(total));
    out << each.str();
}

void cmd_freq(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"p", "n", "from", "to"});
    o.str("p");
    o.str("n");
    Table t = read_wrdata(o.file);
    const double from = o.num_or("from", t.time().front()), to = o.num_or("to", t.time().back());
    FreqResult r = frequency(rising(t.time(), pn(t, o), 0.0), from, to);
    line(out, "f_ghz", r.f * 1e-9);
    line(out, "cycles", static_cast<double>(r.cycles));
}

// 12 significant digits (0.01 Hz at 10 GHz): benches take differences of these figures
void line12(std::ostringstream& o, const std::string& name, double v) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.12g", v);
    o << name << " = " << buf << "\n";
}

void cmd_pfreq(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"p", "n", "from", "to"});
    o.str("p");
    o.str("n");
    const double from = o.num("from"), to = o.num("to");
    Table t = read_wrdata(o.file);
    PhaseFreqResult r = phase_frequency(rising(t.time(), pn(t, o), 0.0), from, to);
    line12(out, "f_ghz", r.f * 1e-9);
    line12(out, "cycles", r.cycles);
    line(out, "frac_from", r.phase_from);
    line(out, "frac_to", r.phase_to);
}

void cmd_mean(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"col", "from", "to"});
    const std::string col = o.str("col");
    Table t = read_wrdata(o.file);
    const double from = o.num_or("from", t.time().front()), to = o.num_or("to", t.time().back());
    line(out, "mean", time_mean(t.time(), t.col(col), from, to));
}

void cmd_peak(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"col", "minus", "from", "to"}, {"col"});
    if (!o.has("col")) throw MeasError("missing option --col");
    Table t = read_wrdata(o.file);
    const auto& time = t.time();
    const double from = o.num_or("from", time.front()), to = o.num_or("to", time.back());
    std::ostringstream each;
    PeakResult worst;
    bool first = true;
    for (const auto& name : o.opt.at("col")) {
        const std::vector<double> y = o.has("minus") ? difference(t.col(name), t.col(o.str("minus"))) : t.col(name);
        PeakResult r = peak(time, y, from, to);
        line(each, "peak_" + safe_name(name), r.value);
        if (first || r.value > worst.value) worst = r;
        first = false;
    }
    line(out, "peak", worst.value);
    line(out, "peak_t", worst.t);
    out << each.str();
}

void cmd_edges(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"p", "n", "vth", "dir", "from", "count"});
    const std::string p = o.str("p"), dir = o.str("dir");
    const double vth = o.num("vth");
    if (dir != "rise" && dir != "fall" && dir != "any")
        throw MeasError("--dir must be rise, fall or any, not '" + dir + "'");
    double count = 0;
    if (o.has("count")) {
        count = o.num("count");
        if (!(count >= 1) || count != std::floor(count)) throw MeasError("--count must be a whole number >= 1");
    }
    Table t = read_wrdata(o.file);
    const std::vector<double> y = o.has("n") ? difference(t.col(p), t.col(o.str("n"))) : t.col(p);
    const double from = o.num_or("from", t.time().front());
    std::vector<double> found;
    for (const auto& c : crossings(t.time(), y, vth)) {
        if (c.t < from) continue;
        if ((dir == "rise" && !c.rising) || (dir == "fall" && c.rising)) continue;
        found.push_back(c.t);
        if (count > 0 && found.size() >= static_cast<std::size_t>(count)) break;
    }
    if (found.empty()) throw MeasError("no " + dir + " crossing of " + p + " through " + fmt(vth) + " after " + fmt(from));
    line(out, "edges", static_cast<double>(found.size()));
    for (std::size_t i = 0; i < found.size(); ++i) line(out, "t" + std::to_string(i + 1), found[i]);
}

void cmd_zero(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {});
    Table t = read_xy(o.file);
    line(out, "zero_x", zero_nearest_origin(t.cols[0], t.cols[1]));
}

void cmd_step(const std::vector<std::string>& args, std::ostringstream& out) {
    // two files: the first is the model's, the second the transistors'
    std::vector<std::string> rest = {args[0]};
    std::string model_file;
    std::size_t files = 0;
    for (std::size_t i = 1; i < args.size(); ++i) {
        if (args[i].size() > 2 && args[i].compare(0, 2, "--") == 0) {
            rest.push_back(args[i]);
            if (i + 1 < args.size()) rest.push_back(args[++i]);
        } else if (files++ == 0) {
            model_file = args[i];
        } else {
            rest.push_back(args[i]);
        }
    }
    if (files < 2) throw MeasError("step: give MODELFILE and TRANFILE");
    Options o = parse(rest, {"model-col", "tran-col", "model-t0", "tran-t0", "from", "settle", "out"});
    const double settle = o.num_or("settle", 10);
    if (!(settle >= 1) || settle != std::floor(settle)) throw MeasError("--settle must be a whole number >= 1");
    const double m0 = o.num_or("model-t0", 0), x0 = o.num_or("tran-t0", 0), from = o.num_or("from", 0);
    Table tm = read_wrdata(model_file);
    Table tx = read_wrdata(o.file);
    auto column = [&](const Table& t, const char* key) -> const std::vector<double>& {
        if (o.has(key)) return t.col(o.str(key));
        if (t.names.size() < 2) throw MeasError("'" + t.path + "' has no column after the time");
        return t.cols[1];
    };
    const std::vector<double>& em = column(tm, "model-col");
    const std::vector<double>& ex = column(tx, "tran-col");
    std::vector<double> ttm = tm.time(), ttx = tx.time();
    for (double& v : ttm) v -= m0;
    for (double& v : ttx) v -= x0;
    StepResult r = step_response(ttm, em, ttx, ex, from, static_cast<std::size_t>(settle));
    if (r.tran_rms < 0.01)
        throw MeasError("the transistor response is " + fmt(r.tran_rms) + " ps rms about its final value: no step to compare");
    if (o.has("out")) {
        std::ostringstream d;
        d << "t_s model_ps tran_ps diff_ps\n";
        for (std::size_t i = 0; i < r.t.size(); ++i)
            d << fmt(r.t[i]) << " " << fmt(r.model[i]) << " " << fmt(r.tran[i]) << " " << fmt(r.diff[i]) << "\n";
        write_file(o.str("out"), d.str());
    }
    line(out, "step_err_pct", r.err_pct);
    line(out, "step_peak_pct", r.peak_pct);
    line(out, "step_peak_t", r.peak_t);
    line(out, "step_offset_ps", r.offset);
    line(out, "step_rms_ps", r.tran_rms);
    line(out, "points", static_cast<double>(r.t.size()));
}

void cmd_settle(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"col", "k-min", "k-max", "limit", "share", "gain", "out"});
    for (const char* k : {"k-min", "k-max", "limit", "share", "gain"})
        if (!o.has(k)) throw MeasError(std::string("settle: --") + k + " is required");
    auto count = [&](const char* k) {
        const double v = o.num(k);
        if (!(v >= 0) || v != std::floor(v)) throw MeasError(std::string("--") + k + " must be a whole number");
        return static_cast<std::size_t>(v);
    };
    Table t = read_wrdata(o.file);
    if (!o.has("col") && t.names.size() < 2) throw MeasError("'" + t.path + "' has no column after the time");
    const std::vector<double>& e = o.has("col") ? t.col(o.str("col")) : t.cols[1];
    SettleResult r = settle_test(e, count("k-min"), count("k-max"), o.num("limit"), o.num("share"), o.num("gain"));
    if (o.has("out")) {
        std::ostringstream d;
        d << "k d0_ps d1_ps d2_ps tail_mean_ps tail_max_ps dd_ps bound_ps pass\n";
        for (const SettleCount& c : r.counts)
            d << c.k << " " << fmt(c.d0) << " " << fmt(c.d1) << " " << fmt(c.d2) << " " << fmt(c.tail_mean) << " "
              << fmt(c.tail_max) << " " << fmt(c.dd) << " " << fmt(c.bound) << " " << (c.pass ? 1 : 0) << "\n";
        write_file(o.str("out"), d.str());
    }
    line(out, "settle_k", static_cast<double>(r.stop));
    line(out, "settled", r.settled ? 1.0 : 0.0);
    line(out, "counts", static_cast<double>(r.counts.size()));
}

// the frequency column and the density column --col (default the one after it) of a spectrum
std::pair<std::vector<double>, std::vector<double>> spectrum_cols(const Table& t, const Options& o) {
    if (t.names.size() < 2) throw MeasError("'" + t.path + "' has no column after the frequency");
    const std::vector<double>& s = o.has("col") ? t.col(o.str("col")) : t.cols[1];
    if (&s == &t.cols[0]) throw MeasError("--col names the frequency column");
    return {t.cols[0], s};
}

void cmd_density(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"at", "col"});
    const double at = o.num("at");
    Table t = read_table(o.file);
    const auto fs = spectrum_cols(t, o);
    line(out, "density2", density2_at(fs.first, fs.second, at));
}

void cmd_flicker(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"white-at", "ratio", "col"});
    const double at = o.num("white-at"), ratio = o.num_or("ratio", 2);
    Table t = read_table(o.file);
    const auto fs = spectrum_cols(t, o);
    FlickerResult r = flicker_corner(fs.first, fs.second, at, ratio);
    line(out, "white2", r.white2);
    line(out, "flicker_corner_hz", r.corner_hz);
    line(out, "corner_below_hz", r.below_hz);
    line(out, "corner_above_hz", r.above_hz);
}

void cmd_pnr(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"slow", "fast"});
    const StaReport slow = read_sta_report(o.str("slow"), "slow");
    const StaReport fast = read_sta_report(o.str("fast"), "fast");
    const RouteLog route = read_route_log(o.file);
    line(out, "setup_slack_slow_ns", slow.setup_ns);
    line(out, "setup_slack_fast_ns", fast.setup_ns);
    line(out, "hold_slack_slow_ns", slow.hold_ns);
    line(out, "hold_slack_fast_ns", fast.hold_ns);
    line(out, "derate_pct", std::min(slow.derate_pct, fast.derate_pct));
    line(out, "route_violations", static_cast<double>(route.violations));
}

}  // namespace

int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        err << kHelp;
        return 2;
    }
    const std::string& cmd = args[0];
    if (cmd == "help" || cmd == "--help" || cmd == "-h") {
        out << kHelp;
        return 0;
    }
    std::ostringstream o;
    try {
        if (cmd == "phase") cmd_phase(args, o);
        else if (cmd == "spur") cmd_spur(args, o, err);
        else if (cmd == "duty") cmd_duty(args, o);
        else if (cmd == "pulses") cmd_pulses(args, o);
        else if (cmd == "freq") cmd_freq(args, o);
        else if (cmd == "pfreq") cmd_pfreq(args, o);
        else if (cmd == "mean") cmd_mean(args, o);
        else if (cmd == "peak") cmd_peak(args, o);
        else if (cmd == "zero") cmd_zero(args, o);
        else if (cmd == "edges") cmd_edges(args, o);
        else if (cmd == "step") cmd_step(args, o);
        else if (cmd == "settle") cmd_settle(args, o);
        else if (cmd == "pnr") cmd_pnr(args, o);
        else if (cmd == "density") cmd_density(args, o);
        else if (cmd == "flicker") cmd_flicker(args, o);
        else throw MeasError("unknown subcommand '" + cmd + "' (try: nossclk_meas help)");
    } catch (const MeasError& e) {
        err << "nossclk_meas: error: " << e.what() << "\n";
        return 2;
    } catch (const std::exception& e) {
        err << "nossclk_meas: error: " << e.what() << "\n";
        return 2;
    }
    out << o.str();
    out.flush();
    return 0;
}

}  // namespace meas
