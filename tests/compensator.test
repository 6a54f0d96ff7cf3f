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

# The sigma row's statistics (tame::comp::mc_seed_figures): its regression
# of ln(delay) on the draws and the bootstrap interval of the ratio, held
# against data whose answer is known. The synthetic delays are built from
# the dies' own draws: ln(d) = ln(700 ps) + sum of known slopes x (draw /
# sigma) + a known residual; the regression must give the slopes back, and
# a chain whose delay ignores a draw must show a slope of 0 there.
proc synth {dies slopes resid phase} {
    set sig [dict create]
    foreach s [tame::mc::stats] { dict set sig [dict get $s name] [dict get $s abs_sigma] }
    set k 0
    lmap die $dies {
        set l [expr {log(700e-12) + $resid * sin(7.3 * [incr k] + $phase)}]
        dict for {p b} $slopes { set l [expr {$l + $b * [dict get $die $p] / [dict get $sig $p]}] }
        expr {exp($l)}
    }
}

test comp-sigma-regression {the regression gives back the slopes a synthetic chain was built with; a draw the chain ignores gives 0} -body {
    set dies [tame::mc::dies 100 3]
    set fixed [synth $dies {sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc -0.25 sw_polycd 0.08 sw_vth0_sky130_fd_pr__nfet_01v8_mc 0.03} 0.0 0]
    set comp [synth $dies {sw_polycd -0.05 sw_vth0_sky130_fd_pr__nfet_01v8_mc 0.04} 0.0 1]
    set r [tame::comp::mc_seed_figures $fixed $comp $dies]
    set g [dict get $r regression]
    set out {}
    foreach p [dict get $g params] bf [dict get $g fixed slopes] bc [dict get $g comp slopes] {
        set want_f [expr {$p eq "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc" ? -0.25 : $p eq "sw_polycd" ? 0.08
                          : $p eq "sw_vth0_sky130_fd_pr__nfet_01v8_mc" ? 0.03 : 0.0}]
        set want_c [expr {$p eq "sw_polycd" ? -0.05 : $p eq "sw_vth0_sky130_fd_pr__nfet_01v8_mc" ? 0.04 : 0.0}]
        if {abs($bf - $want_f) > 1e-9 || abs($bc - $want_c) > 1e-9} { lappend out "$p: $bf $bc" }
    }
    list $out [expr {[dict get $g fixed r2] > 0.999999}] [expr {[dict get $g comp r2] > 0.999999}] \
        [tame::check::corrected -0.25 0.0065 0.012] [tame::check::corrected 0.078 -0.053 0.012] \
        [tame::check::corrected 0.032 0.024 0.012] [tame::check::corrected 0.03 0.04 0.012] \
        [tame::check::corrected 0.004 -0.011 0.012] [tame::check::corrected 0.004 -0.013 0.012] \
        [tame::check::corrected 0.03 0.011 0.012]
} -result {{} 1 1 yes {over (sign flipped)} partly no - added yes}

test comp-sigma-residual {the residual the regression reports is the one the synthetic chain carries} -body {
    set dies [tame::mc::dies 100 3]
    set fixed [synth $dies {sw_polycd 0.08} 0.04 0]
    set comp [synth $dies {sw_polycd 0.02} 0.07 1]
    set g [dict get [tame::comp::mc_seed_figures $fixed $comp $dies] regression]
    # sin(7.3 k + phase) over 100 dies has an rms of 1/sqrt(2)
    list [expr {abs([dict get $g fixed resid] / (0.04 / sqrt(2)) - 1) < 0.1}] \
         [expr {abs([dict get $g comp resid] / (0.07 / sqrt(2)) - 1) < 0.1}]
} -result {1 1}

test comp-sigma-interval {the ratio, its paired bootstrap interval around it, and its spread shrinking with the dies} -body {
    set out {}
    foreach n {20 100} {
        set dies [tame::mc::dies $n 4]
        set fixed [synth $dies {sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc -0.25} 0.02 0]
        set comp [synth $dies {sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc -0.0625} 0.02 1]
        set r [tame::comp::mc_seed_figures $fixed $comp $dies]
        set want [expr {[tame::chain::sigma_over_mu $comp] / [tame::chain::sigma_over_mu $fixed]}]
        lappend out [expr {[dict get $r ratio] == $want && [dict get $r lo] < $want && $want < [dict get $r hi]}]
        lappend w [expr {[dict get $r hi] - [dict get $r lo]}]
    }
    # a run is repeatable: the bootstrap has its own fixed generator seed
    set a [tame::comp::mc_seed_figures $fixed $comp $dies]
    lappend out [expr {[lindex $w 1] < [lindex $w 0]}] [expr {$a eq $r}] [dict exists [tame::comp::mc_seed_figures \
        [lrange $fixed 0 9] [lrange $comp 0 9] [lrange $dies 0 9]] regression]
} -result {1 1 1 1 0}

cleanupTests
