# REAQ: build the logic, convert at the typical corner, run the tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/reaq.toml

.PHONY: all setup test pytest flow signoff modulator spectrum phase-steps dac-toggle sensitivity reset-release crossings overload supply dc-transfer layout layout-png clean

all: setup cosim modulator

setup:
	bash scripts/setup.sh

include rtl/cosim.mk

# WHOLE MODULATOR AT TT
modulator: cosim layout
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner tt --at vin=-0.3,0.3 --samples 0 | tee build/modulator_tt.log

# ROUTED LOGIC
# the stock OpenROAD flow on sky130hd, then its violations, slacks and count skew
flow:
	mkdir -p build/flow
	bash flow/run.sh build/flow/run | tee build/flow/run.txt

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

# A -3 dBFS tone over 2048 cycles takes about two CPU hours.
spectrum: cosim layout
	sh benches/spectrum_record.sh build/spectrum | tee doc/runs/spectrum.txt

phase-steps: layout
	sh benches/phase_steps_record.sh build/phase_steps | tee doc/runs/phase_steps.txt

dac-toggle: layout
	$(SIGNOFF) sim $(CONFIG) dac_toggle --corner tt,ss_cold,ff_hot -j 1 --out build/dac_toggle | tee doc/runs/dac_toggle.txt

# mean codes across full scale at tt, the data of the DC transfer record
dc-transfer: cosim layout
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner tt --samples 0 --at vin=-0.45,-0.3,-0.15,0,0.15,0.3,0.45 -j 1 --out build/dc_transfer

# VCO at zero control on the extracted core, integrator referred to its input with three mismatch samples
supply: cosim layout
	{ $(SIGNOFF) sim $(CONFIG) vco_supply --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/vco_supply; \
	  $(SIGNOFF) sim $(CONFIG) integrator_psrr --corner tt,ss_cold,ff_hot --samples 3 -j 1 --out build/integrator_psrr; } \
	    | tee doc/runs/supply.txt

# toggle errors of doc/runs/dac_toggle.txt (tt, ss_cold, ff_hot) and boundaries of doc/runs/phase_steps.txt (tt)
TOGGLE_ERRORS ?= 0.00087 0.0041 -0.00047
BOUNDARIES_TT ?= 0 -0.0103 -0.0104 -0.0070 0.0088 -0.0080 -0.0043 -0.0008

sensitivity:
	$(PYTHON) -m model.sensitivity --toggle-error $(TOGGLE_ERRORS) --boundaries $(BOUNDARIES_TT) | tee doc/runs/sensitivity.txt

clean:
	rm -rf build spec
