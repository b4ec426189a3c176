# Sizes reader tests

package require tcltest
namespace import ::tcltest::*

# Load the package from this project
namespace eval ::sizestest {
    variable here [file dirname [file normalize [info script]]]
}
lappend auto_path [file join [file dirname $::sizestest::here] tcl]
package require denimslope

# Name a case file
proc ::sizestest::case {name} {
    variable here
    return [file join $here cases $name]
}

# Build sizes with one device
proc ::sizestest::one {device} {
    return [dict create small_amp [dict create M1 $device]]
}

# Committed sizes

test sizes-committed-1 {the committed sizes file loads and has error_amp} -body {
    dict exists [denimslope::sizes::load] error_amp
} -result 1

test sizes-committed-2 {every error_amp device has model, W, L and nf} -body {
    set sizes [denimslope::sizes::load]
    set count 0
    dict for {instance values} [denimslope::sizes::cell $sizes error_amp] {
        set device [denimslope::sizes::device $sizes error_amp $instance]
        foreach key {model W L nf} {
            if {![dict exists $device $key]} {
                error "$instance has no $key"
            }
        }
        incr count
    }
    expr {$count > 0}
} -result 1

# Reading a sizes file

test sizes-load-1 {a given path loads} -body {
    dict get [denimslope::sizes::load [::sizestest::case sizes_small.tcl]] small_amp M2 W
} -result 8

test sizes-load-2 {a missing file fails naming the file} -body {
    denimslope::sizes::load [::sizestest::case sizes_nowhere.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_nowhere.tcl does not exist}

test sizes-load-3 {a garbled file fails naming the file} -body {
    denimslope::sizes::load [::sizestest::case sizes_garbled.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_garbled.tcl does not evaluate: *}

test sizes-load-4 {a file without sizes fails naming the file and the variable} -body {
    denimslope::sizes::load [::sizestest::case sizes_without_variable.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_without_variable.tcl sets no variable sizes}

test sizes-load-5 {a file whose sizes is not a dict fails} -body {
    denimslope::sizes::load [::sizestest::case sizes_not_dict.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_not_dict.tcl: variable sizes is not a dict}

test sizes-load-6 {a file cannot run a program} -body {
    denimslope::sizes::load [::sizestest::case sizes_runs_program.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_runs_program.tcl does not evaluate: invalid command name "exec"}

# Cells and instances

test sizes-cell-1 {a known cell returns its devices} -body {
    lsort [dict keys [denimslope::sizes::cell [denimslope::sizes::load [::sizestest::case sizes_small.tcl]] small_amp]]
} -result {M1 M2}

test sizes-cell-2 {an unknown cell fails naming the cell} -body {
    denimslope::sizes::cell [denimslope::sizes::load [::sizestest::case sizes_small.tcl]] no_such_cell
} -returnCodes error -result {sizes have no cell no_such_cell (cells: small_amp)}

test sizes-device-1 {an unknown instance fails naming the cell and instance} -body {
    denimslope::sizes::device [denimslope::sizes::load [::sizestest::case sizes_small.tcl]] small_amp MNONE
} -returnCodes error -result {sizes of cell small_amp have no instance MNONE}

test sizes-device-2 {a device through an unknown cell fails naming the cell} -body {
    denimslope::sizes::device [denimslope::sizes::load [::sizestest::case sizes_small.tcl]] no_such_cell M1
} -returnCodes error -result {sizes have no cell no_such_cell (cells: small_amp)}

# Device keys

test sizes-device-3 {a non-numeric W fails naming instance and key} -body {
    denimslope::sizes::device [denimslope::sizes::load [::sizestest::case sizes_text_width.tcl]] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have W = "wide", not a positive number}

test sizes-device-4 {a missing L fails naming the key} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 4 nf 2}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have no key L}

test sizes-device-5 {a missing model fails naming the key} -body {
    denimslope::sizes::device [::sizestest::one {W 4 L 0.5 nf 2}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have no key model}

test sizes-device-6 {a missing nf fails naming the key} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 4 L 0.5}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have no key nf}

test sizes-device-7 {a W of zero fails} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 0 L 0.5 nf 1}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have W = "0", not a positive number}

test sizes-device-8 {the smallest positive W passes} -body {
    dict get [denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 1e-9 L 0.5 nf 1}] small_amp M1] W
} -result 1e-9

test sizes-device-9 {a negative L fails} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 4 L -0.5 nf 1}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have L = "-0.5", not a positive number}

test sizes-device-10 {a NaN W fails} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W NaN L 0.5 nf 1}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have W = "NaN", not a positive number}

test sizes-device-11 {an nf of zero fails} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 4 L 0.5 nf 0}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have nf = "0", not a positive whole number}

test sizes-device-12 {an nf of one passes} -body {
    dict get [denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 4 L 0.5 nf 1}] small_amp M1] nf
} -result 1

test sizes-device-13 {a fractional nf fails} -body {
    denimslope::sizes::device [::sizestest::one {model nfet_01v8 W 4 L 0.5 nf 1.5}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have nf = "1.5", not a positive whole number}

test sizes-device-14 {an empty model fails} -body {
    denimslope::sizes::device [::sizestest::one {model {} W 4 L 0.5 nf 1}] small_amp M1
} -returnCodes error -result {sizes of cell small_amp instance M1 have an empty model}

cleanupTests
