# sadring: build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/sadring.toml

.PHONY: all test unit signoff pending demo clean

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

clean:
	rm -rf build
