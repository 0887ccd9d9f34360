# Calibration logic targets

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_RTL := $(LOGIC_ROOT)/rtl/wg_cal.sv $(LOGIC_ROOT)/rtl/wg_cal_cosim.sv
COSIM_DIR := $(LOGIC_ROOT)/build/cosim
COSIM_LIB := $(COSIM_DIR)/wg_cal_cosim.so

.PHONY: cosim logic reset flow

cosim: $(COSIM_LIB)

# Build the d_cosim library
# vlnggen names the library after its first argument ending in .v and
# otherwise writes a hidden file named .so, so the wrapper goes in through
# a .v link. ngspice exits with 0 even when Verilator fails, so the
# library is removed first and its absence fails the target.
$(COSIM_LIB): $(LOGIC_RTL) $(LOGIC_ROOT)/mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(LOGIC_ROOT)/rtl/wg_cal_cosim.sv $(COSIM_DIR)/wg_cal_cosim.v
	cd $(COSIM_DIR) && ngspice -- vlnggen -Wall -j 2 --top-module wg_cal_cosim \
		$(LOGIC_ROOT)/rtl/wg_cal.sv wg_cal_cosim.v < /dev/null
	test -f $@

# Run the Verilator testbench
logic:
	python3 $(LOGIC_ROOT)/tb/logic/run_logic.py

# Run the Icarus reset test
reset:
	python3 $(LOGIC_ROOT)/tb/reset/run_reset.py

# Place and route in build/flow with the stock OpenROAD flow
flow:
	python3 $(LOGIC_ROOT)/flow/run_flow.py
