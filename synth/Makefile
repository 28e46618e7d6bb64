ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/serializer
RTL     := $(ROOT)/rtl/serializer.sv
BUDGET  := $(ROOT)/rtl/serializer_budget.tcl
CDL     := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.cdl
LIB_DIR := $(FLOW_HOME)/platforms/asap7/lib/NLDM
PYTHON  ?= python3

# LVT typical libraries of the 7.5-track cells
LIBS := AO_LVT_TT_nldm_211120 INVBUF_LVT_TT_nldm_220122 OA_LVT_TT_nldm_211120 \
        SEQ_LVT_TT_nldm_220123 SIMPLE_LVT_TT_nldm_211120

# yosys-abc can hang on a long TMPDIR
export TMPDIR := /tmp

.PHONY: netlist rtl-test clean

netlist: $(BUILD)/serializer.sp

$(BUILD)/lib/%.lib:
	mkdir -p $(@D)
	if [ -f $(LIB_DIR)/asap7sc7p5t_$*.lib.gz ]; then gzip -dc $(LIB_DIR)/asap7sc7p5t_$*.lib.gz > $@.tmp; \
	else cp $(LIB_DIR)/asap7sc7p5t_$*.lib $@.tmp; fi
	mv $@.tmp $@

$(BUILD)/serializer.json: $(RTL) synth.tcl $(LIBS:%=$(BUILD)/lib/%.lib)
	RTL=$(RTL) BUILD=$(BUILD) CDL=$(CDL) yosys -q -l $(BUILD)/yosys.log -c synth.tcl

$(BUILD)/serializer.sp: $(BUILD)/serializer.json write_spice.py $(CDL) $(BUDGET)
	$(PYTHON) write_spice.py $(BUILD)/serializer.json $(CDL) $(BUDGET) $@

rtl-test:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/tb_serializer.vvp \
	    $(ROOT)/rtl/tb_serializer.sv $(RTL) $(ROOT)/rtl/kit_cells.sv
	vvp -n $(BUILD)/tb_serializer.vvp

clean:
	rm -rf $(BUILD)
