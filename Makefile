PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := ztc_iref efuse_read gmc_filter rom_sense
LAYOUT_CELLS := ztc_iref efuse_read gmc_filter rom_sense
# The ROM's netlist is written from its pattern file, so it has no schematic to draw.
SCHEMATIC_CELLS := ztc_iref efuse_read gmc_filter
# The curves cover the reference alone, extraction the reference and the read path (whose matched
# pairs a test holds); signoff runs on every cell in SIGNED.
CELL := ztc_iref
EXTRACTED := ztc_iref efuse_read
SIGNED := ztc_iref efuse_read gmc_filter rom_sense
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# The kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH to the symbol search path, so a schematic
# places an own cell as CELL/CELL.sym from any working directory.
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

.PHONY: all netlist layout rulemeter extracted sim kit bench views check test signoff pending clean

all: kit netlist layout sim

# NETLIST
netlist: $(CELLS:%=build/netlist/%.spice)

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	mkdir -p $(HOME)/.xschem build/netlist
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist -N $*.spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<

# xschem writes the reference's subcircuit into the read path's netlist.
build/netlist/efuse_read.spice: cells/ztc_iref/ztc_iref.sch cells/ztc_iref/ztc_iref.sym

# The ROM's netlist is written from its pattern file, with the reference's subcircuit copied in.
build/netlist/rom_sense.spice: cells/rom_sense/pattern.txt cells/rom_sense/netlist.py cells/rom_sense/rom.py build/netlist/ztc_iref.spice
	python3 -m cells.rom_sense.netlist cells/rom_sense/pattern.txt build/netlist/ztc_iref.spice $@

# LAYOUT
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)

layout: $(LAYOUTS)

# The placers, the rule meter and the layout picture need the klayout module in PYTHON_EXE.
.PHONY: klayout-python
klayout-python:
	@[ -n "$(PYTHON_EXE)" ] || { echo "PYTHON_EXE is not set: set it to the Python interpreter that has the klayout module" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "PYTHON_EXE=$(PYTHON_EXE) cannot import klayout.db" >&2; exit 1; }

build/gds/%.gds: build/netlist/%.spice cells/%/devices.tcl cells/%/place.py $(wildcard layout/*.py layout/*.tcl) | klayout-python
	NETLIST=$< DEVICE_DIR=build/layout/devices magic -dnull -noconsole -rcfile $(MAGICRC) cells/$*/devices.tcl </dev/null
	PYTHONPATH=. $(PYTHON_EXE) cells/$*/place.py $< build/layout/devices $@

# The read path's placer builds the reference with the reference's own placer.
build/gds/efuse_read.gds: cells/ztc_iref/place.py

# The ROM's placer draws the array from the pattern file and builds the reference with the reference's own placer.
build/gds/rom_sense.gds: cells/ztc_iref/place.py cells/rom_sense/bitcells.py cells/rom_sense/rom.py \
  cells/rom_sense/pattern.txt

# LAYOUT RULES
rulemeter: $(LAYOUTS) | klayout-python
	for gds in $(LAYOUTS); do echo "$$gds:"; $(PYTHON_EXE) -m layout.rulemeter $$gds || exit 1; done

# EXTRACTION
extracted: $(EXTRACTED:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# FIGURES
# Every bench of every cell's signoff configuration, one signoff sim each.
BENCH_NAMES := $(PYTHON_EXE) -c 'import sys, tomllib; print(*(bench["name"] for bench in tomllib.load(open(sys.argv[1], "rb")).get("bench", [])))'

sim: netlist layout
	for cell in $(CELLS); do \
	  if [ ! -f signoff/$$cell.toml ]; then echo "sim: no signoff/$$cell.toml, so no bench of $$cell runs"; continue; fi; \
	  benches=$$($(BENCH_NAMES) signoff/$$cell.toml) || exit 1; \
	  [ -n "$$benches" ] || { echo "sim: signoff/$$cell.toml names no bench" >&2; exit 1; }; \
	  for bench in $$benches; do signoff sim signoff/$$cell.toml $$bench || exit 1; done; \
	done

# DATASHEET VIEWS
# The schematics and layouts of the datasheets and the curves of doc/ztc_iref.md are written from the build.
views: layout $(VENV)/bin/pytest | klayout-python
	mkdir -p $(HOME)/.xschem
	for cell in $(SCHEMATIC_CELLS); do \
	  xschem --rcfile $(XSCHEMRC) -x -q --tcl 'set dark_colorscheme 0; set undo_type memory' \
	    --svg --plotfile doc/$${cell}_schematic.svg cells/$$cell/$$cell.sch || exit 1; \
	done
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done
	signoff extract signoff/$(CELL).toml $(CELL)
	$(PYTHON) doc/curves.py doc

# SIZING TOOL
$(VENV)/bin/pytest: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ztc pair and ztc mirror read the Pelgrom view, so the kit step writes it as well.
kit: $(VENV)/bin/pytest
	$(VENV)/bin/ztc characterise
	$(VENV)/bin/ztc extract
	$(VENV)/bin/ztc pelgrom
	$(VENV)/bin/ztc report

bench: $(VENV)/bin/pytest
	$(PYTHON) -m ztc.characterise

# CHECKS

test: $(VENV)/bin/pytest netlist extracted
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	for cell in $(SIGNED); do signoff run signoff/$$cell.toml || exit 1; done

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true

# The pending list is printed whatever the verdict, and the verdict sets the exit status.
# Each cell's signoff run time is printed after the pending list.
check: test rulemeter
	status=0; times=; \
	for cell in $(SIGNED); do \
	  start=$$(date +%s); signoff run signoff/$$cell.toml || status=1; \
	  times="$$times$$cell $$(( $$(date +%s) - $$start ))\n"; \
	done; \
	$(MAKE) -s pending; printf "$$times" | while read cell seconds; do echo "TIME $$cell $$seconds s"; done; \
	exit $$status

clean:
	rm -rf build
