# The compensator's rows in their short form (tame/compensator.tcl: chain
# delay at tt over five temperatures, line at tt -20/27 C, fs -20 C and ff
# 80 C, VDD range at the extremes, a 10-die fixed-seed Monte Carlo against
# the uncompensated chain on the same dies, start-up with 1 us and 1 ms
# ramps), and the two planted faults issue 5 asks CI to catch. The long form
# is `make signoff` (docs/signoff/compensator.md). About 15 CPU-minutes.
source [file join [file dirname [info script]] common.tcl]

set fdir [file join $::scratch comp_rows]
file delete -force $fdir
file mkdir $fdir

# The short form of the compensator rows, on the netlist as it stands.
set res [tame::check::run -blocks compensator -quiet 1]
set text [dict get $res text]
tame::write_atomic [file join $fdir check.txt] $text\n

foreach id {comp_current comp_area comp_vdd_lo comp_vdd_hi chain_sigma chain_tc chain_line well_fwd_bias comp_startup} {
    test comp-row-$id "compensator row $id is measured and PASSes (short form)" -body {
        regexp -line "^\\s+$id\\s.*\\sPASS\\s" $text
    } -result 1
}

test comp-check {the check of the compensator reports no FAIL and no NOT RUN row} -body {
    list [dict get $res fail] [dict get $res notrun]
} -result {0 0}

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
    set v [dict get $f tc_pct_per_c value]
    list [lindex [tame::check::judge [table_row chain_tc] $v] 0] [regexp -line {^\s+chain_tc\s.*\sPASS\s} $text]
} -result {FAIL 1}

test comp-fault-clamp {the well clamp removed: the forward-bias row fails} -body {
    # tt 27 C, 1 us ramp: without the clamp the well amplifier's sink holds
    # VPB ~0.9 V under VDD in steady state (blocks/compensator/loop.md)
    set f [fault_figures no_clamp startup1]
    set v [dict get $f nwell_fwd_bias value]
    list [lindex [tame::check::judge [table_row well_fwd_bias] $v] 0] [regexp -line {^\s+well_fwd_bias\s.*\sPASS\s} $text]
} -result {FAIL 1}

cleanupTests
