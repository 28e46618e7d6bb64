CORNER ?= tt

.PHONY: all meas channel netlist model ami python ibis test launch calibration lane cal-loop logic step-check wire-loads crossed mismatch-driver signoff clean

all: meas channel netlist model ami python

# PYTHON
# pyibis-ami for the AMI model's test and the lane bench's AMI check, in a venv of its own
PYTHON := $(CURDIR)/build/pyenv/bin/python

python: $(PYTHON)

$(PYTHON):
	python3 -m venv build/pyenv
	build/pyenv/bin/pip install -q pyibis-ami==10.1.0

meas:
	$(MAKE) -C meas

channel:
	$(MAKE) -C channel

netlist:
	$(MAKE) -C synth netlist

model: meas
	$(MAKE) -C model

ami: meas
	$(MAKE) -C ami

# TESTS
test: all
	$(MAKE) -C meas test
	$(MAKE) -C channel test
	$(MAKE) -C synth rtl-test
	$(MAKE) -C rtl lint logic-test reset-test
	$(MAKE) -C model test logic coverage
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# BENCHES
launch calibration lane: all
	scripts/mite_bench $@ --corner $(CORNER)

cal-loop: all
	scripts/mite_bench cal_loop --corner $(CORNER)

# RECORDED SWEEPS
# longer than CI; each writes its results under doc/
step-check: all
	scripts/step_check.py

# the lane bench at every corner with nominal and doubled wire loads, which gives both the eye and
# the ripple window; results in doc/wire_loads.rst
wire-loads: all
	scripts/wire_loads.py

crossed: all
	scripts/crossed.py

# the sign-off bench mismatch_driver at every corner, 225 to 501 CPU s a corner; results in doc/mismatch_driver.rst
mismatch-driver: all
	status=0; for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  scripts/mite_bench mismatch_driver --corner $$corner || status=1; \
	done; exit $$status

# the IBIS model of the pads at tt, ss_hot and ff_cold, about 210 CPU s; writes ibis/mite_tx.ibs
ibis: all
	scripts/write_ibis.py

logic: all
	scripts/mite_bench logic

signoff: all
	signoff run signoff/mite.toml

clean:
	rm -rf build
