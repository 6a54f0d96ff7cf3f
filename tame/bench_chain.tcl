# Chain-delay and start-up benches of the compensator, and the analysis decks
# of docs/hand-analysis.md.
#
# The load is a 100-stage chain of sky130_fd_sc_hd__inv_1 (fanout 1), with its
# supply VPWR and its n-well VPB driven separately. Delay is measured per stage
# between stages 10 and 90 on the same edge (so rise and fall alternate and
# average), threshold VPWR/2. Decks are plain ngspice files a designer can run
# with `ngspice -b`; models load once and temperatures, supply and dies loop
# inside .control.
#
# How the chain is supplied (-mode):
#   fixed    VPWR and VPB from ideal sources (the uncompensated reference)
#   ideal    an ideal-element model of the compensator (ANALYSIS ONLY: it is
#            built from ideal sources, VCVS and B-sources, which no block
#            netlist may contain; see tame::chain::ideal_lines)
#   netlist  a transistor-level compensator subcircuit with the pins
#            `vbat vss vdd vnw` (battery in, ground, digital supply out, n-well
#            bias out), from an ideal VBAT source (the bench's stimulus)
namespace eval tame::chain {
    variable cell     sky130_fd_sc_hd__inv_1
    variable stages   100
    variable from     10
    variable to       90
    # The edge is stopped once it has passed this stage: a stopped transient
    # costs only the edge's own time points.
    variable stop_at  92
    # Max time step: tran 100p agrees with 10p to 0.02 % (notes), 1n is 13 % off.
    variable tstep    100p
    # netlist-mode chain deck (normalized path) -> its options (tame::chain::netlist_deck)
    variable netlist_args {}
    # The options of a chain deck and their defaults (tame::chain::deck; its
    # op deck, tame::chain::op_deck, takes the same).
    variable deck_defaults {-corner tt -mm 0 -temps {27} -mode fixed -vdd 0.9 -vpb {}
        -ideal {} -comp {} -vbat {1.8} -dies {} -seed 1 -tedge auto -tstop 4u -title {} -cnw default
        -tstep {} -start {}}
    # The cells' own devices: the replicas copy them.
    variable rep_n    {model sky130_fd_pr__nfet_01v8 w 0.65 l 0.15}
    variable rep_p    {model sky130_fd_pr__pfet_01v8_hvt w 1 l 0.15}
    # Pins of a compensator netlist, in order (the netlist-mode and start-up
    # benches instantiate it as: xcomp vbat 0 vpwr vpb NAME).
    variable comp_pins {vbat vss vdd vnw}
    # The n-well of the digital block the compensator drives (the brief's
    # 20 pF, specs/well_buf.spec cload): a load the specification names, on
    # VPB in every bench of a netlist compensator. Without it VPB is a few fF
    # and the well amplifier's 65 uA sink slews it faster than the clamp's
    # bias nodes can follow: the start-up bench saw a 0.46 V dip at ss -20 C
    # that the real well (3 V/us at 65 uA) does not have (0.14 V with it).
    variable nwell_c  20p
}

# Results go to a file beside the deck (DECK.res), not to the log: ngspice's
# stderr warnings (model checks at each temperature) interleave with buffered
# stdout in the log and can cut a printed line in two.
proc tame::chain::res_of {deck} { return [file rootname [file normalize $deck]].res }

# The first .control lines of every deck here: start an empty results file.
proc tame::chain::control_head {deck} {
    return ".control\nset noaskquit\necho * tame results > [res_of $deck]\n"
}

# Results of a finished deck: name = value lines of DECK.res.
proc tame::chain::read_res {deck} {
    set f [res_of $deck]
    if {![file readable $f]} { tame::fail "no results file $f (did the deck run?)" }
    return [tame::ngspice::read_measures $f]
}

proc tame::chain::stdcells {} {
    set f [file join [tame::pdk::root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $f]} { tame::fail "standard-cell netlist not found: $f" }
    return $f
}

# The chain as a subcircuit: input, supply, n-well, ground (VNB = ground);
# the stages are n1..n100 inside it.
proc tame::chain::subckt {} {
    variable cell
    variable stages
    set t ".subckt tame_chain in vpwr vpb vgnd\n"
    for {set i 1} {$i <= $stages} {incr i} {
        set a [expr {$i == 1 ? "in" : "n[expr {$i - 1}]"}]
        append t "x$i $a vgnd vgnd vpb vpwr n$i $cell\n"
    }
    append t ".ends tame_chain\n"
    return $t
}

# The n-well load line of a netlist-compensator bench: -cnw default is
# nwell_c; 0 leaves it out (a wrapper that carries its own, tame/loop.tcl).
proc tame::chain::nwell_line {cnw} {
    variable nwell_c
    if {$cnw eq "default"} { set cnw $nwell_c }
    if {[catch {tame::units::parse $cnw} c] || $c < 0} { tame::fail "tame::chain: -cnw '$cnw' is not a capacitance" }
    return [expr {$c > 0 ? "cnw vpb 0 $cnw\n" : ""}]
}

# The operating point's last resort, ngspice's transient op, runs 10 us by
# default and returns whatever state it reached. The reference core's
# monitor and its amplifier's Miller node take tens of us to settle, so a
# 10 us transient op handed back a charging, unbalanced state (fb 12 mV off
# VMON, a DC current through the Miller resistor; VDD 4 mV and delay 6 %
# off at tt 27 C, VBAT 1.62 V), which then read as a 15 %/V line. 300 us
# in steps of at most 100 ns lets it settle: VREF and VDD as a physical
# start-up (0.9140 V and 0.9934 V at tt -20 C, 1.8 V). With 1 us steps it
# did not (VREF 0.840 V at 1.98 V), and a ramped transient op drifted.
# 150 us in 200 ns steps gives the same VDD to 1 uV at 1.62/1.8/1.98 V.
# The sources ramp from 0 over the first 10 us of it (the last argument): a
# physical start-up. Without the ramp one Monte Carlo die of 200 (seed 2,
# die 67, with every draw acting) stopped with "Transient op failed,
# timestep too small", as did 100 ns and 50 ns steps; with it that die
# settles (VDD 0.964 V) and the others give the same VDD to 0.1 uV and the
# same delay to 2e-5 (seed 2, dies 66 and 68).
proc tame::chain::optran_line {} { return "optran 1 1 1 200n 150u 10u\n" }

