RUN ?= build/signoff/capo_null

# each leaf with a configuration of its own is run beside the channel, where the datasheet reads its report
LEAF_RUNS := $(dir $(RUN:%/=%))
LEAF_CONFIGS = $(filter $(LEAVES:%=signoff/%.toml),$(CONFIGS))

.PHONY: datasheet

# signoff exits 1 on FAIL, and such a run still gets its datasheet, so a run counts once it has left its report
datasheet: all | venv
	@run() { \
	    if [ ! -f $$2/report.json ]; then \
	        $(SIGNOFF) run $$1 --out $$2 || true; \
	        if [ ! -f $$2/report.json ]; then echo "datasheet: signoff left no $$2/report.json" >&2; exit 1; fi; \
	    fi; \
	}; \
	run signoff/capo_null.toml $(RUN); \
	for config in $(LEAF_CONFIGS); do run $$config $(LEAF_RUNS)$$(basename $$config .toml); done
	$(PYTHON) scripts/datasheet.py --run $(RUN)
