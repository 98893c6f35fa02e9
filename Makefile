SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONTROLLER := build/rtl/tusvel_ctrl.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup build func test walk generate plots clean rules layout layout-png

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

# Regenerates the typed-out netlist and benches; they are committed, and the tests compare them.
generate: setup
	$(PYTHON) scripts/gen_tusvel.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_block_benches.py

# LAYOUT
# Batch mode (-b) would skip the kit's autorun macros, which register the SG13_dev PCells.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -nc -r

build/gds/rdcol.gds: layout/rdcol.py
	$(KLAYOUT) layout/rdcol.py

layout: build/gds/rdcol.gds

layout-png: build/gds/rdcol.gds
	$(KLAYOUT) layout/rdcol_png.py

# MAIN JOB
func: build
	signoff sim signoff/tusvel.toml func --corner tt

walk: build
	signoff sim signoff/tusvel.toml walk --corner tt | tee doc/walk.log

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
plots: build
	signoff sim signoff/tusvel.toml swing --corner tt --samples 0 --at vdd=0.9
	signoff sim signoff/tusvel.toml energy --corner tt
	$(PYTHON) scripts/plot.py
