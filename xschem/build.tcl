# Schematic build

# make schematic runs this script in xschem batch mode from the project
# root, with xschem/xschemrc loading the denimslope package. A Tcl error in
# a batch script leaves xschem's exit code at 0, so every error is caught
# here and turned into exit 1.

if {[catch {
    set root [denimslope::root]
    set sizes_file [file join $root sizes shuntldo.tcl]
    set schematic [file join $root xschem error_amp.sch]
    set outdir [file join $root build netlist]

    # Remove the old netlist first
    #
    # A build that fails from here on leaves no netlist, so that no bench
    # runs one that the present sizes did not make.
    set netlist [file join $outdir error_amp.spice]
    puts "schematic: removing $netlist"
    file delete -force $netlist

    # Read the sizes
    puts "schematic: reading sizes from $sizes_file"
    set sizes [denimslope::sizes::load $sizes_file]

    # Write them into the schematic
    puts "schematic: writing sizes into $schematic"
    denimslope::schematic::apply_sizes $schematic error_amp $sizes

    # Netlist the sized schematic
    puts "schematic: netlisting into $outdir"
    denimslope::schematic::netlist $schematic $outdir
} message]} {
    puts stderr "schematic: error: $message"
    exit 1
}

puts "schematic: done"
exit 0
