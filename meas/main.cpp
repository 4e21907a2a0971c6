// main: nossclk_meas entry point; see cli.h. Exit status 0 on success, 2 on any error.
#include <iostream>
#include <string>
#include <vector>

#include "cli.h"

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    return meas::run_cli(args, std::cout, std::cerr);
}
