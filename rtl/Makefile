ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
LOGIC := mite_logic.sv registers.sv sequencer.sv termcal.sv prbs7.sv

.PHONY: lint reset-test logic-test clean

lint:
	verilator --lint-only -Wall --top-module mite_logic $(LOGIC)

reset-test: $(BUILD)/tb_reset.vvp
	vvp -n $<

logic-test: $(BUILD)/tb_logic.vvp
	vvp -n $<

$(BUILD)/%.vvp: %.sv $(LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $^

clean:
	rm -rf $(BUILD)
