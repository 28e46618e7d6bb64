ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SOURCE := $(ROOT)/ami
MODEL := $(ROOT)/model
BUILD := $(ROOT)/build/ami
MEAS := $(ROOT)/build/meas/libmite_meas.a

CXX := g++
CXXFLAGS := -O2 -std=c++17 -fPIC -Wall -Wextra -MMD -MP

LIBRARY := $(BUILD)/mite_tx_ami.so
PULSE := $(BUILD)/ami_pulse

.PHONY: all clean

all: $(LIBRARY) $(PULSE)

$(BUILD):
	mkdir -p $@

$(MEAS):
	$(MAKE) -C $(ROOT)/meas

# AMI LIBRARY
# The C++ runtime is linked in, so that a simulator with an older libstdc++ of its own can load
# the library, and only the three AMI entry points are exported.
$(BUILD)/mite_tx_ami.o: $(SOURCE)/mite_tx_ami.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIBRARY): $(BUILD)/mite_tx_ami.o $(SOURCE)/mite_tx_ami.map
	$(CXX) $(CXXFLAGS) -shared -static-libstdc++ -static-libgcc -Wl,--version-script=$(SOURCE)/mite_tx_ami.map $< -o $@

# FAR-END STEP FROM THE LINK MODEL
$(BUILD)/ami_pulse.o: $(SOURCE)/ami_pulse.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/model_%.o: $(MODEL)/%.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(PULSE): $(BUILD)/ami_pulse.o $(BUILD)/model_link.o $(BUILD)/model_parameters.o $(MEAS)
	$(CXX) $(CXXFLAGS) $^ -o $@

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d)
