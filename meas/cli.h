// cli: the nossclk_meas command line. Parses a subcommand and its options, runs the
// measurement, and prints "name = number" lines on `out`. Any error is reported on `err`
// and gives status 2 with nothing printed on `out`; help gives status 0.
#ifndef NOSSCLK_MEAS_CLI_H
#define NOSSCLK_MEAS_CLI_H

#include <ostream>
#include <string>
#include <vector>

namespace meas {

// args excludes the program name: args[0] is the subcommand.
int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas

#endif
