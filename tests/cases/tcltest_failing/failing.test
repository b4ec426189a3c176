# Deliberately failing tcltest case

# tests/test_tcltest.py runs the tcltest runner on this folder and expects
# it to exit non-zero. One test passes and one fails on purpose.

package require tcltest
namespace import ::tcltest::*

test runner-pass {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-fail {a test that fails on purpose} -body {
    expr {1 + 1}
} -result 3

cleanupTests
