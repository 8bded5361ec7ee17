# ==================================================================================================
# Makefile    Simulation and sign-off of the Alrivo regulator
# ==================================================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc stb loadstep iq startup psrr noise bias modes linestep brownout overload limit uvlo
PYTEST  := $(wildcard model/test_*.py)

.PHONY: all sim check review tools gds layout-png curves datasheet design-table edges clean \
        model-grid model-loop model-psrr model-records

all: check

# --------------------------------------------------------------------------------------------------
# Tools
# --------------------------------------------------------------------------------------------------
tools:
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH; it is the project's sign-off tool"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: no IHP SG13G2 models under $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

# --------------------------------------------------------------------------------------------------
# Every bench at the typical corner, mismatch left out
# --------------------------------------------------------------------------------------------------
# One signoff sim of all benches, spread over the cores. Its table marks the rows of
# signoff/pending, and it fails only when a run fails or a row that is not pending misses.
# signoff sim exits 1 on any missed row, pending ones too, so sim_rows.py judges the rows
# and every other exit status fails.
SIM_CORES ?= $(shell nproc)

sim: tools gds
	@mkdir -p build
	@status=0; signoff sim signoff/alrivo.toml $(BENCHES) --corner tt --samples 0 -j $(SIM_CORES) \
	  --out build/sim > build/sim.log 2>&1 || status=$$?; \
	if [ $$status -eq 1 ]; then status=0; fi; \
	python3 design/sim_rows.py build/sim.log --benches $(BENCHES) || status=1; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	echo; tail -n 1 build/sim.log; \
	exit $$status

# --------------------------------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------------------------------
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2"; exit 1; }
	@test -d "$(KIT_KLAYOUT)/python/sg13g2_pycell_lib" || { echo "error: no IHP SG13G2 PCells under $(KIT_KLAYOUT)"; exit 1; }
	@rm -f build/gds/alrivo_ea.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/alrivo_ea.py
	@test -s build/gds/alrivo_ea.gds || { echo "error: klayout wrote no build/gds/alrivo_ea.gds"; exit 1; }

layout-png: gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r doc/plot_layout.py

# --------------------------------------------------------------------------------------------------
# Typical curves for the datasheet, from the sign-off run that make check leaves
# --------------------------------------------------------------------------------------------------
CURVE_RUN     := build/signoff/alrivo/spec
CURVE_BENCHES := dc stb loadstep startup psrr noise

curves:
	@test -d $(CURVE_RUN) || { echo "error: no $(CURVE_RUN); run make check first"; exit 1; }
	@for bench in $(CURVE_BENCHES); do \
	  ls $(CURVE_RUN)/$$bench/tt/curve_*.txt >/dev/null 2>&1 || \
	    { echo "error: no curve files in $(CURVE_RUN)/$$bench/tt; run make check first"; exit 1; }; \
	done
	python3 doc/plot_curves.py --label "signoff run at commit $$(git rev-parse --short HEAD)" $(CURVE_RUN)

# --------------------------------------------------------------------------------------------------
# The model's own tests, then sign-off of every configuration
# --------------------------------------------------------------------------------------------------
check: tools gds
	@test -n "$(PYTEST)" || { echo "error: no model/test_*.py"; exit 1; }
	python3 -m pytest -q $(PYTEST)
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# --------------------------------------------------------------------------------------------------
# Design-review runs, outside CI
# --------------------------------------------------------------------------------------------------
# Each case is PATCH:BENCH:CORNER. The patch from tests/cases is applied to a copy in build/review.
REVIEW := review_gate_cap_plus_half:loadstep:slow review_no_startup:bias:tt \
          review_no_startup:startup:tt review_no_startup:iq:tt

