// figures: the time-domain measurements, on vectors already read and checked.
//   phase:  e_m = (oscillator crossing nearest to s_m) - s_m for each sampling instant s_m;
//           tail_err = max |e_m| and tail_mean = (1/K) sum e_m over the last K instants.
//   duty:   D_j = (f_j - r_j) / (r_{j+1} - r_j) for each full period r_j -> f_j -> r_{j+1}.
//   freq:   f = (n - 1) / (r_last - r_first) over the n rising crossings in the window.
//   mean:   (1 / (t2 - t1)) * integral_{t1}^{t2} y dt, trapezoidal, y interpolated at t1, t2.
//   zero:   x where y(x) = 0 by linear interpolation, the zero nearest to x = 0.
// Each throws MeasError when the data cannot give the figure.
#ifndef NOSSCLK_MEAS_FIGURES_H
#define NOSSCLK_MEAS_FIGURES_H

#include <cstddef>
#include <string>
#include <vector>

#include "edges.h"

namespace meas {

struct PhaseResult {
    std::vector<double> instants;  // sampling instants at or after --from (s)
    std::vector<double> err;       // error at each instant (s), crossing minus instant
    double tail_err = 0;           // max |err| over the last K (s)
    double tail_mean = 0;          // signed mean over the last K (s)
    std::size_t edges = 0;         // instants at or after --from
};
// instants: rising clk crossings (sorted); osc: oscillator crossings (sorted, either way).
PhaseResult phase_error(const std::vector<double>& instants, const std::vector<double>& osc,
                        std::size_t k, double from);

struct DutyResult {
    std::vector<double> duty;  // per full period, fraction 0..1
    double mean = 0, min = 0, max = 0;
};
DutyResult duty_cycle(const std::vector<Crossing>& cx, double from, double to);

struct FreqResult {
    double f = 0;            // Hz
    std::size_t cycles = 0;  // full periods between the first and last rising crossing
};
FreqResult frequency(const std::vector<double>& rising_times, double from, double to);

double time_mean(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to);

double zero_nearest_origin(const std::vector<double>& x, const std::vector<double>& y);

// Column name made safe for a figure name: [A-Za-z0-9_] kept, other runs become one '_',
// leading and trailing '_' dropped ("v(xtop.up)" -> "v_xtop_up").
std::string safe_name(const std::string& name);

}  // namespace meas

#endif
