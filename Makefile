# REAQ: build the logic, convert at the typical corner, run the tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/reaq.toml

.PHONY: all setup test pytest signoff modulator reset-release crossings overload layout layout-png clean

all: setup cosim modulator

setup:
	bash scripts/setup.sh

include rtl/cosim.mk

# WHOLE MODULATOR AT TT
modulator: cosim layout
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner tt --at vin=-0.3,0.3 --samples 0 | tee build/modulator_tt.log

# TESTS AND SIGN-OFF
test: setup cosim layout pytest logic-test cosim-smoke signoff

pytest:
	$(PYTHON) -m pytest -q -rxX tests
	$(PYTHON) -m model.place

# The drawn core's own run takes one core beside the seven of the modulator's configuration.
signoff: cosim layout
	$(SIGNOFF) run signoff/reaq_vco.toml -j 1 > build/signoff_vco.log 2>&1 & vco=$$!; \
	    $(SIGNOFF) run $(CONFIG) -j 7; status=$$?; \
	    wait $$vco; vco_status=$$?; cat build/signoff_vco.log; \
	    test $$status -eq 0 && test $$vco_status -eq 0

# LAYOUT
layout:
	$(PYTHON_EXE) layout/reaq_vco.py build/gds/reaq_vco.gds

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/reaq_vco.gds -rd png=doc/reaq_vco_layout.png

# RECORDED RUNS
reset-release: cosim
	$(PYTHON) benches/reset_release.py | tee doc/runs/reset_release.txt

overload: cosim
	$(PYTHON) -m benches.overload | tee doc/runs/overload.txt

crossings: cosim layout
	$(PYTHON) benches/crossings.py $(CROSSINGS_FLAGS)

clean:
	rm -rf build spec
