CORNER ?= tt

.PHONY: all meas channel netlist model test launch calibration lane logic signoff clean

all: meas channel netlist model

meas:
	$(MAKE) -C meas

channel:
	$(MAKE) -C channel

netlist:
	$(MAKE) -C synth netlist

model: meas
	$(MAKE) -C model

# TESTS
test: all
	$(MAKE) -C meas test
	$(MAKE) -C channel test
	$(MAKE) -C synth rtl-test
	$(MAKE) -C rtl lint logic-test reset-test
	$(MAKE) -C model test
	python3 -m unittest discover -s tests -p 'test_*.py'

# BENCHES
launch calibration lane: all
	scripts/mite_bench $@ --corner $(CORNER)

logic: all
	scripts/mite_bench logic

signoff: all
	signoff run signoff/mite.toml

clean:
	rm -rf build
