// figures: phase error e_m = c(s_m) - s_m (c = nearest oscillator crossing), duty
// D_j = (f_j - r_j)/(r_{j+1} - r_j), frequency f = (n-1)/(r_last - r_first) or from the phase
// interpolated at the window's ends, the
// time-weighted mean (1/(t2-t1)) * sum (y_i + y_{i+1})/2 (t_{i+1} - t_i), and the zero
// x0 = x_i - y_i (x_{i+1} - x_i)/(y_{i+1} - y_i) nearest to x = 0.
#include "figures.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <string>

#include "wave.h"

namespace meas {

PhaseResult phase_error(const std::vector<double>& instants, const std::vector<double>& osc,
                        std::size_t k, double from, double t_first, double t_last) {
    PhaseResult r;
    if (k == 0) throw MeasError("--last must be at least 1");
    if (osc.size() < 2) throw MeasError("the oscillator (p - n) crosses zero fewer than twice on the chosen slope");
    for (double s : instants) {
        if (s < from) continue;
        // the crossings either side of s: osc[j-1] <= s < osc[j]
        const std::size_t j = static_cast<std::size_t>(std::upper_bound(osc.begin(), osc.end(), s) - osc.begin());
        double e, period;
        if (j > 0 && j < osc.size()) {
            const double before = osc[j - 1], after = osc[j];
            e = (s - before <= after - s) ? before - s : after - s;  // earlier on a tie
            period = after - before;
        } else {
            // Near an end of the data only one neighbour is seen. It is the nearest crossing if it
            // lies within half the neighbouring period and nearer than the data's end, beyond
            // which the unseen one lies.
            const bool last = j >= osc.size();
            const double c = last ? osc.back() : osc.front();
            period = last ? osc.back() - osc[osc.size() - 2] : osc[1] - osc[0];
            const double d = std::fabs(c - s), room = last ? t_last - s : s - t_first;
            if (!(d <= 0.5 * period && d <= room))
                throw MeasError("the sampling instant at " + std::to_string(s * 1e9) +
                                " ns has no crossing of the chosen slope on one side within the data, and the one on "
                                "the other side is not the nearest (the oscillator stopped, or the data ends first)");
            e = c - s;
        }
        r.instants.push_back(s);
        r.err.push_back(e);
        r.period.push_back(period);
    }
    r.edges = r.instants.size();
    if (r.edges < k)
        throw MeasError("only " + std::to_string(r.edges) + " sampling instants after --from; " +
                        std::to_string(k) + " needed");
    // unwrapping: between instants the error moves by its wrapped change, never by a whole period;
    // a slip into one of the last K instants is also a tail slip
    r.unwrapped.resize(r.edges);
    for (std::size_t i = 0; i < r.edges; ++i) {
        if (i == 0) {
            r.unwrapped[i] = r.err[i];
            continue;
        }
        const double d = r.err[i] - r.err[i - 1];
        const double whole = std::round(d / r.period[i]);
        if (whole != 0) {
            ++r.cycle_slips;
            if (i >= r.edges - k) ++r.tail_slips;
        }
        r.unwrapped[i] = r.unwrapped[i - 1] + d - whole * r.period[i];
    }
    double worst = 0, sum = 0, uworst = 0, usum = 0;
    for (std::size_t i = r.edges - k; i < r.edges; ++i) {
        worst = std::max(worst, std::fabs(r.err[i]));
        sum += r.err[i];
        uworst = std::max(uworst, std::fabs(r.unwrapped[i]));
        usum += r.unwrapped[i];
    }
    r.tail_err = worst;
    r.tail_mean = sum / static_cast<double>(k);
    r.tail_err_unwrapped = uworst;
    r.tail_mean_unwrapped = usum / static_cast<double>(k);
    return r;
}

StepResult step_response(const std::vector<double>& tm, const std::vector<double>& em,
                         const std::vector<double>& tx, const std::vector<double>& ex,
                         double from, std::size_t settle) {
    if (settle == 0) throw MeasError("--settle must be at least 1");
    StepResult r;
    for (std::size_t i = 0; i < tx.size(); ++i) {
        if (tx[i] < from) continue;
        const double t = tx[i];
        // the model's segment about t; past an end, its end segment, by at most a quarter of it
        const std::size_t n_m = tm.size();
        std::size_t j = static_cast<std::size_t>(std::upper_bound(tm.begin(), tm.end(), t) - tm.begin());
        if (j == 0) j = 1;
        if (j >= n_m) j = n_m - 1;
        const double step = tm[j] - tm[j - 1];
        if (t < tm.front() - 0.25 * step || t > tm.back() + 0.25 * step)
            throw MeasError("the transistor instant at " + std::to_string(t * 1e9) +
                            " ns lies outside the model's table (by more than a quarter of its end step)");
        const double m = em[j - 1] + (em[j] - em[j - 1]) * (t - tm[j - 1]) / step;
        r.t.push_back(t);
        r.model.push_back(m);
        r.tran.push_back(ex[i]);
    }
    const std::size_t n = r.t.size();
    if (n <= settle)
        throw MeasError("only " + std::to_string(n) + " transistor instants after --from; more than --settle " +
                        std::to_string(settle) + " are needed");
    double mf = 0, xf = 0;
    for (std::size_t i = n - settle; i < n; ++i) {
        mf += r.model[i];
        xf += r.tran[i];
    }
    mf /= static_cast<double>(settle);
    xf /= static_cast<double>(settle);
    double sd = 0, sx = 0, pd = -1, px = 0;
    for (std::size_t i = 0; i < n; ++i) {
        const double x = r.tran[i] - xf;
        const double d = r.model[i] - r.tran[i];
        r.diff.push_back(d);
        sd += d * d;
        sx += x * x;
        if (std::fabs(d) > pd) {
            pd = std::fabs(d);
            r.peak_t = r.t[i];
        }
        px = std::max(px, std::fabs(x));
    }
    r.tran_rms = std::sqrt(sx / static_cast<double>(n));
    if (!(r.tran_rms > 0)) throw MeasError("the transistor run shows no step response (its error never moves)");
    r.err_pct = 100.0 * std::sqrt(sd / static_cast<double>(n)) / r.tran_rms;
    r.peak_pct = 100.0 * pd / px;
    r.offset = mf - xf;
    return r;
}

DutyResult duty_cycle(const std::vector<Crossing>& cx, double from, double to) {
    DutyResult r;
    std::vector<Crossing> w;
    for (const auto& c : cx)
        if (c.t >= from && c.t <= to) w.push_back(c);
    for (std::size_t i = 0; i + 2 < w.size(); ++i) {
        if (!w[i].rising || w[i + 1].rising || !w[i + 2].rising) continue;
        const double period = w[i + 2].t - w[i].t;
        r.duty.push_back((w[i + 1].t - w[i].t) / period);
    }
    if (r.duty.empty()) throw MeasError("no full period of p - n in the window");
    r.mean = std::accumulate(r.duty.begin(), r.duty.end(), 0.0) / r.duty.size();
    r.min = *std::min_element(r.duty.begin(), r.duty.end());
    r.max = *std::max_element(r.duty.begin(), r.duty.end());
    return r;
}

FreqResult frequency(const std::vector<double>& rising_times, double from, double to) {
    std::vector<double> w;
    for (double t : rising_times)
        if (t >= from && t <= to) w.push_back(t);
    if (w.size() < 2) throw MeasError("fewer than two rising zero crossings of p - n in the window");
    FreqResult r;
    r.cycles = w.size() - 1;
    r.f = static_cast<double>(r.cycles) / (w.back() - w.front());
    return r;
}

namespace {
std::string secs(double x) {
    char buf[40];
    std::snprintf(buf, sizeof buf, "%.9g", x);
    return buf;
}
}  // namespace

PhaseFreqResult phase_frequency(const std::vector<double>& r, double from, double to) {
    if (!(to > from)) throw MeasError("the window " + secs(from) + " .. " + secs(to) + " s is empty");
    // phi(x) = i + (x - r_i) / (r_{i+1} - r_i) for r_i <= x < r_{i+1}; `frac` gets the fraction
    auto phi = [&r](double x, const char* end, double& frac) {
        const std::size_t hi = static_cast<std::size_t>(std::upper_bound(r.begin(), r.end(), x) - r.begin());
        if (hi == 0)
            throw MeasError(std::string("no rising zero crossing of p - n at or before the window's ") + end +
                            " (" + secs(x) + " s)");
        if (hi >= r.size())
            throw MeasError(std::string("no rising zero crossing of p - n after the window's ") + end + " (" +
                            secs(x) + " s)");
        frac = (x - r[hi - 1]) / (r[hi] - r[hi - 1]);
        return static_cast<double>(hi - 1) + frac;
    };
    PhaseFreqResult res;
    const double a = phi(from, "start", res.phase_from);
    const double b = phi(to, "end", res.phase_to);
    res.cycles = b - a;
    res.f = res.cycles / (to - from);
    return res;
}

// y interpolated linearly in t at x, held at the ends (for time_mean and peak).
namespace {
double interp_at(const std::vector<double>& t, const std::vector<double>& y, double x) {
    std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), x) - t.begin());
    if (i == 0) return y.front();
    if (i >= t.size()) return y.back();
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
}
}  // namespace

