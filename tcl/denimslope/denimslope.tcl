# denimslope package

namespace eval denimslope {
    variable version 0.1

    # Find the project root two folders above this file
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $folder]]
}

# Return the project root
#
# The root is also the variable denimslope::root, for code that reads it
# with $denimslope::root.
proc denimslope::root {} {
    variable root
    return $root
}

# Provide before the modules load, so a module may require the package itself
package provide denimslope $denimslope::version

# Load every other module of the package in sorted order
foreach denimslope::module [lsort [glob -nocomplain -directory $denimslope::folder *.tcl]] {
    if {[file tail $denimslope::module] in {pkgIndex.tcl denimslope.tcl}} {
        continue
    }
    source $denimslope::module
}
unset denimslope::module
