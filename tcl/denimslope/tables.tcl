# Device tables

# The tables hold each device's operating point over a grid of length,
# drain-source voltage and gate-source voltage, at one corner, one
# temperature and one finger width each. Voltages and currents are
# magnitudes, so a PMOS table reads like an NMOS one. Every quantity is the
# device's own operating-point value from ngspice, with the source and bulk
# tied together.

namespace eval denimslope::tables {
    # Set the swept devices
    #
    # lengths are in um. vgs runs from 0 to the gate's rating and vds over
    # the regulator's bias points, each as start, stop and step in V.
    # widths are the finger widths W/nf in um that the design draws, each
    # swept as one finger with its own tables. The kit's models are binned
    # in width, so no width stands for another.
    #
    # 2, 4 and 10 um nfet_01v8 and 2 and 8 um pfet_01v8_lvt fingers are
    # error_amp's. MP and MC are 50 um pfet_g5v0d10v5 fingers. MCASN is a
    # 10 um nfet_g5v0d10v5 finger, the finger that the engine gives MN and
    # its replica. 5 um is every device's reference finger. 2, 5 and 8 um
    # pfet_01v8 and 5 and 10 um pfet_g5v0d10v5 are for the shunt amplifier.
    variable devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8 polarity n
            lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4}
            widths {2 4 5 10}
            vgs {0 1.8 0.01} vds {0.05 1.8 0.05}
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8 polarity p
            lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4}
            widths {2 5 8}
            vgs {0 1.8 0.01} vds {0.05 1.8 0.05}
        }
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt polarity n
            lengths {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4}
            widths {5}
            vgs {0 1.8 0.01} vds {0.05 1.8 0.05}
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt polarity p
            lengths {0.35 0.5 0.75 1 1.5 2 3 4}
            widths {2 5 8}
            vgs {0 1.8 0.01} vds {0.05 1.8 0.05}
        }
        nfet_g5v0d10v5 {
            model sky130_fd_pr__nfet_g5v0d10v5 polarity n
            lengths {0.5 0.6 0.75 1 1.5 2 3 4}
            widths {5 10}
            vgs {0 5 0.025} vds {0.05 2.5 0.05}
        }
        pfet_g5v0d10v5 {
            model sky130_fd_pr__pfet_g5v0d10v5 polarity p
            lengths {0.5 0.6 0.75 1 1.5 2 3 4}
            widths {5 10 50}
            vgs {0 5 0.025} vds {0.05 2.5 0.05}
        }
    }

    # Set the corners and temperatures in C
    variable corners {tt ss ff}
    variable temperatures {-40 27 125}

    # Set the kit
    variable kit sky130A

    # Name the columns of a table
    variable columns {l vds vgs id_w gm_id gds_id cgg_w cgd_w}

    # Name the operating-point values that each sweep saves
    variable values {id gm gds cgg cgd cgso cgdo cgbo}

    # Keep loaded tables by path
    variable cache [dict create]

    # Track the running build
    variable running [dict create]
    variable finished {}
    variable wake 0
}

# Return the folder of the tables
proc denimslope::tables::folder {} {
    return [file join [denimslope::root] build tables]
}

# Return the path of the kit's combined library, checking that it exists
proc denimslope::tables::library {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set, so no kit can be found"
    }
    set root [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "kit $kit is not installed under $env(PDK_ROOT)"
    }
    set path [file join $root libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "kit $kit has no combined library $path"
    }
    return $path
}

