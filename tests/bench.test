# The amplifier bench writer (tame/bench.tcl) on the hand-written test
# amplifier tests/cases/amp_example (a two-stage Miller, non-inverting gain
# 1.2 into 2 pF) and its follower copy amp_example_buf (20 pF of n-well).
source [file join [file dirname [info script]] common.tcl]

set ex  [file join $::root tests cases amp_example]
set exs [file join $ex amp_example.spec]
set bf  [file join $::root tests cases amp_example_buf]
set bfs [file join $bf amp_example_buf.spec]

# One parallel batch serves most tests: tt 27 of both blocks.
set res [tame::bench::measure_many [list \
    [list $ex $exs tt 27] [list $bf $bfs tt 27]] -quiet 1]
lassign $res r b

test bench-1 {every asked figure comes back as a number} -body {
    set missing {}
    foreach k [tame::bench::figures_known] {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { lappend missing $k }
    }
    set missing
} -result {}

test bench-2 {the probe's loop gain at unity feedback is the open-loop gain: equal for the follower, its crossover the GBW for both} -body {
    # The probe runs at beta = 1 (R1 = 0, the divider's R2 as the load).
    # The follower's open-loop fixture has the same network and operating
    # point: T(0) = A(0). The non-inverting block's input sits at vout_dc in
    # the probe's loop (1.1 V, near amp_example's input-range top) against
    # vout_dc/gain_cl in the open loop, so T(0) is somewhat lower (2.3 dB
    # measured); beta = 1/gain_cl, the old probe, would be 1.6 dB lower
    # again. Either way the crossover of T at beta = 1 is A's unity-gain
    # frequency.
    set bad {}
    set d [expr {[dict get $b gain_db] - [dict get $b loop_gain_db]}]
    if {abs($d) > 0.1} { lappend bad "follower: T(0) off A(0) by $d dB" }
    set d [expr {[dict get $r gain_db] - [dict get $r loop_gain_db]}]
    if {$d < 0 || $d > 3} { lappend bad "non-inverting: T(0) below A(0) by $d dB, not 0..3" }
    foreach x [list $r $b] n {non-inverting follower} {
        set e [expr {[dict get $x loop_ugf] / [dict get $x gbw] - 1}]
        if {abs($e) > 0.05} { lappend bad "$n: loop crossover [dict get $x loop_ugf] against GBW [dict get $x gbw]" }
    }
    set bad
} -result {}

test bench-3 {loop unity-gain frequency ~ GBW / gain_cl for the Miller amplifier} -body {
    set x [expr {[dict get $r loop_ugf] * 1.2 / [dict get $r gbw]}]
    expr {$x > 0.8 && $x < 1.25 ? "ok" : "ratio $x"}
} -result ok

test bench-4 {figures of the test amplifier lie where hand analysis puts them} -body {
    # gm1/Cc ~ 95 uS / 1 pF -> ~15 MHz; Iq = 10 + 12.5 + 100 uA + divider;
    # phase margin of a nulled Miller amp into 2 pF: 60..80 deg.
    set bad {}
    foreach {k lo hi} {gain_db 60 85 gbw 8e6 30e6 pm 55 85 iq 115e-6 140e-6
                       psrr_dc_db 50 100 slew_up 2e6 50e6 slew_dn 2e6 50e6
                       swing_lo 0 0.4 swing_hi 1.4 1.8 icmr_lo 0.3 0.9 icmr_hi 1.0 1.5} {
        set v [dict get $r $k]
        if {$v < $lo || $v > $hi} { lappend bad "$k=$v" }
    }
    set bad
} -result {}

test bench-5 {PSRR falls with frequency} -body {
    expr {[dict get $r psrr_1meg_db] < [dict get $r psrr_dc_db] - 20}
} -result 1

test bench-6 {follower into 20 pF of n-well: unity loop gain = open-loop gain, lower PM} -body {
    list [expr {abs([dict get $b gain_db] - [dict get $b loop_gain_db]) < 0.2}] \
         [expr {[dict get $b pm] < [dict get $r pm] - 15}] \
         [expr {[dict get $b settle_time] > [dict get $r settle_time]}]
} -result {1 1 1}

test bench-7 {the n-well diode is sized to the spec's capacitance at the output voltage} -body {
    lassign [tame::bench::nwell_area 20e-12 1.0] a p
    set dir [file join $::scratch nwell]; file mkdir $dir
    set deck [file join $dir nwell.sp]
    tame::write_atomic $deck "* n-well C\n[tame::pdk::lib_line tt]\nV1 c 0 dc 1.0 ac 1
X1 0 c sky130_fd_pr__photodiode area=$a perim=$p\n.control\nop\nac lin 1 1meg 1meg
let cw = imag(i(v1))/(2*pi*1e6)\nprint cw\n[tame::ngspice::footer].endc\n.end\n"
    tame::ngspice::run [list $deck] -quiet 1
    set c [expr {abs([dict get [tame::ngspice::read_measures [file join $dir nwell.log]] cw])}]
    expr {abs($c / 20e-12 - 1) < 0.03 ? "ok" : "C = $c"}
} -result ok

test bench-8 {the deck is a plain ngspice file a designer runs by hand} -body {
    set deck [file join $::root build bench amp_example tt_t27 amp_example.sp]
    set t [slurp $deck]
    set dir [file dirname $deck]
    set here [pwd]; cd $dir
    catch {exec ngspice -b $deck 2>@1} out
    cd $here
    list [regexp {tame-deck-complete} $out] [regexp -line {^\.include /} $t] \
         [regexp -nocase {gbw_t27\s*=} $out]
} -result {1 1 1}

test bench-9 {unknown figure, missing netlist, unhandled config: one clear error} -body {
    set e1 [catch {tame::bench::measure $ex $exs tt 27 {gain_db bogus}} m1]
    set e2 [catch {tame::bench::measure [file join $::scratch nope] $exs tt 27} m2]
    set sp [file join $::scratch reg.spec]
    tame::write_atomic $sp [string map {noninverting regulator} [slurp $exs]]
    set e3 [catch {tame::bench::measure $ex $sp tt 27 {gain_db}} m3]
    list $e1 [string match "*unknown bench figure 'bogus'*" $m1] \
         $e2 [string match "*nope.spice: block netlist not found*" $m2] \
         $e3 [string match "*reg.spec:*config*" $m3]
} -result {1 1 1 1 1 1}

test bench-10 {a broken block is an error naming its deck, not a number} -body {
    set dir [file join $::scratch amp_broken]; file mkdir $dir
    tame::write_atomic [file join $dir amp_broken.spice] \
        [string map {amp_example amp_broken sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_bogus} \
             [slurp [file join $ex amp_example.spice]]]
    set e [catch {tame::bench::measure $dir $exs tt 27 {iq}} m]
    list $e [string match "*amp_broken.sp*" $m]
} -result {1 1}

test bench-10 {the short form runs tt 27 and the worst points of hand analysis section 10} -body {
    # ss 80 (gain, GBW, PM, slew), ff -20 (PM at the highest GBW), sf -20 and
    # fs -20 (swing, input range, mirrors): where the long form found FAILs.
    set pts [tame::bench::ci_points]
    list [lindex $pts 0] [lsort [lrange $pts 1 end]] [expr {[llength $pts] <= 5}]
} -result {{tt 27} {{ff -20} {fs -20} {sf -20} {ss 80}} 1}

cleanupTests
