# Every row of the specification table in its short form, in one check run
# of every block and the compensator (tame::check::run): the amplifiers at
# the short form's five points and over 10 dies, the compensator's rows
# (tame/compensator.tcl: chain delay over five temperatures at every corner,
# line at tt -20, fs -20 and ff 80 C, VDD range, a 10-die fixed-seed Monte
# Carlo against the uncompensated chain on the same dies, start-up with 1 us
# and 1 ms ramps). Each result is held against the list of figures not yet
# met (specs/unmet.tcl): a FAIL or NOT RUN must be listed, a listed row must
# still fail, so the list cannot go stale. The TC row's corner figures are
# held against an independent bench (tests/indep_tc.tcl). Then the two
# planted faults issue 5 asks CI to catch. The long form is `make signoff`
# (docs/signoff/*.md).
source [file join [file dirname [info script]] common.tcl]

set fdir [file join $::scratch rows]
file delete -force $fdir
file mkdir $fdir

# The short form of every row, on the netlists as they stand.
set res [tame::check::run -quiet 1 -benchroot [file join $fdir bench]]
set text [dict get $res text]
tame::write_atomic [file join $fdir check.txt] $text\n
set stale [tame::unmet::stale $res]
set listed [lmap r [tame::unmet::read] {tame::unmet::label $r}]

test rows-covered {the run covered every block of the release} -body {
    lsort [dict get $res covered]
} -result [lsort [tame::release::blocks]]

test rows-unmet {every FAIL and NOT RUN is in specs/unmet.tcl, and every row listed there still fails} -body {
    dict get $stale problems
} -result {}

test rows-unmet-judged {every row of specs/unmet.tcl was judged by this run or by the views} -body {
    lmap l $listed {expr {$l in [dict get $stale judged] ? [continue] : $l}}
} -result {}

test rows-amps-points {every amplifier row was measured at every short-form point and over the dies} -body {
    set want [concat [lmap p [tame::bench::ci_points] {join $p /}] mc]
    set bad {}
    dict for {name b} [dict get $res blocks] {
        foreach r [dict get $b rows] {
            set got [dict keys [dict get $r results]]
            if {[lsort $got] ne [lsort $want] && "[dict get $r id]/$name/-" ni $listed} {
                lappend bad "[dict get $r id]/$name: $got"
            }
        }
    }
    set bad
} -result {}

# Each compensator row: measured, and PASS unless the list names where it fails.
foreach r [dict get $res comp] {
    set id [dict get $r id]
    test comp-row-$id "compensator row $id is measured, and PASSes where the list does not say otherwise" -body {
        set where [lmap l $listed {expr {[string match "$id/compensator/*" $l] ? [lindex [split $l /] 2] : [continue]}}]
        set fails [lmap {p x} [dict get $r points] {expr {[lindex $x 1] eq "FAIL" ? $p : [continue]}}]
        if {[dict get $r result] eq "NOT RUN"} { set fails - }
        list [expr {[dict get $r result] eq "PASS" || [llength $where]}] [lsort $fails] \
             [expr {[dict get $r result] eq "NOT RUN" || [string is double -strict [dict get $r value]]}]
    } -result [list 1 [lsort [lmap l $listed {expr {[string match "$id/compensator/*" $l] ? [lindex [split $l /] 2] : [continue]}}]] 1]
}

test rows-tc-every-corner {the TC row is judged at every corner; its figure is the worst, tt printed beside it} -body {
    set r [lsearch -inline -index 1 [lmap r [dict get $res comp] {list x [dict get $r id] $r}] chain_tc]
    set r [lindex $r 2]
    set pts [dict get $r points]
    set worst [tcl::mathfunc::max {*}[lmap {p x} $pts {lindex $x 0}]]
    list [lsort [dict keys $pts]] [expr {[dict get $r value] == $worst}] \
         [regexp -line {^\s+worst at \w+; tt [0-9.]+ %/\u00b0C; 5 temps; } $text]
} -result [list [lsort [tame::pdk::corners]] 1 1]

# The TC row's figures against an independent bench (tests/indep_tc.tcl:
# physical start-up instead of the operating-point search, the chain on the
# other edge and window, on fixed supplies), on the netlist the check ran.
# Measured (2026-12-16): tool 0.082 / 0.494 / 0.054 / 0.106 / 0.778, bench
# 0.090 / 0.509 / 0.056 / 0.111 / 0.799 %/C at tt ff ss sf fs; the edge and
# window make its delays 3-4 % shorter, most at the hot end. 15 % + 0.005
# %/C catches a factor of 2 at every corner (tt: 0.082 against 0.164).
source [file join [file dirname [info script]] indep_tc.tcl]
proc table_row {id} {
    foreach r [tame::check::table] { if {[dict get $r id] eq $id} { return $r } }
    error "no row $id"
}
set ind [indep::tc [tame::pdk::corners] [file join $fdir indep] [file join [tame::comp::bench_dir] compensator.spice]]
set tcrow [lindex [lsearch -inline -index 1 [lmap r [dict get $res comp] {list x [dict get $r id] $r}] chain_tc] 2]
proc near {a b} { expr {abs($a - $b) <= 0.15 * max(abs($a), abs($b)) + 0.005} }

