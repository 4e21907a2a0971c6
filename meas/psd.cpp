// psd: the density of a noise spectrum at a frequency (log-log interpolation) and the flicker
// corner (the interpolated crossing of a multiple of the white level); see psd.h.
#include "psd.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <string>
#include <utility>

#include "wave.h"

namespace meas {

namespace {

std::string num(double v) {
    char b[40];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

// (f, S) sorted by frequency, every value checked
std::vector<std::pair<double, double>> sorted_table(const std::vector<double>& f, const std::vector<double>& s) {
    if (f.size() != s.size()) throw MeasError("the spectrum's columns differ in length");
    if (f.size() < 2) throw MeasError("the spectrum has fewer than 2 points");
    std::vector<std::pair<double, double>> t;
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!(f[i] > 0)) throw MeasError("the spectrum has a frequency that is not positive: " + num(f[i]));
        if (!(s[i] > 0)) throw MeasError("the spectrum's density at " + num(f[i]) + " Hz is not positive: " + num(s[i]));
        t.emplace_back(f[i], s[i]);
    }
    std::sort(t.begin(), t.end());
    for (std::size_t i = 1; i < t.size(); ++i)
        if (t[i].first == t[i - 1].first) throw MeasError("the spectrum repeats the frequency " + num(t[i].first));
    return t;
}

// S^2 at f by (log f, log S) interpolation; the table sorted and checked
double at_sorted(const std::vector<std::pair<double, double>>& t, double f) {
    if (!(f >= t.front().first && f <= t.back().first))
        throw MeasError(num(f) + " Hz lies outside the spectrum (" + num(t.front().first) + " .. " +
                        num(t.back().first) + " Hz)");
    std::size_t i = 1;
    while (i + 1 < t.size() && t[i].first < f) ++i;
    const double xa = std::log(t[i - 1].first), xb = std::log(t[i].first);
    const double ya = std::log(t[i - 1].second), yb = std::log(t[i].second);
    const double y = ya + (yb - ya) * (std::log(f) - xa) / (xb - xa);
    const double v = std::exp(y);
    return v * v;
}

}  // namespace

double density2_at(const std::vector<double>& f, const std::vector<double>& s, double at) {
    return at_sorted(sorted_table(f, s), at);
}

FlickerResult flicker_corner(const std::vector<double>& f, const std::vector<double>& s, double white_at,
                             double ratio) {
    if (!(ratio > 1)) throw MeasError("the corner's ratio to the white level must be above 1, not " + num(ratio));
    const auto t = sorted_table(f, s);
    FlickerResult r;
    r.white2 = at_sorted(t, white_at);
    const double level = ratio * r.white2;
    // the highest point below white_at at or above the level
    std::size_t k = t.size();
    for (std::size_t i = 0; i < t.size() && t[i].first < white_at; ++i)
        if (t[i].second * t[i].second >= level) k = i;
    if (k == t.size())
        throw MeasError("the density never reaches " + num(ratio) + " times its white level (" + num(r.white2) +
                        " at " + num(white_at) + " Hz) below " + num(white_at) + " Hz: no flicker corner");
    // the next point, or white_at itself (where S^2 = white2 < level)
    double fb, sb2;
    if (k + 1 < t.size() && t[k + 1].first < white_at) {
        fb = t[k + 1].first;
        sb2 = t[k + 1].second * t[k + 1].second;
    } else {
        fb = white_at;
        sb2 = r.white2;
    }
    const double fa = t[k].first, sa2 = t[k].second * t[k].second;
    // log f linear in log S^2 between (fa, sa2 >= level) and (fb, sb2 < level)
    const double u = (std::log(level) - std::log(sa2)) / (std::log(sb2) - std::log(sa2));
    r.corner_hz = std::exp(std::log(fa) + u * (std::log(fb) - std::log(fa)));
    r.below_hz = fa;
    r.above_hz = fb;
    return r;
}

}  // namespace meas
