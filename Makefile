# REAQ: build the logic, convert at the typical corner, run the tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
export OPENBLAS_NUM_THREADS ?= 1
export OMP_NUM_THREADS ?= 1
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/reaq.toml

.PHONY: all setup test pytest flow signoff modulator spectrum spectrum-code5 spectrum-trimmed spectrum-ss-cold phase-steps dac-toggle sensitivity reset-release crossings overload supply dc-transfer power vco-curves vco-trim loops plots model-record model-agreement sndr-budget model-plots model-compare model-compare-code5 model-compare-trimmed layout layout-png clean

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

# The drawn core's own run (about five minutes) takes one job beside the eight of the modulator's configuration.
signoff: cosim layout
	$(SIGNOFF) run signoff/reaq_vco.toml -j 1 > build/signoff_vco.log 2>&1 & vco=$$!; \
	    $(SIGNOFF) run $(CONFIG) -j 8; status=$$?; \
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

# the same record with trim code 5, which leaves the ring near 215 MHz at tt, the upper edge of model_sndr
spectrum-code5: cosim layout
	sh benches/spectrum_record.sh build/spectrum_code5 $(CONFIG) "trim_bit1=0 trim_bit2=1" | tee doc/runs/spectrum_code5.txt

# the records at the trimmed code of tt (4) and of ss_cold (7), for the model beside the transistors
spectrum-trimmed: cosim layout
	sh benches/spectrum_record.sh build/spectrum_tt_code4 $(CONFIG) "trim_bit0=0 trim_bit1=0 trim_bit2=1" tt | tee doc/runs/spectrum_tt_code4.txt

spectrum-ss-cold: cosim layout
	sh benches/spectrum_record.sh build/spectrum_ss_cold_code7 $(CONFIG) "trim_bit0=1 trim_bit1=1 trim_bit2=1" ss_cold | tee doc/runs/spectrum_ss_cold_code7.txt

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

# supply power of each block at tt, vin = +0.3 V
power: cosim layout
	{ echo "power_blocks, extracted VCO core, corner tt, no mismatch, vin = +0.3 V, commit $$(git describe --always --dirty) (make power)"; \
	  $(SIGNOFF) sim $(CONFIG) power_blocks --corner tt --samples 0 -j 1 --out build/power; } | tee doc/runs/power.txt

# VCO frequency against control at the three corners, extracted core
vco-curves: layout
	commit=$$(git describe --always --dirty); TIMEFORMAT=%U; \
	    { time $(SIGNOFF) sim $(CONFIG) vco_linearity --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/vco_linearity \
	      > build/vco_linearity.log 2>&1; } 2> build/vco_linearity.cpu; cat build/vco_linearity.log; \
	    $(PYTHON) benches/vco_curves.py build/vco_linearity --commit $$commit --cpu-seconds $$(cat build/vco_linearity.cpu) \
	      > doc/runs/vco_linearity.txt

# free-running frequency, trim code, ceiling, floor and ring power at the three corners, extracted core
vco-trim: layout
	commit=$$(git describe --always --dirty); \
	{ echo "vco_trim, extracted VCO core, schematic reference and DAC, no mismatch, commit $$commit (make vco-trim)"; \
	  $(SIGNOFF) sim $(CONFIG) vco_trim --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/vco_trim; } | tee doc/runs/vco_trim.txt

# gain, loop margins and start-up of the integrator and reference at the three corners, schematic
LOOP_BENCHES := ota_gain integrator_loop cmfb_loop vref_loop vref_startup
loops:
	commit=$$(git describe --always --dirty); \
	{ echo "$(LOOP_BENCHES), schematic, corners without mismatch, commit $$commit (make loops)"; \
	  for bench in $(LOOP_BENCHES); do \
	      $(SIGNOFF) sim $(CONFIG) $$bench --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/loops/$$bench || exit 1; \
	  done; } | tee doc/runs/loops.txt

# PLOTS
# from the committed records, not part of make test
plots:
	$(PYTHON) doc/plots/plot_dc_transfer.py doc/runs/dc_transfer.txt doc/dc_transfer.png
	$(PYTHON) doc/plots/plot_vco_curves.py doc/runs/vco_linearity.txt doc/vco_curves.png

