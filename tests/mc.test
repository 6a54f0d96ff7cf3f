# Die-to-die + mismatch Monte Carlo (tame/mc.tcl).
source [file join [file dirname [info script]] common.tcl]

set ex  [file join $::root tests cases amp_example]
set exs [file join $ex amp_example.spec]

test mc-1 {process sigmas are read from the kit's statistics block, with file and line} -body {
    set st [tame::mc::stats]
    set n [lsearch -inline -index 1 [lmap s $st {list x [dict get $s name] $s}] sw_vth0_sky130_fd_pr__nfet_01v8_mc]
    set s [lindex $n 2]
    list [dict get $s abs_sigma] [string match *continuous/models_global.spice [dict get $s file]] \
        [regexp {vary sw_vth0_sky130_fd_pr__nfet_01v8_mc\s+dist=gauss\s+std=0.006} \
             [lindex [split [slurp [dict get $s file]] \n] [dict get $s line]-1]] \
        [expr {[llength $st] > 20}]
} -result {0.006 1 1 1}

test mc-2 {percent sigmas are relative to the nominal; lnorm ones are listed as skipped} -body {
    set s [lindex [lmap x [tame::mc::stats] {expr {[dict get $x name] eq "sw_sky130_fd_pr__res_high_po_rs" ? $x : [continue]}}] 0]
    list [dict get $s nominal] [format %.4g [dict get $s abs_sigma]] \
         [expr {"sw_rcvia" in [lmap x [tame::mc::skipped] {dict get $x name}]}]
} -result {325.0 11.38 1}

test mc-3 {dies are reproducible from the seed, and a longer run extends a shorter one} -body {
    set a [tame::mc::dies 5 7]
    set b [tame::mc::dies 5 7]
    set c [tame::mc::dies 3 7]
    set d [tame::mc::dies 5 8]
    list [expr {$a eq $b}] [expr {[lrange $a 0 2] eq $c}] [expr {$a ne $d}]
} -result {1 1 1}

test mc-4 {control lines: alterparam per parameter, seed, reset} -body {
    set t [tame::mc::control_lines {sw_polycd 1e-9 sw_nldd 1.01} 42]
    list [regexp -all {alterparam} $t] [regexp {setseed 42\nreset\n$} $t] \
         [regexp {\.param sw_polycd = } [tame::mc::param_lines]]
} -result {2 1 1}

test mc-5 {two runs with the same seed give bit-identical figures; another seed does not} -body {
    set figs {gain_db gbw pm offset}
    set a [tame::mc::run $ex $exs 4 3 -figures $figs -quiet 1 -id mctest_a]
    set b [tame::mc::run $ex $exs 4 3 -figures $figs -quiet 1 -id mctest_b]
    set c [tame::mc::run $ex $exs 4 4 -figures $figs -quiet 1 -id mctest_c]
    set s [tame::mc::summary $a offset]
    list [expr {$a eq $b}] [expr {$a ne $c}] [expr {[dict get $s sigma] > 1e-4}] \
         [expr {[llength [lsort -unique [lmap r $a {dict get $r gbw}]]] == 4}]
} -result {1 1 1 1}

test mc-6 {D2D only varies the die; mismatch only leaves the offset mean near the nominal} -body {
    set figs {gbw offset}
    set nom [tame::bench::measure $ex $exs tt 27 $figs]
    set d2d [tame::mc::run $ex $exs 4 5 -figures $figs -mm 0 -quiet 1 -id mctest_d]
    set s [tame::mc::summary $d2d offset]
    set g [tame::mc::summary $d2d gbw]
    # without mismatch the offset is the systematic one of every die (sub-mV)
    list [expr {[dict get $s sigma] < 2e-4}] [expr {[dict get $g sigma] > 0}] \
         [expr {abs([dict get $g mean] / [dict get $nom gbw] - 1) < 0.15}]
} -result {1 1 1}

test mc-7 {a 3-sigma D2D die lands near the ss and ff corners (core nfet and pfet, ln I)} -body {
    set r [tame::mc::device_spread 64 1]
    set out {}
    foreach dev {nfet_01v8 pfet_01v8} {
        set v [dict get $r $dev]
        set l [lmap x [dict get $v dies] {dict create i [expr {log($x)}]}]
        set s [tame::mc::summary $l i]
        set zs [expr {(log([dict get $v ss]) - [dict get $s mean]) / [dict get $s sigma]}]
        set zf [expr {(log([dict get $v ff]) - [dict get $s mean]) / [dict get $s sigma]}]
        lappend out [expr {$zs < -2 && $zs > -5.5 && $zf > 2 && $zf < 5.5 ? "ok" : "$dev ss $zs ff $zf"}]
    }
    set out
} -result {ok ok}

test mc-8 {bad die count or seed: one clear error} -body {
    list [catch {tame::mc::dies 0 1} m1] [string match "*die count*" $m1] \
         [catch {tame::mc::dies 3 x} m2] [string match "*seed*" $m2]
} -result {1 1 1 1}

cleanupTests
