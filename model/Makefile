ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SOURCE := $(ROOT)/model
BUILD := $(ROOT)/build/model
VERILATED := $(BUILD)/verilated
RTL := $(ROOT)/rtl
CASES := $(ROOT)/tests/cases/model
MEAS := $(ROOT)/build/meas/libmite_meas.a

VERILATOR := verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -MMD -MP
LOGIC_FLAGS := -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LOGIC_LIBRARIES := $(VERILATED)/libVmite_logic.a $(VERILATED)/libverilated.a -pthread

LINK_OBJECTS := $(BUILD)/link.o $(BUILD)/parameters.o $(BUILD)/comparator.o
LOGIC_OBJECTS := $(BUILD)/harness.o
LOGIC_SOURCES := $(filter-out $(RTL)/tb_%.sv $(RTL)/serializer.sv,$(wildcard $(RTL)/*.sv))

.PHONY: all test logic coverage plot clean

all: $(BUILD)/mite_model $(BUILD)/logic_bench $(BUILD)/test_model

$(BUILD):
	mkdir -p $@

$(MEAS):
	$(MAKE) -C $(ROOT)/meas

# VERILATED LOGIC
# The generated makefile takes its flags from verilated.mk, so both are checked for
# -march=native, under which gcc 12 miscompiles on some hosts. The RTL's assertions are
# compiled in, and the harness counts their errors.
$(VERILATED)/stamp: $(LOGIC_SOURCES) | $(BUILD)
	$(VERILATOR) --cc --build -j 1 -Wno-fatal --assert --top-module mite_logic -y $(RTL) $(RTL)/mite_logic.sv --Mdir $(VERILATED)
	test -f $(VERILATOR_ROOT)/include/verilated.mk
	! grep -n -e '-march=native' $(VERILATED)/*.mk $(VERILATOR_ROOT)/include/verilated.mk
	touch $@

# OBJECTS
$(BUILD)/%.o: $(SOURCE)/%.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/harness.o $(BUILD)/mite_model.o $(BUILD)/logic_bench.o: $(BUILD)/%.o: $(SOURCE)/%.cpp $(VERILATED)/stamp
	$(CXX) $(CXXFLAGS) $(LOGIC_FLAGS) -DMITE_ROOT='"$(ROOT)"' -c $< -o $@

# PROGRAMS
$(BUILD)/mite_model: $(BUILD)/mite_model.o $(LOGIC_OBJECTS) $(LINK_OBJECTS) $(MEAS) $(VERILATED)/stamp
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(MEAS) $(LOGIC_LIBRARIES) -o $@

$(BUILD)/logic_bench: $(BUILD)/logic_bench.o $(LOGIC_OBJECTS) $(LINK_OBJECTS) $(MEAS) $(VERILATED)/stamp
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(MEAS) $(LOGIC_LIBRARIES) -o $@

$(BUILD)/test_model: $(BUILD)/test_model.o $(LINK_OBJECTS) $(MEAS)
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(MEAS) -o $@

# COVERAGE BUILD
# The logic bench again on the logic Verilated with line coverage, and the serializer's own bench
# Verilated with it, each in a folder of its own so that the normal build is unchanged. Every
# run of the bench writes its own counts, and verilator_coverage merges them.
COVERAGE := $(BUILD)/coverage
COVERED := $(COVERAGE)/verilated
COVERED_SERIALIZER := $(COVERAGE)/serializer
COVERAGE_FLAGS := -DVM_COVERAGE=1 -I$(COVERED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
COVERED_MODULES := sequencer termcal registers prbs7 serializer

$(COVERAGE):
	mkdir -p $@

$(COVERED)/stamp: $(LOGIC_SOURCES) | $(COVERAGE)
	$(VERILATOR) --cc --build -j 1 -Wno-fatal --assert --coverage-line --top-module mite_logic -y $(RTL) $(RTL)/mite_logic.sv --Mdir $(COVERED)
	! grep -n -e '-march=native' $(COVERED)/*.mk $(VERILATOR_ROOT)/include/verilated.mk
	touch $@

$(COVERED_SERIALIZER)/stamp: $(RTL)/tb_serializer.sv $(RTL)/serializer.sv $(RTL)/kit_cells.sv | $(COVERAGE)
	$(VERILATOR) --binary --timing -j 1 -Wno-fatal -Wno-ZERODLY --assert --coverage-line --top-module tb_serializer $^ --Mdir $(COVERED_SERIALIZER)
	! grep -n -e '-march=native' $(COVERED_SERIALIZER)/*.mk
	touch $@

$(COVERAGE)/harness.o $(COVERAGE)/logic_bench.o: $(COVERAGE)/%.o: $(SOURCE)/%.cpp $(COVERED)/stamp
	$(CXX) $(CXXFLAGS) $(COVERAGE_FLAGS) -DMITE_ROOT='"$(ROOT)"' -c $< -o $@

$(COVERAGE)/logic_bench: $(COVERAGE)/logic_bench.o $(COVERAGE)/harness.o $(LINK_OBJECTS) $(MEAS) $(COVERED)/stamp
	$(CXX) $(CXXFLAGS) $(filter %.o,$^) $(MEAS) $(COVERED)/libVmite_logic.a $(COVERED)/libverilated.a -pthread -o $@

# RUNS
test: $(BUILD)/test_model $(BUILD)/mite_model
	$(BUILD)/test_model $(BUILD)/mite_model $(CASES)

logic: $(BUILD)/logic_bench
	$(BUILD)/logic_bench

# Each run's own log is shown only when it fails, since make test has already shown the logic bench.
coverage: $(COVERAGE)/logic_bench $(COVERED_SERIALIZER)/stamp
	rm -rf $(COVERAGE)/counts $(COVERAGE)/annotated
	mkdir -p $(COVERAGE)/counts
	$(COVERAGE)/logic_bench --coverage $(COVERAGE)/counts > $(COVERAGE)/logic_bench.log || { cat $(COVERAGE)/logic_bench.log; exit 1; }
	cd $(COVERAGE) && $(COVERED_SERIALIZER)/Vtb_serializer +verilator+coverage+file+$(COVERAGE)/counts/serializer.dat \
		> $(COVERAGE)/serializer.log || { cat $(COVERAGE)/serializer.log; exit 1; }
	verilator_coverage --write $(COVERAGE)/coverage.dat $(COVERAGE)/counts/*.dat
	verilator_coverage --write-info $(COVERAGE)/coverage.info $(COVERAGE)/coverage.dat
	verilator_coverage --annotate-all --annotate-min 1 --annotate $(COVERAGE)/annotated $(COVERAGE)/coverage.dat > $(COVERAGE)/annotate.log
	python3 $(SOURCE)/coverage_summary.py $(COVERAGE)/coverage.info $(COVERED_MODULES) > $(COVERAGE)/summary.txt; \
		status=$$?; cat $(COVERAGE)/summary.txt; exit $$status

plot: $(BUILD)/mite_model
	$(BUILD)/mite_model $(CASES)/params_tt.txt --trace $(BUILD)/training_trace.txt
	python3 $(SOURCE)/plot_trace.py $(BUILD)/training_trace.txt $(ROOT)/doc/training_trace.png \
		--title "logic on the model, typed-in development figures at tt"

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d)