# Return the entry of a device, which must be known
proc denimslope::tables::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device $name (devices: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# Check a corner
proc denimslope::tables::check_corner {corner} {
    variable corners
    if {$corner ni $corners} {
        error "unknown corner $corner (corners: [join $corners {, }])"
    }
}

# Check a temperature
proc denimslope::tables::check_temperature {temperature} {
    variable temperatures
    if {![string is entier -strict $temperature] || $temperature ni $temperatures} {
        error "no tables at temperature $temperature C (temperatures: [join $temperatures {, }])"
    }
}

# Return a temperature as it appears in a file name
#
# A minus sign would read as a separator, so -40 becomes n40, as in the
# kit's own library names.
proc denimslope::tables::temperature_name {temperature} {
    if {$temperature < 0} {
        return n[expr {-$temperature}]
    }
    return $temperature
}

# Return the finger widths of a device in um
proc denimslope::tables::widths {name} {
    return [dict get [device $name] widths]
}

# Check a finger width against a device's tables
#
# The kit's models are binned in width, so a width without tables is an
# error and never the nearest width's table.
proc denimslope::tables::check_width {name width} {
    set widths [widths $name]
    if {![string is double -strict $width] || $width <= 0} {
        error "finger width must be a positive number in um, not \"$width\""
    }
    foreach tabulated $widths {
        if {abs($tabulated - $width) <= 1e-9 * $tabulated} {
            return $tabulated
        }
    }
    error "no tables of $name at finger width $width um (widths: [join $widths {, }] um)"
}

# Return a finger width as it appears in a file name
#
# A point would read as the start of the extension, so 0.42 becomes 0p42.
proc denimslope::tables::width_name {width} {
    return w[string map {. p} [format %g $width]]
}

# Return the path of one table
proc denimslope::tables::path {device corner temperature width {folder {}}} {
    if {$folder eq {}} {
        set folder [folder]
    }
    return [file join $folder $device-$corner-[temperature_name $temperature]-[width_name $width].tsv]
}

# Return the points of a sweep given as start, stop and step
proc denimslope::tables::points {sweep} {
    lassign $sweep start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [format %.6g [expr {$start + $index * $step}]]
    }
    return $points
}

# Return the number of cores of this machine
proc denimslope::tables::cores {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        error "cannot count the cores with nproc: $count"
    }
    return $count
}

# Return the time in ms for the progress report
#
# Magic 8.3 starts without Tcl's clock command, but the command under it is
# there in every Tcl 8.6.
proc denimslope::tables::now {} {
    return [::tcl::clock::milliseconds]
}

# Return the workers of a -jobs option, all cores when it is empty
proc denimslope::tables::workers {jobs} {
    if {$jobs eq {}} {
        return [cores]
    }
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive whole number, not \"$jobs\""
    }
    return $jobs
}

