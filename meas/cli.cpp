// cli: subcommands phase, spur, duty, pulses, freq, mean, zero, edges. Each figure is printed as
// "name = number" only after every check has passed; figures in ps, GHz, % or dBc as named.
#include "cli.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "edges.h"
#include "figures.h"
#include "spectrum.h"
#include "wave.h"

namespace meas {

namespace {

const char* kHelp =
    "nossclk_meas: measurements on ngspice wrdata files (set wr_singlescale, set wr_vecnames).\n"
    "Each prints lines 'name = number'; any error prints on stderr and exits 2 (no figure).\n"
    "\n"
    "  phase FILE --clk NAME --p NAME --n NAME --vth V --last K [--from T] [--out F]\n"
    "      Sampling instants: rising crossings of clk through vth. Oscillator crossings:\n"
    "      zero crossings of p - n, either direction. err = nearest crossing - instant.\n"
    "      Prints tail_err_ps (max |err| over the last K instants), tail_mean_ps (their\n"
    "      signed mean), edges (instants at or after --from). --out writes 't_s err_ps'.\n"
    "  spur FILE --p NAME --n NAME --fref HZ --from T --to T\n"
    "      p - n resampled uniformly (>= 32 points a carrier cycle), Blackman-Harris window,\n"
    "      carrier = largest bin, spur = largest main-lobe peak at carrier +- k*fref, k=1..3.\n"
    "      Prints carrier_ghz, spur_dbc, spur_k (signed k of the largest). The window\n"
    "      [--from, --to] should hold an integer number of reference periods (at least 8);\n"
    "      a warning goes to stderr otherwise. --out F writes 'k f_ghz dbc' per sideband.\n"
    "  duty FILE --p NAME --n NAME [--from T] [--to T]\n"
    "      Share of each full period (rising to rising zero crossing of p - n) with p - n\n"
    "      positive. Prints duty_pct (mean), duty_min_pct, duty_max_pct, periods.\n"
    "  pulses FILE --col NAME [--col NAME ...] --vth V [--from T]\n"
    "      Rising crossings through vth after --from. Prints pulses (sum) and pulses_NAME\n"
    "      for each column (NAME made safe: v(xtop.up) -> v_xtop_up).\n"
    "  freq FILE --p NAME --n NAME [--from T] [--to T]\n"
    "      f_ghz = cycles / (last - first rising zero crossing of p - n in the window);\n"
    "      prints f_ghz and cycles.\n"
    "  mean FILE --col NAME [--from T] [--to T]\n"
    "      Time-weighted (trapezoidal) mean of the column over the window; prints mean.\n"
    "  edges FILE --p NAME [--n NAME] --vth V --dir rise|fall|any [--from T] [--count K]\n"
    "      Crossings of p (or p - n) through vth in the given direction at or after --from,\n"
    "      interpolated; prints edges (how many, at most K) and t1, t2, ... (s).\n"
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
    Options o = parse(args, {"clk", "p", "n", "vth", "last", "from", "out"});
    const std::string clk = o.str("clk"), p = o.str("p"), n = o.str("n");
    const double vth = o.num("vth");
    const double last = o.num("last");
    if (!(last >= 1) || last != std::floor(last)) throw MeasError("--last must be a whole number >= 1");
    Table t = read_wrdata(o.file);
    const auto& time = t.time();
    const std::vector<double> inst = rising(time, t.col(clk), vth);
    std::vector<double> osc;
    for (const auto& c : crossings(time, difference(t.col(p), t.col(n)), 0.0)) osc.push_back(c.t);
    const double from = o.num_or("from", time.front());
    PhaseResult r = phase_error(inst, osc, static_cast<std::size_t>(last), from);
    if (o.has("out")) {
        std::ostringstream d;
        d << "t_s err_ps\n";
        for (std::size_t i = 0; i < r.instants.size(); ++i)
            d << fmt(r.instants[i]) << " " << fmt(r.err[i] * 1e12) << "\n";
        write_file(o.str("out"), d.str());
    }
    line(out, "tail_err_ps", r.tail_err * 1e12);
    line(out, "tail_mean_ps", r.tail_mean * 1e12);
    line(out, "edges", static_cast<double>(r.edges));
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
    Options o = parse(args, {"col", "vth", "from"}, {"col"});
    if (!o.has("col")) throw MeasError("missing option --col");
    const double vth = o.num("vth");
    Table t = read_wrdata(o.file);
    const double from = o.num_or("from", t.time().front());
    std::ostringstream each;
    std::size_t total = 0;
    for (const auto& name : o.opt.at("col")) {
        std::size_t count = 0;
        for (double x : rising(t.time(), t.col(name), vth))
            if (x > from) ++count;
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

void cmd_mean(const std::vector<std::string>& args, std::ostringstream& out) {
    Options o = parse(args, {"col", "from", "to"});
    const std::string col = o.str("col");
    Table t = read_wrdata(o.file);
    const double from = o.num_or("from", t.time().front()), to = o.num_or("to", t.time().back());
    line(out, "mean", time_mean(t.time(), t.col(col), from, to));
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
        else if (cmd == "mean") cmd_mean(args, o);
        else if (cmd == "zero") cmd_zero(args, o);
        else if (cmd == "edges") cmd_edges(args, o);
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
