# Deliberately broken tcltest case

# tests/test_tcltest.py runs the tcltest runner on this folder and expects
# it to exit non-zero. The file raises an error before its tests run.

package require tcltest
namespace import ::tcltest::*

error "this test file stops before its tests on purpose"

test runner-unreached {a test that never runs} -body {
    expr {1 + 1}
} -result 2

cleanupTests
