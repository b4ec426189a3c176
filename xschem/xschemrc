# denim-slope xschem setup

# Load the kit's setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Find the project root one folder above this file
set denimslope_root [file dirname [file dirname [file normalize [info script]]]]

# Add the project's schematics and symbols
append XSCHEM_LIBRARY_PATH :[file join $denimslope_root xschem]

# Open no bespice port
#
# The kit's setup listens on TCP port 2022 for a waveform viewer, which
# parallel batch runs neither use nor should open.
set bespice_listen_port {}

# Load the denimslope package
lappend auto_path [file join $denimslope_root tcl]
package require denimslope
