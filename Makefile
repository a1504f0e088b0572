# Build every cell from source into build/, refresh the committed views, and judge them.

# Hdl21 7.0 needs Python 3.12 or older, so the newest of 3.12 and 3.11 that runs is taken; PYTHON=... still wins
ifndef PYTHON
PYTHON := $(firstword $(foreach candidate,python3.12 python3.11,$(shell $(candidate) -c 'import sys; print(sys.executable)' 2>/dev/null)) python3)
endif
$(info python: $(PYTHON), $(shell $(PYTHON) --version 2>&1))
VENV := build/venv
HDL21_VENV := build/venv-hdl21
PY := $(VENV)/bin/python
HDL21_PY := $(HDL21_VENV)/bin/python
export PDK := ihp-sg13g2

CELLS := mcml_bias mcml_buf_x1 mcml_and2_x1 mcml_xor2_x1 mcml_fill_1 mcml_fill_2 mcml_fill_4

# Signal ports of each cell for its LEF, NAME:DIRECTION in schematic order
PORTS_mcml_bias := IREF:input
PORTS_mcml_buf_x1 := A:input A_N:input Y:output Y_N:output
PORTS_mcml_and2_x1 := A:input A_N:input B:input B_N:input Y:output Y_N:output
PORTS_mcml_xor2_x1 := A:input A_N:input B:input B_N:input Y:output Y_N:output

ARRAYS := mcml_array_two_row_0 mcml_array_two_row_1 mcml_array_two_row_2

STICKS := best_tail/stick_file.py best_tail/stick_check.py best_tail/stick_draw.py best_tail/sticks.py
GDS := $(CELLS:%=build/gds/%.gds)
ARRAY_GDS := $(ARRAYS:%=build/gds/%.gds)
SCHEMATICS := $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).spice)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := build/extracted/mcml_buf_x1.spice build/extracted/mcml_and2_x1.spice build/extracted/mcml_xor2_x1.spice build/extracted/mcml_bias.spice
LIBS := build/lib/mcml_tt.lib build/lib/mcml_ss.lib build/lib/mcml_ff.lib
# Cells with Liberty views, characterised on their extracted netlists
LIB_CELLS := mcml_buf_x1 mcml_and2_x1 mcml_xor2_x1
VERILOG_VIEWS := $(LIB_CELLS:%=build/verilog/%.v)

.PHONY: all build gds schematics lef liberty block views test smoke size supply-report pytest signoff clean
.DELETE_ON_ERROR:

all: build views

build: gds schematics lef liberty block

# VENVS
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# The stamp names the schematic generator: hdl21, or jinja2 where Hdl21 does not install
$(HDL21_VENV)/.done: requirements-hdl21.txt
	rm -rf $(HDL21_VENV)
	$(PYTHON) -m venv $(HDL21_VENV)
	if $(HDL21_VENV)/bin/pip install --quiet -r requirements-hdl21.txt; then \
		echo hdl21 > $@; \
	else \
		echo "Hdl21 does not install on $(PYTHON); the schematics are written with jinja2 from the same cell table"; \
		echo jinja2 > $@; \
	fi

# LAYOUT
gds: $(GDS) $(ARRAY_GDS)

.SECONDEXPANSION:
$(GDS): build/gds/%.gds: cells/$$*/$$*.stick cells/unit.toml $(wildcard cells/*/sizing.toml) $(STICKS) best_tail/rules.py $(VENV)/.done
	$(PY) -m best_tail.sticks $* --out build/gds

# Every array comes from one run, which also writes its netlist
$(ARRAY_GDS) &: $(GDS) best_tail/arrays.py
	$(PY) -m best_tail.arrays --gds build/gds --out build/gds --schematics build/arrays

# SCHEMATICS
schematics: $(SCHEMATICS)

# The stem is CELL/CELL, so cells/%.stick is the cell's own stick diagram
build/cells/%.spice: cells/%.stick cells/unit.toml $(wildcard cells/*/sizing.toml) best_tail/netlist.py $(STICKS) $(HDL21_VENV)/.done $(VENV)/.done
	generator=$$(cat $(HDL21_VENV)/.done); \
	if [ "$$generator" = hdl21 ]; then python=$(HDL21_PY); else python=$(PY); fi; \
	PYTHONPATH=. $$python -m best_tail.netlist $(notdir $*) --out build/cells/$(notdir $*) --generator $$generator

# ABSTRACTS
lef: $(LEFS)

