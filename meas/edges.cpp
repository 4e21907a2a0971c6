// edges: threshold crossings by linear interpolation,
//   t_x = t[i-1] + (L - y[i-1]) (t[i] - t[i-1]) / (y[i] - y[i-1]),
// rising for y[i-1] < L <= y[i], falling for y[i-1] >= L > y[i].
#include "edges.h"

#include <algorithm>

namespace meas {

std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& y,
                                double level) {
    std::vector<Crossing> out;
    for (std::size_t i = 1; i < t.size() && i < y.size(); ++i) {
        const double a = y[i - 1], b = y[i];
        const bool up = a < level && b >= level;
        const bool down = a >= level && b < level;
        if (!up && !down) continue;
        const double tx = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a);
        out.push_back({tx, up});
    }
    return out;
}

std::vector<double> rising(const std::vector<double>& t, const std::vector<double>& y,
                           double level) {
    std::vector<double> out;
    for (const auto& c : crossings(t, y, level))
        if (c.rising) out.push_back(c.t);
    return out;
}

std::vector<double> falling(const std::vector<double>& t, const std::vector<double>& y,
                            double level) {
    std::vector<double> out;
    for (const auto& c : crossings(t, y, level))
        if (!c.rising) out.push_back(c.t);
    return out;
}

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> d(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) d[i] = a[i] - b[i];
    return d;
}

std::size_t nearest(const std::vector<double>& v, double x) {
    auto it = std::lower_bound(v.begin(), v.end(), x);
    if (it == v.begin()) return 0;
    if (it == v.end()) return v.size() - 1;
    const std::size_t hi = static_cast<std::size_t>(it - v.begin());
    return (v[hi] - x < x - v[hi - 1]) ? hi : hi - 1;
}

}  // namespace meas
