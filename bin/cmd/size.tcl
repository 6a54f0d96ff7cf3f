# tame size: spec file -> block folder (netlist, plan, sizing report).
cli::command size "tame size SPEC ?-o DIR? ?-sim 0|1?" \
"Size the amplifier a spec file describes (specs/NAME.spec) from the gm/ID
tables, with the equations of its topology (miller or folded_cascode), and
write DIR/NAME.spice, DIR/NAME.plan and DIR/sizing.md (default DIR:
blocks/NAME). Sizing runs no simulator. With -sim 1 the block is then
simulated at tt 27 C by the bench (tame::bench::measure) and the report gets
the predicted-against-simulated table; a figure outside its tolerance
(gain 3 dB, GBW 10 %, PM 5 deg) is reported as FAIL and the exit is non-zero." {
    if {![llength $argv] || [string index [lindex $argv 0] 0] eq "-"} {
        tame::fail "size: needs a spec file (try: tame size --help)"
    }
    set file [lindex $argv 0]
    set o [cli::options size [lrange $argv 1 end] [dict create -o {} -sim 0] {-sim flag}]
    set t0 [clock microseconds]
    tame::size::preload
    set t1 [clock microseconds]
    set d [tame::size::run $file]
    set dt [expr {([clock microseconds] - $t1) * 1e-6}]
    set dtload [expr {($t1 - $t0) * 1e-6}]
    set dir [dict get $o -o]
    if {$dir eq ""} { set dir [tame::path blocks [dict get $d block]] }
    # Refused before the simulation, not after it.
    tame::writable [tame::netlist::files $d $dir]
    set sim {}
    if {[dict get $o -sim]} {
        # The netlist must exist for the bench: write it to a scratch
        # folder first, so a failed simulation leaves the block untouched.
        set tmp [tame::path build size sim [dict get $d block]]
        file delete -force $tmp
        tame::netlist::write $d $tmp
        set sim [tame::size::simulate $d $tmp]
    }
    set files [tame::netlist::write $d $dir $sim]
    puts [tame::size::summary $d $dt $dtload]
    foreach f $files { puts "  wrote [tame::netlist::relpath $f]" }
    if {[llength $sim]} {
        set bad [tame::size::compare $d $sim]
        foreach line $bad { puts "  FAIL $line" }
        if {[llength $bad]} { tame::fail "[dict get $d block]: prediction and simulation differ beyond tolerance: [join $bad {; }]" }
    }
}
