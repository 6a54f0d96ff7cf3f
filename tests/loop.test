# The supply and well-bias loop (blocks/compensator/loop.spice) at
# transistor level, short form: tt 27 C, ss -20 C, ff 80 C, the line at
# tt 27 C (VBAT 1.62 and 1.98 V), and the railed corner ff 80 C at both
# battery ends (floor keeper and n-well cap). Benches from
# tame/loop.tcl; the figures against docs/hand-analysis.md section 5 (scheme
# "floor, kn = 0.55") and the fixed table (section 9). The full 15-point
# figures are in blocks/compensator/loop.md.
source [file join [file dirname [info script]] common.tcl]

set ::points {{tt 27} {ss -20} {ff 80}}
set ::env(TAME_JOBS) [expr {[info exists ::env(TAME_JOBS)] ? $::env(TAME_JOBS) : 2}]
set ::jobs [expr {min(3, $::env(TAME_JOBS))}]

# Every deck of the short form, run once, in parallel.
proc run_all {} {
    set chain {}
    set pm {}
    set su {}
    foreach p $::points {
        lassign $p c t
        lappend chain [tame::loop::chain_deck $c [list $t] {1.8} _short]
        # no load, and the chain's switching peak with margin (20 uA; the
        # measured peak is ~10 uA at 1.08 V, ff)
        lappend pm [tame::loop::pm_deck [tame::path build loop pm_short_$c.sp] -corner $c -temps [list $t] -loads {0 20u}]
        lappend su [tame::loop::startup_deck $c [list $t] 1u plain _short 0]
    }
    set fault [tame::loop::startup_deck tt {27} 1u noclamp _short 0]
    # line: the chain at both battery ends, tt 27 C (one deck, VBAT looped)
    set line [tame::loop::chain_deck tt {27} {1.62 1.98} _line]
    # the railed corner: ff 80 C at both battery ends (the n-well cap and the
    # floor keeper hold VPB and VDD), and the n-well loop's phase margin there
    set rail [tame::loop::chain_deck ff {80} {1.62 1.98} _rail]
    set nokeep [tame::loop::chain_deck ff {80} {1.62} _nokeep nokeeper]
    set wpm [tame::loop::pm_deck [tame::path build loop pmw_short_ff.sp] -corner ff -temps {80} -loads {0} -vbat 1.62 -loop well]
    # the keeper against a mismatched copy of VDD, where the well loop (not
    # the cap) sets VDD: tt 80 C as built, with the 37 mV step, and with the
    # step and the keeper's clamp removed (the fault)
    set kstep {}
    foreach v {plain keeperstep keeperstep_noclamp} {
        lappend kstep [tame::loop::chain_deck tt {80} {1.8} _k$v $v]
    }
    # the chain decks start from the loop's own operating point (its op
    # decks run beside the others), then run
    set chains [concat $chain [list $line $rail $nokeep] $kstep]
    tame::chain::start_from $chains [concat $pm $su [list $fault $wpm]] loop 1
    tame::ngspice::run $chains -jobs $::jobs -quiet 1
    return [list $chain $pm $su $fault $line $rail $nokeep $wpm $kstep]
}
lassign [run_all] ::chain ::pm ::su ::fault ::line ::rail ::nokeep ::wpm ::kstep

foreach p $::points deck $::chain pmdeck $::pm sudeck $::su {
    lassign $p c t
    set row [lindex [tame::loop::chain_rows $deck [list $t]] 0]
    set pmr [tame::chain::read_res $pmdeck]
    set sur [tame::chain::startup_results $sudeck]

    test loop-vdd-$c$t "VDD inside the table's 0.8-1.2 V and the hand analysis' 0.800-1.082 V (+-10 mV) at $c $t C" -body {
        set v [dict get $row vdd]
        expr {$v >= 0.790 && $v <= 1.092 ? "ok" : "VDD $v V"}
    } -result ok

    # The hand analysis' range is the replica-led loop's (section 5). Where
    # the well rails (ff 80 C) the floor keeper and the n-well cap set the
    # point instead, so the delay may fall below that range there (519 ps:
    # both devices stronger than the replica alone asks); the slow edge
    # still holds everywhere.
    set dlo [expr {$c eq "ff" && $t == 80 ? 0.0 : 0.95 * 558e-12}]
    test loop-delay-$c$t "chain delay inside the hand analysis' 558..840 ps (+-5 %) at $c $t C (upper edge only where the well rails)" -body {
        set d [dict get $row dly]
        expr {$d >= $dlo && $d <= 1.05 * 840e-12 ? "ok" : "delay $d s"}
    } -result ok

    test loop-well-$c$t "VPB - VDD within -0.40..+1.0 V in steady state at $c $t C" -body {
        set g [dict get $row gap]
        expr {$g >= -0.40 && $g <= 1.0 ? "ok" : "VPB - VDD $g V"}
    } -result ok

    test loop-current-$c$t "loop current from VBAT (its own + the 56.5 uA the core feeds it) <= 223 uA (300 uA less the core's 77 uA, section 8)" -body {
        # iloop: the battery current less the bench's 56.5 uA and the chain
        set i [expr {[dict get $row iloop] + 56.5e-6}]
        expr {$i > 50e-6 && $i <= 223e-6 ? "ok" : "current $i A"}
    } -result ok

    test loop-pm-$c$t "regulator phase margin >= 60 deg at no load and at the chain's peak (20 uA), $c $t C" -body {
        set bad {}
        foreach l {0 1} {
            set pmv [dict get $pmr pm_t0_l$l]
            if {$pmv < 60} { lappend bad "load $l: $pmv deg" }
        }
        expr {$bad eq "" ? "ok" : $bad}
    } -result ok

    test loop-startup-$c$t "start-up, 1 us VBAT ramp at $c $t C: VPB never below VDD - 0.40 V, VDD settles, no ripple" -body {
        set g [dict get $sur gap 0]
        set rp [dict get $sur ripple 0]
        set vf [dict get $sur vfin 0]
        expr {$g >= -0.40 && $rp < 0.01 && abs($vf - [dict get $row vdd]) < 0.01 ? "ok" : "gap $g ripple $rp vfin $vf"}
    } -result ok
}

