CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror
DEPFLAGS := -MMD -MP
LDFLAGS  :=

BUILD := build
BIN   := $(BUILD)/bin
OBJ   := $(BUILD)/obj

MEASURE_SOURCES := $(filter-out src/measure/main.cpp,$(wildcard src/measure/*.cpp))
MEASURE_OBJECTS := $(MEASURE_SOURCES:%.cpp=$(OBJ)/%.o)
MEASURE_MAIN    := $(OBJ)/src/measure/main.o
MEASURE_BIN     := $(BIN)/measure

TEST_SOURCES := $(wildcard tests/measure/*.cpp)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_BIN     := $(BUILD)/tests/measure/run_tests
TEST_DIR     := $(BUILD)/tests/measure/work

MAKEFLAGS += --no-print-directory

.PHONY: all measure cosim test clean loop loop-whole signoff plots

all: measure cosim

measure: $(MEASURE_BIN)

$(MEASURE_BIN): $(MEASURE_MAIN) $(MEASURE_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDFLAGS)

$(TEST_BIN): $(TEST_OBJECTS) $(MEASURE_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDFLAGS)

$(OBJ)/tests/measure/%.o: CXXFLAGS += -Isrc/measure

$(OBJ)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -c -o $@ $<

# CONTROLLER FOR D_COSIM
# vlnggen writes its inputs.h and objects into the working folder, so it runs in a
# fresh folder of its own. It exits 0 even when Verilator fails, hence the test.
COSIM_DIR     := $(BUILD)/cosim
COSIM_LIB     := $(COSIM_DIR)/pll_ctl_cosim.so
COSIM_SOURCES := behavioural/pll_ctl_cosim.v rtl/pll_ctl.sv rtl/sync_2ff.sv rtl/reset_sync.sv

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES)
	@rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b vlnggen -- --top-module pll_ctl_cosim $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) \
	  > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

test: $(MEASURE_BIN) $(TEST_BIN)
	@rm -rf $(TEST_DIR) && mkdir -p $(TEST_DIR)
	@$(TEST_BIN) $(MEASURE_BIN) $(TEST_DIR)
	@python3 tests/loop/test_loop_bench.py

clean:
	rm -rf $(BIN) $(OBJ) $(BUILD)/tests $(COSIM_DIR)

# SIGN-OFF RUNS
CONFIG := signoff/rambist.toml
CORNER ?= tt

# The loop bench prints each run and its progress on stderr, which signoff keeps in
# the run's command.log, so that log is followed here while signoff runs.
LOOP_RUN := $(BUILD)/signoff/rambist.sim.loop/spec/loop/$(CORNER)

loop: $(MEASURE_BIN) $(COSIM_LIB)
	@rm -f $(LOOP_RUN)/command.log; signoff sim $(CONFIG) loop --corner $(CORNER) & sim=$$!; \
	  tail -F -n +1 --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered '^loop ' >&2; \
	  wait $$sim

signoff: $(MEASURE_BIN)
	signoff run $(CONFIG)

# The whole transistor loop through 140 reference cycles, as long as the settling run
# takes at tt to lock and a wander window, is about 1.5 CPU-hours, over the bench's 30
# minutes, so it runs outside signoff on the header and netlist of the last make loop.
WHOLE_CYCLES ?= 140

loop-whole: $(MEASURE_BIN)
	@test -f $(LOOP_RUN)/header.spice || { echo "run make loop CORNER=$(CORNER) first"; exit 1; }
	@mkdir -p $(BUILD)/loop-whole/$(CORNER) doc/runs
	SIGNOFF_HEADER=$(abspath $(LOOP_RUN)/header.spice) SIGNOFF_NETLIST=$(abspath $(LOOP_RUN)/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(BUILD)/loop-whole/$(CORNER)) SIGNOFF_CORNER=$(CORNER) \
	  SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $(LOOP_RUN)/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $(LOOP_RUN)/header.spice) \
	  LOOP_WHOLE_CYCLES=$(WHOLE_CYCLES) python3 benches/loop.py > doc/runs/loop-whole-$(CORNER).txt 2>&1; \
	  status=$$?; cat doc/runs/loop-whole-$(CORNER).txt; exit $$status

plots: $(MEASURE_BIN)
	SIGNOFF_VDD=1.8 python3 doc/plots/make_plots.py $(BUILD)/signoff/rambist/spec/vco/tt $(BUILD)/signoff/rambist/spec/loop/tt \
	  "tt, schematic, signoff run"

-include $(MEASURE_OBJECTS:.o=.d) $(MEASURE_MAIN:.o=.d) $(TEST_OBJECTS:.o=.d)