# Read a built file's text, naming what it is when it is missing
proc denimslope::tables::read_file {path what} {
    if {![file isfile $path]} {
        error "no $what $path (make tables builds it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the stamp of a file's text for the caches
#
# The stamp is the text's length and checksum, since a file rewritten
# within the same second keeps its modification time.
proc denimslope::tables::stamp {text} {
    return [list [string length $text] [zlib crc32 $text]]
}

# Read options against their defaults
proc denimslope::tables::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key (options: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

# Build the tables
#
# Options are -kit, -folder, -jobs, -devices, -corners and -temperatures.
# Each device and corner runs in one ngspice process and run folder, which
# loads the kit once and sweeps every length and finger width at each
# temperature in turn. Up to -jobs processes run at once, the largest
# first. A run's tables are written only when the whole run succeeded, and
# any failed run fails the build after the others finish.
proc denimslope::tables::build {args} {
    variable devices
    variable corners
    variable temperatures
    variable kit

    # Read the options
    set options [options [dict create -kit $kit -folder [folder] -jobs {} \
        -devices [dict keys $devices] -corners $corners \
        -temperatures $temperatures] $args]
    set folder [file normalize [dict get $options -folder]]
    set jobs [workers [dict get $options -jobs]]

    # Check every request before anything runs
    set kitname [dict get $options -kit]
    set library [library $kitname]
    set chosen [dict get $options -temperatures]
    foreach temperature $chosen {
        check_temperature $temperature
    }
    if {![llength $chosen]} {
        error "no temperatures were asked for"
    }
    set queue {}
    set count 0
    foreach name [dict get $options -devices] {
        set entry [device $name]
        set size [expr {[llength [dict get $entry lengths]] * [llength [dict get $entry widths]] \
            * [llength [points [dict get $entry vgs]]] * [llength [points [dict get $entry vds]]]}]
        foreach corner [dict get $options -corners] {
            check_corner $corner
            set run $name-$corner
            set tables {}
            foreach temperature $chosen {
                foreach width [dict get $entry widths] {
                    lappend tables [path $name $corner $temperature $width $folder]
                }
            }
            incr count [llength $tables]
            set convert [list denimslope::tables::convert_run $name $corner $chosen $kitname $folder \
                [file join $folder runs $run]]
            lappend queue [list $size [dict create label "$name $corner" run $run \
                deck [deck $name $corner $chosen $library [file join $folder runs $run]] \
                clean $tables after $convert finish [list [namespace current]::present $tables]]]
        }
    }
    if {![llength $queue]} {
        error "no tables were asked for"
    }

    # Run the largest sweeps first
    puts "tables: $count tables of kit $kitname into $folder with $jobs workers"
    set queue [lmap item [lsort -integer -decreasing -index 0 $queue] {lindex $item 1}]
    run $queue $folder $jobs
    return $count
}

# Run decks in ngspice, up to a number of workers at once
#
# Each job is a dict of label, the words of its progress line, run, the
# name of its folder under FOLDER/runs, deck, the deck's text, and finish,
# a command called with the run folder after ngspice exits 0, which returns
# the files that it wrote. A job may add clean, files deleted before it
# starts, and after, a Tcl script that a tclsh with this package runs in
# the worker after ngspice, so that heavy conversions run in parallel.
# Every job runs in an empty folder of its own with one ngspice thread. A
# failed job fails the whole run after the others end, with one error that
# names every failed job.
proc denimslope::tables::run {jobs folder workers} {
    variable running
    variable finished

    # Check the request
    if {![string is entier -strict $workers] || $workers < 1} {
        error "workers must be a positive whole number, not \"$workers\""
    }
    if {![llength $jobs]} {
        error "no jobs to run"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not installed"
    }
    foreach job $jobs {
        foreach key {label run deck finish} {
            if {![dict exists $job $key]} {
                error "a job has no $key: $job"
            }
        }
        if {[dict exists $job after] && [auto_execok tclsh] eq {}} {
            error "tclsh is not installed"
        }
    }

    # Run the jobs
    file mkdir [file join $folder runs]
    set queue $jobs
    set total [llength $jobs]
    set running [dict create]
    set finished {}
    set failures {}
    set done 0
    set started [now]
    while {[llength $queue] || [dict size $running]} {
        # Start runs while workers are free
        while {[llength $queue] && [dict size $running] < $workers} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {[catch {start $job $folder} message]} {
                lappend failures "[dict get $job label]: $message"
                puts "tables: [dict get $job label] failed to start: $message"
            }
        }
        if {![dict size $running]} {
            break
        }

        # Wait for a run to end
        vwait [namespace current]::wake
        foreach {job failed message seconds} $finished {
            incr done
            set label [dict get $job label]
            if {$failed} {
                lappend failures "$label: $message"
                puts "tables: $label failed after $seconds s ($done of $total): $message"
                continue
            }
            foreach written $message {
                puts "tables: wrote [file tail $written]"
            }
            puts "tables: $label done in $seconds s ($done of $total)"
        }
        set finished {}
    }

    # Report
    set seconds [format %.1f [expr {([now] - $started) / 1000.0}]]
    if {[llength $failures]} {
        error "tables: [llength $failures] of $total runs failed:\n[join $failures \n]"
    }
    puts "tables: $total runs in $seconds s"
    return $total
}

# Write one run's deck and start its ngspice
proc denimslope::tables::start {job folder} {
    variable running

    # Remove the job's old output and make an empty run folder
    if {[dict exists $job clean]} {
        file delete {*}[dict get $job clean]
    }
    set run [file join $folder runs [dict get $job run]]
    file delete -force $run
    file mkdir $run

    # Write the deck and the start-up file
    #
    # The start-up file sets the kit's compatibility mode before the deck is
    # read, as the kit's own spinit asks, and one thread.
    write_file [file join $run deck.sp] [dict get $job deck]
    write_file [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    # Write the script that runs after ngspice
    set command [list env SPICE_USERINIT_DIR=$run ngspice -b deck.sp]
    if {[dict exists $job after]} {
        write_file [file join $run after.tcl] [join [list \
            "lappend auto_path [list [file join [denimslope::root] tcl]]" \
            "package require denimslope" \
            "if {\[catch {[dict get $job after]} message\]} {" \
            "    puts stderr \$message" \
            "    exit 1" \
            "}" ""] \n]
        set command [list env SPICE_USERINIT_DIR=$run sh -c {ngspice -b deck.sp && exec "$0" after.tcl} \
            [lindex [auto_execok tclsh] 0]]
    }

    # Start the run in its folder
    set here [pwd]
    cd $run
    try {
        set channel [open |[concat $command [list 2>@1]] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set log [open [file join $run ngspice.out] w]
    dict set running $channel [list $job $run [now] $log]
    fileevent $channel readable [list [namespace current]::ended $channel]
}

# Finish one run when its ngspice ends
proc denimslope::tables::ended {channel} {
    variable running
    variable finished
    variable wake

    # Copy the output to the log until the pipe ends
    lassign [dict get $running $channel] job run started log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    dict unset running $channel

    # Close it, which reports a non-zero exit, then finish the job
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    if {$failed} {
        set what [expr {[dict exists $job after] ? "ngspice or its conversion" : "ngspice"}]
        set message "$what failed ($message), see [file join $run ngspice.out]"
    } else {
        set failed [catch {{*}[dict get $job finish] $run} message]
    }
    set seconds [format %.1f [expr {([now] - $started) / 1000.0}]]
    lappend finished $job $failed $message $seconds
    set wake 1
}

# Write a file
proc denimslope::tables::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Return the instance name of one length and width, by their indices from 1
proc denimslope::tables::instance {length_index width_index} {
    return xl${length_index}w$width_index
}

# Return the saved vector of one value of an instance
proc denimslope::tables::vector {model instance value} {
    return "@m.$instance.m$model\[$value\]"
}

# Return the written vectors of an instance
#
# The gate capacitance and the gate-drain capacitance are summed in ngspice,
# so each instance writes five vectors of the eight that it saves.
proc denimslope::tables::written {model instance} {
    return [list [vector $model $instance id] [vector $model $instance gm] \
        [vector $model $instance gds] cgg_$instance cgd_$instance]
}

# Return the file of a sweep at one temperature in a run folder
proc denimslope::tables::sweep_file {run temperature} {
    return [file join $run sweep-[temperature_name $temperature].txt]
}

# Return the deck of one device and corner
#
# One instance per length and finger width shares the gate and drain
# sources, and a nested DC sweep runs the gate inside the drain, once at
# each temperature. A PMOS is swept with negative voltages on gate and
# drain. Each temperature's sweep is written to its own file in the run
# folder, and its plot is destroyed before the next, since ngspice keeps
# every plot in memory.
proc denimslope::tables::deck {name corner temperatures library run} {
    variable values
    set entry [device $name]
    set model [dict get $entry model]
    set sign [expr {[dict get $entry polarity] eq "p" ? -1 : 1}]

    # Write the title, models and sources
    set lines [list "Device tables of $name at $corner" ".lib $library $corner" \
        ".temp [lindex $temperatures 0]" "Vg g 0 0" "Vd d 0 0"]

    # Add one instance per length and width, written as xschem writes the kit's symbol
    set instances {}
    set length_index 0
    foreach length [dict get $entry lengths] {
        incr length_index
        set width_index 0
        foreach width [dict get $entry widths] {
            incr width_index
            set instance [instance $length_index $width_index]
            lappend instances $instance
            lappend lines "$instance d g 0 0 $model L=$length W=$width nf=1\
                ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\
                pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
                nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
        }
    }

    # Save the gate, the drain and every value of every instance
    #
    # Each instance has a save line of its own. ngspice saves nothing, and
    # says nothing, from a save line of more than about 1000 vectors.
    set saves [list "save v(g) v(d)"]
    set output {v(g) v(d)}
    set sums {}
    foreach instance $instances {
        set saved {}
        foreach value $values {
            lappend saved [vector $model $instance $value]
        }
        lappend saves "save [join $saved { }]"
        lappend output {*}[written $model $instance]
        lappend sums "let cgg_$instance = [vector $model $instance cgg] + [vector $model $instance cgso]\
            + [vector $model $instance cgdo] + [vector $model $instance cgbo]"
        lappend sums "let cgd_$instance = [vector $model $instance cgdo] - [vector $model $instance cgd]"
    }

    # Sweep the gate inside the drain
    lassign [dict get $entry vgs] gate_start gate_stop gate_step
    lassign [dict get $entry vds] drain_start drain_stop drain_step
    set sweep "dc vg"
    foreach value [list $gate_start $gate_stop $gate_step] {
        append sweep " " [signed $sign $value]
    }
    append sweep " vd"
    foreach value [list $drain_start $drain_stop $drain_step] {
        append sweep " " [signed $sign $value]
    }

    # Run and write the sweep at each temperature
    lappend lines ".control" "set num_threads=1" {*}$saves \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" $sweep {*}$sums \
            "wrdata [sweep_file $run $temperature] [join $output { }]" "destroy all"
    }
    lappend lines "quit 0" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return a voltage with the polarity's sign, with no sign on zero
proc denimslope::tables::signed {sign value} {
    if {$value == 0} {
        return 0
    }
    return [format %.6g [expr {$sign * $value}]]
}

# Write the tables of one run once all its sweeps have converted
#
# Each table is first written beside its target, and the targets are
# written only when every sweep of the run converted, so a failed run
# leaves none of its tables behind. The build runs this in the worker's
# own tclsh after ngspice.
proc denimslope::tables::convert_run {name corner temperatures kitname folder run} {
    set written {}
    try {
        foreach temperature $temperatures {
            lappend written {*}[convert $name $corner $temperature $kitname \
                [sweep_file $run $temperature] $folder]
        }
    } on error {message options} {
        foreach partial $written {
            file delete $partial
        }
        return -options $options $message
    }
    foreach partial $written {
        file rename -force $partial [file rootname $partial]
    }
}

# Return the files of a finished run, each of which must exist
proc denimslope::tables::present {files run} {
    foreach path $files {
        if {![file isfile $path]} {
            error "the run wrote no $path"
        }
    }
    return $files
}

# Convert one sweep into a table per finger width
#
# The tables are written as TARGET.partial, and their names are returned.
proc denimslope::tables::convert {name corner temperature kitname sweep folder} {
    set entry [device $name]
    set model [dict get $entry model]
    set lengths [dict get $entry lengths]
    set widths [dict get $entry widths]
    set gates [points [dict get $entry vgs]]
    set drains [points [dict get $entry vds]]

    # Read the sweep
    if {![file isfile $sweep]} {
        error "ngspice wrote no sweep $sweep"
    }
    set channel [open $sweep r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # Check its header and size
    set expected [expr {[llength $gates] * [llength $drains]}]
    if {[llength $lines] != $expected + 1} {
        error "sweep $sweep has [expr {[llength $lines] - 1}] points, not $expected"
    }
    set names [lrange [lindex $lines 0] 1 end]
    set vectors [list v(g) v(d)]
    for {set length_index 1} {$length_index <= [llength $lengths]} {incr length_index} {
        for {set width_index 1} {$width_index <= [llength $widths]} {incr width_index} {
            lappend vectors {*}[written $model [instance $length_index $width_index]]
        }
    }
    if {$names ne $vectors} {
        error "sweep $sweep has the columns [lrange $names 0 3] ..., not the saved vectors"
    }

    # Check each point against the grid
    set rows {}
    set point 0
    set gate_count [llength $gates]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $vectors] + 1} {
            error "sweep $sweep has a point of [llength $line] numbers, not [expr {[llength $vectors] + 1}]"
        }
        set gate [lindex $gates [expr {$point % $gate_count}]]
        set drain [lindex $drains [expr {$point / $gate_count}]]
        if {abs(abs([lindex $line 1]) - $gate) > 1e-6 || abs(abs([lindex $line 2]) - $drain) > 1e-6} {
            error "sweep $sweep point [expr {$point + 1}] is at VGS [lindex $line 1], VDS [lindex $line 2],\
                not on the grid at $gate, $drain"
        }
        lappend rows [lrange $line 3 end]
        incr point
    }

    # Write the rows of each width, length by length in order of drain and gate
    set written {}
    set width_index 0
    foreach width $widths {
        set target [path $name $corner $temperature $width $folder].partial
        set text [header $name $corner $temperature $kitname $width \
            [llength $lengths] [llength $drains] [llength $gates]]
        set length_index 0
        foreach length $lengths {
            set first [expr {($length_index * [llength $widths] + $width_index) * 5}]
            set point 0
            foreach row $rows {
                lassign [lrange $row $first [expr {$first + 4}]] id gm gds cgg cgd
                set current [expr {abs($id)}]
                if {!($current > 0)} {
                    error "$name at L $length, W $width has no drain current at point [expr {$point + 1}] of $sweep"
                }
                append text [format "%s\t%s\t%s\t%.6e\t%.6e\t%.6e\t%.6e\t%.6e\n" $length \
                    [lindex $drains [expr {$point / $gate_count}]] [lindex $gates [expr {$point % $gate_count}]] \
                    [expr {$current / $width}] [expr {$gm / $current}] [expr {$gds / $current}] \
                    [expr {$cgg / $width}] [expr {$cgd / $width}]]
                incr point
            }
            incr length_index
        }
        append text "# end\n"
        write_file $target $text
        lappend written $target
        incr width_index
    }

    # Drop the sweep, which is some ten times the tables' size
    file delete $sweep
    return $written
}

# Return the header of a table
proc denimslope::tables::header {name corner temperature kitname width lengths drains gates} {
    variable columns
    set entry [device $name]
    set lines [list \
        "# Device table of $name at $corner, $temperature C, one finger of $width um" \
        "# Generated by denimslope::tables::build from ngspice operating points. Do not edit." \
        "# ID/W in A/um, gm/ID and gds/ID in 1/V, Cgg/W and Cgd/W in F/um, L in um, VDS and VGS in V." \
        "# Cgg is cgg + cgso + cgdo + cgbo, and Cgd is cgdo - cgd, of the device's own values." \
        "device\t$name" "model\t[dict get $entry model]" "polarity\t[dict get $entry polarity]" \
        "corner\t$corner" "temperature\t$temperature" "kit\t$kitname" "width\t$width" \
        "grid\t$lengths\t$drains\t$gates" [join $columns \t]]
    return "[join $lines \n]\n"
}

# Read a table, checked, and return it as a dict
#
# The dict holds device, corner, temperature, kit, width, the sorted grid
# lengths, vds and vgs, and curves, a dict from "LENGTH_INDEX,VDS_INDEX" to
# a dict of columns, each a list in order of vgs. A table may list its rows
# in any order, but it must hold every point of its grid once.
proc denimslope::tables::load {path} {
    variable columns
    variable cache

    # Read the file, or use the parsed copy while its text is unchanged
    set text [read_file $path table]
    set stamp [stamp $text]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] eq $stamp} {
        return [dict get $cache $path table]
    }
    set lines [split $text \n]

    # Read the header up to the column names
    set table [dict create]
    set number 0
    set body {}
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            if {$line eq "# end"} {
                dict set table end $number
            }
            continue
        }
        if {$line eq {}} {
            continue
        }
        if {[dict exists $table end]} {
            error "table $path has line $number after its end"
        }
        if {[dict exists $table names]} {
            lappend body $number $line
            continue
        }
        set fields [split $line \t]
        set key [lindex $fields 0]
        if {$key eq [lindex $columns 0]} {
            dict set table names $fields
            continue
        }
        if {$key ni {device model polarity corner temperature kit width grid}} {
            error "table $path line $number: unknown header \"$key\""
        }
        dict set table $key [lrange $fields 1 end]
    }

    # Check the header
    foreach key {device model polarity corner temperature kit width grid names end} {
        if {![dict exists $table $key]} {
            if {$key eq "end"} {
                error "table $path has no end line, so it is cut short"
            }
            error "table $path has no $key line"
        }
    }
    if {[dict get $table names] ne $columns} {
        error "table $path has the columns [dict get $table names], not $columns"
    }
    foreach key {temperature width} {
        if {![string is double -strict [dict get $table $key]]} {
            error "table $path has $key \"[dict get $table $key]\", not a number"
        }
    }
    set grid [dict get $table grid]
    if {[llength $grid] != 3} {
        error "table $path has grid \"$grid\", not three counts"
    }
    foreach count $grid {
        if {![string is entier -strict $count] || $count < 2} {
            error "table $path has grid \"$grid\", not three counts of 2 or more"
        }
    }
    lassign $grid length_count drain_count gate_count

    # Read the rows
    set width [llength $columns]
    set rows {}
    foreach {number line} $body {
        set fields [split $line \t]
        if {[llength $fields] != $width} {
            error "table $path line $number has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {abs($field) < Inf}} finite] || !$finite} {
                error "table $path line $number has \"$field\", not a finite number"
            }
        }
        lappend rows $fields
    }
    set expected [expr {$length_count * $drain_count * $gate_count}]
    if {[llength $rows] != $expected} {
        error "table $path has [llength $rows] rows, not the $expected of its grid $grid"
    }

    # Find the grid
    foreach key {l vds vgs} index {0 1 2} count [list $length_count $drain_count $gate_count] {
        set axis [lsort -real -unique [lmap row $rows {lindex $row $index}]]
        if {[llength $axis] != $count} {
            error "table $path has [llength $axis] values of $key, not the $count of its grid"
        }
        dict set table $key $axis
    }

    # Sort the rows into curves of vgs
    foreach length [dict get $table l] index [lsearch -all [dict get $table l] *] {
        set length_index($length) $index
    }
    foreach drain [dict get $table vds] index [lsearch -all [dict get $table vds] *] {
        set drain_index($drain) $index
    }
    foreach row [lsort -real -index 2 $rows] {
        set key $length_index([lindex $row 0]),$drain_index([lindex $row 1])
        lappend curve_rows($key) $row
    }
    set curves [dict create]
    set gates [dict get $table vgs]
    foreach key [array names curve_rows] {
        if {[lmap row $curve_rows($key) {lindex $row 2}] ne $gates} {
            error "table $path does not hold every vgs once at L, VDS index $key"
        }
        foreach column [lrange $columns 2 end] index [lsearch -all [lrange $columns 2 end] *] {
            dict set curves $key $column [lmap row $curve_rows($key) {lindex $row [expr {$index + 2}]}]
        }
    }
    if {[dict size $curves] != $length_count * $drain_count} {
        error "table $path does not hold every pair of L and VDS"
    }
    dict set table curves $curves

    # Check the values that are divided or logged
    dict for {key curve} $curves {
        foreach current [dict get $curve id_w] {
            if {$current <= 0} {
                error "table $path has ID/W $current, not positive, at L, VDS index $key"
            }
        }
    }

    # Keep it
    dict unset table end
    dict set cache $path [dict create stamp $stamp table $table]
    return $table
}

