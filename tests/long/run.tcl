# The long-form tests (make signoff): every file here, as tests/all.tcl does.
package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv
exit [runAllTests]
