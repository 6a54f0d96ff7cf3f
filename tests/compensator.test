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

foreach id {comp_current comp_area comp_vdd_lo comp_vdd_hi chain_sigma chain_tc chain_line well_fwd_bias} {
    test comp-row-$id "compensator row $id is measured and PASSes (short form)" -body {
        regexp -line "^\\s+$id\\s.*\\sPASS\\s" $text
    } -result 1
}

test comp-check {the check of the compensator reports no FAIL and no NOT RUN row} -body {
    list [dict get $res fail] [dict get $res notrun]
} -result {0 0}

cleanupTests
