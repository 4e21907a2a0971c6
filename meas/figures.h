// figures: the time-domain measurements, on vectors already read and checked.
//   phase:  e_m = (crossing of the stable slope nearest to s_m) - s_m, within +-T/2 of the
//           local oscillator period; tail_err = max |e_m|, tail_mean = (1/K) sum e_m over the
//           last K instants; the unwrapped series adds whole periods to keep it continuous, and
//           its tail (max |u_m|, mean) is the distance from the crossing first aimed at.
//   step:   100 rms(m - x) / rms(x - x_f), model m against transistors x after a phase step.
//   duty:   D_j = (f_j - r_j) / (r_{j+1} - r_j) for each full period r_j -> f_j -> r_{j+1}.
//   freq:   f = (n - 1) / (r_last - r_first) over the n rising crossings in the window.
//   pfreq:  f = (phi(to) - phi(from)) / (to - from), phi the phase in cycles, interpolated
//           linearly between the rising crossings either side of each end of the window.
//   mean:   (1 / (t2 - t1)) * integral_{t1}^{t2} y dt, trapezoidal, y interpolated at t1, t2.
//   zero:   x where y(x) = 0 by linear interpolation, the zero nearest to x = 0.
//   settle: the first count K of instants whose tail has stopped moving: with
//           d(K) = mean(e[K-10..K-1]) - mean(e[K-20..K-11]), |d(K)|, |d(K-1)|, |d(K-2)| and
//           |d(K) - d(K-10)| all within share |limit - max|e[K-10..K-1]|| / gain.
// Each throws MeasError when the data cannot give the figure.
#ifndef NOSSCLK_MEAS_FIGURES_H
#define NOSSCLK_MEAS_FIGURES_H

#include <cstddef>
#include <string>
#include <vector>

#include "edges.h"

namespace meas {

struct PhaseResult {
    std::vector<double> instants;   // sampling instants at or after --from (s)
    std::vector<double> err;        // wrapped error at each instant (s): nearest crossing minus instant
    std::vector<double> unwrapped;  // err plus whole oscillator periods, continuous between instants (s)
    std::vector<double> period;     // local oscillator period at each instant (s)
    double tail_err = 0;            // max |err| over the last K (s)
    double tail_mean = 0;           // signed mean over the last K (s)
    double tail_err_unwrapped = 0;  // max |unwrapped| over the last K (s): the distance from the
                                    // crossing aimed at before any slip
    double tail_mean_unwrapped = 0; // signed mean of the unwrapped series over the last K (s)
    std::size_t edges = 0;          // instants at or after --from
    std::size_t cycle_slips = 0;    // instants where the wrapped error jumped by more than T/2
    std::size_t tail_slips = 0;     // those among the last K instants
};
// instants: rising clk crossings (sorted); osc: the oscillator's crossings of one direction
// (the stable slope), sorted; t_first, t_last: the data's time span. Each instant at or after
// `from` must lie between two crossings, or, near an end of the data, within half a period of
// the one crossing on its other side and nearer to it than to the data's end.
PhaseResult phase_error(const std::vector<double>& instants, const std::vector<double>& osc,
                        std::size_t k, double from, double t_first, double t_last);

// step: model against transistors on the phase-step response. Both are tables (t since the
// detector's enable, phase error); the model is interpolated linearly at the transistor's
// instants t_i >= from. It must span them, or miss the first or last by at most a quarter of
// its end step (a delay between the model's reference and the transistor's clock), where its
// end segment is extended. With x the transistor's error, m the model's, and
// x_f, m_f the mean of each over the last `settle` instants,
//   d_i = m_i - x_i   (a static offset between them counts: the model must settle where they do),
//   err_pct  = 100 rms(d) / rms(x - x_f),  peak_pct = 100 max|d| / max|x - x_f|.
struct StepResult {
    std::vector<double> t, model, tran, diff;  // at the compared instants (s, and the tables' unit)
    double err_pct = 0, peak_pct = 0;
    double peak_t = 0;        // instant of the largest |d| (s)
    double offset = 0;        // m_f - x_f, the settled offset between them (part of d)
    double tran_rms = 0;      // rms(x - x_f), the size of the transistor's response
};
StepResult step_response(const std::vector<double>& tm, const std::vector<double>& em,
                         const std::vector<double>& tx, const std::vector<double>& ex,
                         double from, std::size_t settle);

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

// pfreq: the mean frequency over exactly [from, to]. With r_0 < r_1 < ... the rising crossings,
// the phase at x (in cycles, counted from r_0) is phi(x) = i + (x - r_i) / (r_{i+1} - r_i) for
// r_i <= x < r_{i+1}; f = (phi(to) - phi(from)) / (to - from). Unlike freq, the window's ends
// need not fall on crossings: a frequency that moves within the window (the sampler's track and
// hold) is averaged over the window itself, not over the whole cycles inside it. It fails unless
// to > from and a crossing lies at or before from and another after to.
struct PhaseFreqResult {
    double f = 0;           // Hz
    double cycles = 0;      // phi(to) - phi(from), fractional
    double phase_from = 0;  // phi(from) - i, the fraction of a cycle at from (0 <= x < 1)
    double phase_to = 0;    // the same at to
};
PhaseFreqResult phase_frequency(const std::vector<double>& rising_times, double from, double to);

// peak: the largest value of y over [from, to], y interpolated at the window's ends, and its time.
struct PeakResult {
    double value = 0, t = 0;
};
PeakResult peak(const std::vector<double>& t, const std::vector<double>& y, double from, double to);

double time_mean(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to);

// settle: the settling test of the loop bench's lock pass, on its phase error e (ps) at each
// sampling instant from the enable, for every count K from k_min to k_max (k_min >= 30, the
// instants that the four drifts read; e must hold k_max instants at least). At K (the first K
// instants, e[0..K-1]):
//   d(K)  = mean(e[K-10..K-1]) - mean(e[K-20..K-11])   (tail_drift: the tail less the 10 before)
//   tail_mean = mean(e[K-10..K-1]),  tail_max = max |e[K-10..K-1]|
//   bound = share * |limit - tail_max| / gain
//   pass  = |d(K)|, |d(K-1)|, |d(K-2)| and |d(K) - d(K-10)| all <= bound.
// stop = the first passing K, else k_max (settled false).
struct SettleCount {
    std::size_t k = 0;
    double d0 = 0, d1 = 0, d2 = 0, tail_mean = 0, tail_max = 0, dd = 0, bound = 0;
    bool pass = false;
};
struct SettleResult {
    std::vector<SettleCount> counts;  // every count, k_min .. k_max
    std::size_t stop = 0;
    bool settled = false;
};
SettleResult settle_test(const std::vector<double>& e, std::size_t k_min, std::size_t k_max,
                         double limit, double share, double gain);

double zero_nearest_origin(const std::vector<double>& x, const std::vector<double>& y);

// Column name made safe for a figure name: [A-Za-z0-9_] kept, other runs become one '_',
// leading and trailing '_' dropped ("v(xtop.up)" -> "v_xtop_up").
std::string safe_name(const std::string& name);

}  // namespace meas

#endif
