# tcltest runner

# Runs every *.test file in the given folder (tests/ by default) and exits
# non-zero when a test fails, a test file stops with an error, or no test
# runs at all.

package require tcltest

# Pick the folder
set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [file normalize [lindex $argv 0]]
}

# Print each test as it runs
fconfigure stdout -buffering line
tcltest::configure -testdir $folder -file *.test -singleproc 1 \
    -verbose {start pass skip error}

# Keep the total before runAllTests clears it
set total 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
}

# Run the files
set failed [tcltest::runAllTests]

# Fail on no tests
if {$total == 0} {
    puts "no tcltest ran in $folder"
    exit 1
}
exit $failed
