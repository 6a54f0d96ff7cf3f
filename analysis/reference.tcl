# The ideal current reference (analysis only: ideal VTH0 source and ideal
# non-inverting amplifier, a kit nfet_01v8 as Mn0, one 2 um finger (the fits' unit), at VDS 1.0 V): Iref's box TC
# over -20..80 C against R1/R2 and Mn0's length, at every corner; the ratio
# that zeroes it, beside the formula R1/R2 = (alpha/m - 1) kappa T / VTH0 from
# the fits (m = 1.5 as the documents give it, and the data's m).
#   tclsh analysis/reference.tcl
source [file join [file dirname [info script]] common.tcl]

# y at x by linear interpolation on a grid, "n/a" outside it, formatted.
proc interp_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} { return "off-grid" }
    set v [cross $ys $xs $x]
    return [expr {$v eq "" ? "n/a" : [format %.3f $v]}]
}

main reference {
    set dir [analysis_dir reference]
    set temps {-20 0 27 55 80}
    set lengths {0.15 0.5 1 2 4}
    set ratios {}
    for {set i -10} {$i <= 30} {incr i} { lappend ratios [expr {$i * 0.01}] }
    set decks {}
    foreach c [tame::pdk::corners] {
        set v {}
        foreach l $lengths {
            set f [tame::fits::device nfet_01v8 $c $l]
            set fit($c,$l) $f
            dict set v $l [dict get $f vth0]
        }
        lappend decks [tame::chain::reference_deck [file join $dir ref_$c.sp] -corner $c \
                           -temps $temps -lengths $lengths -ratios $ratios -vth0 $v]
    }
    tame::ngspice::run $decks -label reference
    say "== ideal reference: Iref box TC (%/C, -20..80 C) of Mn0 at VREF = (1 + R1/R2) VTH0"
    say "   r0 = the simulated R1/R2 of zero TC; formula with m = 1.5 (doc) and m data"
    say [format "%-5s %-3s %8s %8s %8s | %9s %10s %10s | %s" L corner r0 "f(m1.5)" "f(mdat)" \
             "TC@r0" "TC@f(1.5)" "TC@f(mdat)" "Iref@r0, VREF@r0"]
    foreach l $lengths {
        set li [lsearch $lengths $l]
        foreach c [tame::pdk::corners] {
            set m [tame::chain::read_res [file join $dir ref_$c.sp]]
            # signed TC per ratio: (I(80) - I(-20)) / (mean * 100 C), and the box TC
            set signed {}; set box {}
            for {set ri 0} {$ri < [llength $ratios]} {incr ri} {
                set is [lmap ti {0 1 2 3 4} {dict get $m iref_l${li}_r${ri}_t$ti}]
                lappend signed [expr {100.0 * ([lindex $is end] - [lindex $is 0]) / ([tame::chain::mean $is] * 100.0)}]
                lappend box [tame::chain::tc_box $temps $is]
                set cur($ri) $is
            }
            set r0 [cross $ratios $signed 0.0]
            set f $fit($c,$l)
            set rf [dict get $f r_ratio]; set rm [dict get $f r_ratio_mdata]
            set tcf [interp_at $ratios $box $rf]; set tcm [interp_at $ratios $box $rm]
            if {$r0 ne ""} {
                set i0 [expr {int(round(($r0 + 0.10) / 0.01))}]
                set ir0 [lindex $cur($i0) 2]
                set line [format "%-5s %-3s %8.4f %8.4f %8.4f | %9s %10s %10s | %6.2f uA/um, %.3f V" $l $c $r0 $rf $rm \
                              [interp_at $ratios $box $r0] $tcf $tcm [expr {$ir0 * 1e6 * 0.5}] [expr {(1 + $r0) * [dict get $f vth0]}]]
                set r0s($c,$l) $r0
            } else {
                set line [format "%-5s %-3s %8s %8.4f %8.4f | %9s %10s %10s" $l $c "none" $rf $rm "" $tcf $tcm]
            }
            say $line
        }
    }
    say "(Iref column: per um of Mn0 width (one 2 um finger), at the zero-TC ratio, 27 C)"
}

