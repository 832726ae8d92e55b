# ORTAF make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check venv test signoff pending tb core core-plot clean

check: venv
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	@echo "== tests"
	$(VENV)/bin/python -m pytest -q tests

# run every configuration, and fail if any one fails
signoff: venv
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the filter on transistors: a 50 kHz tone, a step and an AC sweep
tb: venv
	signoff sim signoff/ortaf.toml thd --corner $(CORNER)
	signoff sim signoff/ortaf.toml step --corner $(CORNER)
	signoff sim signoff/ortaf.toml ac --corner $(CORNER)

# the drawn transconductor core, from the kit's device generators
core:
	$(PYTHON_EXE) scripts/draw_core.py --out build/core

# the layout picture in doc/
core-plot: core
	$(PYTHON_EXE) scripts/plot_core.py --gds build/core/ortaf_gm_core.gds --png doc/ortaf_gm_core.png

clean:
	rm -rf build
