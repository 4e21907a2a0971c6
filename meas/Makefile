# nossclk_meas: waveform measurements on ngspice wrdata files, and the routed logic's reports (see README.md).
# Builds out of tree into ../build/meas; standard library only.
#   make -C meas         build build/meas/nossclk_meas
#   make -C meas test    build and run the tests (build/meas/test_meas)

MAKEFLAGS += --no-print-directory

CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror
ROOT     := $(abspath $(CURDIR)/..)
BUILD    := $(ROOT)/build/meas
OBJDIR   := $(BUILD)/obj

LIB_SRC  := wave.cpp edges.cpp figures.cpp spectrum.cpp pnr.cpp psd.cpp cli.cpp
LIB_OBJ  := $(addprefix $(OBJDIR)/,$(LIB_SRC:.cpp=.o))
MAIN_OBJ := $(OBJDIR)/main.o
TEST_OBJ := $(OBJDIR)/tests/test_meas.o
HEADERS  := $(wildcard *.h)

BIN      := $(BUILD)/nossclk_meas
TESTBIN  := $(BUILD)/test_meas

.PHONY: all test clean

all: $(BIN)

$(BIN): $(LIB_OBJ) $(MAIN_OBJ)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TESTBIN): $(LIB_OBJ) $(TEST_OBJ)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJDIR)/%.o: %.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

test: $(BIN) $(TESTBIN)
	@mkdir -p $(BUILD)/tests
	$(TESTBIN) $(BIN) $(BUILD)/tests $(ROOT)/tests/cases/meas

clean:
	rm -rf $(BUILD)
