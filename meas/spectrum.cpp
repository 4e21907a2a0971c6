// spectrum: uniform resampling x[n] = y(t1 + n T/N) (local cubic), Blackman-Harris window
// w[n] = 0.35875 - 0.48829 cos(2pi n/N) + 0.14128 cos(4pi n/N) - 0.01168 cos(6pi n/N),
// radix-2 FFT to find the carrier bin, and X(nu) = sum w[n] x[n] e^{-j 2 pi nu n/N} searched
// over each main lobe; spur_dbc = max_k 20 log10(|X(nu_c +- k fref T)| / |X(nu_c)|), k = 1..3.
#include "spectrum.h"

#include <algorithm>
#include <cmath>

#include "edges.h"
#include "wave.h"

namespace meas {

namespace {

const double kPi = 3.14159265358979323846;

// |X(nu)| of the windowed samples at fractional bin nu.
double dtft_mag(const std::vector<double>& xw, double nu) {
    const std::size_t n = xw.size();
    const double step = -2.0 * kPi * nu / static_cast<double>(n);
    double re = 0, im = 0;
    const std::size_t block = 256;  // re-seed the rotating phasor from cos/sin each block
    for (std::size_t b = 0; b < n; b += block) {
        std::complex<double> z = std::polar(1.0, step * static_cast<double>(b));
        const std::complex<double> w = std::polar(1.0, step);
        const std::size_t e = std::min(n, b + block);
        for (std::size_t i = b; i < e; ++i) {
            re += xw[i] * z.real();
            im += xw[i] * z.imag();
            z *= w;
        }
    }
    return std::hypot(re, im);
}

// Peak of |X| for nu in [lo, hi]: a scan in steps of `grid` bins, then golden-section
// refinement around the best point. Returns the peak bin; mag receives |X| there.
double lobe_peak(const std::vector<double>& xw, double lo, double hi, double grid, double& mag) {
    double best_nu = lo, best = -1;
    for (double nu = lo; nu <= hi + 1e-12; nu += grid) {
        const double m = dtft_mag(xw, nu);
        if (m > best) { best = m; best_nu = nu; }
    }
    double a = std::max(lo, best_nu - grid), b = std::min(hi, best_nu + grid);
    const double g = 0.5 * (std::sqrt(5.0) - 1.0);
    double c = b - g * (b - a), d = a + g * (b - a);
    double fc = dtft_mag(xw, c), fd = dtft_mag(xw, d);
    for (int it = 0; it < 40; ++it) {
        if (fc > fd) { b = d; d = c; fd = fc; c = b - g * (b - a); fc = dtft_mag(xw, c); }
        else         { a = c; c = d; fc = fd; d = a + g * (b - a); fd = dtft_mag(xw, d); }
    }
    const double nu = 0.5 * (a + b);
    const double m = dtft_mag(xw, nu);
    if (m >= best) { mag = m; return nu; }
    mag = best;
    return best_nu;
}

}  // namespace

void fft(std::vector<std::complex<double>>& a) {
    const std::size_t n = a.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (std::size_t len = 2; len <= n; len <<= 1) {
        const std::complex<double> wl = std::polar(1.0, -2.0 * kPi / static_cast<double>(len));
        for (std::size_t i = 0; i < n; i += len) {
            std::complex<double> w(1.0, 0.0);
            for (std::size_t j = 0; j < len / 2; ++j) {
                if ((j & 63) == 0) w = std::polar(1.0, -2.0 * kPi * j / static_cast<double>(len));
                const std::complex<double> u = a[i + j], v = a[i + j + len / 2] * w;
                a[i + j] = u + v;
                a[i + j + len / 2] = u - v;
                w *= wl;
            }
        }
    }
}

double cubic_at(const std::vector<double>& t, const std::vector<double>& y, double tau,
                std::size_t& hint) {
    const std::size_t n = t.size();
    if (hint >= n - 1) hint = 0;
    if (t[hint] > tau) hint = 0;
    while (hint + 2 < n && t[hint + 1] <= tau) ++hint;  // t[hint] <= tau < t[hint+1]
    // four points hint-1 .. hint+2, shifted to stay inside the data
    std::size_t s = hint >= 1 ? hint - 1 : 0;
    if (n < 4) s = 0;
    else if (s + 3 >= n) s = n - 4;
    const std::size_t m = std::min<std::size_t>(4, n);
    double v = 0;
    for (std::size_t i = s; i < s + m; ++i) {
        double l = 1;
        for (std::size_t j = s; j < s + m; ++j)
            if (j != i) l *= (tau - t[j]) / (t[i] - t[j]);
        v += l * y[i];
    }
    return v;
}

SpurResult reference_spur(const std::vector<double>& t, const std::vector<double>& y,
                          double fref, double from, double to) {
    if (!(fref > 0)) throw MeasError("--fref must be positive");
    if (!(to > from)) throw MeasError("the window is empty (--to must exceed --from)");
    if (from < t.front() || to > t.back())
        throw MeasError("the window lies outside the data's time span");
    SpurResult r;
    const double T = to - from;
    r.periods = T * fref;
    if (r.periods < 8.0)
        throw MeasError("the window holds " + std::to_string(r.periods) +
                        " reference periods; at least 8 are needed to part the spurs from the carrier");

    // carrier estimate from the crossings of the window's mean level, to choose the sample rate
    double level = 0;
    std::size_t inside = 0;
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] >= from && t[i] <= to) { level += y[i]; ++inside; }
    if (inside < 2) throw MeasError("fewer than two samples in the window");
    level /= static_cast<double>(inside);
    std::vector<double> rise;
    for (double x : rising(t, y, level))
        if (x >= from && x <= to) rise.push_back(x);
    if (rise.size() < 3) throw MeasError("p - n crosses its mean fewer than three times rising in the window");
    const double f_est = (rise.size() - 1) / (rise.back() - rise.front());
    const double want = 32.0 * f_est * T;
    std::size_t n = 1024;
    while (static_cast<double>(n) < want) {
        n <<= 1;
        if (n > (std::size_t(1) << 24))
            throw MeasError("the window needs more than 2^24 points; shorten it");
    }
    r.points = n;

    std::vector<double> x(n);
    std::size_t hint = 0;
    double mean = 0;
    for (std::size_t i = 0; i < n; ++i) {
        x[i] = cubic_at(t, y, from + T * static_cast<double>(i) / static_cast<double>(n), hint);
        mean += x[i];
    }
    mean /= static_cast<double>(n);
    for (std::size_t i = 0; i < n; ++i) {
        const double p = 2.0 * kPi * static_cast<double>(i) / static_cast<double>(n);
        const double w = 0.35875 - 0.48829 * std::cos(p) + 0.14128 * std::cos(2 * p) -
                         0.01168 * std::cos(3 * p);
        x[i] = (x[i] - mean) * w;
    }

    std::vector<std::complex<double>> spec(x.begin(), x.end());
    fft(spec);
    const double fref_bins = fref * T;
    std::size_t kc = 0;
    double best = -1;
    for (std::size_t k = 5; k + 5 < n / 2; ++k) {
        const double m = std::abs(spec[k]);
        if (m > best) { best = m; kc = k; }
    }
    if (kc == 0) throw MeasError("no carrier found");
    double mag_c = 0;
    const double nu_c = lobe_peak(x, kc - 1.0, kc + 1.0, 0.125, mag_c);
    r.carrier_hz = nu_c / T;
    if (nu_c + 3 * fref_bins + 5 > n / 2.0 || nu_c - 3 * fref_bins < 5)
        throw MeasError("carrier +- 3 fref falls outside the resampled band");

    r.spur_dbc = -1e300;
    for (int k = 1; k <= 3; ++k) {
        for (int side : {-1, +1}) {
            const double e = nu_c + side * k * fref_bins;
            double mag = 0;
            const double nu = lobe_peak(x, e - 2.0, e + 2.0, 0.25, mag);
            const double dbc = 20.0 * std::log10(std::max(mag, 1e-300) / mag_c);
            r.sidebands.push_back({side * k, nu / T, dbc});
            if (dbc > r.spur_dbc) { r.spur_dbc = dbc; r.spur_k = side * k; }
        }
    }
    return r;
}

}  // namespace meas
