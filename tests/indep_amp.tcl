# An independent amplifier bench (issue 13), written apart from the tool's
# (tame/bench.tcl): it calls none of its fixture or extraction procs and
# shares only the one ngspice runner (tame::ngspice::run, read_measures,
# read_wrdata, log_of), the model line of a corner (tame::pdk::lib_line) and
# the spec reader (tame::spec::read). It measures every figure the datasheets
# and the sign-off reports publish, by other methods than the tool's:
#
#   gbw           the loop closed in its real configuration through an ideal
#                 buffer (E source) from the divider tap (or the output) to
#                 inn, AC on inp: A(f) = v(out) / (v(inp) - v(inn)), the
#                 error-voltage method, its first fall through 1. The DC point
#                 is the loop's own, and the output carries only the stated
#                 load (cload, the divider), not inn's gate. The tool opens
#                 the loop with a servo.
#   gain_db       the slope dvout/dvd of the open-loop DC sweep below, at
#                 vout = vout_dc (interpolated): DC and differential (inn
#                 held), where the error-voltage gain at 0.1 Hz also carries
#                 the common-mode gain (the inputs move together there).
#   pm            Middlebrook's double injection at beta = 1 (unity feedback,
#                 the divider's total rfb from out to ground as the load): one
#                 fixture with a series voltage source at the break (Tv =
#                 -v(out)/v(inn side)), one with a shunt current source and
#                 an ammeter on each side (Ti = i(into out)/i(into inn side)),
#                 T = (Tv Ti - 1)/(Tv + Ti + 2). The tool uses Tian's
#                 single-formula probe. The output sits at vout_dc.
#   swing         an open-loop DC sweep: inn held at vout_dc/gain_cl, inp =
#                 inn + the closed loop's own input error (an E source copies
#                 it from the gain fixture's operating point: the trip point)
#                 + a fine sweep; the gain is the central difference dvout/dvd
#                 and the swing the contiguous output range around vout_dc
#                 where it is at least half its peak, each end interpolated.
#   icmr          a unity follower with the load, stepped in input level (an
#                 AC analysis at 0.1 Hz at every level, 30 mV apart, in a deck
#                 shared with the other blocks' followers at that point): the
#                 small-signal gain Re(vout/vin) within 1 % of 1, each end
#                 interpolated between levels in log |g - 1|. The tool
#                 differentiates one DC sweep.
#   slew          the real configuration, the large step the definition asks
#                 for, resampled on its own grid (settle_time/500) from just
#                 after the input edge: slew_up/dn is the local slope dv/dt
#                 (central difference over 4 steps) where the output crosses
#                 50 % of its move; slew_peak_up/dn the largest slope in the
#                 edge's direction with the output between 10 % and 90 % of
#                 its move (so the edge's feedthrough, which moves supply_amp's
#                 output 12 % within the input edge, is not taken). The tool
#                 averages 20-80 %. The peak bounds any average from above;
#                 it is not the compared figure because ref_amp's rising edge
#                 starts 1.7-1.8 x faster than it slews on (Miller feedthrough
#                 then I/Cc), too near the factor of 2 a tolerance must catch.
#   settle_time   the real configuration, a `step` V output step around
#                 vout_dc; its own time step (settle_time/500), the final
#                 value as the mean of the last 10 % of each hold, and a
#                 backward search for the last sample outside the band.
#   iq            the vdd supply's current at the operating point of the gain
#                 fixture (the real configuration; ibias hangs from vdd).
# A deck per block and point with every fixture but the ICMR follower, and a
# deck per point with the ICMR followers of every block (a second one where
# two netlists define a subcircuit of the same name, as a schematic and its
# extraction do); all decks of a batch go through one tame::ngspice::run, in
# parallel, one thread each.
# Sourced by tests/indep_amp.test.

namespace eval indep_amp {
    # frequency of "DC", points per decade of the AC sweep
    variable f_dc 0.1
    variable ac_ppd 50
    # open-loop sweep: half-width = k_sweep * supply / (the spec's minimum
    # gain), in n_sweep steps
    variable k_sweep 2.0
    variable n_sweep 1200
    # ICMR: level step (V), and the window of the follower's gain: within
    # 1 % of unity (the window tame/bench.tcl's linear_range applies; issue
    # 13's text and tame::bench::conditions say >= 0.99 only, which would
    # accept the gain of 1.01-1.3 ref_amp's follower has below 0.46 V, as its
    # tail leaves saturation, and put its icmr_lo near 0.05 V)
    variable ic_step 0.03
    variable ic_win 0.01
    # transient: time step as a fraction of the spec's settle_time, and the
    # hold of each level in settle times
    variable tr_frac 2e-3
    variable hold 2.0
}

# The block's subcircuit: the one .subckt with the pins vdd vss inp inn out
# ibias (one named after the file wins when there are several).
proc indep_amp::subckt_of {netlist} {
    set names {}
    foreach line [split [tame::slurp $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+vdd\s+vss\s+inp\s+inn\s+out\s+ibias\s*$} $line -> n]} {
            lappend names $n
        }
    }
    if {[llength $names] == 0} {
        tame::fail "$netlist: no '.subckt NAME vdd vss inp inn out ibias'"
    }
    if {[llength $names] == 1} { return [lindex $names 0] }
    set base [file rootname [file tail $netlist]]
    foreach n $names { if {[string equal -nocase $n $base]} { return $n } }
    tame::fail "$netlist: several subcircuits with the amplifier's pins ($names)"
}

proc indep_amp::num {x} { return [format %.9g $x] }

# The conditions of the figures' definitions, from the spec.
proc indep_amp::conditions {spec} {
    set c [dict create]
    set cfg [dict get $spec config]
    if {$cfg eq "noninverting"} {
        foreach k {gain_cl rfb} {
            if {![dict exists $spec $k]} { tame::fail "[dict get $spec _file]: config noninverting needs the key '$k'" }
        }
        set g [dict get $spec gain_cl]
        set rfb [dict get $spec rfb]
    } elseif {$cfg in {open follower}} {
        set g 1.0; set rfb 0
    } else {
        tame::fail "[dict get $spec _file]: config '$cfg' is not an amplifier configuration this bench knows"
    }
    set vo [dict get $spec vout_dc]
    dict set c cfg $cfg
    dict set c g $g
    dict set c rfb $rfb
    dict set c vo $vo
    dict set c vcm [expr {$vo / $g}]
    foreach k {supply cload ibias step settle_time} { dict set c $k [dict get $spec $k] }
    dict set c tol [expr {[dict exists $spec settle_tol] ? [dict get $spec settle_tol] : 0.01}]
    # the large step: the output range the spec asks for, or the settling
    # step around vout_dc when that range is narrower than it
    set lo [expr {max([dict get $spec swing_lo], $g * [dict get $spec icmr_lo])}]
    set hi [expr {min([dict get $spec swing_hi], $g * [dict get $spec icmr_hi])}]
    if {$hi - $lo < [dict get $spec step]} {
        set lo [expr {$vo - [dict get $spec step] / 2.0}]
        set hi [expr {$vo + [dict get $spec step] / 2.0}]
    }
    dict set c slo $lo
    dict set c shi $hi
    dict set c gain_min [dict get $spec gain_db]
    return $c
}

