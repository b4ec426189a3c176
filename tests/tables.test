# Device table look-up tests

package require tcltest
namespace import ::tcltest::*

# Load the package from this project
namespace eval ::tablestest {
    variable here [file dirname [file normalize [info script]]]
}
lappend auto_path [file join [file dirname $::tablestest::here] tcl]
package require denimslope

# Name a case folder of tables, or a written one by its full path
proc ::tablestest::folder {name} {
    variable here
    if {[file pathtype $name] eq "absolute"} {
        return $name
    }
    return [file join $here cases tables $name]
}

# Make an empty scratch folder outside the project
proc ::tablestest::scratch {name} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base tablestest-[pid] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Remove the scratch folders
proc ::tablestest::clean {} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    file delete -force [file join $base tablestest-[pid]]
}

# Look up one point of the small case table, a 5 um finger
proc ::tablestest::lookup {order args} {
    return [denimslope::tables::lookup nfet_01v8 tt 27 -w 5 {*}$args -folder [folder $order]]
}

# Return some columns of a look-up, rounded to seven digits
proc ::tablestest::columns {result names} {
    set values {}
    foreach name $names {
        lappend values [format %.7g [dict get $result $name]]
    }
    return $values
}

# Write a copy of the case table changed by a script of string map pairs
proc ::tablestest::changed {pairs} {
    set folder [scratch changed]
    set channel [open [file join [folder ascending] nfet_01v8-tt-27-w5.tsv] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder nfet_01v8-tt-27-w5.tsv] w]
    puts -nonewline $channel [string map $pairs $text]
    close $channel
    return $folder
}

# Points on the grid

test tables-grid-1 {a grid point returns its own row} -body {
    ::tablestest::columns [::tablestest::lookup ascending -l 2 -vds 1.0 -vgs 0.5] \
        {id_w gm_id gds_id cgg_w cgd_w}
} -result {4e-06 19 0.025 4.2e-15 2e-16}

test tables-grid-2 {gm/gds is gm/ID over gds/ID} -body {
    format %.7g [dict get [::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5] gm_gds]
} -result 150

test tables-grid-3 {the grid's edges themselves are inside it} -body {
    llength [list \
        [::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.4] \
        [::tablestest::lookup ascending -l 2 -vds 1.0 -vgs 0.6]]
} -result 2

# Interpolation between unequal neighbours, in both orders of the grid
#
# Each point lies a quarter of the way from the lower neighbour, so weights
# swapped between the two neighbours give a different figure.

foreach order {ascending descending} {
    test tables-vgs-$order {a quarter step in VGS, log ID and linear columns} -body {
        ::tablestest::columns [::tablestest::lookup $order -l 1 -vds 0.5 -vgs 0.425] \
            {id_w gm_id gds_id cgg_w}
    } -result {1.414214e-06 18.75 0.175 1.25e-15}

    test tables-vds-$order {a quarter step in VDS} -body {
        ::tablestest::columns [::tablestest::lookup $order -l 1 -vds 0.625 -vgs 0.4] \
            {id_w gm_id gds_id cgg_w cgd_w}
    } -result {1.25e-06 20.5 0.175 1.025e-15 1.25e-16}

    test tables-length-$order {a quarter step in L, ID/W and gds/ID scaled by L} -body {
        ::tablestest::columns [::tablestest::lookup $order -l 1.25 -vds 0.5 -vgs 0.4] \
            {id_w gm_id gds_id cgg_w}
    } -result {8e-07 21 0.16 1.25e-15}

    test tables-gmid-$order {a gm/ID halfway between two gate points} -body {
        ::tablestest::columns [::tablestest::lookup $order -l 1 -vds 0.5 -gmid 17.5] \
            {vgs id_w gm_id cgg_w}
    } -result {0.45 2e-06 17.5 1.5e-15}

    test tables-gmid-falling-$order {gm/ID is read on the falling side of its peak} -body {
        ::tablestest::columns [::tablestest::lookup $order -l 2 -vds 1.0 -gmid 18.5] \
            {vgs gm_id}
    } -result {0.5083333 18.5}
}

# Points just outside each edge of the grid

