# nossclk logic: checks of rtl/*.sv (run from the project's root as make -C rtl TARGET)
#
#   make -C rtl lint    Verilator --lint-only -Wall on the top (fails on any warning)
#   make -C rtl synth   Yosys (read_slang, synth): fails on a latch, a warning that names the
#                       design, or a failed check; prints the cell count (build/rtl/synth.log)
#   make -C rtl cc      verilator --cc of the top, as the loop model builds it (build/rtl/vl)
#   make -C rtl reset   the Icarus reset test (tests/reset/run.sh)
#   make -C rtl units   the unit bench (tests/rtl/run.sh)
#   make -C rtl gl      the reset test and the unit bench again, with nossclk_ctrl replaced by
#                       Yosys's synthesised netlist (generic cells, build/gl): checks that
#                       synthesis reads the RTL as the simulator does
#   make -C rtl all     all of them

ROOT  := $(abspath ..)
BUILD := $(ROOT)/build/rtl
SRC   := $(sort $(wildcard $(ROOT)/rtl/*.sv))
TOP   := nossclk_ctrl

.PHONY: all lint synth cc reset units gl clean

all: lint synth cc reset units gl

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

GL     := $(ROOT)/build/gl
GL_SRC := $(filter-out %/nossclk_ctrl.sv,$(SRC))

gl:
	mkdir -p $(GL)
	yosys -q -p "read_slang $(SRC) --top $(TOP); synth -top $(TOP); write_verilog -noattr $(GL)/$(TOP)_gl.v" \
	  > $(GL)/synth.log 2>&1 || { cat $(GL)/synth.log; exit 1; }
	iverilog -g2012 -o $(GL)/tb_reset.vvp -s tb_reset $(GL)/$(TOP)_gl.v $(ROOT)/tests/reset/tb_reset.sv
	vvp -n $(GL)/tb_reset.vvp > $(GL)/reset.log 2>&1 || { cat $(GL)/reset.log; exit 1; }
	@grep -q '^reset_unknown_bits = 0$$' $(GL)/reset.log && grep -q '^reset_value_errors = 0$$' $(GL)/reset.log \
	  || { cat $(GL)/reset.log; echo "gl: the reset test fails on the netlist"; exit 1; }
	iverilog -g2012 -DGATE -o $(GL)/tb_units.vvp -s tb_units $(GL)/$(TOP)_gl.v $(GL_SRC) $(ROOT)/tests/rtl/tb_units.sv
	vvp -n $(GL)/tb_units.vvp > $(GL)/units.log 2>&1 || { cat $(GL)/units.log; exit 1; }
	@grep -E 'FAIL|^[0-9]+ passed' $(GL)/units.log
	@grep -qE '^[0-9]+ passed, 0 failed$$' $(GL)/units.log || { echo "gl: the unit bench fails on the netlist"; exit 1; }
	@echo "gl: the reset test and the unit bench pass on the synthesised netlist"

clean:
	rm -rf $(BUILD) $(GL) $(ROOT)/build/reset $(ROOT)/build/rtl_units
