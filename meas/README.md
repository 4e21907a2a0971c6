# nossclk_meas: measurements on simulated waveforms, and the routed logic's reports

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

    phase FILE --clk NAME --p NAME --n NAME --vth V --dir rise|fall --last K [--from T] [--out F]

- The sampling instants s_m are the rising crossings of `clk` through `vth`, found by linear
  interpolation between samples.
- The oscillator crossings c are the zero crossings of p - n in the direction `--dir`: the
  slope on which the loop locks (its stable slope), also interpolated. `--dir` has no default.
  A crossing of the other direction lies half a period away and is never taken: an error of
  49 ps on a 100 ps period is 49 ps, not the 1 ps to the nearest crossing of either slope.
- The error at each instant is e_m = c - s_m, where c is the crossing of that slope nearest
  s_m (the earlier one on a tie). With c- <= s_m < c+ the crossings either side of s_m, the
  local period is T_m = c+ - c-, and e_m lies within +-T_m/2: the error is wrapped. A
  positive error means the oscillator crosses after the instant.
- The unwrapped error u_m adds whole periods to keep the series continuous: u_0 = e_0 and
  u_m = u_{m-1} + d - w T_m, with d = e_m - e_{m-1} and w = round(d / T_m). Each instant with
  w != 0 is a cycle slip: the wrapped error jumped by more than half a period.
- `tail_err_ps` = max |e_m| over the last K instants.
- `tail_mean_ps` = the signed mean of e_m over the same K instants.
- `edges` = the number of instants at or after `--from`. The tail is the last K of them.
- `cycle_slips` = the number of cycle slips over the instants at or after `--from`, and
  `tail_slips` the number of them into the last K instants (a slip into instant m counts
  where m is in the tail). The tail's figures stay on the wrapped error: the loop has no
  divider, so every crossing of the stable slope is an equally good lock point, and a loop
  that slipped before the tail and settled next to another crossing is locked. A slip inside
  the tail can't hide: it is a wrapped jump of more than T/2 between two instants, so one of
  them reads at least T/4.
- `tail_err_unwrapped_ps` = max |u_m| and `tail_mean_unwrapped_ps` = the signed mean of u_m
  over the last K instants: the distance from the crossing that the first instant was read
  against. A bench that must not forgive a slip (the transistor loop bench, which starts from
  a preset aimed at one crossing) reads its tail from these.
- `--out F` writes `t_s err_ps unwrapped_ps`, one line for each instant at or after `--from`.
- Near an end of the data an instant may have a crossing of the slope on one side only. That
  crossing is taken when it lies within half its neighbouring period and nearer than the end
  of the data, beyond which the unseen one lies; its neighbouring period is T_m.
- It fails if fewer than K instants lie at or after `--from`, if p - n crosses zero fewer
  than twice on the chosen slope, or if an instant's nearest crossing can't be told from the
  data (the oscillator stopped, or the data ends first).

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

    pulses FILE --col NAME [--col NAME ...] --vth V [--from T] [--to T] [--low V --high V]

- It counts the rising crossings through vth (y[i-1] < vth <= y[i]) of each column that
  fall in the window (from, to]. The window defaults to the whole run and must lie inside it
  with to > from: a window with no data is an error, not 0 pulses.
