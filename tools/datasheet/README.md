# nossclk_datasheet: the datasheet generator

`nossclk_datasheet` writes docs/datasheet.md whole, and the README's results table between its two
marker lines, from what signoff leaves after a run. It uses the C++17 standard library only.

    make -C tools/datasheet          # builds build/datasheet/nossclk_datasheet
    make -C tools/datasheet test     # builds and runs the tests; last line "N passed, M failed"

## Command

    nossclk_datasheet --limits [NAME=]FILE [--limits [NAME=]FILE ...] --pending signoff/pending \
        --run [NAME=]DIR --command TEXT [--run [NAME=]DIR --command TEXT ...] \
        [--model FILE --model-command TEXT] [--section 'TITLE=FILE' ...] [--cell 'CELL=TEXT' ...] \
        [--title NAME] --datasheet docs/datasheet.md [--readme README.md]

`make datasheet` runs it on both configurations of the project:

    nossclk_datasheet --limits signoff/nossclk.limits.toml --limits signoff/sspd_cp.limits.toml \
        --pending signoff/pending \
        --run nossclk=build/signoff/nossclk --command 'signoff run signoff/nossclk.toml' \
        --run sspd_cp=build/signoff/sspd_cp --command 'signoff run signoff/sspd_cp.toml' \
        --section 'Power by block in lock=build/datasheet/power_blocks.md' \
        --section 'Register map=rtl/README.md' --section 'Pins and levels=docs/interfaces.md' \
        --section 'Schematic against extraction=docs/extracted-vs-schematic.md' \
        --cell 'sspd_cp=sampler and pump' \
        --title nossclk --datasheet docs/datasheet.md --readme README.md

(with the model's output and the plots' section as the Makefile gives them). Before it, `make
datasheet` writes build/datasheet/power_blocks.md with `bash tools/power_blocks.sh --run
build/signoff/nossclk --command 'signoff run signoff/nossclk.toml' --out
build/datasheet/power_blocks.md`: the power of each block group in lock from that run's loop bench
at typ (its lock_power.txt), which fails make datasheet where the run folder, the file or a figure
is missing (tests/power_blocks/run_tests.sh).

- `--limits [NAME=]FILE`: the limits of one configuration (a signoff configuration's locked
  specification part). They give each row's name, limit, unit and figure, the corners and the
  kind. signoff's table.md names a row by its `about` text, and the limits map that text back to
  the row's name. Each `--limits` names a configuration: `NAME=FILE` names it NAME; a plain FILE
  is named by its file name before `.limits.toml` (`signoff/sspd_cp.limits.toml` is `sspd_cp`), and
  a FILE whose name does not end so needs `NAME=`. A name is letters, digits, `_` and `-`, and is
  given once. The first `--limits` is the main configuration; the others follow it in the order
  given.
- `--run [NAME=]DIR --command TEXT`: a signoff output folder, which holds spec/table.md and
  spec/values.csv, and the command that made it (for example `--run nossclk=build/signoff/nossclk
  --command 'signoff run signoff/nossclk.toml'`). `NAME=` ties the run to the configuration of
  that name, which a `--limits` must give; a plain DIR is allowed only where a single `--limits` is
  given, and then belongs to it. Every configuration needs at least one run. A run's table.md and
  values.csv are read against its own configuration's limits only, so that a run given to the
  wrong configuration fails on its first row. Each row is taken from the first run of its own
  configuration, in the order given, that measured it: a row is never filled from another
  configuration's run, even where the two rows share a name or a figure (nossclk's
  static_phase_error and sspd_cp's static_phase_error_extracted both read `sspd.phase_err_ps`).
