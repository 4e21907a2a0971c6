// wave: reads the tables the measurements work on.
//   read_wrdata: an ngspice `wrdata` file written with `set wr_singlescale` and
//   `set wr_vecnames`: one header line of names, then rows of numbers; column 0 is
//   the time axis t[i], which must increase strictly (t[i] > t[i-1]); at least two rows.
//   read_table: the same layout with column 0 in any order (a .noise spectrum, whose
//   figures sort it themselves).
//   read_xy: a two-column table "x y" (an optional header line of names), any order.
// Anything malformed throws MeasError, which the program turns into exit status 2.
#ifndef NOSSCLK_MEAS_WAVE_H
#define NOSSCLK_MEAS_WAVE_H

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct MeasError : std::runtime_error {
    explicit MeasError(const std::string& what) : std::runtime_error(what) {}
};

struct Table {
    std::string path;
    std::vector<std::string> names;          // header text of each column
    std::vector<std::vector<double>> cols;   // cols[c][row]

    std::size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
    // Index of the column whose header text is `name` (exact match first, then
    // ignoring case, as ngspice lower-cases vector names); throws if absent.
    std::size_t index(const std::string& name) const;
    const std::vector<double>& col(const std::string& name) const { return cols[index(name)]; }
    const std::vector<double>& time() const { return cols[0]; }
};

// Parses one number; the whole token must be a finite number.
bool parse_number(const std::string& token, double& value);

Table read_wrdata(const std::string& path);
Table read_table(const std::string& path);
Table read_xy(const std::string& path);

}  // namespace meas

#endif
