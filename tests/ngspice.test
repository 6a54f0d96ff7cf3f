source [file join [file dirname [info script]] common.tcl]
# The runner must turn every kind of ngspice trouble into an error naming the deck.

set dir [file join $::scratch ngspice]
file delete -force $dir
file mkdir $dir

proc deck {name body {footer 1}} {
    set d "* $name\n[tame::pdk::lib_line tt]\n$body\n.control\n"
    append d [dict get {ok {op
print v(g)
} bin {op
} meas {op
} conv {tran 1n 10n
} dead {op
quit
}} $name]
    if {$footer} { append d [tame::ngspice::footer] }
    append d ".endc\n.end\n"
    set f [file join $::dir $name.sp]
    tame::write_atomic $f $d
    return $f
}

set good "vg g 0 0.9\nxn d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\nvd d 0 0.9"

test ngspice-1 "a clean deck runs and leaves its log" -body {
    set logs [tame::ngspice::run [list [deck ok $good]] -quiet 1]
    string match "*v(g) = 9.0*" [slurp [lindex $logs 0]]
} -result 1

test ngspice-2 "a device out of its model bin is an error naming the deck" -body {
    set d [deck bin "vg g 0 0.9\nxn d g 0 0 sky130_fd_pr__nfet_01v8 W=0.1 L=0.15\nvd d 0 0.9"]
    catch {tame::ngspice::run [list $d] -quiet 1} m opts
    list [dict get $opts -errorcode] [string match "*bin.sp*out of its model bins*" $m]
} -result {{TAME USER} 1}

test ngspice-3 "a meas out of interval is an error, not a missing number" -body {
    set d [file join $dir meas.sp]
    tame::write_atomic $d "* meas\n$good\n[tame::pdk::lib_line tt]\n.control\ndc vg 0 1 0.5\nmeas dc x find v(g) at=5\n[tame::ngspice::footer].endc\n.end\n"
    catch {tame::ngspice::run [list $d] -quiet 1} m
    string match "*meas.sp*measurement*" $m
} -result 1

test ngspice-4 "a run that stops before its last command is an error" -body {
    catch {tame::ngspice::run [list [deck dead $good]] -quiet 1} m
    string match "*dead.sp*ended before its last command*" $m
} -result 1

test ngspice-5 "a syntax error (unknown subcircuit) is an error" -body {
    catch {tame::ngspice::run [list [deck ok "vg g 0 0.9\nxn d g 0 0 no_such_model W=1 L=0.15\nvd d 0 0.9"]] -quiet 1} m
    string match "*ok.sp*" $m
} -result 1

test ngspice-6 "a non-converging transient is an error" -body {
    # A loop of two ideal voltage sources in parallel at different values has no solution.
    set d [file join $dir conv.sp]
    tame::write_atomic $d "* conv\n[tame::pdk::lib_line tt]\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.control\nop\n[tame::ngspice::footer].endc\n.end\n"
    catch {tame::ngspice::run [list $d] -quiet 1} m opts
    list [dict get $opts -errorcode] [string match "*conv.sp*" $m]
} -result {{TAME USER} 1}

test ngspice-7 "decks run in parallel: four decks take far less than four times one" -body {
    set ds {}
    foreach i {1 2 3 4} {
        set f [file join $dir par$i.sp]
        tame::write_atomic $f "* par$i\n[tame::pdk::lib_line tt]\n$good\n.control\nop\n[tame::ngspice::footer].endc\n.end\n"
        lappend ds $f
    }
    set t0 [clock milliseconds]
    tame::ngspice::run [lrange $ds 0 0] -quiet 1
    set one [expr {[clock milliseconds] - $t0}]
    set t0 [clock milliseconds]
    tame::ngspice::run $ds -quiet 1 -jobs 4
    set four [expr {[clock milliseconds] - $t0}]
    # On two cores four decks take about two loads; serial would take four.
    expr {[tame::ngspice::cores] < 2 || $four < 3.2 * $one}
} -result 1

test ngspice-11 "every deck runs with passive OpenMP waiting (spinning threads starve parallel decks)" -body {
    set keep [array get ::env OMP_WAIT_POLICY]
    unset -nocomplain ::env(OMP_WAIT_POLICY)
    set d [file join $dir omp.sp]
    tame::write_atomic $d "* omp\nr1 a 0 1k\nv1 a 0 1\n.control\nshell echo omp=\$OMP_WAIT_POLICY\nop\n[tame::ngspice::footer].endc\n.end\n"
    set log [lindex [tame::ngspice::run [list $d] -quiet 1] 0]
    array set ::env $keep
    regexp -line {^omp=PASSIVE$} [slurp $log]
} -result 1

# Log fragments as ngspice 45 prints them (build/bench/compensator/chain_8_sf.log).
set stepping "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: singular matrix:  check nodes vpb and xloop.pbias\n\nWarning: source stepping failed\nNote: Transient op started\n"

test ngspice-8 "a singular matrix inside an op search that then succeeds is forgiven" -body {
    tame::ngspice::log_problem "${stepping}Note: Transient op finished successfully\nx = 1\n$tame::ngspice::sentinel\n" 0
} -result {}

test ngspice-9 "a singular matrix whose op search never succeeds is fatal" -body {
    tame::ngspice::log_problem "${stepping}Warning: Transient op failed\nx = 1\n$tame::ngspice::sentinel\n" 0
} -result {singular matrix: Warning: singular matrix:  check nodes vpb and xloop.pbias}

test ngspice-10 "a singular matrix away from an op search is fatal even if an op later succeeds" -body {
    tame::ngspice::log_problem "Warning: singular matrix:  check nodes a\nx = 1\nNote: Transient op finished successfully\n$tame::ngspice::sentinel\n" 0
} -result {singular matrix: Warning: singular matrix:  check nodes a}

cleanupTests
