# Crossings of the specification's ranges: each block's shortest bench once, outside CI

CROSSINGS_JOBS   ?= 8
CROSSINGS_DIR    ?= build/crossings
CROSSINGS        ?= ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES ?= ring ldo bias div tdc $(RIPPLE_BENCH)

# process, vdd, temperature, rfac, cfac
CROSSING_ss_cold          := ss 0.665 0 1.15 1.10
CROSSING_ff_hot_low       := ff 0.665 105 0.85 0.90
CROSSING_ss_fast_passives := ss 0.665 105 0.85 0.90
CROSSING_ff_slow_passives := ff 0.735 0 1.15 1.10

RIPPLE_BENCH = $(shell $(PYTHON) -c 'import tomllib; c = tomllib.load(open("$(CONFIG)", "rb")); print(" ".join(b["name"] for b in c.get("bench", []) if b["name"] == "ripple"))')
CROSSING_RUNS = $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(CROSSINGS_DIR)/$(c)/$(b).status))

.PHONY: crossings crossing-runs

# Each crossing is a corner of its own in a configuration that includes the project's.
# signoff sim refuses --at rfac or cfac for a deck whose own text never uses them, though
# the cells under it do, and a corner carries them to every deck and cell alike.
crossings:
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	{ echo 'include = "$(CONFIG)"'; \
	  $(foreach c,$(CROSSINGS),echo '[[corner]]'; echo 'name = "$(c)"'; \
	    echo 'process = "$(word 1,$(CROSSING_$(c)))"'; echo 'vdd = $(word 2,$(CROSSING_$(c)))'; \
	    echo 'temp = $(word 3,$(CROSSING_$(c)))'; \
	    echo 'params = {rfac = $(word 4,$(CROSSING_$(c))), cfac = $(word 5,$(CROSSING_$(c))), wire = 1}';) \
	} > $(CROSSINGS_DIR)/crossings.toml
	{ echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')"; \
	  echo "date = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(CROSSINGS_DIR)/run.txt
	$(MAKE) -j $(CROSSINGS_JOBS) crossing-runs
	$(PYTHON) doc/crossings.py $(CROSSINGS_DIR) --crossings "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)"

crossing-runs: $(CROSSING_RUNS)

# The rows' own temperatures and wire loads would sweep, so both are pinned to the crossing's.
# A run that fails leaves its status and log, and the report counts it as a failure.
$(CROSSINGS_DIR)/%.status:
	mkdir -p $(dir $@)
	crossing=$(patsubst %/,%,$(dir $*)); \
	signoff sim $(CROSSINGS_DIR)/crossings.toml $(notdir $*) --corner $$crossing \
	    --at temp=$(word 3,$(CROSSING_$(patsubst %/,%,$(dir $*)))) --at wire=1 -j 1 \
	    --out $(CROSSINGS_DIR)/$* > $(CROSSINGS_DIR)/$*.log 2>&1; echo $$? > $@
