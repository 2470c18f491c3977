# every script in layout/ but the shared primitives and the plotter draws one leaf
LEAVES := $(sort $(basename $(notdir $(filter-out layout/draw.py layout/plot_layout.py,$(wildcard layout/*.py)))))
LAYOUT_GDS := $(LEAVES:%=build/layout/%.gds)

# leaves whose matching matters get a plot in doc/
PLOTTED := $(filter opamp_core network trim_dac latch,$(LEAVES))

.PHONY: layout layout-gds

layout-gds: | venv
	@for leaf in $(LEAVES); do \
	    echo "layout/$$leaf.py"; \
	    $(PYTHON) layout/$$leaf.py build/layout/$$leaf.gds > /dev/null || exit 1; \
	done

layout: layout-gds
	@for leaf in $(LEAVES); do $(SIGNOFF) extract signoff/$$leaf.toml $$leaf || exit 1; done
	@for leaf in $(PLOTTED); do \
	    $(PYTHON) layout/plot_layout.py build/layout/$$leaf.gds doc/$${leaf}_layout.png || exit 1; \
	done
