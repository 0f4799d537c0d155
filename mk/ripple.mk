# The ripple bench at all twelve conditions of its row, outside CI: 15 to 24 CPU-minutes a
# run, about 3.7 CPU-hours in all, more than CI's whole budget.
# Its runs get 120 minutes each, since they may share the machine with other work.

RIPPLE_JOBS ?= 4
RIPPLE_DIR  ?= build/ripple

.PHONY: ripple

ripple:
	rm -rf $(RIPPLE_DIR)
	mkdir -p $(RIPPLE_DIR)
	{ echo 'include = "$(CONFIG)"'; echo '[[bench]]'; echo 'name = "ripple"'; \
	  echo 'deck = "benches/ripple.sp"'; echo 'post = "python3 benches/ripple.py"'; echo 'minutes = 120'; \
	} > $(RIPPLE_DIR)/ripple.toml
	{ echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')"; \
	  echo "date = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(RIPPLE_DIR)/run.txt
	$(MAKE) -j 3 $(foreach c,$(or $(RIPPLE_CORNERS),tt ss ff),$(RIPPLE_DIR)/$(c).status)

# One signoff sim a corner, so the three corners' runs go side by side.
$(RIPPLE_DIR)/%.status:
	signoff sim $(RIPPLE_DIR)/ripple.toml ripple --corner $* -j $(RIPPLE_JOBS) \
	    --out $(RIPPLE_DIR)/$* $(RIPPLE_AT) > $(RIPPLE_DIR)/$*.log 2>&1; echo $$? > $@
