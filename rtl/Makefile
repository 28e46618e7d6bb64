ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
LOGIC := mite_logic.sv registers.sv sequencer.sv termcal.sv prbs7.sv
TOP   := ../flow/mite_digital.sv serializer.sv kit_cells.sv

.PHONY: lint reset-test logic-test clean

lint:
	verilator --lint-only -Wall --top-module mite_logic $(LOGIC)

# RUNS
# vvp exits 0 after $error, so a run with an error line in its log fails here.
define run_bench
	vvp -n $< > $(basename $<).log; status=$$?; cat $(basename $<).log; \
	errors=$$(grep -c '^ERROR:' $(basename $<).log); \
	if [ $$errors -ne 0 ]; then echo "$(notdir $<): $$errors error lines" >&2; exit 1; fi; \
	exit $$status
endef

reset-test: $(BUILD)/tb_reset.vvp
	$(run_bench)

logic-test: $(BUILD)/tb_logic.vvp
	$(run_bench)

# the digital top as the flow builds it
$(BUILD)/tb_reset.vvp: tb_reset.sv $(TOP) $(LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o $@ $^

$(BUILD)/%.vvp: %.sv $(LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $^

clean:
	rm -rf $(BUILD)
