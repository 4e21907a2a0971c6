// edges: threshold crossings of a sampled waveform y(t), found by linear interpolation.
//   A rising crossing of level L lies between samples i-1 and i when y[i-1] < L <= y[i];
//   a falling one when y[i-1] >= L > y[i]. Its time is
//     t_x = t[i-1] + (L - y[i-1]) * (t[i] - t[i-1]) / (y[i] - y[i-1]).
//   Rising and falling crossings alternate, since each flips the state y >= L.
#ifndef NOSSCLK_MEAS_EDGES_H
#define NOSSCLK_MEAS_EDGES_H

#include <vector>

namespace meas {

struct Crossing {
    double t;
    bool rising;
};

std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& y,
                                double level);
std::vector<double> rising(const std::vector<double>& t, const std::vector<double>& y,
                           double level);
std::vector<double> falling(const std::vector<double>& t, const std::vector<double>& y,
                            double level);

// y = a - b, element by element (a differential pair p - n).
std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b);

// Index of the element of the sorted vector v nearest to x (v not empty).
std::size_t nearest(const std::vector<double>& v, double x);

}  // namespace meas

#endif
