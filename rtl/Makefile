# nossclk logic: checks of rtl/*.sv (run from the project's root as make -C rtl TARGET)
#
#   make -C rtl lint    Verilator --lint-only -Wall on the top (fails on any warning)
#   make -C rtl synth   Yosys (read_slang, synth): fails on a latch, a warning that names the
#                       design, or a failed check; prints the cell count (build/rtl/synth.log)
#   make -C rtl cc      verilator --cc of the top, as the loop model builds it (build/rtl/vl)
#   make -C rtl reset   the Icarus reset test (tests/reset/run.sh)
#   make -C rtl units   the unit bench (tests/rtl/run.sh)
#   make -C rtl all     all of them

ROOT  := $(abspath ..)
BUILD := $(ROOT)/build/rtl
SRC   := $(sort $(wildcard $(ROOT)/rtl/*.sv))
TOP   := nossclk_ctrl

.PHONY: all lint synth cc reset units clean

all: lint synth cc reset units

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SRC)
	@echo "lint: no warnings"

$(BUILD):
	mkdir -p $@

# Yosys prints its own summary line "Build succeeded: 0 errors, 0 warnings" for the reader; any
# other line with "warning" fails the target (ABC's note that a network is combinational is about
# an internal step and is left out). "check -assert" fails on undriven or multiply-driven nets.
synth: | $(BUILD)
	yosys -p "read_slang $(SRC) --top $(TOP); synth -top $(TOP); check -assert; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$_SR_*; tee -o $(BUILD)/stat.txt stat" \
	  > $(BUILD)/synth.log 2>&1 || { tail -30 $(BUILD)/synth.log; exit 1; }
	@if grep -i 'warning' $(BUILD)/synth.log | grep -v 'Build succeeded: 0 errors, 0 warnings' \
	    | grep -v 'ABC: Warning: The network is combinational'; then \
	  echo "synth: warnings above (build/rtl/synth.log)"; exit 1; fi
	@if grep -qi 'latch' $(BUILD)/stat.txt; then echo "synth: latches"; exit 1; fi
	@cells=$$(awk '$$2 == "cells" {print $$1; exit}' $(BUILD)/stat.txt); \
	  flops=$$(awk '$$2 ~ /^\$$_(S)?DFF/ {n += $$1} END {print n + 0}' $(BUILD)/stat.txt); \
	  [ -n "$$cells" ] || { echo "synth: no cell count in build/rtl/stat.txt"; exit 1; }; \
	  echo "synth: no latches, no warnings; cells = $$cells, flip_flops = $$flops"

cc: | $(BUILD)
	verilator --cc --top-module $(TOP) --Mdir $(BUILD)/vl $(SRC)

reset:
	bash $(ROOT)/tests/reset/run.sh

units:
	bash $(ROOT)/tests/rtl/run.sh

clean:
	rm -rf $(BUILD) $(ROOT)/build/reset $(ROOT)/build/rtl_units
