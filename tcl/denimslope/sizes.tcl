# Sizes file reader

namespace eval denimslope::sizes {}

# Read a sizes file and return its dict sizes
#
# The file is evaluated in a safe child interpreter, so a sizes file can
# set variables and compute values but cannot open files or run programs.
proc denimslope::sizes::load {{path {}}} {
    # Default to the committed sizes
    if {$path eq {}} {
        set path [file join [denimslope::root] sizes shuntldo.tcl]
    }

    # Read the file
    if {![file isfile $path]} {
        error "sizes file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Evaluate it in a safe child
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} {
            error "sizes file $path does not evaluate: $message"
        }
        if {![$child eval {info exists sizes}]} {
            error "sizes file $path sets no variable sizes"
        }
        if {[$child eval {array exists sizes}]} {
            error "sizes file $path sets sizes as an array, not a dict"
        }
        set sizes [$child eval {set sizes}]
    } finally {
        interp delete $child
    }

    # Check that it reads as a dict
    if {[catch {dict size $sizes}]} {
        error "sizes file $path: variable sizes is not a dict"
    }
    return $sizes
}

# Return the dict of one cell
proc denimslope::sizes::cell {sizes cellname} {
    if {![dict exists $sizes $cellname]} {
        error "sizes have no cell $cellname (cells: [lsort [dict keys $sizes]])"
    }
    set cell [dict get $sizes $cellname]
    if {[catch {dict size $cell}]} {
        error "sizes of cell $cellname are not a dict"
    }
    return $cell
}

# Return the dict of one device, checked for model, W, L and nf
proc denimslope::sizes::device {sizes cellname instance} {
    set cell [cell $sizes $cellname]
    set where "cell $cellname instance $instance"

    # Find the instance
    if {![dict exists $cell $instance]} {
        error "sizes of cell $cellname have no instance $instance"
    }
    set device [dict get $cell $instance]
    if {[catch {dict size $device}]} {
        error "sizes of $where are not a dict"
    }

    # Check the model name
    if {![dict exists $device model]} {
        error "sizes of $where have no key model"
    }
    if {[string trim [dict get $device model]] eq {}} {
        error "sizes of $where have an empty model"
    }

    # Check W and L as positive finite numbers
    foreach key {W L} {
        if {![dict exists $device $key]} {
            error "sizes of $where have no key $key"
        }
        set value [dict get $device $key]
        if {![string is double -strict $value] || ![positive $value]} {
            error "sizes of $where have $key = \"$value\", not a positive number"
        }
    }

    # Check nf as a positive whole number
    if {![dict exists $device nf]} {
        error "sizes of $where have no key nf"
    }
    set value [dict get $device nf]
    if {![string is entier -strict $value] || $value < 1} {
        error "sizes of $where have nf = \"$value\", not a positive whole number"
    }
    return $device
}

# Tell whether a number is positive and finite
#
# NaN makes expr raise an error, so it is caught and counted as not positive.
proc denimslope::sizes::positive {value} {
    if {[catch {expr {$value > 0 && $value < Inf}} result]} {
        return 0
    }
    return $result
}
