# Device tables build

# make tables runs this script in tclsh. Arguments pass on as options of
# denimslope::tables::build, such as -jobs 4 or -devices nfet_01v8, and
# those that it shares, -kit, -folder, -jobs and -devices, to
# denimslope::mismatch::build, which runs after it.

# Load the package beside this script
lappend auto_path [file dirname [file normalize [info script]]]
package require denimslope

# Build, and exit 1 on any error
fconfigure stdout -buffering line
if {[catch {
    denimslope::tables::build {*}$argv
    denimslope::mismatch::build {*}[dict filter $argv script {key value} {
        expr {$key in {-kit -folder -jobs -devices}}
    }]
} message]} {
    puts stderr "tables: error: $message"
    exit 1
}
exit 0
