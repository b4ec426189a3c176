# error_amp layout generator

# Run from the project root as
#   magic -dnull -noconsole -rcfile .magicrc layout/error_amp.tcl
# It reads the error_amp dict of sizes/shuntldo.tcl and writes
# build/mag/error_amp.mag and build/gds/error_amp.gds.
#
# The NMOS devices stand in a row at the bottom inside a p+ ring, with the
# 5 V cascode MCASN in its own ring at the right. The PMOS devices stand in a
# row at the top inside an n-well with an n+ ring, with MCASP in its own
# n-well at the right. Between the rows runs a channel of metal2 tracks, one
# row of tracks for each group of nets that do not overlap. Every terminal
# reaches its track through a vertical metal3 stub in a column of its own,
# so no two nets ever cross on one layer. The VSS and VIN rings carry their
# nets, so most source stubs end at the ring and leave the channel free.

package require denimslope

namespace eval error_amp {
    namespace path ::denimslope::layout

    # Name the terminals of each device, as in the schematic
    variable terminals {
        MBIAS      {d IBIAS     g IBIAS  s VSS}
        MTAIL      {d tail      g IBIAS  s VSS}
        MSINK      {d casp      g IBIAS  s VSS}
        MFB        {d load1     g FB     s tail}
        MREF       {d load2     g VREF   s tail}
        MNDIODE    {d mirror    g mirror s VSS}
        MPULLDOWN  {d pulldown  g mirror s VSS}
        MCASN      {d PG        g VIN    s pulldown}
        MSTACK1    {d stack     g stack  s VIN}
        MSTACK2    {d casp      g casp   s stack}
        MLOAD1     {d load1     g load1  s VIN}
        MLOAD2     {d load2     g load2  s VIN}
        MMIRROR    {d mirrorcas g load2  s VIN}
        MCASMIRROR {d mirror    g casp   s mirrorcas}
        MPULLUP    {d pullup    g load1  s VIN}
        MCASP      {d PG        g casp   s pullup}
    }

    # Group the devices, each group in its own ring, left to right
    #
    # The word pair stands for the input pair MFB and MREF with a dummy at
    # each end.
    #
    # A ring that carries its net takes the stubs of that net from its
    # devices, and only one stub of the net goes on into the channel. MCASP
    # sits over the drain of MCASN, so that PG runs straight between them.
    #
    # The row is n for NMOS devices and p for PMOS devices. A ring around
    # 5 V devices is a 5 V tap, and one group holds only one kind.
    variable groups {
        nmos      {row n net VSS    carries 1 devices {MBIAS MSINK MTAIL pair MNDIODE MPULLDOWN}}
        cascode_n {row n net VSS    carries 1 devices {MCASN}}
        pmos      {row p net VIN    carries 1 devices {
            MSTACK1 MSTACK2 MLOAD1 MLOAD2 MMIRROR MCASMIRROR MPULLUP}}
        cascode_p {row p net pullup carries 0 devices {MCASP} align PG}
    }

    # Give the supply and output nets two columns and wide tracks
    variable wide_nets {VIN VSS PG}

    # Name the ports in their order
    variable ports {VIN VSS VREF FB PG IBIAS}

    # Set the spacings in um
    #
    # A 5 V ring stands far enough from its device that their thick-oxide
    # areas do not merge, since Magic would merge them across the cell
    # hierarchy and warn that parent and child disagree.
    variable ring_clearance {ptap 0.6 ntap 0.6 mvptap 1.2 mvntap 1.2}
    variable unit_space 0.4
    variable group_space {n 1.5 p 2.0}
    variable track_space 0.3
    variable track_height {narrow 0.4 wide 1.0}

    # Hold the units, rings, stubs and tracks as they are planned
    variable units {}
    variable rings {}
    variable stubs {}
    variable tracks {}
}

# Return how many columns a net's stub takes
proc error_amp::net_columns {net} {
    variable wide_nets
    return [expr {$net in $wide_nets ? 2 : 1}]
}

# Read the sizes and check that they name every device of the schematic
proc error_amp::read_sizes {} {
    variable terminals
    set sizes [denimslope::sizes::load [file join [denimslope::root] sizes shuntldo.tcl]]
    set cell [denimslope::sizes::cell $sizes error_amp]
    foreach name [dict keys $cell] {
        if {![dict exists $terminals $name]} {
            error "sizes name device $name, which error_amp does not have"
        }
    }
    set devices {}
    foreach name [dict keys $terminals] {
        dict set devices $name [denimslope::sizes::device $sizes error_amp $name]
    }
    return $devices
}

