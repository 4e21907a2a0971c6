# meas: a failure test that passed for the wrong reason

Seen: the first run of `make -C meas test` printed `sh: 1: Syntax error: "(" unexpected`
twice. It still counted the tests "binary: garbled number" and "binary: too short" as
passed.

Cause: the test program ran the real binary through `std::system`, with column names such
as `v(p)` left unquoted. The shell rejected the command line and exited with status 2 before
nossclk_meas ever started. That status is the one the tests expect for malformed input, so
the shell's failure looked like the program's.

Fix: `run_bin` in meas/tests/test_meas.cpp now puts each word of the command line in single
quotes. The same tests now reach the program and fail there for the intended reason: the
garbled field in tests/cases/meas/garbled.txt, and the single row of
tests/cases/meas/short.txt. A success case through the shell (`binary: success exits 0`)
now guards against the same trap. If quoting breaks, that case fails.

Run that showed it: the first `make -C meas test` (187 tests: 186 passed, 1 failed on an
unrelated print-precision tolerance; the two shell errors were hidden among the passes).
