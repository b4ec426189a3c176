# denim-slope steps

XSCHEM ?= xschem
MAGIC ?= magic
PYTHON ?= python3

.PHONY: all schematic layout signoff characterise test clean

# Build every view
all: schematic layout

# Write sizes into the schematic and netlist it
schematic:
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -r -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' --script xschem/build.tcl

# Draw the layout from the sizes
layout:
	mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile .magicrc layout/error_amp.tcl

# Sign off what exists
signoff: schematic layout
	signoff run signoff/shuntldo.toml

# Sign off at every corner, outside CI
characterise: schematic layout
	signoff run signoff/shuntldo_full.toml

# Run the tests
test: schematic
	$(PYTHON) -m pytest -q tests

# Remove built files
clean:
	rm -rf build
