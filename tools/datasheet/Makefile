# nossclk_datasheet: the datasheet generator (see README.md). Builds out of tree into
# ../../build/datasheet; C++17 standard library only.
#   make -C tools/datasheet         build build/datasheet/nossclk_datasheet
#   make -C tools/datasheet test    build and run the tests; last line "N passed, M failed"

MAKEFLAGS += --no-print-directory

CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror
ROOT     := $(abspath $(CURDIR)/../..)
BUILD    := $(ROOT)/build/datasheet
BIN      := $(BUILD)/nossclk_datasheet

.PHONY: all test clean

all: $(BIN)

$(BIN): datasheet.cpp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: $(BIN)
	bash tests/run_tests.sh $(BIN) $(ROOT) $(BUILD)/tests

clean:
	rm -rf $(BUILD)
