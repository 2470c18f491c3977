PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/tables.mk
include mk/logic.mk

.PHONY: all netlists check-netlists unit sim test clean

all: tables logic synth

netlists:
	$(PYTHON) scripts/gen_network.py
	$(PYTHON) scripts/gen_trim_dac.py

# the generated subcircuits are committed, so a stale one fails here
check-netlists: netlists
	git diff --exit-code -- spice/network.spice spice/trim_dac.spice

unit:
	$(PYTHON) tests/test_channel_post.py
	$(PYTHON) tests/test_gmid_tables.py

sim: logic
	$(SIGNOFF) sim signoff/capo_null.toml channel --corner $(CORNER)
	$(PYTHON) scripts/plot_channel.py build/signoff/capo_null/spec/channel/$(CORNER)/channel.txt build/sim/channel_$(CORNER).png

test: all check-netlists unit
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