# MODEL WITH BLOCK PARAMETERS
# the model bench at the three corners without mismatch; its parameters are kept for the plots
model-record: cosim layout
	commit=$$(git describe --always --dirty); \
	{ echo "model with block parameters, extracted VCO core, corners without mismatch, commit $$commit (make model-record)"; \
	  $(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model; } | tee doc/runs/model.txt
	for corner in tt ss_cold ff_hot; do \
	    cp build/model/spec/model/$$corner/parameters.json doc/runs/model_parameters_$$corner.json || exit 1; \
	done

model-agreement: cosim layout
	commit=$$(git describe --always --dirty); \
	{ echo "model_agreement, transistors with the extracted VCO core against the model without noise, commit $$commit (make model-agreement)"; \
	  $(SIGNOFF) sim $(CONFIG) model_agreement --corner tt,ss_cold,ff_hot --samples 0 --at vin=-0.3,0.3 -j 6 --out build/model_agreement; } \
	    | tee doc/runs/model_agreement.txt

# The worst case of model_sndr at one corner, with the loop's mechanisms added one at a time. Every
# sample is run, and the record keeps the one with the lowest SNDR, as model_sndr does.
BUDGET_CORNER ?= ss_cold
BUDGET_SAMPLES ?= 5
BUDGET_SIM = $(SIGNOFF) sim $(CONFIG) model_budget --corner $(BUDGET_CORNER) --samples $(BUDGET_SAMPLES) -j 2 --out build/sndr_budget
sndr-budget: cosim layout
	$(BUDGET_SIM) > build/sndr_budget.log 2>&1; status=$$?; cat build/sndr_budget.log; \
	    $(PYTHON) benches/sndr_budget.py build/sndr_budget --corner $(BUDGET_CORNER) --samples $(BUDGET_SAMPLES) \
	      --command "$(BUDGET_SIM)" > build/sndr_budget.txt && test $$status -eq 0
	cp build/sndr_budget.txt doc/runs/sndr_budget.txt

# the worst corner of doc/runs/model.txt and tt
MODEL_WORST ?= ss_cold
model-plots:
	$(PYTHON) doc/plots/plot_model.py doc/runs/model_parameters_$(MODEL_WORST).json doc/runs/model_parameters_tt.json \
	    doc doc/runs/model_sweeps.txt

# The spectrum record runs the default trim code, as model_agreement does, and the record of e4914f4
# ran the DAC before its select paths were made equal, so the model
# takes that DAC's error a toggle at tt from doc/runs/dac_toggle.txt
SPECTRUM_TOGGLE_ERROR ?= 0.00087
model-compare:
	cd benches && $(PYTHON) model_compare.py ../doc/runs/spectrum.txt ../doc/runs/model_parameters_tt_code3.json \
	    $(SPECTRUM_TOGGLE_ERROR) | tee ../doc/runs/model_vs_spectrum.txt

# the record at trim code 5 against the model of tt with its ring moved to that code's f0, as
# model_sndr moves it to its 215 MHz edge; 214.70 MHz is f_code5 of vco_trim at tt in the CI run of e9df8ba
CODE5_F0_MHZ ?= 214.70
model-compare-code5:
	cd benches && $(PYTHON) model_compare.py ../doc/runs/spectrum_code5.txt ../doc/runs/model_parameters_tt.json - \
	    $(CODE5_F0_MHZ) | tee ../doc/runs/model_vs_spectrum_code5.txt

# the records at the trimmed codes against the model of their corner, no noise, several start phases
# Both are written under build/ first, so the commit each prints is read before any record changes.
model-compare-trimmed:
	mkdir -p build
	for case in tt_code4:tt ss_cold_code7:ss_cold; do \
	    record=$${case%:*}; corner=$${case#*:}; \
	    (cd benches && $(PYTHON) model_compare.py ../doc/runs/spectrum_$$record.txt ../doc/runs/model_parameters_$$corner.json) \
	      > build/model_vs_spectrum_$$record.txt || exit 1; \
	done
	cp build/model_vs_spectrum_tt_code4.txt build/model_vs_spectrum_ss_cold_code7.txt doc/runs/
	cat doc/runs/model_vs_spectrum_tt_code4.txt doc/runs/model_vs_spectrum_ss_cold_code7.txt

# toggle errors of doc/runs/dac_toggle.txt (tt, ss_cold, ff_hot) and boundaries of doc/runs/phase_steps.txt (tt)
TOGGLE_ERRORS ?= 0.00087 0.0041 -0.00047
BOUNDARIES_TT ?= 0 -0.0103 -0.0104 -0.0070 0.0088 -0.0080 -0.0043 -0.0008

sensitivity:
	$(PYTHON) -m model.sensitivity --toggle-error $(TOGGLE_ERRORS) --boundaries $(BOUNDARIES_TT) | tee doc/runs/sensitivity.txt

clean:
	rm -rf build spec
