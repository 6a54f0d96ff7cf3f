# Every row of the specification table in its short form, in one check run
# of every block and the compensator (tame::check::run): the amplifiers at
# the short form's five points and over 10 dies, the compensator's rows
# (tame/compensator.tcl: chain delay over five temperatures at every corner,
# line at tt -20, fs -20 and ff 80 C, VDD range, a 10-die fixed-seed Monte
# Carlo against the uncompensated chain on the same dies, start-up with 1 us
# and 1 ms ramps). Each result is held against the list of figures not yet
# met (specs/unmet.tcl): a FAIL or NOT RUN must be listed, a listed row must
# still fail, so the list cannot go stale. Then the two planted faults issue
# 5 asks CI to catch. The long form is `make signoff`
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

# Planted faults (on copies of the parts): the row each must fail, judged by
# the table's own limit, while the clean netlist passes that row above.
proc table_row {id} {
    foreach r [tame::check::table] { if {[dict get $r id] eq $id} { return $r } }
    error "no row $id"
}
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