# A start guess for the operating point of a compensator driving the chain:
# with the input low, stage k sits at VPWR (k odd) or 0 (k even). Newton's
# gmin and source stepping, and ngspice's transient op, fail on the chain's
# 100 alternating high-gain stages hung on a supply that is itself a loop's
# output (tt -20 C and 0 C, and at 27 C a transient op that landed on an
# unsettled state, 643 ps instead of 683 ps). A nodeset only chooses where
# Newton starts; the solution is still the circuit's own.
#
# With start (a file of node voltages written by the op deck,
# tame::chain::op_deck: the compensator's own operating point without the
# chain), Newton starts from it: every node of the compensator where the
# compensator alone settled, the chain at that VPWR. It converges there in a
# few iterations (tt -20 C: VDD 0.9933847 V in 3.9 s, where the transient op
# with the chain attached took 29.5 s for 0.9933848 V; at 27 C from the
# -20 C start, 0.9046184 against 0.9046185 V); where it does not, ngspice's
# transient op follows as before.
proc tame::chain::nodeset {vdd {start {}}} {
    variable stages
    if {$start eq ""} {
        set t ".nodeset v(vpwr)=$vdd v(vpb)=$vdd"
    } else {
        set v [start_values $start]
        if {![dict exists $v vpwr]} { tame::fail "$start: no voltage of vpwr" }
        set vdd [dict get $v vpwr]
        set t ""
        dict for {n x} $v { append t ".nodeset v($n)=$x\n" }
        append t ".nodeset"
    }
    for {set k 1} {$k <= $stages} {incr k} {
        append t " v(xchain.n$k)=[expr {$k % 2 ? $vdd : 0}]"
    }
    return "$t\n"
}

# The node voltages of an op deck's file (ngspice's wrnodev: .ic v(NODE) =
# VALUE lines): dict node -> value, without the devices' internal nodes
# (NAME#...), which are no netlist node a nodeset can name.
proc tame::chain::start_values {file} {
    if {![file readable $file]} { tame::fail "no operating point $file (did its op deck run?)" }
    set v [dict create]
    foreach line [split [tame::slurp $file] \n] {
        if {![regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> n x]} continue
        if {[string first # $n] >= 0} continue
        dict set v $n $x
    }
    if {![dict size $v]} { tame::fail "$file: no node voltages" }
    return $v
}

# The op deck of a netlist-mode chain deck: the compensator alone (no
# chain, no meter, no edge) at the deck's first die, temperature and
# battery voltage, its operating point by the same search (the transient op
# where Newton fails), every node's voltage written beside it (NAME_op.ic,
# a relative lower-case name: ngspice lower-cases the paths of its control
# lines, and the runner hands relative outputs over to the deck's folder).
# Takes the options of tame::chain::deck; returns {opdeck icfile}. The
# chain deck then starts from it (-start).
proc tame::chain::op_deck {file args} {
    set o [opts tame::chain::op_deck [dict replace $::tame::chain::deck_defaults -mode netlist] $args]
    dict with o {}
    if {$mode ne "netlist"} { tame::fail "tame::chain::op_deck: only a netlist-mode deck has an op deck" }
    if {$comp eq ""} { tame::fail "tame::chain::op_deck: -comp needs {file F subckt S}" }
    tame::pdk::check_corner $corner
    set name [string tolower [file rootname [file tail $file]]]_op
    set opfile [file join [file dirname $file] $name.sp]
    set d "* tame chain-delay bench: the compensator's operating point alone, corner $corner"
    if {$title ne ""} { append d ", $title" }
    append d "\n[lib_line $corner $mm $dies]\n"
    append d [comp_lines $comp $vbat $cnw]
    append d ".nodeset v(vpwr)=0.9 v(vpb)=0.9\n"
    append d ".control\nset noaskquit\n[optran_line]"
    if {[llength $dies]} { append d "[die_lines [lindex $dies 0] $seed]" }
    append d "option temp=[lindex $temps 0]\nalter vbat dc=[lindex $vbat 0]\nop\nwrnodev $name.ic\n"
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $opfile $d
    return [list $opfile [file join [file dirname $file] $name.ic]]
}

# Option handling shared by the deck writers: -key value against defaults,
# unknown keys are a user error naming the writer.
proc tame::chain::opts {who defaults argv} {
    if {[llength $argv] % 2} { tame::fail "$who: option '[lindex $argv end]' needs a value" }
    set o $defaults
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} {
            tame::fail "$who: unknown option '$k' (known: [join [dict keys $defaults] { }])"
        }
        dict set o $k $v
    }
    # Plain names for `dict with`.
    set plain [dict create]
    dict for {k v} $o { dict set plain [string range $k 1 end] $v }
    return $plain
}

# Dies come from tame::mc (tame/mc.tcl: D2D draws from the kit's process
# statistics, mismatch from the _mm section redrawn by reset): the chain MC and
# the amplifier MC draw the same dies from the same seed.
proc tame::chain::die_lines {die seed} { return [tame::mc::control_lines $die $seed] }

# Model section: the corner, with mismatch (_mm) when asked; with dies, the
# derived library in which every process draw acts (tame/mc.tcl).
proc tame::chain::lib_line {corner mm {dies {}}} {
    return [expr {[llength $dies] ? [tame::mc::lib_line $corner $mm] : [tame::pdk::lib_line $corner $mm]}]
}

