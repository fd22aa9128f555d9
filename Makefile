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

MODEL_SOURCES := $(filter-out src/model/main.cpp src/model/logic_bench.cpp,$(wildcard src/model/*.cpp))
MODEL_OBJECTS := $(MODEL_SOURCES:%.cpp=$(OBJ)/%.o)
MODEL_MAIN    := $(OBJ)/src/model/main.o
MODEL_BIN     := $(BIN)/loop_model
LOGIC_MAIN    := $(OBJ)/src/model/logic_bench.o
LOGIC_BIN     := $(BIN)/logic_bench

MODEL_TEST_SOURCES := $(wildcard tests/model/*.cpp)
MODEL_TEST_OBJECTS := $(MODEL_TEST_SOURCES:%.cpp=$(OBJ)/%.o)
MODEL_TEST_BIN     := $(BUILD)/tests/model/run_tests
MODEL_TEST_DIR     := $(BUILD)/tests/model/work

# Verilated pll_ctl
VERILATOR      ?= verilator
RTL_DIR        ?= rtl
RTL_SOURCES     = $(sort $(wildcard $(RTL_DIR)/*.sv))
VERILATED_DIR  := $(BUILD)/verilated
VERILATED_LIBS := $(VERILATED_DIR)/Vpll_ctl__ALL.a $(VERILATED_DIR)/libverilated.a
VERILATOR_ROOT  = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED_FLAGS = -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd -isystem $(VERILATED_DIR)

.PHONY: all measure model cosim layout kit-cells divider-sweep layout-plot test clean loop loop-whole signoff plots logic

all: measure model cosim layout kit-cells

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

# DRAWN OSCILLATOR CORE
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := $(BUILD)/layout/vco_core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/vco_core.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco_core.tcl > $(BUILD)/layout/magic.log 2>&1
	@test -f $@ || { cat $(BUILD)/layout/magic.log; echo "magic did not write $@"; exit 1; }

# KIT CELLS AS DRAWN
KIT_CELLS := $(BUILD)/kitcells/sky130_fd_sc_hd_drawn.spice

kit-cells: $(KIT_CELLS)

$(KIT_CELLS): layout/kit_cells.tcl
	@mkdir -p $(dir $@)
	KIT_CELLS_DIR=$(abspath $(dir $@)) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/kit_cells.tcl \
	  > $(BUILD)/kitcells/magic.log 2>&1
	@test -f $@ || { cat $(BUILD)/kitcells/magic.log; echo "magic did not write $@"; exit 1; }

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/plots/vco_core_layout.py $(LAYOUT_GDS) doc/plots/vco_core_layout.png

# LOOP MODEL AND LOGIC BENCH
model: $(MODEL_BIN) $(LOGIC_BIN)

# Verilator's own makefile compiles the model with its default flags, two jobs, no threads
$(VERILATED_LIBS) &: $(RTL_SOURCES)
	@test -n "$(RTL_SOURCES)" || { echo "no SystemVerilog sources in $(RTL_DIR)"; exit 1; }
	@rm -rf $(VERILATED_DIR)
	$(VERILATOR) --cc --build -j 2 --Mdir $(VERILATED_DIR) --top-module pll_ctl -Wno-fatal \
	  -CFLAGS "-std=c++17 -O2" $(RTL_SOURCES)

$(OBJ)/src/model/controller.o: CXXFLAGS += $(VERILATED_FLAGS)
$(OBJ)/src/model/controller.o: $(VERILATED_LIBS)

$(MODEL_BIN): $(MODEL_MAIN) $(MODEL_OBJECTS) $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDFLAGS) -pthread

$(LOGIC_BIN): $(LOGIC_MAIN) $(MODEL_OBJECTS) $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDFLAGS) -pthread

$(MODEL_TEST_BIN): $(MODEL_TEST_OBJECTS) $(MODEL_OBJECTS) $(VERILATED_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDFLAGS) -pthread

$(OBJ)/tests/model/%.o: CXXFLAGS += -Isrc/model

logic: $(LOGIC_BIN)
	$(LOGIC_BIN) tests/cases/*.case

test: $(MEASURE_BIN) $(TEST_BIN) $(MODEL_BIN) $(MODEL_TEST_BIN)
	@rm -rf $(TEST_DIR) $(MODEL_TEST_DIR) && mkdir -p $(TEST_DIR) $(MODEL_TEST_DIR)
	@$(TEST_BIN) $(MEASURE_BIN) $(TEST_DIR); measure=$$?; \
	  $(MODEL_TEST_BIN) $(MODEL_BIN) $(MODEL_TEST_DIR) tests/cases; model=$$?; \
	  python3 tests/loop/test_loop_bench.py; loop=$$?; \
	  test $$measure -eq 0 -a $$model -eq 0 -a $$loop -eq 0

clean:
	rm -rf $(BIN) $(OBJ) $(BUILD)/tests $(VERILATED_DIR) $(COSIM_DIR)

# SIGN-OFF RUNS
CONFIG := signoff/rambist.toml
CORNER ?= tt

# The loop bench prints each run and its progress on stderr, which signoff keeps in
# the run's command.log, so that log is followed here while signoff runs. The model
# fit's block runs print one line each as they end.
LOOP_RUN := $(BUILD)/signoff/rambist.sim.loop/spec/loop/$(CORNER)

loop: $(MEASURE_BIN) $(MODEL_BIN) $(COSIM_LIB) $(LAYOUT_GDS) $(KIT_CELLS)
	@rm -f $(LOOP_RUN)/command.log; signoff sim $(CONFIG) loop --corner $(CORNER) & sim=$$!; \
	  tail -F -n +1 --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null \
	  | grep --line-buffered -E '^loop |^[a-z_0-9]+: [0-9.]+ s CPU$$' >&2; \
	  wait $$sim

signoff: all
	signoff run $(CONFIG)

# The whole transistor loop through 140 reference cycles is about 50 CPU-minutes, over
# the bench's 30 minutes, so it runs outside signoff on the header and netlist of the
# last make loop.
# At tt the whole loop's tail outlasts 140 cycles (13.3 ps of wander over the last 32
# on 78604a9), so tt runs 200.
WHOLE_CYCLES ?= $(if $(filter tt,$(CORNER)),200,140)

# ngspice reads the start-up file that signoff wrote for that run, because without
# ngbehavior=hsa the oscillator decks start from another operating point.
LOOP_SPICEINIT := $(BUILD)/signoff/rambist.sim.loop/spice/.spiceinit
WHOLE_DIR      := $(BUILD)/loop-whole/$(CORNER)

loop-whole: $(MEASURE_BIN) $(LAYOUT_GDS) $(KIT_CELLS)
	@test -f $(LOOP_RUN)/header.spice -a -f $(LOOP_SPICEINIT) || { echo "run make loop CORNER=$(CORNER) first"; exit 1; }
	@mkdir -p $(WHOLE_DIR)/spice doc/runs
	cp $(LOOP_SPICEINIT) $(WHOLE_DIR)/spice/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(WHOLE_DIR)/spice) \
	  SIGNOFF_HEADER=$(abspath $(LOOP_RUN)/header.spice) SIGNOFF_NETLIST=$(abspath $(LOOP_RUN)/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(WHOLE_DIR)) SIGNOFF_CORNER=$(CORNER) \
	  SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $(LOOP_RUN)/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $(LOOP_RUN)/header.spice) \
	  LOOP_WHOLE_CYCLES=$(WHOLE_CYCLES) python3 benches/loop.py > $(WHOLE_DIR)/record.txt 2>&1; \
	  status=$$?; \
	  { echo "# Generated by make loop-whole CORNER=$(CORNER) WHOLE_CYCLES=$(WHOLE_CYCLES) on the netlists of commit $$(git rev-parse --short HEAD), exit status $$status."; \
	    cat $(WHOLE_DIR)/record.txt; } > doc/runs/loop-whole-$(CORNER).txt; \
	  cat doc/runs/loop-whole-$(CORNER).txt; exit $$status

# PUSHING BY PATH
# Three runs of the oscillator on the header and netlist of the last signoff sim of the vco bench
# at CORNER (signoff sim signoff/rambist.toml vco --corner CORNER): the tail step with the tank
# floating and with its common mode held, and the pull of the common mode alone.
VCO_RUN       := $(BUILD)/signoff/rambist.sim.vco/spec/vco/$(CORNER)
VCO_SPICEINIT := $(BUILD)/signoff/rambist.sim.vco/spice/.spiceinit
SPLIT_DIR     := $(BUILD)/pushing-split/$(CORNER)

.PHONY: pushing-split
pushing-split: $(MEASURE_BIN)
	@test -f $(VCO_RUN)/header.spice -a -f $(VCO_SPICEINIT) || { echo "run signoff sim $(CONFIG) vco --corner $(CORNER) first"; exit 1; }
	@rm -rf $(SPLIT_DIR) && mkdir -p $(SPLIT_DIR)/spice doc/runs
	cp $(VCO_SPICEINIT) $(SPLIT_DIR)/spice/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(SPLIT_DIR)/spice) \
	  SIGNOFF_HEADER=$(abspath $(VCO_RUN)/header.spice) SIGNOFF_NETLIST=$(abspath $(VCO_RUN)/cells.spice) \
	  SIGNOFF_DIR=$(abspath $(SPLIT_DIR)) SIGNOFF_CORNER=$(CORNER) \
	  SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $(VCO_RUN)/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $(VCO_RUN)/header.spice) \
	  python3 benches/pushing_split.py > $(SPLIT_DIR)/record.txt 2>&1; \
	  status=$$?; \
	  { echo "# Generated by make pushing-split CORNER=$(CORNER) on the netlists of commit $$(git rev-parse --short HEAD), exit status $$status."; \
	    cat $(SPLIT_DIR)/record.txt; } > doc/runs/pushing-split-$(CORNER).txt; \
	  cat doc/runs/pushing-split-$(CORNER).txt; exit $$status

PLOTS_LABEL ?= tt, extracted oscillator core, signoff run

plots: $(MEASURE_BIN)
	SIGNOFF_VDD=1.8 python3 doc/plots/make_plots.py $(BUILD)/signoff/rambist/spec/vco/tt $(BUILD)/signoff/rambist/spec/loop/tt \
	  "$(PLOTS_LABEL)"

# Phase noise by source at one corner (ss unless PHASE_NOISE_CORNER says otherwise), from the table
# that the model bench writes in its run folder, into doc/plots/phase_noise_CORNER.png.
# It needs matplotlib, which CI does not install. PHASE_NOISE_RUN can name a signoff sim folder.
PHASE_NOISE_CORNER ?= ss
PHASE_NOISE_RUN    ?= $(BUILD)/signoff/rambist/spec/model/$(PHASE_NOISE_CORNER)
PHASE_NOISE_LABEL  ?= $(PHASE_NOISE_CORNER), extracted oscillator core, signoff run

.PHONY: phase-noise-plot
phase-noise-plot:
	python3 doc/plots/make_phase_noise.py $(PHASE_NOISE_RUN)/phase_noise.txt doc/plots/phase_noise_$(PHASE_NOISE_CORNER).png \
	  "$(PHASE_NOISE_LABEL)"

# MODEL BENCH PARAMETERS
# Each process is measured at its own corner temperature and at the other end of -40 to 105 C,
# and tt at both ends too. MODEL_PARAMS_ONLY=1 stops the bench once its parameter file is written,
# because no band may reach the target far from a corner's own temperature and the loop figures
# belong to the signoff run. signoff sim then exits non-zero for the rows left without a value,
# so a run counts as failed only when the bench itself failed. Every signoff sim empties its run
# folder, so each one's files are taken before the next, and a failed run leaves the file it
# would have written as it was and fails the target at the end.
MODEL_RUN := $(BUILD)/signoff/rambist.sim.model/spec/model
MODEL_PARAMS_JOBS ?= 3
MODEL_PARAMS_RUNS ?= tt,ss,ff: tt,ss:-40 tt,ff:105

.PHONY: model-params test-fit

model-params: $(MEASURE_BIN) $(MODEL_BIN) $(LAYOUT_GDS) $(KIT_CELLS)
	@missing=""; \
	for run in $(MODEL_PARAMS_RUNS); do \
	  corners=$${run%%:*}; temp=$${run#*:}; \
	  command="MODEL_PARAMS_ONLY=1 signoff sim $(CONFIG) model --corner $$corners$${temp:+ --at temp=$$temp}"; \
	  env $$command -j $(MODEL_PARAMS_JOBS) > $(BUILD)/model-params.log 2>&1; \
	  cat $(BUILD)/model-params.log; \
	  for corner in $$(echo $$corners | tr , ' '); do \
	    folder=$(MODEL_RUN)/$$corner$${temp:+_temp_$$temp.0}; \
	    label=$$(sed -n 's/^temp_c = //p' $$folder/params.txt 2>/dev/null | sed 's/^-/m/'); \
	    if grep -q "^bench failed" $$folder/command.log || test -z "$$label"; then \
	      echo "no parameter file from $$command at $$corner:"; grep "^bench failed" $$folder/command.log; \
	      missing="$$missing $$corner$${temp:+ at $$temp C}"; continue; fi; \
	    { echo "# Generated by make model-params ($$command)."; \
	      cat $$folder/params.txt; } > tests/cases/params_$${corner}_$${label}c.txt; \
	  done; \
	done; \
	test -z "$$missing" || { echo "model-params: no file for$$missing"; exit 1; }

test-fit:
	python3 -m unittest discover -s tests/fit

test: test-fit check-bank check-track

# The band bank's capacitance against its code, one short ngspice run at tt; the bank fault's check
.PHONY: check-bank
check-bank:
	python3 tests/bank/bank_order.py

# pll_ctl's tracking and pump current rules in Icarus, with TRACK_SETTLE cut to 16 cycles
TRACK_TEST_DIR := $(BUILD)/tests/logic

.PHONY: check-track
check-track:
	@rm -rf $(TRACK_TEST_DIR) && mkdir -p $(TRACK_TEST_DIR)
	iverilog -g2012 -o $(TRACK_TEST_DIR)/track_tb.vvp tests/logic/track_tb.sv $(RTL_SOURCES)
	vvp -n $(TRACK_TEST_DIR)/track_tb.vvp

-include $(MEASURE_OBJECTS:.o=.d) $(MEASURE_MAIN:.o=.d) $(TEST_OBJECTS:.o=.d)
-include $(MODEL_OBJECTS:.o=.d) $(MODEL_MAIN:.o=.d) $(LOGIC_MAIN:.o=.d) $(MODEL_TEST_OBJECTS:.o=.d)

# DIVIDER COUNT OVER PROCESS, SUPPLY AND TEMPERATURE
divider-sweep: $(MEASURE_BIN) $(KIT_CELLS)
	@mkdir -p doc/runs
	signoff sim $(CONFIG) divider_count --corner tt,ss,ff --at temp=-40,27,105 --at vdd=1.71,1.89 --samples 0 \
	  -j $(DIVIDER_SWEEP_JOBS) --out $(BUILD)/divider-sweep > $(BUILD)/divider-sweep.log 2>&1; \
	  status=$$?; \
	  { echo "# Generated by make divider-sweep on the netlists of commit $$(git rev-parse --short HEAD), exit status $$status."; \
	    grep -v "^  " $(BUILD)/divider-sweep.log; } > doc/runs/divider-sweep.txt; \
	  cat doc/runs/divider-sweep.txt; exit $$status

DIVIDER_SWEEP_JOBS ?= 4

# CROSSINGS
# Each block's shortest bench at the crossings of crossings/crossings.toml, outside CI. Its
# figures are recorded in doc/crossings.md, failures too.
CROSSINGS_CORNERS ?= ss_cold,ff_hot,ss_passive_low,ff_passive_high
CROSSINGS_BENCHES ?= vco pump filter detector divider model vco_track vint_window
CROSSINGS_JOBS ?= 3

.PHONY: crossings
crossings: all
	signoff sim crossings/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 \
	  -j $(CROSSINGS_JOBS) --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1; \
	  status=$$?; grep -v "^  " $(BUILD)/crossings.log; exit $$status