# Supply, bias, block and load of fixture f (nodes f_vdd f_p f_n f_o).
proc indep_amp::block {f sub c {inn n} {out o} {divider 1}} {
    set s "* fixture $f\n"
    append s "V${f}_dd ${f}_vdd 0 dc [num [dict get $c supply]]\n"
    append s "I${f}_b ${f}_vdd ${f}_ib dc [num [dict get $c ibias]]\n"
    append s "X$f ${f}_vdd 0 ${f}_p ${f}_$inn ${f}_$out ${f}_ib $sub\n"
    append s "C${f}_l ${f}_o 0 [num [dict get $c cload]]\n"
    return $s
}

# The real feedback network from f_o to the node inn reads: the divider (tap
# f_t) for noninverting, nothing (inn is out) otherwise. Returns the text and
# the node inn connects to.
proc indep_amp::divider {f c} {
    if {[dict get $c cfg] ne "noninverting"} { return [list "" o] }
    set rfb [dict get $c rfb]
    set g [dict get $c g]
    set r2 [expr {$rfb / $g}]
    set r1 [expr {$rfb - $r2}]
    if {$r1 < 1e-3} {
        return [list "R${f}_2 ${f}_o 0 [num $rfb]\n" o]
    }
    return [list "R${f}_1 ${f}_o ${f}_t [num $r1]\nR${f}_2 ${f}_t 0 [num $r2]\n" t]
}

# The pwl text of a step input: lo, up at t1, down at t2, edges tr.
proc indep_amp::pwl {lo hi t1 t2 tr} {
    return "pwl(0 [num $lo] [num $t1] [num $lo] [num [expr {$t1 + $tr}]] [num $hi]\
 [num $t2] [num $hi] [num [expr {$t2 + $tr}]] [num $lo])"
}

# Timing of the transient: edge up at t1, down at t2, end tend, edge tr,
# time step h.
proc indep_amp::timing {c} {
    variable tr_frac
    variable hold
    set ts [dict get $c settle_time]
    set t1 [expr {0.2 * $ts}]
    set t2 [expr {$t1 + $hold * $ts}]
    return [dict create t1 $t1 t2 $t2 tend [expr {$t2 + $hold * $ts}] \
        tr [expr {$ts / 1000.0}] h [expr {$tr_frac * $ts}]]
}

# The input levels of the ICMR search: a grid through the operating input.
proc indep_amp::ic_levels {c} {
    variable ic_step
    set vcm [dict get $c vcm]
    set sup [dict get $c supply]
    set kmin [expr {-int(floor($vcm / $ic_step + 1e-9))}]
    set kmax [expr {int(floor(($sup - $vcm) / $ic_step + 1e-9))}]
    set out {}
    for {set k $kmin} {$k <= $kmax} {incr k} { lappend out [expr {$vcm + $k * $ic_step}] }
    return $out
}

# Half-width and step of the open-loop sweep.
proc indep_amp::sweep {c} {
    variable k_sweep
    variable n_sweep
    set w [expr {$k_sweep * [dict get $c supply] / pow(10.0, [dict get $c gain_min] / 20.0)}]
    return [list $w [expr {2.0 * $w / $n_sweep}]]
}

# Write the deck of one block at one corner and temperature into dir.
# A Verilog-A macro-model's wrapper (tame::views::va_block) names the
# compiled model it needs on its first line ("needs pre_osdi FILE"): the
# .control block that loads it before the circuit is read, or "".
proc indep_amp::osdi_lines {netlists} {
    set out ""
    foreach n $netlists {
        set first [lindex [split [tame::slurp $n] \n] 0]
        if {[regexp {needs pre_osdi (\S+)} $first -> osdi]} { append out ".control\npre_osdi $osdi\n.endc\n" }
    }
    return $out
}

proc indep_amp::deck {dir netlist spec corner temp} {
    variable f_dc
    variable ac_ppd
    set sub [subckt_of $netlist]
    set c [conditions $spec]
    set vcm [dict get $c vcm]
    set vo [dict get $c vo]
    set g [dict get $c g]
    lassign [divider x $c] - tapnode
    set d "* independent amplifier bench (tests/indep_amp.tcl): $sub, $corner, $temp C\n"
    append d "[tame::pdk::lib_line $corner]\n[osdi_lines [list $netlist]].include [file normalize $netlist]\n"
    append d ".temp [num $temp]\n"

    # cl: the real configuration, inn through an ideal buffer; AC on inp
    append d [block cl $sub $c]
    append d "Vcl_p cl_p 0 dc [num $vcm] ac 1\n"
    lassign [divider cl $c] t node
    append d $t "Ecl_n cl_n 0 cl_$node 0 1\n"

    # mv, mi: unity feedback with the load, the output at vout_dc (the
    # inputs there too; with the inputs at vout_dc/gain_cl instead, ref_amp's
    # PM comes out up to 1 deg higher)
    foreach f {mv mi} {
        append d [block $f $sub $c]
        append d "V${f}_p ${f}_p 0 dc [num $vo]\n"
        if {[dict get $c cfg] eq "noninverting"} {
            append d "R${f}_l ${f}_o 0 [num [dict get $c rfb]]\n"
        }
    }
    append d "Vmv_z mv_n mv_o dc 0 ac 1\n"
    append d "Vmi_a mi_j mi_o dc 0\nVmi_b mi_j mi_n dc 0\nImi_z 0 mi_j dc 0 ac 1\n"

    # ol: open loop, inn at the operating input, inp = inn + trip + sweep
    append d [block ol $sub $c]
    if {[dict get $c cfg] eq "noninverting"} {
        append d "Rol_l ol_o 0 [num [dict get $c rfb]]\n"
    }
    append d "Vol_n ol_n 0 dc [num $vcm]\nEol_t ol_q ol_n cl_p cl_n 1\nVol_d ol_p ol_q dc 0\n"

    # st, sl: the real configuration with its real feedback network
    set tm [timing $c]
    dict with tm {}
    set dv [expr {[dict get $c step] / 2.0}]
    foreach {f lo hi} [list st [expr {$vo - $dv}] [expr {$vo + $dv}] \
                            sl [dict get $c slo] [dict get $c shi]] {
        lassign [divider $f $c] t node
        append d [block $f $sub $c $node]
        append d $t
        append d "V${f}_p ${f}_p 0 [pwl [expr {$lo / $g}] [expr {$hi / $g}] $t1 $t2 $tr]\n"
    }

    # analyses
    set dir [file normalize $dir]
    lassign [sweep $c] w step
    append d ".control\nset wr_singlescale\nset wr_vecnames\n"
    append d "save v(cl_o) v(cl_p) v(cl_n) i(vcl_dd) v(mv_o) v(mv_n) i(vmi_a) i(vmi_b)\
 v(ol_o) v(st_o) v(sl_o)\n"
    append d "op\nlet ia_iq = -i(vcl_dd)\nlet ia_vo = v(cl_o)\nlet ia_vd = v(cl_p) - v(cl_n)\n"
    append d "print ia_iq ia_vo ia_vd\n"
    append d "ac dec $ac_ppd [num $f_dc] 1g\n"
    append d "let ad = v(cl_o) / (v(cl_p) - v(cl_n))\n"
    # T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = ia/ib, written without the
    # division by ib: into an ideal input (a Verilog-A model's) ib is 0,
    # Ti infinite and T = Tv, its limit
    append d "let tv = -v(mv_o) / v(mv_n)\nlet ia = i(vmi_a)\nlet ib = i(vmi_b)\n"
    append d "let tl = (tv * ia - ib) / (tv * ib + ia + 2 * ib)\n"
    append d "let ad_re = real(ad)\nlet ad_im = imag(ad)\nlet tl_re = real(tl)\nlet tl_im = imag(tl)\n"
    append d "wrdata [file join $dir ac.dat] ad_re ad_im tl_re tl_im\n"
    append d "dc vol_d [num [expr {-$w}]] [num $w] [num $step]\n"
    append d "wrdata [file join $dir ol.dat] v(ol_o)\n"
    append d "tran [num $h] [num $tend] 0 [num $h]\n"
    append d "wrdata [file join $dir tran.dat] v(st_o) v(sl_o)\n"
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    file mkdir $dir
    set deck [file join $dir main.sp]
    tame::write_atomic $deck $d

    return $deck
}

