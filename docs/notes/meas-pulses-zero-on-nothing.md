# meas: pulses printed 0 for a window with no data and for a threshold above the rail

Seen: `nossclk_meas pulses` as it stood at commit 994da00, built by

    mkdir -p build/meas-old/src && git archive 994da00 meas | tar -x -C build/meas-old/src &&
      (cd build/meas-old/src/meas && g++ -std=c++17 -O2 -o ../../nossclk_meas_old *.cpp)

on build/meas/tests/pulses.txt (written by `make -C meas test`), whose column v(xtop.up) swings
from 0 to 1.2 V over 0 to 40 ns:

    build/meas-old/nossclk_meas_old pulses build/meas/tests/pulses.txt --col 'v(xtop.up)' --vth 2.0
    build/meas-old/nossclk_meas_old pulses build/meas/tests/pulses.txt --col 'v(xtop.up)' --vth 0.6 --from 50e-9

Both printed `pulses = 0` and exited 0. The row helper_dead_zone (at most 0 pulses) passes on
such a figure whatever the circuit does.

Cause: the count was that of rising crossings after --from, with no check that the window held
data or that the threshold could be crossed at all.

Fix: meas/cli.cpp. The window (from, to] (a new `--to`) must lie inside the run with to > from.
The threshold must lie inside each column's range. That range is the column's data over the
run, or, with `--low L --high H`, the logic levels of its driver, which its data must keep to
within 10 % of the swing. The second form is for a column that rightly stays still, such as the
helper pump's up and dn in lock: 0 pulses against levels that the data agrees with. A quiet
column without them fails. benches/loop.sh has to pass `--low 0 --high "$VDD"` to its pulses
calls. The tests add a quiet column with and without levels, a threshold above the rail and
below the column, a column outside its levels, windows after, before, past the end of and empty
of the data, and a pulse that rises before --from and falls after it (rising() returning falling
crossings now shows there).

Run: `make -C meas test` (the cases "pulses threshold above the rail", "pulses window after the
data", "pulses quiet column with its levels").
