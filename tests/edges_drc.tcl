# tests/edges_drc.tcl -- the two DRC decks at the edge of four spacing rules
# (issue 13), sourced by tests/edges.test after tests/common.tcl.
#
# cells/edges.tcl draws, for capm.2a, m1.2, poly.2 and difftap.3, two
# shapes exactly at the rule ("at") and one 5 nm grid step closer
# ("under"), otherwise legal (widths, enclosures, met1 tied to a via, diff
# beside a contacted p-tap), and runs them through Magic drc(full) and
# KLayout sky130A_mr.drc (feol beol offgrid floating_met) as cells/check.tcl
# does.  At the rule both decks must be clean; under it both must report
# that rule and nothing else.  The values come from the kit's decks; the
# drawn spacing is read back from each GDS.  A control (the met1 pair
# without its vias) shows that the floating-metal checks are on.
# Writes build/tests/edges_drc/.  One Magic draw, one extraction, one DRC
# run and 9 KLayout runs: about 20 s on 2 cores.

source [file join $::root cells edges.tcl]

set edges_drc_out [file join $::scratch edges_drc]
file delete -force $edges_drc_out
set EDGES [tame::edges::run $edges_drc_out [expr {[info exists ::env(TAME_JOBS)] ? $::env(TAME_JOBS) : 2}]]

# The values the rules of issue 13 name (sky130 periphery rules, um).
set edges_want {capm.2a 0.84 m1.2 0.14 poly.2 0.21 difftap.3 0.27}

test edges-drc-values "the kit's Magic tech and KLayout deck state the four spacings as the rules do" -body {
    set v [tame::edges::rule_values]
    set bad {}
    dict for {r want} $edges_want {
        foreach deck {magic klayout} {
            set got [dict get $v $r $deck]
            if {$got eq "" || abs($got - $want) > 1e-9} { lappend bad "$r $deck $got (want $want)" }
        }
    }
    set bad
} -result {}

test edges-drc-deck "KLayout runs the full sky130A_mr deck: feol, beol, offgrid and floating_met on" -body {
    set c [tame::cellcheck::klayout_cmd x.gds x.lyrdb]
    list [file tail [lindex $c [expr {[lsearch -exact $c -r] + 1}]]] \
         [lmap k {feol beol offgrid floating_met} {expr {"$k=true" in $c}}]
} -result {sky130A_mr.drc {1 1 1 1}}

test edges-drc-tools "every tool process of the edge run exited 0" -body {
    set bad {}
    dict for {k rc} [dict get $EDGES rc] { if {$rc} { lappend bad $k } }
    set bad
} -result {}

dict for {e_rule e_want} $edges_want {
    set e_at [tame::edges::cell $e_rule at]
    set e_under [tame::edges::cell $e_rule under]
    set e_mtag [dict get $tame::edges::rules $e_rule magic]

    test edges-drc-$e_rule-drawn "$e_rule: the GDS holds two shapes $e_want um apart (at) and [expr {$e_want - 0.005}] um apart (under)" -body {
        lmap c [list $e_at $e_under] {
            set r [dict get $EDGES cells $c]
            format "%d %.3f" [dict get $r gds_shapes] [dict get $r gds_space]
        }
    } -result [list [format "2 %.3f" $e_want] [format "2 %.3f" [expr {$e_want - 0.005}]]]

    test edges-drc-$e_rule-at-magic "$e_rule: two shapes at $e_want um, Magic drc(full) reports nothing" -body {
        set r [dict get $EDGES cells $e_at]
        list [dict get $r magic] [dict get $r magic_rules]
    } -result {0 {}}

    test edges-drc-$e_rule-at-klayout "$e_rule: two shapes at $e_want um, KLayout sky130A_mr reports nothing" -body {
        set r [dict get $EDGES cells $e_at]
        list [dict get $r klayout] [dict get $r kl_rules]
    } -result {0 {}}

    test edges-drc-$e_rule-under-magic "$e_rule: one grid step closer, Magic drc(full) reports $e_mtag and nothing else" -body {
        set r [dict get $EDGES cells $e_under]
        list [expr {[dict get $r magic] > 0}] [dict keys [dict get $r magic_rules]]
    } -result [list 1 $e_mtag]

    test edges-drc-$e_rule-under-klayout "$e_rule: one grid step closer, KLayout reports $e_rule and nothing else" -body {
        set r [dict get $EDGES cells $e_under]
        list [expr {[dict get $r klayout] > 0}] [dict keys [dict get $r kl_rules]]
    } -result [list 1 $e_rule]
}

test edges-drc-floating "control: the met1 pair at m1.2 without its vias is floating met1 to KLayout (m1.x), so the m1.2 cells need their vias" -body {
    set r [dict get $EDGES cells [tame::edges::cell m1.2 floating]]
    list [dict keys [dict get $r kl_rules]] [dict get $r magic]
} -result {m1.x 0}

test edges-drc-summary "the edge run's summary says PASS" -body {
    string match "*RESULT PASS*" [slurp [file join $edges_drc_out summary.txt]]
} -result 1
