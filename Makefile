VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CORNER ?= tt
SAMPLES ?= 30
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/tables.mk
include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk
include mk/flow.mk

.PHONY: all venv netlists check-netlists unit sim crossings mismatch test clean

# python packages that the project imports
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib gdstk

venv: $(VENV)/bin/python

tables synth: | venv

all: tables logic flow layout-gds

netlists: | venv
	$(PYTHON) scripts/gen_network.py
	$(PYTHON) scripts/gen_trim_dac.py

# the generated subcircuits are committed, so a stale one fails here
check-netlists: netlists
	git diff --exit-code -- spice/network.spice spice/trim_dac.spice

unit: | venv
	$(PYTHON) tests/test_channel_post.py
	$(PYTHON) tests/test_gmid_tables.py
	$(PYTHON) tests/test_bench_measures.py
	$(PYTHON) tests/test_signoff_results.py
	$(PYTHON) tests/test_model.py
	$(PYTHON) tests/test_logic_bench.py
	$(PYTHON) tests/test_datasheet.py
	$(PYTHON) tests/test_flow_report.py
	$(PYTHON) tests/test_logic_presets.py
	$(PYTHON) tests/test_bench_runs.py

# the nominal run alone: every parameter that the rows sweep is pinned at the corner's or the deck's value
sim: logic layout-gds | venv
	at=$$($(PYTHON) scripts/bench_runs.py nominal signoff/capo_null.toml channel $(CORNER)) && \
	    $(SIGNOFF) sim signoff/capo_null.toml channel --corner $(CORNER) --samples 0 $$at --out build/sim
	$(PYTHON) scripts/plot_channel.py build/sim/spec/channel/$(CORNER)_*/channel.txt build/sim/channel_$(CORNER).png

# long runs kept out of CI, each on two cores
crossings: logic flow layout-gds | venv
	$(PYTHON) scripts/crossings.py

mismatch: logic layout-gds | venv
	$(PYTHON) scripts/mismatch.py --samples $(SAMPLES)

test: all check-netlists unit
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
