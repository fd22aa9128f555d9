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

.PHONY: all measure test clean loop loop-whole signoff plots

all: measure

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

test: $(MEASURE_BIN) $(TEST_BIN)
	@rm -rf $(TEST_DIR) && mkdir -p $(TEST_DIR)
	@$(TEST_BIN) $(MEASURE_BIN) $(TEST_DIR)

clean:
	rm -rf $(BIN) $(OBJ) $(BUILD)/tests

# SIGN-OFF RUNS
CONFIG := signoff/rambist.toml
CORNER ?= tt

loop: $(MEASURE_BIN)
	signoff sim $(CONFIG) loop --corner $(CORNER)

signoff: $(MEASURE_BIN)
	signoff run $(CONFIG)

# The whole transistor loop until it settles takes about an hour at tt, over the bench's
# 30 minutes, so it runs outside signoff on the header and netlist of the last make loop.
WHOLE_CYCLES ?= 80
LOOP_RUN := $(BUILD)/signoff/rambist.sim.loop/spec/loop/$(CORNER)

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
