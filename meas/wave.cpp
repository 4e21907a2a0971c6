// wave: reads ngspice wrdata tables (header of names, rows of numbers, at least two rows; for
// a waveform column 0 is the time axis with t[i] > t[i-1]) and two-column x y tables.
// Every malformed input throws MeasError naming the file and the line.
#include "wave.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> out;
    std::size_t i = 0, n = line.size();
    while (i < n) {
        while (i < n && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        std::size_t j = i;
        while (j < n && !std::isspace(static_cast<unsigned char>(line[j]))) ++j;
        if (j > i) out.push_back(line.substr(i, j - i));
        i = j;
    }
    return out;
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw MeasError("cannot open '" + path + "'");
    std::ostringstream ss;
    ss << in.rdbuf();
    if (in.bad()) throw MeasError("cannot read '" + path + "'");
    return ss.str();
}

// Calls fn(line_number, tokens) for each line that is not blank and not a '#' comment.
template <class Fn>
void for_each_line(const std::string& text, Fn fn) {
    std::size_t pos = 0, lineno = 0;
    while (pos <= text.size()) {
        std::size_t end = text.find('\n', pos);
        if (end == std::string::npos) end = text.size();
        ++lineno;
        std::string line = text.substr(pos, end - pos);
        std::vector<std::string> tok = split(line);
        if (!tok.empty() && tok[0][0] != '#') fn(lineno, tok);
        if (end == text.size()) break;
        pos = end + 1;
    }
}

bool all_numeric(const std::vector<std::string>& tok) {
    double v;
    for (const auto& t : tok)
        if (!parse_number(t, v)) return false;
    return true;
}

}  // namespace

bool parse_number(const std::string& token, double& value) {
    if (token.empty()) return false;
    const char* s = token.c_str();
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(s, &end);
    if (end != s + token.size()) return false;
    if (!std::isfinite(v)) return false;
    // strtod accepts "inf", "nan" and hex floats; only plain decimal numbers are data.
    for (char c : token)
        if (!(std::isdigit(static_cast<unsigned char>(c)) || c == '+' || c == '-' || c == '.' ||
              c == 'e' || c == 'E'))
            return false;
    value = v;
    return true;
}

std::size_t Table::index(const std::string& name) const {
    for (std::size_t c = 0; c < names.size(); ++c)
        if (names[c] == name) return c;
    const std::string ln = lower(name);
    for (std::size_t c = 0; c < names.size(); ++c)
        if (lower(names[c]) == ln) return c;
    std::string have;
    for (const auto& n : names) have += (have.empty() ? "" : " ") + n;
    throw MeasError("no column '" + name + "' in '" + path + "' (columns: " + have + ")");
}

Table read_table(const std::string& path) {
    const std::string text = slurp(path);
    Table t;
    t.path = path;
    bool have_header = false;
    for_each_line(text, [&](std::size_t lineno, const std::vector<std::string>& tok) {
        const std::string where = path + ":" + std::to_string(lineno);
        if (!have_header) {
            if (all_numeric(tok))
                throw MeasError(where + ": expected a header line of names (set wr_vecnames)");
            t.names = tok;
            t.cols.assign(tok.size(), {});
            have_header = true;
            return;
        }
        if (tok.size() != t.names.size())
            throw MeasError(where + ": " + std::to_string(tok.size()) + " fields, header has " +
                            std::to_string(t.names.size()));
        for (std::size_t c = 0; c < tok.size(); ++c) {
            double v;
            if (!parse_number(tok[c], v))
                throw MeasError(where + ": not a number: '" + tok[c] + "'");
            t.cols[c].push_back(v);
        }
    });
    if (!have_header) throw MeasError("'" + path + "' is empty");
    if (t.rows() < 2)
        throw MeasError("'" + path + "' has " + std::to_string(t.rows()) +
                        " data rows; at least 2 are needed");
    return t;
}

Table read_wrdata(const std::string& path) {
    Table t = read_table(path);
    const auto& time = t.cols[0];
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw MeasError("'" + path + "': column '" + t.names[0] +
                            "' does not increase at data row " + std::to_string(i + 1) +
                            " (if two times print alike, write more digits: set numdgt=15)");
    return t;
}

Table read_xy(const std::string& path) {
    const std::string text = slurp(path);
    Table t;
    t.path = path;
    t.names = {"x", "y"};
    t.cols.assign(2, {});
    bool first = true;
    for_each_line(text, [&](std::size_t lineno, const std::vector<std::string>& tok) {
        const std::string where = path + ":" + std::to_string(lineno);
        if (first) {
            first = false;
            if (!all_numeric(tok)) {  // a header line of names
                if (tok.size() != 2)
                    throw MeasError(where + ": header has " + std::to_string(tok.size()) +
                                    " names, expected 2");
                t.names = tok;
                return;
            }
        }
        if (tok.size() != 2)
            throw MeasError(where + ": " + std::to_string(tok.size()) + " fields, expected 2");
        for (std::size_t c = 0; c < 2; ++c) {
            double v;
            if (!parse_number(tok[c], v))
                throw MeasError(where + ": not a number: '" + tok[c] + "'");
            t.cols[c].push_back(v);
        }
    });
    if (t.rows() < 2)
        throw MeasError("'" + path + "' has " + std::to_string(t.rows()) +
                        " data rows; at least 2 are needed");
    return t;
}

}  // namespace meas