foreach {name options message} {
    length-low {-l 0.999 -vds 0.5 -vgs 0.5} {L 0.999 um is outside the grid}
    length-high {-l 2.001 -vds 0.5 -vgs 0.5} {L 2.001 um is outside the grid}
    vds-low {-l 1 -vds 0.499 -vgs 0.5} {VDS 0.499 V is outside the grid}
    vds-high {-l 1 -vds 1.001 -vgs 0.5} {VDS 1.001 V is outside the grid}
    vgs-low {-l 1 -vds 0.5 -vgs 0.399} {VGS 0.399 V is outside the grid}
    vgs-high {-l 1 -vds 0.5 -vgs 0.601} {VGS 0.601 V is outside the grid}
    gmid-high {-l 1 -vds 0.5 -gmid 20.01} {gm/ID 20.01 is above the greatest}
    gmid-low {-l 1 -vds 0.5 -gmid 9.99} {gm/ID 9.99 is below the least}
} {
    test tables-outside-$name "a point just outside the grid fails: $name" -body {
        ::tablestest::lookup ascending {*}$options
    } -returnCodes error -match glob -result "$message*"
}

# Wrong requests

test tables-request-1 {an unknown device fails} -body {
    denimslope::tables::lookup nfet_99v9 tt 27 -w 5 -l 1 -vds 0.5 -vgs 0.5 \
        -folder [::tablestest::folder ascending]
} -returnCodes error -match glob -result {unknown device nfet_99v9 *}

test tables-request-2 {an unknown corner fails} -body {
    denimslope::tables::lookup nfet_01v8 xx 27 -w 5 -l 1 -vds 0.5 -vgs 0.5 \
        -folder [::tablestest::folder ascending]
} -returnCodes error -match glob -result {unknown corner xx *}

test tables-request-3 {a temperature without tables fails} -body {
    denimslope::tables::lookup nfet_01v8 tt 50 -w 5 -l 1 -vds 0.5 -vgs 0.5 \
        -folder [::tablestest::folder ascending]
} -returnCodes error -match glob -result {no tables at temperature 50 C *}

test tables-request-4 {a kit that is not installed fails} -body {
    ::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -kit nokit
} -returnCodes error -match glob -result {kit nokit is not installed under *}

test tables-request-5 {a missing table fails} -body {
    denimslope::tables::lookup nfet_01v8 ss 27 -w 5 -l 1 -vds 0.5 -vgs 0.5 \
        -folder [::tablestest::folder ascending]
} -returnCodes error -match glob -result {no table */nfet_01v8-ss-27-w5.tsv *}

test tables-request-6 {both -vgs and -gmid fail} -body {
    ::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -gmid 15
} -returnCodes error -result {give one of -vgs and -gmid}

test tables-request-7 {a length that is not a number fails} -body {
    ::tablestest::lookup ascending -l long -vds 0.5 -vgs 0.5
} -returnCodes error -result {-l must be a number, not "long"}

test tables-request-8 {an unknown option fails} -body {
    ::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -width 2
} -returnCodes error -match glob -result {unknown option -width *}

# Finger widths

test tables-width-1 {a width without tables fails and names the widths} -body {
    ::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -w 3
} -returnCodes error -result {no tables of nfet_01v8 at finger width 3 um (widths: 2, 4, 5, 10 um)}

foreach {name width} {below 4.999 above 5.001} {
    test tables-width-$name "a width just $name a tabulated one fails" -body {
        ::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -w $width
    } -returnCodes error -match glob -result "no tables of nfet_01v8 at finger width $width um *"
}

test tables-width-2 {a look-up without a width fails} -body {
    denimslope::tables::lookup nfet_01v8 tt 27 -l 1 -vds 0.5 -vgs 0.5 \
        -folder [::tablestest::folder ascending]
} -returnCodes error -result {give -w, the finger width W/nf in um}

test tables-width-3 {a width that is no positive number fails} -body {
    list [catch {::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -w 0} zero] $zero \
        [catch {::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -w wide} text] $text
} -result {1 {finger width must be a positive number in um, not "0"} 1 {-w must be a number, not "wide"}}

test tables-width-4 {a tabulated width whose table is missing fails} -body {
    ::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5 -w 10
} -returnCodes error -match glob -result {no table */nfet_01v8-tt-27-w10.tsv *}

