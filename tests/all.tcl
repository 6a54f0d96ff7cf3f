# Runs every tests/*.test file, each in its own tclsh; exits non-zero on any
# failure (runAllTests returns 1 when a test failed or a file died).
# tcltest skips files matching l.*.test unless told otherwise (its default
# -notfile): layout.test, layoutcheck.test and loop.test went unrun that way.
# Nothing is skipped here; .ci/run counts the files sourced against the files.
package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -file *.test -notfile {} {*}$argv
exit [runAllTests]
