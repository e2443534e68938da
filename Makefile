# Habsp build, benches and tests

CORNER ?= tt
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
SIGNOFF_CONFIG := signoff/habsp.toml
# Every habsp bench simulates the extracted pump_filter, so each target that runs one needs its GDS.
GDS := build/layout/pump_filter.gds

# C++ programs: each folder's main.cpp is the program, the other files are its library
SIZING_LIB := $(filter-out sizing/main.cpp,$(wildcard sizing/*.cpp))
BENCH_LIB := $(filter-out bench/main.cpp,$(wildcard bench/*.cpp))

.PHONY: all programs unit-tests sizing-tables blocks loop tuning signoff pending clean

all: programs

programs: $(BIN)/habsp_gmid $(BIN)/habsp_loop $(BIN)/habsp_model_bench

$(BIN)/habsp_gmid: sizing/main.cpp $(SIZING_LIB) $(wildcard sizing/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isizing -o $@ sizing/main.cpp $(SIZING_LIB)

$(BIN)/habsp_loop: bench/main.cpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -pthread -Ibench -o $@ bench/main.cpp $(BENCH_LIB)

$(BIN)/test_sizing: tests/unit/test_sizing.cpp $(SIZING_LIB) $(wildcard sizing/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isizing -o $@ tests/unit/test_sizing.cpp $(SIZING_LIB)

$(BIN)/test_measure: tests/unit/test_measure.cpp tests/unit/checks.hpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -pthread -Ibench -o $@ tests/unit/test_measure.cpp $(BENCH_LIB)

unit-tests: $(BIN)/test_sizing $(BIN)/test_measure $(BIN)/test_characterise
	$(BIN)/test_sizing
	$(BIN)/test_measure
	$(BIN)/test_characterise

# gm/ID, switch and inverter delay tables at one corner
sizing-tables: $(BIN)/habsp_gmid
	$(BIN)/habsp_gmid build --corner $(CORNER) --out build/sizing/$(CORNER)

# Benches at one corner
blocks: programs $(GDS)
	signoff sim $(SIGNOFF_CONFIG) tuning --corner $(CORNER) --out build/signoff/blocks-$(CORNER)

tuning: blocks

loop: programs $(GDS)
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

signoff: programs $(GDS)
	signoff run $(SIGNOFF_CONFIG)
	signoff run signoff/pump_filter.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

# logic
LOGIC_RTL := rtl/habsp_ctrl.sv
LOGIC_OUT := build/logic

.PHONY: rtl-lint logic-reset logic-presets logic-sequences

rtl-lint:
	verilator --lint-only -Wall --top-module habsp_ctrl $(LOGIC_RTL)

logic-reset:
	bash logic/reset_test.sh

logic-presets:
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/preset_check.vvp logic/preset_check_tb.sv logic/behavioural_loop.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/preset_check.vvp > $(LOGIC_OUT)/preset_check.log
	grep '^preset_check_tb: ' $(LOGIC_OUT)/preset_check.log
	grep -q '^preset_check_tb: errors = 0$$' $(LOGIC_OUT)/preset_check.log
	grep -q '^preset_check_tb: end$$' $(LOGIC_OUT)/preset_check.log

logic-sequences:
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/ctrl_tb.vvp logic/ctrl_tb.sv logic/behavioural_loop.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/ctrl_tb.vvp > $(LOGIC_OUT)/ctrl_tb.log
	grep -v ' state ' $(LOGIC_OUT)/ctrl_tb.log
	grep -q '^ctrl_tb: errors = 0$$' $(LOGIC_OUT)/ctrl_tb.log
	grep -q '^ctrl_tb: end$$' $(LOGIC_OUT)/ctrl_tb.log

# model
# The loop model links the Verilated habsp_ctrl once rtl/habsp_ctrl.sv exists, and the C++
# stand-in before that; habsp_model names the logic it ran on its first line.
MODEL_LIB := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_RTL := $(wildcard rtl/habsp_ctrl.sv)
VERILATOR ?= verilator
VERILATED_DIR := build/verilator
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
PARAMS ?= model/params/$(CORNER).params
STEP ?= phase

ifneq ($(MODEL_RTL),)
MODEL_LOGIC := $(VERILATED_DIR)/Vhabsp_ctrl__ALL.a
MODEL_LOGIC_FLAGS = -DHABSP_VERILATED -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT_DIR)/include \
	-isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LOGIC_LIBS := $(VERILATED_DIR)/Vhabsp_ctrl__ALL.a $(VERILATED_DIR)/libverilated.a -pthread -latomic
else
MODEL_LOGIC :=
MODEL_LOGIC_FLAGS :=
MODEL_LOGIC_LIBS :=
endif

.PHONY: model model-unit-tests

programs: $(BIN)/habsp_model
unit-tests: model-unit-tests

$(VERILATED_DIR)/Vhabsp_ctrl__ALL.a: $(MODEL_RTL)
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc --build -CFLAGS "-O2" --Mdir $(VERILATED_DIR) --top-module habsp_ctrl $(MODEL_RTL)

$(BIN)/habsp_model: model/main.cpp $(MODEL_LIB) $(MODEL_HEADERS) $(MODEL_LOGIC)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_LOGIC_FLAGS) -o $@ model/main.cpp $(MODEL_LIB) $(MODEL_LOGIC_LIBS)

$(BIN)/test_model: tests/unit/test_model.cpp tests/unit/checks.hpp $(MODEL_LIB) $(MODEL_HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/unit/test_model.cpp $(MODEL_LIB)

model-unit-tests: $(BIN)/test_model
	$(BIN)/test_model

# lock time on the Verilated logic, not the stand-in
unit-tests: lock-time-test

.PHONY: lock-time-test

$(BIN)/test_lock_time: tests/unit/test_lock_time.cpp tests/unit/checks.hpp $(MODEL_LIB) $(MODEL_HEADERS) $(MODEL_LOGIC)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_LOGIC_FLAGS) -o $@ tests/unit/test_lock_time.cpp $(MODEL_LIB) $(MODEL_LOGIC_LIBS)

lock-time-test: $(BIN)/test_lock_time
	$(BIN)/test_lock_time

# one step response at a corner, from the parameter file the model bench writes there
model: $(BIN)/habsp_model
	@test -f $(PARAMS) || { echo "model: no parameter file $(PARAMS); the model bench writes it, or give PARAMS=FILE"; exit 1; }
	@mkdir -p build/model
	$(BIN)/habsp_model --params $(PARAMS) --step $(STEP) --csv build/model/$(CORNER)-$(STEP).csv

# join bench
programs: $(BIN)/habsp_join_bench
unit-tests: join-unit-tests

.PHONY: join-unit-tests

$(BIN)/habsp_join_bench: bench/programs/join_bench.cpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Ibench -o $@ bench/programs/join_bench.cpp $(BENCH_LIB)

$(BIN)/test_join: tests/unit/test_join.cpp tests/unit/checks.hpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Ibench -o $@ tests/unit/test_join.cpp $(BENCH_LIB)

join-unit-tests: $(BIN)/test_join
	$(BIN)/test_join

# model bench
.PHONY: model-params test-characterise

MODEL_BENCH_CORNERS := tt ss ff

$(BIN)/habsp_model_bench: bench/programs/model_bench.cpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -pthread -Ibench -o $@ bench/programs/model_bench.cpp $(BENCH_LIB)

$(BIN)/test_characterise: tests/unit/test_characterise.cpp tests/unit/checks.hpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -pthread -Ibench -o $@ tests/unit/test_characterise.cpp $(BENCH_LIB)

test-characterise: $(BIN)/test_characterise
	$(BIN)/test_characterise

# Parameter files of the three corners, committed as generated files. Each comes from the model
# bench as signoff runs it (drawn pump_filter extracted, noise runs at ss alone), all three
# corners side by side on two cores each; the target fails when a corner wrote no file.
model-params: programs $(GDS)
	@mkdir -p model/params build/model-params
	for corner in $(MODEL_BENCH_CORNERS); do \
	  rm -rf build/model-params/$$corner; \
	  signoff sim signoff/habsp.toml model --corner $$corner -j 2 --out build/model-params/$$corner \
	    > build/model-params/$$corner.log 2>&1 & \
	done; wait
	status=0; for corner in $(MODEL_BENCH_CORNERS); do \
	  fresh=build/model-params/$$corner/spec/model/$$corner/habsp.params; \
	  if [ -f $$fresh ]; then \
	    { echo "# Generated by habsp_model_bench under signoff sim at corner $$corner; regenerate with: make model-params"; \
	      tail -n +2 $$fresh; } > model/params/$$corner.params; \
	  else echo "model-params: no parameter file at $$corner (build/model-params/$$corner.log)"; status=1; fi; \
	done; exit $$status

# logic bench
.PHONY: logic

programs: $(BIN)/habsp_logic_bench

$(BIN)/habsp_logic_bench: logic/logic_bench.cpp $(MODEL_LIB) $(MODEL_HEADERS) $(MODEL_LOGIC)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel $(MODEL_LOGIC_FLAGS) -o $@ logic/logic_bench.cpp $(MODEL_LIB) $(MODEL_LOGIC_LIBS)

logic:
	bash logic/bench.sh

# habsp_ctrl through the stock OpenROAD flow, about five minutes on two cores
.PHONY: flow
flow:
	bash logic/flow/flow.sh

# layout of pump_filter: gdstk from PyPI into build/, the kit's PCells through KLayout's Python
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_PYTHON := build/python

.PHONY: gds layout layout-plot hold

$(LAYOUT_PYTHON)/gdstk/__init__.py:
	$(PYTHON_EXE) -m pip install --quiet --no-deps --target $(LAYOUT_PYTHON) gdstk==1.0.2

$(GDS): layout/pump_filter.py $(LAYOUT_PYTHON)/gdstk/__init__.py
	PYTHONPATH=$(LAYOUT_PYTHON) $(PYTHON_EXE) layout/pump_filter.py $@

gds: $(GDS)

layout: $(GDS)
	signoff run signoff/pump_filter.toml --only drawn

layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/pump_filter_layout.png

# 256-cycle fast-gear hold of the drawn pump_filter, 20 mismatch samples; about 21 CPU minutes a sample, so outside CI
hold: $(GDS)
	@mkdir -p build
	printf '%s\n' 'include = "signoff/pump_filter.limits.toml"' 'name = "pump_filter_hold"' '[library]' \
		'cells = ["pump_filter"]' 'schematic = "spice/{cell}.spice"' 'layout = "$(GDS)"' \
		'[[bench]]' 'name = "hold"' 'deck = "benches/hold.sp"' 'minutes = 40' > build/hold.toml
	signoff sim build/hold.toml hold --corner $(CORNER) --samples 20 --out build/signoff/hold-$(CORNER)
