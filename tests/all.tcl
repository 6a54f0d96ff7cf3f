# Runs every tests/*.test file, each in its own tclsh; exits non-zero on any
# failure (runAllTests returns 1 when a test failed or a file died).
package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv
exit [runAllTests]
