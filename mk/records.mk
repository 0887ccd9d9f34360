# Records made outside CI, each written to runs/

RECORDS := build/records
JOBS ?= 4

.PHONY: calibration-mismatch calibration-signal crossings settle-100mhz

# Whole circuit with calibration over 20 fixed-seed mismatch samples at ss
calibration-mismatch: setup build
	$(SIGNOFF) sim $(CONFIG) main --corner ss --samples 20 -j $(JOBS) --out $(RECORDS)/mismatch_ss
	PYTHONPATH=python $(PYTHON) -m wgain.records calibration $(RECORDS)/mismatch_ss \
		"Calibration over 20 mismatch samples at ss" runs/calibration_mismatch_ss.md

# Calibration with -250 mV held on the signal input, at the corners
# Each corner is a target of its own, so make -j4 runs them side by side.
SIGNAL_CORNERS := tt ss ss_cold ff
SIGNAL_RUNS := $(SIGNAL_CORNERS:%=signal-%)
.PHONY: $(SIGNAL_RUNS)
$(SIGNAL_RUNS): signal-%: setup build
	rm -rf $(RECORDS)/signal/$*
	$(SIGNOFF) sim $(CONFIG) main --corner $* --at calin=-0.25 --out $(RECORDS)/signal/$*

calibration-signal: $(SIGNAL_RUNS)
	PYTHONPATH=python $(PYTHON) -m wgain.records calibration $(RECORDS)/signal \
		"Calibration with -250 mV on the signal input" runs/calibration_signal_input.md

# Each block's shortest bench at the crossings of supply, temperature and passives
CROSSING_BENCHES := cmp core_dc sampler_tb core_startup
CROSSING_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
crossings: setup build
	mkdir -p $(RECORDS)/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		rm -rf $(RECORDS)/crossings/$$bench@$$corner; \
		$(SIGNOFF) sim benches/crossings/crossings.toml $$bench --corner $$corner \
			--out $(RECORDS)/crossings/$$bench@$$corner > $(RECORDS)/crossings/$$bench@$$corner.log 2>&1; \
	done; done
	PYTHONPATH=python $(PYTHON) -m wgain.records logs $(RECORDS)/crossings \
		"Block benches at the crossings" runs/crossings.md

# Settling and calibrated gain with 100 MHz phases at the corners outside CI
FAST_CORNERS := ss ss_cold ff
FAST_RUNS := $(FAST_CORNERS:%=settle-100mhz-%)
.PHONY: $(FAST_RUNS)
$(FAST_RUNS): settle-100mhz-%: setup build
	rm -rf $(RECORDS)/settle_100mhz/$*
	mkdir -p $(RECORDS)/settle_100mhz
	$(SIGNOFF) sim benches/records/settle_100mhz.toml settle --corner $* --at fphase=100e6 \
		--out $(RECORDS)/settle_100mhz/$* > $(RECORDS)/settle_100mhz/settle@$*.log 2>&1 \
		|| echo "signoff sim exited with $$? at $*" | tee -a $(RECORDS)/settle_100mhz/settle@$*.log

settle-100mhz: $(FAST_RUNS)
	PYTHONPATH=python $(PYTHON) -m wgain.records logs $(RECORDS)/settle_100mhz \
		"Settle bench with 100 MHz phases" runs/settle_100mhz.md
