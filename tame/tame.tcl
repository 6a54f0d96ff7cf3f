# tame: sizes, benches, lays out and signs off the amplifiers of the tame-spread
# PVT compensator. This file only loads the concerns in dependency order and
# holds the one error convention every command uses.
package require Tcl 8.6
package provide tame 0.1

namespace eval tame {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A user error (bad input, failed simulation) is raised with errorcode TAME so
# bin/tame prints it as one line and exits non-zero, never as a stack trace.
proc tame::fail {msg} {
    return -code error -errorcode {TAME USER} $msg
}

# Paths are given relative to the repository root unless absolute.
proc tame::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Write a file so that it either appears whole or not at all: a crash or an
# error half-way leaves no output that looks valid.
proc tame::write_atomic {file text} {
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set f [open $tmp w]
    if {[catch {puts -nonewline $f $text; close $f} err]} {
        catch {close $f}
        file delete -force $tmp
        tame::fail "cannot write $file: $err"
    }
    file rename -force $tmp $file
}

# The foundation first, in dependency order; then every other concern file
# (sizers, benches, checks, tiler ...), which only define procs at load time.
apply {{dir} {
    set core {units pdk ngspice gmid fits spec}
    foreach concern $core { source [file join $dir $concern.tcl] }
    foreach f [lsort [glob -directory $dir *.tcl]] {
        set name [file rootname [file tail $f]]
        if {$name ni [list {*}$core tame pkgIndex]} { source $f }
    }
}} [file dirname [info script]]
