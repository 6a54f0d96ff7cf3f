# The chain-delay and start-up benches (tame/bench_chain.tcl), and the
# ideal-compensation figures docs/hand-analysis.md claims (section 5: the
# paper's scheme misses the TC row even with ideal blocks; the chosen one meets it).
# Budget: under 4 minutes on 2 cores (three small parallel batches).
source [file join [file dirname [info script]] common.tcl]

set cdir [file join $::scratch chain]
file mkdir $cdir

# ---------------------------------------------------------------- writers
test chain-1 {the chain: 100 inv_1 stages, VPWR and VPB as separate pins, VNB on ground} -body {
    set t [tame::chain::subckt]
    list [regexp -all {sky130_fd_sc_hd__inv_1} $t] \
         [regexp {\.subckt tame_chain in vpwr vpb vgnd} $t] \
         [regexp {x1 in vgnd vgnd vpb vpwr n1 sky130_fd_sc_hd__inv_1} $t] \
         [regexp {x100 n99 vgnd vgnd vpb vpwr n100 } $t]
} -result {100 1 1 1}

test chain-2 {fixed-mode deck: its own VPWR and VPB sources, measures stage 10 to 90, loops temperatures} -body {
    set d [tame::chain::deck [file join $cdir w.sp] -corner ss -temps {-20 80} -vdd 0.9 -vpb 0.7]
    set t [slurp $d]
    list [regexp {\.lib \S+/build/models/sky130_ss.lib.spice ss\n} $t] [regexp {vpwr vpwr 0 0.9\n} $t] [regexp {vpb vpb 0 0.7\n} $t] \
         [regexp -all {option temp=} $t] [regexp {when v\(xchain.n10\)=\$&vth rise=1} $t] \
         [regexp {let dly_t1_d0_b0 = \(tb - ta\) / 80} $t] [regexp {tame-deck-complete} $t]
} -result {1 1 1 2 1 1 1}

test chain-3 {bad options are one clear error, and nothing is written} -body {
    set f [file join $cdir bad.sp]
    file delete -force $f
    set r {}
    foreach args {{-corner xx} {-mode magic} {-temps {hot}} {-bogus 1} {-mode netlist} {-vdd 0.9x}} {
        catch {tame::chain::deck $f {*}$args} msg opts
        lappend r [lindex [dict get $opts -errorcode] 0]
    }
    lappend r [file exists $f]
} -result {TAME TAME TAME TAME TAME TAME 0}

test chain-4 {netlist mode and the start-up bench take any compensator with pins vbat vss vdd vnw} -body {
    set comp [list file [file join $::root tests cases chain follower.spice] subckt tame_follower]
    set a [slurp [tame::chain::deck [file join $cdir n.sp] -mode netlist -comp $comp -vbat {1.62 1.98}]]
    set b [slurp [tame::chain::startup_deck [file join $cdir su.sp] -comp $comp -ramp 1m -temps {-20 27 80}]]
    list [regexp {xcomp vbat 0 vpwr vpb tame_follower} $a] [regexp -all {alter vbat dc=} $a] \
         [regexp {vbat vbat 0 pwl\(0 0 1m 1.8\)} $b] [regexp -all {meas tran gmin min gap} $b] \
         [regexp {xchain 0 vpwr vpb 0 tame_chain} $b]
} -result {1 2 1 3 1}

test chain-4b {the op deck: the compensator alone at the first die, temperature and battery voltage, its node voltages written beside it under a lower-case name} -body {
    set comp [list file [file join $::root tests cases chain follower.spice] subckt tame_follower]
    lassign [tame::chain::op_deck [file join $cdir Net_A.sp] -comp $comp -corner ss -temps {-20 80} -vbat {1.62 1.98}] op ic
    set t [slurp $op]
    list [file tail $op] [file tail $ic] [regexp {xcomp vbat 0 vpwr vpb tame_follower} $t] [regexp {xchain|vmeas|vpul} $t] \
         [regexp {optran 1 1 1 } $t] [regexp {option temp=-20\nalter vbat dc=1.62\nop\nwrnodev net_a_op.ic\n} $t] \
         [regexp -all {option temp=} $t] [regexp {sky130_ss.lib.spice ss\n} $t] \
         [catch {tame::chain::op_deck [file join $cdir f.sp] -mode fixed} m] [string match "*only a netlist-mode deck*" $m]
} -result {net_a_op.sp net_a_op.ic 1 0 1 1 1 1 1 1}

