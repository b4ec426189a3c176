# Layout helpers for Magic

# These procedures run inside Magic with the sky130A technology loaded. All
# coordinates are in um and are snapped to Magic's internal grid of 5 nm.
# A device is drawn by the kit's generator with its own origin at the centre
# of its diffusion, and the helpers here add the straps, bars, vias, rings
# and labels around it.

namespace eval denimslope::layout {
    # Set the drawing grid in um
    variable grid 0.005

    # Set the routing pitch of the vertical metal3 stubs
    variable pitch 0.7
    variable stub_width 0.4

    # Set the least finger width that holds two straps of metal2
    variable finger_min 0.90

    # Set the width of a tap ring
    variable ring_width 0.41

    # Set the greatest finger width whose middle stays within 15 um of the
    # ring's taps, as the latch-up rules ask
    variable finger_max 25.0

    # Set the rules of each model that the generator draws
    #
    # gate_contact is the distance from the diffusion edge to the centre of
    # the poly contact, min_effl and min_allc are the generator's own limits
    # for finger pitch and for alternating gate contacts.
    variable models {
        nfet_01v8 {
            polarity n thick 0 lmin 0.15 wmin 0.42
            gate_contact 0.275 min_effl 0.185 min_allc 0.26
        }
        nfet_01v8_lvt {
            polarity n thick 0 lmin 0.15 wmin 0.42
            gate_contact 0.275 min_effl 0.185 min_allc 0.26
        }
        pfet_01v8 {
            polarity p thick 0 lmin 0.15 wmin 0.42
            gate_contact 0.32 min_effl 0.185 min_allc 0.26
        }
        pfet_01v8_lvt {
            polarity p thick 0 lmin 0.35 wmin 0.42
            gate_contact 0.32 min_effl 0.185 min_allc 0.26
        }
        nfet_g5v0d10v5 {
            polarity n thick 1 lmin 0.50 wmin 0.42
            gate_contact 0.275 min_effl 0 min_allc 0
        }
        pfet_g5v0d10v5 {
            polarity p thick 1 lmin 0.50 wmin 0.42
            gate_contact 0.32 min_effl 0 min_allc 0
        }
    }
}

# Snap a length in um to the grid and format it for Magic
proc denimslope::layout::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Set Magic's box to a rectangle in um
proc denimslope::layout::box_at {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

# Paint one layer over a rectangle in um
proc denimslope::layout::paint_rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty rectangle $x0 $y0 $x1 $y1 on $layer"
    }
    box_at $x0 $y0 $x1 $y1
    paint $layer
}

# Return the rules of a model, with the kit's full name
proc denimslope::layout::model_rules {model} {
    variable models
    set short [regsub {^sky130_fd_pr__} $model {}]
    if {![dict exists $models $short]} {
        error "no layout rules for model $model (known: [dict keys $models])"
    }
    set rules [dict get $models $short]
    dict set rules gencell sky130::sky130_fd_pr__$short
    return $rules
}

# Stop unless a device of this finger width, length and count can be drawn
#
# Half of L and of the finger width must fall on the 5 nm grid, since the
# generator centres the device on its origin.
proc denimslope::layout::check_device {name model finger l nf} {
    variable finger_min
    variable finger_max
    if {[catch {model_rules $model} rules]} {
        error "$name: $rules"
    }
    if {![string is entier -strict $nf] || $nf < 1} {
        error "$name: nf = $nf is not a positive whole number"
    }
    foreach {what value} [list L $l "finger width" $finger] {
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "$name: $what $value um is not a multiple of 10 nm"
        }
    }
    if {$l < [dict get $rules lmin] - 1e-9} {
        error "$name: L = $l um is below [dict get $rules lmin] um, the least\
            length of $model"
    }
    if {$finger < [dict get $rules wmin] - 1e-9} {
        error "$name: finger width $finger um is below [dict get $rules wmin]\
            um, the least width of $model"
    }
    if {$finger < $finger_min - 1e-9} {
        error "$name: finger width $finger um is below $finger_min um, the\
            least that holds a source strap and a drain strap"
    }
    if {$finger > $finger_max + 1e-9} {
        error "$name: finger width $finger um is above $finger_max um, too far\
            from the taps of its ring (give it more fingers)"
    }
}