# Look up one operating point in a table
#
# Options are -w, the finger width W/nf in um, -l, -vds, and -vgs or
# -gmid, with -kit and -folder. A multi-finger device reads the table of
# its finger width, and ID and the capacitances scale with its whole width.
# The result is a dict of every column, with gm_gds added. Between grid points
# the look-up interpolates linearly, in L for gm/ID, Cgg/W and Cgd/W, and in
# L for ID/W * L and gds/ID * L, which stay flat where ID and gds scale as
# 1/L. Along VGS it interpolates log(ID/W), which is straight in weak
# inversion. At a gm/ID it takes the VGS on the falling side of gm/ID on each
# neighbouring curve. A point outside the grid is an error.
proc denimslope::tables::lookup {name corner temperature args} {
    variable kit

    # Read the options
    set options [options [dict create -w {} -l {} -vds {} -vgs {} -gmid {} -kit $kit -folder {}] $args]
    if {[dict get $options -w] eq {}} {
        error "give -w, the finger width W/nf in um"
    }
    foreach key {-w -l -vds} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key must be a number, not \"[dict get $options $key]\""
        }
    }
    set by_gate [expr {[dict get $options -vgs] ne {}}]
    if {$by_gate == ([dict get $options -gmid] ne {})} {
        error "give one of -vgs and -gmid"
    }
    set key [expr {$by_gate ? "-vgs" : "-gmid"}]
    set target [dict get $options $key]
    if {![string is double -strict $target]} {
        error "$key must be a number, not \"$target\""
    }

    # Check the request, then read the table
    device $name
    check_corner $corner
    check_temperature $temperature
    set width [check_width $name [dict get $options -w]]
    library [dict get $options -kit]
    set path [path $name $corner $temperature $width [dict get $options -folder]]
    set table [load $path]
    foreach {field wanted} [list device $name corner $corner temperature $temperature kit [dict get $options -kit]] {
        if {[dict get $table $field] ne $wanted} {
            error "table $path has $field [dict get $table $field], not $wanted"
        }
    }
    if {abs([dict get $table width] - $width) > 1e-9 * $width} {
        error "table $path has width [dict get $table width], not $width"
    }

    # Find the neighbours in L and VDS
    set length [dict get $options -l]
    set drain [dict get $options -vds]
    lassign [bracket [dict get $table l] $length "L" um $path] l0 l1 length_weight
    lassign [bracket [dict get $table vds] $drain "VDS" V $path] d0 d1 drain_weight

    # Read each neighbouring curve at the gate voltage or gm/ID
    set lengths [dict get $table l]
    set result [dict create]
    foreach li [list $l0 $l1] lw [list [expr {1 - $length_weight}] $length_weight] {
        foreach di [list $d0 $d1] dw [list [expr {1 - $drain_weight}] $drain_weight] {
            set weight [expr {$lw * $dw}]
            set curve [dict get $table curves $li,$di]
            set where "$path at L [lindex $lengths $li] um, VDS [lindex [dict get $table vds] $di] V"
            if {$by_gate} {
                set point [at_gate $curve [dict get $table vgs] $target $where]
            } else {
                set point [at_gmid $curve [dict get $table vgs] $target $where]
            }

            # Scale ID/W and gds/ID by L before they are mixed
            set grid_length [lindex $lengths $li]
            dict set point id_w [expr {[dict get $point id_w] * $grid_length}]
            dict set point gds_id [expr {[dict get $point gds_id] * $grid_length}]
            dict for {column value} $point {
                if {![dict exists $result $column]} {
                    dict set result $column 0.0
                }
                dict set result $column [expr {[dict get $result $column] + $weight * $value}]
            }
        }
    }

    # Undo the scaling and add the asked point
    dict set result id_w [expr {[dict get $result id_w] / $length}]
    dict set result gds_id [expr {[dict get $result gds_id] / $length}]
    dict set result gm_gds [expr {[dict get $result gm_id] / [dict get $result gds_id]}]
    dict set result w $width
    dict set result l $length
    dict set result vds $drain
    if {$by_gate} {
        dict set result vgs $target
    }
    return $result
}