# The .subckt names a netlist file defines (lower case).
proc indep_amp::subckts {netlist} {
    set out {}
    foreach line [split [tame::slurp $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} { lappend out [string tolower $n] }
    }
    return $out
}

# The ICMR deck of one corner and temperature: one unity follower with the
# load per entry ({netlist conditions}), all stepped together through their
# own levels, one AC analysis at f_dc per step. Every step is an operating
# point found afresh, which the other fixtures would only slow, and the
# models load once for every block of the point. With dies (a list of
# control texts, one per die: tame::mc::control_lines, the same die-to-die
# draws and mismatch seeds as the tool's Monte Carlo), the followers step
# through their levels once per die on the Monte Carlo library, and each
# gain is named with the die's tag (ic_dK_I_L).
proc indep_amp::icmr_deck {deck entries corner temp {dies {}}} {
    variable f_dc
    set d "* independent amplifier bench (tests/indep_amp.tcl): ICMR followers, $corner, $temp C\n"
    append d "[expr {[llength $dies] ? [tame::mc::lib_line $corner 1] : [tame::pdk::lib_line $corner]}]\n"
    append d [osdi_lines [lmap e $entries {lindex $e 0}]]
    foreach e $entries { append d ".include [file normalize [lindex $e 0]]\n" }
    append d ".temp [num $temp]\n"
    set i 0
    set steps 0
    foreach e $entries {
        lassign $e netlist c
        set f fo$i
        append d [block $f [subckt_of $netlist] $c o o]
        if {[dict get $c cfg] eq "noninverting"} {
            append d "R${f}_l ${f}_o 0 [num [dict get $c rfb]]\n"
        }
        append d "V${f}_p ${f}_p 0 dc [num [dict get $c vcm]] ac 1\n"
        set steps [expr {max($steps, [llength [ic_levels $c]])}]
        incr i
    }
    set saves {}
    for {set i 0} {$i < [llength $entries]} {incr i} { lappend saves v(fo${i}_o) }
    append d ".control\nsave [join $saves { }]\n"
    set n -1
    set tags [expr {[llength $dies] ? [lmap x $dies {string cat d[incr n]}] : {{}}}]
    foreach tag $tags die [expr {[llength $dies] ? $dies : {{}}}] {
        append d $die
        set pre [expr {$tag eq "" ? "ic" : "ic_$tag"}]
        for {set k 0} {$k < $steps} {incr k} {
            set i 0
            foreach e $entries {
                set lv [ic_levels [lindex $e 1]]
                append d "alter vfo${i}_p dc = [num [lindex $lv [expr {min($k, [llength $lv] - 1)}]]]\n"
                incr i
            }
            append d "ac lin 1 [num $f_dc] [num $f_dc]\n"
            set i 0
            foreach e $entries {
                append d "let ${pre}_${i}_$k = real(v(fo${i}_o))\nprint ${pre}_${i}_$k\n"
                incr i
            }
            append d "destroy all\n"
        }
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $deck $d
    return $deck
}

# ---- extraction -----------------------------------------------------------

# Complex helpers on {re im} pairs.
proc indep_amp::cmag {re im} { return [expr {hypot($re, $im)}] }
proc indep_amp::cdeg {re im} { return [expr {atan2($im, $re) * 180.0 / acos(-1)}] }

# Phase (deg) unwrapped from the first point.
proc indep_amp::unwrap {phases} {
    set out {}
    set off 0.0
    set prev {}
    foreach p $phases {
        if {$prev ne ""} {
            set dp [expr {$p + $off - $prev}]
            while {$dp > 180.0} { set off [expr {$off - 360.0}]; set dp [expr {$dp - 360.0}] }
            while {$dp < -180.0} { set off [expr {$off + 360.0}]; set dp [expr {$dp + 360.0}] }
        }
        set prev [expr {$p + $off}]
        lappend out $prev
    }
    return $out
}

# The first downward crossing of 1 by mags over freqs: {f fraction index}
# (interpolated in log f and log |x|).
proc indep_amp::unity {freqs mags what} {
    set n [llength $freqs]
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $mags $i-1]; set b [lindex $mags $i]
        if {$a >= 1.0 && $b < 1.0} {
            set u [expr {log($a) / (log($a) - log($b))}]
            set fa [lindex $freqs $i-1]; set fb [lindex $freqs $i]
            return [list [expr {exp(log($fa) + $u * (log($fb) - log($fa)))}] $u $i]
        }
    }
    tame::fail "$what never falls through 1 between [lindex $freqs 0] and [lindex $freqs end] Hz"
}