double time_mean(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to) {
    if (!(to > from)) throw MeasError("the window is empty (--to must exceed --from)");
    if (from < t.front() || to > t.back())
        throw MeasError("the window lies outside the data's time span");
    auto at = [&](double x) { return interp_at(t, y, x); };
    double area = 0, tp = from, yp = at(from);
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= from) continue;
        if (t[i] >= to) break;
        area += 0.5 * (yp + y[i]) * (t[i] - tp);
        tp = t[i];
        yp = y[i];
    }
    area += 0.5 * (yp + at(to)) * (to - tp);
    return area / (to - from);
}

PeakResult peak(const std::vector<double>& t, const std::vector<double>& y, double from, double to) {
    if (!(to > from)) throw MeasError("the window is empty (--to must exceed --from)");
    if (from < t.front() || to > t.back())
        throw MeasError("the window lies outside the data's time span");
    auto at = [&](double x) { return interp_at(t, y, x); };
    PeakResult r;
    r.value = at(from);
    r.t = from;
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= from) continue;
        if (t[i] >= to) break;
        if (y[i] > r.value) {
            r.value = y[i];
            r.t = t[i];
        }
    }
    if (at(to) > r.value) {
        r.value = at(to);
        r.t = to;
    }
    return r;
}

SettleResult settle_test(const std::vector<double>& e, std::size_t k_min, std::size_t k_max,
                         double limit, double share, double gain) {
    if (k_min < 30) throw MeasError("settle: the first count must be 30 or more (its drifts read 30 instants)");
    if (k_max < k_min) throw MeasError("settle: the last count is below the first");
    if (e.size() < k_max)
        throw MeasError("settle: " + std::to_string(e.size()) + " instants, fewer than the last count " +
                        std::to_string(k_max));
    if (!(share > 0) || !(gain > 0) || !std::isfinite(limit) || !std::isfinite(share) || !std::isfinite(gain))
        throw MeasError("settle: share and gain must be positive and the limit finite");
    for (double v : e)
        if (!std::isfinite(v)) throw MeasError("settle: an error that is not a finite number");
    // mean of e[a .. a+9]
    auto mean10 = [&](std::size_t a) {
        double s = 0;
        for (std::size_t i = a; i < a + 10; ++i) s += e[i];
        return s / 10;
    };
    // d(K): the last 10 of the first K instants less the 10 before them (K >= 20)
    auto drift = [&](std::size_t k) { return mean10(k - 10) - mean10(k - 20); };
    SettleResult r;
    for (std::size_t k = k_min; k <= k_max; ++k) {
        SettleCount c;
        c.k = k;
        c.d0 = drift(k);
        c.d1 = drift(k - 1);
        c.d2 = drift(k - 2);
        c.dd = c.d0 - drift(k - 10);
        c.tail_mean = mean10(k - 10);
        for (std::size_t i = k - 10; i < k; ++i) c.tail_max = std::max(c.tail_max, std::fabs(e[i]));
        c.bound = share * std::fabs(limit - c.tail_max) / gain;
        c.pass = std::fabs(c.d0) <= c.bound && std::fabs(c.d1) <= c.bound && std::fabs(c.d2) <= c.bound &&
                 std::fabs(c.dd) <= c.bound;
        if (c.pass && !r.settled) {
            r.settled = true;
            r.stop = k;
        }
        r.counts.push_back(c);
    }
    if (!r.settled) r.stop = k_max;
    return r;
}

