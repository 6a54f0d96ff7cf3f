# The compensator rows' planted faults, each on copies of the parts
# (tame::comp::plant): the two issue 5 asks CI to catch (one R1 segment
# dropped: the TC row; the well clamp removed: the forward-bias row) and the
# sigma row's (issue 14: one pfet replica instead of sixteen). Each must fail
# its row, judged by the table's own limit, on the short form's bench of
# that row, where the clean netlist passes the same row: in the committed
# long form (docs/signoff/compensator.md, its rows and its TC at tt), and in
# the short form that tests/rows.test runs and holds against the list of
# figures not yet met. A file of their own, apart from rows.test: the two
# run at once in tests/all.tcl's two lanes, and the faults' single decks
# (the TC's tt deck, one start-up) would leave a core idle at rows.test's end.
source [file join [file dirname [info script]] common.tcl]

set fdir [file join $::scratch comp_faults]
file delete -force $fdir
file mkdir $fdir

proc table_row {id} {
    foreach r [tame::check::table] { if {[dict get $r id] eq $id} { return $r } }
    error "no row $id"
}

# The figures of the listed benches on the compensator with one fault
# planted.
proc fault_figures {kind benches} {
    set d [file join $::fdir $kind]
    set over [tame::comp::plant $kind $d]
    set nl [tame::comp::write [file join $d compensator.spice] $over]
    return [tame::comp::figures 0 -file $nl -benches $benches -dir [file join $d bench] -quiet 1]
}

# The clean netlist's verdict and figure of a row in the committed long
# form: {verdict figure note}.
proc long_row {id} {
    set f [tame::path docs signoff compensator.md]
    foreach line [split [slurp $f] \n] {
        set c [lmap x [split $line |] {string trim $x}]
        if {[lindex $c 1] eq $id} {
            return [list [string map {* {}} [lindex $c end-1]] [lindex $c 5] [lindex $c 6]]
        }
    }
    error "$f: no row $id"
}

test comp-fault-long-rows {the long form's clean netlist passes the sigma and forward-bias rows, and the TC row at tt (it fails at other corners, listed)} -body {
    set tt [regexp -inline {tt ([0-9.]+) %/} [lindex [long_row chain_tc] 2]]
    list [lindex [long_row chain_sigma] 0] [lindex [long_row well_fwd_bias] 0] \
        [lindex [tame::check::judge [table_row chain_tc] [lindex $tt 1]] 0]
} -result {PASS PASS PASS}

test comp-fault-r1 {one R1 segment dropped: the TC row fails at tt, where the clean netlist passes} -body {
    # the tt deck alone: the corners that fail without a fault are in
    # specs/unmet.tcl
    set f [fault_figures r1_drop tc]
    set v [dict get $f tc_pct_per_c points tt]
    lindex [tame::check::judge [table_row chain_tc] $v] 0
} -result FAIL

test comp-fault-rep1 {one pfet replica (fed one unit) instead of sixteen: the sigma row fails} -body {
    # a single W = 1 um hvt replica carries 15 % sigma of current mismatch,
    # which the loop copies onto every cell (docs/hand-analysis.md section 6)
    set f [fault_figures rep1 mc]
    lindex [tame::check::judge [table_row chain_sigma] [dict get $f sigma_ratio value]] 0
} -result FAIL

test comp-fault-clamp {the well clamp removed: the forward-bias row fails} -body {
    # tt 27 C, 1 us ramp: without the clamp the well amplifier's sink holds
    # VPB ~0.9 V under VDD in steady state (blocks/compensator/loop.md)
    set f [fault_figures no_clamp startup1]
    lindex [tame::check::judge [table_row well_fwd_bias] [dict get $f nwell_fwd_bias value]] 0
} -result FAIL

cleanupTests