- cells.spice: for each value of values.csv, the netlist that signoff wrote for the run that gave
  it, DIR/spec/BENCH/FOLDER/cells.spice: BENCH is the row's figure's bench, and FOLDER is the
  value's `where` with every character other than a letter, a digit, `_`, `.`, `+` and `-` made
  `_`, as signoff names its run folders (`typ sample 3` is `typ_sample_3`). Its first line is
  `* The cells of bench BENCH`; each cell that the run simulated from its extraction is marked by a
  line `* CELL, extracted by the project` (the cell's `extracted` netlist) or
  `* CELL, extracted by Magic`, which signoff writes at the head of the extraction. The command
  benches have one too (model and loop hold every block; the logic bench's holds no cell). Only a
  size figure (`area_um2`, `width_um`, `height_um`), taken from the layout, has no run folder.
- `--cell CELL=TEXT`: a cell's plain name in the sources (`sspd_cp=sampler and pump`); a cell
  without one goes by its own name. Given once for each cell.
- report.json: where a run folder holds one, its `name` must be the run's configuration (signoff
  writes the configuration's name there). Each run of a drawn configuration (kind `analog` or
  `cells` in its limits) must hold one, with the checks `lvs` and `pex`, each with its status and
  its figures (`CELL.area_um2` from lvs, `CELL.wiring_fF` from pex); a check that gave no figure is
  printed as such.
- `--pending`: the open list. A row's status cell holds signoff's status (met, missed, measured,
  not measured, or "not in these runs") and, where the row has an entry under its
  configuration's own key (`nossclk:spec:ROW`, `sspd_cp:spec:ROW`), that key: "missed; open list:
  `nossclk:spec:ROW`". The entry's reason is not pasted into the cell, so that the table reads at a
  glance. A row in no run and with no entry says "and not on the open list". The datasheet's
  section "Open list" prints every entry with its reason, under the open list's own
  `# ---- heading ----` lines; the README's results carry the status cells only.
- `--model FILE --model-command TEXT`: the model's output, lines of `name = number`, and the
  command that made it. It is printed as a section whose source is the model.
- `--section 'TITLE=FILE'`: a section included verbatim when FILE exists (the register map, the
  pin list, power by block, each generated from its own source). A FILE that does not exist yet
  is printed as `Not included: FILE does not exist yet.`, so a missing section is said, not
  skipped.
- `--readme README.md`: the README's text between the lines
  `<!-- results: generated by make datasheet -->` and `<!-- end results -->` is replaced by
  the results table. Everything else in the README stays as it is. Each marker must appear once,
  the first before the second.

## What it prints

- The datasheet says that it is generated, by `make datasheet`, with the whole command line. It
  names each run (its command and folder, and with several configurations its configuration),
  the limits and the open list. The README's block names the runs too.
- The main configuration's rows under "Rows of the specification"; each other configuration's
  under "Configuration NAME", which names its limits file, its kind and its runs. With one
  configuration, the runs table has no configuration column and no section names one.
- Each row: its limit, signoff's worst value with where it was taken, the range and the number
  of values, the source, the run, and signoff's status from table.md (met, missed, measured, not
  measured, "on the schematic", "(stretch)"). The generator judges nothing itself.
- The source comes from the netlist column of values.csv: `schematic` is the schematic, and
  `configured` or `layout` is the extraction (printed `extracted`). signoff writes `schematic`
  wherever the bench holds any cell without a layout, also where it simulated a drawn cell's
  extraction, so a schematic figure adds each cell that the cells.spice of its values' run
  folders marks as extracted: `schematic, sampler and pump (sspd_cp) extracted` (with
  `--cell sspd_cp=sampler and pump`; `schematic, sspd_cp extracted` without it), and plain
  `schematic` where those folders hold no extracted cell. Where the folders of one row differ,
  the source says so and names what each held, with who extracted it:
  `schematic; its runs differ: sampler and pump (sspd_cp) extracted by the project at typ;
  nothing extracted at slow`. Each value in "Every value" has its own folder's source. The
  figure's bench adds to that: the model bench's figures are the model's, with blocks measured on
  that netlist (`model (blocks measured on the schematic, sampler and pump extracted)`);
  `loop.step_err_pct` is the model against that netlist (`model against the schematic, sampler
  and pump (sspd_cp) extracted`); the logic and pnr benches are the logic bench and the routed
  logic, whatever their cells.spice holds; an `area_um2` figure is the drawn layout. The README's
  results table prints the same source text.
- A drawn configuration's section, in the datasheet and the README, also holds the figures of its
  lvs and pex checks from each of its runs' report.json, which are no rows: the figure, its value
  (5 significant digits, the unit from the figure's name, `um2` or `fF`), the source (lvs: drawn
  layout; pex: extracted), the check and its status as signoff gave it (an area from a failed lvs
  says `lvs: fail`), and the run.
- Every value of every measured row, with where it was taken, its source and its run; with
  several configurations, under each configuration's name.
- The corners, from the limits: once where every limits file gives the same corners (names and
  conditions, in order), and then it says so; otherwise each configuration's corners under its
  name, with a line saying that they differ.

## Errors

Any missing or garbled input prints `nossclk_datasheet: error: ...` on stderr and exits 2.
Then neither output file is written or changed: both are written to `.tmp` files first and
renamed only when both are complete. Errors are:

- a missing file: any limits file, open list, table.md, values.csv, the cells.spice of a value's
  run folder, a drawn configuration's report.json, model output;
