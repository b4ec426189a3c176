# Device mismatch tests

package require tcltest
namespace import ::tcltest::*

# Load the package from this project
namespace eval ::mismatchtest {
    variable here [file dirname [file normalize [info script]]]
}
lappend auto_path [file join [file dirname $::mismatchtest::here] tcl]
package require denimslope

# Name the case folder of the mismatch file
proc ::mismatchtest::cases {} {
    variable here
    return [file join $here cases mismatch]
}

# Make an empty scratch folder outside the project
proc ::mismatchtest::scratch {name} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base mismatchtest-[pid] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Remove the scratch folders
proc ::mismatchtest::clean {} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    file delete -force [file join $base mismatchtest-[pid]]
}

# Write a copy of the case file changed by string map pairs
proc ::mismatchtest::changed {pairs} {
    set folder [scratch changed]
    set text [::tcltest::viewFile [file join [cases] mismatch.tsv]]
    set channel [open [file join $folder mismatch.tsv] w]
    puts $channel [string map $pairs $text]
    close $channel
    return $folder
}

# Round a list of numbers to seven digits
proc ::mismatchtest::rounded {values} {
    return [lmap value $values {format %.7g $value}]
}

# Return a made-up curve of one instance over a gate sweep
#
# ID rises exponentially, 20 mV a factor of e, and passes the threshold
# current of W/L = 10 at vt. gm is a parabola whose peak is beta times VDS
# at 1.2345 V. The extraction reads ID only around the threshold and gm
# only around its peak, so the two need not belong to one device.
proc ::mismatchtest::curve {gates vt beta} {
    set target [expr {$denimslope::mismatch::current * 10}]
    set peak [expr {$beta * $denimslope::mismatch::drain}]
    set currents [lmap gate $gates {expr {$target * exp(($gate - $vt) / 0.02)}}]
    set gms [lmap gate $gates {expr {$peak * (1 - 0.5 * ($gate - 1.2345) ** 2)}}]
    return [list $currents $gms]
}

