# Planted faults (tame::check::plant_fault, on copies under build/faults,
# never on the real netlists): the check must report FAIL for the fault and
# PASS without it.
#   miller_half  the Miller MiM array halved       -> the phase-margin row
#   pair_w4      the input pair's width / 4        -> a gain or GBW row
#   tail_w4      the pair's tail source width / 4  -> a GBW or settling row
# On the test amplifier (tests/cases/amp_example) at the short form's
# corners (the Monte Carlo is left out here: check.test runs it, and a planted
# fault is a corner-level failure); on the sizer's blocks (blocks/ref_amp,
# well_buf) at tt 27, row by row against the clean block.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases]
set fdir  [file join $::root build faults]

# Results of rows by id: id -> PASS/FAIL/NOT RUN.
proc row_results {res name} {
    set out [dict create]
    foreach r [dict get $res blocks $name rows] { dict set out [dict get $r id] [dict get $r result] }
    return $out
}

proc check_copy {blockroot name kind args} {
    set o [list -blockroot $blockroot -specroot $blockroot -blocks $name -quiet 1 -dies 0 \
        -benchroot [file join $::fdir $kind bench] {*}$args]
    return [tame::check::run {*}$o]
}

set clean [check_copy $cases amp_example clean]
set cr [row_results $clean amp_example]

test faults-1 {without a fault the test amplifier passes every row} -body {
    list [dict get $clean rawfail] [lsort -unique [dict values $cr]]
} -result {0 PASS}

# One run of the command line serves faults-2 and faults-5 (the same decks
# at tt 27 were run twice before).
test faults-2 {Miller MiM array halved: the phase-margin row fails} -body {
    set bd [tame::check::plant_fault [file join $cases amp_example] miller_half [file join $fdir miller_half]]
    set t [slurp [file join $bd amp_example.spice]]
    set ::half [tame_cli check -blockroot [file dirname $bd] -specroot [file join $cases amp_example] -blocks amp_example \
        -mc 0 -benchroot [file join $fdir miller_half bench]]
    set out [lindex $::half 1]
    list [regexp {XCC nz out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=3} $t] \
         [expr {[regexp -all -line {^\s*amp_pm\s+pm\s+\S+/\S+\s.*\sFAIL\s} $out] > 0 ? "FAIL" : "PASS"}]
} -result {1 FAIL}

test faults-3 {input pair width divided by four: a gain or GBW row fails} -body {
    set bd [tame::check::plant_fault [file join $cases amp_example] pair_w4 [file join $fdir pair_w4]]
    set r [row_results [check_copy [file dirname $bd] amp_example pair_w4 -specroot [file join $cases amp_example]] amp_example]
    expr {"FAIL" in [list [dict get $r amp_gain] [dict get $r spec:gbw]]}
} -result 1

test faults-4 {the real netlist is never touched by a planted fault} -body {
    set src [file join $cases amp_example amp_example.spice]
    set before [file mtime $src]
    tame::check::plant_fault [file join $cases amp_example] miller_half [file join $fdir miller_half]
    list [expr {[file mtime $src] == $before}] [regexp {FAULT} [slurp $src]]
} -result {1 0}

test faults-5 {the CLI exits 1 on a planted fault} -body {
    lassign $::half code out
    list $code [regexp -line {amp_pm\s+pm\s+tt/27.*FAIL} $out]
} -result {1 1}

# The sizer's blocks (committed: one missing fails here, it is not skipped):
# each fault's row FAILs where the clean block's same row PASSes (other rows
# may fail on the clean block for their own reasons; the check reports those
# itself).
set real {}
set missing {}
foreach b {ref_amp well_buf} {
    if {[file exists [file join $::root blocks $b $b.spice]] && [file exists [file join $::root specs $b.spec]]} {
        lappend real $b
    } else {
        lappend missing "$b: no blocks/$b/$b.spice or specs/$b.spec"
    }
}

test faults-6 {sizer's blocks: Miller array halved fails PM, tail /4 fails GBW or settling} -body {
    set bad $missing
    foreach b $real {
        set base [row_results [tame::check::run -blocks $b -dies 0 -quiet 1 -points {{tt 27}} \
            -benchroot [file join $fdir clean bench]] $b]
        foreach {kind rows} {miller_half {amp_pm} tail_w4 {ref_gbw spec:gbw well_settle spec:settle_time}} {
            set bd [tame::check::plant_fault [file join $::root blocks $b] $kind [file join $fdir $kind]]
            set r [row_results [tame::check::run -blockroot [file dirname $bd] -blocks $b -dies 0 -quiet 1 -points {{tt 27}} \
                -benchroot [file join $fdir $kind bench]] $b]
            set caught 0
            foreach id $rows {
                if {[dict exists $r $id] && [dict get $r $id] eq "FAIL" && [dict get $base $id] eq "PASS"} { set caught 1 }
            }
            if {!$caught} { lappend bad "$b $kind not caught" }
        }
    }
    set bad
} -result {}

cleanupTests
