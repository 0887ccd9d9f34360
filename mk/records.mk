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

# Each block's shortest bench and the whole circuit at the crossings
# Each bench and corner is a target of its own, so make -j3 runs three side by side.
# A run that fails still leaves its log, which the writer records as failed.
CROSSING_BENCHES := main_record cmp core_dc sampler_tb core_startup
CROSSING_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=crossing-$(bench)@%))
.PHONY: $(CROSSING_RUNS)
$(CROSSING_RUNS): crossing-%: setup build
	mkdir -p $(RECORDS)/crossings
	rm -rf $(RECORDS)/crossings/$*
	-$(SIGNOFF) sim benches/crossings/crossings.toml $(firstword $(subst @, ,$*)) \
		--corner $(lastword $(subst @, ,$*)) --out $(RECORDS)/crossings/$* \
		> $(RECORDS)/crossings/$*.log 2>&1

crossings: $(CROSSING_RUNS)
	PYTHONPATH=python $(PYTHON) -m wgain.records logs $(RECORDS)/crossings \
		"Benches at the crossings" runs/crossings.md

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
