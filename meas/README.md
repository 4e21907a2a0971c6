# nossclk_meas: measurements on simulated waveforms

`nossclk_meas` reads the tables that ngspice's `wrdata` writes after `set wr_singlescale`
and `set wr_vecnames`, and prints each figure as a line `name = number`. It uses the C++17
standard library only.

    make -C meas          # builds build/meas/nossclk_meas (objects under build/meas/obj)
    make -C meas test     # builds and runs build/meas/test_meas; last line "N passed, M failed"
    make -C meas clean    # removes build/meas

Flags: `-std=c++17 -O2 -Wall -Wextra -Werror` (never `-march=native`).

## Input

- A header line of names (for example `time v(xtop.tp) v(xtop.tn)`), then rows of numbers
  separated by white space. Column 0 is the time axis, which need not be uniform.
- Columns are named by their header text (an exact match first, then ignoring case, as
  ngspice lower-cases vector names). Quote names with parentheses in the shell:
  `--p 'v(xtop.tp)'`.
- Blank lines and lines starting with `#` are skipped.
- wrdata prints `% .8e` (9 significant digits) unless `numdgt` is set: at 1 us that
  resolves 0.01 ps, and the simulator's smallest steps near breakpoints may print as two
  equal times, which is an error here. Write waveforms after `set numdgt=15`.
- Errors: a missing or unreadable file, no header line, a missing column, a field that is not
  a plain finite decimal number (`nan`, `inf`, `1,7e-15`, `9.3e-0l`), a row with the wrong
  number of fields, fewer than two data rows, or a time axis that does not increase strictly.
  Bad options (unknown, missing, repeated, not a number) and a window the data can't give a
  figure for are errors too. Each one prints `nossclk_meas: error: ...` on stderr and exits
  with status 2, and no figure goes to stdout. `nossclk_meas help` prints the usage.

Times are in seconds and `--fref` is in hertz. The printed figures are in the units their
names give (ps, GHz, %, dBc).

## Subcommands

### phase: static phase error of the sampling instant

    phase FILE --clk NAME --p NAME --n NAME --vth V --last K [--from T] [--out F]

- The sampling instants s_m are the rising crossings of `clk` through `vth`, found by linear
  interpolation between samples.
- The oscillator crossings c are the zero crossings of p - n in either direction, also
  interpolated.
- The error at each instant is e_m = c_nearest(s_m) - s_m, where c_nearest is the
  oscillator crossing nearest s_m (the earlier one on a tie). A positive error means the
  oscillator crosses after the instant.
- `tail_err_ps` = max |e_m| over the last K instants.
- `tail_mean_ps` = the signed mean of e_m over the same K instants.
- `edges` = the number of instants at or after `--from`. The tail is the last K of them.
- `--out F` writes `t_s err_ps`, one line for each instant at or after `--from`.
- It fails if fewer than K instants lie at or after `--from`, or if p - n never crosses zero.

### spur: reference spur

    spur FILE --p NAME --n NAME --fref HZ --from T --to T [--out F]

1. p - n is resampled uniformly on the window [from, to], at T = to - from:
   x[n] = y(from + n T/N) for n = 0 .. N-1. The value comes from a local cubic through the
   four nearest samples. N is a power of two giving at least 32 points per carrier cycle; the
   carrier is first estimated from the data's crossings of its mean level. A cubic is used,
   not a straight line: a straight line's error is modulated by the simulator's time steps,
   and those repeat every reference period, so they would make false spurs at k*fref.
2. The mean is removed, and the 4-term Blackman-Harris window is applied:
   w[n] = 0.35875 - 0.48829 cos(2 pi n/N) + 0.14128 cos(4 pi n/N) - 0.01168 cos(6 pi n/N).
3. A radix-2 FFT finds the carrier, as the largest bin above DC.
4. Each tone is read as the peak of |X(nu)| over its main lobe, where
   X(nu) = sum w[n] x[n] exp(-j 2 pi nu n/N) at a fractional bin nu. The search is a scan
   followed by golden-section refinement: it covers +-1 bin about the carrier's largest bin,
   and +-2 bins about each expected sideband nu_c +- k fref T. Because the peak is found
   between bins, a carrier off the bin grid reads true too.
5. `spur_dbc` = the largest of 20 log10(|X_sideband| / |X_carrier|) over k = 1, 2, 3, on
   both sides. `spur_k` gives its signed k, and `carrier_ghz` the carrier frequency.
   `--out F` writes `k f_ghz dbc` for all six sidebands.
- **The window should hold an integer number of reference periods.** Otherwise a warning goes
  to stderr, and the figure is still printed.
- The window must hold at least 8 reference periods, so that the spur lobes (+-4 bins wide)
  stay clear of the carrier's lobe. It must also lie inside the data.

### duty: duty cycle

    duty FILE --p NAME --n NAME [--from T] [--to T]

- For each full period of p - n inside the window (a rising zero crossing r_j, then a falling
  f_j, then a rising r_{j+1}), D_j = (f_j - r_j) / (r_{j+1} - r_j). This is the share of the
  period during which p - n is positive.
- It prints `duty_pct` (the mean of D_j), `duty_min_pct`, `duty_max_pct` and `periods`.
- It fails if the window holds no full period.

### pulses: pulse count

    pulses FILE --col NAME [--col NAME ...] --vth V [--from T]

- It counts the rising crossings through vth (y[i-1] < vth <= y[i]) of each column that
  fall after `--from`.
