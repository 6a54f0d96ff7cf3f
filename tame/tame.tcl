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

# Every text file is UTF-8, whatever the locale. Tcl reads and writes in the
# system encoding, which is iso8859-1 when no locale is set (env -i, cron,
# CI): "\u00b5" and "\u00b0" of the brief then do not match, and are written as
# single Latin-1 bytes. The three procs below are the only way the tool opens
# a text file; the system encoding is set too, for pipes and exec.
encoding system utf-8
foreach ch {stdin stdout stderr} { catch {chan configure $ch -encoding utf-8} }
unset ch

# The system's reason at the end of a Tcl file error ("couldn't open "x":
# permission denied" -> "permission denied").
proc tame::os_reason {err} { return [string trim [lindex [split $err :] end]] }

# Open a text file (mode r, w or a) as UTF-8; a failure is a TAME error. A
# folder opens for reading on Linux and fails only at the read: named here.
proc tame::open_text {file {mode r}} {
    set what [expr {$mode eq "r" ? "read" : "write"}]
    if {[file isdirectory $file]} { tame::fail "cannot $what $file: it is a folder" }
    if {[catch {open $file $mode} f]} { tame::fail "cannot $what $file: [os_reason $f]" }
    chan configure $f -encoding utf-8
    return $f
}

# The whole text of a file, read as UTF-8.
proc tame::slurp {file} {
    set f [open_text $file r]
    if {[catch {read $f} t]} {
        close $f
        tame::fail "cannot read $file: [os_reason $t]"
    }
    close $f
    return $t
}

# Write a file so that it either appears whole or not at all: a crash or an
# error half-way leaves no output that looks valid. UTF-8.
proc tame::write_atomic {file text} {
    if {[file isdirectory $file]} { tame::fail "cannot write $file: it is a folder" }
    if {[catch {file mkdir [file dirname $file]} err]} { tame::fail "cannot write $file: [os_reason $err]" }
    set tmp $file.tmp[pid]
    set f [open_text $tmp w]
    if {[catch {puts -nonewline $f $text; close $f} err]} {
        catch {close $f}
        file delete -force $tmp
        tame::fail "cannot write $file: [os_reason $err]"
    }
    if {[catch {file rename -force $tmp $file} err]} {
        file delete -force $tmp
        tame::fail "cannot write $file: [os_reason $err]"
    }
}

# Write a file only when its text differs from what is there: generated
# files that concurrent runs share (the model sections under build/models/)
# keep their time stamp, and none is seen half-written.
proc tame::write_if_changed {file text} {
    if {[file readable $file] && [slurp $file] eq $text} return
    write_atomic $file $text
}

# Check that every file of an output set can be written, before any is, so
# that a command writing several files refuses with none written: none is a
# folder, and each one's folder exists (or is made) and takes a new file.
proc tame::writable {files} {
    foreach f $files {
        if {[file isdirectory $f]} { tame::fail "cannot write $f: it is a folder" }
    }
    foreach f $files { writable_dir [file dirname $f] $f }
}

# Make folder dir if needed and prove that a file can be created in it, by
# creating one: [file writable] is true for root on a read-only folder and
# says nothing of /proc. An error names path (the file to be written there,
# or the folder itself).
proc tame::writable_dir {dir {path {}}} {
    if {$path eq ""} { set path $dir }
    if {[catch {file mkdir $dir} err]} { tame::fail "cannot write $path: cannot make folder $dir ([os_reason $err])" }
    set probe [file join $dir .tame_probe[pid]]
    if {[catch {close [open $probe w]} err]} { tame::fail "cannot write $path: folder $dir takes no new file ([os_reason $err])" }
    file delete $probe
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
