# ------------------------------------------------------------------------------
# Makefile    Build, test and power estimate of the logic
# ------------------------------------------------------------------------------

BUILD   := ../build/logic
SOURCES := vernier_logic.sv reset_sync.sv synchroniser.sv beat_trigger.sv \
           interval_counter.sv johnson_states.sv timeout_timer.sv
COSIM   := vernier_cosim.sv
TB      := tb/vernier_logic_tb.sv
LIBRARY := $(BUILD)/vernier_cosim.so
SMOKE_N := 20

.PHONY: all test smoke power clean

all: $(LIBRARY)

# ==============================================================================
# d_cosim library
# ==============================================================================
# vlnggen names its library after the first .v file among its arguments, and
# with SystemVerilog sources alone it writes a hidden ".so". It runs in a
# fresh folder, and whatever library it leaves is moved to a fixed name.
$(LIBRARY): $(COSIM) $(SOURCES)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module vernier_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM) $(SOURCES)) > vlnggen.log 2>&1
	mv "$$(find $(BUILD)/vlnggen -maxdepth 1 -name '*.so')" $@

# ==============================================================================
# Testbench
# ==============================================================================
# vvp exits with 0 whatever the checks found, so the target reads the closing
# line and fails unless it reports no failed check.
$(BUILD)/vernier_logic_tb.vvp: $(TB) $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(TB) $(SOURCES)

test: $(BUILD)/vernier_logic_tb.vvp
	vvp -n $< > $(BUILD)/logic_tb.log; status=$$?; cat $(BUILD)/logic_tb.log; exit $$status
	tail -n 1 $(BUILD)/logic_tb.log | grep -q '^logic_tb: [1-9][0-9]* passed, 0 failed$$' \
	    || { echo "logic testbench failed"; exit 1; }

# ==============================================================================
# Smoke deck
# ==============================================================================
# The deck names the library relative to the project root, so it runs there.
smoke: $(LIBRARY)
	cd .. && ngspice -b logic/cosim_smoke.sp > build/logic/cosim_smoke.log 2>&1 \
	    || { cat build/logic/cosim_smoke.log; exit 1; }
	grep '^smoke_n = ' $(BUILD)/cosim_smoke.log
	grep -q '^smoke_n = $(SMOKE_N)$$' $(BUILD)/cosim_smoke.log

# ==============================================================================
# Power estimate
# ==============================================================================
# power.sh synthesises the logic, simulates the netlist through one measurement
# of POWER_TB and has OpenSTA take the power at that activity.
POWER_TB := tb/power_tb.sv

power:
	./power.sh $(POWER_TB) $(SOURCES)

# ==============================================================================
# Model and reset testbenches
# ==============================================================================
# The benches run from the project root, where they find the detector model
# and its typical parameter file. A target fails when its bench fails or its
# figure is not zero.
.PHONY: model-test reset-test

model-test:
	mkdir -p $(BUILD)/model
	cd .. && { SIGNOFF_DIR=build/logic/model python3 benches/logic.py > build/logic/model/figures.txt; \
	    status=$$?; cat build/logic/model/figures.txt; exit $$status; }
	grep -q '^failures = 0$$' $(BUILD)/model/figures.txt || { echo "model testbench failed"; exit 1; }

reset-test:
	mkdir -p $(BUILD)/reset
	cd .. && { SIGNOFF_DIR=build/logic/reset python3 benches/logic_reset.py > build/logic/reset/figures.txt; \
	    status=$$?; cat build/logic/reset/figures.txt; exit $$status; }
	grep -q '^unknown_outputs = 0$$' $(BUILD)/reset/figures.txt || { echo "reset testbench failed"; exit 1; }

clean:
	rm -rf $(BUILD)
