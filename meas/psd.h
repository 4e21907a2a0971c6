// psd: figures of a noise spectrum, the table ngspice's .noise writes with wrdata (a frequency
// column, then densities per rtHz: V/rtHz or A/rtHz), in any order of frequency.
//   density2_at:    S(f)^2 at f, S interpolated linearly in (log f, log S) between the two
//                   table points either side of f (f itself if it is one): units^2/Hz.
//   flicker_corner: with w = density2_at(white_at), the highest frequency below white_at where
//                   S^2 falls through ratio * w: between the table's highest point below
//                   white_at with S^2 >= ratio * w and the point after it (or white_at, where
//                   S^2 = w), log f interpolated linearly in log S^2. A grid point is never
//                   taken for the crossing itself.
// Each throws MeasError when the table can't give the figure: fewer than two points, a
// frequency or density that is not positive, a repeated frequency, f outside the table, a
// ratio not above 1, or a density that never reaches ratio * w below white_at.
#ifndef NOSSCLK_MEAS_PSD_H
#define NOSSCLK_MEAS_PSD_H

#include <vector>

namespace meas {

double density2_at(const std::vector<double>& f, const std::vector<double>& s, double at);

struct FlickerResult {
    double white2 = 0;     // S^2 at white_at (units^2/Hz)
    double corner_hz = 0;  // the interpolated crossing of ratio * white2
    double below_hz = 0, above_hz = 0;  // the two points it lies between
};
FlickerResult flicker_corner(const std::vector<double>& f, const std::vector<double>& s, double white_at,
                             double ratio);

}  // namespace meas

#endif