- The threshold must lie inside each column's range, or 0 pulses would mean nothing:
  - without `--low`/`--high`, the range is the column's data over the whole run, min < vth <
    max. A column that never moves then fails.
  - with `--low L --high H` (the logic levels of the column's driver, for example 0 and vdd),
    L < vth < H, and the column's data over the whole run must stay within L - 0.1 (H - L)
    and H + 0.1 (H - L). This is how a column that may rightly stay still, such as a helper
    pump's up and dn in lock, is counted: 0 pulses against levels that its data agrees with.
- It prints `pulses` (the sum) and `pulses_NAME` for each column. NAME is made safe: each
  run of characters other than [A-Za-z0-9_] becomes one `_`, and a trailing `_` is dropped,
  so `v(xtop.up)` becomes `pulses_v_xtop_up`.

### freq: frequency

    freq FILE --p NAME --n NAME [--from T] [--to T]

- It takes the n rising zero crossings of p - n inside the window and prints
  `f_ghz` = (n - 1) / (r_last - r_first) and `cycles` = n - 1.
- It fails if the window holds fewer than two rising crossings.
- It is the mean frequency over the whole cycles inside the window, not over the window: up to
  a cycle at each end is left out. Where the frequency moves within the window (the sampler's
  track and hold, once a reference period) and the window's ends must count, use pfreq.

### pfreq: frequency over exactly a window, from the interpolated phase

    pfreq FILE --p NAME --n NAME --from T --to T

- r_0 < r_1 < ... are the rising zero crossings of p - n (interpolated as in phase). The phase
  in cycles at time x is phi(x) = i + (x - r_i) / (r_{i+1} - r_i) for r_i <= x < r_{i+1}:
  linear between the crossings either side.
- `f_ghz` = (phi(to) - phi(from)) / (to - from), `cycles` = phi(to) - phi(from) (fractional),
  and `frac_from`, `frac_to`: the fraction of a cycle at each end, (x - r_i) / (r_{i+1} - r_i).
  `f_ghz` and `cycles` are printed to 12 significant digits (0.01 Hz at 10 GHz), as benches
  take differences of them.
- For a frequency that moves with the reference (the sampler's track and hold), a window of
  whole reference periods reads their mean, wherever the oscillator's crossings fall against the
  window's ends. freq over the same window can read up to about 0.8 MHz off it at 10 GHz over two
  reference periods (docs/notes/meas-pfreq-window.md). The vco bench's sensitivities and drift
  and the loop bench's preset frequency (probes and lock passes) are read with it.
- The only error left is the phase's curvature within the cycle at each end (the frequency's
  change within one oscillator period), besides the crossings' own interpolation.
- Both --from and --to are needed. It fails if to <= from, if no rising crossing lies at or
  before from, or if none lies after to (a run must go on past its last window by a crossing).

### mean: time-weighted mean

    mean FILE --col NAME [--from T] [--to T]

- mean = (1/(t2 - t1)) * integral of y dt from t1 to t2. The integral is trapezoidal, with y
  interpolated linearly at the window's ends. The window defaults to the whole run and must
  lie inside it.

### peak: largest value

    peak FILE --col NAME [--col NAME ...] [--minus NAME] [--from T] [--to T]

- For each column (less the column --minus, sample by sample, if given) the largest sample
  inside the window, with the window's ends interpolated linearly. Prints `peak_NAME` for each
  column (NAME made safe as for pulses), `peak` (the largest of them) and `peak_t` (its time,
  s). The window defaults to the whole run and must lie inside it. The vco bench reads the
  start-up's largest collector-emitter voltage with it.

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

### density and flicker: a .noise spectrum

    density FILE --at F [--col NAME]
    flicker FILE --white-at F [--ratio R] [--col NAME]

The input is the table that `wrdata` writes after a `.noise` analysis: a header, a frequency
column, then densities per rtHz (`onoise_spectrum`, `inoise_spectrum`). `--col` names the
density (default: the column after the frequency). The rows may come in either order of
frequency; they are sorted first. Every frequency and every density must be positive, and no
frequency may repeat (the interpolation is in logarithms).

- `density` prints `density2`, the squared density at F (V2/Hz or A2/Hz): S is interpolated
  linearly in (log f, log S) between the two points either side of F (a power law between
  them), then squared. F must lie inside the table; there is no extrapolation.
- `flicker` prints `white2` (density2 at F, the white level) and `flicker_corner_hz`: the
  highest frequency below F where S^2 falls through R times white2 (R = 2 by default: the
  corner where the flicker part equals the white part). The crossing lies between the highest
  point below F with S^2 >= R white2 and the point after it (or F itself, where S^2 = white2):
  log f is interpolated linearly in log S^2 between them, so the figure is not a grid point.
  `corner_below_hz` and `corner_above_hz` are those two points. It fails if S^2 never reaches
  R white2 below F (no flicker corner: not a grid point, not 0) and if R is not above 1.
- benches/blockruns.sh takes the pump's white level at 100 MHz and its corner from `flicker`,
  and every other density it reads (the bias at 1 MHz, the oscillator's bias points) from
  `density`.

### edges: crossing times

    edges FILE --p NAME [--n NAME] --vth V --dir rise|fall|any [--from T] [--count K]

- The crossings of p (or of p - n) through vth, interpolated linearly as in phase, in the
  direction asked, at or after --from; at most K of them.
- It prints `edges` (how many were found) and `t1`, `t2`, ... in seconds. The loop bench uses
  it to place its reference edges against the oscillator's crossings and the divided edge.
- It fails if no crossing is found.

### step: model against transistors on the phase-step response

    step MODELFILE TRANFILE [--model-col NAME] [--tran-col NAME] [--model-t0 T] [--tran-t0 T]
         [--from T] [--settle K] [--out F]

The figure of the row model_agreement (`loop.step_err_pct`, at most 20 %). Both inputs are
tables with a header line (for example the `--out` file of `phase`): column 0 is the time of
each reference sampling instant in seconds, strictly increasing, and the error column (by
default the second one, or the one named) is the phase error in ps. `--model-t0` and
`--tran-t0` are subtracted from each table's times, so that both count from the detector's
enable (default 0).

- The transistor's instants t_i at or after `--from` (default 0) are compared. Its errors there
  are x_i. The model's error m_i is interpolated linearly at each t_i. The model's table must
  span every t_i, but for a first or last instant that lies outside it by at most a quarter
  of the table's end step: there its end segment is extended. This allows a delay between the
  model's reference and the transistor's clock (the reference buffer's, tens of ps). A whole
  period would be a table out of step, and fails.
- x_f and m_f are the means of x and m over the last K instants (`--settle K`, default 10, as
  the lock rows' tail). More than K instants are needed.
- d_i = m_i - x_i, and

      step_err_pct  = 100 rms(d) / rms(x - x_f)
      step_peak_pct = 100 max|d| / max|x - x_f|

  rms is over all the compared instants. The numerator is the model's error against the
  transistors. The denominator is the size of the transistor's response about where it settles.
  A loop with half the bandwidth or a wrong damping reads tens of percent. A response of the
  wrong sign reads 200 %.
- A static offset between the two counts: d is not taken about each one's own final value.
  The model must settle where the transistors do (it may take the detector's offset from the
  sampler and pump bench). Taking each about its final value would also hide a slow model
  whose response has not settled by the end of the window, which would then read as an
  offset. `step_offset_ps` = m_f - x_f is printed so that an offset can be told from a
  dynamic error.
- It also prints `step_peak_t` (the instant of the largest |d|, in s, the first on a tie),
  `step_rms_ps` = rms(x - x_f) and `points` (the instants compared).
- `--out F` writes `t_s model_ps tran_ps diff_ps` at the compared instants.
- It fails on a missing or garbled table, a table with no error column, a model table that
  does not span the transistor's instants, K or fewer instants, or a transistor response
  under 0.01 ps rms about its final value (no step to compare).

### pnr: the routed logic's timing and routing

    pnr ROUTELOG --slow STAFILE --fast STAFILE

The figures of the pnr rows (bench pnr, benches/pnr.sh): setup_slack_slow_ns,
setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns (each at least 0 ns), derate_pct
(at least 5 %) and route_violations (at most 0). These are not waveforms: the inputs are text
reports.

- Each STAFILE is one corner's report from benches/pnr_sta.tcl, an openroad session with that
  corner's Liberty alone. The lines read are:
  - `corner = NAME`, which must be the corner of its option.
  - `liberty = FILE`, whose name must hold `_slow_` or `_fast_` to match. A report from the
    other corner, or files given the wrong way round, fail.
  - OpenSTA's `worst slack max V` (setup, recovery, max_delay and output checks) and
    `worst slack min V` (hold, removal and output hold), each exactly once. V is a plain
    finite number, so `INF` (no path) fails.
  - Every `set_timing_derate` line of the SDC as OpenSTA writes it back (write_sdc), so the
    figure is the derate the timer held, not the one the script meant to set.
    - Each line's derate is 1 - f for `-early` and f - 1 for `-late`, in %. derate_pct is the
      least of all lines of both corners.
    - The lines together must cover early and late, on cell and on net delays, for data and
      for clocks. A line with no `-cell_delay` or `-net_delay` covers both; one with no
      `-data` or `-clock` covers both.
    - A line for one edge (`-rise`, `-fall`) or a factor outside 0.5 to 1.5 fails.
  - report_parasitic_annotation's `Found N partially unannotated drivers.` and the script's
    `unannotated_loaded_drivers = N`: the unannotated drivers whose net reaches a load pin.
    Both must be present and N must be 0, so every net with a load carries the extraction. The
    clock tree's dummy loads drive no net and are not counted.
  - Other lines are ignored.
- ROUTELOG is the detailed router's log (ORFS 5_2_route.log):
  - route_violations is the count of the last `Number of violations = N.` line (DRT-0199): the
    router's last iteration, neither its first nor its least.
  - The log must hold `Complete detail routing`, or the router did not end.
- It fails on a missing or empty file, a missing or repeated slack line, a slack or count that
  is not a number, a report of the wrong corner, no derate or an incomplete one, unannotated
  nets, or a route log with no count or no end.

## Tests (meas/tests/test_meas.cpp)

The test program writes its waveforms into build/meas/tests/, on jittered non-uniform time
grids. It reads the committed inputs in tests/cases/meas/. Most runs go through the command
line in the same process; a few run the real binary through the shell, to check its exit
status and its empty stdout. The tolerances catch a factor of 2, a swapped edge or a sign.

- **phase**: a 10 GHz differential sine with 14 reference edges. The clock stays high for
  1.623 ns, so its falling edge lands 23 ps off the oscillator's phase at its rising edge.
  - A walk through one slip (to 112 ps) gives tail_err_unwrapped_ps = 112 (wrapped: 12), and
    two slips backwards (to -160 ps) give -160 unwrapped and 40 wrapped; with no slip the
    unwrapped tail equals the wrapped one.
  - Edges 2.5 ps before the rising crossings give tail_err_ps = 2.5 and tail_mean_ps = +2.5,
    to 0.01 ps, and no cycle slip. Edges 2.5 ps after them give 2.5 and -2.5. Read with
    `--dir fall`, the first case gives -47.5.
  - Edges 49 ps before a rising crossing (1 ps after a falling one) read 49 with `--dir rise`
    and -1 with `--dir fall`. The same on the falling slope: 3 ps after a falling crossing
    reads -3 with `--dir fall` and +47 with `--dir rise`, and 49 ps before one reads 49.
  - Wrapping: edges 60 ps before a crossing read -40, and 60 ps after one read +40.
  - Cycle slips: an error that walks from 0 to 112 ps gives 1 slip, and one that walks from 0
    to -160 ps gives 2. tail_slips counts the slip only when the tail reaches its instant
    (tails of 9 and 8 around the slip into the 6th instant). The `--out` columns are checked
    at every instant, wrapped and unwrapped.
  - Larger errors (10 ps) come before a tail of K = 4, which must ignore them. The tails are
    {1,2,3,4} (largest last), {4,3,2,1} (largest first), {-4,1,1,1} and {1,1,1,-4}; a
    negative error is the largest there, and the mean is -0.25.
  - `--from` with edge counts, `--out` contents, and fewer than K instants (exit 2). A missing
    `--dir` or `--dir any`, an oscillator that stops before the last instants, and a p - n that
    never crosses zero exit 2 too.
  - The data ending 30 ps after the last instant, whose crossing lies 10 ps before it: -10 ps.
    Ending 10 ps after an instant whose crossing lies 30 ps before it: exit 2, as a nearer one
    could lie beyond the data.
- **spur**: a 10 GHz carrier with fref = 312.5 MHz and a window of 16 reference periods. Each
  case is checked to 0.2 dB, or 0.5 dB where noted.
  - Phase modulation with J1(beta)/J0(beta) = -46 dBc, also on carriers of 9.8 and
    9.81 GHz, which lie 0.24 bin below and 0.27 bin above their nearest bins.
  - Amplitude modulation with -40 dBc at k = 1 and -50 dBc at k = 3, then the other way
    round (largest first, largest last).
  - Single tones of -45 dBc at -2 fref and -52 dBc at +1 fref, then mirrored (k = -2 and +2).
  - A clean carrier on a time grid that repeats every reference period must read below
    -80 dBc: this checks that resampling makes no spur.
  - A window of 15.3 periods warns and still reads -46 dBc to 0.5 dB.
  - A DC offset larger than the swing.
  - The sideband search: a -45 dBc tone 1.5 bins above carrier + fref reads -45 dBc, and a
    -20 dBc tone 6 bins above carrier + 2 fref, outside every search span, is not a spur
    (below -80 dBc).
  - Failures: a window of 4 periods, and windows that begin before or end after the data.
- **duty**: a 2.5 GHz square of 45 % (45.00 to 0.01; 55 with p and n swapped; 19 periods).
  - One period of 48 % and one of 42 %, in both orders, for min and max.
  - A window count, and no full period (exit 2).
- **pulses**: 7 and 3 pulses after `--from` on two columns with names of the form
  v(xtop.up). Pulses before `--from`, one that rises before it and falls after it, and a runt
  to 0.5 V are not counted; a 0.4 V threshold counts the runt. `--to` just after and just
  before a pulse's rise. A column that stays at 0 V (1 mV of ripple) counts 0 with `--low 0
  --high 1.2`, and fails without them. Failures: a threshold above the rail or below the
  column, a threshold outside `--low`..`--high`, a column outside its levels, `--low`
  without `--high`, and windows after, before, past the end of the data or empty.
- **freq**: 9.876 GHz to 10 kHz, with the cycle count known from the construction, also with
  p and n swapped. Too few crossings give exit 2.
- **pfreq**: a 9.876 GHz carrier with its phase modulated at 312.5 MHz (a = 0.05 cycle: +-98 MHz),
  over one modulation period [4, 7.2] ns whose ends lie 0.2 and 0.8032 cycle past a rising
  crossing, at the modulation's phase 0 (its frequency slope largest, the phase's curvature 0):
  - pfreq reads 9.876 GHz to 20 kHz, 31.6032 cycles to 1e-4, and the fractions 0.2 and 0.8032
    to 1e-4 (0.7 at the start with p and n swapped, the same frequency). freq over the same
    window reads 30 cycles over its crossings' span, computed in the test from the phase itself
    (5.2 MHz low, and the test checks it is more than 2 MHz off): whole cycles are visibly wrong
    there and interpolation right.
  - A steady carrier with a 0.15 V offset on p - n (rising crossings a third of a cycle before the
    falling ones, not half), window ends mid-cycle: f0 to 20 kHz, its cycles, and each end's
    fraction from the rising crossings (and from the falling ones with p and n swapped), so a
    falling or either-direction crossing is caught. A window of 100 whole cycles reads 100.
  - Failures (exit 2, and through the binary with an empty stdout): a window past the last
    crossing or before the first, empty or reversed, no --from or --to, --to not a number, a p - n
    that never crosses, a missing column or file, and the committed
    tests/cases/meas/pfreq_garbled.txt (a garbled field inside the window; the same file mended
    in the test reads 10 GHz, so the failure is the field's).
- **mean**: a ramp over a window that ends between samples (exact), the ramp over the whole
  run, and a sine on a DC current. An empty window and windows that begin before or end
  after the data give exit 2.
- **zero**: an unsorted line with zero 1.7. Zeros at {-3, +1} give +1, and zeros at
  {-1, +3} give -1. The committed table tests/cases/meas/charge_vs_phase.txt gives 0.75.
  A y that never changes sign gives exit 2.
- **malformed input**, each of which must exit 2 and print no figure:
  - a missing file, for all seven subcommands;
  - a missing column, for each subcommand that names one;
  - a garbled number, a one-row file (whose message must say that 2 rows are needed) and a
    time axis that goes back (committed);
  - a header only, no header, a short row, a row with an extra field (in a waveform and in a
    table), `nan`, `0x1A`, `1e999`, a repeated time and a one-row table;
  - an unknown subcommand or option, a missing or non-numeric option, and an option with no
    value.
- **format**: tests/cases/meas/ngspice_style.txt, a file in the layout wrdata writes, with
  case-insensitive column names.
- **edges**: a 10 GHz differential sine (rising crossings at tc + m/f, falling half a period
  later) and a trapezoid clock centred on 1.0 ns: the first and second rising crossings after
  1 ns, the falling one (half a period later, which catches a swapped edge), p and n swapped,
  a lower threshold (5 ps earlier on the 20 ps ramp), and a crossing count; no crossing after
  --from, a bad direction, a missing column and a missing file must fail.
- **peak**: two 5 GHz sines (1.2 + 0.3 sin and 1.1 + 0.2 sin) with a bump 30 ps wide, to 1.75
  at 2 ns and to 1.6 at 4 ns, less a 0.5 V column: peak 1.25 at 2 ns, in both orders of the
  columns, and each column's own peak (1.25, 1.1). From 2.5 ns: 1.1 at 4 ns (a - e 1.0);
  to 3.5 ns, b - e peaks at 0.8 (its bump left out); without --minus: 1.75. A missing column
  (of --col or --minus), no --col, an empty window, a window past the data and a missing file
  must fail.
- **step**: the error after a phase step of a second-order loop (8 ps, settling to -1.5 ps,
  wn = 2 pi 4 MHz, zeta = 0.7) at 60 reference instants 3.2 ns apart. The expected figures
  are computed in the test from the functions themselves, without interpolation.
  - Against itself: 0 %, and step_rms_ps from the construction. The model on a 16 times
    finer grid: under 0.5 %. The model on a 1.1 ns grid, out of step with the instants:
    under 0.05 % (reading the sample before each instant instead of interpolating gives 0.8 %). With a +3 ps offset it reads 100 * 3 / rms(x - x_f), and
    step_offset_ps = 3. Time origins moved by --model-t0 and --tran-t0. The model's instants
    30 ps later or earlier than the transistor's (a buffer's delay): 0 %.
  - Sign flipped about the final value: 200 % (rms and peak), also with the files swapped.
    Flipped about zero: its own value, and the offset.
  - The model's time axis stretched by 2: the computed value (about 65 %), and with the roles
    swapped the other one. `--from` and `--settle` change the figure as computed.
  - Deviations of 2 ps and 1 ps at instants 5 and 40, then 40 and 5: step_peak_t names the
    larger one in both orders. The `--out` columns.
  - Failures (exit 2, and through the binary with an empty stdout): a missing file of either
    kind, one or three files, a garbled table (tests/cases/meas/step_garbled.txt) in either
    place, a model table that ends early or starts late, one whose instants lie 0.9 ns later
    or earlier, or 1.5 ns earlier, than the transistor's (3.2 ns steps), K or fewer instants,
    --settle 0,
    --from after every instant, a response of 0.005 ps, a missing column, and a table with no
    error column.
- **pnr**: the committed reports in tests/cases/pnr/ (see its README.md).
  - Known answer: setup 1.2345 / 7.8912 ns and hold 0.0567 / 0.3012 ns at slow / fast, derate
    5 %, and 4 route violations (the last of 120, 1, 4). The corners and the two checks all
    differ, so a swap gives other figures. The files given the wrong way round fail, and so do a
    slow report that read the fast Liberty and one that names itself fast. A negative slack keeps its sign.
  - Derates are written in both orders: an early cell derate of 0.94 after and before 0.97
    gives 3 %; on the fast report, a late 1.02 after and before a late net 1.06 gives 2 %.
  - A derate on cells alone, no derate, a missing report or route log, no `--fast`, no hold
    line, a setup line twice, a garbled slack, a slack of INF, 12 unannotated drivers with a load,
    no such count, 2 partially annotated drivers and an empty report all fail. So do a route log with no end, a garbled count, and no count.
- **density, flicker**: a pump-like spectrum S^2 = w (1 + fc/f), fc = 2.3 MHz, on the .noise
  grid (10 points a decade, 1 kHz to 10 GHz), in ascending and in descending order. The white
  level at 100 MHz is w (1 + fc/1e8) and the corner fc / (R - 1 + R fc/1e8): 2.1989 MHz for
  R = 2 (to 0.5 %; the grid points either side, 1.995 and 2.512 MHz, are 9 % and 14 % away) and
  0.7439 MHz for R = 4. A third column 3 times the second gives 9 times the white level and the
  same corner. A bump to 5 w about 20 MHz above the corner makes a second crossing: the
  highest one (28.25 MHz) is read, in both orders. A power law S = 5e-9 (f/1 MHz)^-0.5 gives
  density2 = 25e-18/3.7 at 3.7 MHz (exact in log-log; linear interpolation reads 1 % off), and
  its values at a grid point and at the table's end. Failures (exit 2, no figure): white
  everywhere, excess only above the white frequency (no corner), through the binary too
  (empty stdout); F below or above the table; --ratio 1; --col naming the frequency or a
  missing column; a missing file; no --at or --white-at; the committed garbled spectrum
  tests/cases/meas/noise_garbled.txt; a density of 0, a negative frequency, a repeated
  frequency, no density column and one row.

## Mutation pass (meas/tests/mutate.sh)

    bash meas/tests/mutate.sh          # every mutation in meas/tests/mutations.txt
    bash meas/tests/mutate.sh ID ...   # only these

It is not part of `make test`. Each line of meas/tests/mutations.txt is one slip in one file
of meas/ (the text to replace and its replacement). The script copies meas/ and
tests/cases/meas/ to build/meas-mutants/ID/, applies that one mutation, and runs `make test`
there. A mutation is caught when the tests fail. It prints one line a mutation, then
`mutations: C caught of T` and the IDs of the ones missed.

One mutation is known to stay uncaught, and is kept in the list: spur_mean_kept (the mean of
the resampled p - n is not removed before the window). No valid input can show it. The window
keeps a DC level within its main lobe of 4 bins about 0, and its sidelobes are below -92 dB.
The carrier is searched from bin 5 up, and a carrier whose lowest sideband (carrier - 3 fref)
would fall below bin 5 is an error.
