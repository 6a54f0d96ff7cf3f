source [file join [file dirname [info script]] common.tcl]
# The reference core (tame/refcore.tcl): the netlist's R1/R2 is the formula's,
# the block holds no ideal element, and the short form of its benches (tt 27,
# ss -20, ff 80; TC at tt over -20/27/80 C; start-up at tt 27 C with the 1 us
# ramp; one R1 segment dropped; line sensitivity) meets the hand analysis'
# figures. Runtime about 1 minute with TAME_JOBS=3.

# Limits, from docs/hand-analysis.md: Iref TC at tt about 0.02-0.05 %/C
# (section 4), line <= 0.73 %/V of Iref (section 7), Iref 20.91 uA at tt 27 C
# (section 2; the mirror's unit quantisation is allowed 5 %). The line share
# was section 12's re-split, 1.5 %/V (section 7's 0.73 %/V was a planning
# share; the loop measured 0.14-0.39 %/V of its 0.67, and the chain row holds
# the sum). Issue 14's cascodes (XPAC, XNQC, the mirror's width; hand
# analysis section 14) brought the core to 0.60-0.76 %/V at every corner,
# about section 7's share: the test now holds 0.8 %/V, so the gain cannot
# slip back unseen.
set tc_max 0.05
set line_max 0.8
set iref_tol 0.05

set design [tame::refcore::build]
set nl [tame::refcore::netlist_file]
set text [slurp $nl]

# Segment counts as the netlist holds them.
proc count_segments {text prefix} { return [regexp -all -line "^XR${prefix}_\\d+ " $text] }

test refcore-ratio "the netlist's R1/R2 is the formula's value to the segment quantisation" -body {
    set r [dict get [tame::fits::reference tt] r_ratio_mdata]
    set n1 [count_segments $text r1]
    set n2 [count_segments $text r2]
    set real [expr {double($n1) / $n2}]
    # nearest realisable ratio with n1 segments: within half a step of R2
    set half [expr {($n1 / ($n2 - 0.5) - $n1 / ($n2 + 0.5)) / 2}]
    list $n1 [expr {abs($real - $r) <= $half}] [expr {$n2 == round($n1 / $r)}] \
        [expr {abs([dict get $design r_formula] - $r) < 1e-12}]
} -result {2 1 1 1}

test refcore-pure "the block holds only kit devices and ref_amp, pins in order" -body {
    set bad {}
    set inside 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[string match ".subckt *" $t]} { set pins [lrange $t 2 end]; set inside 1; continue }
        if {[string match ".ends*" $t]} { set inside 0; continue }
        if {!$inside || $t eq "" || [string index $t 0] eq "*"} continue
        set model [lindex [lsearch -inline -all -not -glob $t *=*] end]
        if {[string index $t 0] ne "X" || !([string match sky130_fd_pr__* $model] || $model eq "ref_amp")} { lappend bad $t }
    }
    list $pins $bad
} -result {{vbat vss ip_rep in_rep ib_sup ib_well ib_aux vfl} {}}

set fig [tame::refcore::figures $design -long 0]
set tt [dict get $fig dc tt 27 v180]

test refcore-iref "Iref at tt 27 C is 20.91 uA within the mirror's quantisation" -body {
    expr {abs([dict get $tt iref] / 20.91e-6 - 1) < $iref_tol}
} -result 1

test refcore-tc "Iref's box TC at tt over -20/27/80 C" -body {
    set tc [dict get $fig tt_tc tc]
    list [expr {$tc <= $tc_max}] [format %.4f $tc]
} -match glob -result {1 *}

test refcore-line "every output moves <= $line_max %/V of itself over VBAT 1.62..1.98 V at every short-form point" -body {
    set worst 0.0
    dict for {c cf} [dict get $fig corner] { set worst [expr {max($worst, [dict get $cf line])}] }
    list [expr {$worst <= $line_max}] [format %.2f $worst]
} -match glob -result {1 *}

test refcore-startup "from VBAT ramping 0 -> 1.8 V in 1 us with every node at 0 V, the outputs reach their DC values" -body {
    lmap s [dict get $fig startup] { tame::refcore::startup_ok $s [dict get $fig dc] }
} -result 1

test refcore-fault "one R1 segment dropped is caught: Iref's TC fails its limit and moves visibly" -body {
    set ok [dict get $fig tt_tc tc]
    set bad [dict get $fig fault tc]
    list [expr {$bad > $tc_max}] [expr {$bad - $ok > 0.02}] [format "%.4f -> %.4f" $ok $bad]
} -match glob -result {1 1 *}

test refcore-report "the report is generated from these figures" -body {
    set r [tame::refcore::report $design $fig]
    list [string match "*R1 = 2, R2 = [count_segments $text r2] unit segments*" $r] \
        [string match "*Iref TC at tt (-20/27/80 C): [format %.4f [dict get $fig tt_tc tc]]*" $r]
} -result {1 1}

cleanupTests
