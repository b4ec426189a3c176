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
