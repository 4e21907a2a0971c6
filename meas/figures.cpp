// figures: phase error e_m = c(s_m) - s_m (c = nearest oscillator crossing), duty
// D_j = (f_j - r_j)/(r_{j+1} - r_j), frequency f = (n-1)/(r_last - r_first), the
// time-weighted mean (1/(t2-t1)) * sum (y_i + y_{i+1})/2 (t_{i+1} - t_i), and the zero
// x0 = x_i - y_i (x_{i+1} - x_i)/(y_{i+1} - y_i) nearest to x = 0.
#include "figures.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <numeric>
#include <string>

#include "wave.h"

namespace meas {

PhaseResult phase_error(const std::vector<double>& instants, const std::vector<double>& osc,
                        std::size_t k, double from) {
    PhaseResult r;
    if (k == 0) throw MeasError("--last must be at least 1");
    if (osc.empty()) throw MeasError("the oscillator (p - n) never crosses zero");
    for (double s : instants) {
        if (s < from) continue;
        r.instants.push_back(s);
        r.err.push_back(osc[nearest(osc, s)] - s);
    }
    r.edges = r.instants.size();
    if (r.edges < k)
        throw MeasError("only " + std::to_string(r.edges) + " sampling instants after --from; " +
                        std::to_string(k) + " needed");
    double worst = 0, sum = 0;
    for (std::size_t i = r.edges - k; i < r.edges; ++i) {
        worst = std::max(worst, std::fabs(r.err[i]));
        sum += r.err[i];
    }
    r.tail_err = worst;
    r.tail_mean = sum / static_cast<double>(k);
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

double time_mean(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to) {
    if (!(to > from)) throw MeasError("the window is empty (--to must exceed --from)");
    if (from < t.front() || to > t.back())
        throw MeasError("the window lies outside the data's time span");
    auto at = [&](double x) {
        std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), x) - t.begin());
        if (i == 0) return y.front();
        if (i >= t.size()) return y.back();
        return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]);
    };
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
