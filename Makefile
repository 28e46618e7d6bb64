CORNER ?= tt

.PHONY: all meas channel netlist test lane blocks signoff clean

all: meas channel netlist

meas:
	$(MAKE) -C meas

channel:
	$(MAKE) -C channel

netlist:
	$(MAKE) -C synth netlist

# TESTS
test: all
	$(MAKE) -C meas test
	$(MAKE) -C channel test
	$(MAKE) -C synth rtl-test

# BENCHES
lane: all
	scripts/mite_bench lane --corner $(CORNER)

blocks: all
	scripts/mite_bench blocks --corner $(CORNER)

signoff: all
	signoff run signoff/mite.toml

clean:
	rm -rf build
