RUN ?= build/signoff/capo_null

.PHONY: datasheet

# signoff exits 1 on FAIL, and such a run still gets its datasheet, so the run counts once it has left its report
datasheet: all | venv
	@if [ ! -f $(RUN)/report.json ]; then \
	    $(SIGNOFF) run signoff/capo_null.toml --out $(RUN) || true; \
	    if [ ! -f $(RUN)/report.json ]; then echo "datasheet: signoff left no $(RUN)/report.json" >&2; exit 1; fi; \
	fi
	$(PYTHON) scripts/datasheet.py --run $(RUN)