proc indep_amp::ac_figures {dir} {
    set d [tame::ngspice::read_wrdata [file join $dir ac.dat]]
    set f [dict get $d frequency]
    set am [lmap re [dict get $d ad_re] im [dict get $d ad_im] {cmag $re $im}]
    set tm [lmap re [dict get $d tl_re] im [dict get $d tl_im] {cmag $re $im}]
    set tp [unwrap [lmap re [dict get $d tl_re] im [dict get $d tl_im] {cdeg $re $im}]]
    set r [dict create]
    # diagnostic only: the error-voltage gain at f_dc carries the common-mode
    # gain (the inputs move together), about 1.4 dB for ref_amp
    dict set r gain_db_err [expr {20.0 * log10([lindex $am 0])}]
    dict set r gbw [lindex [unity $f $am "the open-loop gain"] 0]
    if {abs([lindex $tp 0]) > 20.0} {
        tame::fail "[file join $dir ac.dat]: loop gain phase at [lindex $f 0] Hz is [lindex $tp 0] deg, not ~0: not negative feedback"
    }
    lassign [unity $f $tm "the loop gain"] fu u i
    set ph [expr {[lindex $tp $i-1] + $u * ([lindex $tp $i] - [lindex $tp $i-1])}]
    dict set r pm [expr {180.0 + $ph}]
    dict set r loop_ugf $fu
    dict set r loop_gain_db [expr {20.0 * log10([lindex $tm 0])}]
    return $r
}

# Swing and the DC gain at vout_dc (gain_db) from the open-loop sweep.
proc indep_amp::swing_figures {dir c} {
    set d [tame::ngspice::read_wrdata [file join $dir ol.dat]]
    set x [dict get $d v-sweep]
    set y [dict get $d v(ol_o)]
    set n [llength $x]
    # central differences at the interior points 1..n-2
    set gs {}; set ys {}
    for {set i 1} {$i < $n - 1} {incr i} {
        lappend gs [expr {([lindex $y $i+1] - [lindex $y $i-1]) / ([lindex $x $i+1] - [lindex $x $i-1])}]
        lappend ys [lindex $y $i]
    }
    set m [llength $gs]
    set peak [tcl::mathfunc::max {*}$gs]
    set vo [dict get $c vo]
    # the point nearest vout_dc
    set i0 -1; set best Inf
    for {set i 0} {$i < $m} {incr i} {
        set dd [expr {abs([lindex $ys $i] - $vo)}]
        if {$dd < $best} { set best $dd; set i0 $i }
    }
    if {$best > 0.05} {
        tame::fail "[file join $dir ol.dat]: the open-loop sweep never brings the output near vout_dc ($vo V; nearest [lindex $ys $i0] V)"
    }
    set half [expr {0.5 * $peak}]
    if {[lindex $gs $i0] < $half} {
        tame::fail "[file join $dir ol.dat]: the gain at vout_dc is below half its peak"
    }
    set ends {}
    set ok [lmap g $gs {expr {$g >= $half}}]
    foreach dir_ {-1 1} {
        lassign [walk $ok $i0 $dir_] i j
        if {$j eq ""} {
            tame::fail "[file join $dir ol.dat]: the sweep ends before the gain falls to half its peak"
        }
        # interpolate the output where the gain crosses half the peak
        set ga [lindex $gs $i]; set gb [lindex $gs $j]
        set u [expr {($ga - $half) / ($ga - $gb)}]
        lappend ends [expr {[lindex $ys $i] + $u * ([lindex $ys $j] - [lindex $ys $i])}]
    }
    # gain at vout_dc, interpolated between the two points around it
    set j0 [expr {$i0 + 1 < $m && ([lindex $ys $i0] - $vo) * ([lindex $ys $i0+1] - [lindex $ys $i0]) < 0 ? $i0 + 1 : $i0 - 1}]
    if {$j0 < 0} { set j0 $i0 }
    set ya [lindex $ys $i0]; set yb [lindex $ys $j0]
    set u [expr {$yb == $ya ? 0.0 : ($vo - $ya) / ($yb - $ya)}]
    set gdc [expr {[lindex $gs $i0] + $u * ([lindex $gs $j0] - [lindex $gs $i0])}]
    set r [dict create swing_lo [tcl::mathfunc::min {*}$ends] swing_hi [tcl::mathfunc::max {*}$ends]]
    dict set r gain_db [expr {20.0 * log10($gdc)}]
    dict set r gain_peak_db [expr {20.0 * log10($peak)}]
    return $r
}

# From index i0 of a list of 0/1 flags, step by dir while the next flag is
# 1: returns {i j}, i the last index inside, j the first outside ("" when
# the list ends first). The swing and the input range walk out this way.
proc indep_amp::walk {ok i0 dir} {
    set i $i0
    while {1} {
        set j [expr {$i + $dir}]
        if {$j < 0 || $j >= [llength $ok]} { return [list $i ""] }
        if {![lindex $ok $j]} { return [list $i $j] }
        set i $j
    }
}

# ICMR from the gains at the stepped input levels.
proc indep_amp::icmr_figures {m c log i {tag {}}} {
    variable ic_win
    set lv [ic_levels $c]
    set pre [expr {$tag eq "" ? "ic" : "ic_$tag"}]
    set gs {}
    for {set k 0} {$k < [llength $lv]} {incr k} {
        if {![dict exists $m ${pre}_${i}_$k]} { tame::fail "$log: follower gain ${pre}_${i}_$k missing" }
        lappend gs [dict get $m ${pre}_${i}_$k]
    }
    set vcm [dict get $c vcm]
    set k0 0; set best Inf
    foreach l $lv { if {abs($l - $vcm) < $best} { set best [expr {abs($l - $vcm)}]; set k0 [lsearch -exact $lv $l] } }
    set in [lmap gk $gs {expr {abs($gk - 1.0) <= $ic_win}}]
    if {![lindex $in $k0]} {
        tame::fail "$log: the follower's gain at the operating input [num $vcm] V is [lindex $gs $k0], not within [expr {100 * $ic_win}] % of 1"
    }
    set ends {}
    foreach s {-1 1} {
        lassign [walk $in $k0 $s] k j
        if {$j eq ""} { lappend ends [lindex $lv $k]; continue }
        # the window edge the gain leaves by, interpolated in log |g - 1|
        # (the loop gain, about 1/|g - 1|, falls about exponentially with
        # the level there) when both levels lie on the same side of 1, else
        # linearly
        set ga [lindex $gs $k]; set gb [lindex $gs $j]
        set edge [expr {$gb > 1.0 ? 1.0 + $ic_win : 1.0 - $ic_win}]
        if {($ga - 1.0) * ($gb - 1.0) > 0 && $ga != 1.0} {
            set u [expr {(log($ic_win) - log(abs($ga - 1.0))) / (log(abs($gb - 1.0)) - log(abs($ga - 1.0)))}]
        } else {
            set u [expr {($edge - $ga) / ($gb - $ga)}]
        }
        lappend ends [expr {[lindex $lv $k] + $u * ([lindex $lv $j] - [lindex $lv $k])}]
    }
    return [dict create icmr_lo [lindex $ends 0] icmr_hi [lindex $ends 1]]
}

