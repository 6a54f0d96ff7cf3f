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

# Counts, not wall time (a loaded machine stretches any time): the pool
# starts one ngspice process per deck and keeps as many alive at once as its
# job count allows, never more.
test ngspice-7 "decks run in parallel: one process per deck, as many at once as -jobs and no more" -body {
    set ds {}
    foreach i {1 2 3 4} {
        set f [file join $dir par$i.sp]
        tame::write_atomic $f "* par$i\n[tame::pdk::lib_line tt]\n$good\n.control\nop\n[tame::ngspice::footer].endc\n.end\n"
        lappend ds $f
    }
    set r {}
    foreach jobs {2 3} {
        set n0 $tame::ngspice::started
        tame::ngspice::run $ds -quiet 1 -jobs $jobs
        lappend r [expr {$tame::ngspice::started - $n0}] $tame::ngspice::peak
    }
    set r
} -result {4 2 4 3}

test ngspice-11 "every deck runs with passive OpenMP waiting (spinning threads starve parallel decks)" -body {
    set keep [array get ::env OMP_WAIT_POLICY]
    unset -nocomplain ::env(OMP_WAIT_POLICY)
    set d [file join $dir omp.sp]
    tame::write_atomic $d "* omp\nr1 a 0 1k\nv1 a 0 1\n.control\nshell echo omp=\$OMP_WAIT_POLICY\nop\n[tame::ngspice::footer].endc\n.end\n"
    set log [lindex [tame::ngspice::run [list $d] -quiet 1] 0]
    array set ::env $keep
    regexp -line {^omp=PASSIVE$} [slurp $log]
} -result 1

# The threads of a running ngspice, read by the process itself from /proc
# after an operating point (the device loads start ngspice's OpenMP threads;
# $$ is ngspice's own process id, substituted by ngspice).
proc threads_deck {name} {
    set f [file join $::dir $name.sp]
    tame::write_atomic $f "* $name\n[tame::pdk::lib_line tt]\n$::good\n.control\nop\nshell grep Threads /proc/\$\$/status\n[tame::ngspice::footer].endc\n.end\n"
    return $f
}
proc threads_of {logtext} {
    if {![regexp {Threads:\s+(\d+)} $logtext -> n]} { return "none" }
    return $n
}

test ngspice-12 "every deck runs on one OpenMP thread (ngspice's default of two oversubscribes the pool's cores)" -body {
    set d [threads_deck threads]
    set log [lindex [tame::ngspice::run [list $d] -quiet 1] 0]
    # The control: the same deck outside the runner (no start-up files, its
    # own folder) runs more than one thread, so the probe sees the threads.
    set bare [file join $dir bare]
    file delete -force $bare
    file mkdir $bare
    set here [pwd]
    cd $bare
    catch {exec ngspice -n -b $d 2>@1} text
    cd $here
    list [threads_of [slurp $log]] [expr {[threads_of $text] > 1}]
} -result {1 1}

test ngspice-13 "each deck runs in a fresh folder of its own; relative outputs still land beside the deck" -body {
    # Two decks of one folder, run together; ss nfet_01v8 at L = 1 um makes
    # the kit's models drop bsim4v5.out in the working directory.
    set sub [file join $dir own]
    file delete -force $sub
    set ds {}
    foreach n {a b} {
        set f [file join $sub $n.sp]
        tame::write_atomic $f "* $n\n[tame::pdk::lib_line ss]\nvg g 0 0.9\nxn d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1\nvd d 0 0.9\n.control\nset wr_singlescale\nset wr_vecnames\nop\nwrdata rel_$n.dat v(g)\n[tame::ngspice::footer].endc\n.end\n"
        lappend ds $f
    }
    tame::write_atomic [file join [tame::ngspice::run_dir [lindex $ds 0]] stale.dat] "left from an earlier run\n"
    tame::ngspice::run $ds -quiet 1 -jobs 2
    set runs [lmap f $ds {tame::ngspice::run_dir $f}]
    list [llength [lsort -unique $runs]] \
        [lmap r $runs {file exists [file join $r bsim4v5.out]}] \
        [file exists [file join $sub bsim4v5.out]] \
        [file exists [file join $sub stale.dat]] [file exists [file join [lindex $runs 0] stale.dat]] \
        [lmap n {a b} {expr {[dict get [tame::ngspice::read_wrdata [file join $sub rel_$n.dat]] v(g)] + 0}}]
} -result {2 {1 1} 0 0 0 {0.9 0.9}}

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

