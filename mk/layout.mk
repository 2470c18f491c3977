LAYOUT_GDS := build/layout/opamp_core.gds

.PHONY: layout layout-gds

layout-gds: | venv
	$(PYTHON) layout/opamp_core.py $(LAYOUT_GDS)

layout: layout-gds
	$(SIGNOFF) extract signoff/opamp_core.toml opamp_core
	$(PYTHON) layout/plot_layout.py $(LAYOUT_GDS) doc/opamp_core_layout.png
