# wendel-gain

CONFIG := signoff/wendel_gain.toml
CONFIGS := signoff/wendel_gain.toml signoff/wg_core.toml
CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff

include mk/logic.mk
include mk/layout.mk
include mk/records.mk
include mk/model.mk

# Every bench of the configuration, listed or not in a row
BENCHES := $(filter-out logic reset flow,$(shell awk '/^\[\[bench\]\]/ { bench = 1; next } bench && $$1 == "name" { gsub(/"/, "", $$3); print $$3; bench = 0 }' $(CONFIG)))

.PHONY: setup build test pytest signoff pending plots clean $(BENCHES)

# Install the Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: cosim layout

pytest:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration, then the open items
signoff: build
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup build pytest
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	PYTHONPATH=python $(PYTHON) -m wgain.runtimes $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# One bench at one corner, in a folder of its own
$(BENCHES): setup build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@_$(CORNER)

# Datasheet curves from the run folders of a sign-off run
RUN ?= build/signoff/wendel_gain/spec
SOURCE ?= a sign-off run
plots:
	$(PYTHON) -m pip install --quiet -r doc/requirements.txt
	$(PYTHON) doc/plots.py $(RUN) --source '$(SOURCE)'

clean:
	rm -rf build
