# nossclk: build, tests and benches.
#
#   make                 build everything that is built from source: the C++ measurements, the
#                        C++ loop model (with the Verilated logic), the datasheet generator
#   make test            the project's own tests: measurements, model, datasheet generator, the
#                        logic's lint, synthesis, unit bench and Icarus reset test, and the bench
#                        and datasheet scripts' own tests (tests/*/run_tests.sh)
#   make loop CORNER=typ the whole transistor loop at one corner (through signoff sim)
#   make blocks CORNER=typ  the model's block runs at one corner (benches/blockruns.sh: tuning per
#                        band, detector gain, pump current, pulse width, filter, noise inputs)
#   make model CORNER=typ STEP=phase:5ps  the block runs, then the C++ model around the logic
#   make logic           the logic's self-checking bench around the model, and its reset test
#   make block-benches CORNER=typ  every block's own bench at one corner
#   make bench BENCH=vco CORNER=typ  one bench
#   make loop-behavioural   the behavioural loop (a design aid for the loop parameters)
#   make signoff         signoff run, whole, on every configuration in signoff/
#   make datasheet       docs/datasheet.md and the README's results from the last signoff run of
#                        each configuration (build/signoff/nossclk and build/signoff/sspd_cp), with
#                        the power by block in lock from that run's loop bench at typ
#                        (tools/power_blocks.sh)
#   make plots           the committed PNG plots (docs/plots/make_plots.sh): lock from the last
#                        whole signoff run (RUN=folder), tuning from runs of the vco bench with every
#                        band, `signoff sim signoff/nossclk.toml vco --corner C --at all=1 --out DIR`
#                        at typ, slow and fast (VCO_RUN='DIR DIR DIR'; default build/vco_all_C);
#                        PLOTS='lock tuning noise' picks some
#   make layout          the drawn sampler and pump cell: build/layout/sspd_cp.gds from
#                        layout/sspd_cp.py (KLayout with the kit's PCells); signoff/sspd_cp.toml reads it
#   make extract         the cell's extraction that the benches simulate:
#                        build/extracted/sspd_cp.merged.spice (signoff extract, then its parallel
#                        fingers merged by layout/merge_fingers.awk)
#   make layout-plot     docs/plots/sspd_cp_layout.png from that GDS
#   make pnr            the logic (rtl/*.sv) through the kit's stock OpenROAD flow on ihp-sg13g2
#                        (flow/run.sh with flow/config.mk and flow/nossclk_ctrl.sdc): build/pnr/,
#                        ending in 6_final.odb and 6_final.gds, and build/pnr/summary.txt (cells and
#                        area by block, the reset tree); NUM_CORES=N threads (default 1). The bench
#                        pnr runs the same flow in its own run folder and times it at slow and fast
#   make pnr-plot        docs/plots/nossclk_ctrl_layout.png from build/pnr's 6_final.gds
#   make compare-extracted LOOP_SCH='LABEL=DIR' LOOP_EXT='LABEL=DIR'  the drawn cell against its
#                        schematic at the three corners: docs/extracted-vs-schematic.md
#                        (benches/compare_extracted.sh; its runs go to build/compare/)
#   make sweeps          the long runs (benches/sweeps.sh), never run by CI: mismatch (sspd and outbuf,
#                        100 samples a corner), temperature (the model bench at -40 to 125 C at each
#                        process corner) and draws (the model over the sampler and pump's mismatch
#                        samples); their records are docs/sweeps/*.md (generated)

CORNER ?= typ
BENCH ?= vco
STEP ?= phase:5ps
CONFIG := signoff/nossclk.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BLOCK_BENCHES := refbuf sspd pulser lpf vco div2_cml div4_tspc pfd_dz fll_cp lockcmp outbuf bias
DS := build/datasheet/nossclk_datasheet
MODEL := build/model/nossclk_model
EXTRACTED := build/extracted/sspd_cp.merged.spice   # the drawn cell's extraction (make extract)