test tables-width-5 {a table of another width under this name fails} -body {
    ::tablestest::lookup [::tablestest::changed {"width\t5" "width\t10"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has width 10, not 5}

test tables-width-6 {the result names its width} -body {
    dict get [::tablestest::lookup ascending -l 1 -vds 0.5 -vgs 0.5] w
} -result 5

test tables-width-7 {every device has its widths in one list} -body {
    lmap name {nfet_01v8 pfet_g5v0d10v5} {denimslope::tables::widths $name}
} -result {{2 4 5 10} {5 10 50}}

# Garbled and truncated tables

test tables-garbled-1 {a field that is no number fails} -body {
    ::tablestest::lookup [::tablestest::changed {"\t15\t0.1\t" "\t1S\t0.1\t"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * line 15 has "1S", not a finite number}

test tables-garbled-2 {a row with a field missing fails} -body {
    ::tablestest::lookup [::tablestest::changed {"\t15\t0.1\t" "\t15\t"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * line 15 has 7 fields, not 8}

test tables-garbled-3 {a row of the grid given twice fails} -body {
    ::tablestest::lookup [::tablestest::changed {"1\t0.5\t0.6\t" "1\t0.5\t0.5\t"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * does not hold every vgs once *}

test tables-garbled-4 {a table of another corner under this name fails} -body {
    ::tablestest::lookup [::tablestest::changed {"corner\ttt" "corner\tss"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has corner ss, not tt}

test tables-garbled-5 {other column names fail} -body {
    ::tablestest::lookup [::tablestest::changed {"gm_id\tgds_id" "gds_id\tgm_id"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has the columns *}

test tables-garbled-6 {a negative current fails} -body {
    ::tablestest::lookup [::tablestest::changed {"\t4e-06\t15\t" "\t-4e-06\t15\t"}] -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has ID/W -4e-06, not positive, *}

test tables-truncated-1 {a table cut inside a row fails} -body {
    set text [::tcltest::viewFile [file join [::tablestest::folder ascending] nfet_01v8-tt-27-w5.tsv]]
    set folder [::tablestest::scratch truncated]
    makeFile [string range $text 0 [string first "\t2e-06\t18" $text]] nfet_01v8-tt-27-w5.tsv $folder
    ::tablestest::lookup $folder -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has no end line, so it is cut short}

test tables-truncated-2 {a table cut between rows, with its end line, fails} -body {
    ::tablestest::lookup [::tablestest::changed {"2\t1.0\t0.6\t9e-06\t13\t0.0125\t6.2e-15\t2e-16\n" ""}] \
        -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has 11 rows, not the 12 of its grid 2 2 3}

test tables-truncated-3 {an empty table fails} -body {
    set folder [::tablestest::scratch empty]
    makeFile {} nfet_01v8-tt-27-w5.tsv $folder
    ::tablestest::lookup $folder -l 1 -vds 0.5 -vgs 0.5
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {table * has no device line}

# Building

test tables-build-1 {a build for a kit that is not installed fails before it runs} -body {
    denimslope::tables::build -kit nokit -folder [::tablestest::scratch built]
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {kit nokit is not installed under *}

test tables-build-2 {a build of an unknown device fails before it runs} -body {
    denimslope::tables::build -devices nfet_99v9 -folder [::tablestest::scratch built]
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {unknown device nfet_99v9 *}

test tables-build-3 {a build of an unknown corner fails before it runs} -body {
    denimslope::tables::build -corners xx -folder [::tablestest::scratch built]
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {unknown corner xx *}

test tables-build-4 {the deck sweeps a PMOS with negative voltages} -body {
    set deck [denimslope::tables::deck pfet_01v8 tt 27 /nowhere/sky130.lib.spice /nowhere/run]
    regexp -line {^dc .*$} $deck line
    set line
} -result {dc vg 0 -1.8 -0.01 vd -0.05 -1.8 -0.05}

test tables-build-5 {the deck holds one single-finger instance per length and width} -body {
    set deck [denimslope::tables::deck nfet_g5v0d10v5 ss -40 /nowhere/sky130.lib.spice /nowhere/run]
    list [regexp -all -line {^xl\d+w\d+ d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=\S+ W=\S+ nf=1 } $deck] \
        [regexp -all -line {^xl8w2 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 } $deck] \
        [regexp -line {^\.lib /nowhere/sky130.lib.spice ss$} $deck] \
        [regexp -line {^\.temp -40$} $deck]
} -result {16 1 1 1}

test tables-build-6 {a gate sweep of 10 mV steps to 1.8 V has 181 points} -body {
    set points [denimslope::tables::points {0 1.8 0.01}]
    list [llength $points] [lindex $points 0] [lindex $points 90] [lindex $points end]
} -result {181 0 0.9 1.8}

test tables-build-7 {file names spell a cold temperature with n and a width with w} -body {
    list [file tail [denimslope::tables::path nfet_01v8 ss -40 5]] \
        [file tail [denimslope::tables::path nfet_01v8 ss 125 0.42]]
} -result {nfet_01v8-ss-n40-w5.tsv nfet_01v8-ss-125-w0p42.tsv}

test tables-build-8 {the deck sweeps each temperature in turn into its own file} -body {
    set deck [denimslope::tables::deck nfet_01v8 tt {-40 27 125} /nowhere/sky130.lib.spice /nowhere/run]
    list [regexp -all -inline -line {^option temp=\S+$} $deck] \
        [regexp -all -inline -line {^wrdata \S+} $deck] \
        [regexp -all -line {^destroy all$} $deck]
} -result {{{option temp=-40} {option temp=27} {option temp=125}} {{wrdata /nowhere/run/sweep-n40.txt} {wrdata /nowhere/run/sweep-27.txt} {wrdata /nowhere/run/sweep-125.txt}} 3}

test tables-build-9 {the deck sums the gate capacitances of each instance} -body {
    set deck [denimslope::tables::deck nfet_01v8 tt 27 /nowhere/sky130.lib.spice /nowhere/run]
    list [regexp -all -line {^let cgg_xl\d+w\d+ = } $deck] \
        [regexp -line {^let cgd_xl3w2 = @m.xl3w2.msky130_fd_pr__nfet_01v8\[cgdo\] - @m.xl3w2.msky130_fd_pr__nfet_01v8\[cgd\]$} $deck]
} -result {44 1}

# Running decks

test tables-run-1 {a run without jobs fails} -body {
    denimslope::tables::run {} [::tablestest::scratch run] 1
} -cleanup {
    ::tablestest::clean
} -returnCodes error -result {no jobs to run}

test tables-run-2 {a job without a deck fails before anything runs} -body {
    denimslope::tables::run [list [dict create label quiet run quiet finish list]] [::tablestest::scratch run] 1
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {a job has no deck: *}

test tables-run-3 {no workers fails} -body {
    denimslope::tables::run [list [dict create label quiet run quiet deck {} finish list]] \
        [::tablestest::scratch run] 0
} -cleanup {
    ::tablestest::clean
} -returnCodes error -result {workers must be a positive whole number, not "0"}

# Return a job of a one-resistor deck with a script after it
proc ::tablestest::job {name after} {
    return [dict create label $name run $name deck "A deck of one resistor\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n" after $after \
        finish [list ::tablestest::found $name]]
}

# Return the file that a job's script wrote
proc ::tablestest::found {name run} {
    return [list [file join $run $name.txt]]
}

test tables-run-4 {each job's script runs after ngspice in its own folder} -body {
    set folder [::tablestest::scratch run]
    denimslope::tables::run [list \
        [::tablestest::job first {denimslope::tables::write_file first.txt one}] \
        [::tablestest::job second {denimslope::tables::write_file second.txt two}]] $folder 2
    list [::tcltest::viewFile [file join $folder runs first first.txt]] \
        [::tcltest::viewFile [file join $folder runs second second.txt]]
} -cleanup {
    ::tablestest::clean
} -result {one two}

test tables-run-5 {a failing script fails the run after the others end and names the job} -body {
    set folder [::tablestest::scratch run]
    set failed [catch {denimslope::tables::run [list \
        [::tablestest::job broken {error "conversion broke"}] \
        [::tablestest::job whole {denimslope::tables::write_file whole.txt done}]] $folder 1} message]
    list $failed [string match "*broken: ngspice or its conversion failed*" $message] \
        [file exists [file join $folder runs whole whole.txt]] \
        [string match "*conversion broke*" [::tcltest::viewFile [file join $folder runs broken ngspice.out]]]
} -cleanup {
    ::tablestest::clean
} -result {1 1 1 1}

test tables-run-6 {a job's old output is removed before it runs} -body {
    set folder [::tablestest::scratch run]
    set old [file join $folder old.tsv]
    denimslope::tables::write_file $old stale
    catch {denimslope::tables::run [list [dict merge [::tablestest::job broken {error "conversion broke"}] \
        [dict create clean [list $old]]]] $folder 1}
    file exists $old
} -cleanup {
    ::tablestest::clean
} -result 0

# Cached tables

test tables-cache-1 {a table rewritten with the same size is read again} -body {
    set folder [::tablestest::changed {}]
    set before [dict get [::tablestest::lookup $folder -l 1 -vds 0.5 -vgs 0.5] gm_id]
    ::tablestest::changed {"\t15\t0.1\t" "\t16\t0.1\t"}
    set after [dict get [::tablestest::lookup $folder -l 1 -vds 0.5 -vgs 0.5] gm_id]
    list $before $after
} -cleanup {
    ::tablestest::clean
} -result {15.0 16.0}

# Converting a sweep

# Write a made-up sweep of nfet_01v8 with every point of its grid
#
# skip drops one point and shift moves one gate voltage off the grid. Each
# instance's current is 1 uA times ten times its length index plus its
# width index, so a width read from another instance's columns shows.
proc ::tablestest::sweep {path {skip -1} {shift -1}} {
    set entry [denimslope::tables::device nfet_01v8]
    set lengths [llength [dict get $entry lengths]]
    set widths [llength [dict get $entry widths]]
    set names {v(g) v(d)}
    for {set length 1} {$length <= $lengths} {incr length} {
        for {set width 1} {$width <= $widths} {incr width} {
            lappend names {*}[denimslope::tables::written sky130_fd_pr__nfet_01v8 \
                [denimslope::tables::instance $length $width]]
        }
    }
    set lines [list " v-sweep [join $names { }]"]
    set point 0
    foreach drain [denimslope::tables::points [dict get $entry vds]] {
        foreach gate [denimslope::tables::points [dict get $entry vgs]] {
            if {$point != $skip} {
                set used [expr {$point == $shift ? $gate + 0.003 : $gate}]
                set row [list $used $used $drain]
                for {set length 1} {$length <= $lengths} {incr length} {
                    for {set width 1} {$width <= $widths} {incr width} {
                        lappend row [expr {(10 * $length + $width) * 1e-6}] 1e-5 1e-7 1.35e-14 1.1e-15
                    }
                }
                lappend lines [join $row { }]
            }
            incr point
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test tables-convert-1 {a whole sweep becomes a table per width that reads back} -body {
    set folder [::tablestest::scratch convert]
    ::tablestest::sweep [file join $folder sweep-27.txt]
    denimslope::tables::convert_run nfet_01v8 tt 27 sky130A $folder $folder
    set results {}
    foreach width {5 10} {
        lappend results [::tablestest::columns [denimslope::tables::lookup nfet_01v8 tt 27 -w $width \
            -l 0.5 -vds 0.6 -vgs 0.65 -folder $folder] {id_w gm_id gds_id cgg_w cgd_w}]
    }
    lappend results [lsort [glob -tails -directory $folder *.tsv]]
} -cleanup {
    ::tablestest::clean
} -result {{1.06e-05 0.1886792 0.001886792 2.7e-15 2.2e-16} {5.4e-06 0.1851852 0.001851852 1.35e-15 1.1e-16} {nfet_01v8-tt-27-w10.tsv nfet_01v8-tt-27-w2.tsv nfet_01v8-tt-27-w4.tsv nfet_01v8-tt-27-w5.tsv}}

test tables-convert-2 {a sweep one point short fails} -body {
    set folder [::tablestest::scratch convert]
    ::tablestest::sweep [file join $folder sweep-27.txt] 100
    denimslope::tables::convert_run nfet_01v8 tt 27 sky130A $folder $folder
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {sweep * has 6515 points, not 6516}

test tables-convert-3 {a sweep point off the grid fails} -body {
    set folder [::tablestest::scratch convert]
    ::tablestest::sweep [file join $folder sweep-27.txt] -1 100
    denimslope::tables::convert_run nfet_01v8 tt 27 sky130A $folder $folder
} -cleanup {
    ::tablestest::clean
} -returnCodes error -match glob -result {sweep * point 101 is at VGS 1.003, VDS 0.05,*}

test tables-convert-4 {a missing sweep fails and writes no table} -body {
    set folder [::tablestest::scratch convert]
    set failed [catch {denimslope::tables::convert_run nfet_01v8 tt 27 sky130A $folder $folder} message]
    list $failed [string match "ngspice wrote no sweep *" $message] [glob -nocomplain -directory $folder *.tsv*]
} -cleanup {
    ::tablestest::clean
} -result {1 1 {}}

test tables-convert-5 {a run whose second sweep is missing leaves no table of the first} -body {
    set folder [::tablestest::scratch convert]
    ::tablestest::sweep [file join $folder sweep-n40.txt]
    set failed [catch {denimslope::tables::convert_run nfet_01v8 tt {-40 27} sky130A $folder $folder} message]
    list $failed [string match "ngspice wrote no sweep *sweep-27.txt" $message] \
        [glob -nocomplain -directory $folder *.tsv*]
} -cleanup {
    ::tablestest::clean
} -result {1 1 {}}

cleanupTests