# --------------------------------------------------------------- chain deck
# Write a chain-delay deck. Options:
#   -corner tt     -mm 0 (mismatch on)    -temps {27}
#   -mode fixed|ideal|netlist
#   -vdd 0.9 -vpb {} (fixed mode; VPB defaults to VDD)
#   -ideal {}      dict for tame::chain::ideal_lines (ideal mode)
#   -comp {}       dict {file F subckt S} (netlist mode; in fixed mode an
#                  unpowered copy ahead of the chain, for the mismatch draws)
#   -vbat {1.8}    battery voltages looped (ideal/netlist modes)
#   -dies {}       list of die dicts (D2D); empty = the corner itself
#   -seed 1        mismatch seed of the first die
#   -tedge auto    time of the input edge (0.5 ns: every mode starts from its
#                  operating point; a compensator that needs its start-up
#                  transient to reach it is the start-up bench's concern)
#   -tstop 4u      upper bound after the edge (the run stops once stage 92 switches)
#   -tstep {}      largest time step (default tstep, 100p)
#   -start {}      netlist mode: the file of the compensator's own operating
#                  point (tame::chain::op_deck) Newton starts from
# Every result is printed as NAME_t<i>_d<j>_b<k> = value, for the temperature,
# die and battery indices: dly (s per stage), vdd, vpb, idd (chain supply current
# before the edge, A), ibat (battery current before the edge, ideal and netlist
# modes), and for ideal mode iref.
proc tame::chain::deck {file args} {
    variable from
    variable to
    variable stop_at
    set o [opts tame::chain::deck $::tame::chain::deck_defaults $args]
    dict with o {}
    if {$tstep eq ""} { set tstep $::tame::chain::tstep }
    if {[catch {tame::units::parse $tstep} x] || $x <= 0} { tame::fail "tame::chain::deck: -tstep '$tstep' is not a positive time" }
    tame::pdk::check_corner $corner
    set res [res_of $file]
    foreach t $temps {
        if {![string is double -strict $t] || $t < -55 || $t > 150} {
            tame::fail "tame::chain::deck: temperature '$t' is not a number in -55..150 degC"
        }
    }
    # Every mode starts from the operating point (a netlist compensator's too:
    # its start-up is the start-up bench's job), so the edge comes early.
    if {$tedge eq "auto"} { set tedge 0.5n }
    foreach {k v} [list -vdd $vdd -tedge $tedge -tstop $tstop] {
        if {[catch {tame::units::parse $v}]} { tame::fail "tame::chain::deck: $k '$v' is not a number" }
    }
    if {$vpb ne "" && [catch {tame::units::parse $vpb}]} { tame::fail "tame::chain::deck: -vpb '$vpb' is not a number" }
    foreach v $vbat {
        if {[catch {tame::units::parse $v}]} { tame::fail "tame::chain::deck: -vbat '$v' is not a number" }
    }
    set tedge_s [tame::units::parse $tedge]
    set tstop_s [expr {$tedge_s + [tame::units::parse $tstop]}]
    set d "* tame chain-delay bench: $mode, corner $corner[expr {$mm ? " (mismatch)" : ""}]"
    if {$title ne ""} { append d ", $title" }
    # dies: the derived library, in which every process draw acts (tame/mc.tcl)
    append d "\n[lib_line $corner $mm $dies]\n"
    append d ".include [stdcells]\n[subckt]"
    switch -- $mode {
        fixed {
            if {$vpb eq ""} { set vpb $vdd }
            append d "vpwr vpwr 0 $vdd\nvpb vpb 0 $vpb\n"
            if {$comp ne ""} {
                # Mismatch is drawn instance by instance in netlist order, so
                # the chain alone gets other draws than the chain behind the
                # compensator of the netlist-mode deck (die 5 of seed 1: 7.5 %
                # apart at 0.9 V). An unpowered copy of the compensator ahead of
                # the chain (battery and outputs unconnected but to its own
                # nodes, every node at 0 V) takes its draws first: the chain
                # then carries the same mismatch in both decks of a die.
                append d [comp_include $comp]
                append d "xcomp 0 0 xcomp_vdd xcomp_vnw [dict get $comp subckt]\n"
            }
        }
        ideal {
            append d "* ---- ideal compensator model: analysis only, not a block netlist\n"
            append d "vbat vbat 0 [lindex $vbat 0]\n"
            append d [ideal_lines $ideal]
        }
        netlist {
            if {$comp eq ""} { tame::fail "tame::chain::deck: -comp needs {file F subckt S}" }
            append d [comp_lines $comp $vbat $cnw]
            append d [nodeset 0.9 $start]
        }
        default { tame::fail "tame::chain::deck: -mode '$mode' is not fixed, ideal or netlist" }
    }
    # The chain draws its supply through a 0 V meter, so its current is known.
    append d "vmeas vpwr vpwrc 0\n"
    # The input edge is VPWR high, so the first stage sees a clean swing.
    append d "vpul pul 0 pulse(0 1 $tedge 50p 50p 1 2)\n"
    append d "bin in 0 v = v(pul) * v(vpwr)\n"
    append d "xchain in vpwrc vpb 0 tame_chain\n"
    append d [control_head $file]
    if {$mode eq "netlist"} { append d [optran_line] }
    set stop_node "v(xchain.n$stop_at)"
    set ndies [expr {max(1, [llength $dies])}]
    set vbats [expr {$mode eq "fixed" ? [list {}] : $vbat}]
    if {$mode eq "ideal" && [llength $dies]} { append d [ideal_nominal_control $ideal] }
    for {set j 0} {$j < $ndies} {incr j} {
        if {[llength $dies]} {
            append d "* die $j\n[die_lines [lindex $dies $j] [expr {$seed + $j}]]"
        }
        if {$mode eq "ideal" && [llength $dies]} { append d [ideal_die_control $ideal $j $res] }
        set ti 0
        foreach t $temps {
            append d "option temp=$t\n"
            set bi 0
            foreach vb $vbats {
                set tag t${ti}_d${j}_b${bi}
                if {$vb ne ""} { append d "alter vbat dc=$vb\n" }
                # Stop once the edge has passed stage 92 (VPWR >= 0.8 V everywhere
                # the bench is meant for; a stuck chain runs to tstop and fails).
                append d "stop when $stop_node > 0.4\n"
                append d "tran $tstep [tame::units::format $tstop_s] 0 $tstep\n"
                append d "meas tran vh find v(vpwr) at=[tame::units::format [expr {$tedge_s * 0.98}]]\n"
                append d "meas tran vb find v(vpb) at=[tame::units::format [expr {$tedge_s * 0.98}]]\n"
                append d "meas tran ich find i(vmeas) at=[tame::units::format [expr {$tedge_s * 0.98}]]\n"
                append d "let vth = vh / 2\n"
                append d "meas tran ta when v(xchain.n$from)=\$&vth rise=1 td=$tedge\n"
                append d "meas tran tb when v(xchain.n$to)=\$&vth rise=1 td=$tedge\n"
                append d "let dly_$tag = (tb - ta) / [expr {$to - $from}]\n"
                append d "let vdd_$tag = vh\nlet vpb_$tag = vb\nlet idd_$tag = ich\n"
                append d "print dly_$tag vdd_$tag vpb_$tag idd_$tag >> $res\n"
                if {$mode ne "fixed"} {
                    # the battery's current before the edge: the compensator's
                    # own plus the chain's standby (idd), told apart by the reader
                    append d "meas tran ibt find i(vbat) at=[tame::units::format [expr {$tedge_s * 0.98}]]\n"
                    append d "let ibat_$tag = -ibt\nprint ibat_$tag >> $res\n"
                }
                if {$mode eq "ideal"} {
                    append d "meas tran ir find i(vsref) at=[tame::units::format [expr {$tedge_s * 0.98}]]\n"
                    append d "let iref_$tag = ir\nprint iref_$tag >> $res\n"
                }
                append d "delete all\ndestroy all\n"
                incr bi
            }
            incr ti
        }
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $file $d
    return $file
}

# A chain deck with the compensator's netlist driving the chain, written as
# tame::chain::deck writes it; its options are kept (netlist_args) so that
# tame::chain::start_from can write its op deck and then rewrite it to start
# from that operating point.
proc tame::chain::netlist_deck {deck args} {
    variable netlist_args
    tame::chain::deck $deck {*}$args
    dict set netlist_args [file normalize $deck] $args
    return $deck
}

# The operating point of every netlist-mode deck among decks, found first
# without the chain: their op decks (tame::chain::op_deck) run, with the
# decks of others (a list that needs no op: fixed-supply Monte Carlo,
# start-ups), in one batch; then each deck is rewritten to start from its
# op deck's point (-start). The transient op that found the point with the
# chain attached took 25-30 s of the 30-35 s a temperature cost (the chain's
# 200 devices, resolving as VDD ramps); the compensator alone takes 2 s,
# and Newton from its point 4 s with the chain (docs/hand-analysis.md
# section 14). Returns the op decks (their logs hold their times); decks
# are rewritten in place.
proc tame::chain::start_from {decks others label quiet} {
    variable netlist_args
    set ops {}
    set pairs {}
    foreach d $decks {
        set k [file normalize $d]
        if {![dict exists $netlist_args $k]} continue
        lassign [op_deck $d {*}[dict get $netlist_args $k]] op ic
        file delete -force $ic
        lappend ops $op
        lappend pairs $d $ic
    }
    tame::ngspice::run [concat $ops $others] -label "$label: operating points" -quiet $quiet
    foreach {d ic} $pairs {
        deck $d {*}[dict get $netlist_args [file normalize $d]] -start $ic
    }
    return $ops
}

# The compensator of a netlist-mode deck: its netlist, the battery at the
# first of vbat, the instance (outputs vpwr and vpb) and the n-well load.
proc tame::chain::comp_lines {comp vbat cnw} {
    set t [comp_include $comp]
    append t "vbat vbat 0 [lindex $vbat 0]\n"
    append t "xcomp vbat 0 vpwr vpb [dict get $comp subckt]\n"
    append t [nwell_line $cnw]
    return $t
}

# The .include line of a compensator view {file F subckt S}.
proc tame::chain::comp_include {comp} {
    if {![dict exists $comp file] || ![dict exists $comp subckt]} {
        tame::fail "tame::chain::deck: -comp needs {file F subckt S}"
    }
    set cf [file normalize [dict get $comp file]]
    if {![file readable $cf]} { tame::fail "tame::chain::deck: compensator netlist $cf not found" }
    return ".include $cf\n"
}

# Results of a finished chain deck (its .res file): dict name -> dict {t i d j b k} -> value,
# e.g. [dict get $r dly {0 0 0}].
proc tame::chain::results {deck} {
    set m [read_res $deck]
    set r [dict create]
    dict for {k v} $m {
        if {[regexp {^(dly|vdd|vpb|idd|iref|ibat)_t(\d+)_d(\d+)_b(\d+)$} $k -> q t d b]} {
            dict set r $q [list $t $d $b] $v
        }
    }
    if {![dict exists $r dly]} { tame::fail "no chain delay in [res_of $deck]" }
    return $r
}

# ---------------------------------------------------------- ideal compensator
# ANALYSIS ONLY. An ideal-element model of the paper's loop (Fig. 5), to test
# the architecture before any transistor is sized:
#   ideal VTH0 monitor (a source at the fitted VTH0 of Mn0's length, shifted by
#   the die's own threshold shift) -> ideal non-inverting amplifier (gain
#   1 + r) -> Mn0 (a kit nfet_01v8, W0/L0) -> ideal mirrors -> the replicas
#   (kit devices at the cells' sizes, nrep_n / nrep_p separate instances in
#   parallel so that their mismatch averages) -> ideal LDO and well buffer.
# Keys (defaults in ideal_defaults):
#   scheme  which replica sets what, and what gives when the well clamps:
#       paper: VDD = VGS of the nfet replica at Iref; VPB makes the hvt pfet
#              replica carry kp*Iref at VSG = VSD = VDD (clamped).
#       max:   as paper, but VDD = max(nfet replica, pfet replica at the
#              forward-bias limit): the supply rises when the well is clamped.
#       swap:  VDD = VSG of the diode-connected pfet replica at kp*Iref, its
#              body on VPB; VPB moves until the nfet replica's VGS at Iref
#              equals VDD (clamped): same fixed point as paper, but when the
#              well clamps the pfet (the slower device) keeps its current.
#       pfet:  VDD = VSG of the pfet replica at kp*Iref with VPB = VDD + vofs0;
#              no well loop, the nfet is not controlled.
#       floor: VDD = VSG of the diode-connected pfet replica at kp*Iref, body
#              on VPB (the pfet, which sets most of the delay, leads); VPB =
#              VDD + vofs0 while the nfet replica at kn*Iref needs no more than
#              VDD, else VPB rises (reverse bias) until VDD is what the nfet
#              replica needs: a one-sided well loop that keeps the nfet's
#              on-current at or above kn*Iref (and so VDD in range).
#       vfloor: as floor, but the well loop holds VDD >= vmin (a voltage
#              floor from the reference) instead of the nfet replica.
#   ref     mn0: Iref from Mn0 at VREF = (1 + r) VMON;  const: Iref = iref
#   vth0    VTH0 the ideal monitor puts out (V), with ref mn0
#   l0 w0 nf0  Mn0: length, finger width (um), fingers;  vds0  its drain voltage (V)
#   kmir    mirror gain Iref / I(Mn0) (ref mn0)
#   kp      pfet target / nfet target
#   vfb     forward-bias limit VPWR - VPB (V);  vnwmax  highest VPB (V)
#   vofs0   fixed VPB - VDD of scheme pfet
#   vmon_track 1: with dies, the monitor follows the die's threshold shift
proc tame::chain::ideal_defaults {} {
    return {scheme paper ref mn0 iref 0 r 0 vth0 {} l0 2 w0 2 nf0 1 vds0 1.0 kmir 1 kp 1
            nrep_n 1 nrep_p 1 vfb 0.4 vnwmax 1.8 vofs0 0 kn 1 vmin 0.8 vmon_track 1}
}

# nrep separate instances of one replica device between the given nets.
proc tame::chain::replica_lines {name nets dev n} {
    set t ""
    for {set i 1} {$i <= $n} {incr i} {
        append t "x${name}_$i $nets [dict get $dev model] W=[dict get $dev w] L=[dict get $dev l]\n"
    }
    return $t
}

proc tame::chain::ideal_lines {p} {
    variable rep_n
    variable rep_p
    set p [dict merge [ideal_defaults] $p]
    dict with p {}
    if {$scheme ni {paper max swap pfet floor vfloor}} {
        tame::fail "ideal compensator: scheme '$scheme' is not paper, max, swap, pfet, floor or vfloor"
    }
    set t ""
    if {$ref eq "mn0"} {
        if {$vth0 eq ""} { tame::fail "ideal compensator: ref mn0 needs vth0" }
        # The monitor: VTH0 plus the die's shift (set in .control per die).
        append t "vmon vmon 0 $vth0\n"
        append t "eamp vref 0 vmon 0 [expr {1.0 + $r}]\n"
        append t "vd0 vd0 0 $vds0\nvsref vd0 d0 0\n"
        # Mn0 as nf0 separate fingers of W0 (the gm/ID tables' and fits' unit
        # finger is W = 2 um), so its mismatch averages as in the layout.
        append t [replica_lines mn0 "d0 vref 0 0" [dict create model sky130_fd_pr__nfet_01v8 w $w0 l $l0] $nf0]
        # A large device at Mn0's length whose threshold the monitor tracks
        # (its mismatch is negligible at this area).
        append t "vtr dtr 0 0.1\nxtrk dtr vref 0 0 sky130_fd_pr__nfet_01v8 W=200 L=$l0\n"
    } elseif {$ref eq "const"} {
        append t "iref0 0 d0 $iref\nvsref d0 0 0\n"
        set kmir 1.0
    } else {
        tame::fail "ideal compensator: ref '$ref' is not mn0 or const"
    }
    set gn [expr {$kmir * $nrep_n * ($scheme eq "floor" ? $kn : 1.0)}]
    set gp [expr {$kmir * $kp * $nrep_p}]
    set clamp_lo "v(vpwr) - $vfb"
    # nfet replica, diode connected: the VGS that carries Iref.
    append t "fn 0 rn vsref $gn\n"
    append t [replica_lines rn "rn rn 0 0" $rep_n $nrep_n]
    switch -- $scheme {
        paper - max {
            # pfet replica at VSG = VSD = VDD, body on vpb; its current against
            # kp*Iref (the sink) sets node pd, which the ideal well amplifier
            # turns into VPB = VDD + A v(pd), clamped.
            append t [replica_lines rp "pd 0 vpwr vpb" $rep_p $nrep_p]
            # (cpd freezes the ideal well loop over the short chain transient;
            # the operating point is unaffected)
            append t "fp pd 0 vsref $gp\nrpd pd 0 1e9\ncpd pd 0 1u\n"
            append t "bpb vpb 0 v = min($vnwmax, max($clamp_lo, v(vpwr) + 1e4 * v(pd)))\n"
            if {$scheme eq "paper"} {
                append t "evdd vpwr 0 rn 0 1\n"
            } else {
                # a second pfet replica, diode connected, body at the limit
                append t "fp2 0 rp2 vsref $gp\n"
                append t [replica_lines rq "0 0 rp2 nw2" $rep_p $nrep_p]
                append t "bnw2 nw2 0 v = v(rp2) - $vfb\n"
                append t "bvdd vpwr 0 v = max(v(rn), v(rp2))\n"
            }
        }
        swap {
            # diode-connected pfet replica carrying kp*Iref, body on vpb: VDD.
            append t "fp3 0 rp3 vsref $gp\n"
            append t [replica_lines rs "0 0 rp3 vpb" $rep_p $nrep_p]
            append t "evdd vpwr 0 rp3 0 1\n"
            # well amplifier: VPB rises while the nfet replica wants more VDD.
            append t "bpb vpb 0 v = min($vnwmax, max($clamp_lo, v(vpwr) + 1e4 * (v(rn) - v(vpwr))))\n"
        }
        floor {
            append t "fp3 0 rp3 vsref $gp\n"
            append t [replica_lines rs "0 0 rp3 vpb" $rep_p $nrep_p]
            append t "evdd vpwr 0 rp3 0 1\n"
            append t "bpb vpb 0 v = min($vnwmax, max($clamp_lo, v(vpwr) + $vofs0 + max(0, 1e4 * (max(v(rn), $vmin) - v(vpwr)))))\n"
        }
        vfloor {
            append t "fp3 0 rp3 vsref $gp\n"
            append t [replica_lines rs "0 0 rp3 vpb" $rep_p $nrep_p]
            append t "evdd vpwr 0 rp3 0 1\n"
            append t "bpb vpb 0 v = min($vnwmax, max($clamp_lo, v(vpwr) + $vofs0 + max(0, 1e4 * ($vmin - v(vpwr)))))\n"
        }
        pfet {
            append t "fp3 0 rp3 vsref $gp\n"
            append t [replica_lines rs "0 0 rp3 vpb" $rep_p $nrep_p]
            append t "evdd vpwr 0 rp3 0 1\n"
            append t "bpb vpb 0 v = min($vnwmax, max($clamp_lo, v(vpwr) + $vofs0))\n"
        }
    }
    return $t
}

# Control lines of the ideal monitor with D2D dies: before the first die the
# tracking device's threshold is measured at the nominal die (27 degC) and kept
# in a shell variable; every die then puts out VTH0 + (its threshold - the
# nominal one), i.e. the ideal monitor follows the die's own threshold shift.
proc tame::chain::ideal_nominal_control {p} {
    set p [dict merge [ideal_defaults] $p]
    if {[dict get $p ref] ne "mn0" || ![dict get $p vmon_track]} { return "" }
    set q "@m.xtrk.msky130_fd_pr__nfet_01v8\[vth\]"
    return "option temp=27\nsave all $q\nop\nlet vtrn = $q\nset vtrnom = \"\$&vtrn\"\ndestroy all\n"
}

proc tame::chain::ideal_die_control {p j res} {
    set p [dict merge [ideal_defaults] $p]
    if {[dict get $p ref] ne "mn0" || ![dict get $p vmon_track]} { return "" }
    set vth0 [dict get $p vth0]
    set q "@m.xtrk.msky130_fd_pr__nfet_01v8\[vth\]"
    set t "option temp=27\nsave all $q\nop\n"
    append t "let vtr_$j = $q\n"
    append t "let vmon_$j = $vth0 + vtr_$j - \$vtrnom\n"
    append t "print vtr_$j vmon_$j >> $res\nalter vmon dc = \$&vmon_$j\ndestroy all\n"
    return $t
}

# ------------------------------------------------------------ start-up bench
# Start-up of a compensator netlist (pins vbat vss vdd vnw) loaded by the
# chain (input held low; -chain 0 leaves it out) and an optional extra load
# -cload: VBAT ramps from 0 to -vbat in -ramp, then holds for -settle, at every
# temperature of -temps, from all nodes at 0 V (uic). Prints per temperature i:
#   vfin_t<i>   the digital supply at the end of the run
#   tset_t<i>   last time |vdd - vfin| > -tol*vfin, measured from the ramp's start
#   gap_t<i>    min over the whole run of v(vnw) - v(vdd) (the well must not
#               go below VPWR by more than the forward-bias limit)
#   vmax_t<i>   peak digital supply (overshoot)
#   ibat_t<i>   battery current at the end (compensator + chain leakage)
#   ripple_t<i> peak-to-peak of the digital supply over the last tenth of the
#               settling window (an oscillating loop shows here)
proc tame::chain::startup_deck {file args} {
    set o [opts tame::chain::startup_deck {-corner tt -temps {27} -comp {} -ramp 1u -vbat 1.8
        -settle 50u -tol 0.01 -cload {} -chain 1 -title {} -cnw default} $args]
    dict with o {}
    tame::pdk::check_corner $corner
    set res [res_of $file]
    if {![dict exists $comp file] || ![dict exists $comp subckt]} {
        tame::fail "tame::chain::startup_deck: -comp needs {file F subckt S}"
    }
    set cf [file normalize [dict get $comp file]]
    if {![file readable $cf]} { tame::fail "tame::chain::startup_deck: compensator netlist $cf not found" }
    foreach {k v} [list -ramp $ramp -settle $settle -tol $tol -vbat $vbat] {
        if {[catch {tame::units::parse $v} x] || $x <= 0} { tame::fail "tame::chain::startup_deck: $k '$v' is not a positive number" }
    }
    if {$chain ni {0 1}} { tame::fail "tame::chain::startup_deck: -chain '$chain' is not 0 or 1" }
    set ramp_s [tame::units::parse $ramp]
    set tend [expr {$ramp_s + [tame::units::parse $settle]}]
    set d "* tame start-up bench: VBAT 0 -> $vbat V in $ramp, corner $corner"
    if {$title ne ""} { append d ", $title" }
    append d "\n[tame::pdk::lib_line $corner]\n"
    if {$chain} { append d ".include [stdcells]\n[subckt]" }
    append d ".include $cf\n"
    append d "vbat vbat 0 pwl(0 0 $ramp $vbat)\n"
    append d "xcomp vbat 0 vpwr vpb [dict get $comp subckt]\n"
    append d [nwell_line $cnw]
    # the chain as the load, input held low (its standby current and capacitance)
    if {$chain} { append d "xchain 0 vpwr vpb 0 tame_chain\n" }
    if {$cload ne ""} { append d "cload vpwr 0 $cload\n" }
    append d [control_head $file]
    set tf [tame::units::format $tend]
    # Largest step: 1/200 of the ramp, within 1..50 ns. The solver's own
    # truncation-error control refines it wherever the loop moves fast; the
    # cap only keeps the ramp itself resolved. 1/2000 (0.5 ns over the whole
    # 51 us of a 1 us ramp) took 118 s against 12 s at ss -20 C for the same
    # answer (gap -0.1412 V both, settling 8.1034 us both, peak 1 mV apart).
    set tmax [tame::units::format [expr {max(1e-9, min(50e-9, $ramp_s / 200.0))}]]
    set tlate [tame::units::format [expr {$tend - 0.1 * [tame::units::parse $settle]}]]
    set ti 0
    foreach t $temps {
        append d "option temp=$t\n"
        append d "tran $tmax $tf 0 $tmax uic\n"
        append d "meas tran vfin find v(vpwr) at=$tf\n"
        append d "let gap = v(vpb) - v(vpwr)\nmeas tran gmin min gap\n"
        append d "meas tran vmx max v(vpwr)\n"
        append d "meas tran ib find i(vbat) at=$tf\n"
        append d "let err = abs(v(vpwr) - vfin) - $tol * vfin\n"
        # err > 0 at t = 0 (vdd = 0); its last fall through 0 is the settling time.
        append d "meas tran ts when err=0 fall=last\n"
        # ripple over the last tenth of the settling window: a loop that
        # oscillates has no final value, whatever vfin says
        append d "meas tran rpp pp v(vpwr) from=$tlate to=$tf\n"
        append d "let vfin_t$ti = vfin\nlet gap_t$ti = gmin\nlet vmax_t$ti = vmx\n"
        append d "let ibat_t$ti = -ib\nlet tset_t$ti = ts\nlet ripple_t$ti = rpp\n"
        append d "print vfin_t$ti gap_t$ti vmax_t$ti ibat_t$ti tset_t$ti ripple_t$ti >> $res\n"
        append d "destroy all\n"
        incr ti
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $file $d
    return $file
}

proc tame::chain::startup_results {deck} {
    set m [read_res $deck]
    set r [dict create]
    dict for {k v} $m {
        if {[regexp {^(vfin|gap|vmax|ibat|tset|ripple)_t(\d+)$} $k -> q t]} { dict set r $q $t $v }
    }
    if {![dict exists $r vfin]} { tame::fail "no start-up result in [res_of $deck]" }
    return $r
}

# ------------------------------------------------------------ small helpers
proc tame::chain::mean {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

proc tame::chain::sigma_over_mu {xs} {
    set m [mean $xs]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ([llength $xs] - 1)) / $m}]
}