# Return the ring kind of a group, from its row and its devices
#
# NMOS devices take a p+ tap in the substrate, PMOS devices an n+ tap in
# their n-well, each a 5 V tap around 5 V devices.
proc error_amp::ring_kind {group} {
    variable groups
    variable units
    set row [dict get $groups $group row]
    set first {}
    foreach name [group_units $group] {
        set rules [dict get $units $name geometry rules]
        if {[dict get $rules polarity] ne $row} {
            error "$name is a [dict get $rules polarity]-channel device in the\
                $row-channel group $group"
        }
        if {$first eq {}} {
            set first $name
            set thick [dict get $rules thick]
        } elseif {[dict get $rules thick] != $thick} {
            set voltage {"1.8 V" "5 V"}
            error "$first is a [lindex $voltage $thick] device and $name a\
                [lindex $voltage [dict get $rules thick]] device, in the one\
                ring of group $group"
        }
    }
    set tap [expr {$row eq "n" ? "p" : "n"}]
    return [expr {$thick ? "mv" : ""}]${tap}tap
}

# Add one unit of a device to the plan
proc error_amp::add_unit {name device_name entry unit_nf unit_terminals group} {
    variable units
    set geometry [entry_geometry $device_name $entry $unit_nf]
    dict set units $name [dict create name $name device $device_name \
        geometry $geometry terminals $unit_terminals group $group]
}

# Split the devices into units, the input pair into a centroid pattern
#
# With an even nf, each of MFB and MREF becomes two units of nf/2 fingers
# placed A B B A. With an odd nf no common centroid exists in one row, so
# each becomes nf single-finger units, interdigitated A B B A A B and so on.
# A dummy of one finger with every terminal on VSS closes each end.
proc error_amp::plan_units {devices} {
    variable groups
    variable terminals
    foreach {group spec} $groups {
        foreach name [dict get $spec devices] {
            if {$name ne "pair"} {
                set entry [dict get $devices $name]
                add_unit $name $name $entry [dict get $entry nf] \
                    [dict get $terminals $name] $group
                continue
            }

            # Check that both halves of the pair match
            set first [dict get $devices MFB]
            set second [dict get $devices MREF]
            foreach key {model W L nf} {
                if {[dict get $first $key] != [dict get $second $key]} {
                    error "MFB and MREF differ in $key\
                        ([dict get $first $key] and [dict get $second $key]),\
                        so they cannot share a centroid"
                }
            }
            set nf [dict get $first nf]

            # Build the pattern
            if {$nf % 2 == 0} {
                set unit_nf [expr {$nf / 2}]
                set pattern {MFB MREF MREF MFB}
            } else {
                set unit_nf 1
                set pattern {}
                for {set i 0} {$i < $nf} {incr i} {
                    lappend pattern {*}[expr {$i % 2 == 0 ? {MFB MREF} : {MREF MFB}}]
                }
            }

            # Add the units between two dummies
            add_unit DUMMY_1 MFB $first 1 {d VSS g VSS s VSS} $group
            set count [dict create MFB 0 MREF 0]
            foreach name $pattern {
                dict incr count $name
                add_unit ${name}_[dict get $count $name] $name [dict get $devices $name] \
                    $unit_nf [dict get $terminals $name] $group
            }
            add_unit DUMMY_2 MFB $first 1 {d VSS g VSS s VSS} $group
        }
    }
}

# List the units of a group in order
proc error_amp::group_units {group} {
    variable units
    set names {}
    dict for {name unit} $units {
        if {[dict get $unit group] eq $group} {
            lappend names $name
        }
    }
    return $names
}

