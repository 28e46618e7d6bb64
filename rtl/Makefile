ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
LOGIC := mite_logic.sv registers.sv sequencer.sv termcal.sv prbs7.sv
TOP   := ../flow/mite_digital.sv serializer.sv tb_clock_buffer.sv

.PHONY: lint reset-test logic-test clean

lint:
	verilator --lint-only -Wall --top-module mite_logic $(LOGIC)

# Icarus exits 0 after $error, so an error line fails the run as well.
reset-test: $(BUILD)/tb_reset.vvp
	vvp -n $< > $(BUILD)/tb_reset.log 2>&1; status=$$?; cat $(BUILD)/tb_reset.log; \
	if grep -q -i -E '^(error|fatal)|error:' $(BUILD)/tb_reset.log; then \
	  echo "reset-test: error lines in the run"; exit 1; fi; \
	exit $$status

logic-test: $(BUILD)/tb_logic.vvp
	vvp -n $<

# the digital top as the flow builds it
$(BUILD)/tb_reset.vvp: tb_reset.sv $(TOP) $(LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o $@ $^

$(BUILD)/%.vvp: %.sv $(LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $^

clean:
	rm -rf $(BUILD)