# Return the drawn geometry of a device about its own origin
#
# The formulas follow the kit's mos_draw for a device with poly contacts at
# both ends and no guard ring, which the generator centres on its origin.
# Stripes are the centres of the source and drain contacts, even ones being
# drains. Below min_allc the generator alternates the gate contacts between
# the two ends, so both bars are needed.
proc denimslope::layout::device_geometry {model finger l nf} {
    set rules [model_rules $model]
    set half_length [expr {$l / 2.0}]
    set half_effective [expr {[dict get $rules min_effl] / 2.0}]
    if {$nf == 1 || $half_effective < $half_length} {
        set half_effective $half_length
    }

    # Find the finger pitch and the core width
    set finger_pitch [expr {2.0 * $half_effective + 0.29}]
    set finger_extent [expr {2.0 * $half_effective + 0.58}]
    set core_width [expr {($nf - 1) * $finger_pitch + $finger_extent}]

    # List the contact stripes and gates
    set first [expr {-$core_width / 2.0 + 0.145}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$first + $i * $finger_pitch}]
    }

    # Place the poly contacts
    set contact_y [expr {$finger / 2.0 + [dict get $rules gate_contact]}]
    set alternate [expr {$nf > 1 && $l < [dict get $rules min_allc]}]

    return [dict create model $model finger $finger l $l nf $nf \
        rules $rules stripes $stripes \
        core_width $core_width contact_y $contact_y \
        core_top [expr {$contact_y + 0.165}] alternate $alternate]
}

# Return the geometry of a device from its entry in a sizes dict
#
# The entry holds model, W (total width), L and nf. The finger width W/nf
# is rounded to 10 nm, which may move the total by no more than 0.5%, half
# of what lvs allows. A unit of the device with fewer fingers of the same
# width is drawn with unit_nf.
proc denimslope::layout::entry_geometry {name entry {unit_nf {}}} {
    set width [dict get $entry W]
    set nf [dict get $entry nf]
    set finger [expr {round($width / double($nf) * 100.0) / 100.0}]
    if {abs($finger * $nf - $width) > 0.005 * $width} {
        error "$name: W $width um in $nf fingers of $finger um is more than\
            0.5% off on the 10 nm grid"
    }
    if {$unit_nf eq {}} {
        set unit_nf $nf
    }
    check_device $name [dict get $entry model] $finger [dict get $entry L] $unit_nf
    return [device_geometry [dict get $entry model] $finger [dict get $entry L] $unit_nf]
}

# Place a device cell from the kit's generator with its origin at x y
proc denimslope::layout::place_device {name geometry x y} {
    set rules [dict get $geometry rules]
    set cellname [magic::gencell_makecell [dict get $rules gencell] \
        w [dict get $geometry finger] l [dict get $geometry l] \
        nf [dict get $geometry nf] m 1 guard 0 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 100]
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
    return $cellname
}

# Paint a via1 rectangle with metal1 and metal2 around it
proc denimslope::layout::via1 {x0 y0 x1 y1} {
    paint_rect metal1 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] \
        [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    paint_rect metal2 [expr {$x0 - 0.055}] [expr {$y0 - 0.055}] \
        [expr {$x1 + 0.055}] [expr {$y1 + 0.055}]
    paint_rect via1 $x0 $y0 $x1 $y1
}

# Paint a via2 rectangle with metal2 and metal3 around it
proc denimslope::layout::via2 {x0 y0 x1 y1} {
    paint_rect metal2 [expr {$x0 - 0.045}] [expr {$y0 - 0.045}] \
        [expr {$x1 + 0.045}] [expr {$y1 + 0.045}]
    paint_rect metal3 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] \
        [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    paint_rect via2 $x0 $y0 $x1 $y1
}