# Magic writes the metal; the cell's own via cuts are added under OBS so that a router keeps its
# cut spacing from them
build/lef/%.lef: build/gds/%.gds flow/lef/write_lef.tcl best_tail/lef_cuts.py $(VENV)/.done
	mkdir -p build/lef
	CELL=$* GDS=$< LEF=$@ SIGNAL_PORTS='$(PORTS_$*)' magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc flow/lef/write_lef.tcl < /dev/null > build/lef/$*.magic.txt 2>&1 || (cat build/lef/$*.magic.txt; exit 1)
	$(PY) -m best_tail.lef_cuts $@ $< $* || (rm -f $@; exit 1)

# LIBERTY AND TIMED VERILOG
liberty: $(LIBS) $(VERILOG_VIEWS)

$(EXTRACTED) &: $(GDS) $(ARRAY_GDS) $(SCHEMATICS)
	signoff extract -D schematics=build/cells signoff/mcml.toml

# The three corners run side by side, one ngspice session at a time each
# One process runs every plan of every cell at the three corners, one ngspice session a core
$(LIBS) &: $(EXTRACTED) $(LIB_CELLS:%=build/lef/%.lef) best_tail/characterise.py best_tail/bench.py signoff/mcml.toml signoff/mcml.limits.toml
	$(PY) -m best_tail.characterise $(LIB_CELLS) --corner tt ss ff --lef-dir build/lef --workers $(CORES) \
	    --out build/lib/mcml_tt.lib build/lib/mcml_ss.lib build/lib/mcml_ff.lib

build/verilog/%.v: build/lib/mcml_tt.lib verilog/%.v best_tail/verilog.py
	$(PY) -m best_tail.verilog $* --lib build/lib/mcml_tt.lib --model verilog/$*.v --out $@

# ROUTED BLOCK
block: build/block/rails.txt

build/block/rail_currents.toml: $(EXTRACTED) benches/rail_current.sp best_tail/rails.py best_tail/bench.py signoff/mcml.limits.toml
	mkdir -p build/block
	$(PY) -m best_tail.rails currents --netlists build/extracted --limits signoff/mcml.limits.toml --workers $(CORES) --out $@

build/block/mcml_block.gds: build/block/rail_currents.toml $(GDS) $(LEFS) lef/mcml_site.lef build/lib/mcml_tt.lib $(wildcard flow/block/*)
	PYTHON=$(PY) bash flow/block/run.sh

# The rail check reads the routed DEF and fails the block past the kit's current density
build/block/rails.txt: build/block/mcml_block.gds best_tail/rails.py
	$(PY) -m best_tail.rails check --def build/block/mcml_block.def --currents build/block/rail_currents.toml \
		--lef-dir lef --tech-lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef > $@.part
	mv $@.part $@
	cat $@

# COMMITTED VIEWS
views: build
	for cell in $(CELLS); do cp build/cells/$$cell/$$cell.spice cells/$$cell/$$cell.spice; cp build/lef/$$cell.lef lef/$$cell.lef; done
	mkdir -p lib && cp $(LIBS) lib/
	cp $(VERILOG_VIEWS) verilog/
	cp build/block/mcml_block.png doc/mcml_block.png

# SIZING LOOP
CELL ?= mcml_buf_x1
CORES := $(shell nproc)

# CI runs the loop on its sub-grid and prints the counts and times
smoke: $(VENV)/.done
	$(PY) -m best_tail.loop mcml_buf_x1 --smoke --workers $(CORES)

# The full study at both supply points; the 1.2 V run writes the chosen unit to cells/
size: $(VENV)/.done
	$(VENV)/bin/pip install --quiet -e '.[study]'
	$(PY) -m best_tail.loop $(CELL) --supply 1.2 --workers $(CORES) --table reports/$(CELL)_search.csv --write
	$(PY) -m best_tail.loop $(CELL) --supply 0.7 --workers $(CORES) --table reports/$(CELL)_search_0v7.csv --study
	$(PY) -m best_tail.plot reports/$(CELL)_search.csv reports/$(CELL)_search_0v7.csv --out doc/$(CELL)_front.png

# Supply current of the buffer beside sg13g2_buf_1, on the extracted cells
supply-report: build $(VENV)/.done
	$(PY) -m best_tail.supply_report --out reports/supply_current.md

# CHECKS
test: build smoke pytest signoff

pytest: $(VENV)/.done
	$(PY) -m pytest -q

signoff: build
	signoff run signoff/mcml.toml

clean:
	rm -rf build
