# Schematic sizes writer

namespace eval denimslope::schematic {
    # Symbol types that carry W, L and nf
    variable device_types {nmos pmos}

    # Symbol types that are no device
    variable other_types {ipin opin iopin label}
}

# Write the sizes of one cell into its schematic and save it
#
# Runs inside xschem. sizes is the whole dict that denimslope::sizes::load
# returns, and cell names its entry.
proc denimslope::schematic::apply_sizes {schematic cell sizes} {
    set devices [denimslope::sizes::cell $sizes $cell]
    set schematic [file normalize $schematic]

    # Load the schematic
    load_schematic $schematic
    set drawn [drawn_devices]

    # Match the devices of the dict and of the schematic
    foreach name [lsort [dict keys $devices]] {
        if {![dict exists $drawn $name]} {
            error "instance $name of the sizes of $cell is not in $schematic"
        }
    }
    foreach name [lsort [dict keys $drawn]] {
        if {![dict exists $devices $name]} {
            error "instance $name of $schematic has no sizes in the cell $cell"
        }
    }

    # Check every model before anything changes
    #
    # A kit symbol named *_nf.sym takes W per finger, so it counts as a
    # model of its own and never matches the dict's model.
    foreach name [lsort [dict keys $devices]] {
        set device [denimslope::sizes::device $sizes $cell $name]
        set model [dict get $device model]
        set symbol [dict get $drawn $name]
        set symbol_model [file rootname [file tail $symbol]]
        if {$symbol_model ne $model} {
            error "instance $name has the symbol $symbol, but its sizes give the model $model"
        }
        set attribute [xschem getprop instance $name model]
        if {$attribute ne {} && $attribute ne $model} {
            error "instance $name has model=$attribute, but its sizes give the model $model"
        }
        set mult [xschem getprop instance $name mult]
        if {$mult ni {{} 1}} {
            error "instance $name has mult=$mult, but its sizes set the whole width with W and nf"
        }
    }

    # Set W, L and nf
    foreach name [lsort [dict keys $devices]] {
        set device [denimslope::sizes::device $sizes $cell $name]
        foreach key {W L nf} {
            xschem setprop -fast instance $name $key [dict get $device $key]
        }
        puts "schematic: $name W=[dict get $device W] L=[dict get $device L] nf=[dict get $device nf]"
    }

    # Read the values back
    foreach name [dict keys $devices] {
        set device [dict get $devices $name]
        foreach key {W L nf} {
            set value [xschem getprop instance $name $key]
            if {$value ne [dict get $device $key]} {
                error "instance $name reads $key=$value after writing [dict get $device $key]"
            }
        }
    }

    # Save the schematic
    xschem saveas $schematic schematic
    puts "schematic: saved $schematic"
    return $schematic
}

# Write the SPICE netlist of a schematic as a subcircuit into outdir
#
# The ports follow the pin order of the symbol beside the schematic. The
# netlist carries no model library, since sign-off and the benches add it.
proc denimslope::schematic::netlist {schematic outdir} {
    set schematic [file normalize $schematic]
    set outdir [file normalize $outdir]
    set cell [file rootname [file tail $schematic]]
    set path [file join $outdir $cell.spice]

    # Remove the old netlist before anything can fail
    file delete -force $path

    # Read the port order from the symbol
    set ports [symbol_pins [file rootname $schematic].sym]

    # Load the schematic
    load_schematic $schematic

    # Netlist with the top level as a subcircuit
    #
    # xschem reads these options from global variables, so they are set for
    # this netlist only and then put back.
    file mkdir $outdir
    set options [list netlist_dir $outdir local_netlist_dir 0 top_is_subckt 1 \
            lvs_netlist 0 spiceprefix 1 split_files 0]
    set saved [dict create]
    foreach {variable value} $options {
        if {[info exists ::$variable]} {
            dict set saved $variable [set ::$variable]
        }
        set ::$variable $value
    }
    try {
        xschem netlist $cell.spice
    } on error {message details} {
        file delete -force $path
        return -options $details $message
    } finally {
        foreach {variable value} $options {
            if {[dict exists $saved $variable]} {
                set ::$variable [dict get $saved $variable]
            } else {
                unset ::$variable
            }
        }
    }

    # Check the written file, and remove it if the check fails
    try {
        check_netlist $path $cell $ports
    } on error {message details} {
        file delete -force $path
        return -options $details $message
    }
    puts "schematic: wrote $path"
    return $path
}

# Check a written netlist for its subcircuit line and against model lines
proc denimslope::schematic::check_netlist {path cell ports} {
    if {![file isfile $path]} {
        error "xschem wrote no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Find the subcircuit line with the ports in order
    set expected [join [list .subckt $cell {*}$ports] " "]
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            if {[join $words " "] ne $expected} {
                error "netlist $path has \"$line\", not \"$expected\""
            }
            set found 1
        }
    }
    if {!$found} {
        error "netlist $path has no line \"$expected\""
    }

    # Refuse model lines, which sign-off supplies
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(lib|include|inc)\s} $line]} {
            error "netlist $path carries the model line \"$line\""
        }
    }

    # Refuse nets that xschem named itself
    #
    # Every inner net has a label, so a name like net3 marks a wire that
    # lost its label or a pin left open.
    foreach line [split $text \n] {
        if {[regexp {^[xXmM]} $line]} {
            foreach node [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[regexp {^net\d+$} $node]} {
                    error "netlist $path has the unlabelled net $node in \"$line\""
                }
            }
        }
    }
}

# Load a schematic into xschem and check that it is the one loaded
proc denimslope::schematic::load_schematic {schematic} {
    if {![file isfile $schematic]} {
        error "schematic $schematic does not exist"
    }
    xschem load $schematic
    set loaded [xschem get schname]
    if {[file normalize $loaded] ne $schematic} {
        error "xschem loaded $loaded instead of $schematic"
    }
}

# Return a dict of the devices of the loaded schematic, name to symbol
proc denimslope::schematic::drawn_devices {} {
    variable device_types
    variable other_types
    set drawn [dict create]
    foreach entry [split [string trim [xschem instance_list]] \n] {
        lassign $entry name symbol type
        if {$type in $other_types} {
            continue
        }
        if {$type ni $device_types} {
            error "instance $name has the symbol $symbol of type $type, which the sizes writer does not handle"
        }
        if {[dict exists $drawn $name]} {
            error "instance name $name is drawn twice"
        }
        dict set drawn $name $symbol
    }
    return $drawn
}

# Return the pin names of a symbol file in their order
proc denimslope::schematic::symbol_pins {symbol} {
    if {![file isfile $symbol]} {
        error "symbol $symbol does not exist, and it sets the port order"
    }
    set channel [open $symbol r]
    set text [read $channel]
    close $channel

    # Take the boxes on the pin layer 5
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} $line -> attributes]} {
            if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
                error "symbol $symbol has a pin without a name: $line"
            }
            lappend pins $name
        }
    }
    if {$pins eq {}} {
        error "symbol $symbol has no pins"
    }
    return $pins
}