# Uniform resampling of v(t) on a grid of step h from a to b.
proc indep_amp::resample {t v a b h} {
    set out {}
    set n [llength $t]
    set i 1
    for {set x $a} {$x <= $b + 1e-6 * $h} {set x [expr {$x + $h}]} {
        while {$i < $n - 1 && [lindex $t $i] < $x} { incr i }
        set t0 [lindex $t $i-1]; set t1 [lindex $t $i]
        set v0 [lindex $v $i-1]; set v1 [lindex $v $i]
        if {$t1 == $t0} { lappend out $v1; continue }
        lappend out [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
    }
    return $out
}

# Mean of v over [a, b].
proc indep_amp::mean_over {t v a b} {
    set s 0.0; set n 0
    foreach ti $t vi $v { if {$ti >= $a && $ti <= $b} { set s [expr {$s + $vi}]; incr n } }
    if {$n == 0} { tame::fail "no samples between $a and $b s" }
    return [expr {$s / $n}]
}

# Slew (peak slope) and settling of both edges of one waveform. size: the
# step asked for (a sanity check of the output's move).
proc indep_amp::edge_figures {t v c tm size what} {
    dict with tm {}
    variable hold
    set ts [dict get $c settle_time]
    set r [dict create]
    foreach {edge ta tb} [list up $t1 $t2 dn $t2 $tend] {
        set span [expr {$tb - $ta}]
        set v0 [mean_over $t $v [expr {$ta - 0.1 * $t1}] $ta]
        set vf [mean_over $t $v [expr {$tb - 0.1 * $span}] $tb]
        set dv [expr {$vf - $v0}]
        if {abs($dv) < 0.5 * $size} {
            tame::fail "$what, edge $edge: the output moved [num $dv] V for a [num $size] V step"
        }
        set sgn [expr {$dv > 0 ? 1.0 : -1.0}]
        # settling: last sample outside the band, searched from the end
        set band [expr {[dict get $c tol] * abs($dv)}]
        set idx {}
        set k 0
        foreach ti $t { if {$ti >= $ta && $ti <= $tb} { lappend idx $k }; incr k }
        set last {}
        for {set q [expr {[llength $idx] - 1}]} {$q >= 0} {incr q -1} {
            set k [lindex $idx $q]
            if {abs([lindex $v $k] - $vf) > $band} {
                # interpolate the entry into the band between k and k+1
                set va [lindex $v $k]; set vb [lindex $v $k+1]
                set edgev [expr {$va > $vf ? $vf + $band : $vf - $band}]
                set ta_ [lindex $t $k]; set tb_ [lindex $t $k+1]
                set last [expr {$vb == $va ? $tb_ : $ta_ + ($tb_ - $ta_) * ($edgev - $va) / ($vb - $va)}]
                break
            }
        }
        if {$last eq ""} { set last $ta }
        if {$last > $tb - 0.3 * $span} {
            tame::fail "$what, edge $edge: still outside the band in the last 30 % of the hold"
        }
        dict set r settle_$edge [expr {$last - $ta}]
        # slopes on a grid of step h from just after the input edge: central
        # differences over 4 h. slew: the slope where the output first
        # crosses 50 % of its move (interpolated between the grid points
        # around it); slew_peak: the largest slope in the edge's direction
        # with the output between 10 % and 90 % of its move.
        set a [expr {$ta + $tr + 2.0 * $h}]
        set u [resample $t $v $a [expr {$ta + 0.5 * $span}] $h]
        set peak 0.0
        set mid {}
        set nu [llength $u]
        set pf {}; set ps {}
        for {set k 2} {$k < $nu - 2} {incr k} {
            set frac [expr {([lindex $u $k] - $v0) / $dv}]
            set s [expr {$sgn * ([lindex $u $k+2] - [lindex $u $k-2]) / (4.0 * $h)}]
            if {$mid eq "" && $pf ne "" && $pf < 0.5 && $frac >= 0.5} {
                set w [expr {$frac == $pf ? 1.0 : (0.5 - $pf) / ($frac - $pf)}]
                set mid [expr {$ps + $w * ($s - $ps)}]
            }
            set pf $frac; set ps $s
            if {$frac < 0.1 || $frac > 0.9} continue
            if {$s > $peak} { set peak $s }
        }
        if {$mid eq "" || $mid <= 0 || $peak <= 0} {
            tame::fail "$what, edge $edge: the output never crossed 50 % of its move rising towards it"
        }
        dict set r slew_$edge $mid
        dict set r slew_peak_$edge $peak
    }
    return $r
}

proc indep_amp::tran_figures {dir c} {
    set d [tame::ngspice::read_wrdata [file join $dir tran.dat]]
    set t [dict get $d time]
    set tm [timing $c]
    set st [edge_figures $t [dict get $d v(st_o)] $c $tm [dict get $c step] "$dir settling step"]
    set sl [edge_figures $t [dict get $d v(sl_o)] $c $tm [expr {[dict get $c shi] - [dict get $c slo]}] "$dir slew step"]
    set r [dict create]
    dict set r settle_up [dict get $st settle_up]
    dict set r settle_dn [dict get $st settle_dn]
    dict set r settle_time [expr {max([dict get $st settle_up], [dict get $st settle_dn])}]
    foreach k {slew_up slew_dn slew_peak_up slew_peak_dn} { dict set r $k [dict get $sl $k] }
    return $r
}

# The figures of one item: its main deck, its ICMR deck and its index there.
proc indep_amp::extract {deck icdeck i spec} {
    set dir [file dirname $deck]
    set c [conditions $spec]
    set log [tame::ngspice::log_of $deck]
    set m [tame::ngspice::read_measures $log]
    foreach k {ia_iq ia_vo} { if {![dict exists $m $k]} { tame::fail "$log: $k missing" } }
    set r [dict create iq [dict get $m ia_iq] vout_op [dict get $m ia_vo]]
    set iclog [tame::ngspice::log_of $icdeck]
    set icm [tame::ngspice::read_measures $iclog]
    set r [dict merge $r [ac_figures $dir] [swing_figures $dir $c] [icmr_figures $icm $c $iclog $i] [tran_figures $dir $c]]
    return $r
}

# ---- entry points ---------------------------------------------------------

# Items: {netlist spec corner temp}; root: the folder of the decks (one
# subfolder per item, one ICMR deck per corner and temperature, or more where
# netlists define subcircuits of the same name). All decks run in one batch.
# Returns one figure dict per item, in order.
proc indep_amp::measure_many {items root} {
    set mains {}
    set specs {}
    set groups [dict create]
    set n 0
    foreach it $items {
        lassign $it netlist spec corner temp
        tame::pdk::check_corner $corner
        set sp [tame::spec::read $spec]
        set tag [string map {- m} [format "%02d_%s_%s_%s" $n [file rootname [file tail $netlist]] $corner $temp]]
        lappend mains [deck [file join $root $tag] $netlist $sp $corner $temp]
        lappend specs $sp
        # the ICMR deck: the first of this point's whose subcircuits it
        # does not define yet
        set names [subckts $netlist]
        set key "$corner $temp"
        set gs [expr {[dict exists $groups $key] ? [dict get $groups $key] : {}}]
        set placed 0
        for {set g 0} {$g < [llength $gs]} {incr g} {
            lassign [lindex $gs $g] have members
            set clash 0
            foreach x $names { if {$x in $have} { set clash 1 } }
            if {!$clash} {
                lset gs $g [list [concat $have $names] [concat $members $n]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend gs [list $names [list $n]] }
        dict set groups $key $gs
        incr n
    }
    set icdecks {}
    set where [dict create]
    dict for {key gs} $groups {
        lassign $key corner temp
        set g 0
        foreach grp $gs {
            set members [lindex $grp 1]
            set entries [lmap j $members {
                list [lindex $items $j 0] [conditions [lindex $specs $j]]
            }]
            set deck [file join $root [string map {- m} "icmr_${corner}_${temp}_$g.sp"]]
            lappend icdecks [icmr_deck $deck $entries $corner $temp]
            set i 0
            foreach j $members { dict set where $j [list $deck $i]; incr i }
            incr g
        }
    }
    file mkdir $root
    # the ICMR decks (the longest) first, so that the short ones fill in
    tame::ngspice::run [concat $icdecks $mains] -label "independent amplifier bench" -quiet 1
    set out {}
    for {set j 0} {$j < $n} {incr j} {
        lassign [dict get $where $j] icdeck i
        lappend out [extract [lindex $mains $j] $icdeck $i [lindex $specs $j]]
    }
    return $out
}

# The input range over Monte Carlo dies at tt 27 C: the tool's die-to-die
# draws (tame::mc::dies n seed: the dies its Monte Carlo and the sign-off
# reports take), mismatch from seeds of this bench's own (so the dies share
# their process but not their mismatch with the tool's). One deck per block
# and half of the dies. Returns a dict block -> list of {icmr_lo icmr_hi}
# per die, in order.
proc indep_amp::icmr_mc {blocks n seed root} {
    set dies [tame::mc::dies $n $seed]
    set half [expr {($n + 1) / 2}]
    set decks {}
    foreach b $blocks {
        set netlist [tame::path blocks $b $b.spice]
        set c [conditions [tame::spec::read [tame::path specs $b.spec]]]
        foreach first [list 0 $half] {
            set last [expr {min($n, $first + $half) - 1}]
            if {$last < $first} continue
            set ctl {}
            for {set k $first} {$k <= $last} {incr k} {
                lappend ctl [tame::mc::control_lines [lindex $dies $k] [expr {7919 * $seed + 31 * $k + 5}]]
            }
            set deck [file join $root icmr_mc_${b}_$first.sp]
            lappend decks [list [icmr_deck $deck [list [list $netlist $c]] tt 27 $ctl] $b $c $first $last]
        }
    }
    file mkdir $root
    tame::ngspice::run [lmap x $decks {lindex $x 0}] -label "independent ICMR Monte Carlo" -quiet 1
    set out [dict create]
    foreach x $decks {
        lassign $x deck b c first last
        set log [tame::ngspice::log_of $deck]
        set m [tame::ngspice::read_measures $log]
        for {set k $first} {$k <= $last} {incr k} {
            dict lappend out $b [icmr_figures $m $c $log 0 d[expr {$k - $first}]]
        }
    }
    return $out
}

proc indep_amp::measure {netlist spec corner temp root} {
    return [lindex [measure_many [list [list $netlist $spec $corner $temp]] $root] 0]
}

# ---- the agreement gate ---------------------------------------------------
# Tolerances per figure: kind (abs: in the figure's unit; rel: a fraction of
# this bench's value), value, and why. Each must catch a factor of 2 (for
# gain_db: 6.02 dB) at every point; tests/indep_amp.test holds that.
namespace eval indep_amp {
    variable tolerance {
        gain_db     {abs 0.5   {the same small-signal gain, by a DC finite difference here and AC at 0.1 Hz there: 0.02 dB apart for ref_amp and well_buf; supply_amp 0.22 dB, because the tool's servo (1 GOhm from out to inn) loads its ~25 MOhm output (this bench's gain equals the tool's own unity-loop gain there). 0.5 dB is 12 times under a factor of 2 (6 dB) and under the 1.2-4 dB a block spans over the points}}
        gbw         {rel 0.03  {error-voltage gain here, servo-opened gain there: 0.6 % apart at most (the AC grids, the common-mode gain near GBW); 3 % is far under a factor of 2 and the 50 % a block spans over the points}}
        pm          {abs 0.5   {Middlebrook's and Tian's probes on the same loop: 0.06 deg apart at most; the rest is the AC grids. A factor of 2 is 37 deg or more; 0.5 deg still tells a block's worst point from its best (0.6-2.3 deg apart)}}
        slew        {rel 0.25  {the slope at mid-transition against the 20-80 % average: 0.95-1.17 x (an exponential tail puts the average 15 % under the mid slope, a fast start above it); 25 % catches a factor of 2 either way. The published value must also stay under this bench's peak slope + 2 % (no average slope exceeds the largest), which catches ref_amp's edges swapped}}
        swing_lo    {abs 0.02  {half-peak ends of the open-loop gain, from an input-stepped open-loop sweep here and the inverting fixture's virtual-ground error there: 1.3 mV apart at most; 20 mV allows the two sweep grids (12 mV of output a step here) and is far under the 0.17-1.6 V a factor of 2 or swapped ends move it}}
        swing_hi    {abs 0.02  {as swing_lo}}
        icmr_lo     {abs 0.015 {small-signal gain at 30 mV levels here (ends interpolated in log |g - 1|: within 3 mV of 15 mV levels), finite differences on a 5 mV grid there: 4.2 mV apart at most; 15 mV is far under the 0.4 V or more a factor of 2 or swapped ends move it}}
        icmr_hi     {abs 0.015 {as icmr_lo}}
        settle_time {rel 0.05  {the same band search on its own time step and a final value averaged over the hold's end: 0.03 % apart at most; 5 % still tells the slower edge from the faster at every block (10-110 % apart)}}
        iq          {rel 0.003 {the supply current of the same operating point: equal to 1e-6; 0.3 % tells a block's points apart (0.6-5 % spread) and keeps out any other fixture's current}}
    }
    # which way is worse: min (a lower value is worse) or max
    variable sense {
        gain_db min gbw min pm min slew min slew_up min slew_dn min
        swing_lo max swing_hi min icmr_lo max icmr_hi min settle_time max iq max
    }
    # slew: the published value may exceed the peak slope by this fraction
    variable peak_slack 0.02
    # the order of the edges is clear when both measures here agree on it
    # and one of them puts the faster edge this many times above the slower
    variable order_margin 1.25
    # the published figures this bench compares, by the names the tool uses
    variable figures {gain_db gbw pm slew_up slew_dn swing_lo swing_hi icmr_lo icmr_hi settle_time iq}
}

proc indep_amp::tol_of {fig} {
    variable tolerance
    set key [expr {[string match slew* $fig] ? "slew" : $fig}]
    if {![dict exists $tolerance $key]} { tame::fail "no tolerance for figure '$fig'" }
    return [lrange [dict get $tolerance $key] 0 1]
}

proc indep_amp::sense_of {fig} {
    variable sense
    if {![dict exists $sense $fig]} { tame::fail "no sense for figure '$fig'" }
    return [dict get $sense $fig]
}

# This bench's value of a figure at one point (slew: the slower edge).
proc indep_amp::value {fig r} {
    if {$fig eq "slew"} { return [expr {min([dict get $r slew_up], [dict get $r slew_dn])}] }
    return [dict get $r $fig]
}

# The published values that agree with this bench's figures r (one point):
# {lo hi}, widened by extra (absolute) on both sides.
proc indep_amp::band {fig r {extra 0}} {
    variable peak_slack
    if {$fig eq "slew"} {
        lassign [band slew_up $r $extra] a b
        lassign [band slew_dn $r $extra] c d
        return [list [expr {min($a, $c)}] [expr {min($b, $d)}]]
    }
    lassign [tol_of $fig] kind t
    if {[string match slew_* $fig]} {
        set e [string range $fig 5 end]
        set m [dict get $r slew_$e]
        set lo [expr {$m / (1.0 + $t)}]
        set hi [expr {min($m * (1.0 + $t), [dict get $r slew_peak_$e] * (1.0 + $peak_slack))}]
    } else {
        set m [dict get $r $fig]
        set w [expr {$kind eq "abs" ? $t : $t * abs($m)}]
        set lo [expr {$m - $w}]; set hi [expr {$m + $w}]
    }
    return [list [expr {$lo - $extra}] [expr {$hi + $extra}]]
}

# "" when the published value pub agrees with r, else why not.
proc indep_amp::disagree {fig pub r {extra 0}} {
    lassign [band $fig $r $extra] lo hi
    if {$pub >= $lo && $pub <= $hi} { return "" }
    return [format "%s: published %.5g, this bench %.5g (agreeing: %.5g .. %.5g)" $fig $pub [value $fig $r] $lo $hi]
}

# "" when a published Monte Carlo mean agrees with this bench's tt 27 value
# r (tolerance plus extra), or, where mismatch only makes the figure worse,
# lies between that value and the published worst die on the worse side
# (supply_amp's icmr_lo: each die's follower gain leaves the 1 % window
# 0.44-0.61 V where the nominal's does at 0.41 V, so the mean is 0.52 V).
# A mean a factor of 2 off, or on the better side, still fails.
proc indep_amp::mc_mean {fig mean worst r extra} {
    set why [disagree $fig $mean $r $extra]
    if {$why eq ""} { return "" }
    lassign [band $fig $r $extra] lo hi
    if {[sense_of $fig] eq "min" ? ($mean < $lo && $mean >= $worst) : ($mean > $hi && $mean <= $worst)} {
        return ""
    }
    return "$why, and not between it and the worst die [format %.5g $worst]"
}

# "" when a published Monte Carlo mean (of n dies, sample sigma sig) agrees
# with this bench's own dies' values xs: within the figure's tolerance plus
# 3 standard errors of the difference of the two means, else why not. For
# the figures whose window mismatch can leave on either side (ref_amp's
# follower gain sits at 1.009 over its input range, so a die's mismatch can
# take it out of the 1 % window 90 mV earlier or later), where no rule on
# the nominal holds.
proc indep_amp::mc_mean_dies {fig mean sig n xs} {
    variable tolerance
    set k [llength $xs]
    if {$k < 2} { error "mc_mean_dies: $k dies" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($k)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    set s [expr {sqrt($ss / ($k - 1))}]
    lassign [dict get $tolerance $fig] kind t
    set w [expr {($kind eq "abs" ? $t : $t * abs($m)) + 3.0 * sqrt($sig ** 2 / $n + $s ** 2 / $k)}]
    if {abs($mean - $m) <= $w} { return "" }
    return [format "%s: published mean %.5g, this bench's %d dies %.5g (sigma %.3g; agreeing within %.3g)" $fig $mean $k $m $s $w]
}

# "" when a published worst value is no better than this bench's worst
# point r (within the tolerance), else why not.
proc indep_amp::better {fig pub r} {
    lassign [band $fig $r] lo hi
    if {[sense_of $fig] eq "min" ? $pub <= $hi : $pub >= $lo} { return "" }
    return [format "%s: published worst %.5g is better than this bench's worst %.5g (beyond %.5g)" \
        $fig $pub [value $fig $r] [expr {[sense_of $fig] eq "min" ? $hi : $lo}]]
}

# The key of the worst of points (a dict key -> figure dict) for fig.
proc indep_amp::worst {fig points} {
    set best {}; set bk {}
    dict for {k r} $points {
        set v [value $fig $r]
        if {$best eq "" || ([sense_of $fig] eq "min" ? $v < $best : $v > $best)} { set best $v; set bk $k }
    }
    return $bk
}

# "" when the published edges pub_up, pub_dn keep the order this bench finds
# clear, else why not.
proc indep_amp::order {pub_up pub_dn r} {
    variable order_margin
    set rm [expr {[dict get $r slew_up] / [dict get $r slew_dn]}]
    set rp [expr {[dict get $r slew_peak_up] / [dict get $r slew_peak_dn]}]
    if {($rm > 1) != ($rp > 1)} { return "" }
    set clear [expr {$rm > 1 ? max($rm, $rp) : max(1.0 / $rm, 1.0 / $rp)}]
    if {$clear < $order_margin} { return "" }
    if {($pub_up > $pub_dn) == ($rm > 1)} { return "" }
    return [format "slew order: this bench has the %s edge faster (%.3g and %.3g x at mid-transition and peak), published up %.4g, down %.4g" \
        [expr {$rm > 1 ? "rising" : "falling"}] [expr {$rm > 1 ? $rm : 1 / $rm}] [expr {$rm > 1 ? $rp : 1 / $rp}] $pub_up $pub_dn]
}

# ---- published files ------------------------------------------------------

# The rows of the first markdown table after the line holding `heading`
# ("" for the file's first table), as dicts header -> cell.
proc indep_amp::md_table {file heading} {
    set lines [split [tame::slurp $file] \n]
    set i [expr {$heading eq "" ? -1 : [lsearch -exact $lines $heading]}]
    if {$heading ne "" && $i < 0} { tame::fail "$file: no '$heading'" }
    set hdr {}; set rows {}
    foreach line [lrange $lines [expr {$i + 1}] end] {
        set t [string trim $line]
        if {$hdr ne "" && ![string match |* $t]} break
        if {![string match |* $t]} continue
        set cells [lmap x [lrange [split $t |] 1 end-1] {string trim $x}]
        if {$hdr eq ""} { set hdr $cells; continue }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        set r [dict create]
        foreach h $hdr c $cells { dict set r $h $c }
        lappend rows $r
    }
    if {$hdr eq ""} { tame::fail "$file: no table after '$heading'" }
    return $rows
}

# "tt 27 \u00b0C" or "ff/80" -> "tt 27"
proc indep_amp::point_of {text} {
    if {![regexp {^([a-z]{2})[ /]+(-?[0-9]+)} $text -> c t]} { tame::fail "cannot read the point '$text'" }
    return "$c $t"
}

# "12.5 MHz", "5.41 MV/s", "97.02 mV", "25.09 uA", "81.83 deg" -> SI
proc indep_amp::si {text} {
    set text [string trim $text]
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(\S*)$} $text -> n u]} {
        tame::fail "cannot read the value '$text'"
    }
    foreach base {dB deg V/s Hz V A s} {
        if {[string match *$base $u]} {
            set p [string range $u 0 end-[string length $base]]
            set scale [dict create "" 1 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 \u00b5 1e-6 n 1e-9 p 1e-12 f 1e-15]
            if {![dict exists $scale $p]} break
            return [expr {$n * [dict get $scale $p]}]
        }
    }
    tame::fail "cannot read the unit of '$text'"
}

# A datasheet cell: "66.01", "15.22meg", "1.526 **FAIL**", "83.0\u00b0",
# "66.01 dB"; "" for a cell without a value ("-", the en dash).
proc indep_amp::ds_value {cell} {
    set w [lindex [split [string trim $cell] " "] 0]
    set w [string map [list \u00b0 ""] $w]
    if {$w eq "" || $w eq "-" || $w eq "\u2013"} { return "" }
    return [tame::units::parse $w]
}

# The datasheet's figures: points ("corner temp" -> figure -> value of
# column col, schematic), mc (figure -> {mean sigma dies}), and model (the
# netlist's figures beside the Verilog-A model's: {point {figure value
# ...}}; the supply current there excludes the bias and is left out).
proc indep_amp::datasheet {file {col schematic}} {
    set out [dict create]
    foreach r [md_table $file "## Figures: schematic and extracted netlists"] {
        set v [ds_value [dict get $r $col]]
        if {$v eq ""} { tame::fail "$file: [dict get $r figure] at [dict get $r corner] has no $col value" }
        dict set out [point_of [dict get $r corner]] [dict get $r figure] $v
    }
    set text [tame::slurp $file]
    set mc [dict create]
    foreach line [split $text \n] {
        if {[regexp {^## Monte Carlo .*?([0-9]+) dies} $line -> n]} {
            foreach r [md_table $file $line] {
                dict set mc [dict get $r figure] [list [ds_value [dict get $r mean]] [ds_value [dict get $r sigma]] $n]
            }
            break
        }
    }
    set model {}
    if {[regexp {Both measured with the same bench decks at ([a-z]{2}) (-?[0-9]+) } $text -> c t]} {
        # this datasheet's model-against-netlist table
        set figs {}
        foreach r [md_table $file "### Model against netlist"] {
            set f [dict get $r figure]
            set v [ds_value [dict get $r netlist]]
            if {$f eq "iq" || $v eq ""} continue
            lappend figs $f $v
        }
        set model [list "$c $t" $figs]
    } elseif {[regexp {Measured with the same bench at ([a-z]{2}) (-?[0-9]+) \S+: netlist gain ([0-9.]+) dB, GBW (\S+) Hz;.*?\(netlist ([0-9.]+)\u00b0\)} $text -> c t g f pm]} {
        # the earlier datasheets' sentence
        set model [list "$c $t" [list gain_db $g gbw [tame::units::parse $f] pm $pm]]
    } else {
        tame::fail "$file: no figures of the netlist beside the Verilog-A model"
    }
    return [dict create points $out mc $mc model $model]
}

# The sign-off report's rows: list of dicts id figure sense (min/max, from
# the limit's sign) point ("corner temp" of the worst) worst mc_worst
# mc_mean mc_sigma mc_n.
proc indep_amp::signoff {file} {
    set out {}
    foreach r [md_table $file ""] {
        foreach k {row figure limit {worst corner} {worst value} {MC worst / mean / sigma}} {
            if {![dict exists $r $k]} { tame::fail "$file: the table has no column '$k'" }
        }
        set lim [dict get $r limit]
        if {[string match "&ge;*" $lim] || [string match "\u2265*" $lim]} { set sense min } \
        elseif {[string match "&le;*" $lim] || [string match "\u2264*" $lim]} { set sense max } \
        else { tame::fail "$file: row [dict get $r row]: cannot read the limit '$lim'" }
        set mc [dict get $r {MC worst / mean / sigma}]
        if {![regexp {^(.*?) / (.*?) / (.*?) \(\S+ of ([0-9]+) fail\)} $mc -> w mean sigma n]} {
            tame::fail "$file: row [dict get $r row]: cannot read the Monte Carlo cell '$mc'"
        }
        lappend out [dict create id [dict get $r row] figure [dict get $r figure] sense $sense \
            point [point_of [dict get $r {worst corner}]] worst [si [dict get $r {worst value}]] \
            mc_worst [si $w] mc_mean [si $mean] mc_sigma [si $sigma] mc_n $n]
    }
    return $out
}
