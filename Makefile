# ORTAF make targets

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check venv test signoff pending tb sim layout core layout-plot layout-table corners corners-again mc model cmrange cmrange-table trim-table margins thd-amplitude datasheet clean

# the drawn blocks and the compiled logic, which the benches simulate
LAYOUT := build/layout
DRAWN := $(sort $(basename $(notdir $(wildcard layout/ortaf_*.py))))
LAYOUT_GDS := $(DRAWN:%=$(LAYOUT)/%.gds)
CORE_GDS := $(LAYOUT)/ortaf_gm_core.gds
LOGIC_VVP := build/logic/ortaf_ctrl.vvp
BUILT := $(LAYOUT_GDS) $(LOGIC_VVP)

# The tests run beside the configurations, and their output follows them.
check: venv
	@mkdir -p build; status=0; \
	( $(MAKE) --no-print-directory test > build/test.log 2>&1; echo $$? > build/test.status ) & \
	tests=$$!; \
	$(MAKE) --no-print-directory -j $(JOBS) $(BUILT) || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests; \
	cat build/test.log; \
	test "$$(cat build/test.status 2>/dev/null)" = 0 || status=1; \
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

# Run every configuration, and fail if any one fails. The drawn blocks' own
# configurations run side by side with the filter's, one core each and at a lower
# priority, so that they take the cores that the filter's faults leave idle. Their
# output follows the filter's.
FILTER_CONFIG := signoff/ortaf.toml
BLOCK_CONFIGS := $(filter-out $(FILTER_CONFIG),$(CONFIGS))

