SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONTROLLER := build/rtl/tusvel_ctrl.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup build func ctrl model test walk generate plots clean rules layout layout-png crossings flow sweep

# SET-UP
$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/ready
	@for tool in ngspice iverilog vvp signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# BUILD
$(CONTROLLER): rtl/tusvel_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

build: setup $(CONTROLLER)

# Regenerates the typed-out netlists and benches; they are committed, and the tests compare them. The func
# and walk decks are made at run time by benches/func.py.
generate: setup
	$(PYTHON) scripts/gen_tusvel.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_block_benches.py

# LAYOUT
# Batch mode (-b) would skip the kit's autorun macros, which register the SG13_dev PCells.
# The kit's PCell library writes a module under one fixed name in the temporary folder and deletes it
# after loading, so two layout builds at once (the planted faults) can collide. Each checkout uses
# its own temporary folder.
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -nc -r

build/gds/rdcol.gds: layout/rdcol.py
	$(KLAYOUT) layout/rdcol.py

layout: build/gds/rdcol.gds

layout-png: build/gds/rdcol.gds
	$(KLAYOUT) layout/rdcol_png.py

# MAIN JOB
func: build layout
	signoff sim signoff/tusvel.toml func --corner tt

walk: build layout
	signoff sim signoff/tusvel.toml walk --corner tt | tee doc/walk.log

# CONTROLLER
ctrl: setup
	signoff sim signoff/tusvel.toml ctrl_bench --corner tt
	signoff sim signoff/tusvel.toml ctrl_reset --corner tt

# CONTROLLER FLOW
# The stock OpenROAD flow on the controller outside signoff, in build/flow.
flow:
	flow/run.sh

# TESTS
test: build layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# LAYOUT RULES
# The column is not redrawn here, so a missing build/gds/rdcol.gds fails instead of being made.
rules: $(VENV)/ready
	$(PYTHON) scripts/rules.py build/gds/rdcol.gds --top rdcol

# PLOTS
plots: build layout
	signoff sim signoff/tusvel.toml swing --corner tt --samples 0 --at vdd=0.9
	signoff sim signoff/tusvel.toml energy --corner tt
	$(PYTHON) scripts/plot.py

# READ COLUMN MODEL
# The model against the extracted column at slow-cold in each mode's supply, then its failure curves at
# slow-cold and typical from two mismatch samples each (signoff sim takes two or more), of which
# doc/failure.png draws the first. The limiter width sweep takes the two measured columns and the first
# slow-cold sample's copies, and simulates nothing more. A low-energy read-0 is due at the end of the 15 ns
# evaluation less the clock-to-RWL delay and the output latch's SO-to-Q time, 12.5 ns after RWL as in model_fail.
MODEL_COLUMN = spec/model/ss_cold_vdd_$(1)/nominal/column.json
model: build layout
	signoff sim signoff/tusvel.toml model --corner ss_cold --at vdd=0.855 --out build/model/le
	signoff sim signoff/tusvel.toml model --corner ss_cold --at vdd=1.08 --out build/model/fast
	signoff sim signoff/tusvel.toml model_fail --corner ss_cold --samples 2 --out build/model/ss_cold
	signoff sim signoff/tusvel.toml model_fail --corner tt --samples 2 --out build/model/tt
	$(PYTHON) scripts/plot.py failure
	$(PYTHON) benches/model.py sweep --column le=build/model/le/$(call MODEL_COLUMN,0.855) \
		--column fast=build/model/fast/$(call MODEL_COLUMN,1.08) \
		--copies build/model/ss_cold/spec/model_fail/ss_cold_sample_1 \
		--fast-strobe-ns 2.6 --le-strobe-ns 12.5 --out build/model/sweep.csv
	$(PYTHON) scripts/plot.py sweep

# READ-PATH SWEEP
# The read-path candidates of scripts/sweep_points.csv against the plain column, on the column's schematic with
# the drawn column's wiring, outside CI and two runs at a time. A point's finished runs are kept until one of
# its inputs changes. The table goes to build/sweep/table.txt and the plot to doc/limiter_sweep.png.
sweep: $(VENV)/ready
	$(PYTHON) scripts/sweep.py --check-best --plot --mark w270l050_ds

# CROSSINGS
# Each block's shortest bench at the corners that cross the locked ones, outside CI. sense and technique
# simulate the extracted column, the others the schematics. A run is redone when a cell, a bench, the
# column's layout or the configuration changes.
CROSSINGS := crossings/crossings.toml
CROSSING_JOBS ?= 2
CROSSING_RUNS = $(addprefix build/crossings/,$(addsuffix .out,$(shell $(PYTHON) scripts/crossings.py --runs $(CROSSINGS))))

crossings: $(VENV)/ready
	$(MAKE) -k -j$(CROSSING_JOBS) $(CROSSING_RUNS); status=$$?; \
	$(PYTHON) scripts/crossings.py $(CROSSINGS) build/crossings && exit $$status

# hnm and wm are nominal, so the 0.855 V of their rows is given here.
.SECONDEXPANSION:
build/crossings/%.out: $(CROSSINGS) cells/*.sp build/gds/rdcol.gds benches/$$(word 1,$$(subst /, ,$$*)).sp
	mkdir -p $(dir $@)
	signoff sim $(CROSSINGS) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) --samples 0 \
		$(if $(filter hnm/% wm/%,$*),--at vdd=0.855) --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@
