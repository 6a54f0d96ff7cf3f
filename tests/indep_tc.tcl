# An independent bench for the compensator's figures, written apart from the
# tool's benches (tame/bench_chain.tcl, tame/compensator.tcl) and sharing
# none of their methods: only the kit's model line (tame/pdk.tcl), the one
# ngspice runner and the compensator's netlist.
#   - the compensator's outputs are reached by a physical start-up (VBAT
#     ramped from 0 V, 300 us of transient, no operating-point search, no
#     nodeset), where the tool's bench solves the operating point with the
#     chain attached (transient op and a nodeset);
#   - the chain is then timed on those VDD and VNW held fixed, on the other
#     edge (stages 11 to 81, falling), where the tool's bench times stages 10
#     to 90 rising with the compensator driving the chain;
#   - the TC is the same box figure over the same five temperatures.
# The same start-ups give the other steady figures (indep::measure,
# indep::figures):
#   - VDD range: min and max of VDD after start-up over every point (the TC
#     points at 1.8 V, the line points at 1.62 and 1.98 V);
#   - current from 1.8 V: the battery's current averaged over the last 10 us
#     of the start-up, with no chain on VDD (the tool subtracts the chain's
#     from a loaded supply), max over the TC points;
#   - line: start-ups at 1.62 and 1.98 V at the tool's line points (1.8 V:
#     the TC's); from the state each ended in, the chain timed on the
#     compensator's own VDD, as the line's delay moves with the regulator's
#     droop during the edge (indep::driven_deck);
#     %/V = 100 |d(1.98) - d(1.62)| / d(1.8) / 0.36 V;
#   - forward bias: max of VDD - VNW over every sample of start-ups with the
#     tool's 1 us and 1 ms ramps at its start-up points (waveforms written
#     out and read here, where the tool measures inside ngspice), and over
#     every steady point above;
#   - start-up time: from those waveforms, the last time VDD is outside 1 %
#     of its final value, the final value taken from the 300 us start-up of
#     the same corner and temperature (the tool takes the run's own last
#     sample), less the ramp; not settled at the run's end (150 us after
#     the ramp, 1.5 times the table's limit) is Inf.
# Not here: the sigma/mu ratio (a Monte Carlo ratio, re-done by issue 14)
# and the area (no drawn layout).
# Sourced by tests/rows.test.

namespace eval indep {
    variable temps {-20 0 27 55 80}
    variable from 11
    variable to 81
    # The short form's line points (corner temperature) and battery range,
    # and its start-up points (corner temperature ramp). tame/compensator.tcl
    # states its own (line_short, short_startup); tests/rows.test holds the
    # two equal, so the comparisons are at the same points.
    variable line_points {{tt -20} {ss -20} {sf -20}}
    variable line_vbat {1.62 1.98}
    variable vbat_nom 1.8
    variable ramp_points {{tt 27 1u} {tt 27 1m} {ss -20 1u} {ff 80 1u}}
    # Each ramp run goes on this long after the ramp: half as long again as
    # the start-up row's limit (100 us), so a supply that settles late is
    # timed, not only found unsettled.
    variable after 150e-6
    # The settling band: within 1 % of the final value.
    variable band 0.01
}

# A deck NAME.sp in dir: the corner's models, the netlist, then per
# temperature its control lines, each printing to NAME.res (@RES) and
# writing its node voltages to NAME_t<i>.ic (@IC). Returns the deck.
# tlist: the temperatures, one per block of control lines (default: temps).
proc indep::deck {dir name corner title netlist pertemp {tlist {}}} {
    variable temps
    if {![llength $tlist]} { set tlist $temps }
    set res [file join $dir $name.res]
    set d "* independent TC bench: $title, $corner\n[tame::pdk::lib_line $corner]\n$netlist"
    append d ".control\nshell rm -f $res\n"
    set i 0
    foreach t $tlist lines $pertemp {
        set ic [file join $dir ${name}_t$i.ic]
        append d "option temp=$t\n[string map [list @RES $res @IC $ic] $lines]"
        incr i
    }
    append d [tame::ngspice::footer].endc\n.end\n
    set deck [file join $dir $name.sp]
    tame::write_atomic $deck $d
    return $deck
}