# Return the indices around a value and the weight of the upper one
#
# A value on the grid returns its own index twice.
proc denimslope::tables::bracket {axis value name unit path} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first || $value > $last} {
        error "$name $value $unit is outside the grid of $path, which runs from $first to $last $unit"
    }
    set exact [lsearch -exact -real $axis $value]
    if {$exact >= 0} {
        return [list $exact $exact 0.0]
    }
    for {set index 0} {$index < [llength $axis] - 1} {incr index} {
        set low [lindex $axis $index]
        set high [lindex $axis $index+1]
        if {$value <= $high} {
            return [list $index [expr {$index + 1}] [expr {double($value - $low) / ($high - $low)}]]
        }
    }
    error "$name $value $unit was not placed in the grid of $path"
}

# Return the columns of a curve between two gate points
proc denimslope::tables::between {curve index fraction} {
    set point [dict create]
    foreach column {gm_id gds_id cgg_w cgd_w} {
        set values [dict get $curve $column]
        set low [lindex $values $index]
        set high [lindex $values $index+1]
        dict set point $column [expr {$low + $fraction * ($high - $low)}]
    }
    set values [dict get $curve id_w]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    dict set point id_w [expr {$low * pow($high / $low, $fraction)}]
    return $point
}

# Read a curve at a gate voltage
proc denimslope::tables::at_gate {curve gates gate where} {
    set first [lindex $gates 0]
    set last [lindex $gates end]
    if {$gate < $first || $gate > $last} {
        error "VGS $gate V is outside the grid of $where, which runs from $first to $last V"
    }
    set index [expr {max(0, min([llength $gates] - 2, [lsearch -bisect -real $gates $gate]))}]
    set low [lindex $gates $index]
    set high [lindex $gates $index+1]
    set fraction [expr {double($gate - $low) / ($high - $low)}]
    set point [between $curve $index $fraction]
    dict set point vgs $gate
    return $point
}

