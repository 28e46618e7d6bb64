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

.PHONY: all test logic plot clean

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

# RUNS
test: $(BUILD)/test_model $(BUILD)/mite_model
	$(BUILD)/test_model $(BUILD)/mite_model $(CASES)

logic: $(BUILD)/logic_bench
	$(BUILD)/logic_bench

plot: $(BUILD)/mite_model
	$(BUILD)/mite_model $(CASES)/params_tt.txt --trace $(BUILD)/training_trace.txt
	python3 $(SOURCE)/plot_trace.py $(BUILD)/training_trace.txt $(ROOT)/doc/training_trace.png \
		--title "logic on the model, typed-in development figures at tt"

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d)