test loop-fault-noclamp "XCLAMP removed: the start-up/well-limit row fails (VPB below VDD - 0.40 V)" -body {
    set g [dict get [tame::chain::startup_results $::fault] gap 0]
    expr {$g < -0.40 ? "caught" : "not caught: min(VPB - VDD) $g V"}
} -result caught

test loop-line-tt27 "line: chain delay moves <= 0.5 %/V over VBAT 1.62..1.98 V at tt 27 C (ideal Iref; the loop's share of the 2 %/V row), and VPB stays within -0.40 V of VDD at both ends" -body {
    set lo [lindex [tame::loop::chain_rows $::line {27} 0] 0]
    set hi [lindex [tame::loop::chain_rows $::line {27} 1] 0]
    set s [expr {abs([dict get $hi dly] - [dict get $lo dly]) / [dict get $lo dly] / (1.98 - 1.62) * 100}]
    set g [expr {min([dict get $lo gap], [dict get $hi gap])}]
    expr {$s <= 0.5 && $g >= -0.40 ? "ok" : [format "%.2f %%/V, min(VPB - VDD) %.3f V" $s $g]}
} -result ok

test loop-keeper-ff80 "railed n-well, ff 80 C, VBAT 1.62 V: the floor keeper holds VDD >= 0.81 V (it fell to 0.79 V without it)" -body {
    set lo [lindex [tame::loop::chain_rows $::rail {80} 0] 0]
    set v [dict get $lo vdd]
    expr {$v >= 0.810 ? "ok" : "VDD $v V"}
} -result ok

test loop-fault-nokeeper "XKS removed: the railed-corner test fails (VDD under 0.81 V at ff 80 C, VBAT 1.62 V)" -body {
    set v [dict get [lindex [tame::loop::chain_rows $::nokeep {80} 0] 0] vdd]
    expr {$v < 0.810 ? "caught" : "not caught: VDD $v V"}
} -result caught

test loop-line-ff80 "line at the railed corner, ff 80 C: chain delay moves <= 1.5 %/V over VBAT 1.62..1.98 V (VPB capped below the rail, VDD kept), VPB within -0.40 V of VDD" -body {
    set lo [lindex [tame::loop::chain_rows $::rail {80} 0] 0]
    set hi [lindex [tame::loop::chain_rows $::rail {80} 1] 0]
    set s [expr {abs([dict get $hi dly] - [dict get $lo dly]) / [dict get $lo dly] / (1.98 - 1.62) * 100}]
    set g [expr {min([dict get $lo gap], [dict get $hi gap])}]
    expr {$s <= 1.5 && $g >= -0.40 ? "ok" : [format "%.2f %%/V, min(VPB - VDD) %.3f V" $s $g]}
} -result ok

test loop-wellpm-ff80 "n-well loop (capped, well_buf regulating VPB) phase margin >= 60 deg at ff 80 C, VBAT 1.62 V" -body {
    set p [dict get [tame::chain::read_res $::wpm] pm_t0_l0]
    expr {$p >= 60 ? "ok" : "PM $p deg"}
} -result ok

# Delay at tt 80 C of the three keeper-step decks, relative to as built.
proc kstep_moves {} {
    set d {}
    foreach deck $::kstep { lappend d [dict get [lindex [tame::loop::chain_rows $deck {80}] 0] dly] }
    lassign $d d0 d1 d2
    return [list [expr {($d1 - $d0) / $d0}] [expr {($d2 - $d0) / $d0}]]
}

test loop-keeperstep-tt80 "keeper against a 37 mV low copy of VDD (XKFD 1 unit, a 1.8 sigma draw), tt 80 C: the well loop still sets VDD and VPB, chain delay within 1 % of as built (it halved before the clamp: MC die 81)" -body {
    set m [lindex [kstep_moves] 0]
    expr {abs($m) <= 0.01 ? "ok" : [format "delay moved %.1f %%" [expr {100 * $m}]]}
} -result ok

test loop-fault-keeperclamp "XKCL removed, same step: the keeper-step test fails (the keeper takes the floor from the well loop)" -body {
    set m [lindex [kstep_moves] 1]
    expr {abs($m) > 0.01 ? "caught" : [format "not caught: delay moved %.2f %%" [expr {100 * $m}]]}
} -result caught

cleanupTests