- It prints `pulses` (the sum) and `pulses_NAME` for each column. NAME is made safe: each
  run of characters other than [A-Za-z0-9_] becomes one `_`, and a trailing `_` is dropped,
  so `v(xtop.up)` becomes `pulses_v_xtop_up`.

### freq: frequency

    freq FILE --p NAME --n NAME [--from T] [--to T]

- It takes the n rising zero crossings of p - n inside the window and prints
  `f_ghz` = (n - 1) / (r_last - r_first) and `cycles` = n - 1.
- It fails if the window holds fewer than two rising crossings.

### mean: time-weighted mean

    mean FILE --col NAME [--from T] [--to T]

- mean = (1/(t2 - t1)) * integral of y dt from t1 to t2. The integral is trapezoidal, with y
  interpolated linearly at the window's ends. The window defaults to the whole run and must
  lie inside it.

### zero: zero of a table

    zero TABLEFILE

- The input is a two-column table `x y` (for example phase error in ps against pump charge
  per cycle in C). It may have a header line of two names, and its rows may come in any
  order.
- After sorting by x, each sign change between neighbours gives a zero by linear
  interpolation: x0 = x_i - y_i (x_{i+1} - x_i)/(y_{i+1} - y_i). A y that is exactly 0 also
  counts as a zero.
- It prints `zero_x`, the zero nearest x = 0.
- It fails if y never changes sign, or if there are fewer than two rows.

### edges: crossing times

    edges FILE --p NAME [--n NAME] --vth V --dir rise|fall|any [--from T] [--count K]

- The crossings of p (or of p - n) through vth, interpolated linearly as in phase, in the
  direction asked, at or after --from; at most K of them.
- It prints `edges` (how many were found) and `t1`, `t2`, ... in seconds. The loop bench uses
  it to place its reference edges against the oscillator's crossings and the divided edge.
- It fails if no crossing is found.

## Tests (meas/tests/test_meas.cpp)

The test program writes its waveforms into build/meas/tests/, on jittered non-uniform time
grids. It reads the committed inputs in tests/cases/meas/. Most runs go through the command
line in the same process; a few run the real binary through the shell, to check its exit
status and its empty stdout. The tolerances catch a factor of 2, a swapped edge or a sign.

- **phase**: a 10 GHz differential sine with 14 reference edges.
  - Edges 2.5 ps before the crossings give tail_err_ps = 2.5 and tail_mean_ps = +2.5, to
    0.01 ps. Edges 2.5 ps after them give 2.5 and -2.5.
  - Larger errors (10 ps) come before a tail of K = 4, which must ignore them. The tails are
    {1,2,3,4} (largest last), {4,3,2,1} (largest first), {-4,1,1,1} and {1,1,1,-4}; a
    negative error is the largest there, and the mean is -0.25.
  - `--from` with edge counts, `--out` contents, and fewer than K instants (exit 2).
- **spur**: a 10 GHz carrier with fref = 312.5 MHz and a window of 16 reference periods. Each
  case is checked to 0.2 dB, or 0.5 dB where noted.
  - Phase modulation with J1(beta)/J0(beta) = -46 dBc, also on a 9.8 GHz carrier off the bin
    grid.
  - Amplitude modulation with -40 dBc at k = 1 and -50 dBc at k = 3, then the other way
    round (largest first, largest last).
  - Single tones of -45 dBc at -2 fref and -52 dBc at +1 fref, then mirrored (k = -2 and +2).
  - A clean carrier on a time grid that repeats every reference period must read below
    -80 dBc: this checks that resampling makes no spur.
  - A window of 15.3 periods warns and still reads -46 dBc to 0.5 dB.
  - A DC offset larger than the swing.
  - Failures: a window of 4 periods, and a window beyond the data.
- **duty**: a 2.5 GHz square of 45 % (45.00 to 0.01; 55 with p and n swapped; 19 periods).
  - One period of 48 % and one of 42 %, in both orders, for min and max.
  - A window count, and no full period (exit 2).
- **pulses**: 7 and 3 pulses after `--from` on two columns with names of the form
  v(xtop.up). Pulses before `--from` and a runt to 0.5 V are not counted; a 0.4 V threshold
  counts the runt.
- **freq**: 9.876 GHz to 10 kHz, with the cycle count known from the construction, also with
  p and n swapped. Too few crossings give exit 2.
- **mean**: a ramp over a window that ends between samples (exact), the ramp over the whole
  run, and a sine on a DC current. An empty window gives exit 2.
- **zero**: an unsorted line with zero 1.7. Zeros at {-3, +1} give +1, and zeros at
  {-1, +3} give -1. The committed table tests/cases/meas/charge_vs_phase.txt gives 0.75.
  A y that never changes sign gives exit 2.
- **malformed input**, each of which must exit 2 and print no figure:
  - a missing file, for all seven subcommands;
  - a missing column, for each subcommand that names one;
  - a garbled number, a one-row file and a time axis that goes back (committed);
  - a header only, no header, a short row, `nan`, a repeated time and a one-row table;
  - an unknown subcommand or option, a missing or non-numeric option, and an option with no
    value.
- **format**: tests/cases/meas/ngspice_style.txt, a file in the layout wrdata writes, with
  case-insensitive column names.
- **edges**: a 10 GHz differential sine (rising crossings at tc + m/f, falling half a period
  later) and a trapezoid clock centred on 1.0 ns: the first and second rising crossings after
  1 ns, the falling one (half a period later, which catches a swapped edge), p and n swapped,
  a lower threshold (5 ps earlier on the 20 ps ramp), and a crossing count; no crossing after
  --from, a bad direction, a missing column and a missing file must fail.
