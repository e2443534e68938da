# Habsp build, benches and tests

CORNER ?= tt
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
SIGNOFF_CONFIG := signoff/habsp.toml

# C++ programs: each folder's main.cpp is the program, the other files are its library
SIZING_LIB := $(filter-out sizing/main.cpp,$(wildcard sizing/*.cpp))
BENCH_LIB := $(filter-out bench/main.cpp,$(wildcard bench/*.cpp))

.PHONY: all programs unit-tests sizing-tables blocks loop tuning signoff pending clean

all: programs

programs: $(BIN)/habsp_gmid $(BIN)/habsp_loop

$(BIN)/habsp_gmid: sizing/main.cpp $(SIZING_LIB) $(wildcard sizing/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isizing -o $@ sizing/main.cpp $(SIZING_LIB)

$(BIN)/habsp_loop: bench/main.cpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -pthread -Ibench -o $@ bench/main.cpp $(BENCH_LIB)

$(BIN)/test_sizing: tests/unit/test_sizing.cpp $(SIZING_LIB) $(wildcard sizing/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Isizing -o $@ tests/unit/test_sizing.cpp $(SIZING_LIB)

$(BIN)/test_measure: tests/unit/test_measure.cpp $(BENCH_LIB) $(wildcard bench/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Ibench -o $@ tests/unit/test_measure.cpp $(BENCH_LIB)

unit-tests: $(BIN)/test_sizing $(BIN)/test_measure
	$(BIN)/test_sizing
	$(BIN)/test_measure

# gm/ID, switch and inverter delay tables at one corner
sizing-tables: $(BIN)/habsp_gmid
	$(BIN)/habsp_gmid build --corner $(CORNER) --out build/sizing/$(CORNER)

# Benches at one corner
blocks: programs
	signoff sim $(SIGNOFF_CONFIG) tuning --corner $(CORNER) --out build/signoff/blocks-$(CORNER)

tuning: blocks

loop: programs
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

signoff: programs
	signoff run $(SIGNOFF_CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
