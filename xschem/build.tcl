# Schematic build

# make schematic runs this script in xschem batch mode from the project
# root, with xschem/xschemrc loading the denimslope package. A Tcl error in
# a batch script leaves xschem's exit code at 0, so every error is caught
# here and turned into exit 1.

if {[catch {
    set root [denimslope::root]
    set sizes_file [file join $root sizes shuntldo.tcl]
    set cells {error_amp pg_driver}
    set outdir [file join $root build netlist]

    # Remove the old netlists first
    #
    # A build that fails from here on leaves no netlist of the cell that
    # failed or of the cells after it, so that no bench runs one that the
    # present sizes did not make.
    foreach cell $cells {
        set netlist [file join $outdir $cell.spice]
        puts "schematic: removing $netlist"
        file delete -force $netlist
    }

    # Read the sizes
    puts "schematic: reading sizes from $sizes_file"
    set sizes [denimslope::sizes::load $sizes_file]

    foreach cell $cells {
        set schematic [file join $root xschem $cell.sch]

        # Write them into the schematic
        puts "schematic: writing sizes into $schematic"
        denimslope::schematic::apply_sizes $schematic $cell $sizes

        # Netlist the sized schematic
        puts "schematic: netlisting $cell into $outdir"
        denimslope::schematic::netlist $schematic $outdir
    }
} message]} {
    puts stderr "schematic: error: $message"
    exit 1
}

puts "schematic: done"
exit 0
