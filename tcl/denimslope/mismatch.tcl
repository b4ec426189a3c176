# Device mismatch

# The mismatch file holds, for each device, Pelgrom's coefficients of the
# threshold and the current factor at tt and 27 C, fitted to fixed-seed
# Monte Carlo runs of one device at two areas and checked against a third
# area run with another seed. The coefficients follow the pair convention,
# sigma(delta VT) of two devices = A_VT / sqrt(W L), so one device's sigma
# is A_VT / sqrt(2 W L).

namespace eval denimslope::mismatch {
    # Set the areas as W and L in um, each one finger
    variable fit_areas {{5 0.5} {5 4}}
    variable check_area {10 1}

    # Set the samples of each area
    variable samples 40

    # Set the seeds of the fit and check runs of each device
    #
    # Each device has seeds of its own, so that no two devices share the
    # luck of their draws.
    variable seeds {
        nfet_01v8 {1 101}
        pfet_01v8 {2 102}
        nfet_01v8_lvt {3 103}
        pfet_01v8_lvt {4 104}
        nfet_g5v0d10v5 {5 105}
        pfet_g5v0d10v5 {6 106}
    }

    # Set the corner and the kit's library section with mismatch
    variable corner tt
    variable section tt_mm
    variable temperature 27

    # Set the drain voltage and the threshold current per square
    #
    # VT is the gate voltage at 10 nA times W/L. In runs outside the build
    # that compared each instance's VT with its own vth from ngspice, VT
    # extrapolated from the gm peak followed 95% to 100% of the kit's
    # threshold draw for five devices, but only 13% to 36% of it for
    # pfet_01v8_lvt, whose mobility in the kit's model moves with its
    # threshold. At 10 nA W/L every device's VT followed 91% to 102% of the
    # draw.
    variable drain 0.05
    variable current 1e-8

    # Name the columns of the file
    variable columns [list device a_vt a_beta fit1_w fit1_l fit1_sigma_vt fit1_sigma_beta \
        fit2_w fit2_l fit2_sigma_vt fit2_sigma_beta check_w check_l check_sigma_vt \
        check_predicted_vt check_sigma_beta check_predicted_beta correlation fit_seed check_seed]

    # Name the header lines of the file
    variable keys {kit corner section temperature drain current samples}

    # Keep loaded files by path
    variable cache [dict create]
}

# Return the path of the mismatch file
proc denimslope::mismatch::path {{folder {}}} {
    if {$folder eq {}} {
        set folder [denimslope::tables::folder]
    }
    return [file join $folder mismatch.tsv]
}

# Return the fit and check seeds of a device, which must be known
proc denimslope::mismatch::seeds_of {name} {
    variable seeds
    denimslope::tables::device $name
    if {![dict exists $seeds $name]} {
        error "device $name has no mismatch seeds (devices: [join [dict keys $seeds] {, }])"
    }
    return [dict get $seeds $name]
}

# Return the instance name of one sample of one area, by their indices from 1
proc denimslope::mismatch::instance {area sample} {
    return x${area}_$sample
}

# Return the saved vectors of one instance
proc denimslope::mismatch::vectors {model instance} {
    return [list "@m.$instance.m$model\[id\]" "@m.$instance.m$model\[gm\]"]
}

