# ORTAF make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check venv test signoff pending tb core core-plot corners mc model clean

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

# corner matrix and mismatch run, outside CI
JOBS ?= $(shell nproc)
SEEDS ?= 20
comma := ,
MATRIX := matrix/ortaf_matrix.toml
MISMATCH := matrix/ortaf_mc.toml
FILTER_BENCHES := tb,ac,thd,wake,supply,noise,cmfb,step
TABLE := python3 scripts/matrix_table.py

corners: venv core
	@corners=$$($(TABLE) list-corners --config $(MATRIX)) || exit 1; \
	rm -rf build/corners; \
	start=$$(date +%s); status=0; \
	echo "== signoff sim $(MATRIX) at $$corners"; \
	signoff sim $(MATRIX) $(subst $(comma), ,$(FILTER_BENCHES)) gm_dc --corner $$corners \
	  --samples 0 -j $(JOBS) --out build/corners || status=1; \
	echo "== signoff sim took $$(( $$(date +%s) - start )) s"; \
	$(TABLE) corners --config $(MATRIX) --run $(FILTER_BENCHES),gm_dc $$corners build/corners/spec/values.csv \
	  --command "make corners" --out doc/corners.md || status=1; \
	exit $$status

mc: venv core
	@rm -rf build/mc; \
	start=$$(date +%s); status=0; \
	echo "== signoff sim $(MISMATCH) at tt, $(SEEDS) samples"; \
	signoff sim $(MISMATCH) $(subst $(comma), ,$(FILTER_BENCHES)) offset --corner tt \
	  --samples $(SEEDS) -j $(JOBS) --out build/mc/tt || status=1; \
	echo "== signoff sim $(MISMATCH) ac at ss_hot and ff_cold, $(SEEDS) samples"; \
	signoff sim $(MISMATCH) ac --corner ss_hot,ff_cold \
	  --samples $(SEEDS) -j $(JOBS) --out build/mc/ac || status=1; \
	echo "== signoff sim took $$(( $$(date +%s) - start )) s"; \
	$(TABLE) mc --config $(MISMATCH) --samples $(SEEDS) \
	  --run $(FILTER_BENCHES),offset tt build/mc/tt/spec/values.csv \
	  --run ac ss_hot,ff_cold build/mc/ac/spec/values.csv \
	  --command "make mc SEEDS=$(SEEDS)" --out doc/mismatch.md || status=1; \
	exit $$status

# model fitted at every corner of the matrix, its THD curves and its yield, outside CI
MODEL_CONFIG := matrix/corners.toml

model: venv core
	@corners=$$($(TABLE) list-corners --config $(MODEL_CONFIG)) || exit 1; \
	rm -rf build/model; \
	start=$$(date +%s); status=0; \
	echo "== signoff sim $(MODEL_CONFIG) model at $$corners"; \
	signoff sim $(MODEL_CONFIG) model --corner $$corners --samples 0 -j $(JOBS) \
	  --out build/model/corners || status=1; \
	echo "== signoff sim $(MODEL_CONFIG) model at tt, $(SEEDS) samples"; \
	signoff sim $(MODEL_CONFIG) model --corner tt --samples $(SEEDS) -j $(JOBS) \
	  --out build/model/mc || status=1; \
	echo "== signoff sim took $$(( $$(date +%s) - start )) s"; \
	$(VENV)/bin/python model/report.py --config $(MODEL_CONFIG) --corners build/model/corners \
	  --mc build/model/mc --command "make model" --md doc/model.md --json doc/model.json || status=1; \
	exit $$status

clean:
	rm -rf build
