ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SOURCE := $(ROOT)/meas
BUILD := $(ROOT)/build/meas
CASES := $(ROOT)/tests/cases/meas

CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -MMD -MP

LIBRARY_SOURCES := waveform.cpp eye.cpp supply.cpp pattern.cpp
LIBRARY_OBJECTS := $(LIBRARY_SOURCES:%.cpp=$(BUILD)/%.o)
LIBRARY := $(BUILD)/libmite_meas.a
TOOL := $(BUILD)/mite_measure
TESTS := $(BUILD)/test_meas

.PHONY: all test clean

all: $(LIBRARY) $(TOOL) $(TESTS)

$(BUILD):
	mkdir -p $@

$(BUILD)/%.o: $(SOURCE)/%.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIBRARY): $(LIBRARY_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(TOOL): $(BUILD)/mite_measure.o $(LIBRARY)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTS): $(BUILD)/test_meas.o $(LIBRARY)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(TESTS) $(TOOL)
	$(TESTS) $(TOOL) $(CASES)

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d)
