# Brivel make targets

CONFIG ?= signoff/brivel.toml
PYTHON ?= python3
OP_JOBS ?= 3
BUDGET_CORNERS ?= tt,ss_hot,ff_cold
PLOTS := build/plots

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

# keep matplotlib's cache out of HOME
export MPLCONFIGDIR := $(CURDIR)/build/mplconfig

MISMATCH_SAMPLES ?= 200
MISMATCH_JOBS ?= 6

RECORD_CORNERS ?= tt,ss_cold,ss_hot,ff_hot,ff_cold
RECORD_JOBS ?= 3

EYE_MISMATCH_SAMPLES ?= 30
EYE_MISMATCH_JOBS ?= 6

SWEEPS_CONFIG := signoff/sweeps/brivel_sweeps.toml
SWEEPS_JOBS ?= 6

.PHONY: all plots test check op mismatch eye-mismatch budget crossings records sweeps datasheet layout gds

# B1's layout: Magic draws it from the kit's device generators; the PNG comes from
# KLayout's Python module, in $(KLAYOUT_PYTHON)
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/gds/brivel_bq1.gds
LAYOUT_PNG := doc/brivel_bq1_layout.png

all: plots

# Use python3 when it has matplotlib, else a venv under build/ with it installed.
$(PLOTS)/python:
	@mkdir -p $(PLOTS)
	@if $(PYTHON) -c "import matplotlib" 2>/dev/null; then \
		echo "plots: $(PYTHON) has matplotlib"; \
		command -v $(PYTHON) > $@; \
	else \
		echo "plots: installing matplotlib into build/venv"; \
		$(PYTHON) -m venv --system-site-packages build/venv; \
		build/venv/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib; \
		echo build/venv/bin/python > $@; \
	fi

plots: $(PLOTS)/python gds
	@echo "plots: tuned response at tt"
	signoff sim $(CONFIG) gd40 --corner tt --out $(PLOTS)/gd40 -j 1
	@echo "plots: PRBS7 eye at tt"
	signoff sim $(CONFIG) func --corner tt --out $(PLOTS)/func -j 1
	$$(cat $(PLOTS)/python) scripts/plot.py \
		--response $(PLOTS)/gd40/spec/gd40/tt/response.txt \
		--eye $(PLOTS)/func/spec/func/tt/eye.txt \
		--period 10e-9 --skip 300e-9 --out $(PLOTS) --source "extracted B1"

test:
	$(PYTHON) tests/run.py

$(GDS): layout/brivel_bq1.tcl circuits/brivel_bq1.spice circuits/brivel_amp.spice circuits/brivel_sk.spice
	@test -n "$(PDK_ROOT)" -a -f "$(MAGICRC)" || { echo "layout: PDK_ROOT does not hold sky130A's magicrc" >&2; exit 1; }
	@mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/brivel_bq1.tcl > build/gds/brivel_bq1.log 2>&1 \
		|| { tail -20 build/gds/brivel_bq1.log >&2; exit 1; }
	@grep -q "wrote $(GDS)" build/gds/brivel_bq1.log || { tail -20 build/gds/brivel_bq1.log >&2; exit 1; }
	@if grep -q "problems occurred" build/gds/brivel_bq1.log; then grep "problems occurred" build/gds/brivel_bq1.log >&2; exit 1; fi
	@echo "layout: $(GDS)"

gds: $(GDS)

# the GDS and the committed picture of it
layout: $(GDS)
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(GDS) $(LAYOUT_PNG)

# Every signoff/*.toml but the included limits files is a configuration.
# signoff builds nothing, so the layout is built first.
check: test gds
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' || true); \
	if [ -z "$$configs" ]; then echo "check: no configuration in signoff/" >&2; exit 1; fi; \
	for config in $$configs; do \
		echo "check: signoff run $$config"; \
		signoff run $$config; \
	done
	@echo
	@echo "Pending items (signoff/pending)"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi

op: gds
	@mkdir -p build/op doc
	@corners=$$($(PYTHON) scripts/op_table.py --corners); \
	echo "op: corners $$corners, $(OP_JOBS) at a time"; \
	signoff sim $(CONFIG) op --corner $$corners -j $(OP_JOBS) --schematic --out build/op/signoff; \
	for corner in $${corners//,/ }; do \
		cp build/op/signoff/spec/op/$$corner/run.log build/op/$$corner.log; \
	done
	$(PYTHON) scripts/op_table.py --logs build/op --config $(CONFIG) --output doc/op_table.md

# Run the mismatch samples of mc40 and of the op bench at tt and summarise them.
mismatch: gds
	@mkdir -p build/mismatch doc
	signoff sim $(CONFIG) mc40 --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/edge
	signoff sim $(CONFIG) op --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/nodes
	$(PYTHON) scripts/mismatch.py --edge build/mismatch/edge/spec/mc40 --nodes build/mismatch/nodes/spec/op \
		--command "make mismatch MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)" --output doc/mismatch.md

# Outside CI: a 2.85 us PRBS7 record in each mismatch sample at tt, at the mid trim
# code and trimmed, with the eye about 0 V written to doc/eye_mismatch.md (about 70
# CPU-minutes for 30 samples)
eye-mismatch: gds
	@mkdir -p build/eye_mismatch
	signoff sim benches/eye_mismatch/brivel_eye_mismatch.toml eye_mismatch --corner tt \
		--samples $(EYE_MISMATCH_SAMPLES) -j $(EYE_MISMATCH_JOBS) --out build/eye_mismatch/signoff
	$(PYTHON) scripts/eye_mismatch.py --runs build/eye_mismatch/signoff/spec/eye_mismatch --threshold 0 \
		--command "make eye-mismatch EYE_MISMATCH_SAMPLES=$(EYE_MISMATCH_SAMPLES)" --output doc/eye_mismatch.md

# Print the figures even when a row of gd40 or step is missed, then fail.
# The copies of B1 are made from its schematic, so every bench of the budget runs on
# the schematics.
budget:
	@mkdir -p build/budget
	@echo "budget: b1_terms, gd40 and step at $(BUDGET_CORNERS) on the schematics, two at a time"
	@status=0; \
	signoff sim $(CONFIG) b1_terms gd40 step --corner $(BUDGET_CORNERS) -j 2 --schematic --out build/budget || status=$$?; \
	$(PYTHON) scripts/budget.py --runs build/budget/spec --corners $(BUDGET_CORNERS); \
	exit $$status

# Outside CI: each block's shortest bench at the crossings, written to doc/crossings.md
CROSSINGS_JOBS ?= 2
crossings: gds
	$(PYTHON) scripts/crossings.py --output doc/crossings.md --jobs $(CROSSINGS_JOBS)

# Outside CI: the held range code, the trim DAC and the trimmed offset under mismatch,
# judged by signoff on their own configuration (about 220 CPU-minutes); the datasheet's
# sweeps table takes the figures even when a row fails
sweeps: gds
	@status=0; \
	signoff run $(SWEEPS_CONFIG) -j $(SWEEPS_JOBS) || status=$$?; \
	$(MAKE) datasheet || status=$$?; \
	exit $$status

# Tables and curves of doc/datasheet.md and the README, from the last `make check`
SPEC_RUN ?= build/signoff/brivel/spec
datasheet: $(PLOTS)/python
	$$(cat $(PLOTS)/python) scripts/datasheet.py --spec $(SPEC_RUN) --config $(CONFIG) \
		--pending signoff/pending --datasheet doc/datasheet.md --readme README.md --plots doc \
		--sweeps-config $(SWEEPS_CONFIG)

# Outside CI: the model bench at every corner, then the model's long records over the
# tuning range, written to doc/model_records.md even when a corner fails.
records: gds
	@mkdir -p build/records
	@status=0; \
	signoff sim $(CONFIG) model --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out build/records/signoff || status=$$?; \
	$(PYTHON) scripts/model_records.py --runs build/records/signoff/spec/model --corners $(RECORD_CORNERS) \
		--command "make records RECORD_CORNERS=$(RECORD_CORNERS)" --jobs $(RECORD_JOBS) --output doc/model_records.md \
		--config $(CONFIG) \
		|| status=$$?; \
	exit $$status