# Read a curve at a gm/ID on its falling side
proc denimslope::tables::at_gmid {curve gates target where} {
    set values [dict get $curve gm_id]

    # Find the peak
    set peak 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $peak]} {
            set peak $index
        }
    }
    set greatest [lindex $values $peak]
    set least [lindex $values end]
    if {$target > $greatest} {
        error "gm/ID $target is above the greatest, [format %.4g $greatest] 1/V, of $where"
    }
    if {$target < $least} {
        error "gm/ID $target is below the least, [format %.4g $least] 1/V at VGS [lindex $gates end] V, of $where"
    }

    # Find the first step past the peak that crosses the target
    for {set index $peak} {$index < [llength $values] - 1} {incr index} {
        set high [lindex $values $index]
        set low [lindex $values $index+1]
        if {$high >= $target && $target >= $low && $high > $low} {
            set fraction [expr {($high - $target) / ($high - $low)}]
            set point [between $curve $index $fraction]
            set gate_low [lindex $gates $index]
            dict set point vgs [expr {$gate_low + $fraction * ([lindex $gates $index+1] - $gate_low)}]
            return $point
        }
    }
    if {$target == $greatest} {
        set point [between $curve $peak 0]
        dict set point vgs [lindex $gates $peak]
        return $point
    }
    error "gm/ID $target is not crossed on the falling side of $where"
}
