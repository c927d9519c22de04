# Calibration logic: d_cosim library and logic bench

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/yelenv_cal_cosim.so
COSIM_WRAPPER := rtl/yelenv_cal_cosim.v
LOGIC_SOURCES := rtl/yelenv_cal.sv

.PHONY: cosim logic-bench

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument, so the wrapper goes
# first. It exits with status 0 even when Verilator fails, so the old library
# is removed beforehand and the new one is tested for afterwards.
# --x-initial-edge lets an en that starts low reset the logic at time zero,
# as it would in silicon, instead of at the first clock edge.
$(COSIM_LIB): $(COSIM_WRAPPER) $(LOGIC_SOURCES) mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --x-initial-edge --top-module yelenv_cal_cosim \
		$(abspath $(COSIM_WRAPPER) $(LOGIC_SOURCES)) </dev/null >vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

# Prints failures and reset_unknowns, and exits non-zero only when a
# simulation cannot be built or run, or prints something unexpected.
logic-bench:
	python3 tests/logic/run_logic_bench.py
