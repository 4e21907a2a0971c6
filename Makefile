# nossclk: build, tests and benches.
#
#   make                 build everything that is built from source (the C++ measurements)
#   make test            the project's own tests (C++ measurements)
#   make loop CORNER=typ the whole transistor loop at one corner (through signoff sim)
#   make blocks CORNER=typ  every block bench at one corner (through signoff sim)
#   make bench BENCH=vco CORNER=typ  one bench
#   make loop-behavioural   the behavioural loop (a design aid for the loop parameters)
#   make signoff         signoff run, whole, on every configuration in signoff/
#   make plots           the committed PNG plots, from the runs named in docs/plots.md
#
# The parts not built yet (model, logic, pnr, layout, datasheet, sweeps) have targets that say so
# and fail: see signoff/pending.

CORNER ?= typ
BENCH ?= vco
CONFIG := signoff/nossclk.toml
BLOCK_BENCHES := refbuf sspd pulser lpf vco div2_cml div4_tspc pfd_dz fll_cp lockcmp outbuf bias

.PHONY: all meas test loop blocks bench loop-behavioural signoff plots model logic pnr layout datasheet sweeps clean

all: meas

meas:
	$(MAKE) -C meas

test: meas
	$(MAKE) -C meas test

loop: meas
	signoff sim $(CONFIG) loop --corner $(CORNER)

blocks: meas
	@set -e; for b in $(BLOCK_BENCHES); do echo "== $$b ($(CORNER))"; signoff sim $(CONFIG) $$b --corner $(CORNER); done

bench: meas
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop-behavioural:
	mkdir -p build/loop_behavioural
	cd build/loop_behavioural && ngspice -b ../../benches/loop_behavioural.sp

signoff: meas
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

plots:
	bash docs/plots/make_plots.sh

model logic pnr layout datasheet sweeps:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
