# tame check, tame bench, tame mc: the specification check and its benches
# (tame/check.tcl, tame/bench.tcl, tame/mc.tcl).

cli::command check "tame check ?-long? ?-blocks {NAME ...}? ?-dies N | -mc 0? ?-seed S? ?-table FILE? ?-blockroot DIR? ?-specroot DIR? ?-report DIR? ?-points {tt/27 ...}? ?-benchroot DIR?" \
"Run the benches of every amplifier block that has blocks/NAME/NAME.spice and
specs/NAME.spec and hold each figure against the specification table
(specs/table.tcl) and the spec file: per row and corner the measured figure,
the limit in force, the brief's figure, the margin, PASS or FAIL.
Short form (default, CI): the points of tame::bench::ci_points (tt 27, ss 80,
ff -20, sf -20, fs -20: docs/hand-analysis.md section 10) and a 10-die
fixed-seed Monte Carlo at tt 27 (-dies N for N dies, N >= 1; -mc 0 runs no
Monte Carlo: no die rows, no sigma row). Without -blocks, or with compensator among
them, the compensator's rows are measured too (tame/compensator.tcl). Long form (-long): all 15 corner-temperatures and 100 dies; it
writes a report per block to docs/signoff/NAME.md (-report DIR to change).
Rows of blocks that do not exist yet are NOT RUN: printed, and counted as
failures in the long form only. A name in -blocks that is no block folder,
spec, table block or compensator is an error. Exits 1 on any FAIL.
tame check -fault miller_half|pair_w4 BLOCK ?-o DIR?: plant a fault in a copy
of blocks/BLOCK under DIR (default build/faults/KIND) and print the copy's
folder; the real netlist is only read." {
    if {[lindex $argv 0] eq "-fault"} {
        lassign $argv - kind block
        set o [cli::options check [lrange $argv 3 end] [dict create -o [tame::path build faults $kind] \
            -blockroot [tame::path blocks]]]
        tame::writable_dir [dict get $o -o]
        puts [tame::check::plant_fault [file join [dict get $o -blockroot] $block] $kind [dict get $o -o]]
        return
    }
    set o [cli::check_options $argv]
    set long [dict get $o -long]
    set res [tame::check::run -long $long -blocks [dict get $o -blocks] -dies [dict get $o -dies] \
        -seed [dict get $o -seed] -table [dict get $o -table] -blockroot [dict get $o -blockroot] \
        -specroot [dict get $o -specroot] -report [expr {$long ? [dict get $o -report] : ""}] \
        -points [dict get $o -points] -benchroot [dict get $o -benchroot]]
    puts -nonewline [dict get $res text]
    if {$long} { puts "reports: [dict get $o -report]/NAME.md" }
    if {[dict get $res fail]} { exit 1 }
}

# The options of tame check, every one checked before anything runs (a bad
# one is one line naming it). Returns the option dict with -long 0|1, -dies
# the die count for tame::check::run (0 for -mc 0: no Monte Carlo) and
# -points as {corner temp} pairs.
proc cli::check_options {argv} {
    set long 0
    if {[set i [lsearch -exact $argv -long]] >= 0} { set long 1; set argv [lreplace $argv $i $i] }
    set o [options check $argv [dict create -blocks {} -dies {} -mc 1 -seed 1 -table {} \
        -blockroot [tame::path blocks] -specroot [tame::path specs] -report [tame::path docs signoff] -points {} \
        -benchroot {}] {-dies count -mc flag -seed int}]
    dict set o -long $long
    # -dies is a die count, so 0 is refused; no Monte Carlo is -mc 0
    if {![dict get $o -mc]} {
        if {[dict get $o -dies] ne ""} { tame::fail "-dies [dict get $o -dies] and -mc 0 exclude each other (-mc 0 runs no Monte Carlo)" }
        dict set o -dies 0
    }
    check_blocks $o
    # the long form's reports are written last, after every simulation
    if {$long} { tame::writable_dir [dict get $o -report] }
    dict set o -points [check_points [dict get $o -points]]
    return $o
}

# -points {tt/27 ss/-20 ...} as a list of {corner temp} pairs.
proc cli::check_points {words} {
    set how "-points takes corner/temp words, e.g. {tt/27 ss/-20}"
    if {[catch {llength $words}]} { tame::fail "$how, not '$words'" }
    set pts {}
    foreach p $words {
        set p [split $p /]
        if {[llength $p] != 2} { tame::fail $how }
        lassign $p c t
        if {[catch {tame::pdk::check_corner $c; tame::pdk::check_temp $t} err]} { tame::fail "-points: $err" }
        lappend pts [list $c $t]
    }
    return $pts
}