test chain-4c {a netlist deck started from an op deck's node voltages: a nodeset per node (devices' internal nodes left out), the chain at that VPWR; a missing or empty file is an error naming it} -body {
    set comp [list file [file join $::root tests cases chain follower.spice] subckt tame_follower]
    set ic [file join $cdir start.ic]
    tame::write_atomic $ic "* Intermediate Transient Solution\n.ic v(vpwr) = 0.95\n.ic v(xcomp.a) = 0.5\n.ic v(xcomp.xm1#body) = 0.1\n.ic v(vbat) = 1.8\n"
    set t [slurp [tame::chain::deck [file join $cdir s.sp] -mode netlist -comp $comp -start $ic]]
    set bad [file join $cdir empty.ic]
    tame::write_atomic $bad "* nothing\n"
    list [regexp -line {^\.nodeset v\(xcomp\.a\)=0\.5$} $t] [regexp {#} [join [regexp -all -inline -line {^\.nodeset.*$} $t]]] \
         [regexp {v\(xchain.n1\)=0.95 v\(xchain.n2\)=0 v\(xchain.n3\)=0.95} $t] [regexp {v\(vpwr\)=0.9 } $t] \
         [catch {tame::chain::deck [file join $cdir s2.sp] -mode netlist -comp $comp -start [file join $cdir none.ic]} m] \
         [string match "*none.ic*" $m] \
         [catch {tame::chain::deck [file join $cdir s3.sp] -mode netlist -comp $comp -start $bad} m2] \
         [string match "*empty.ic: no node voltages*" $m2]
} -result {1 0 1 0 1 1 1 1}

# ---------------------------------------------------------------- simulations
# One batch: the uncompensated chain at three corner/temperatures, the ideal
# compensator (analysis-only deck) in two schemes over five temperatures, and
# the start-up bench on the fixture.
set comp [list file [file join $::root tests cases chain follower.spice] subckt tame_follower]
set tc_temps {-20 0 27 55 80}
set ::decks [list \
    [tame::chain::deck [file join $cdir tt27.sp] -corner tt -temps 27] \
    [tame::chain::deck [file join $cdir ss27.sp] -corner ss -temps 27] \
    [tame::chain::deck [file join $cdir ff80.sp] -corner ff -temps 80] \
    [tame::chain::deck [file join $cdir ideal_paper.sp] -corner tt -temps $tc_temps -mode ideal \
         -ideal {scheme paper ref const iref 20.91e-6 kp 0.1106}] \
    [tame::chain::deck [file join $cdir ideal_floor.sp] -corner tt -temps $tc_temps -mode ideal \
         -ideal {scheme floor kn 0.55 vmin 0.8 ref const iref 20.91e-6 kp 0.1106}] \
    [tame::chain::startup_deck [file join $cdir su_run.sp] -comp $comp -ramp 1u -settle 4u -temps 27]]
set ::run_error ""
if {[catch {tame::ngspice::run $::decks -label "chain.test" -quiet 1} err]} { set ::run_error $err }

proc dly {name {ti 0}} {
    return [dict get [tame::chain::results [file join $::cdir $name.sp]] dly [list $ti 0 0]]
}
set ::cdir $cdir

test chain-5 {all bench decks ran clean} -body { set ::run_error } -result {}

test chain-6 {uncompensated chain reproduces the kit probe: 666 ps tt 27C, 1908 ps ss 27C, 161 ps ff 80C (within 3 %)} -body {
    set out {}
    foreach {name ref} {tt27 666e-12 ss27 1908e-12 ff80 161e-12} {
        set d [dly $name]
        lappend out [expr {abs($d / $ref - 1) < 0.03 ? "ok" : "$name [format %.1f [expr {$d * 1e12}]] ps"}]
    }
    set out
} -result {ok ok ok}

test chain-7 {ideal blocks, paper scheme: on-currents held, yet the delay TC at tt is 0.13 %/C (> 0.1): the finding of section 5} -body {
    set ds [lmap i {0 1 2 3 4} {dly ideal_paper $i}]
    set tc [tame::chain::tc_box $::tc_temps $ds]
    set r [tame::chain::results [file join $::cdir ideal_paper.sp]]
    # tt 27C is the uncompensated point: VDD 0.9 V, VPB = VDD, 666 ps
    list [expr {$tc > 0.12 && $tc < 0.145 ? "ok" : "TC $tc"}] \
         [expr {abs([dict get $r vdd {2 0 0}] - 0.9) < 0.002}] \
         [expr {abs([lindex $ds 2] / 666e-12 - 1) < 0.01}]
} -result {ok 1 1}

test chain-8 {ideal blocks, the chosen scheme (pfet replica leads VDD, one-sided well floor kn 0.55): TC 0.051 %/C at tt, VDD inside 0.8..1.2 V} -body {
    set ds [lmap i {0 1 2 3 4} {dly ideal_floor $i}]
    set tc [tame::chain::tc_box $::tc_temps $ds]
    set r [tame::chain::results [file join $::cdir ideal_floor.sp]]
    set vs [lmap i {0 1 2 3 4} {dict get $r vdd [list $i 0 0]}]
    list [expr {$tc > 0.04 && $tc < 0.062 ? "ok" : "TC $tc"}] \
         [expr {[tcl::mathfunc::min {*}$vs] >= 0.799 && [tcl::mathfunc::max {*}$vs] <= 1.2}]
} -result {ok 1}

test chain-9 {start-up bench on the fixture: final value, settling time inside the run, well above the supply, no ripple} -body {
    set r [tame::chain::startup_results [file join $::cdir su_run.sp]]
    set vf [dict get $r vfin 0]; set ts [dict get $r tset 0]; set gap [dict get $r gap 0]
    set rp [dict get $r ripple 0]
    # the fixture settles to vbat/2 - VGS(follower, body on ground) ~ 0.2 V within the 1 us ramp
    list [expr {$vf > 0.1 && $vf < 0.6 ? "ok" : "vfin $vf"}] \
         [expr {$ts > 0.5e-6 && $ts < 5e-6 ? "ok" : "tset $ts"}] \
         [expr {$gap > -1e-3 ? "ok" : "gap $gap"}] \
         [expr {$rp < 1e-3 ? "ok" : "ripple $rp"}]
} -result {ok ok ok ok}

cleanupTests