# Return the deck of one run
#
# Every instance of every area shares the gate and drain sources, and one
# DC sweep runs the gate. The kit draws each instance's threshold from the
# seed when the deck is read. Each instance's vectors are saved on a line
# of their own, because from a save line of more than about a thousand
# vectors ngspice saves nothing and writes the last point's value over the
# whole sweep, without a warning.
proc denimslope::mismatch::deck {name areas seed kit_library output} {
    variable samples
    variable drain
    variable section
    variable temperature
    set entry [denimslope::tables::device $name]
    set model [dict get $entry model]
    set sign [expr {[dict get $entry polarity] eq "p" ? -1 : 1}]

    # Write the title, models, seed and sources
    set lines [list "Mismatch of $name at $section, $temperature C, seed $seed" \
        ".lib $kit_library $section" ".option seed=$seed" ".temp $temperature" \
        "Vg g 0 0" "Vd d 0 [denimslope::tables::signed $sign $drain]"]

    # Add the samples of each area, written as xschem writes the kit's symbol
    set saved {}
    set area_index 0
    foreach area $areas {
        incr area_index
        lassign $area width length
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set instance [instance $area_index $sample]
            lappend lines "$instance d g 0 0 $model L=$length W=$width nf=1\
                ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\
                pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
                nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
            lappend saved [vectors $model $instance]
        }
    }

    # Sweep the gate and write every instance's ID and gm
    set sweep "dc vg"
    foreach value [dict get $entry vgs] {
        append sweep " " [denimslope::tables::signed $sign $value]
    }
    lappend lines ".control" "set num_threads=1"
    foreach pair $saved {
        lappend lines "save [join $pair { }]"
    }
    lappend lines $sweep "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "wrdata $output [join [concat {*}$saved] { }]" "quit 0" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the gate voltage at which a current first reaches a target
#
# ln ID is interpolated linearly between the two points around the target,
# which is exact in weak inversion. The curve must start below the target.
proc denimslope::mismatch::threshold {gates currents target} {
    if {!($target > 0)} {
        error "the target current must be positive, not $target A"
    }
    if {[llength $gates] != [llength $currents] || [llength $gates] < 2} {
        error "a curve needs two or more points and one current per gate voltage"
    }
    set first [lindex $currents 0]
    if {!($first < $target)} {
        error "ID is already [format %.4g $first] A at the first gate voltage [lindex $gates 0] V,\
            not below the target [format %.4g $target] A"
    }
    for {set index 1} {$index < [llength $currents]} {incr index} {
        set high [lindex $currents $index]
        if {$high < $target} {
            continue
        }
        set low [lindex $currents $index-1]
        set gate [lindex $gates $index-1]
        if {!($low > 0)} {
            error "ID is $low A at $gate V, below the target, and not positive"
        }
        set fraction [expr {log($target / $low) / log($high / $low)}]
        return [expr {$gate + $fraction * ([lindex $gates $index] - $gate)}]
    }
    error "ID never reaches the target [format %.4g $target] A, and ends at\
        [format %.4g [lindex $currents end]] A at [lindex $gates end] V"
}

# Return the gate voltage and the value of the peak of a curve
#
# The parabola through the greatest point and its two neighbours places
# the peak between gate points. The greatest must have a neighbour on each
# side, and the gate voltages may rise or fall.
proc denimslope::mismatch::peak {gates values} {
    if {[llength $gates] != [llength $values] || [llength $gates] < 3} {
        error "a curve needs three or more points and one value per gate voltage"
    }

    # Find the greatest, the first of equal ones
    set top 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $top]} {
            set top $index
        }
    }
    if {$top == 0 || $top == [llength $values] - 1} {
        error "the greatest, [format %.6g [lindex $values $top]] at [lindex $gates $top] V,\
            is at an end of the sweep"
    }

    # Fit the parabola by divided differences
    #
    # With the gates in order, the greatest first of equal ones bends the
    # parabola down, so it has a peak.
    lassign [lrange $gates $top-1 $top+1] x0 x1 x2
    lassign [lrange $values $top-1 $top+1] y0 y1 y2
    if {!(($x1 - $x0) * ($x2 - $x1) > 0)} {
        error "the gate voltages $x0, $x1 and $x2 V around the greatest are not in order"
    }
    set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]
    set curvature [expr {(double($y2 - $y1) / ($x2 - $x1) - $slope) / ($x2 - $x0)}]
    set gate [expr {($x0 + $x1) / 2.0 - $slope / (2.0 * $curvature)}]
    set value [expr {$y0 + $slope * ($gate - $x0) + $curvature * ($gate - $x0) * ($gate - $x1)}]
    return [list $gate $value]
}

