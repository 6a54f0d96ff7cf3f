# An independent bench for the chain TC row, written apart from the tool's
# chain bench (tame/bench_chain.tcl) and sharing none of its methods: only
# the kit's model line (tame/pdk.tcl) and the one ngspice runner.
#   - the compensator's outputs are reached by a physical start-up (VBAT
#     ramped from 0 V, 300 us of transient, no operating-point search, no
#     nodeset), where the tool's bench solves the operating point with the
#     chain attached (transient op and a nodeset);
#   - the chain is then timed on those VDD and VNW held fixed, on the other
#     edge (stages 11 to 81, falling), where the tool's bench times stages 10
#     to 90 rising with the compensator driving the chain;
#   - the TC is the same box figure over the same five temperatures.
# Sourced by tests/rows.test.

namespace eval indep {
    variable temps {-20 0 27 55 80}
    variable from 11
    variable to 81
}

# A deck NAME.sp in dir: the corner's models, the netlist, then per
# temperature its control lines, each printing to NAME.res. Returns the deck.
proc indep::deck {dir name corner title netlist pertemp} {
    variable temps
    set res [file join $dir $name.res]
    set d "* independent TC bench: $title, $corner\n[tame::pdk::lib_line $corner]\n$netlist"
    append d ".control\nshell rm -f $res\n"
    foreach t $temps lines $pertemp { append d "option temp=$t\n[string map [list @RES $res] $lines]" }
    append d [tame::ngspice::footer].endc\n.end\n
    set deck [file join $dir $name.sp]
    tame::write_atomic $deck $d
    return $deck
}

# Start-up deck of one corner: VDD and VNW after 300 us, per temperature.
proc indep::startup_deck {dir corner comp} {
    variable temps
    set n ".include $comp\nvbat vbat 0 pwl(0 0 10u 1.8)\nxcomp vbat 0 vdd vnw tame_compensator\n"
    # the digital block's n-well, which the compensator drives in every bench
    append n "cnw vnw 0 20p\n"
    set per "tran 200n 300u 0 200n uic\nmeas tran vdd_at find v(vdd) at=300u\n"
    append per "meas tran vnw_at find v(vnw) at=300u\nprint vdd_at vnw_at >> @RES\n"
    return [deck $dir su_$corner $corner "compensator outputs after a physical start-up" $n \
        [lrepeat [llength $temps] $per]]
}

# Chain deck of one corner on fixed supplies, one (VDD, VNW) per temperature.
proc indep::chain_deck {dir corner supplies} {
    variable from
    variable to
    set lib [file join [tame::pdk::root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    # the input swings 0.8 V whatever VDD: the first stages regenerate it long
    # before stage 11
    set n ".include $lib\nvdd vdd 0 0.9\nvnw vnw 0 0.9\nvin in 0 pulse(0 0.8 1n 20p 20p 1 2)\n"
    set prev in
    for {set k 1} {$k <= 100} {incr k} {
        append n "xi$k $prev 0 0 vnw vdd s$k sky130_fd_sc_hd__inv_1\n"
        set prev s$k
    }
    set per [lmap s $supplies {
        lassign $s vdd vnw
        set l "alter vdd dc=$vdd\nalter vnw dc=$vnw\ntran 10p 150n\nlet half = [expr {$vdd / 2}]\n"
        append l "meas tran ta when v(s$from)=\$&half fall=1\nmeas tran tb when v(s$to)=\$&half fall=1\n"
        append l "let dly = (tb - ta) / [expr {$to - $from}]\nprint dly >> @RES\n"
    }]
    return [deck $dir chain_$corner $corner "100-stage inv_1 chain on fixed supplies" $n $per]
}

# The values printed as "name = value" lines of a results file, in order.
proc indep::values {res name} {
    set out {}
    foreach line [split [tame::slurp $res] \n] {
        if {[regexp "^$name\\s*=\\s*(\\S+)" $line -> v]} { lappend out $v }
    }
    return $out
}

# Box TC in %/C of delays over temps.
proc indep::tc_box {temps d} {
    set lo [tcl::mathfunc::min {*}$d]; set hi [tcl::mathfunc::max {*}$d]
    set mean [expr {[tcl::mathop::+ {*}$d] / double([llength $d])}]
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    return [expr {100.0 * ($hi - $lo) / ($mean * $span)}]
}

# TC per corner: dict corner -> {tc delays vdds vnws}.
proc indep::tc {corners dir comp} {
    variable temps
    file mkdir $dir
    set su [lmap c $corners { startup_deck $dir $c [file normalize $comp] }]
    tame::ngspice::run $su -label "independent TC: start-up" -quiet 1
    set decks {}
    set sup [dict create]
    foreach c $corners {
        set res [file join $dir su_$c.res]
        set s [lmap a [values $res vdd_at] b [values $res vnw_at] { list $a $b }]
        if {[llength $s] != [llength $temps]} { tame::fail "independent TC: $res holds [llength $s] supplies" }
        dict set sup $c $s
        lappend decks [chain_deck $dir $c $s]
    }
    tame::ngspice::run $decks -label "independent TC: chains" -quiet 1
    set out [dict create]
    foreach c $corners {
        set d [values [file join $dir chain_$c.res] dly]
        if {[llength $d] != [llength $temps]} { tame::fail "independent TC: chain_$c.res holds [llength $d] delays" }
        dict set out $c [dict create tc [tc_box $temps $d] delays $d supplies [dict get $sup $c]]
    }
    return $out
}