test rows-tc-near-edge {the agreement gate: just inside passes, just past fails, a factor of 2 fails at every corner's figure} -body {
    # b above a: tolerance 0.15 b + 0.005, so b = (a + 0.005) / 0.85 is the edge
    set a 0.1
    set edge [expr {($a + 0.005) / 0.85}]
    set out [list [near $a [expr {$edge * 0.9999}]] [near $a [expr {$edge * 1.0001}]]]
    foreach c [tame::pdk::corners] {
        set v [lindex [dict get $tcrow points $c] 0]
        lappend out [near $v [expr {2 * $v}]] [near $v [expr {$v / 2}]]
    }
    list {*}[lrange $out 0 1] [lsort -unique [lrange $out 2 end]]
} -result {1 0 0}

test rows-tc-independent {the TC of every corner agrees with an independent bench, and so does its verdict} -body {
    set bad {}
    set lim [dict get [table_row chain_tc] limit]
    foreach c [tame::pdk::corners] {
        set a [lindex [dict get $tcrow points $c] 0]
        set b [dict get $ind $c tc]
        if {![near $a $b] || (($a > $lim) != ($b > $lim))} { lappend bad [format "%s: %.4f against %.4f" $c $a $b] }
    }
    set bad
} -result {}

test rows-tc-independent-worst {the row's figure is the independent bench's worst corner, not another} -body {
    set worst [lindex [lsort -real -stride 2 -index 1 [concat {*}[lmap {c x} $ind {list $c [dict get $x tc]}]]] end-1]
    list [near [dict get $tcrow value] [dict get $ind $worst tc]] [string match "worst at $worst;*" [dict get $tcrow note]]
} -result {1 1}

test rows-tc-independent-supplies {the chain bench's VDD and VNW, from its operating-point search, are the physical start-up's to 2 mV} -body {
    set bad {}
    set seen {}
    foreach deck [lsearch -all -inline -regexp $tame::comp::last_decks {chain_\d+_\w+\.sp$}] {
        set r [tame::chain::results $deck]
        regexp {chain_\d+_(\w+)\.sp$} $deck -> c
        if {[dict size [dict get $r vdd]] != [llength $indep::temps]} continue
        foreach i [lsort -integer [lmap k [dict keys [dict get $r vdd]] {lindex $k 0}]] s [dict get $ind $c supplies] {
            lassign $s vdd vnw
            set dv [expr {abs([dict get $r vdd [list $i 0 0]] - $vdd)}]
            set dw [expr {abs([dict get $r vpb [list $i 0 0]] - $vnw)}]
            if {$dv > 2e-3 || $dw > 2e-3} { lappend bad [format "%s t%d: VDD %.1f mV, VNW %.1f mV apart" $c $i [expr {$dv * 1e3}] [expr {$dw * 1e3}]] }
        }
        lappend seen $c
    }
    list $bad [lsort $seen]
} -result [list {} [lsort [tame::pdk::corners]]]

# Planted faults (on copies of the parts): the row each must fail, judged by
# the table's own limit, while the clean netlist passes that row above.
proc fault_figures {kind benches} {
    set d [file join $::fdir $kind]
    set over [tame::comp::plant $kind $d]
    set nl [tame::comp::write [file join $d compensator.spice] $over]
    return [tame::comp::figures 0 -file $nl -benches $benches -dir [file join $d bench] -quiet 1]
}

test comp-fault-r1 {one R1 segment dropped: the TC row fails} -body {
    set f [fault_figures r1_drop tc]
    # the tt deck alone: the clean netlist passes there (the corners that
    # fail without a fault are in specs/unmet.tcl)
    set v [dict get $f tc_pct_per_c points tt]
    set clean [lindex [lsearch -inline -index 1 [lmap r [dict get $res comp] {list x [dict get $r id] $r}] chain_tc] 2]
    list [lindex [tame::check::judge [table_row chain_tc] $v] 0] [lindex [dict get $clean points tt] 1]
} -result {FAIL PASS}

test comp-fault-clamp {the well clamp removed: the forward-bias row fails} -body {
    # tt 27 C, 1 us ramp: without the clamp the well amplifier's sink holds
    # VPB ~0.9 V under VDD in steady state (blocks/compensator/loop.md)
    set f [fault_figures no_clamp startup1]
    set v [dict get $f nwell_fwd_bias value]
    list [lindex [tame::check::judge [table_row well_fwd_bias] $v] 0] [regexp -line {^\s+well_fwd_bias\s.*\sPASS\s} $text]
} -result {FAIL 1}

cleanupTests
