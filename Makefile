# denim-slope steps

XSCHEM ?= xschem
MAGIC ?= magic
PYTHON ?= python3
TCLSH ?= tclsh

# Run as many ngspice processes as there are cores
JOBS ?= $(shell nproc)

# Find the kit where PDK_ROOT is unset, as this kind of machine keeps it
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Debian packages: tclsh with its tcltest, and venv for Debian's python3
DEBIAN_PACKAGES = tcl python3-venv

# Virtual environment of the tests, made from $(PYTHON)
VENV = build/venv
VENV_PYTHON = $(VENV)/bin/python3

# Tools that no package here installs
TOOLS = $(XSCHEM) $(MAGIC) ngspice netgen klayout signoff

.PHONY: all setup tools debian-packages python-packages tables benchmark-tables schematic layout signoff characterise test clean

# Build every view
all: schematic layout

# Install and check what the other targets use
setup: debian-packages python-packages tools

# Check the tools and the kit that no package here installs
tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed, and make cannot install it"; exit 1; }; \
	done
	@echo "setup: tools present: $(TOOLS)"
	@test -d $(PDK_ROOT)/sky130A || { echo "setup: no sky130A under $(PDK_ROOT)"; exit 1; }
	@echo "setup: kit at $(PDK_ROOT)/sky130A"

# Install missing Debian packages
debian-packages:
	@missing=""; \
	for package in $(DEBIAN_PACKAGES); do \
	    dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q 'install ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "setup: installing$$missing"; \
	    export DEBIAN_FRONTEND=noninteractive; \
	    apt-get update && apt-get install -y $$missing; \
	else \
	    echo "setup: Debian packages present: $(DEBIAN_PACKAGES)"; \
	fi

# Make the virtual environment and install the Python packages of the tests
#
# Debian marks its own python3 as externally managed, and pip installs nothing
# into it, so the packages go into a virtual environment under build. One made
# from another interpreter or version is made again.
python-packages: debian-packages
	@python=$$($(PYTHON) -c 'import sys; print(sys.executable)') || { echo "setup: $(PYTHON) does not run"; exit 1; }; \
	base=$$($(PYTHON) -c 'import sys; print(sys.base_prefix, sys.version)'); \
	made=$$($(VENV_PYTHON) -c 'import sys; print(sys.base_prefix, sys.version)' 2>/dev/null || true); \
	if [ "$$made" = "$$base" ]; then \
	    echo "setup: $(VENV) present, made from $$python"; \
	else \
	    echo "setup: making $(VENV) from $$python"; \
	    $(PYTHON) -m venv --clear $(VENV) || exit 1; \
	fi
	@echo "setup: Python packages from requirements.txt into $(VENV)"
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Sweep the devices into build/tables
tables: tools debian-packages
	$(TCLSH) tcl/build_tables.tcl -jobs $(JOBS)

# Time a whole build of the tables from an empty folder
benchmark-tables: tools debian-packages
	rm -rf build/benchmark
	@echo "benchmark: building the tables into build/benchmark/tables with $(JOBS) workers on $$(nproc) cores"
	@start=$$(date +%s.%N); \
	$(TCLSH) tcl/build_tables.tcl -jobs $(JOBS) -folder build/benchmark/tables || exit 1; \
	end=$$(date +%s.%N); \
	count=$$(ls build/benchmark/tables/*-w*.tsv | wc -l); \
	size=$$(du -sm --exclude=runs build/benchmark/tables | cut -f1); \
	echo "benchmark: $$count tables and the mismatch file, $$size MB, in $$(awk "BEGIN { printf \"%.1f\", $$end - $$start }") s"

# Write sizes into the schematic and netlist it
schematic: tools
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -r -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' --script xschem/build.tcl

# Draw the layout of every cell from the sizes
layout: tools
	mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile .magicrc layout/error_amp.tcl
	$(MAGIC) -dnull -noconsole -rcfile .magicrc layout/pg_driver.tcl

# Sign off what exists
signoff: schematic layout
	signoff run signoff/shuntldo.toml

# Sign off at every corner, outside CI
characterise: schematic layout
	signoff run signoff/shuntldo_full.toml

# Run the tests from the virtual environment
test: debian-packages python-packages tables schematic
	$(VENV_PYTHON) -m pytest -q tests

# Remove built files
clean:
	rm -rf build