# Return the nets that need their own stub from a unit, in column order
#
# The order is source, gate, drain, so that a drain on the right can meet
# the unit above. The group's ring net comes first where no terminal of the
# group reaches the ring.
proc error_amp::unit_nets {name} {
    variable units
    set unit [dict get $units $name]
    set nets {}
    if {[dict exists $unit ring_stub]} {
        lappend nets [dict get $unit ring_stub]
    }
    foreach terminal {s g d} {
        set net [dict get $unit terminals $terminal]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Try to give each net of a unit columns within a slot
#
# Blocked maps a column to the net of a channel stub of the other row. A
# net that ends at its ring never enters the channel and ignores it. A net
# may reuse a stub of its own net that lies wholly in the slot, which joins
# the two rows in one straight wire. Returns a dict of net to first column,
# or an empty string if the slot is too narrow.
proc error_amp::assign_columns {nets ring_ends x0 x1 blocked existing} {
    set usable [columns_within $x0 $x1]
    set taken {}
    set result {}

    # Reuse the stubs of the same net first
    foreach net $nets {
        set width [net_columns $net]
        foreach {stub_net first} $existing {
            if {$stub_net ne $net || $net in $ring_ends} {
                continue
            }
            set fits 1
            for {set i 0} {$i < $width} {incr i} {
                if {[expr {$first + $i}] ni $usable || [expr {$first + $i}] in $taken} {
                    set fits 0
                }
            }
            if {$fits} {
                dict set result $net $first
                for {set i 0} {$i < $width} {incr i} {
                    lappend taken [expr {$first + $i}]
                }
                break
            }
        }
    }

    # Give the other nets free columns spread across the slot
    #
    # Spreading leaves free columns between the stubs of a wide device, where
    # the row above can pass.
    set count [llength $nets]
    set index 0
    foreach net $nets {
        set target [expr {[lindex $usable 0] + ($index + 0.5) / $count * [llength $usable]}]
        incr index
        if {[dict exists $result $net]} {
            continue
        }
        set width [net_columns $net]
        set best {}
        foreach first $usable {
            set fits 1
            for {set i 0} {$i < $width} {incr i} {
                set column [expr {$first + $i}]
                if {$column ni $usable || $column in $taken
                        || ($net ni $ring_ends && [dict exists $blocked $column])} {
                    set fits 0
                    break
                }
            }
            if {!$fits} {
                continue
            }
            set distance [expr {abs($first + $width / 2.0 - $target)}]
            if {$best eq {} || $distance < $best_distance} {
                set best $first
                set best_distance $distance
            }
        }
        if {$best eq {}} {
            return {}
        }
        dict set result $net $best
        for {set i 0} {$i < $width} {incr i} {
            lappend taken [expr {$best + $i}]
        }
    }
    return $result
}

# Place the units of one row from left to right and give them columns
#
# A slot is at least as wide as the device and wide enough for its
# columns. Where the row below blocks too many of its columns, it is made
# wider, up to one column for each it needs, and then moved right in half
# pitches.
proc error_amp::place_row {row start blocked existing} {
    variable groups
    variable units
    variable rings
    variable ring_clearance
    variable unit_space
    variable group_space
    set pitch $denimslope::layout::pitch
    set ring_width $denimslope::layout::ring_width
    set cursor $start

    foreach {group spec} $groups {
        if {[dict get $spec row] ne $row} {
            continue
        }
        set names [group_units $group]
        set kind [ring_kind $group]

        # Let one stub of the ring's net go on into the channel
        #
        # That is the widest device with a terminal on the net, which
        # carries the most current, or else a stub of the ring's own over
        # the first device. In a ring that carries its net, the other stubs
        # of the net end at the ring.
        set ring_net [dict get $spec net]
        set carrier {}
        set carrier_width 0
        foreach name $names {
            dict set units $name ring_ends {}
            set geometry [dict get $units $name geometry]
            set width [expr {[dict get $geometry finger] * [dict get $geometry nf]}]
            set on_net [expr {$ring_net in [dict values [dict get $units $name terminals]]}]
            if {$on_net && $width > $carrier_width} {
                set carrier $name
                set carrier_width $width
            }
        }
        if {$carrier eq {}} {
            set carrier [lindex $names 0]
            dict set units $carrier ring_stub $ring_net
        }
        if {[dict get $spec carries]} {
            foreach name $names {
                if {$name ne $carrier} {
                    dict set units $name ring_ends [list $ring_net]
                }
            }
        }

        # Start inside the ring, or over the stub of the net to align with
        set clearance [dict get $ring_clearance $kind]
        set cursor [expr {$cursor + $ring_width + $clearance}]
        if {[dict exists $spec align]} {
            foreach {net first} $existing {
                if {$net eq [dict get $spec align]} {
                    set cursor [expr {max($cursor, [lindex [column_span $first 1] 0])}]
                    break
                }
            }
        }

        foreach name $names {
            set unit [dict get $units $name]
            set nets [unit_nets $name]
            set needed 0
            foreach net $nets {
                incr needed [net_columns $net]
            }
            set core [dict get $unit geometry core_width]
            set base [expr {max($core, ($needed - 1) * $pitch + $denimslope::layout::stub_width)}]

            # Search for the nearest slot, widening it before moving on
            #
            # Past the last blocked column every slot fits, which bounds the
            # search.
            set last [tcl::mathfunc::max 0 {*}[dict keys $blocked]]
            set shifts [expr {int(ceil((($last + 1) * $pitch - $cursor) / ($pitch / 2.0))) + 2}]
            set columns {}
            for {set shift 0} {$shift <= max($shifts, 0) && $columns eq {}} {incr shift} {
                set x0 [expr {$cursor + $shift * $pitch / 2.0}]
                for {set extra 0} {$extra <= $needed && $columns eq {}} {incr extra} {
                    set width [expr {$base + $extra * $pitch}]
                    set columns [assign_columns $nets [dict get $unit ring_ends] \
                        $x0 [expr {$x0 + $width}] $blocked $existing]
                }
            }
            if {$columns eq {}} {
                error "no free columns for unit $name"
            }
            set x1 [expr {$x0 + $width}]
            if {$name eq [lindex $names 0]} {
                set ring_x0 [expr {$x0 - $clearance - $ring_width}]
            }
            dict set units $name slot [list $x0 $x1]
            dict set units $name columns $columns
            dict set units $name x [expr {($x0 + $x1) / 2.0}]
            set cursor [expr {$x1 + $unit_space}]

            # Block the new columns of the channel
            dict for {net first} $columns {
                if {$net in [dict get $unit ring_ends]} {
                    continue
                }
                for {set i 0} {$i < [net_columns $net]} {incr i} {
                    dict set blocked [expr {$first + $i}] $net
                }
                lappend existing $net $first
            }
        }

        # Close the ring
        set cursor [expr {$cursor - $unit_space + $clearance + $ring_width}]
        dict set rings $group [dict create kind $kind \
            net $ring_net row $row x0 $ring_x0 x1 $cursor]
        set cursor [expr {$cursor + [dict get $group_space $row]}]
    }
    return [list $blocked $existing]
}

# Set the heights of the units and rings of one row
#
# The NMOS row hangs from top, the PMOS row stands on bottom, both being
# the inner edge of the ring next to the channel.
proc error_amp::place_heights {row edge} {
    variable groups
    variable units
    variable rings
    variable ring_clearance
    foreach {group spec} $groups {
        if {[dict get $spec row] ne $row} {
            continue
        }
        set far $edge
        set clearance [dict get $ring_clearance [dict get $rings $group kind]]
        foreach name [group_units $group] {
            set up [device_extent [dict get $units $name geometry]]
            set down $up
            if {$row eq "n"} {
                set y [expr {$edge - $clearance - $up}]
                set far [expr {min($far, $y - $down - $clearance)}]
            } else {
                set y [expr {$edge + $clearance + $down}]
                set far [expr {max($far, $y + $up + $clearance)}]
            }
            dict set units $name y $y
        }
        if {$row eq "n"} {
            dict set rings $group y0 $far
            dict set rings $group y1 $edge
        } else {
            dict set rings $group y0 $edge
            dict set rings $group y1 $far
        }
    }
}

# Collect the stubs of every unit and ring, joining those that share columns
proc error_amp::collect_stubs {} {
    variable units
    variable stubs
    set stubs {}
    dict for {name unit} $units {
        set group [dict get $unit group]
        dict for {net first} [dict get $unit columns] {
            set key $net/$first
            set channel [expr {$net ni [dict get $unit ring_ends]}]
            if {![dict exists $stubs $key]} {
                dict set stubs $key [dict create net $net first $first groups {} \
                    points {} channel $channel]
            }
            if {$group ni [dict get $stubs $key groups]} {
                dict set stubs $key groups [concat [dict get $stubs $key groups] [list $group]]
            }
        }
    }
}

# Draw every device with its straps and bars, and note the pins of each stub
proc error_amp::draw_units {} {
    variable units
    variable groups
    variable stubs
    set total [dict size $units]
    set count 0
    dict for {name unit} $units {
        incr count
        set geometry [dict get $unit geometry]
        set row [dict get $groups [dict get $unit group] row]
        set side [expr {$row eq "n" ? "up" : "down"}]
        puts "error_amp: drawing $name ($count of $total):\
            [dict get $geometry model] W [dict get $geometry finger] x\
            [dict get $geometry nf] L [dict get $geometry l]"
        place_device $name $geometry [dict get $unit x] [dict get $unit y]
        lassign [dict get $unit slot] x0 x1
        set pins [device_pins $geometry [dict get $unit x] [dict get $unit y] $x0 $x1 $side]

        # Hand each pin to the stub of its net
        foreach pin $pins {
            set net [dict get $unit terminals [dict get $pin terminal]]
            set key $net/[dict get $unit columns $net]
            add_point $key [list [dict get $pin y] [dict get $pin layer] [dict get $pin height]]
        }
    }
}

# Add a via point to a stub
proc error_amp::add_point {key point} {
    variable stubs
    set stub [dict get $stubs $key]
    dict lappend stub points $point
    dict set stubs $key $stub
}

# Draw the rings, and note where stubs of a ring's net cross it
proc error_amp::draw_rings {} {
    variable rings
    variable stubs
    set ring_width $denimslope::layout::ring_width
    dict for {group ring} $rings {
        set inner {}
        foreach {edge sign} {x0 1 y0 1 x1 -1 y1 -1} {
            lappend inner [expr {[dict get $ring $edge] + $sign * $ring_width}]
        }
        puts "error_amp: drawing the [dict get $ring kind] ring of $group on [dict get $ring net]"
        tap_ring {*}$inner [dict get $ring kind]

        # Find the side that faces the channel
        if {[dict get $ring row] eq "n"} {
            set side_y [expr {[dict get $ring y1] - $ring_width / 2.0}]
        } else {
            set side_y [expr {[dict get $ring y0] + $ring_width / 2.0}]
        }
        dict for {key stub} $stubs {
            if {[dict get $stub net] eq [dict get $ring net] && $group in [dict get $stub groups]} {
                add_point $key [list $side_y metal1 $ring_width]
            }
        }
    }
}

# Pack the tracks into rows of the channel and return its height
#
# Tracks of nets that only the NMOS row uses come first, at the bottom.
proc error_amp::plan_tracks {bottom} {
    variable stubs
    variable groups
    variable track_space
    variable track_height
    variable wide_nets
    variable tracks
    set tracks {}

    # Find the span of each net and how much of it comes from above
    set spans {}
    dict for {key stub} $stubs {
        if {![dict get $stub channel]} {
            continue
        }
        set net [dict get $stub net]
        lassign [column_span [dict get $stub first] [net_columns $net]] x0 x1
        set above 0
        foreach group [dict get $stub groups] {
            if {[dict get $groups $group row] eq "p"} {
                set above 1
            }
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] old0 old1 count up
            dict set spans $net [list [expr {min($old0, $x0)}] [expr {max($old1, $x1)}] \
                [expr {$count + 1}] [expr {$up + $above}]]
        } else {
            dict set spans $net [list $x0 $x1 1 $above]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span x0 x1 count up
        lappend order [list $net $x0 $x1 [expr {double($up) / $count}]]
    }
    set order [lsort -real -index 3 [lsort -real -index 1 $order]]

    # Pack the rows from the bottom up
    set rows [pack_rows $order $track_space]
    set y $bottom
    foreach row $rows {
        set height [dict get $track_height narrow]
        foreach net $row {
            if {$net in $wide_nets} {
                set height [dict get $track_height wide]
            }
        }
        foreach net $row {
            lassign [dict get $spans $net] x0 x1
            dict set tracks $net [list $x0 $y $x1 [expr {$y + $height}]]
        }
        set y [expr {$y + $height + $track_space}]
    }
    return $y
}

# Draw the tracks and stubs and label the ports
proc error_amp::draw_routes {} {
    variable stubs
    variable tracks
    variable ports
    puts "error_amp: drawing [dict size $tracks] tracks and [dict size $stubs] stubs"
    dict for {net track} $tracks {
        paint_rect metal2 {*}$track
    }
    dict for {key stub} $stubs {
        set net [dict get $stub net]
        set points [dict get $stub points]
        if {[dict get $stub channel]} {
            lassign [dict get $tracks $net] tx0 ty0 tx1 ty1
            lappend points [list [expr {($ty0 + $ty1) / 2.0}] metal2 [expr {$ty1 - $ty0}]]
        }
        set low Inf
        set high -Inf
        foreach point $points {
            lassign $point y layer height
            set low [expr {min($low, $y - $height / 2.0)}]
            set high [expr {max($high, $y + $height / 2.0)}]
        }
        lassign [column_span [dict get $stub first] [net_columns $net]] x0 x1
        stub $x0 $x1 $low $high $points
    }

    # Label the ports on their tracks
    set index 0
    foreach net $ports {
        incr index
        if {![dict exists $tracks $net]} {
            error "port $net has no track"
        }
        lassign [dict get $tracks $net] x0 y0 x1 y1
        port_label $net $index metal2 $x0 $y0 [expr {min($x1, $x0 + 0.4)}] $y1
    }
}

# Remove the cell's GDS and Magic files
#
# The device cells are those that error_amp.mag uses, with any that Magic
# holds now. They are named by their parameters, so another cell's layout
# in build/mag may use one of them too and must then be drawn again.
proc error_amp::remove_outputs {} {
    set root [denimslope::root]
    set gds [file join $root build gds error_amp.gds]
    set mag [file join $root build mag error_amp.mag]
    puts "error_amp: removing $gds and the cell's files in build/mag"

    # Collect the device cells
    set cells {}
    if {[file isfile $mag]} {
        set channel [open $mag r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^use\s+(\S+)} $line -> cellname]} {
                lappend cells $cellname
            }
        }
        close $channel
    }
    foreach cellname [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cellname]} {
            lappend cells $cellname
        }
    }

    # Delete the files
    foreach cellname [lsort -unique $cells] {
        file delete -force [file join $root build mag $cellname.mag]
    }
    file delete -force $mag $gds
}

