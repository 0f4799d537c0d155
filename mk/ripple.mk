# The ripple bench at the twelve conditions of its row, outside CI: 12 to 43 CPU-minutes a
# run (doc/ripple.md, Cost), more than CI's time leaves beside the rest.
# Its configuration includes the project's and adds the bench, so the row is judged as in
# the sign-off.

RIPPLE_JOBS ?= 4
RIPPLE_DIR  ?= build/ripple

.PHONY: ripple

ripple:
	rm -rf $(RIPPLE_DIR)
	mkdir -p $(RIPPLE_DIR)
	{ echo 'include = "$(CONFIG)"'; echo '[[bench]]'; echo 'name = "ripple"'; \
	  echo 'command = "python3 benches/ripple.py"'; \
	  echo 'cell = ["sadring_bias", "sadring_dac", "sadring_ldo", "sadring_dco", "sadring_buf"]'; \
	  echo 'minutes = 120'; \
	} > $(RIPPLE_DIR)/ripple.toml
	{ echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')"; \
	  echo "date = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(RIPPLE_DIR)/run.txt
	$(MAKE) -j 3 $(foreach c,$(or $(RIPPLE_CORNERS),tt ss ff),$(RIPPLE_DIR)/$(c).status)

# One signoff sim a corner, so the three corners' runs go side by side.
$(RIPPLE_DIR)/%.status:
	signoff sim $(RIPPLE_DIR)/ripple.toml ripple --corner $* -j $(RIPPLE_JOBS) \
	    --out $(RIPPLE_DIR)/$* $(RIPPLE_AT) > $(RIPPLE_DIR)/$*.log 2>&1; echo $$? > $@
