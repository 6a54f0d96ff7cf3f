# The whole compensator (tame/compensator.tcl): its netlist is put together
# from its parts and holds no ideal element, and its area row waits for a
# drawn layout (an estimate is not a measurement). Its rows and planted faults
# are in tests/rows.test.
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

test comp-4 {the area row waits for the drawn block: no value from an estimate, the estimate only in its note} -body {
    set a [tame::comp::area [tame::comp::netlist_file] tame_compensator]
    set f [tame::comp::area_figure [tame::comp::bench_view]]
    list [expr {$a > 0.005 && $a < 0.5}] [dict get $f value] \
         [string match "*no drawn layout*[format %.4f $a] mm\u00b2*not a measurement*" [dict get $f note]]
} -result {1 {} 1}

cleanupTests
