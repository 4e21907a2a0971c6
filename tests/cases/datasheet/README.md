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
- cells.spice: each run folder above that gave a value (run_sspd's sspd/typ_sample_1 and _2,
  hand_loop's and hand_loop_b's loop/ and model/ folders) holds a short cells.spice written by hand
  in signoff's layout, with no cell marked as extracted; drawn_run's and twin_run's sspd/ folders
  mark `* sspd_cp, extracted by Magic`. They are no run's netlists.
- mixed_run/spec/: written by hand in signoff's formats, with a cells.spice for each value: sspd's
  typ_sample_1 and typ_sample_2 mark sspd_cp as extracted by the project, vco/typ marks nothing,
  model/typ marks sspd_cp as extracted by Magic, loop/typ marks it as extracted by the project and
  loop/slow does not (lock_corners's folders differ), and logic/typ holds only its first line, as
  signoff writes it for the logic bench. Its figures are made up for the test and are no run's.
  bad_no_cells (sspd/typ_sample_2/cells.spice missing), bad_cells_head (sspd/typ_sample_1's first
  line names bench vco) and bad_cells_mark (loop/typ's cell "extracted by hand") are copies of it
  with one fault each.
- hand_loop_b/spec/: hand_loop with lock_typ at 2.7 ps, to check that a row found in two runs
  is taken from the first one given.
- pending: a small open list in the layout of signoff/pending, written for the tests.
- pending_two: pending with a group for the drawn cell: an entry under
  `sspd_cp:spec:static_phase_error_extracted`, and one under
  `nossclk:spec:static_phase_error_extracted`, a key whose row nossclk lacks.
- drawn_run/: spec/table.md, spec/values.csv and report.json written by hand in signoff's formats
  for the drawn cell's configuration (signoff/sspd_cp.limits.toml): its row
  static_phase_error_extracted, of the figure `sspd.phase_err_ps` that run_sspd's
  static_phase_error also reads, at -0.5, 1.25 and 3.5 ps on the netlist `configured`, and in
  report.json (name `sspd_cp`) the lvs figure sspd_cp.area_um2 = 1234.5678 and the pex figure
  sspd_cp.wiring_fF = 98.7654321. Its figures are made up for the test and are no run's.
- drawn_*/: copies of drawn_run with one fault each in report.json: drawn_no_report (none),
  drawn_bad_report (cut short), drawn_wrong_name (name `nossclk`), drawn_no_pex (no pex check)
  and drawn_bad_figure (the area as a string).
- limits/: limits files written for the tests from the drawn cell's: corners_differ (the fast
  corner at -20 C), garbled (an about text that does not close its string), no_kind (no kind),
  and twin (kind analog, one row with the name, figure, limit and about text of nossclk's
  static_phase_error).
- twin_run/: a run of the configuration twin in signoff's formats, written by hand: that row at
  -1.75 and 2.25 ps, and a report.json named `twin`.
- model.txt (hand-written in the model's output layout, not a model run) and bad_model.txt.
- section_pins.md: a section to include verbatim.
- readme_in.md: a README with the two marker lines and a stale table between them.
- expected/: the datasheet and README that the generator writes from these (datasheet.md and
  README.md from nossclk's limits alone; datasheet_two.md and README_two.md from nossclk's and the
  drawn cell's limits, with pending_two, run_sspd, hand_loop and drawn_run), with the
  machine's paths as ROOT (the project's root) and TMP (the tests' folder under build/).
  They were written by the generator and then read line by line against these inputs. Reading
  cells.spice changed only the lines that describe the sources (the inputs' list and the
  source paragraph in each datasheet, the source sentence in each README).