# Build the cell and write it
proc error_amp::build {} {
    variable units
    variable rings
    variable track_space
    set ring_width $denimslope::layout::ring_width
    set root [denimslope::root]
    file mkdir [file join $root build mag] [file join $root build gds]

    # Remove the old layout before the sizes are read
    remove_outputs

    # Read the sizes and plan the units
    puts "error_amp: reading sizes"
    plan_units [read_sizes]
    puts "error_amp: [dict size $units] units"

    # Place the rows across, the NMOS row first
    lassign [place_row n 0 {} {}] blocked existing
    place_row p 0 $blocked $existing

    # Place the rows up and plan the channel between them
    place_heights n 0
    set ring_top -Inf
    dict for {group ring} $rings {
        if {[dict get $ring row] eq "n"} {
            set ring_top [expr {max($ring_top, [dict get $ring y1])}]
        }
    }
    collect_stubs
    set channel_bottom [expr {$ring_top + $ring_width + $track_space}]
    set channel_top [plan_tracks $channel_bottom]
    place_heights p [expr {$channel_top + $ring_width}]

    # Move the ring edges out by the ring's own width
    dict for {group ring} $rings {
        dict set rings $group y0 [expr {[dict get $ring y0] - $ring_width}]
        dict set rings $group y1 [expr {[dict get $ring y1] + $ring_width}]
    }

    # Draw the cell
    cellname create error_amp
    load error_amp
    snap internal
    draw_units
    draw_rings
    draw_routes

    # Write the cell and its device cells
    puts "error_amp: writing build/mag and build/gds"
    select top cell
    set bbox [box values]
    set cells {error_amp}
    foreach cellname [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cellname]} {
            lappend cells $cellname
        }
    }
    foreach cellname $cells {
        cellname filepath $cellname [file join $root build mag]
    }
    writeall force {*}$cells
    gds write [file join $root build gds error_amp.gds]
    set scale [cif scale out]
    lassign $bbox x0 y0 x1 y1
    puts [format "error_amp: drawn layers span %.2f um x %.2f um" \
        [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
}

# Build, and leave no part of the layout when that fails
if {[catch {error_amp::build} message options]} {
    puts stderr "error_amp: $message"
    puts stderr [dict get $options -errorinfo]
    if {[catch {error_amp::remove_outputs} removal]} {
        puts stderr "error_amp: $removal"
    }
    exit 1
}
quit -noprompt