.PHONY: all meas model-build datasheet-build test loop blocks model logic block-benches bench \
	loop-behavioural signoff datasheet plots pnr pnr-plot layout layout-plot compare-extracted sweeps clean

all: meas model-build datasheet-build

meas:
	$(MAKE) -s -C meas

model-build:
	$(MAKE) -s -C model

datasheet-build:
	$(MAKE) -s -C tools/datasheet

test: all
	$(MAKE) -s -C meas test
	$(MAKE) -s -C model test
	$(MAKE) -s -C tools/datasheet test
	$(MAKE) -s -C rtl lint synth reset units
	bash tests/merge_fingers/run_tests.sh
	bash tests/gate/run_tests.sh
	bash tests/sspd_post/run_tests.sh
	bash tests/trim_code/run_tests.sh
	bash tests/loop_power/run_tests.sh
	bash tests/power_blocks/run_tests.sh
	bash tests/plots/run_tests.sh

loop: all $(EXTRACTED)
	signoff sim $(CONFIG) loop --corner $(CORNER)

blocks: all $(EXTRACTED)
	signoff sim $(CONFIG) blocks --corner $(CORNER)

model: all $(EXTRACTED)
	MODEL_STEP=$(STEP) signoff sim $(CONFIG) model --corner $(CORNER)

logic: all
	signoff sim $(CONFIG) logic

block-benches: all $(EXTRACTED)
	@set -e; for b in $(BLOCK_BENCHES); do echo "== $$b ($(CORNER))"; signoff sim $(CONFIG) $$b --corner $(CORNER); done

bench: all $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop-behavioural:
	mkdir -p build/loop_behavioural
	cd build/loop_behavioural && ngspice -b ../../benches/loop_behavioural.sp

signoff: all layout $(EXTRACTED)
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

# The datasheet and the README's results table, from the last whole `signoff run` of each
# configuration (make signoff or CI): nossclk's rows from build/signoff/nossclk, the drawn cell's row,
# area and wiring from build/signoff/sspd_cp (its report.json), with the register map, the pin list and
# the comparison of schematic and extraction included verbatim from their own sources. Each figure's
# source names the cells that its run folders' cells.spice simulated extracted (sspd_cp, by --cell
# under its plain name).
DS_RUNS := build/signoff/nossclk build/signoff/sspd_cp
# the model at typ on that run's own block runs (its model bench's params.txt), with the power in
# lock of that run's loop bench at typ (the row power of its values.csv): every model figure, the
# figure of merit fom_db among them, for the datasheet's section "Model output"
DS_MODEL_PARAMS := build/signoff/nossclk/spec/model/typ/params.txt
DS_MODEL := build/datasheet/model_typ.txt
# the section "Power by block in lock": the table that tools/power_blocks.sh writes from the same
# run's loop bench at typ (build/signoff/nossclk/spec/loop/typ/lock_power.txt, each block group's
# power over the lock pass's tail, from the top's supply feeds); a missing run folder, file or
# figure fails make datasheet
DS_POWER := build/datasheet/power_blocks.md
datasheet: datasheet-build model-build
	@for d in $(DS_RUNS); do [ -f $$d/spec/values.csv ] || { echo "make datasheet: no $$d/spec/values.csv: run make signoff first"; exit 1; }; done
	@[ -f build/signoff/sspd_cp/report.json ] || { echo "make datasheet: no build/signoff/sspd_cp/report.json: run make signoff first"; exit 1; }
	@[ -f $(DS_MODEL_PARAMS) ] || { echo "make datasheet: no $(DS_MODEL_PARAMS): run make signoff first"; exit 1; }
	@p=$$(awk -F, '$$1 == "power" && $$2 == "typ" { print $$3; n++ } END { exit n != 1 }' build/signoff/nossclk/spec/values.csv) \
	  || { echo "make datasheet: not one row power at typ in build/signoff/nossclk/spec/values.csv"; exit 1; }; \
	  $(MODEL) run --params $(DS_MODEL_PARAMS) --power-mw "$$p" > $(DS_MODEL)
	bash tools/power_blocks.sh --run build/signoff/nossclk --command 'signoff run signoff/nossclk.toml' --out $(DS_POWER)
	$(DS) --limits signoff/nossclk.limits.toml --limits signoff/sspd_cp.limits.toml --pending signoff/pending \
	  --run nossclk=build/signoff/nossclk --command 'signoff run signoff/nossclk.toml' \
	  --run sspd_cp=build/signoff/sspd_cp --command 'signoff run signoff/sspd_cp.toml' \
	  --section 'Power by block in lock=$(DS_POWER)' --section 'Register map=rtl/README.md' --section 'Pins and levels=docs/interfaces.md' \
	  --section 'Schematic against extraction=docs/extracted-vs-schematic.md' --section 'Plots=docs/plots/datasheet_plots.md' \
	  --cell 'sspd_cp=sampler and pump' \
	  --model $(DS_MODEL) --model-command 'nossclk_model run --params $(DS_MODEL_PARAMS) --power-mw P, P the row power at typ of the same run (the loop bench, extracted)' \
	  --title nossclk --datasheet docs/datasheet.md --readme README.md

