# REAQ: build the logic, convert at the typical corner, run the tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/reaq.toml

.PHONY: all setup test pytest signoff modulator spectrum phase-steps reset-release vco-crossings clean

all: setup cosim modulator

setup:
	bash scripts/setup.sh

include rtl/cosim.mk

# WHOLE MODULATOR AT TT
modulator: cosim
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner tt --at vin=-0.3,0.3 --samples 0 | tee build/modulator_tt.log

# TESTS AND SIGN-OFF
test: setup cosim pytest logic-test cosim-smoke signoff

pytest:
	$(PYTHON) -m pytest -q -rxX tests
	$(PYTHON) -m model.place

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS
reset-release: cosim
	$(PYTHON) benches/reset_release.py | tee doc/runs/reset_release.txt

vco-crossings:
	sh benches/vco_crossings.sh | tee doc/runs/vco_crossings.txt

# A -3 dBFS tone over 2048 cycles takes about two CPU hours.
spectrum: cosim
	sh benches/spectrum_record.sh build/spectrum | tee doc/runs/spectrum.txt

phase-steps:
	sh benches/phase_steps_record.sh build/phase_steps | tee doc/runs/phase_steps.txt

clean:
	rm -rf build spec