- cells.spice: a first line other than `* The cells of bench BENCH` (of the value's own bench), a
  line `* CELL, extracted by ...` by anyone other than the project or Magic, a cell's extraction
  marked twice, or a cell given by its `netlist` key (an `.include` line after the first), which
  names no cell; and a value whose `where` is a statistic over samples (`..., mean of 10
  samples`), whose several run folders are not read yet;
- a limits file: a line that is not `key = value` or a table header, an unterminated string, a key
  given twice, no `[[spec]]` row, a row without a name of its own or a figure BENCH.NAME, a
  min or max that is no number, or a kind other than block, cells, analog and models;
- values.csv: a header other than `row,where,value,unit,netlist`, a line without 5 fields, a bad
  quote, a value that is not a plain finite number, a row its configuration's limits lack, a unit
  that differs from the limits', or a netlist other than schematic, configured and layout;
- table.md: other header lines, a line without 8 cells, a row its configuration's limits lack, a
  row given twice, a limit that differs from the limits', a status that is not signoff's, or a
  worst that does not fit its status;
- the two disagreeing: a row with values but no worst, or a worst with no value, or a worst taken
  where values.csv has no value of that row;
- report.json: text that is not JSON, a `name` that is not the run's configuration, and for a
  drawn configuration no `lvs` or `pex` check (not run), a check without a status of signoff's
  (pass, fail, error, open, n/a) or without its figures, or a figure without a number;
- the open list: an entry without a reason, or a key given twice;
- the model output: a line that is not `name = number`, or no figure;
- the README: missing markers;
- the command line: an unknown option, a `--cell` without `CELL=TEXT` or given twice, a `--run` without its `--command`, `--model` without
  `--model-command`, no run, a limits file with no configuration name, a configuration given
  twice, a run that names a configuration no `--limits` gives, a plain `--run DIR` with several
  `--limits`, or a configuration with no run.

## Tests (tools/datasheet/tests/run_tests.sh)

The tests run the generator on tests/cases/datasheet/ (see its README.md). They compare both
outputs with the committed expected files, with this machine's paths replaced by ROOT and TMP.
They also check each point on its own: the generated line and command, each run's command and
folder, a measured row, a row not measured with its open-list reason, a row in no run, a row on
no open list, the schematic, extracted and model sources, every value with a quoted `where`,
the open list's groups, the model section, a section included and a missing one, the README
outside its markers unchanged, and a second run giving the same files. Each failure case must
exit 2, say why, write no datasheet (no `.tmp` left either) and leave the README unchanged.
These are a missing values.csv or run folder, a values.csv with a wrong header, a bad number, an
extra field, an unknown row, an unknown netlist or a wrong unit, and a table.md with a worst
that values.csv lacks, a worst taken where values.csv has no value, an unknown row, a wrong
limit or a status that is not signoff's. A row found in two runs is checked to come from the
first one given, in both orders. So are a garbled model output, a model without its
command, a missing open list, a run without its command, a README without its end marker, and
no run.

The drawn cell's extraction in the sources is checked on mixed_run: a figure whose run folders
hold sspd_cp extracted (static_phase_error: `schematic, sampler and pump (sspd_cp) extracted`),
one whose folder holds none (band_low: `schematic`), a model figure (bandwidth: `model (blocks
measured on the schematic, sampler and pump extracted)`), a row whose two folders differ
(lock_corners, said in the row and each value given its own folder's source), the logic bench's
unchanged source, the same text in the README, a cell with no `--cell` name, and (in a copy) two
folders that differ only in who extracted the cell. Its failure cases are a missing cells.spice
(bad_no_cells), one whose first line names another bench (bad_cells_head), an extraction mark by
someone unknown (bad_cells_mark) and a `--cell` without its text.

With two configurations (nossclk's limits and signoff/sspd_cp.limits.toml, with
tests/cases/datasheet/pending_two), the tests compare both outputs with expected/datasheet_two.md
and expected/README_two.md, and check in all four orders of the `--limits` and `--run` arguments
that each section shows its own configuration's row, values, runs and pending entry and none of
the other's: run_sspd's static_phase_error (4.0445 ps) and drawn_run's
static_phase_error_extracted (3.5 ps) share the figure `sspd.phase_err_ps`; that the drawn cell's
area and wiring come from drawn_run's report.json; that a pending key under the wrong
configuration stays in the open list; and that equal corners are printed once and differing ones
for each configuration. A second configuration whose row has the very name, figure and about text
of nossclk's (limits/twin.limits.toml, twin_run) is checked to take its own run's value in both
orders of the runs. The failure cases of two configurations are a missing, a garbled and a
kind-less second limits file, a limits file with no configuration name, a configuration given
twice, a run that names an unknown configuration, a run given to the other configuration, a plain
`--run` with two limits files, a configuration with no run, and a drawn run with no, a garbled, a
wrong-named, a pex-less and a non-numeric report.json; each must exit 2, say why, write no
datasheet and leave the README unchanged.
