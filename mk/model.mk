.PHONY: model yield

# the model bench at one corner, with its block runs and the channel beside it
model: logic layout-gds | venv
	$(SIGNOFF) sim signoff/capo_null.toml model --corner $(CORNER) --out build/model

# 100,000 draws at every corner, recorded in doc/model_yield.md
yield: logic layout-gds | venv
	$(PYTHON) model/yield_runs.py
