# Shared by the test files: load the package from this checkout, and run the
# command line as a user would.
package require tcltest
namespace import -force tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root tame]
package require tame
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
# No progress lines on stderr: runAllTests counts a file's stderr as an error.
set ::env(TAME_QUIET) 1
set ::scratch [file join $::root build tests]
file mkdir $::scratch

# Run bin/tame; returns {exitcode stdout stderr}.
proc tame_cli {args} {
    set out [file join $::scratch cli.out]
    set err [file join $::scratch cli.err]
    set code 0
    if {[catch {exec tclsh [file join $::root bin tame] {*}$args >$out 2>$err} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set o [tame::slurp $out]
    set e [tame::slurp $err]
    return [list $code $o $e]
}

# A user-facing error is exactly one line, exit code 1, no Tcl trace.
proc one_line_error {res} {
    lassign $res code out err
    set lines [split [string trim $err] \n]
    return [expr {$code == 1 && [llength $lines] == 1
                  && [string first "while executing" $err] < 0
                  && [string first "internal error" $err] < 0}]
}

proc slurp {file} { return [tame::slurp $file] }
