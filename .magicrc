# denim-slope Magic setup

# Load the kit's setup
source $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Load the denimslope package from the project's tcl folder
lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
package require denimslope