signoff: venv $(BUILT)
	@rm -rf build/check; mkdir -p build/check; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( nice -n 10 signoff run -j 1 $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	  pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(FILTER_CONFIG)"; \
	signoff run $(FILTER_CONFIG) || status=1; \
	wait $$pids; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the filter on transistors: a 50 kHz tone, a step and an AC sweep
tb: venv $(BUILT)
	signoff sim signoff/ortaf.toml thd --corner $(CORNER)
	signoff sim signoff/ortaf.toml step --corner $(CORNER)
	signoff sim signoff/ortaf.toml ac --corner $(CORNER)

# one bench of the filter at one corner, for instance make sim BENCH=mode CORNER=ss_hot
BENCH ?= ac
sim: venv $(BUILT)
	signoff sim signoff/ortaf.toml $(BENCH) --corner $(CORNER)

# the drawn blocks, each from its own script and the kit's device generators
layout: $(LAYOUT_GDS)

core: $(CORE_GDS)

$(LAYOUT)/%.gds: layout/%.py layout/common.py spice/%.spice
	$(PYTHON_EXE) layout/$*.py --out $(@D)

# the layout pictures in doc/
layout-plot: $(LAYOUT_GDS)
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/plot.py --gds $(LAYOUT)/$$cell.gds --png doc/$$cell.png || exit 1; \
	done

# ortaf_ctrl for d_cosim in the wake bench, and its OpenROAD flow run
.PHONY: logic-sim flow

logic-sim: $(LOGIC_VVP)

$(LOGIC_VVP): rtl/ortaf_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

flow:
	bash flow/run_flow.sh

# corner matrix and mismatch run, outside CI
JOBS ?= $(shell nproc)
SEEDS ?= 20
comma := ,
MATRIX := matrix/ortaf_matrix.toml
MISMATCH := matrix/ortaf_mc.toml
FILTER_BENCHES := tb,ac,thd,thd_cm,wake,supply,supply_codes,noise,cmfb,cmfb_codes,step,ac_1m,thd_1m,tb_1m,cmfb_1m,wake_1m,mode,trim,trim_thd,recover
# the benches with mismatch rows; supply_codes, cmfb_codes and trim_thd have none
MC_BENCHES := tb,ac,thd,thd_cm,wake,supply,noise,cmfb,step,ac_1m,thd_1m,tb_1m,cmfb_1m,wake_1m,mode,trim
TABLE := python3 scripts/matrix_table.py

corners: venv $(BUILT)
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

# some benches of the matrix again, after a change that only they see: the table takes
# them from this run and every other bench from the last make corners
AGAIN ?=
corners-again: venv $(BUILT)
	@test -n "$(AGAIN)" || { echo "name the benches, for instance make corners-again AGAIN=cmfb,cmfb_codes"; exit 1; }; \
	test -f build/corners/spec/values.csv || { echo "build/corners holds no run: run make corners first"; exit 1; }; \
	corners=$$($(TABLE) list-corners --config $(MATRIX)) || exit 1; \
	rm -rf build/corners_again; \
	start=$$(date +%s); status=0; \
	echo "== signoff sim $(MATRIX) $(AGAIN) at $$corners"; \
	signoff sim $(MATRIX) $(subst $(comma), ,$(AGAIN)) --corner $$corners \
	  --samples 0 -j $(JOBS) --out build/corners_again || status=1; \
	echo "== signoff sim took $$(( $$(date +%s) - start )) s"; \
	$(TABLE) corners --config $(MATRIX) --run $(FILTER_BENCHES),gm_dc $$corners build/corners/spec/values.csv \
	  --run $(AGAIN) $$corners build/corners_again/spec/values.csv \
	  --command "make corners, then make corners-again AGAIN=$(AGAIN)" --out doc/corners.md || status=1; \
	exit $$status

mc: venv $(BUILT)
	@rm -rf build/mc; \
	start=$$(date +%s); status=0; \
	echo "== signoff sim $(MISMATCH) at tt, $(SEEDS) samples"; \
	signoff sim $(MISMATCH) $(subst $(comma), ,$(MC_BENCHES)) offset --corner tt \
	  --samples $(SEEDS) -j $(JOBS) --out build/mc/tt || status=1; \
	echo "== signoff sim $(MISMATCH) ac at ss_hot and ff_cold, $(SEEDS) samples"; \
	signoff sim $(MISMATCH) ac --corner ss_hot,ff_cold \
	  --samples $(SEEDS) -j $(JOBS) --out build/mc/ac || status=1; \
	echo "== signoff sim took $$(( $$(date +%s) - start )) s"; \
	$(TABLE) mc --config $(MISMATCH) --samples $(SEEDS) \
	  --run $(MC_BENCHES),offset tt build/mc/tt/spec/values.csv \
	  --run ac ss_hot,ff_cold build/mc/ac/spec/values.csv \
	  --command "make mc SEEDS=$(SEEDS)" --out doc/mismatch.md || status=1; \
	exit $$status

# what the drawn blocks moved: the corner table with only the core extracted against
# the one with every block extracted
layout-table:
	python3 scripts/layout_table.py --before doc/corners_core.md --after doc/corners.md \
	  --command "make layout-table" --out doc/layouts.md

# input common-mode range, outside CI
CMRANGE_CORNERS := tt,ss_cold,ff_hot,tt_3v0_cold,ff_3v0_cold,sf_3v0_cold,fs_3v0_cold
CMRANGE_VICM := 1.2,1.3,1.4,1.5,1.6,1.65,1.7,1.8,1.9,2.0,2.1

# corners of the range that take the trim code of the ss part and of the ff part
CMRANGE_SS := ss_cold
CMRANGE_FF := ff_hot,ff_3v0_cold
TRIM_CODE = python3 scripts/trim_code.py --config $(MATRIX) --values build/cmrange_trim/search/spec/values.csv

# Points outside the range miss their rows, so signoff sim exits non-zero on a sound
# design. Its status is printed, and cmrange_table.py fails on any point without a value.
cmrange: venv $(BUILT)
	@rm -rf build/cmrange build/cmrange_trim; \
	start=$$(date +%s); \
	echo "== signoff sim $(MATRIX) thd ac at $(CMRANGE_CORNERS), vicm $(CMRANGE_VICM)"; \
	signoff sim $(MATRIX) thd ac --corner $(CMRANGE_CORNERS) --at vicm=$(CMRANGE_VICM) \
	  --samples 0 -j $(JOBS) --out build/cmrange; \
	echo "== signoff sim exited with $$?, took $$(( $$(date +%s) - start )) s"; \
	echo "== signoff sim $(MATRIX) trim at ss_cold and ff_hot, the codes of the ss and ff parts"; \
	signoff sim $(MATRIX) trim --corner ss_cold,ff_hot --samples 0 -j $(JOBS) \
	  --out build/cmrange_trim/search || exit 1; \
	ss=$$($(TRIM_CODE) --corner ss_cold) && ff=$$($(TRIM_CODE) --corner ff_hot) || exit 1; \
	echo "== signoff sim $(MATRIX) thd ac at $(CMRANGE_SS) with TRIM $$ss, at $(CMRANGE_FF) with TRIM $$ff"; \
	signoff sim $(MATRIX) thd ac --corner $(CMRANGE_SS) --at vicm=$(CMRANGE_VICM) --at trim=$$ss \
	  --samples 0 -j $(JOBS) --out build/cmrange_trim/ss; \
	signoff sim $(MATRIX) thd ac --corner $(CMRANGE_FF) --at vicm=$(CMRANGE_VICM) --at trim=$$ff \
	  --samples 0 -j $(JOBS) --out build/cmrange_trim/ff; \
	echo "== signoff sim took $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory cmrange-table

cmrange-table:
	python3 scripts/cmrange_table.py --config $(MATRIX) --corners $(CMRANGE_CORNERS) --vicm $(CMRANGE_VICM) \
	  --values build/cmrange/spec/values.csv --command "make cmrange" --out doc/cmrange.md
	@ss=$$($(TRIM_CODE) --corner ss_cold) && ff=$$($(TRIM_CODE) --corner ff_hot) || exit 1; \
	python3 scripts/cmrange_table.py --config $(MATRIX) --vicm $(CMRANGE_VICM) \
	  --run $$ss $(CMRANGE_SS) build/cmrange_trim/ss/spec/values.csv \
	  --run $$ff $(CMRANGE_FF) build/cmrange_trim/ff/spec/values.csv \
	  --command "make cmrange" --out doc/cmrange_trim.md

# f0 against the trim code at tt in both ranges, outside CI
TRIM_CODES := $(shell seq -s, 0 31)

trim-table: venv $(BUILT)
	@rm -rf build/trim; status=0; \
	echo "== signoff sim signoff/ortaf.toml ac and ac_1m at tt, TRIM 0 to 31"; \
	signoff sim signoff/ortaf.toml ac --corner tt --at trim=$(TRIM_CODES) -j $(JOBS) --out build/trim/low || status=1; \
	signoff sim signoff/ortaf.toml ac_1m --corner tt --at trim=$(TRIM_CODES) -j $(JOBS) --out build/trim/high || status=1; \
	python3 scripts/trim_table.py --config signoff/ortaf.toml \
	  --values build/trim/low/spec/values.csv build/trim/high/spec/values.csv \
	  --command "make trim-table" --out doc/trim.md || status=1; \
	exit $$status

# CMFB margins of X and Y at every corner, outside CI
margins: venv $(BUILT)
	@corners=$$($(TABLE) list-corners --config $(MATRIX)) || exit 1; \
	rm -rf build/margins; status=0; \
	echo "== signoff sim $(MATRIX) cmfb at $$corners"; \
	signoff sim $(MATRIX) cmfb --corner $$corners --samples 0 -j $(JOBS) --out build/margins || status=1; \
	python3 scripts/margin_table.py --config $(MATRIX) --corners $$corners --run build/margins \
	  --command "make margins" --out doc/margins.md || status=1; \
	exit $$status

# THD against input amplitude at the five corners of the lock, outside CI
THD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
THD_VPPD := 0.25,0.5,1,1.5,2

# The THD limit holds at 1 Vppd, so larger inputs may miss it and signoff sim then exits
# non-zero. Its status is printed, and thd_table.py fails on any point without a value.
thd-amplitude: venv $(BUILT)
	@rm -rf build/thd_amplitude; \
	echo "== signoff sim $(MATRIX) thd at $(THD_CORNERS), vppd $(THD_VPPD)"; \
	signoff sim $(MATRIX) thd --corner $(THD_CORNERS) --at vppd=$(THD_VPPD) \
	  --samples 0 -j $(JOBS) --out build/thd_amplitude; \
	echo "== signoff sim exited with $$?"; \
	python3 scripts/thd_table.py --config $(MATRIX) --corners $(THD_CORNERS) --vppd $(THD_VPPD) \
	  --values build/thd_amplitude/spec/values.csv --command "make thd-amplitude" --out doc/thd_amplitude.md

# datasheet and its plots, from the committed tables and the model records
STEP_RAW := build/datasheet/step/spec/step/tt/step.raw
WAKE_RAW := build/datasheet/wake/spec/wake/tt/wake.raw

datasheet: venv $(BUILT)
	@test -f doc/model.json || { echo "error: doc/model.json is missing; run make model first, since the datasheet quotes the model" >&2; exit 1; }
	signoff sim signoff/ortaf.toml step --corner tt -j 1 --out build/datasheet/step
	signoff sim signoff/ortaf.toml wake --corner tt -j 1 --out build/datasheet/wake
	python3 scripts/plot_datasheet.py --step-raw $(STEP_RAW) --wake-raw $(WAKE_RAW) --out doc
	python3 scripts/datasheet.py --step-raw $(STEP_RAW) --wake-raw $(WAKE_RAW) --out doc/datasheet.md

# model fitted at every corner of the matrix, its THD curves and its yield, outside CI
MODEL_CONFIG := matrix/corners.toml

model: venv $(BUILT)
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
