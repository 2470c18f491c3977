PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) scripts/gmid_tables.py --outdir build/tables --doc doc/gmid_tables.md