# Return VT and beta of one instance from its ID and gm over the gate sweep
#
# VT is the gate voltage at the threshold current times W/L, and beta is
# the peak of gm over the drain voltage.
proc denimslope::mismatch::extract {gates currents gms width length} {
    variable current
    variable drain
    set vt [threshold $gates $currents [expr {$current * $width / $length}]]
    lassign [peak $gates $gms] gate gm
    if {!($gm > 0)} {
        error "the peak gm is [format %.4g $gm] S, not positive"
    }
    return [list $vt [expr {$gm / $drain}]]
}

# Return the mean of a list
proc denimslope::mismatch::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Return the sample standard deviation of a list, with n - 1
proc denimslope::mismatch::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs two or more values, not [llength $values]"
    }
    set middle [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $middle) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Return the sigma of VT in mV and of beta over its mean in % of one area
proc denimslope::mismatch::sigmas {vts betas} {
    set middle [mean $betas]
    if {!($middle > 0)} {
        error "the mean beta is $middle, not positive"
    }
    return [list [expr {1000 * [spread $vts]}] [expr {100 * [spread $betas] / $middle}]]
}

# Return a pair coefficient pooled over areas
#
# Each area is a list of W, L, one device's sigma and the sample count.
# The variances scaled to the pair convention are averaged with n - 1
# weights.
proc denimslope::mismatch::pooled {areas} {
    set sum 0.0
    set weight 0
    foreach area $areas {
        lassign $area width length sigma count
        if {!($width > 0 && $length > 0)} {
            error "an area needs a positive W and L, not $width and $length um"
        }
        if {$count < 2} {
            error "an area needs two or more samples, not $count"
        }
        set sum [expr {$sum + ($count - 1) * $sigma ** 2 * 2 * $width * $length}]
        incr weight [expr {$count - 1}]
    }
    if {!$weight} {
        error "no areas to pool"
    }
    return [expr {sqrt($sum / $weight)}]
}

# Return one device's sigma of an area from a pair coefficient
proc denimslope::mismatch::predicted {coefficient width length} {
    return [expr {$coefficient / sqrt(2.0 * $width * $length)}]
}

# Return the correlation of VT and beta, pooled over areas
#
# Each area is a list of its VTs and betas, centred on its own means.
proc denimslope::mismatch::correlation {areas} {
    set product 0.0
    set vt_sum 0.0
    set beta_sum 0.0
    foreach area $areas {
        lassign $area vts betas
        set vt_mean [mean $vts]
        set beta_mean [mean $betas]
        foreach vt $vts beta $betas {
            set product [expr {$product + ($vt - $vt_mean) * ($beta - $beta_mean)}]
            set vt_sum [expr {$vt_sum + ($vt - $vt_mean) ** 2}]
            set beta_sum [expr {$beta_sum + ($beta - $beta_mean) ** 2}]
        }
    }
    if {!($vt_sum > 0 && $beta_sum > 0)} {
        error "VT or beta does not vary, so they have no correlation"
    }
    return [expr {$product / sqrt($vt_sum * $beta_sum)}]
}

# Return the file of a run's sweep
proc denimslope::mismatch::sweep_file {run} {
    return [file join $run sweep.txt]
}

# Return the file of a run's samples
proc denimslope::mismatch::samples_file {run} {
    return [file join $run samples.tsv]
}

