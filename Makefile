# sadring: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/sadring.toml

.PHONY: all test unit signoff pending demo model-params clean

all: cosim-lib

include mk/rtl.mk

# the README's test command
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the typical closed-loop run on transistors
demo:
	signoff sim $(CONFIG) loop --corner tt

# the committed typical parameters, from a fit.json of `signoff sim signoff/sadring.toml fit --corner tt`
model-params:
	@test -f "$(FIT)" || { echo "usage: make model-params FIT=RUN/fit/tt/fit.json"; exit 1; }
	$(PYTHON) model/run.py $(FIT) model/sadring_params_tt.svh \
	    "the fit (signoff sim $(CONFIG) fit --corner tt, then make model-params FIT=<run>/fit/tt/fit.json)"

clean:
	rm -rf build
