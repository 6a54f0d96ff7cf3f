# Runs every tests/*.test file, each in its own tclsh; exits non-zero on any
# failure (runAllTests returns 1 when a test failed or a file died).
# tcltest skips files matching l.*.test unless told otherwise (its default
# -notfile): layout.test, layoutcheck.test and loop.test went unrun that way.
# Nothing is skipped here; .ci/run counts the files sourced against the files.
#
# Two lanes (TAME_TEST_LANES, default 2; 1, or any tcltest option given on
# the command line, runs every file here in one tcltest run). rows.test holds
# about half of the suite's ngspice time, mostly in batches that keep every
# core busy; the other files spend much of theirs in one process at a time
# (Magic, Netgen, KLayout, Tcl between batches, the last deck of a batch).
# So rows.test runs in this checkout while every other file runs at the same
# time in a copy of it (build/lanes/main, beside a link to ../shared, the
# gm/ID tables linked): the two lanes never share a build folder or a
# written file, and each fills the cores the other leaves idle. Each gets the
# whole TAME_JOBS budget. Every line a lane prints comes out as it comes,
# tagged with its lane; the summary at the end is tcltest's own, summed over
# the lanes, which .ci/run counts. A lane that prints no summary (it died)
# leaves no summary at all: .ci/run then counts the run as failed.
package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set lanes 2
if {[info exists ::env(TAME_TEST_LANES)]} {
    set lanes $::env(TAME_TEST_LANES)
    if {$lanes ni {1 2}} {
        puts stderr "TAME_TEST_LANES: '$lanes' is not 1 or 2"
        exit 1
    }
}
if {$lanes == 1 || [llength $argv]} {
    configure -testdir $here -file *.test -notfile {} {*}$argv
    exit [runAllTests]
}

# The files of the first lane; the second runs every other one.
set first_lane {rows.test}

# A copy of the checkout without build/ and .git; the tables (hundreds of MB,
# read only by the tests) linked, not copied.
proc lane_copy {root dest} {
    set top [file dirname $dest]
    # the links first: a recursive delete must not reach through them
    foreach l [list [file join $top shared] [file join $dest tests cases gmid]] {
        if {![catch {file type $l} ty] && $ty eq "link"} { file delete $l }
    }
    file delete -force $top
    file mkdir $dest
    set skip {. .. .git build}
    foreach f [glob -nocomplain -tails -directory $root * .*] {
        if {$f in $skip} continue
        exec cp -a [file join $root $f] $dest
    }
    set tables [file join $dest tests cases gmid]
    file delete -force $tables
    if {[file exists [file join $root tests cases gmid]]} {
        file link -symbolic $tables [file join $root tests cases gmid]
    }
    set shared [file normalize [file join $root .. shared]]
    if {[file exists $shared]} {
        file link -symbolic [file join [file dirname $dest] shared] $shared
    }
}

# Starts one lane: tclsh tests/all.tcl in dir with the given tcltest
# options, one lane alone; its lines are printed tagged as they come.
proc lane_start {tag dir opts} {
    set ::env(TAME_TEST_LANES) 1
    set pwd [pwd]
    cd $dir
    set ch [open |[list [info nameofexecutable] [file join $dir tests all.tcl] {*}$opts 2>@1] r]
    cd $pwd
    fconfigure $ch -blocking 0 -buffering line
    dict set ::lanes_out $tag ""
    fileevent $ch readable [list lane_read $tag $ch]
    incr ::running
}

proc lane_read {tag ch} {
    while {[gets $ch line] >= 0} {
        puts "\[$tag\] $line"
        dict append ::lanes_out $tag "$line\n"
    }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set ok [expr {![catch {close $ch}]}]
        dict set ::lanes_ok $tag $ok
        incr ::running -1
    }
}

# tcltest's summary of one lane's output: {total passed skipped failed
# sourced failing-files dead-files}, or {} when it printed none.
proc lane_summary {text} {
    set sum {}
    set sourced 0
    set failing {}
    set dead {}
    set in_dead 0
    foreach line [split $text \n] {
        if {[regexp {^all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            set sum [list $t $p $s $f]
        }
        regexp {^Sourced (\d+) Test Files} $line -> sourced
        if {[regexp {^Files with failing tests: (.*)$} $line -> fl]} { set failing [concat $failing $fl] }
        if {[regexp {^Test files exiting with errors:} $line]} { set in_dead 1; continue }
        if {$in_dead} {
            if {[regexp {^  (\S+\.test)$} $line -> f]} { lappend dead $f; continue }
            if {[string trim $line] ne ""} { set in_dead 0 }
        }
    }
    if {$sum eq ""} { return {} }
    return [concat $sum [list $sourced $failing $dead]]
}

set running 0
set lanes_out [dict create]
set lanes_ok [dict create]
set copy [file join $root build lanes main]
lane_copy $root $copy
puts "all.tcl: two lanes: [join $first_lane { }] here; every other file in $copy"
lane_start rows $root [list -file $first_lane]
lane_start rest $copy [list -notfile $first_lane]
while {$running > 0} { vwait running }

set total {0 0 0 0 0}
set failing {}
set dead {}
set bad 0
foreach tag {rows rest} {
    set s [lane_summary [dict get $lanes_out $tag]]
    if {$s eq ""} {
        puts "all.tcl: lane $tag printed no summary: it died"
        exit 1
    }
    set total [lmap a $total b [lrange $s 0 4] {expr {$a + $b}}]
    set failing [concat $failing [lindex $s 5]]
    set dead [concat $dead [lindex $s 6]]
    if {![dict get $lanes_ok $tag]} { set bad 1 }
}
lassign $total t p s f n
puts "\nall.tcl:\tTotal\t$t\tPassed\t$p\tSkipped\t$s\tFailed\t$f"
puts "Sourced $n Test Files."
if {[llength $failing]} { puts "Files with failing tests: [join $failing]" }
if {[llength $dead]} {
    puts "\nTest files exiting with errors:  \n"
    foreach d $dead { puts "  $d\n" }
}
exit [expr {$bad || $f > 0 || [llength $dead] > 0}]
