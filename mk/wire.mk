# Doubled wire loads: the report from a sign-off run, and the loop at ss with wire = 2

RUN        ?= build/signoff/sadring
RUN_LABEL  ?= $(RUN)
WIRE_ALLOW ?=

.PHONY: wire-report

# WIRE_ALLOW="--allow-missing ROW" for a row whose bench does not exist yet
wire-report:
	$(PYTHON) doc/wire_loads.py $(RUN) --label "$(RUN_LABEL)" $(WIRE_ALLOW)
