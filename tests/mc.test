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

test mc-4 {control lines: alterparam of every drawn shift (0 where the die has none), seed, reset} -body {
    set t [tame::mc::control_lines {sw_polycd 1e-9 sw_nldd 0.01} 42]
    list [expr {[regexp -all {alterparam d2d_sw_\w+ = } $t] == [llength [tame::mc::stats]]}] \
         [regexp {alterparam d2d_sw_polycd = 1e-09\n} $t] [regexp {alterparam d2d_sw_activecd = 0\n} $t] \
         [regexp {setseed 42\nreset\n$} $t] \
         [catch {tame::mc::control_lines {sw_nokit 1}} m] [string match "*sw_nokit*not a drawn*" $m]
} -result {1 1 1 1 1 1}

test mc-4b {the derived library: a file per section, every drawn switch reads its d2d_ shift, the kit's files by path} -body {
    set kit [file dirname [tame::pdk::lib]]
    set out {}
    foreach sec {tt tt_mm ff ff_mm ss ss_mm sf sf_mm fs fs_mm} {
        set lib [tame::mc::derived_lib $sec]
        set t [slurp $lib]
        lappend out [list $sec [string match [file join $::root build models *] $lib] \
            [regexp -all -line {^\.lib \w+$} $t] [regexp -line "^\\.lib $sec\$" $t] \
            [regexp -line "^\\.include [string map {. \\.} $kit]/continuous/models_fet\\.spice\$" $t] \
            [regexp -all -line {^\.param d2d_sw_polycd = 0$} $t]]
    }
    set pf [file join [file dirname [tame::mc::derived_lib ff]] continuous_parameters_fet_ff.spice]
    list [lsort -unique [lmap x $out {lrange $x 1 end}]] [llength $out] \
         [regexp -line {^\.param sw_polycd = \{\(0\.0\+corner_factor\*-5\.5e-09\)\+d2d_sw_polycd\}$} [slurp $pf]] \
         [catch {tame::mc::derived_lib nokit} m] [string match "*no derived section 'nokit'*" $m] \
         [string match {.lib *sky130_d2d_ss_mm.lib.spice ss_mm} [tame::mc::lib_line ss 1]]
} -result {{{1 1 1 1 1}} 10 1 1 1 1}

# What each draw moves (issue 14): on the derived library, a draw of poly CD
# lengthens the channel by twice itself (the nfet's current equals the
# nominal device's at L + 2 dl), active CD narrows it by twice itself, the
# sheet draw scales a res_high_po segment's body (the difference of two
# lengths) by (rs + d) / rs, the MiM draw a tile's capacitance by
# (ca + d) / ca, and each FET family's vth0 draw moves its threshold by the
# kit's factor (its models add sw_vth0_*_mc into the threshold with a gain
# of about 2-3: +20 mV moved the nfet_01v8 by +47 mV) and in the draw's
# sense, the same either way. Before the derived library, a CD, sheet or
# MiM draw changed nothing (32.889 uA with sw_polycd 0 or 20 nm).
test mc-9 {each die-to-die draw moves what it should, by the expected amount} -body {
    set rs [dict get [lindex [lmap x [tame::mc::stats] {expr {[dict get $x name] eq "sw_sky130_fd_pr__res_high_po_rs" ? $x : [continue]}}] 0] nominal]
    set ca [dict get [lindex [lmap x [tame::mc::stats] {expr {[dict get $x name] eq "sw_cap_mim_ca" ? $x : [continue]}}] 0] nominal]
    set fams {nfet_01v8 nfet_01v8_lvt nfet_01v8_nat pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt}
    set dies [list {} {sw_polycd 5e-9} {sw_activecd 15e-9} [list sw_sky130_fd_pr__res_high_po_rs [expr {0.035 * $rs}]] \
                  [list sw_cap_mim_ca [expr {0.027 * $ca}]]]
    foreach f $fams { lappend dies [list sw_vth0_sky130_fd_pr__${f}_mc 0.02] [list sw_vth0_sky130_fd_pr__${f}_mc -0.02] }
    set r [tame::mc::probe $dies -dl 5e-9 -dw 15e-9]
    set nom [lindex $r 0]
    set out {}
    # poly CD: I(+5 nm) = I(nominal, L + 10 nm) to 0.5 %, and 4 % below the nominal
    set p [lindex $r 1]
    lappend out [expr {abs([dict get $p in] / [dict get $nom in_l] - 1) < 0.005
                       && [dict get $p in] < 0.97 * [dict get $nom in]}]
    # active CD: I(+15 nm) = I(nominal, W - 30 nm) to 0.5 %
    set a [lindex $r 2]
    lappend out [expr {abs([dict get $a in] / [dict get $nom in_w] - 1) < 0.005
                       && [dict get $a in] < 0.985 * [dict get $nom in]}]
    # sheet: +3.5 % on the body to 1e-4
    set s [lindex $r 3]
    set k [expr {([dict get $s r20] - [dict get $s r10]) / ([dict get $nom r20] - [dict get $nom r10])}]
    lappend out [expr {abs($k - 1.035) < 1e-4}]
    # MiM: +2.7 % to 1e-4
    lappend out [expr {abs([dict get [lindex $r 4] cmim] / [dict get $nom cmim] - 1.027) < 1e-4}]
    # vth0 of each family: 1..3.5 x the draw, nfet up and pfet magnitude down
    # for a positive draw, symmetric to 10 %
    set i 5
    foreach f $fams {
        set q [expr {$f eq "nfet_01v8_nat" ? "vth_nfet_03v3_nvt" : "vth_$f"}]
        set up [expr {[dict get [lindex $r $i] $q] - [dict get $nom $q]}]
        set dn [expr {[dict get [lindex $r [incr i]] $q] - [dict get $nom $q]}]
        incr i
        set sg [expr {[string match n* $f] ? 1 : -1}]
        set g [expr {$sg * $up / 0.02}]
        lappend out [expr {$g > 1 && $g < 3.5 && abs($up + $dn) < 0.1 * abs($up) ? "ok" : "$f $up $dn"}]
    }
    set out
} -result {1 1 1 1 ok ok ok ok ok ok}

test mc-10 {a fixed seed gives bit-identical dies, mismatch included; another seed does not} -body {
    set d1 [tame::mc::dies 3 11]
    set a [tame::mc::probe $d1 -mm 1 -seed 5 -dir [file join $::scratch mcprobe_a]]
    set b [tame::mc::probe [tame::mc::dies 3 11] -mm 1 -seed 5 -dir [file join $::scratch mcprobe_b]]
    set c [tame::mc::probe [tame::mc::dies 3 12] -mm 1 -seed 6 -dir [file join $::scratch mcprobe_c]]
    list [expr {$a eq $b}] [expr {$a ne $c}] \
         [expr {[llength [lsort -unique [lmap x $a {dict get $x in}]]] == 3}]
} -result {1 1 1}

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
