# meas: the phase error took the nearest oscillator crossing of either slope

Seen: `nossclk_meas phase` as it stood at commit 994da00, built by

    mkdir -p build/meas-old/src && git archive 994da00 meas | tar -x -C build/meas-old/src &&
      (cd build/meas-old/src/meas && g++ -std=c++17 -O2 -o ../../nossclk_meas_old *.cpp)

on the test waveform build/meas/tests/phase_49.txt (written by `make -C meas test`), whose
reference edges lie 49 ps before each rising zero crossing of a 10 GHz p - n:

    build/meas-old/nossclk_meas_old phase build/meas/tests/phase_49.txt --clk 'v(xtop.ref)' \
        --p 'v(xtop.tp)' --n 'v(xtop.tn)' --vth 0.6 --last 8

printed `tail_err_ps = 1.00001839` and `tail_mean_ps = -0.999945143`. The error is 49 ps on the
rising slope. A lock row read this way passes a loop that sits half a period off its stable
point.

Cause: the oscillator crossings were the zero crossings of p - n in either direction, and the
error was the distance to the nearest one. A falling crossing lies 1 ps before each instant, so
that one was taken. The error could never exceed a quarter period (25 ps), so the figure could
not show a loop locked on the wrong slope or slipping cycles. The tests had placed every
instant near a rising crossing. A clock whose high time was a whole number of oscillator periods
(1.6 ns = 16 periods) also hid a measurement taken on the clock's falling edge.

Fix: meas/cli.cpp and meas/figures.cpp. `phase` takes `--dir rise|fall`, with no default, and
uses only the crossings of that slope. The error is taken to the nearest of them, so it lies
within +-T/2 of the local period. An instant outside the crossings (the oscillator stopped, or
the data ended) is an error. The `--out` file gains an `unwrapped_ps` column, and the command
prints `cycle_slips`. The tests (meas/tests/test_meas.cpp) add the 49 ps case on both slopes, a
60 ps case that wraps to -40, errors that walk through one and two slips, and a clock high time
of 1.623 ns. meas/README.md gives the definitions. benches/loop.sh has to pass `--dir "$EDGE"`
(the lock edge of benches/loop_presets.txt).

Run: `make -C meas test` (the cases "phase 49 ps on the rising slope", "phase wrapped into
+-T/2", "phase slip forward"), and `bash meas/tests/mutate.sh phase_osc_either
phase_clk_falling`, which must print `caught` for both.
