# Inputs of benches/loop_power.sh's tests (tests/loop_power/run_tests.sh)

Written by make_waves.sh in this folder into the tests' temporary folder at each run
(`bash tests/cases/loop_power/make_waves.sh DIR` writes them into DIR), in the layout of ngspice's
wrdata with wr_vecnames and wr_singlescale: a time column, i(vvcc) and i(vvdd), then the current of
every supply feed of circuits/nossclk_analog.spice (`@r.xtop.rpcc_FEED[i]`, `@r.xtop.rpdd_FEED[i]`).
Three rows, at 0, 0.5 and 1 ns. The figures are made up and are no simulation's.

- known.wave: every feed constant but the oscillator's, 4, 5 and 9 mA at the three rows (a mean of
  5.375 mA over 0.25 to 0.75 ns, 5.75 mA over the whole run). bias: 0.3 mA from vcc and 0.1 mA
  from vdd (0.57 mW at 1.5 and 1.2 V; 0.51 mW with the supplies swapped). The groups' powers at
  vcc 1.5 V and vdd 1.2 V: bias 0.57, refbuf 0.24, sspd_cp 2.1, pulser 0.12, lockcmp 0.06, lpf
  0.0012, vco 8.0625, div1 1.8000012, div23 0.00015, fbdiv 0.0024, clkdiv 0.12, pfd_dz 0.00012,
  fll_cp 0.0012, outbuf 3 mW; sum 16.0775712 mW. i(vvcc) and i(vvdd) are minus the feeds' sums.
- missing_col.wave: known.wave without the helper pump's vdd feed (`@r.xtop.rpdd_fcp[i]`).
- garbled.wave: known.wave with one current at 0.5 ns written `1.0e-3x`.