# Paint a vertical wire from y0 to y1 with vias at points along it
#
# The wire is metal3 from x0 to x1. Each point is a list of the centre
# height, the layer met there and that layer's height: metal2 takes a via2,
# metal1 takes a via1 under the via2.
proc denimslope::layout::stub {x0 x1 y0 y1 points} {
    paint_rect metal3 $x0 $y0 $x1 $y1
    foreach point $points {
        lassign $point y layer height
        set half2 [expr {max(0.14, ($height - 0.1) / 2.0)}]
        via2 [expr {$x0 + 0.06}] [expr {$y - $half2}] [expr {$x1 - 0.06}] [expr {$y + $half2}]
        if {$layer eq "metal1"} {
            set half1 [expr {max(0.13, ($height - 0.14) / 2.0)}]
            via1 [expr {$x0 + 0.07}] [expr {$y - $half1}] [expr {$x1 - 0.07}] [expr {$y + $half1}]
        } elseif {$layer ne "metal2"} {
            error "a stub point meets $layer, not metal1 or metal2"
        }
    }
}

# Draw the straps and gate bars of a placed device and return its pins
#
# The device's origin is at x y and its straps run over the slot from
# slot_x0 to slot_x1. The drain strap lies in the upper half of the fingers
# and the source strap in the lower half, both in metal2. A gate bar in
# metal1 joins the poly contacts at each end. The bar on the side of the
# channel (up or down) is the gate's pin, and so is the other one where the
# generator alternates the gate contacts. The other bar is drawn anyway,
# since a lone poly contact of a short device has too little metal1 for the
# area rule. Each pin is a dict of terminal, layer, centre height and
# height.
proc denimslope::layout::device_pins {geometry x y slot_x0 slot_x1 side} {
    set finger [dict get $geometry finger]
    set half [expr {$finger / 2.0}]
    set strap [expr {min(1.0, ($finger - 0.26) / 2.0)}]
    set pins {}

    # Draw the drain and source straps with via1 on their stripes
    set drain_top [expr {$y + $half - 0.03}]
    set source_bottom [expr {$y - $half + 0.03}]
    set straps [list d [expr {$drain_top - $strap}] $drain_top \
        s $source_bottom [expr {$source_bottom + $strap}]]
    foreach {terminal y0 y1} $straps {
        paint_rect metal2 $slot_x0 $y0 $slot_x1 $y1
        set index 0
        foreach stripe [dict get $geometry stripes] {
            set is_drain [expr {$index % 2 == 0}]
            if {($terminal eq "d") == $is_drain} {
                set stripe_x [expr {$x + $stripe}]
                via1 [expr {$stripe_x - 0.13}] [expr {$y0 + 0.03}] \
                    [expr {$stripe_x + 0.13}] [expr {$y1 - 0.03}]
            }
            incr index
        }
        lappend pins [dict create terminal $terminal layer metal2 \
            y [expr {($y0 + $y1) / 2.0}] height [expr {$y1 - $y0}]]
    }

    # Draw the gate bars over the poly contacts
    set contact [dict get $geometry contact_y]
    foreach bar {up down} {
        if {$bar eq "up"} {
            set y0 [expr {$y + $contact - 0.115}]
            set y1 [expr {$y0 + 0.4}]
        } else {
            set y1 [expr {$y - $contact + 0.115}]
            set y0 [expr {$y1 - 0.4}]
        }
        paint_rect metal1 $slot_x0 $y0 $slot_x1 $y1
        if {$bar eq $side || [dict get $geometry alternate]} {
            lappend pins [dict create terminal g layer metal1 \
                y [expr {($y0 + $y1) / 2.0}] height [expr {$y1 - $y0}]]
        }
    }
    return $pins
}

# Return how far a device and its bars reach above or below its origin
proc denimslope::layout::device_extent {geometry} {
    set core [dict get $geometry core_top]
    set bar [expr {[dict get $geometry contact_y] + 0.285}]
    return [expr {max($core, $bar)}]
}

