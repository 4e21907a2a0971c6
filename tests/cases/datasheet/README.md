# Inputs of the datasheet generator's tests (tools/datasheet/tests/run_tests.sh)

- run_sspd/spec/: table.md and values.csv, as written by
  `signoff sim signoff/nossclk.toml sspd --corner typ --samples 2 -j 1
  --out build/signoff/meas-sspd`. This was a development run of the schematic in the working tree
  at the time, with two mismatch samples. It is kept here only as an example of signoff's format,
  not as a design figure: the row's figure belongs to the sspd bench and CI's run.
- run_outbuf/spec/: the same from `signoff sim signoff/nossclk.toml outbuf --corner typ
  --samples 2 -j 1 --out build/signoff/meas-outbuf`, a run whose bench printed no duty_pct
  (its rows are "not measured").
- hand_loop/spec/: written by hand in signoff's format, to cover what the two runs lack. It
  holds several corners, a `where` with a comma (quoted, as Python's csv writes it), the netlist
  `configured` (the extraction), a model figure and the model agreement. Its figures are made up
  for the test and are no simulation's.
- bad_*/spec/: copies of hand_loop with one fault each: bad_no_values (no values.csv),
  bad_header, bad_number (`2.6e`), bad_fields (an extra field), bad_row (an unknown row),
  bad_netlist, bad_mismatch (a worst with no value), bad_table_row (an unknown `about` text) and
  bad_limit (a limit that differs from the limits file), bad_where (a worst taken at a corner
  where values.csv has no value of the row), bad_status (a status that is not signoff's) and
  bad_unit (a unit that differs from the limits').
- hand_loop_b/spec/: hand_loop with lock_typ at 2.7 ps, to check that a row found in two runs
  is taken from the first one given.
- pending: a small open list in the layout of signoff/pending, written for the tests.
- model.txt (hand-written in the model's output layout, not a model run) and bad_model.txt.
- section_pins.md: a section to include verbatim.
- readme_in.md: a README with the two marker lines and a stale table between them.
- expected/: the datasheet and README that the generator writes from these, with the
  machine's paths as ROOT (the project's root) and TMP (the tests' folder under build/).
  They were written by the generator and then read line by line against these inputs.