# Every name of -blocks must be one the check knows: a folder of -blockroot,
# a spec of -specroot, a block of the table, or compensator. An unknown name
# (a typo) would otherwise only add a NOT RUN row, and the check would PASS.
proc cli::check_blocks {o} {
    set names [dict get $o -blocks]
    if {[catch {llength $names}]} { tame::fail "-blocks '$names' is not a list of block names" }
    if {![llength $names]} return
    set known {compensator}
    foreach r [tame::check::table [dict get $o -table]] { lappend known [dict get $r block] }
    foreach d [glob -nocomplain -type d -directory [dict get $o -blockroot] *] { lappend known [file tail $d] }
    foreach f [glob -nocomplain -directory [dict get $o -specroot] *.spec] { lappend known [file rootname [file tail $f]] }
    set known [lsearch -all -inline -not -exact [lsort -unique $known] amps]
    foreach n $names {
        if {$n ni $known} { tame::fail "-blocks: unknown block '$n' (known: $known)" }
    }
}

# The options of tame mc, checked before anything runs: a dict with
# -devices 0|1, blockdir (the block folder, for -devices 0) and the options.
proc cli::mc_options {argv} {
    if {[lindex $argv 0] eq "-devices"} {
        set o [options mc [lrange $argv 1 end] [dict create -dies 200 -seed 1 -temp 27] {-dies count -seed int}]
        return [dict merge $o {-devices 1}]
    }
    if {![llength $argv]} { tame::fail "mc: needs a block folder (try: tame mc --help)" }
    set bd [lindex $argv 0]
    set name [file tail [file normalize $bd]]
    set o [options mc [lrange $argv 1 end] [dict create -spec [tame::path specs $name.spec] \
        -dies 20 -seed 1 -corner tt -temp 27 -d2d 1 -mm 1 -figures {}] {-dies count -seed int -d2d flag -mm flag}]
    return [dict merge $o [dict create -devices 0 blockdir $bd]]
}

cli::command bench "tame bench BLOCKDIR ?-spec FILE? ?-corner C? ?-temp T? ?-figures {f ...}?" \
"Write and run the amplifier benches of one block (blocks/NAME) at one corner
and temperature and print every figure. The decks stay under build/bench/NAME/
for running by hand with ngspice -b." {
    if {![llength $argv]} { tame::fail "bench: needs a block folder (try: tame bench --help)" }
    set bd [lindex $argv 0]
    set name [file tail [file normalize $bd]]
    set o [cli::options bench [lrange $argv 1 end] [dict create -spec [tame::path specs $name.spec] \
        -corner tt -temp 27 -figures {}]]
    set r [tame::bench::measure $bd [dict get $o -spec] [dict get $o -corner] [dict get $o -temp] [dict get $o -figures]]
    dict for {k v} $r { puts [format "%-14s %s" $k [tame::check::fmtv $v [tame::check::unit_of $k]]] }
}

cli::command mc "tame mc BLOCKDIR ?-spec FILE? ?-dies N? ?-seed S? ?-corner C? ?-temp T? ?-d2d 0|1? ?-mm 0|1? | tame mc -devices ?-dies N? ?-seed S?" \
"Die-to-die (process parameters drawn per die from the kit's stated sigmas,
applied with alterparam) plus mismatch (_mm section) Monte Carlo of one
block's benches; prints mean, sigma, min and max of each figure.
-devices: the on-current of each characterised device (W=1 L=0.15, |VGS| =
|VDS| = 0.9 V) over the D2D dies against the five corners: the check that a
3-sigma die lands near a corner (docs/mc-d2d.md)." {
    set o [cli::mc_options $argv]
    if {[dict get $o -devices]} {
        puts -nonewline [tame::mc::device_table [tame::mc::device_spread [dict get $o -dies] [dict get $o -seed] [dict get $o -temp]]]
        return
    }
    set bd [dict get $o blockdir]
    set r [tame::mc::run $bd [dict get $o -spec] [dict get $o -dies] [dict get $o -seed] \
        -corner [dict get $o -corner] -temp [dict get $o -temp] -d2d [dict get $o -d2d] \
        -mm [dict get $o -mm] -figures [dict get $o -figures]]
    puts [format "%-14s %12s %12s %12s %12s" figure mean sigma min max]
    foreach k [lsearch -all -inline -not [dict keys [lindex $r 0]] _errors] {
        set s [tame::mc::summary $r $k]
        set u [tame::check::unit_of $k]
        puts [format "%-14s %12s %12s %12s %12s" $k {*}[lmap x {mean sigma min max} {tame::check::fmtv [dict get $s $x] $u}]]
    }
}