review: tools gds
	@for case in $(REVIEW); do \
	  patch=$${case%%:*}; rest=$${case#*:}; bench=$${rest%%:*}; corner=$${rest#*:}; \
	  dir=build/review/$$patch-$$bench-$$corner; rm -rf $$dir; mkdir -p $$dir/build/gds; \
	  cp -r netlist bench signoff layout $$dir/; cp build/gds/alrivo_ea.gds $$dir/build/gds/; \
	  patch -s -p1 -d $$dir < tests/cases/$$patch.patch || exit 1; \
	  echo "== $$patch, $$bench at $$corner"; \
	  (cd $$dir && signoff sim signoff/alrivo.toml $$bench --corner $$corner --samples 0) > $$dir/sim.log 2>&1; \
	  grep -E "^$$bench |^row " $$dir/sim.log; \
	done

clean:
	rm -rf build

# --------------------------------------------------------------------------------------------------
# Crossing corners and the long mismatch run, outside CI
# --------------------------------------------------------------------------------------------------
# A bench that fails at a crossing is tabulated as a failure, so the loop carries on past it.
CROSS_CONFIG     := crossings/alrivo_crossings.toml
CROSS_BENCHES    := bias dc stb startup loadstep limit uvlo
CROSS_CORNERS    := ss_cold_3v3_wcs ss_cold_1v6_bcs ss_cold_3v3_bcs ff_hot_1v6_bcs ff_hot_1v6_wcs ff_hot_3v3_wcs
MISMATCH_SAMPLES := 300

.PHONY: crossings mismatch

crossings: tools gds
	@rm -rf build/crossings && mkdir -p build/crossings
	@signoff validate $(CROSS_CONFIG)
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  run=build/crossings/$$bench-$$corner; \
	  echo "== $$bench at $$corner"; \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 --out $$run > $$run.log 2>&1; \
	  echo $$? > $$run.status; \
	done; done
	@python3 crossings/collect.py build/crossings --config $(CROSS_CONFIG) --benches "$(CROSS_BENCHES)" --corners "$(CROSS_CORNERS)"

mismatch: tools gds
	@rm -rf build/mismatch && mkdir -p build/mismatch
	@echo "== dc at tt, $(MISMATCH_SAMPLES) mismatch samples"
	@signoff sim signoff/alrivo.toml dc --corner tt --samples $(MISMATCH_SAMPLES) --out build/mismatch/dc > build/mismatch/dc.log 2>&1; \
	  echo "signoff sim exit code $$?, log in build/mismatch/dc.log"
	@python3 crossings/mismatch.py build/mismatch/dc/spec/values.csv --samples $(MISMATCH_SAMPLES)

# --------------------------------------------------------------------------------------------------
# Operating points and poles behind doc/design.rst, outside CI
# --------------------------------------------------------------------------------------------------
# --------------------------------------------------------------------------------------------------
# Load edges faster than 1 us at the slow corner, outside CI
# --------------------------------------------------------------------------------------------------
edges: tools gds
	@mkdir -p build
	@signoff sim design/alrivo_design.toml edges --corner slow --samples 0 --out build/edges \
	  > build/edges.log 2>&1 || { cat build/edges.log; exit 1; }
	@grep -E "^edges " build/edges.log | tr ',' '\n' | grep -E "undershoot_"

design-table: tools gds
	@rm -rf build/design && mkdir -p build/design
	@for corner in tt slow fast; do \
	  signoff sim design/alrivo_design.toml opinfo --corner $$corner --schematic --samples 0 \
	    --out build/design/$$corner > build/design/$$corner.log 2>&1 || { cat build/design/$$corner.log; exit 1; }; \
	done
	@python3 design/loop_table.py build/design

# --------------------------------------------------------------------------------------------------
# Datasheet tables from the last sign-off run
# --------------------------------------------------------------------------------------------------
# The label names HEAD, so run this on a build folder that make check left at HEAD, or name the run
# with DATASHEET_RUN="signoff run at commit ...".
DATASHEET_VALUES := build/signoff/alrivo/spec/values.csv
DATASHEET_CORE   := build/signoff/alrivo_ea/spec/values.csv

datasheet:
	@test -f $(DATASHEET_VALUES) || { echo "error: no $(DATASHEET_VALUES); run make check first"; exit 1; }
	@run="$(DATASHEET_RUN)"; \
	if [ -z "$$run" ]; then \
	  commit=$$(git rev-parse --short HEAD) || { echo "error: no git commit to name the run"; exit 1; }; \
	  run="signoff run at commit $$commit"; \
	fi; \
	if [ -f $(DATASHEET_CORE) ]; then core="--core $(DATASHEET_CORE)"; \
	else echo "note: no $(DATASHEET_CORE), so the rows of signoff/alrivo_ea.toml print as not run"; fi; \
	python3 doc/datasheet_tables.py $(DATASHEET_VALUES) $$core --label "$$run" --output doc/datasheet_tables.rst

# --------------------------------------------------------------------------------------------------
# Model records from the last sign-off run, outside CI
# --------------------------------------------------------------------------------------------------
# The model is fitted again from each corner's header and cells in the run folder. model-records
# runs the three records one after another, so no more than three ngspice runs share the machine.
RECORD_RUN := build/signoff/alrivo/spec

model-grid model-loop model-psrr: model-%: tools
	@test -d $(RECORD_RUN)/model || { echo "error: no $(RECORD_RUN)/model; run make check first"; exit 1; }
	python3 -m model.records $* $(RECORD_RUN)

model-records:
	@status=0; for record in grid loop psrr; do \
	  $(MAKE) --no-print-directory model-$$record || status=1; \
	done; \
	exit $$status
