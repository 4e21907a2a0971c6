# nossclk loop model: C++17 around the Verilated logic (rtl/nossclk_ctrl.sv).
# Builds out of tree into ../build/model; never -march=native.
#   make -C model          build/model/nossclk_model (Verilates rtl/*.sv first)
#   make -C model test     build and run the model's tests (build/model/test_model); no logic needed
#   make -C model clean
CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror
ROOT     := $(abspath $(CURDIR)/..)
BUILD    := $(ROOT)/build/model
OBJDIR   := $(BUILD)/obj
VLDIR    := $(BUILD)/vl
VERILATOR ?= verilator
RTL      := $(wildcard $(ROOT)/rtl/*.sv)

CORE_SRC := params.cpp filter.cpp loop.cpp linear.cpp noise.cpp analysis.cpp
CORE_OBJ := $(addprefix $(OBJDIR)/,$(CORE_SRC:.cpp=.o))
APP_SRC  := main.cpp bench.cpp vlogic.cpp
APP_OBJ  := $(addprefix $(OBJDIR)/,$(APP_SRC:.cpp=.o))
TEST_OBJ := $(OBJDIR)/tests/test_model.o
HEADERS  := $(wildcard *.h)
BIN      := $(BUILD)/nossclk_model
TESTBIN  := $(BUILD)/test_model
VLIB     := $(VLDIR)/Vnossclk_ctrl__ALL.a
VROOT     = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

.PHONY: all test clean

all: $(BIN)

$(VLIB): $(RTL)
	@test -n "$(RTL)" || { echo "model: no rtl/*.sv to Verilate" >&2; exit 2; }
	@mkdir -p $(VLDIR)
	$(VERILATOR) --cc $(RTL) --top-module nossclk_ctrl --Mdir $(VLDIR) -Wall -Wno-fatal -O2 \
	  -CFLAGS "-O2" --build -j 1 > $(VLDIR)/verilate.log 2>&1 || { cat $(VLDIR)/verilate.log >&2; exit 2; }

$(OBJDIR)/vlogic.o: vlogic.cpp logic.h $(VLIB)
	@mkdir -p $(dir $@)
	$(CXX) -std=c++17 -O2 -Wall -Wextra -I. -I$(VLDIR) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd -c -o $@ $<

$(BIN): $(CORE_OBJ) $(APP_OBJ) $(VLIB)
	$(CXX) $(CXXFLAGS) -o $@ $(CORE_OBJ) $(APP_OBJ) $(VLIB) $(VLDIR)/libverilated.a -pthread -latomic

$(TESTBIN): $(CORE_OBJ) $(TEST_OBJ)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJDIR)/%.o: %.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

test: $(TESTBIN) $(BIN)
	@mkdir -p $(BUILD)/tests
	$(TESTBIN) $(BUILD)/tests $(ROOT)/tests/cases/model $(BIN)

clean:
	rm -rf $(BUILD)
