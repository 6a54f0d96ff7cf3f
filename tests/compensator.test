# The whole compensator (tame/compensator.tcl): its netlist is put together
# from its parts and holds no ideal element; its rows of the specification
# table pass in the check's short form; and the planted faults of the brief
# and of issue 5 are caught by the rows they must fail.
source [file join [file dirname [info script]] common.tcl]

set fdir [file join $::scratch compensator]
file delete -force $fdir
file mkdir $fdir

test comp-1 {the committed netlist is the one its parts give now} -body {
    set fresh [tame::comp::write [file join $fdir fresh.spice]]
    expr {[slurp $fresh] eq [slurp [tame::comp::netlist_file]]}
} -result 1

test comp-2 {every element of the netlist is a kit device or one of its own subcircuits} -body {
    set subs [tame::comp::subckts [tame::comp::netlist_file]]
    set bad {}
    dict for {name lines} $subs {
        foreach l $lines {
            set m [lsearch -inline -regexp [lrange [string tolower $l] 1 end] {^sky130_fd_pr__|^tame_|^(ref_amp|supply_amp|well_buf)$}]
            if {[string index [string tolower $l] 0] ne "x" || $m eq ""} { lappend bad "$name: $l" }
        }
    }
    list [dict exists $subs tame_compensator] $bad
} -result {1 {}}

test comp-3 {an ideal element planted in a part is refused, and nothing is written} -body {
    set out [file join $fdir planted.spice]
    set loop [file join $fdir loop_vcvs.spice]
    # a VCVS in the loop subcircuit, as a behavioural amplifier would be
    tame::write_atomic $loop [string map {".ends tame_loop" "eamp vdd vss vfl vss 1e4\n.ends tame_loop"} \
        [slurp [file join [tame::comp::dir] loop.spice]]]
    set code [catch {tame::comp::write $out [dict create loop $loop]} msg]
    list $code [string match "*loop_vcvs.spice:*eamp*ideal elements are not allowed*" $msg] [file exists $out]
} -result {1 1 0}

# The short form of the compensator rows, on the netlist as it stands.
set res [tame::check::run -blocks compensator -quiet 1]
set text [dict get $res text]
set fh [open [file join $fdir check.txt] w]; puts $fh $text; close $fh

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
    set f [fault_figures no_clamp startup]
    set v [dict get $f nwell_fwd_bias value]
    list [lindex [tame::check::judge [table_row well_fwd_bias] $v] 0] [regexp -line {^\s+well_fwd_bias\s.*\sPASS\s} $text]
} -result {FAIL 1}

cleanupTests