# Extract every instance of a finished run and write its samples
#
# The runner calls this with the run folder once ngspice has ended, and it
# returns the file that it wrote.
proc denimslope::mismatch::finish {name areas seed run} {
    variable samples
    set entry [denimslope::tables::device $name]
    set model [dict get $entry model]
    set gates [denimslope::tables::points [dict get $entry vgs]]
    set sweep [sweep_file $run]

    # Read the sweep
    if {![file isfile $sweep]} {
        error "ngspice wrote no sweep $sweep"
    }
    set channel [open $sweep r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Check its columns and points
    set expected {}
    for {set area 1} {$area <= [llength $areas]} {incr area} {
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend expected {*}[vectors $model [instance $area $sample]]
        }
    }
    if {[lrange [lindex $lines 0] 1 end] ne $expected} {
        error "sweep $sweep has the columns [lrange [lindex $lines 0] 0 2] ..., not the saved vectors"
    }
    if {[llength $lines] != [llength $gates] + 1} {
        error "sweep $sweep has [expr {[llength $lines] - 1}] points, not [llength $gates]"
    }
    array set curve {}
    set point 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $expected] + 1} {
            error "sweep $sweep point [expr {$point + 1}] has [llength $line] numbers, not\
                [expr {[llength $expected] + 1}]"
        }
        if {abs(abs([lindex $line 0]) - [lindex $gates $point]) > 1e-6} {
            error "sweep $sweep point [expr {$point + 1}] is at VGS [lindex $line 0], not [lindex $gates $point]"
        }
        set index 0
        foreach value [lrange $line 1 end] {
            lappend curve($index) $value
            incr index
        }
        incr point
    }

    # Extract each instance
    set text [join [list "# Mismatch samples of $name, seed $seed" \
        "# VT in V at the threshold current, beta in A/V^2 as the peak gm over VDS." \
        [join {area w l vt beta} \t]] \n]\n
    set index 0
    set area_index 0
    foreach area $areas {
        incr area_index
        lassign $area width length
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set currents [lmap value $curve($index) {expr {abs($value)}}]
            set gms $curve([expr {$index + 1}])
            if {[catch {extract $gates $currents $gms $width $length} result]} {
                error "$name [instance $area_index $sample] of $sweep: $result"
            }
            lassign $result vt beta
            append text [format "%d\t%s\t%s\t%.9g\t%.9g\n" $area_index $width $length $vt $beta]
            incr index 2
        }
    }
    append text "# end\n"
    denimslope::tables::write_file [samples_file $run] $text
    file delete $sweep
    return [list [samples_file $run]]
}