double zero_nearest_origin(const std::vector<double>& x, const std::vector<double>& y) {
    std::vector<std::size_t> idx(x.size());
    std::iota(idx.begin(), idx.end(), 0);
    std::stable_sort(idx.begin(), idx.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });
    std::vector<double> zeros;
    for (std::size_t j = 0; j < idx.size(); ++j) {
        const double x1 = x[idx[j]], y1 = y[idx[j]];
        if (y1 == 0) zeros.push_back(x1);
        if (j + 1 == idx.size()) continue;
        const double x2 = x[idx[j + 1]], y2 = y[idx[j + 1]];
        if ((y1 < 0 && y2 > 0) || (y1 > 0 && y2 < 0))
            zeros.push_back(x1 - y1 * (x2 - x1) / (y2 - y1));
    }
    if (zeros.empty()) throw MeasError("y never changes sign (no zero in the table)");
    double best = zeros.front();
    for (double z : zeros)
        if (std::fabs(z) < std::fabs(best)) best = z;
    return best;
}

std::string safe_name(const std::string& name) {
    std::string out;
    for (char c : name) {
        const bool ok = std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        if (ok)
            out += c;
        else if (!out.empty() && out.back() != '_')
            out += '_';
    }
    while (!out.empty() && out.back() == '_') out.pop_back();
    if (out.empty()) out = "col";
    return out;
}

}  // namespace meas
