BUILD := ../build/channel
CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra

.PHONY: all netlist test plot clean

# The committed netlist is the product. Building never rewrites it; `make netlist` does, on purpose.
all: $(BUILD)/gen_channel $(BUILD)/test_channel

$(BUILD):
	mkdir -p $@

$(BUILD)/gen_channel: gen_channel.cpp rlgc.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ gen_channel.cpp

$(BUILD)/test_channel: test_channel.cpp rlgc.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ test_channel.cpp

netlist: $(BUILD)/gen_channel
	$(BUILD)/gen_channel channel.sp

# The committed netlist is compared with a fresh one, never rewritten here.
test: $(BUILD)/gen_channel $(BUILD)/test_channel
	$(BUILD)/gen_channel $(BUILD)/channel_fresh.sp
	$(BUILD)/test_channel channel.sp $(BUILD)/channel_fresh.sp $(BUILD)

plot: test
	python3 plot_loss.py $(BUILD)/s21.dat ../doc/channel_loss.png

clean:
	rm -rf $(BUILD)