# Draw a tap ring around an inner rectangle and return its outer rectangle
#
# The kind is ptap (p+ in the substrate), ntap (n+ in an n-well, which is
# drawn over the whole ring), mvptap or mvntap for 5 V devices. The ring is
# ring_width of tap under local interconnect and metal1, with contacts and
# mcon along each side.
proc denimslope::layout::tap_ring {x0 y0 x1 y1 kind} {
    variable ring_width
    set types {
        ptap   {psd psc 0}
        ntap   {nsd nsc 0.18}
        mvptap {mvpsd mvpsc 0}
        mvntap {mvnsd mvnsc 0.33}
    }
    if {![dict exists $types $kind]} {
        error "no tap ring of kind $kind (known: [dict keys $types])"
    }
    lassign [dict get $types $kind] diffusion contact well
    set width $ring_width
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] \
        [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1

    # Paint the n-well under an n-tap ring and everything inside it
    if {$well > 0} {
        paint_rect nwell [expr {$ox0 - $well}] [expr {$oy0 - $well}] \
            [expr {$ox1 + $well}] [expr {$oy1 + $well}]
    }

    # Paint the four sides in tap, local interconnect and metal1
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    foreach side $sides {
        foreach layer [list $diffusion locali metal1] {
            paint_rect $layer {*}$side
        }
    }

    # Paint the contacts along the middle of each side
    set middle [expr {$width / 2.0}]
    set contacts [list \
        [list [expr {$ox0 + 0.5}] [expr {$oy0 + $middle - 0.085}] \
            [expr {$ox1 - 0.5}] [expr {$oy0 + $middle + 0.085}]] \
        [list [expr {$ox0 + 0.5}] [expr {$oy1 - $middle - 0.085}] \
            [expr {$ox1 - 0.5}] [expr {$oy1 - $middle + 0.085}]] \
        [list [expr {$ox0 + $middle - 0.085}] [expr {$oy0 + 0.5}] \
            [expr {$ox0 + $middle + 0.085}] [expr {$oy1 - 0.5}]] \
        [list [expr {$ox1 - $middle - 0.085}] [expr {$oy0 + 0.5}] \
            [expr {$ox1 - $middle + 0.085}] [expr {$oy1 - 0.5}]]]
    foreach rectangle $contacts {
        paint_rect $contact {*}$rectangle
        paint_rect mcon {*}$rectangle
    }
    return $outer
}

