PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELL := ztc_iref
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all netlist layout extracted sim kit bench views check test signoff pending clean

all: kit netlist layout sim

# NETLIST
netlist: build/netlist/$(CELL).spice

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	mkdir -p $(HOME)/.xschem build/netlist
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist -N $*.spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<

# LAYOUT
# efuse_read joins once its netlist can be made or has been written.
LAYOUT_CELLS := $(CELL) $(if $(wildcard cells/efuse_read/efuse_read.sch build/netlist/efuse_read.spice),efuse_read)

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: build/netlist/%.spice cells/%/devices.tcl cells/%/place.py $(wildcard layout/*.py layout/*.tcl)
	NETLIST=$< DEVICE_DIR=build/layout/devices magic -dnull -noconsole -rcfile $(MAGICRC) cells/$*/devices.tcl </dev/null
	PYTHONPATH=. $(PYTHON_EXE) cells/$*/place.py $< build/layout/devices $@

build/gds/efuse_read.gds: cells/ztc_iref/place.py

# EXTRACTION
extracted: build/extracted/$(CELL).spice

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# FIGURES
sim: netlist layout
	for bench in dc tc line startup compliance loop; do signoff sim signoff/$(CELL).toml $$bench || exit 1; done

# DATASHEET VIEWS
# The schematic, the layout and the curves of doc/ztc_iref.md are written from the build.
views: layout $(VENV)/bin/pytest
	mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -x -q --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --svg --plotfile doc/$(CELL)_schematic.svg cells/$(CELL)/$(CELL).sch
	$(PYTHON_EXE) layout/picture.py build/gds/$(CELL).gds doc/$(CELL)_layout.png
	signoff extract signoff/$(CELL).toml $(CELL)
	$(PYTHON) doc/curves.py doc

# SIZING TOOL
$(VENV)/bin/pytest: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

kit: $(VENV)/bin/pytest
	$(VENV)/bin/ztc characterise
	$(VENV)/bin/ztc extract
	$(VENV)/bin/ztc report

bench: $(VENV)/bin/pytest
	$(PYTHON) -m ztc.characterise

# CHECKS

test: $(VENV)/bin/pytest netlist extracted
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/$(CELL).toml

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true

# The pending list is printed whatever the verdict, and the verdict sets the exit status.
check: test layout
	signoff run signoff/$(CELL).toml; status=$$?; $(MAKE) -s pending; exit $$status

clean:
	rm -rf build
