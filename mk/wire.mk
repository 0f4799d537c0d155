# Doubled wire loads: the report from a sign-off run, and the loop at ss with wire = 2

RUN        ?= build/signoff/sadring
RUN_LABEL  ?= $(RUN)
WIRE_ALLOW ?=

.PHONY: wire-report

# WIRE_ALLOW="--allow-missing ROW" for a row whose bench does not exist yet
wire-report:
	$(PYTHON) doc/wire_loads.py $(RUN) --label "$(RUN_LABEL)" $(WIRE_ALLOW)

LOOP_WIRE2_DIR  ?= build/loop_wire2
LOOP_WIRE2_JOBS ?= 2

.PHONY: loop-wire2

# The loop and step benches at ss with every wire load doubled, outside CI: about
# 60 CPU-minutes, 30 minutes of wall time at -j 2, measured when the two benches shared one
# fit. Each now fits the blocks itself at wire = 2.
loop-wire2:
	signoff sim $(CONFIG) loop step --corner ss --at wire=2 -j $(LOOP_WIRE2_JOBS) --out $(LOOP_WIRE2_DIR); \
	status=$$?; \
	awk -F, 'BEGIN { name["lock_all_corners"] = "locked"; name["static_phase_error"] = "static phase error, ps"; \
	                 name["model_match"] = "model_err_pct" } \
	    $$1 in name { print name[$$1] " = " $$3; seen[$$1] = 1 } \
	    END { for (row in name) if (!(row in seen)) { print name[row] ": no figure"; missing = 1 }; exit missing }' \
	    $(LOOP_WIRE2_DIR)/spec/values.csv && exit $$status
