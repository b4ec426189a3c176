# denimslope package index

package ifneeded denimslope 0.1 [list source [file join $dir denimslope.tcl]]