# Start-up deck of one corner: VDD and VNW after 300 us, the battery's
# current over its last 10 us and every node's voltage (for the line's
# timing decks), per temperature (default: temps), at VBAT vbat (default
# 1.8 V; the deck su_CORNER) or another (su_CORNER_TEMP_VBAT).
proc indep::startup_deck {dir corner comp {vbat 1.8} {tlist {}}} {
    variable temps
    if {![llength $tlist]} { set tlist $temps }
    set name [expr {$vbat == 1.8 ? "su_$corner" : "su_${corner}_[string map {- m} [join $tlist _]]_$vbat"}]
    set n ".include $comp\nvbat vbat 0 pwl(0 0 10u $vbat)\nxcomp vbat 0 vdd vnw tame_compensator\n"
    # the digital block's n-well, which the compensator drives in every bench
    append n "cnw vnw 0 20p\n"
    set per "shell rm -f @IC\ntran 200n 300u 0 200n uic\nmeas tran vdd_at find v(vdd) at=300u\n"
    append per "meas tran vnw_at find v(vnw) at=300u\nprint vdd_at vnw_at >> @RES\n"
    # no chain on VDD: all of the battery's current is the compensator's
    append per "meas tran ibat_avg avg i(vbat) from=290u to=300u\nlet iq_at = -ibat_avg\nprint iq_at >> @RES\n"
    append per "wrnodev @IC\n"
    return [deck $dir $name $corner "compensator outputs after a physical start-up, VBAT $vbat V" $n \
        [lrepeat [llength $tlist] $per] $tlist]
}

