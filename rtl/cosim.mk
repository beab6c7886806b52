# QUANTIZER LOGIC
LOGIC_RTL := rtl/reaq_counter.sv rtl/reaq_quantizer.sv rtl/reaq_logic.sv
COSIM_RTL := $(LOGIC_RTL) rtl/reaq_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/reaq_cosim.so
LOGIC_DIR := build/logic

# The target is pinned because gcc 12 miscompiles under -march=native on some
# hosts. Flags from the environment are dropped for the same reason.
COSIM_CFLAGS := --CFLAGS -march=x86-64 --CFLAGS -mtune=generic
COSIM_ENV    := env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS

.PHONY: cosim cosim-smoke logic-test logic

cosim: $(COSIM_LIB)

# vlnggen writes into the working directory and, with no .v source, names the
# library ".so", so it runs inside the build folder and the result is renamed.
$(COSIM_LIB): $(COSIM_RTL) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(COSIM_ENV) ngspice vlnggen -- -j 1 --top-module reaq_cosim \
	    $(COSIM_CFLAGS) $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

cosim-smoke: $(COSIM_LIB)
	ngspice -b tb/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.log 2>&1; status=$$?; \
	    grep -E '^(check|failures)' $(COSIM_DIR)/cosim_smoke.log; \
	    test $$status -eq 0 && grep -q '^failures = 0$$' $(COSIM_DIR)/cosim_smoke.log

logic-test:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/reaq_quantizer_tb.vvp rtl/reaq_quantizer.sv tb/reaq_quantizer_tb.sv
	vvp -n $(LOGIC_DIR)/reaq_quantizer_tb.vvp > $(LOGIC_DIR)/reaq_quantizer_tb.log; status=$$?; \
	    grep -E '^(FAIL|[0-9]+ passed)' $(LOGIC_DIR)/reaq_quantizer_tb.log | tail -n 21; \
	    test $$status -eq 0 && grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(LOGIC_DIR)/reaq_quantizer_tb.log

# the logic bench of the sign-off, both testbenches
logic:
	$(PYTHON) benches/logic.py $(LOGIC_DIR)
