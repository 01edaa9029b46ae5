# =============================================================================
# Makefile   bafle builds, views and tests
# =============================================================================

PYTHON  ?= python3
BAFLE   := $(PYTHON) -m bafle
BUILD   := build
CELLS   := l1 lg ls l2 l3 l4
DESIGN  := design/lna.toml
SIZING  := design/lna_sizing.toml
SOURCES := $(wildcard bafle/*.py bafle/layout/*.py templates/*.j2) $(DESIGN)

NETLISTS := $(CELLS:%=$(BUILD)/netlist/ind_%.spice) $(BUILD)/netlist/lna.spice $(BUILD)/netlist/lna_bias.spice
BENCHES  := $(BUILD)/benches/lna_dc.sp $(BUILD)/benches/lna_sp.sp $(BUILD)/benches/lna_noise.sp \
            $(BUILD)/benches/lna_iip3.sp $(BUILD)/benches/lna_supply.sp
GDS      := $(CELLS:%=$(BUILD)/gds/ind_%.gds) $(BUILD)/gds/lna.gds
PEX      := $(CELLS:%=$(BUILD)/pex/ind_%.spice) $(BUILD)/pex/lna.spice

.PHONY: all size sized netlist layout floorplan extract compare kpex rules report tables tolerance views parasitics test pytest signoff install clean

# ----------------------------------------------------------------- main job

all: report

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@mkdir -p $(BUILD) && touch $@

netlist: install $(NETLISTS) $(BENCHES) $(BUILD)/models/inductor2.lib

$(NETLISTS) $(BENCHES) $(BUILD)/models/inductor2.lib &: $(SOURCES)
	$(BAFLE) --netlists $(BUILD)/netlist --models $(BUILD)/models --benches $(BUILD)/benches netlist

layout: install $(GDS) $(BUILD)/.devices

$(GDS) &: $(SOURCES)
	$(BAFLE) layout

# the block's floorplan picture, committed as doc/lna_floorplan.png by views
floorplan: $(BUILD)/doc/lna_floorplan.png

$(BUILD)/doc/lna_floorplan.png: $(BUILD)/gds/lna.gds bafle/layout/picture.py
	$(PYTHON) -m bafle.layout.picture $< $@

# the device library's cells and their one-device schematics
$(BUILD)/.devices: $(SOURCES)
	$(PYTHON) -m bafle.layout.library $(BUILD)/gds $(BUILD)/netlist
	@touch $@

extract: layout $(PEX)

$(PEX) &: $(GDS) $(NETLISTS) $(SOURCES)
	$(BAFLE) extract

# klayout-pex in a venv of its own, made only where it is missing, and the block's
# extraction against it net by net
KPEX_PYTHON ?= /usr/bin/python3.13

kpex: $(BUILD)/kpex/bin/kpex

$(BUILD)/kpex/bin/kpex:
	$(KPEX_PYTHON) -m venv $(BUILD)/kpex
	$(BUILD)/kpex/bin/pip install --quiet --disable-pip-version-check klayout-pex==0.6.12

compare: extract kpex
	$(BAFLE) compare

# the own layout rules: LU.b and the space beside wide metal on every drawn cell,
# the guard ring on every drawn cell that holds M1, the block among them
RING_CELLS := dev_input lna

rules: layout
	$(PYTHON) -m bafle.rules.latchup $(BUILD)/gds/*.gds
	$(PYTHON) -m bafle.rules.wide_space $(BUILD)/gds/*.gds
	for cell in $(RING_CELLS); do $(PYTHON) -m bafle.rules.guard_ring $(BUILD)/gds/$$cell.gds || exit 1; done

report: netlist layout floorplan extract compare rules tables
	$(BAFLE) --models $(BUILD)/models report
	$(BAFLE) budget
	$(BAFLE) headroom --brief
	$(BAFLE) rf

# gm/ID tables, swept again only when the sweep deck changes
tables: install
	$(BAFLE) tables --jobs 2

# the ten percent L and R cases at tt, netlists and runs under $(BUILD)/tolerance
tolerance: install tables
	$(BAFLE) tolerance

# ----------------------------------------------------------------- committed views

# the search: design/lna_choices.toml and design/lna.toml from the sizing file and the gm/ID tables
size: install tables
	$(BAFLE) size

# design/lna.toml rebuilt from the committed choices without the search, which signoff's rebuilt compares
sized: install tables
	$(BAFLE) --design $(BUILD)/design/lna.toml design

views: netlist layout floorplan
	cp $(NETLISTS) $(BUILD)/netlist/dev_*.spice netlist/
	cp $(BUILD)/doc/lna_floorplan.png doc/
	cp $(BENCHES) benches/
	cp $(BUILD)/models/inductor2.lib models/

# design/lna_parasitics.toml: device metal and MIM plates per unit size, fitted on the block's extraction
parasitics: extract
	$(BAFLE) parasitics

# ----------------------------------------------------------------- tests

test: netlist layout floorplan extract kpex rules tables sized pytest signoff

pytest: install
	$(PYTHON) -m pytest -q tests

signoff: netlist layout extract sized
	signoff run signoff/lna.toml; status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