# The 100-stage inv_1 chain s1..s100 from input in, supply sup, n-well vnw.
proc indep::chain_lines {sup} {
    set lib [file join [tame::pdk::root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set n ".include $lib\n"
    set prev in
    for {set k 1} {$k <= 100} {incr k} {
        append n "xi$k $prev 0 0 vnw $sup s$k sky130_fd_sc_hd__inv_1\n"
        set prev s$k
    }
    return $n
}

# Chain deck of one corner on fixed supplies, one (VDD, VNW) per temperature.
# Largest step 25 ps, and the run stops once stage to+4 has fallen, as in
# indep::mc_chain_deck (it ran 150 ns at 10 ps, where the edge reaches stage
# 81 within 4-60 ns: 90 s a deck; 25 ps gives the delays to 0.03 %).
proc indep::chain_deck {dir corner supplies} {
    variable from
    variable to
    # the input swings 0.8 V whatever VDD: the first stages regenerate it long
    # before stage 11
    set n "vdd vdd 0 0.9\nvnw vnw 0 0.9\nvin in 0 pulse(0 0.8 1n 20p 20p 1 2)\n[chain_lines vdd]"
    set stop s[expr {$to + 4}]
    set per [lmap s $supplies {
        lassign $s vdd vnw
        set l "alter vdd dc=$vdd\nalter vnw dc=$vnw\nstop when v($stop) < 0.1\ntran 25p 300n 0 25p\n"
        append l "let half = [expr {$vdd / 2}]\n"
        append l "meas tran ta when v(s$from)=\$&half fall=1\nmeas tran tb when v(s$to)=\$&half fall=1\n"
        append l "let dly = (tb - ta) / [expr {$to - $from}]\nprint dly >> @RES\ndelete all\ndestroy all\n"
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

# TC per corner: dict corner -> {tc delays supplies iq}.
proc indep::tc {corners dir comp} {
    return [dict get [measure $corners $dir $comp -only tc] tc]
}

# ------------------------------------------------------------ the other figures

# Seconds from a time written as the tool writes its ramps (1u, 1m).
proc indep::seconds {t} {
    if {![regexp {^([0-9]+(?:\.[0-9]+)?)([num]?)$} $t -> x s]} { tame::fail "independent bench: time '$t'?" }
    return [expr {$x * [dict get {n 1e-9 u 1e-6 m 1e-3 {} 1.0} $s]}]
}

# Timing deck of the line: the chain on the compensator's own VDD (through a
# 0 V meter), VBAT a fixed vbat, from the state a physical start-up at the
# same corner, temperature and VBAT ended in (its node voltages, file ic,
# given to the operating point as a nodeset; the chain's stages at the rails
# they hold with the input low). The supply's droop as the edge runs is the
# line's: on fixed supplies the delay moves 20 % more with VBAT (fs -20 C:
# 1.97 against 1.65 %/V), the regulator's dynamic response left out. Prints
# the supplies before the edge (to be the start-up's) and the delay, same
# edge and window as the fixed-supply chain. Largest step 25 ps (10 ps gives
# the same delays to 0.03 %); the run stops once stage 85 has fallen.
proc indep::driven_deck {dir corner temp vbat comp ic} {
    variable from
    variable to
    set name drv_${corner}_[string map {- m} $temp]_$vbat
    if {![file readable $ic]} { tame::fail "independent bench: no start-up state $ic" }
    set n ".include $comp\nvbat vbat 0 $vbat\nxcomp vbat 0 vdd vnw tame_compensator\ncnw vnw 0 20p\n"
    append n "vm vdd vddc 0\nvin in 0 pulse(0 0.8 1n 20p 20p 1 2)\n[chain_lines vddc]"
    set vdd ""
    foreach line [split [tame::slurp $ic] \n] {
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> node v]} continue
        # a device's own internal nodes are not the netlist's
        if {[string first # $node] >= 0} continue
        append n ".nodeset v($node)=$v\n"
        if {$node eq "vdd"} { set vdd $v }
    }
    if {$vdd eq ""} { tame::fail "independent bench: $ic holds no v(vdd)" }
    for {set k 1} {$k <= 100} {incr k} { append n ".nodeset v(s$k)=[expr {$k % 2 ? $vdd : 0}]\n" }
    set per "stop when v(s85) < 0.2\ntran 25p 150n 0 25p\n"
    append per "meas tran vdd_op find v(vdd) at=0.9n\nmeas tran vnw_op find v(vnw) at=0.9n\nlet half = vdd_op / 2\n"
    append per "meas tran ta when v(s$from)=\$&half fall=1\nmeas tran tb when v(s$to)=\$&half fall=1\n"
    append per "let dly = (tb - ta) / [expr {$to - $from}]\nprint vdd_op vnw_op dly >> @RES\n"
    return [deck $dir $name $corner "chain on the compensator's VDD, VBAT $vbat V" $n [list $per] [list $temp]]
}

# Start-up deck with one of the tool's ramps, at one temperature: the whole
# waveform of VDD and VNW goes to NAME.dat (time, vdd, vnw), read here.
# Largest step: a hundredth of the ramp, at most 100 ns.
proc indep::ramp_deck {dir corner temp ramp comp} {
    variable vbat_nom
    variable after
    set name ramp_${corner}_[string map {- m} $temp]_$ramp
    set r [seconds $ramp]
    set tmax [format %.3g [expr {min(100e-9, $r / 100.0)}]]
    set tend [format %.6g [expr {$r + $after}]]
    set dat [file join $dir $name.dat]
    set n ".include $comp\nvbat vbat 0 pwl(0 0 $r $vbat_nom)\nxcomp vbat 0 vdd vnw tame_compensator\ncnw vnw 0 20p\n"
    set per "tran $tmax $tend 0 $tmax uic\nset wr_singlescale\nshell rm -f $dat\nwrdata $dat v(vdd) v(vnw)\n"
    return [deck $dir $name $corner "start-up waveform, VBAT ramp $ramp" $n [list $per] [list $temp]]
}

# A waveform file as lists: t, vdd, vnw.
proc indep::waveform {dat} {
    if {![file readable $dat]} { tame::fail "independent bench: no waveform $dat" }
    set t {}; set a {}; set b {}
    foreach line [split [tame::slurp $dat] \n] {
        if {[llength $line] != 3} continue
        lassign $line x y z
        if {![string is double -strict $x]} continue
        lappend t $x; lappend a $y; lappend b $z
    }
    if {[llength $t] < 100} { tame::fail "independent bench: $dat holds [llength $t] samples" }
    return [list $t $a $b]
}

# From a waveform: the largest VDD - VNW over every sample, and the time
# after the ramp from which VDD stays within band of vfin (Inf when it is
# outside the band at the end of the run; 0 when it is in the band before
# the ramp ends).
proc indep::settle {wave ramp vfin} {
    variable band
    lassign $wave t a b
    set fwd -Inf
    foreach x $a y $b { if {$x - $y > $fwd} { set fwd [expr {$x - $y}] } }
    set tol [expr {$band * $vfin}]
    if {abs([lindex $a end] - $vfin) > $tol} { return [list $fwd Inf] }
    # the last sample outside the band, and the crossing after it
    for {set i [expr {[llength $t] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $a $i] - $vfin) > $tol} break
    }
    if {$i < 0} { return [list $fwd 0.0] }
    set t0 [lindex $t $i]; set t1 [lindex $t $i+1]
    set e0 [expr {abs([lindex $a $i] - $vfin) - $tol}]
    set e1 [expr {abs([lindex $a $i+1] - $vfin) - $tol}]
    set tc [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
    return [list $fwd [expr {max(0.0, $tc - [seconds $ramp])}]]
}

# Every run of the bench: one batch of start-ups (the TC's five corners at
# 1.8 V, the line points at 1.62 and 1.98 V, the ramps), then one batch of
# chains (the TC's on fixed supplies, the line's on the compensator's VDD).
# -only tc: the TC's runs alone. Returns a dict:
#   tc    corner -> {tc delays supplies iq}   (per temperature of temps)
#   line  "corner/temp" -> vbat -> {vdd vnw iq dly vdd_op vnw_op}
#         (vdd, vnw, iq from the start-up; vdd_op, vnw_op, dly from the
#         timing deck; 1.8 V from the TC's start-up)
#   ramp  "corner/temp ramp R" -> {fwd tset vfin vend}
proc indep::measure {corners dir comp args} {
    variable temps
    variable line_points
    variable line_vbat
    variable vbat_nom
    variable ramp_points
    set only [expr {[dict exists $args -only] ? [dict get $args -only] : "all"}]
    file mkdir $dir
    set comp [file normalize $comp]
    set su [lmap c $corners { startup_deck $dir $c $comp }]
    set lsu {}
    set rdecks {}
    if {$only ne "tc"} {
        foreach p $line_points {
            lassign $p c t
            if {$c ni $corners || $t ni $temps} { tame::fail "independent bench: line point $c/$t is not among the TC's" }
            foreach vb $line_vbat { lappend lsu [list [startup_deck $dir $c $comp $vb [list $t]] $c $t $vb] }
        }
        foreach p $ramp_points {
            lassign $p c t r
            if {$c ni $corners || $t ni $temps} { tame::fail "independent bench: start-up point $c/$t has no 300 us start-up" }
            lappend rdecks [list [ramp_deck $dir $c $t $r $comp] $c $t $r]
        }
    }
    # the ramps first: the longest runs
    tame::ngspice::run [concat [lmap x $rdecks {lindex $x 0}] $su [lmap x $lsu {lindex $x 0}]] \
        -label "independent bench: start-up" -quiet 1
    set decks {}
    set sup [dict create]
    set iqs [dict create]
    foreach c $corners {
        set res [file join $dir su_$c.res]
        set s [lmap a [values $res vdd_at] b [values $res vnw_at] { list $a $b }]
        if {[llength $s] != [llength $temps]} { tame::fail "independent TC: $res holds [llength $s] supplies" }
        set q [values $res iq_at]
        if {[llength $q] != [llength $temps]} { tame::fail "independent bench: $res holds [llength $q] currents" }
        dict set sup $c $s
        dict set iqs $c $q
        lappend decks [chain_deck $dir $c $s]
    }
    # the line: the start-ups' values at 1.62 and 1.98 V, the TC's at 1.8 V,
    # and a timing deck from each one's state
    set line [dict create]
    set ldecks {}
    foreach x $lsu {
        lassign $x deck c t vb
        set res [file rootname $deck].res
        set v [list [values $res vdd_at] [values $res vnw_at] [values $res iq_at]]
        if {[llength [concat {*}$v]] != 3} { tame::fail "independent bench: $res holds [llength [concat {*}$v]] of 3 values" }
        dict set line $c/$t $vb [dict create vdd [lindex $v 0 0] vnw [lindex $v 1 0] iq [lindex $v 2 0]]
        lappend ldecks [list [driven_deck $dir $c $t $vb $comp [file rootname $deck]_t0.ic] $c $t $vb]
    }
    if {$only ne "tc"} {
        foreach p $line_points {
            lassign $p c t
            set ti [lsearch -exact $temps $t]
            lassign [lindex [dict get $sup $c] $ti] v w
            dict set line $c/$t $vbat_nom [dict create vdd $v vnw $w iq [lindex [dict get $iqs $c] $ti]]
            lappend ldecks [list [driven_deck $dir $c $t $vbat_nom $comp [file join $dir su_${c}_t$ti.ic]] $c $t $vbat_nom]
        }
    }
    # the TC's chains first: the longest runs
    tame::ngspice::run [concat $decks [lmap x $ldecks {lindex $x 0}]] -label "independent bench: chains" -quiet 1
    set out [dict create tc {} line {} ramp {}]
    foreach c $corners {
        set d [values [file join $dir chain_$c.res] dly]
        if {[llength $d] != [llength $temps]} { tame::fail "independent TC: chain_$c.res holds [llength $d] delays" }
        dict set out tc $c [dict create tc [tc_box $temps $d] delays $d supplies [dict get $sup $c] iq [dict get $iqs $c]]
    }
    foreach x $ldecks {
        lassign $x deck c t vb
        set res [file rootname $deck].res
        foreach k {vdd_op vnw_op dly} {
            set v [values $res $k]
            if {[llength $v] != 1} { tame::fail "independent bench: $res holds [llength $v] values of $k" }
            dict set line $c/$t $vb $k [lindex $v 0]
        }
    }
    dict set out line $line
    foreach x $rdecks {
        lassign $x deck c t r
        set vfin [lindex [dict get $sup $c] [lsearch -exact $temps $t] 0]
        set wave [waveform [file rootname $deck].dat]
        lassign [settle $wave $r $vfin] fwd ts
        dict set out ramp "$c/$t ramp $r" [dict create fwd $fwd tset $ts vfin $vfin vend [lindex $wave 1 end]]
    }
    return $out
}

# The figures, as the table names them, from measure's result:
#   figure -> {value V at POINT all {POINT value ...}}
# POINT is corner/temp at 1.8 V, "corner/temp VBAT V" at another battery,
# "corner/temp ramp R" for a start-up, "steady, at ..." for a steady
# forward bias. The TC's figures are measure's own (tc corner tc).
proc indep::figures {m} {
    variable temps
    variable vbat_nom
    variable line_vbat
    set vdd {}; set iq {}; set fwd {}; set line {}; set ts {}
    dict for {c x} [dict get $m tc] {
        foreach t $temps s [dict get $x supplies] q [dict get $x iq] {
            lassign $s v w
            lappend vdd $c/$t $v
            lappend iq $c/$t $q
            lappend fwd "steady, at $c/$t" [expr {$v - $w}]
        }
    }
    dict for {p byv} [dict get $m line] {
        foreach vb $line_vbat {
            set x [dict get $byv $vb]
            lappend vdd "$p VBAT $vb" [dict get $x vdd]
            lappend fwd "steady, at $p VBAT $vb" [expr {[dict get $x vdd] - [dict get $x vnw]}]
        }
        set lo [dict get $byv [lindex $line_vbat 0] dly]
        set mid [dict get $byv $vbat_nom dly]
        set hi [dict get $byv [lindex $line_vbat end] dly]
        set span [expr {[lindex $line_vbat end] - [lindex $line_vbat 0]}]
        lappend line $p [expr {100.0 * abs($hi - $lo) / $mid / $span}]
    }
    dict for {p x} [dict get $m ramp] {
        lappend fwd $p [dict get $x fwd]
        lappend ts $p [dict get $x tset]
    }
    set out [dict create]
    foreach {fig sense all} [list vdd_dig_min min $vdd vdd_dig_max max $vdd iq max $iq \
            line_pct_per_v max $line nwell_fwd_bias max $fwd startup_time max $ts] {
        if {![llength $all]} continue
        set s [lsort -real -stride 2 -index 1 $all]
        set w [expr {$sense eq "min" ? [lrange $s 0 1] : [lrange $s end-1 end]}]
        dict set out $fig [dict create value [lindex $w 1] at [lindex $w 0] all $all]
    }
    return $out
}

# ------------------------------------------------------------ sigma/mu
# The sigma row re-measured (issue 14): sigma/mu of the chain's delay with
# the compensator over sigma/mu of the uncompensated chain at 0.9 V, on the
# same dies, tt 27 C, die-to-die draws and mismatch. The scheme of draws is
# shared with the tool, since a ratio of sigmas over ten dies can only be
# compared die by die: the same dies (tame::mc::dies), the same derived model
# section (tame::mc::lib_line tt 1), the same control lines per die
# (tame::mc::control_lines: alterparam, setseed, reset) and the same
# mismatch seed, 1000 seed + k for die k. The method is this file's, not the
# tool's (tame::comp::mc_decks, tame::chain::deck):
#   - the compensator's VDD and VNW come from a physical start-up of each
#     die (indep::mc_startup_deck: VBAT ramped from 0 V, 150 us, uic, no
#     operating-point search, no nodeset), where the tool solves the
#     operating point with a 150 us transient op and a nodeset;
#   - the chain is timed on those supplies held fixed, falling edge, stages
#     11 to 81 (indep::mc_chain_deck), where the tool times it rising,
#     stages 10 to 90, with the compensator driving it;
#   - the uncompensated chain at 0.9 V on the same die, in the same deck and
#     on the same chain as the compensated timing.
# Mismatch is drawn when ngspice expands the netlist (AGAUSS in the kit's
# subcircuits, redrawn by reset), one instance after another in the order
# of the deck. The start-up deck therefore lists the compensator first and
# the chain after it, the tool's order, so that the compensator's draws are
# the tool's (per-die VDD within 1 uV of the tool's on nine dies of ten
# of seed 1, 7.5 uV on the tenth). The chain deck lists an unpowered
# compensator ahead of the chain, as the tool's decks now do, so the chain
# has the tool's draws in both timings.
# What the methods leave apart, seed 1, ten dies: the tool's compensated
# chain, driven by the compensator, is 3.3 % (3.1 to 3.6) slower than the
# same chain on the compensator's static supplies held fixed, as VDD sags
# 2.5 to 3 mV during the edge; nearly the same on every die, it leaves the
# ratio alone.

# A Monte Carlo deck NAME.sp in dir on the derived tt_mm section: the
# netlist, then per die its control lines (the die's draws, its mismatch
# seed, reset, 27 C) and the lines of perdie with @K replaced by the die's
# index and @RES by NAME.res. dies: list of {index die}. Returns the deck.
proc indep::mc_deck {dir name title netlist seed dies perdie} {
    set res [file join $dir $name.res]
    set d "* independent sigma bench: $title\n[tame::mc::lib_line tt 1]\n$netlist"
    append d ".control\nshell rm -f $res\n"
    foreach kd $dies {
        lassign $kd k die
        append d "* die $k\n[tame::mc::control_lines $die [expr {1000 * $seed + $k}]]option temp=27\n"
        append d [string map [list @K $k @RES $res] $perdie]
    }
    append d [tame::ngspice::footer].endc\n.end\n
    set deck [file join $dir $name.sp]
    tame::write_atomic $deck $d
    return $deck
}

# Start-up deck of some dies: VDD and VNW after 150 us of a physical
# start-up (VBAT 0 -> 1.8 V in 10 us, uic; the supply settles about 11 us
# after the ramp), as indep::startup_deck, and VDD at 100 us (how far it
# still moved). The compensator is the deck's first instance, as in the
# tool's compensated deck, so its mismatch draws are the tool's (draws go in
# instance order). No chain: with the chain on VDD (its input low) dies 5
# and 7 of seed 1 gave the same VDD and VNW to 0.1 uV (its standby load is
# nA), at twice the run time.
proc indep::mc_startup_deck {dir name comp seed dies} {
    set n ".include $comp\nvbat vbat 0 pwl(0 0 10u 1.8)\nxcomp vbat 0 vdd vnw tame_compensator\n"
    append n "cnw vnw 0 20p\n"
    set per "tran 200n 150u 0 200n uic\nmeas tran vdd_at find v(vdd) at=150u\n"
    append per "meas tran vnw_at find v(vnw) at=150u\nmeas tran vdd_100 find v(vdd) at=100u\n"
    append per "let vdd_d@K = vdd_at\nlet vnw_d@K = vnw_at\nlet drift_d@K = vdd_at - vdd_100\n"
    append per "print vdd_d@K vnw_d@K drift_d@K >> @RES\ndestroy all\n"
    return [mc_deck $dir $name "physical start-ups of Monte Carlo dies" $n $seed $dies $per]
}

# Chain deck of some dies on fixed supplies: per die, for each of timings,
# comp (the compensator's VDD and VNW from its start-up, supplies: dict
# k -> {vdd vnw}) and fixed (0.9 V / 0.9 V), on the same draws. Falling
# edge, stages from..to, as indep::chain_deck; largest step 25 ps (10 ps
# gave the same delays to 0.03 % on all ten dies of seed 1 at both
# supplies, in half the time); the run stops once stage to+4 has fallen (a
# slow die at 0.9 V takes ~120 ns to reach stage 81: 300 ns is an upper
# bound, not the run's length). lead: netlist lines listed before the
# chain (see indep::sigma, draws tool).
proc indep::mc_chain_deck {dir name seed dies supplies {timings {comp fixed}} {lead {}}} {
    variable from
    variable to
    set n "${lead}vdd vdd 0 0.9\nvnw vnw 0 0.9\nvin in 0 pulse(0 0.8 1n 20p 20p 1 2)\n[chain_lines vdd]"
    set stop s[expr {$to + 4}]
    set per ""
    foreach tag $timings {
        switch -- $tag {
            comp { lassign {@VDD @VNW} vdd vnw }
            fixed { lassign {0.9 0.9} vdd vnw }
            default { tame::fail "independent sigma: timing '$tag' is not comp or fixed" }
        }
        append per "alter vdd dc=$vdd\nalter vnw dc=$vnw\nstop when v($stop) < 0.1\ntran 25p 300n 0 25p\n"
        append per "let half = $vdd / 2\n"
        append per "meas tran ta when v(s$from)=\$&half fall=1\nmeas tran tb when v(s$to)=\$&half fall=1\n"
        append per "let ${tag}_d@K = (tb - ta) / [expr {$to - $from}]\nprint ${tag}_d@K >> @RES\n"
        append per "delete all\ndestroy all\n"
    }
    # each die's own supplies in its block
    set d [mc_deck $dir $name "100-stage inv_1 chain of Monte Carlo dies on fixed supplies" $n $seed $dies $per]
    set text ""
    set k ""
    foreach line [split [tame::slurp $d] \n] {
        regexp {^\* die (\d+)$} $line -> k
        if {[string match *@V* $line]} {
            if {![dict exists $supplies $k]} { tame::fail "independent sigma: no supplies for die $k" }
            lassign [dict get $supplies $k] v w
            set line [string map [list @VDD $v @VNW $w] $line]
        }
        append text $line\n
    }
    tame::write_atomic $d [string trimright $text \n]\n
    return $d
}

# sigma/mu of a list (sample sigma, n - 1).
proc indep::sigma_over_mu {xs} {
    set n [llength $xs]
    if {$n < 2} { tame::fail "independent sigma: $n values, need 2" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [expr {sqrt($ss / ($n - 1)) / $m}]
}

# The values name_d<k> of a results file, for every die k of dies ({k die}),
# in order; a die without one is an error.
proc indep::mc_values {res name dies} {
    if {![file readable $res]} { tame::fail "independent sigma: no results file $res" }
    set m [tame::ngspice::read_measures $res]
    return [lmap kd $dies {
        set key ${name}_d[lindex $kd 0]
        if {![dict exists $m $key]} { tame::fail "independent sigma: $res holds no $key" }
        dict get $m $key
    }]
}

# The sigma row on dies (a list of tame::mc::dies dicts; die k takes
# mismatch seed 1000 seed + k), decks under dir, compensator netlist comp.
# Dies are cut into one contiguous run per core (models load once per
# deck); one batch of start-ups, then one batch of chains. Both timings of
# a die run in one deck on the same chain, as on a real die. The chain is
# listed after an unpowered compensator (VBAT grounded: dead, its
# operating point trivial), so that it draws the mismatch it draws behind
# the compensator in the tool's decks (tame::chain::deck lists its fixed
# deck the same way): without that lead the chain alone drew other values
# (seed 1, die 5: 7.5 % slower at 0.9 V), and ten dies' ratio moved by 6 %.
# Returns a dict:
#   fixed, comp  the delays per stage (s) at 0.9 V and on the compensator's
#                supplies, die order
#   vdd, vnw     the compensator's supplies after the start-up
#   drift        VDD(150 us) - VDD(100 us) per die
#   so_fixed, so_comp, ratio   sigma/mu of each, and so_comp / so_fixed
proc indep::sigma {dies seed dir comp} {
    set n [llength $dies]
    if {$n < 2} { tame::fail "independent sigma: $n dies, need 2" }
    file mkdir $dir
    set comp [file normalize $comp]
    if {![file readable $comp]} { tame::fail "independent sigma: no netlist $comp" }
    set chunks [expr {min($n, [tame::ngspice::cores])}]
    set runs {}
    for {set c 0} {$c < $chunks} {incr c} {
        set first [expr {$c * $n / $chunks}]
        set last [expr {($c + 1) * $n / $chunks - 1}]
        set kd {}
        for {set k $first} {$k <= $last} {incr k} { lappend kd [list $k [lindex $dies $k]] }
        lappend runs $kd
    }
    set su {}
    set c 0
    foreach kd $runs { lappend su [mc_startup_deck $dir mcsu_s${seed}_c[incr c] $comp $seed $kd] }
    tame::ngspice::run $su -label "independent sigma: start-up" -quiet 1
    set out [dict create fixed {} comp {} vdd {} vnw {} drift {}]
    # per chunk: timing -> its deck
    set ch {}
    set c 0
    set dead ".include $comp\nxcomp 0 0 dead_vdd dead_vnw tame_compensator\n"
    foreach kd $runs deck $su {
        incr c
        set res [file rootname $deck].res
        set v [mc_values $res vdd $kd]
        set w [mc_values $res vnw $kd]
        dict lappend out vdd {*}$v
        dict lappend out vnw {*}$w
        dict lappend out drift {*}[mc_values $res drift $kd]
        set s [dict create]
        foreach x $kd a $v b $w { dict set s [lindex $x 0] [list $a $b] }
        set d [mc_chain_deck $dir mcch_s${seed}_c$c $seed $kd $s {comp fixed} $dead]
        lappend ch [dict create comp $d fixed $d]
    }
    set decks [lsort -unique [concat {*}[lmap m $ch {dict values $m}]]]
    tame::ngspice::run $decks -label "independent sigma: chains" -quiet 1
    foreach tag {fixed comp} {
        foreach kd $runs m $ch {
            dict lappend out $tag {*}[mc_values [file rootname [dict get $m $tag]].res $tag $kd]
        }
    }
    set sf [sigma_over_mu [dict get $out fixed]]
    set sc [sigma_over_mu [dict get $out comp]]
    dict set out so_fixed $sf
    dict set out so_comp $sc
    dict set out ratio [expr {$sc / $sf}]
    return $out
}
