// spectrum: reference spurs of a carrier.
//   x[n] = y(t1 + n T/N), n = 0 .. N-1, T = t2 - t1, resampled from the non-uniform data by
//   a local cubic through the four nearest samples; N a power of two >= 32 points per
//   carrier cycle; the mean is removed and the 4-term Blackman-Harris window applied,
//     w[n] = 0.35875 - 0.48829 cos(2 pi n/N) + 0.14128 cos(4 pi n/N) - 0.01168 cos(6 pi n/N).
//   X(nu) = sum_n w[n] x[n] exp(-j 2 pi nu n / N) at fractional bin nu (bin = 1/T).
//   The carrier is the largest FFT bin; each tone's level is the peak of |X| over its main
//   lobe (a fine search around the expected bin), so a tone between bins reads true.
//   spur_dbc = max over k = 1..3 and both sides of 20 log10(|X(nu_c +- k fref T)| / |X(nu_c)|).
#ifndef NOSSCLK_MEAS_SPECTRUM_H
#define NOSSCLK_MEAS_SPECTRUM_H

#include <complex>
#include <vector>

namespace meas {

// In-place radix-2 FFT; a.size() must be a power of two.
void fft(std::vector<std::complex<double>>& a);

// Value at tau of the cubic through the four samples of (t, y) nearest tau (t increasing).
// hint: index to start the search from (kept between calls of increasing tau).
double cubic_at(const std::vector<double>& t, const std::vector<double>& y, double tau,
                std::size_t& hint);

struct Sideband {
    int k;          // offset in reference harmonics, signed
    double f_hz;    // frequency of the main lobe's peak
    double dbc;     // level relative to the carrier
};

struct SpurResult {
    double carrier_hz = 0;
    double spur_dbc = 0;
    int spur_k = 0;
    double periods = 0;      // reference periods in the window
    std::size_t points = 0;  // N
    std::vector<Sideband> sidebands;
};

SpurResult reference_spur(const std::vector<double>& t, const std::vector<double>& y,
                          double fref, double from, double to);

}  // namespace meas

#endif