plots:
	bash docs/plots/make_plots.sh

# the drawn cell's GDS (never committed): its sign-off reads it, so this runs before signoff/sspd_cp.toml
layout:
	$(KLAYOUT) -r layout/sspd_cp.py

# the drawn cell's extraction as the benches simulate it: Magic's (signoff extract, with the
# cell's own extracted key taken away so that it extracts from the GDS), then its parallel fingers
# as one instance each (layout/merge_fingers.awk); both configurations' `extracted` key reads it
# (every bench that holds sspd_cp simulates $(EXTRACTED): a fresh clone makes it before its first
# signoff sim; `make extract` makes it again)
$(EXTRACTED): layout/sspd_cp.py layout/merge_fingers.awk
	$(MAKE) extract

extract: layout
	signoff extract -D extracted= signoff/sspd_cp.toml sspd_cp --out build/signoff/extract
	awk -f layout/merge_fingers.awk build/extracted/sspd_cp.spice > build/extracted/sspd_cp.merged.spice.tmp
	mv build/extracted/sspd_cp.merged.spice.tmp build/extracted/sspd_cp.merged.spice

layout-plot: layout
	$(KLAYOUT) -r docs/plots/sspd_cp_layout.py

compare-extracted: all layout
	@[ -n "$(LOOP_SCH)" ] && [ -n "$(LOOP_EXT)" ] || { echo "make compare-extracted: give LOOP_SCH='LABEL=DIR' and LOOP_EXT='LABEL=DIR' (loop bench runs on the schematic and on the extraction)"; exit 1; }
	bash benches/compare_extracted.sh runs
	bash benches/compare_extracted.sh table --loop-sch '$(LOOP_SCH)' --loop-ext '$(LOOP_EXT)' > docs/extracted-vs-schematic.md.tmp
	mv docs/extracted-vs-schematic.md.tmp docs/extracted-vs-schematic.md

pnr:
	bash flow/run.sh

pnr-plot:
	$(KLAYOUT) -r docs/plots/nossclk_ctrl_layout.py

# the long runs whose records are committed in docs/sweeps/ (benches/sweeps.sh; never run by CI):
# `make sweeps` runs the parts mismatch, temperature and draws in turn at every corner;
# PART=mismatch|temperature|draws|crossings with AT='typ slow' runs one part at some corners (the
# crossings run only so: PART=crossings, with AT='tt_lv_cold ...' or without AT for all twelve sets);
# SWEEP_JOBS=N runs (default: every core) at once
PART ?=
AT ?=
sweeps: all layout $(EXTRACTED)
	@if [ -n "$(PART)" ]; then bash benches/sweeps.sh $(PART) $(AT); \
	else set -e; for p in mismatch temperature draws; do bash benches/sweeps.sh $$p; done; fi

clean:
	rm -rf build
