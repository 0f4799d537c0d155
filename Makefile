# sadring: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/sadring.toml

# the benches' Python comes from build/venv once `make setup` has made it
ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif

.PHONY: all setup test unit signoff pending demo model-params clean

all: cosim-lib

include mk/rtl.mk
include mk/wire.mk
include mk/crossings.mk
include mk/ripple.mk
include mk/bringup.mk

# a fresh machine: the Python packages the benches import, in build/venv
setup:
	$(PYTHON) -m venv build/venv
	build/venv/bin/python -m pip install -q -r requirements.txt

# the README's test command
test: unit signoff pending

unit: sw-unit
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the typical closed-loop run on transistors, whole where the sign-off takes the split
demo:
	SADRING_LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt

# the committed typical parameters, from the fit.json that every fitting bench leaves in its
# own run folder (`signoff sim signoff/sadring.toml model --corner tt --out build/try/model_tt`
# leaves build/try/model_tt/spec/model/tt/fit.json)
model-params:
	@test -f "$(FIT)" || { echo "usage: make model-params FIT=<run folder>/fit.json"; exit 1; }
	$(PYTHON) model/run.py $(FIT) model/sadring_params_tt.svh \
	    "the fit at tt (signoff sim $(CONFIG) model --corner tt, then make model-params FIT=<run folder>/fit.json)"

clean:
	rm -rf build