# Label a port on metal in the current cell
proc denimslope::layout::port_label {name index layer x0 y0 x1 y1} {
    box_at $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Return the x span of a stub that starts at column and is columns wide
proc denimslope::layout::column_span {column columns} {
    variable pitch
    variable stub_width
    set x0 [expr {$column * $pitch - $stub_width / 2.0}]
    set x1 [expr {($column + $columns - 1) * $pitch + $stub_width / 2.0}]
    return [list $x0 $x1]
}

# List the columns whose stubs fit between x0 and x1
proc denimslope::layout::columns_within {x0 x1} {
    variable pitch
    variable stub_width
    set first [expr {int(ceil(($x0 + $stub_width / 2.0) / $pitch - 1e-9))}]
    set last [expr {int(floor(($x1 - $stub_width / 2.0) / $pitch + 1e-9))}]
    set columns {}
    for {set column $first} {$column <= $last} {incr column} {
        lappend columns $column
    }
    return $columns
}

# Pack intervals into rows, first fit in the order given
#
# Each interval is a list of name, x0 and x1. Two intervals share a row
# only with space between them. Returns a list of rows, each a list of
# names.
proc denimslope::layout::pack_rows {intervals space} {
    set rows {}
    set ends {}
    foreach interval $intervals {
        lassign $interval name x0 x1
        set placed 0
        for {set row 0} {$row < [llength $rows]} {incr row} {
            set free 1
            foreach span [lindex $ends $row] {
                lassign $span used0 used1
                if {$x0 < $used1 + $space && $x1 > $used0 - $space} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lset rows $row [concat [lindex $rows $row] [list $name]]
                lset ends $row [concat [lindex $ends $row] [list [list $x0 $x1]]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend rows [list $name]
            lappend ends [list [list $x0 $x1]]
        }
    }
    return $rows
}

# Two rows of devices with a channel between them
#
# A cell's generator hands denimslope::layout::rows::build a plan. The NMOS
# devices stand in a row at the bottom and the PMOS devices in a row at the
# top, each group of devices in a tap ring of its own. Between the rows runs
# a channel of metal2 tracks, one row of tracks for each group of nets that
# do not overlap. Every terminal reaches its track through a vertical metal3
# stub in a column of its own, so no two nets ever cross on one layer.
#
# The plan is a dict of four keys. terminals gives the d, g and s nets of
# every device, as in the schematic. groups names the groups from left to
# right, each with its row (n or p), the net of its ring, carries, its
# devices in order and, where wanted, align. wide_nets lists the nets that
# take two columns and wide tracks, and ports the port nets in their order.
#
# A ring that carries its net takes the stubs of that net from its devices,
# and only one stub of the net goes on into the channel. A group with align
# starts over the stub of that net in the row below. The entry {pair A B}
# among the devices draws A and B as a matched pair in a common centroid.
# A ring around 5 V devices is a 5 V tap, and one group holds only one kind.

namespace eval denimslope::layout::rows {
    namespace path ::denimslope::layout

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

    # Hold the plan of the cell being built
    variable cell {}
    variable terminals {}
    variable groups {}
    variable wide_nets {}
    variable ports {}

    # Hold the units, rings, stubs and tracks as they are planned
    variable units {}
    variable rings {}
    variable stubs {}
    variable tracks {}
}

# Return how many columns a net's stub takes
proc denimslope::layout::rows::net_columns {net} {
    variable wide_nets
    return [expr {$net in $wide_nets ? 2 : 1}]
}

# Read the sizes and check that they name every device of the schematic
proc denimslope::layout::rows::read_sizes {} {
    variable cell
    variable terminals
    set sizes [denimslope::sizes::load [file join [denimslope::root] sizes shuntldo.tcl]]
    set entries [denimslope::sizes::cell $sizes $cell]
    foreach name [dict keys $entries] {
        if {![dict exists $terminals $name]} {
            error "sizes name device $name, which $cell does not have"
        }
    }
    set devices {}
    foreach name [dict keys $terminals] {
        dict set devices $name [denimslope::sizes::device $sizes $cell $name]
    }
    return $devices
}

# Return the ring kind of a group, from its row and its devices
#
# NMOS devices take a p+ tap in the substrate, PMOS devices an n+ tap in
# their n-well, each a 5 V tap around 5 V devices.
proc denimslope::layout::rows::ring_kind {group} {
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
proc denimslope::layout::rows::add_unit {name device_name entry unit_nf unit_terminals group} {
    variable units
    if {[dict exists $units $name]} {
        error "unit $name is planned twice"
    }
    set geometry [entry_geometry $device_name $entry $unit_nf]
    dict set units $name [dict create name $name device $device_name \
        geometry $geometry terminals $unit_terminals group $group]
}

# Split the devices into units, a matched pair into a centroid pattern
#
# With an even nf, each half A and B of a pair becomes two units of nf/2
# fingers placed A B B A. With an odd nf no common centroid exists in one
# row, so each becomes nf single-finger units, interdigitated A B B A A B
# and so on. A dummy of one finger of A with every terminal on the ring's
# net closes each end.
proc denimslope::layout::rows::plan_units {devices} {
    variable groups
    variable terminals
    foreach {group spec} $groups {
        foreach name [dict get $spec devices] {
            if {[lindex $name 0] ne "pair"} {
                set entry [dict get $devices $name]
                add_unit $name $name $entry [dict get $entry nf] \
                    [dict get $terminals $name] $group
                continue
            }
            if {[llength $name] != 3} {
                error "the pair \"$name\" of group $group does not name two devices"
            }
            lassign $name -> a b

            # Check that both halves of the pair match
            set first [dict get $devices $a]
            set second [dict get $devices $b]
            foreach key {model W L nf} {
                if {[dict get $first $key] != [dict get $second $key]} {
                    error "$a and $b differ in $key\
                        ([dict get $first $key] and [dict get $second $key]),\
                        so they cannot share a centroid"
                }
            }
            set nf [dict get $first nf]

            # Build the pattern
            if {$nf % 2 == 0} {
                set unit_nf [expr {$nf / 2}]
                set pattern [list $a $b $b $a]
            } else {
                set unit_nf 1
                set pattern {}
                for {set i 0} {$i < $nf} {incr i} {
                    lappend pattern {*}[expr {$i % 2 == 0 ? [list $a $b] : [list $b $a]}]
                }
            }

            # Add the units between two dummies
            set net [dict get $spec net]
            set dummy [list d $net g $net s $net]
            add_unit DUMMY_1 $a $first 1 $dummy $group
            set count [dict create $a 0 $b 0]
            foreach half $pattern {
                dict incr count $half
                add_unit ${half}_[dict get $count $half] $half [dict get $devices $half] \
                    $unit_nf [dict get $terminals $half] $group
            }
            add_unit DUMMY_2 $a $first 1 $dummy $group
        }
    }
}

# List the units of a group in order
proc denimslope::layout::rows::group_units {group} {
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
proc denimslope::layout::rows::unit_nets {name} {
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
proc denimslope::layout::rows::assign_columns {nets ring_ends x0 x1 blocked existing} {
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
proc denimslope::layout::rows::place_row {row start blocked existing} {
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
proc denimslope::layout::rows::place_heights {row edge} {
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
proc denimslope::layout::rows::collect_stubs {} {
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
proc denimslope::layout::rows::draw_units {} {
    variable cell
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
        puts "$cell: drawing $name ($count of $total):\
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
proc denimslope::layout::rows::add_point {key point} {
    variable stubs
    set stub [dict get $stubs $key]
    dict lappend stub points $point
    dict set stubs $key $stub
}

# Draw the rings, and note where stubs of a ring's net cross it
proc denimslope::layout::rows::draw_rings {} {
    variable cell
    variable rings
    variable stubs
    set ring_width $denimslope::layout::ring_width
    dict for {group ring} $rings {
        set inner {}
        foreach {edge sign} {x0 1 y0 1 x1 -1 y1 -1} {
            lappend inner [expr {[dict get $ring $edge] + $sign * $ring_width}]
        }
        puts "$cell: drawing the [dict get $ring kind] ring of $group on [dict get $ring net]"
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
proc denimslope::layout::rows::plan_tracks {bottom} {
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
proc denimslope::layout::rows::draw_routes {} {
    variable cell
    variable stubs
    variable tracks
    variable ports
    puts "$cell: drawing [dict size $tracks] tracks and [dict size $stubs] stubs"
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

# Remove a cell's GDS and Magic files
#
# The device cells are those that the cell's .mag uses, with any that Magic
# holds now. They are named by their parameters, so another cell's layout
# in build/mag may use one of them too and must then be drawn again.
proc denimslope::layout::rows::remove_outputs {name} {
    set root [denimslope::root]
    set gds [file join $root build gds $name.gds]
    set mag [file join $root build mag $name.mag]
    puts "$name: removing $gds and the cell's files in build/mag"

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

# Build a cell from its plan and write it
#
# The plan is a dict of terminals, groups, wide_nets and ports, as the
# namespace's header describes.
proc denimslope::layout::rows::build {name plan} {
    variable cell
    variable terminals
    variable groups
    variable wide_nets
    variable ports
    variable units
    variable rings
    variable stubs
    variable tracks
    variable track_space
    set ring_width $denimslope::layout::ring_width
    set root [denimslope::root]
    file mkdir [file join $root build mag] [file join $root build gds]

    # Take the plan and start empty
    set cell $name
    foreach key {terminals groups wide_nets ports} {
        if {![dict exists $plan $key]} {
            error "the plan of $name has no $key"
        }
        set $key [dict get $plan $key]
    }
    set units {}
    set rings {}
    set stubs {}
    set tracks {}

    # Remove the old layout before the sizes are read
    remove_outputs $cell

    # Read the sizes and plan the units
    puts "$cell: reading sizes"
    plan_units [read_sizes]
    puts "$cell: [dict size $units] units"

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
    cellname create $cell
    load $cell
    snap internal
    draw_units
    draw_rings
    draw_routes

    # Write the cell and its device cells
    puts "$cell: writing build/mag and build/gds"
    select top cell
    set bbox [box values]
    set cells [list $cell]
    foreach cellname [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cellname]} {
            lappend cells $cellname
        }
    }
    foreach cellname $cells {
        cellname filepath $cellname [file join $root build mag]
    }
    writeall force {*}$cells
    gds write [file join $root build gds $cell.gds]
    set scale [cif scale out]
    lassign $bbox x0 y0 x1 y1
    puts [format "%s: drawn layers span %.2f um x %.2f um" $cell \
        [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
}

# Build a cell, and leave no part of its layout when that fails
#
# Returns 1 when the cell is written and 0 after printing the error.
proc denimslope::layout::rows::build_or_remove {name plan} {
    if {![catch {build $name $plan} message options]} {
        return 1
    }
    puts stderr "$name: $message"
    puts stderr [dict get $options -errorinfo]
    if {[catch {remove_outputs $name} removal]} {
        puts stderr "$name: $removal"
    }
    return 0
}
