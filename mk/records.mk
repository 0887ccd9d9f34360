# Records made outside CI, each written to runs/

RECORDS := build/records

.PHONY: calibration-mismatch calibration-signal

# Whole circuit with calibration over 20 fixed-seed mismatch samples at ss
calibration-mismatch: setup build
	$(SIGNOFF) sim $(CONFIG) main --corner ss --samples 20 --out $(RECORDS)/mismatch_ss
	PYTHONPATH=python $(PYTHON) -m wgain.records $(RECORDS)/mismatch_ss \
		"Calibration over 20 mismatch samples at ss" runs/calibration_mismatch_ss.md

# Calibration with -250 mV held on the signal input, at the corners
calibration-signal: setup build
	for corner in tt ss ss_cold ff; do \
		$(SIGNOFF) sim $(CONFIG) main --corner $$corner --at calin=-0.25 \
			--out $(RECORDS)/signal/$$corner || exit 1; \
	done
	PYTHONPATH=python $(PYTHON) -m wgain.records $(RECORDS)/signal \
		"Calibration with -250 mV on the signal input" runs/calibration_signal_input.md