# Box-method TC (%/degC): (max - min) / (mean * (Tmax - Tmin)) * 100.
proc tame::chain::tc_box {temps values} {
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    return [expr {100.0 * ($hi - $lo) / ([mean $values] * $span)}]
}

# ------------------------------------------------------------ replica deck
# ANALYSIS: the two replicas alone, the cells' own sizes. Per temperature:
#   in_nom_t<i>, ip_nom_t<i>   nfet and hvt pfet on-currents at VGS = VDS = -vnom,
#                               no body bias (the uncompensated cell at 0.9 V)
#   vgs_t<i>_k<k>              VDD the diode-connected nfet replica needs at irefs(k)
# and a wrdata file per (i, k) of the pfet replica's current at VSG = VSD = that
# VDD against the well offset VNW - VDD swept over -ofs (from to step):
#   DIR/pwell_<corner>_t<i>_k<k>.dat  columns: vofs, ip
proc tame::chain::replica_deck {file args} {
    variable rep_n
    variable rep_p
    set o [opts tame::chain::replica_deck {-corner tt -temps {27} -irefs {} -vnom 0.9
        -ofs {-0.6 0.9 0.005}} $args]
    dict with o {}
    tame::pdk::check_corner $corner
    set res [res_of $file]
    set dir [file dirname [file normalize $file]]
    set mn [dict get $rep_n model]; set mp [dict get $rep_p model]
    set wn [dict get $rep_n w]; set ln [dict get $rep_n l]
    set wp [dict get $rep_p w]; set lp [dict get $rep_p l]
    set d "* tame replica analysis, corner $corner\n[tame::pdk::lib_line $corner]\n"
    # the cell's devices at the fixed supply
    append d "vnn dn 0 $vnom\nxn1 dn dn 0 0 $mn W=$wn L=$ln\n"
    append d "vpp sp 0 $vnom\nvpd pdn 0 0\nxp1 pdn 0 sp sp $mp W=$wp L=$lp\n"
    # the nfet replica, diode connected, fed by a current
    append d "iin 0 g 1u\nxn2 g g 0 0 $mn W=$wn L=$ln\n"
    # the pfet replica at VSG = VSD = vs, body at vs + vofs
    append d "vs s 0 $vnom\nvofs nw s 0\nvip dp 0 0\nxp2 dp 0 s nw $mp W=$wp L=$lp\n"
    append d "[control_head $file]set wr_singlescale\nset wr_vecnames\n"
    lassign $ofs ofrom oto ostep
    set ti 0
    foreach t $temps {
        append d "option temp=$t\nop\n"
        append d "let in_nom_t$ti = -i(vnn)\nlet ip_nom_t$ti = i(vpd)\nprint in_nom_t$ti ip_nom_t$ti >> $res\n"
        set ki 0
        foreach ir $irefs {
            append d "alter iin dc=$ir\nop\nlet vgs_t${ti}_k$ki = v(g)\nprint vgs_t${ti}_k$ki >> $res\n"
            append d "alter vs dc=\$&vgs_t${ti}_k$ki\n"
            append d "dc vofs $ofrom $oto $ostep\n"
            append d "let ip = i(vip)\nwrdata [file join $dir pwell_${corner}_t${ti}_k$ki.dat] ip\n"
            incr ki
        }
        incr ti
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $file $d
    return $file
}

# ------------------------------------------------------------ junction deck
# ANALYSIS: the junctions a forward-biased n-well opens, with the kit's own
# models. The p+/n-well junction is taken from the BSIM4 junction model of
# pfet_01v8_hvt itself (jss, jsws, jswgs, njs, xtis of the model card): the
# kit's separate diode subcircuits (sky130_fd_pr__diode_pd2nw_05v5_hvt) give
# currents quantised to powers of two in ngspice 45 under `.option scale`
# (measured: 2^-16 A, 2^-10 A for areas 100 and 1e4 um^2), so they are not used.
# The std cells' netlist gives no AS/AD/PS/PD, so the chain bench itself
# carries no junction current: these figures are added by hand.
#   xja  100 um^2 of source area, no perimeter          -> ija (A per 100 um^2)
#   xjp  10 um of source perimeter (1 um of it gate edge) -> ijp
#   xjc  one inv_1 pfet, source and drain both at VPWR (the output high), the
#        diffusions from the cell's layout: 0.26 um^2 and 2.52 um each  -> ijc
#   xjz  the same pfet with no AS/AD/PS/PD, as the std cells' netlist gives it
#        (BSIM4 then gives a current that rises towards cold: a model artefact
#        the chain bench carries)                                      -> ijz
#   xq   the kit's vertical pnp (p+ emitter, n-well base, substrate
#        collector), sky130_fd_pr__pnp_05v5_W0p68L0p68            -> ie, ic
# all against the forward bias VF (p+ above the well); wrdata
# DIR/junction_<corner>_t<i>.dat columns: vf, ija, ijp, ijc, ijz, ie, ic.
proc tame::chain::junction_deck {file args} {
    set o [opts tame::chain::junction_deck {-corner ff -temps {80} -vf {0 0.7 0.01}} $args]
    dict with o {}
    tame::pdk::check_corner $corner
    set res [res_of $file]
    set dir [file dirname [file normalize $file]]
    set d "* tame junction analysis, corner $corner\n[tame::pdk::lib_line $corner]\n"
    append d "vf vf 0 0\n"
    set m sky130_fd_pr__pfet_01v8_hvt
    append d "va vf a 0\nxja a a a 0 $m W=1 L=0.15 as=100 ad=0 ps=0 pd=0\n"
    append d "vp vf p 0\nxjp p p p 0 $m W=1 L=0.15 as=0 ad=0 ps=10 pd=0\n"
    append d "vc1 vf c1 0\nxjc c1 c1 c1 0 $m W=1 L=0.15 as=0.26 ad=0.26 ps=2.52 pd=2.52\n"
    append d "vz vf z 0\nxjz z z z 0 $m W=1 L=0.15\n"
    append d "ve vf e 0\nvc c 0 0\nxq c 0 e sky130_fd_pr__pnp_05v5_W0p68L0p68\n"
    append d "[control_head $file]set wr_singlescale\nset wr_vecnames\n"
    lassign $vf vfrom vto vstep
    set ti 0
    foreach t $temps {
        append d "option temp=$t\ndc vf $vfrom $vto $vstep\n"
        append d "let ija = i(va)\nlet ijp = i(vp)\nlet ijc = i(vc1)\nlet ijz = i(vz)\nlet ie = i(ve)\nlet ic = i(vc)\n"
        append d "wrdata [file join $dir junction_${corner}_t$ti.dat] ija ijp ijc ijz ie ic\n"
        incr ti
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $file $d
    return $file
}

# ------------------------------------------------------------ reference deck
# ANALYSIS: the ideal current reference, Iref = I(Mn0) at VGS = VREF = (1 + r) VTH0,
# with VTH0 an ideal source at the fitted value of Mn0's length (no monitor
# circuit), for every length of -lengths and every ratio of -ratios, at the
# temperatures of -temps, Mn0 being -nf0 fingers of -w0 (default one finger
# of 2 um, the unit of the gm/ID tables and so of the fits). Prints
# iref_l<i>_r<j>_t<k> (A).
#   -vth0 {L vth0 ...}  the fitted VTH0 per length (tame::fits::device)
proc tame::chain::reference_deck {file args} {
    set o [opts tame::chain::reference_deck {-corner tt -temps {-20 0 27 55 80} -lengths {}
        -ratios {} -vth0 {} -w0 2 -nf0 1 -vds0 1.0} $args]
    dict with o {}
    tame::pdk::check_corner $corner
    set res [res_of $file]
    set d "* tame ideal reference analysis, corner $corner\n[tame::pdk::lib_line $corner]\n"
    append d "vd0 vd0 0 $vds0\n"
    set li 0
    foreach l $lengths {
        if {![dict exists $vth0 $l]} { tame::fail "tame::chain::reference_deck: no VTH0 for L=$l" }
        append d "vmon$li vmon$li 0 [dict get $vth0 $l]\n"
        set ri 0
        foreach r $ratios {
            set n l${li}_r$ri
            append d "e$n g$n 0 vmon$li 0 [expr {1.0 + $r}]\n"
            append d "v$n vd0 d$n 0\nx$n d$n g$n 0 0 sky130_fd_pr__nfet_01v8 W=$w0 L=$l m=$nf0\n"
            incr ri
        }
        incr li
    }
    append d [control_head $file]
    set ti 0
    foreach t $temps {
        append d "option temp=$t\nop\n"
        for {set li 0} {$li < [llength $lengths]} {incr li} {
            for {set ri 0} {$ri < [llength $ratios]} {incr ri} {
                append d "let iref_l${li}_r${ri}_t$ti = i(vl${li}_r$ri)\nprint iref_l${li}_r${ri}_t$ti >> $res\n"
            }
        }
        incr ti
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $file $d
    return $file
}

# The start-up set of the spec: VBAT ramps of 1 us and 1 ms at every corner,
# one deck per corner and ramp (temperatures looped inside). Returns a list of
# {deck corner ramp}; run the decks with tame::ngspice::run and read each with
# tame::chain::startup_results.
proc tame::chain::startup_decks {dir comp args} {
    set o [opts tame::chain::startup_decks [dict create -corners [tame::pdk::corners] \
        -temps [tame::pdk::temps] -ramps {1u 1m} -settle {} -chain 1] $args]
    dict with o {}
    set out {}
    foreach c $corners {
        foreach r $ramps {
            # settle: 50 us after a fast ramp, a tenth of the ramp after a slow one
            set st [expr {$settle ne "" ? $settle : [tame::units::format [expr {max(50e-6, 0.1 * [tame::units::parse $r])}]]}]
            set deck [file join $dir startup_${c}_$r.sp]
            startup_deck $deck -corner $c -temps $temps -comp $comp -ramp $r -settle $st -chain $chain \
                -title "ramp $r"
            lappend out [list $deck $c $r]
        }
    }
    return $out
}
