# Inputs of tools/power_blocks.sh's tests (tests/power_blocks/run_tests.sh)

- run/: a signoff output folder of signoff/nossclk.toml cut down to what the table reads, written
  by hand in signoff's and benches/loop.sh's formats: spec/values.csv (its row power at typ
  16.0775712 mW), spec/loop/typ/cells.spice (its first line, `* sspd_cp, extracted by the
  project`, and two empty cells) and spec/loop/typ/lock_power.txt, as benches/loop.sh writes it,
  with the figures that benches/loop_power.sh gives on the known.wave that
  tests/cases/loop_power/make_waves.sh writes. Its figures are made up for the test and are no
  run's.
- expected.md: the table that `bash tools/power_blocks.sh --run tests/cases/power_blocks/run
  --command 'signoff run signoff/nossclk.toml' --out FILE` writes from run/, written by the
  generator and then read line by line against run/ (each share is the group over 16.0775712 mW).

The failure cases are copies of run/ with one fault each, made by the test script.