# Write a made-up sweep of nfet_01v8's fit run, as ngspice writes it
#
# Each instance's VT is 0.45 V plus 1 mV times d, its sample number modulo
# 5 less 2, and its beta is 1 mA/V^2 times 1 - d/100. constant writes every
# point with the last point's values, as ngspice does from an over-long
# save line.
proc ::mismatchtest::sweep {path {constant 0}} {
    set entry [denimslope::tables::device nfet_01v8]
    set gates [denimslope::tables::points [dict get $entry vgs]]
    set names {}
    set columns {}
    set area 0
    foreach size $denimslope::mismatch::fit_areas {
        incr area
        lassign $size width length
        for {set sample 1} {$sample <= $denimslope::mismatch::samples} {incr sample} {
            lappend names {*}[denimslope::mismatch::vectors sky130_fd_pr__nfet_01v8 \
                [denimslope::mismatch::instance $area $sample]]
            set step [expr {$sample % 5 - 2}]
            lassign [curve $gates [expr {0.45 + 0.001 * $step}] [expr {1e-3 * (1 - $step / 100.0)}]] \
                currents gms
            set currents [lmap value $currents {expr {$value * $width / $length / 10}}]
            lappend columns $currents $gms
        }
    }
    set lines [list " v-sweep [join $names { }]"]
    set count [llength $gates]
    for {set point 0} {$point < $count} {incr point} {
        set row [list [lindex $gates $point]]
        set used [expr {$constant ? $count - 1 : $point}]
        foreach column $columns {
            lappend row [lindex $column $used]
        }
        lappend lines [join $row { }]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Threshold at a current

set ::mismatchtest::gates [denimslope::tables::points {0 1.8 0.01}]

test mismatch-threshold-1 {an exponential curve returns its VT between gate points} -body {
    lassign [::mismatchtest::curve $::mismatchtest::gates 0.43217 1e-3] currents gms
    format %.9f [denimslope::mismatch::threshold $::mismatchtest::gates $currents 1e-7]
} -result 0.432170000

test mismatch-threshold-2 {a VT on a gate point returns that point} -body {
    lassign [::mismatchtest::curve $::mismatchtest::gates 0.5 1e-3] currents gms
    format %.9f [denimslope::mismatch::threshold $::mismatchtest::gates $currents 1e-7]
} -result 0.500000000

test mismatch-threshold-3 {a curve that starts just below the target is read} -body {
    format %.6f [denimslope::mismatch::threshold {0 0.1} {0.999e-7 1e-6} 1e-7]
} -result 0.000043

test mismatch-threshold-4 {a curve that starts at the target fails} -body {
    denimslope::mismatch::threshold {0 0.1} {1e-7 1e-6} 1e-7
} -returnCodes error -match glob -result {ID is already 1e-07 A at the first gate voltage 0 V, not below the target 1e-07 A}

test mismatch-threshold-5 {a curve that ends at the target reaches it} -body {
    format %.6f [denimslope::mismatch::threshold {0 0.1} {1e-8 1e-7} 1e-7]
} -result 0.100000

test mismatch-threshold-6 {a curve that ends just below the target fails} -body {
    denimslope::mismatch::threshold {0 0.1} {1e-8 0.999e-7} 1e-7
} -returnCodes error -match glob -result {ID never reaches the target 1e-07 A, *}

test mismatch-threshold-7 {a zero current below the target fails} -body {
    denimslope::mismatch::threshold {0 0.1 0.2} {0 0 1e-6} 1e-7
} -returnCodes error -result {ID is 0 A at 0.1 V, below the target, and not positive}

test mismatch-threshold-8 {a target of zero current fails} -body {
    denimslope::mismatch::threshold {0 0.1} {1e-8 1e-7} 0
} -returnCodes error -result {the target current must be positive, not 0 A}

test mismatch-threshold-9 {a curve of one point fails} -body {
    denimslope::mismatch::threshold {0} {1e-8} 1e-7
} -returnCodes error -result {a curve needs two or more points and one current per gate voltage}

# Peak of gm

test mismatch-peak-1 {a greater right neighbour moves the peak right} -body {
    ::mismatchtest::rounded [denimslope::mismatch::peak {0 1 2 3 4} {0 1 3 2 0}]
} -result {2.166667 3.041667}

test mismatch-peak-2 {a greater left neighbour moves the peak left} -body {
    ::mismatchtest::rounded [denimslope::mismatch::peak {0 1 2 3 4} {0 2 3 1 0}]
} -result {1.833333 3.041667}

test mismatch-peak-3 {falling gate voltages place the same peak} -body {
    ::mismatchtest::rounded [denimslope::mismatch::peak {4 3 2 1 0} {0 1 3 2 0}]
} -result {1.833333 3.041667}

test mismatch-peak-4 {of two equal greatest the peak lies between them} -body {
    ::mismatchtest::rounded [denimslope::mismatch::peak {0 1 2 3 4} {0 3 3 1 0}]
} -result {1.5 3.375}

test mismatch-peak-5 {a parabola returns its own peak} -body {
    lassign [::mismatchtest::curve $::mismatchtest::gates 0.5 2e-3] currents gms
    ::mismatchtest::rounded [denimslope::mismatch::peak $::mismatchtest::gates $gms]
} -result {1.2345 0.0001}

test mismatch-peak-6 {the greatest on the second point is read} -body {
    ::mismatchtest::rounded [denimslope::mismatch::peak {0 1 2 3} {2 3 1 0}]
} -result {0.8333333 3.041667}

test mismatch-peak-7 {the greatest on the first point fails} -body {
    denimslope::mismatch::peak {0 1 2 3} {3 2 1 0}
} -returnCodes error -result {the greatest, 3 at 0 V, is at an end of the sweep}

test mismatch-peak-8 {the greatest on the last but one point is read} -body {
    ::mismatchtest::rounded [denimslope::mismatch::peak {0 1 2 3} {0 1 3 2}]
} -result {2.166667 3.041667}

test mismatch-peak-9 {the greatest on the last point fails} -body {
    denimslope::mismatch::peak {0 1 2 3} {0 1 2 3}
} -returnCodes error -result {the greatest, 3 at 3 V, is at an end of the sweep}

test mismatch-peak-10 {gate voltages out of order around the greatest fail} -body {
    denimslope::mismatch::peak {0 1 0.5 3} {0 3 1 0}
} -returnCodes error -result {the gate voltages 0, 1 and 0.5 V around the greatest are not in order}

test mismatch-peak-11 {a curve of two points fails} -body {
    denimslope::mismatch::peak {0 1} {1 0}
} -returnCodes error -result {a curve needs three or more points and one value per gate voltage}

# Extraction of one instance

test mismatch-extract-1 {VT and beta of a made-up instance are recovered} -body {
    lassign [::mismatchtest::curve $::mismatchtest::gates 0.43217 2.5e-3] currents gms
    ::mismatchtest::rounded [denimslope::mismatch::extract $::mismatchtest::gates $currents $gms 5 0.5]
} -result {0.43217 0.0025}

test mismatch-extract-2 {the threshold current scales with W/L} -body {
    lassign [::mismatchtest::curve $::mismatchtest::gates 0.43217 2.5e-3] currents gms
    set first [lindex [denimslope::mismatch::extract $::mismatchtest::gates $currents $gms 5 0.5] 0]
    set second [lindex [denimslope::mismatch::extract $::mismatchtest::gates $currents $gms 10 0.5] 0]
    format %.6f [expr {$second - $first}]
} -result 0.013863

test mismatch-extract-3 {a negative peak gm fails} -body {
    denimslope::mismatch::extract {0 1 2} {1e-9 1e-6 1e-5} {-3e-4 -1e-4 -2e-4} 5 0.5
} -returnCodes error -result {the peak gm is -9.583e-05 S, not positive}

# Statistics

test mismatch-spread-1 {the spread is the sample standard deviation} -body {
    format %.7g [denimslope::mismatch::spread {2 4 4 4 5 5 7 9}]
} -result 2.13809

test mismatch-spread-2 {two values have a spread} -body {
    format %.7g [denimslope::mismatch::spread {1 2}]
} -result 0.7071068

test mismatch-spread-3 {one value has no spread} -body {
    denimslope::mismatch::spread {1}
} -returnCodes error -result {a spread needs two or more values, not 1}

test mismatch-sigmas-1 {sigmas are in mV and in % of the mean beta} -body {
    ::mismatchtest::rounded [denimslope::mismatch::sigmas {0.451 0.449} {1.01e-3 0.99e-3}]
} -result {1.414214 1.414214}

test mismatch-sigmas-2 {a mean beta of zero fails} -body {
    denimslope::mismatch::sigmas {0.451 0.449} {1e-3 -1e-3}
} -returnCodes error -result {the mean beta is 0.0, not positive}

test mismatch-mean-1 {an empty list has no mean} -body {
    denimslope::mismatch::mean {}
} -returnCodes error -result {no values to average}

test mismatch-pooled-1 {equal counts pool the squared pair coefficients} -body {
    format %.7g [denimslope::mismatch::pooled {{5 0.5 2 40} {5 4 1 40}}]
} -result 5.477226

test mismatch-pooled-2 {unequal counts weigh by n - 1} -body {
    format %.7g [denimslope::mismatch::pooled {{5 0.5 2 11} {5 4 1 21}}]
} -result 5.773503

test mismatch-pooled-3 {an area of two samples is pooled} -body {
    format %.7g [denimslope::mismatch::pooled {{5 0.5 2 2}}]
} -result 4.472136

test mismatch-pooled-4 {an area of one sample fails} -body {
    denimslope::mismatch::pooled {{5 0.5 2 40} {5 4 1 1}}
} -returnCodes error -result {an area needs two or more samples, not 1}

test mismatch-pooled-5 {an area of no width fails} -body {
    denimslope::mismatch::pooled {{0 0.5 2 40}}
} -returnCodes error -result {an area needs a positive W and L, not 0 and 0.5 um}

test mismatch-pooled-6 {no areas fail} -body {
    denimslope::mismatch::pooled {}
} -returnCodes error -result {no areas to pool}

test mismatch-predicted-1 {one device's sigma is the pair coefficient over sqrt(2 W L)} -body {
    format %.7g [denimslope::mismatch::predicted 5 10 1]
} -result 1.118034

test mismatch-correlation-1 {opposite deviations in each area correlate at -1} -body {
    format %.6f [denimslope::mismatch::correlation {{{1 2 3} {3 2 1}} {{5 7} {1 -1}}}]
} -result -1.000000

test mismatch-correlation-2 {areas are centred on their own means before pooling} -body {
    format %.6f [denimslope::mismatch::correlation {{{1 2 3} {3 2 1}} {{5 7} {2 1}}}]
} -result -0.948683

test mismatch-correlation-3 {a beta that does not vary fails} -body {
    denimslope::mismatch::correlation {{{1 2 3} {1 1 1}}}
} -returnCodes error -result {VT or beta does not vary, so they have no correlation}

# A made-up run

test mismatch-finish-1 {a made-up sweep yields each instance's VT and beta} -body {
    set run [::mismatchtest::scratch run]
    ::mismatchtest::sweep [file join $run sweep.txt]
    set written [denimslope::mismatch::finish nfet_01v8 $denimslope::mismatch::fit_areas 1 $run]
    set areas [denimslope::mismatch::read_samples [lindex $written 0] $denimslope::mismatch::fit_areas]
    set first [lindex $areas 0]
    list [file tail [lindex $written 0]] [file exists [file join $run sweep.txt]] \
        [::mismatchtest::rounded [lrange [dict get $first vts] 0 4]] \
        [::mismatchtest::rounded [lrange [dict get $first betas] 0 4]]
} -cleanup {
    ::mismatchtest::clean
} -result {samples.tsv 0 {0.449 0.45 0.451 0.452 0.448} {0.00101 0.001 0.00099 0.00098 0.00102}}

# Each area's d runs through -1, 0, 1, 2 and -2 eight times, so the sample
# variance of VT is 80/39 mV^2, and that of beta over its mean 80/39 %^2.

test mismatch-finish-2 {a made-up run gives the row of its spread} -body {
    set run [::mismatchtest::scratch run]
    ::mismatchtest::sweep [file join $run sweep.txt]
    set written [denimslope::mismatch::finish nfet_01v8 $denimslope::mismatch::fit_areas 1 $run]
    set fit [denimslope::mismatch::read_samples [lindex $written 0] $denimslope::mismatch::fit_areas]
    set check [list [lindex $fit 0]]
    set row [denimslope::mismatch::row nfet_01v8 $fit $check {1 101}]
    list [lrange $row 1 2] [lrange $row 5 6] [lrange $row 9 10] [lrange $row end-2 end]
} -cleanup {
    ::mismatchtest::clean
} -result {{6.7937 6.7937} {1.4322 1.4322} {1.4322 1.4322} {-1.0000 1 101}}

test mismatch-finish-3 {a sweep of constant values, as from an over-long save line, fails} -body {
    set run [::mismatchtest::scratch run]
    ::mismatchtest::sweep [file join $run sweep.txt] 1
    denimslope::mismatch::finish nfet_01v8 $denimslope::mismatch::fit_areas 1 $run
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {nfet_01v8 x1_1 of */sweep.txt: ID is already * A at the first gate voltage 0 V,*}

test mismatch-finish-4 {a missing sweep fails and writes no samples} -body {
    set run [::mismatchtest::scratch run]
    set failed [catch {denimslope::mismatch::finish nfet_01v8 $denimslope::mismatch::fit_areas 1 $run} message]
    list $failed [string match "ngspice wrote no sweep *" $message] [file exists [file join $run samples.tsv]]
} -cleanup {
    ::mismatchtest::clean
} -result {1 1 0}

test mismatch-samples-1 {samples one short of an area fail} -body {
    set run [::mismatchtest::scratch run]
    ::mismatchtest::sweep [file join $run sweep.txt]
    set path [lindex [denimslope::mismatch::finish nfet_01v8 $denimslope::mismatch::fit_areas 1 $run] 0]
    set text [::tcltest::viewFile $path]
    set last [string last "\n2\t" $text]
    makeFile [string replace $text $last [string first "\n" $text $last+1]-1] samples.tsv $run
    denimslope::mismatch::read_samples $path $denimslope::mismatch::fit_areas
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {samples */samples.tsv do not hold 40 samples of area 2}

test mismatch-samples-2 {a sample of an area past the last fails} -body {
    set run [::mismatchtest::scratch run]
    ::mismatchtest::sweep [file join $run sweep.txt]
    set path [lindex [denimslope::mismatch::finish nfet_01v8 $denimslope::mismatch::fit_areas 1 $run] 0]
    set text [::tcltest::viewFile $path]
    makeFile [string map [list "# end" "3\t10\t1\t0.45\t0.001\n# end"] $text] samples.tsv $run
    denimslope::mismatch::read_samples $path $denimslope::mismatch::fit_areas
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {samples * line 84 is not a sample of one of 2 areas: 3*}

# Decks

test mismatch-deck-1 {the fit deck holds 40 instances of each area, the seed and the mismatch library} -body {
    set deck [denimslope::mismatch::deck nfet_01v8 $denimslope::mismatch::fit_areas 7 \
        /nowhere/sky130.lib.spice /nowhere/sweep.txt]
    list [regexp -all -line {^x1_\d+ d g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=} $deck] \
        [regexp -all -line {^x2_\d+ d g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=} $deck] \
        [regexp -line {^\.lib /nowhere/sky130.lib.spice tt_mm$} $deck] \
        [regexp -line {^\.option seed=7$} $deck] \
        [regexp -all -line {^save @m\.x\d+_\d+\.msky130_fd_pr__nfet_01v8\[id\] @m\.x\d+_\d+\.msky130_fd_pr__nfet_01v8\[gm\]$} $deck]
} -result {40 40 1 1 80}

test mismatch-deck-2 {a PMOS deck sweeps negative voltages} -body {
    set deck [denimslope::mismatch::deck pfet_g5v0d10v5 [list $denimslope::mismatch::check_area] 106 \
        /nowhere/sky130.lib.spice /nowhere/sweep.txt]
    regexp -line {^Vd .*$} $deck drain
    regexp -line {^dc .*$} $deck sweep
    list $drain $sweep [regexp -all -line {^x1_\d+ .* L=1 W=10 nf=1 } $deck]
} -result {{Vd d 0 -0.05} {dc vg 0 -5 -0.025} 40}

# Building

test mismatch-build-1 {a build for a kit that is not installed fails before it runs} -body {
    denimslope::mismatch::build -kit nokit -folder [::mismatchtest::scratch built]
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {kit nokit is not installed under *}

test mismatch-build-2 {a build of an unknown device fails before it runs} -body {
    denimslope::mismatch::build -devices nfet_99v9 -folder [::mismatchtest::scratch built]
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {unknown device nfet_99v9 *}

test mismatch-build-3 {a build of no devices fails} -body {
    denimslope::mismatch::build -devices {} -folder [::mismatchtest::scratch built]
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -result {no devices were asked for}

test mismatch-build-6 {a device asked for twice fails before it runs} -body {
    denimslope::mismatch::build -devices {nfet_01v8 pfet_01v8 nfet_01v8} -folder [::mismatchtest::scratch built]
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -result {device nfet_01v8 is asked for more than once}

test mismatch-build-4 {a build with no workers fails} -body {
    denimslope::mismatch::build -jobs 0 -folder [::mismatchtest::scratch built]
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -result {-jobs must be a positive whole number, not "0"}

test mismatch-build-5 {an unknown option fails} -body {
    denimslope::mismatch::build -corners tt
} -returnCodes error -match glob -result {unknown option -corners *}

# Look-up

test mismatch-lookup-1 {one device's sigmas at a fit area} -body {
    set result [denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder [::mismatchtest::cases]]
    ::mismatchtest::rounded [lmap key {a_vt a_beta sigma_vt sigma_beta} {dict get $result $key}]
} -result {5 0.2 2.236068 0.08944272}

test mismatch-lookup-2 {a wider device of another length} -body {
    set result [denimslope::mismatch::lookup pfet_g5v0d10v5 -w 50 -l 0.5 -folder [::mismatchtest::cases]]
    ::mismatchtest::rounded [lmap key {sigma_vt sigma_beta} {dict get $result $key}]
} -result {2.262742 0.07071068}

test mismatch-lookup-3 {the result holds the four figures} -body {
    lsort [dict keys [denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder [::mismatchtest::cases]]]
} -result {a_beta a_vt sigma_beta sigma_vt}

test mismatch-lookup-4 {a size just above zero is read} -body {
    expr {[dict get [denimslope::mismatch::lookup nfet_01v8 -w 1e-9 -l 0.5 \
        -folder [::mismatchtest::cases]] sigma_vt] > 0}
} -result 1

foreach {name options message} {
    width-zero {-w 0 -l 0.5} {-w must be a positive size in um, not "0"}
    width-negative {-w -1e-9 -l 0.5} {-w must be a positive size in um, not "-1e-9"}
    length-zero {-w 5 -l 0} {-l must be a positive size in um, not "0"}
    length-missing {-w 5} {-l must be a positive size in um, not ""}
    width-text {-w wide -l 0.5} {-w must be a positive size in um, not "wide"}
} {
    test mismatch-size-$name "a size that is not positive fails: $name" -body {
        denimslope::mismatch::lookup nfet_01v8 {*}$options -folder [::mismatchtest::cases]
    } -returnCodes error -result $message
}

test mismatch-request-1 {an unknown device fails} -body {
    denimslope::mismatch::lookup nfet_99v9 -w 5 -l 0.5 -folder [::mismatchtest::cases]
} -returnCodes error -match glob -result {unknown device nfet_99v9 *}

test mismatch-request-2 {a device without a row fails} -body {
    denimslope::mismatch::lookup pfet_01v8 -w 5 -l 0.5 -folder [::mismatchtest::cases]
} -returnCodes error -match glob -result {mismatch file */mismatch.tsv has no row of pfet_01v8 (rows: nfet_01v8, pfet_g5v0d10v5)}

test mismatch-request-3 {an unknown option fails} -body {
    denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -nf 2 -folder [::mismatchtest::cases]
} -returnCodes error -match glob -result {unknown option -nf *}

# Missing, garbled and cut-short files

test mismatch-file-1 {a missing file fails} -body {
    denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder [::mismatchtest::scratch empty]
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {no mismatch file */mismatch.tsv (make tables builds it)}

foreach {name pairs message} {
    text {"\t5\t0.2\t" "\t5\tO.2\t"} {mismatch file * line 13 has "O.2", not a finite number}
    field {"\t-0.95\t1\t101" "\t-0.95\t1"} {mismatch file * line 13 has 19 fields, not 20}
    header {"section\ttt_mm" "sector\ttt_mm"} {mismatch file * line 7: unknown header "sector"}
    columns {"a_vt\ta_beta" "a_beta\ta_vt"} {mismatch file * has the columns *}
    zero {"nfet_01v8\t5\t" "nfet_01v8\t0\t"} {mismatch file * line 13 has a_vt 0, not positive}
    twice {"pfet_g5v0d10v5\t16" "nfet_01v8\t16"} {mismatch file * has a second row of nfet_01v8 on line 14}
    after {"# end" "# end\nnfet_01v8"} {mismatch file * has line 16 after its end}
    infinite {"\t1.118\t" "\tInf\t"} {mismatch file * line 13 has "Inf", not a finite number}
} {
    test mismatch-garbled-$name "a garbled file fails: $name" -body {
        denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder [::mismatchtest::changed $pairs]
    } -cleanup {
        ::mismatchtest::clean
    } -returnCodes error -match glob -result $message
}

test mismatch-short-1 {a file cut inside a row fails} -body {
    set text [::tcltest::viewFile [file join [::mismatchtest::cases] mismatch.tsv]]
    set folder [::mismatchtest::scratch short]
    makeFile [string range $text 0 [string first "\t3.5\t" $text]] mismatch.tsv $folder
    denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder $folder
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {mismatch file * line 14 has 14 fields, not 20}

test mismatch-short-2 {a file cut between rows fails} -body {
    set text [::tcltest::viewFile [file join [::mismatchtest::cases] mismatch.tsv]]
    set folder [::mismatchtest::scratch short]
    makeFile [string range $text 0 [string first "pfet_g5v0d10v5\t" $text]-1] mismatch.tsv $folder
    denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder $folder
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {mismatch file * has no end line, so it is cut short}

test mismatch-short-3 {an empty file fails} -body {
    set folder [::mismatchtest::scratch short]
    makeFile {} mismatch.tsv $folder
    denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder $folder
} -cleanup {
    ::mismatchtest::clean
} -returnCodes error -match glob -result {mismatch file * has no kit line}

test mismatch-cache-1 {a file rewritten with the same size is read again} -body {
    set folder [::mismatchtest::changed {}]
    set before [dict get [denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder $folder] a_vt]
    ::mismatchtest::changed {"nfet_01v8\t5\t" "nfet_01v8\t6\t"}
    set after [dict get [denimslope::mismatch::lookup nfet_01v8 -w 5 -l 0.5 -folder $folder] a_vt]
    list $before $after
} -cleanup {
    ::mismatchtest::clean
} -result {5 6}

cleanupTests