# Read a run's samples as a list of areas, each a dict of w, l, vts and betas
proc denimslope::mismatch::read_samples {path areas} {
    variable samples
    if {![file isfile $path]} {
        error "no samples $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -exact $lines "# end"] < 0} {
        error "samples $path have no end line, so they are cut short"
    }
    set number 0
    foreach line $lines {
        incr number
        if {$line eq {} || [string match #* $line] || [string match area\t* $line]} {
            continue
        }
        set fields [split $line \t]
        lassign $fields area width length vt beta
        if {[llength $fields] != 5 || ![string is entier -strict $area] || $area < 1 || $area > [llength $areas]
                || ![string is double -strict $vt] || ![string is double -strict $beta]} {
            error "samples $path line $number is not a sample of one of [llength $areas] areas: $line"
        }
        lappend found($area) [list $vt $beta]
    }
    set result {}
    set area_index 0
    foreach area $areas {
        incr area_index
        if {![info exists found($area_index)] || [llength $found($area_index)] != $samples} {
            error "samples $path do not hold $samples samples of area $area_index"
        }
        lassign $area width length
        lappend result [dict create w $width l $length \
            vts [lmap pair $found($area_index) {lindex $pair 0}] \
            betas [lmap pair $found($area_index) {lindex $pair 1}]]
    }
    return $result
}

# Return a device's row of the file from its fit and check samples
proc denimslope::mismatch::row {name fit check seeds} {
    variable samples

    # Find each fit area's sigmas
    set vt_areas {}
    set beta_areas {}
    set fields {}
    set pairs {}
    foreach area $fit {
        lassign [sigmas [dict get $area vts] [dict get $area betas]] sigma_vt sigma_beta
        lappend vt_areas [list [dict get $area w] [dict get $area l] $sigma_vt $samples]
        lappend beta_areas [list [dict get $area w] [dict get $area l] $sigma_beta $samples]
        lappend fields [dict get $area w] [dict get $area l] $sigma_vt $sigma_beta
        lappend pairs [list [dict get $area vts] [dict get $area betas]]
    }

    # Pool the coefficients
    set a_vt [pooled $vt_areas]
    set a_beta [pooled $beta_areas]

    # Compare the check area with its prediction
    set area [lindex $check 0]
    set width [dict get $area w]
    set length [dict get $area l]
    lassign [sigmas [dict get $area vts] [dict get $area betas]] sigma_vt sigma_beta
    lappend fields $width $length $sigma_vt [predicted $a_vt $width $length] \
        $sigma_beta [predicted $a_beta $width $length]
    set values [list $name [format %.5g $a_vt] [format %.5g $a_beta]]
    foreach {w l vt beta} [lrange $fields 0 7] {
        lappend values $w $l [format %.5g $vt] [format %.5g $beta]
    }
    lassign [lrange $fields 8 end] w l vt vt_predicted beta beta_predicted
    lappend values $w $l [format %.5g $vt] [format %.5g $vt_predicted] \
        [format %.5g $beta] [format %.5g $beta_predicted] \
        [format %.4f [correlation $pairs]] {*}$seeds
    return $values
}

# Return the header of the file
proc denimslope::mismatch::header {kitname} {
    variable columns
    variable corner
    variable section
    variable temperature
    variable drain
    variable current
    variable samples
    set lines [list \
        "# Device mismatch at $corner, $temperature C" \
        "# Generated by denimslope::mismatch::build from ngspice Monte Carlo runs. Do not edit." \
        "# Pair convention: sigma(delta VT) of two devices is A_VT / sqrt(W L), so one device's sigma is A_VT / sqrt(2 W L)." \
        "# VT is VGS at ID = current * W/L and beta is the peak gm over VDS, at |VDS| = drain." \
        "# A_VT in mV um, A_beta in % um, sigma of VT in mV, sigma of beta over its mean in %, W and L in um." \
        "# correlation is that of VT and beta over the fit samples." \
        "kit\t$kitname" "corner\t$corner" "section\t$section" "temperature\t$temperature" \
        "drain\t$drain" "current\t$current" "samples\t$samples" [join $columns \t]]
    return "[join $lines \n]\n"
}

# Build the mismatch file
#
# Options are -kit, -folder, -jobs and -devices. Each device has a fit run
# of two areas and a check run of a third area, each in its own ngspice
# process and run folder, up to -jobs at once. The file is written only
# when every run succeeded.
proc denimslope::mismatch::build {args} {
    variable seeds
    variable fit_areas
    variable check_area

    # Read the options
    set options [denimslope::tables::options [dict create -kit $denimslope::tables::kit \
        -folder [denimslope::tables::folder] -jobs {} -devices [dict keys $seeds]] $args]
    set folder [file normalize [dict get $options -folder]]
    set jobs [denimslope::tables::workers [dict get $options -jobs]]

    # Check every request before anything runs
    set kitname [dict get $options -kit]
    set kit_library [denimslope::tables::library $kitname]
    set devices [dict get $options -devices]
    if {![llength $devices]} {
        error "no devices were asked for"
    }
    foreach name $devices {
        seeds_of $name
        if {[llength [lsearch -all -exact $devices $name]] > 1} {
            error "device $name is asked for more than once"
        }
    }

    # Queue the fit runs, which are the larger, before the check runs
    set queue {}
    foreach role {fit check} index {0 1} areas [list $fit_areas [list $check_area]] {
        foreach name $devices {
            set seed [lindex [seeds_of $name] $index]
            set run [file join $folder runs mismatch-$name-$role]
            lappend queue [dict create label "$name mismatch $role" run mismatch-$name-$role \
                deck [deck $name $areas $seed $kit_library [sweep_file $run]] \
                finish [list [namespace current]::finish $name $areas $seed]]
        }
    }

    # Remove the old file, then run
    set target [path $folder]
    file mkdir $folder
    file delete $target $target.partial
    set started [denimslope::tables::now]
    puts "mismatch: [llength $queue] runs of [llength $devices] devices of kit $kitname into $folder with $jobs workers"
    denimslope::tables::run $queue $folder $jobs

    # Write a row per device
    set text [header $kitname]
    foreach name $devices {
        set fit [read_samples [samples_file [file join $folder runs mismatch-$name-fit]] $fit_areas]
        set check [read_samples [samples_file [file join $folder runs mismatch-$name-check]] [list $check_area]]
        set values [row $name $fit $check [seeds_of $name]]
        append text [join $values \t] \n
        lassign [lrange $values 13 16] sigma_vt predicted_vt sigma_beta predicted_beta
        puts "mismatch: $name A_VT [lindex $values 1] mV um, A_beta [lindex $values 2] % um,\
            check VT sigma $sigma_vt mV against $predicted_vt, beta $sigma_beta % against $predicted_beta"
    }
    append text "# end\n"

    # Write the file in one step
    denimslope::tables::write_file $target.partial $text
    file rename -force $target.partial $target
    puts "mismatch: wrote $target in [format %.1f [expr {([denimslope::tables::now] - $started) / 1000.0}]] s"
    return $target
}

# Read the mismatch file, checked, and return it as a dict
#
# The dict holds the header's values and rows, a dict from each device to a
# dict of its columns.
proc denimslope::mismatch::load {path} {
    variable columns
    variable keys
    variable cache

    # Read the file, or use the parsed copy while its text is unchanged
    set text [denimslope::tables::read_file $path "mismatch file"]
    set stamp [denimslope::tables::stamp $text]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] eq $stamp} {
        return [dict get $cache $path file]
    }

    # Read the header, the column names and the rows
    set file [dict create rows [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "# end"} {
            dict set file end $number
            continue
        }
        if {[string match #* $line] || $line eq {}} {
            continue
        }
        if {[dict exists $file end]} {
            error "mismatch file $path has line $number after its end"
        }
        set fields [split $line \t]
        set key [lindex $fields 0]
        if {[dict exists $file names]} {
            if {[llength $fields] != [llength $columns]} {
                error "mismatch file $path line $number has [llength $fields] fields, not [llength $columns]"
            }
            foreach field [lrange $fields 1 end] {
                if {![string is double -strict $field] || [catch {expr {abs($field) < Inf}} finite] || !$finite} {
                    error "mismatch file $path line $number has \"$field\", not a finite number"
                }
            }
            if {[dict exists $file rows $key]} {
                error "mismatch file $path has a second row of $key on line $number"
            }
            set row [dict create]
            foreach column $columns field $fields {
                dict set row $column $field
            }
            foreach column {a_vt a_beta} {
                if {!([dict get $row $column] > 0)} {
                    error "mismatch file $path line $number has $column [dict get $row $column], not positive"
                }
            }
            dict set file rows $key $row
            continue
        }
        if {$key eq [lindex $columns 0]} {
            dict set file names $fields
            continue
        }
        if {$key ni $keys} {
            error "mismatch file $path line $number: unknown header \"$key\""
        }
        dict set file $key [lindex $fields 1]
    }

    # Check the header
    foreach key [concat $keys names end] {
        if {![dict exists $file $key]} {
            if {$key eq "end"} {
                error "mismatch file $path has no end line, so it is cut short"
            }
            error "mismatch file $path has no $key line"
        }
    }
    if {[dict get $file names] ne $columns} {
        error "mismatch file $path has the columns [dict get $file names], not $columns"
    }

    # Keep it
    dict unset file end
    dict set cache $path [dict create stamp $stamp file $file]
    return $file
}

# Look up one device's mismatch at a size
#
# Options are -w, the total width in um, and -l, the length in um, with
# -folder. The result is a dict of a_vt in mV um and a_beta in % um, and
# sigma_vt in mV and sigma_beta in % of one device of that area.
proc denimslope::mismatch::lookup {name args} {
    # Read the options
    set options [denimslope::tables::options [dict create -w {} -l {} -folder {}] $args]
    foreach key {-w -l} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "$key must be a positive size in um, not \"$value\""
        }
    }

    # Check the device, then read the file
    denimslope::tables::device $name
    set path [path [dict get $options -folder]]
    set file [load $path]
    if {![dict exists $file rows $name]} {
        error "mismatch file $path has no row of $name (rows: [join [dict keys [dict get $file rows]] {, }])"
    }

    # Scale the coefficients to the area
    set row [dict get $file rows $name]
    set width [dict get $options -w]
    set length [dict get $options -l]
    return [dict create a_vt [dict get $row a_vt] a_beta [dict get $row a_beta] \
        sigma_vt [predicted [dict get $row a_vt] $width $length] \
        sigma_beta [predicted [dict get $row a_beta] $width $length]]
}