# The models of every deck come from a copy of the kit's one section
# (tame::pdk::section_lib): ngspice reads every section of a library file,
# whichever one is asked for, and the kit's holds 19. The copy is the kit's
# section line for line, its includes made absolute; a deck on it gives the
# currents of the kit's own file to every digit.
test ngspice-14 "each section's copy is the kit's section, includes by absolute path; nothing else is in it" -body {
    set kit [tame::pdk::lib]
    set kdir [file dirname $kit]
    set bad {}
    foreach c [tame::pdk::corners] {
        foreach mm {0 1} {
            set sec $c[expr {$mm ? "_mm" : ""}]
            set line [tame::pdk::lib_line $c $mm]
            if {![regexp {^\.lib (\S+) (\S+)$} $line -> f s] || $s ne $sec} { lappend bad "$sec: $line"; continue }
            set want [lmap l [tame::pdk::section_lines $kit $sec] {
                expr {[regexp -nocase {^(\s*\.include\s+)(\S+)(.*)$} $l -> a r b] ? "$a[file join $kdir $r]$b" : $l}
            }]
            if {[tame::pdk::section_lines $f $sec] ne $want} { lappend bad "$sec: not the kit's section" }
            if {[regexp -all -line {^\s*\.lib\s} [slurp $f]] != 1} { lappend bad "$sec: more than one section" }
            if {![string match [file join $::root build models *] $f]} { lappend bad "$sec: $f outside build/models" }
        }
    }
    list $bad [catch {tame::pdk::lib_line nokit} m] [string match "*unknown corner 'nokit'*" $m]
} -result {{} 1 1}

test ngspice-15 "a deck on a section's copy gives the kit's file's currents to every digit (nfet, hvt pfet, res_high_po, MiM at tt and sf)" -body {
    set body "vg g 0 0.9\nxn dn g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\nvdn dn 0 0.9\n"
    append body "xp dp g vp vp sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15\nvp vp 0 1.8\nvdp dp 0 0.9\n"
    append body "xr r 0 0 sky130_fd_pr__res_high_po_1p41 L=20\nvr r 0 1\n"
    append body "xc cc 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1\nvc cc 0 dc 0 ac 1\n"
    set ctl "op\nprint i(vdn) i(vdp) i(vr)\nac lin 1 1meg 1meg\nprint imag(i(vc))\n"
    set decks {}
    foreach c {tt sf} {
        foreach {tag line} [list kit ".lib [tame::pdk::lib] $c" sec [tame::pdk::lib_line $c]] {
            set f [file join $::dir lib_${c}_$tag.sp]
            tame::write_atomic $f "* $c $tag\n$line\n$body.control\n$ctl[tame::ngspice::footer].endc\n.end\n"
            lappend decks $f
        }
    }
    set logs [tame::ngspice::run $decks -quiet 1]
    set vals {}
    foreach l $logs {
        lappend vals [lmap x [regexp -all -inline -line {^\S+ = \S+$} [slurp $l]] {lindex $x 2}]
    }
    list [llength [lindex $vals 0]] [expr {[lindex $vals 0] eq [lindex $vals 1]}] \
        [expr {[lindex $vals 2] eq [lindex $vals 3]}] [expr {[lindex $vals 0] ne [lindex $vals 2]}]
} -result {4 1 1 1}

cleanupTests
