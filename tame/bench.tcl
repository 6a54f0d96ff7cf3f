# The bench writer for the amplifier blocks. It turns a block
# (blocks/NAME/NAME.spice, docs/interfaces.md) and its spec into one plain
# ngspice deck per corner (build/bench/NAME/...sp) that a designer can run by
# hand with `ngspice -b`, runs the decks in parallel through the one runner and
# returns the figures as numbers. A deck holds several independent fixtures of
# the same block, each with its own supply, so that one operating point, one
# AC sweep, two DC sweeps and one transient serve every figure, and the models
# load once per deck. A deck may run several "points" (temperatures, Monte
# Carlo dies) in turn: each point's measurements carry the suffix _pN.
#
# Fixtures (nodes are prefixed with the fixture name). Every fixture carries
# the block's stated load on out: the spec's cload and, for config
# noninverting, the feedback divider (R1 + R2 = the spec's rfb, R1/R2 =
# gain_cl - 1), which loads the output in every configuration (where a
# fixture has its own feedback the divider's total stays as the load).
#   lgv, lgi  the amplifier at unity feedback (beta = 1: for noninverting,
#             R1 = 0 and R2 = rfb, the worst case of every divider ratio,
#             as the spec's pm asks) with a Tian probe at the loop break
#             (voltage source Vi in series, current source Ii into the sense
#             side). Both sources carry 0 V / 0 A DC, so the DC point is the
#             loop's own (output at vout_dc). lgv injects the voltage, lgi
#             the current; the two copies give both injections in one AC run.
#             Loop gain T = -1/(1 - 1/(2(B1 C2 - A1 D2) + A1 + D2)) with
#             A1 = v(x), B1 = i(Vi) under voltage injection and C2 = v(x),
#             D2 = i(Vi) under current injection (Tian et al., IEEE TCAS-I
#             2001). Check of the orientation: model the driven side as a
#             source -K v(x) behind Z1 and the sense side as Z2 to ground;
#             then A1 = 1/D, B1 = -1/(Z2 D), C2 = Z1/D, D2 = (1+K)/D with
#             D = 1 + K + Z1/Z2, so 2(B1 C2 - A1 D2) + A1 + D2 = K/D and the
#             formula gives T = K Z2/(Z1+Z2), the true loop gain.
#   ol        open loop: the real feedback network, but the fed-back node
#             reaches the inverting input through a 1 TOhm / 1 F servo, so the
#             DC point is the loop's and the AC gain is the amplifier's:
#             gain_db at 0.1 Hz, gbw where it crosses 0 dB. (At AC the servo's
#             resistor loads the output: 1 GOhm took 0.2 dB off a folded
#             cascode's 25 MOhm output, tests/indep_amp.test found.)
#   cl, ps    the real configuration with AC on the input (cl) or on the
#             supply (ps); PSRR = signal gain / supply gain, input-referred.
#   sw        an inverting gain of -1 around the operating common mode
#             (Rin = Rf = 1 GOhm), swept in DC: the open-loop gain at each
#             output voltage is A = -dvout/dv(inn) (inp sits at the common
#             mode, so v(inn) moves by the input error vout/A), solved with
#             tight tolerances. Output swing = the stretch around vout_dc
#             where A stays at or above half its peak (6 dB down).
#   ic        a unity follower: ICMR = input range where dvout/dvin stays
#             within 1 % of 1 (0.99..1.01: a pair whose offset moves with the
#             common mode shows as a gain above 1 as well as below).
#   st        the real configuration with an input step of the spec's
#             `step` at the output: settling to settle_tol (both edges, the
#             slower counts).
#   sl        the real configuration with a large step, the output moving
#             across the range the spec asks of it (max of swing_lo and
#             gain_cl icmr_lo to min of swing_hi and gain_cl icmr_hi): slew
#             rate up (rising output) and down as the average slope between
#             20 % and 80 % of the transition. A small step would only show
#             the linear rise, not the slew limit.
# The supply current iq is the current the block draws from vdd, its ibias
# included (the bias source hangs from the block's vdd pin, after the ammeter),
# in the cl fixture at its operating point: for noninverting it includes the
# current the output sources into the divider. offset is the input-referred
# DC error of that loop, vout/gain_cl - vin (offset, systematic and random,
# plus the finite-gain error vout/(gain_cl A0)).
# tame::bench::conditions gives these definitions per figure, as the
# datasheets state them.
namespace eval tame::bench {
    variable figures_known {
        gain_db gbw pm psrr_dc_db psrr_1meg_db swing_lo swing_hi
        icmr_lo icmr_hi slew_up slew_dn settle_time iq offset
    }
    # Which analysis each figure needs.
    variable analysis_of {
        gain_db ac gbw ac pm ac psrr_dc_db ac psrr_1meg_db ac
        swing_lo dcsw swing_hi dcsw icmr_lo dcic icmr_hi dcic
        slew_up tran slew_dn tran settle_time tran iq op offset op
    }
    # The inverting -1 swing fixture: Rin = Rf, large enough not to load a
    # single-stage OTA's output (MOhms): the swing is a DC figure.
    variable rsw 1e9
    # Frequencies of the AC figures.
    variable f_dc 0.1
    variable f_psrr 1e6
    # Gain threshold (fraction of the ideal closed-loop gain) for ICMR.
    variable lin_frac 0.99
    # Output swing: where the open-loop gain is at least this fraction of
    # its peak over the sweep (half: 6 dB down).
    variable swing_frac 0.5
    # n-well junction of the well buffer's load: the kit's n-well/p-substrate
    # diode, sky130_fd_pr__photodiode (anode = substrate, cathode = n-well),
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
    # lines 838-880: cj = 7.8544e-5 F/m^2 (0.0785 fF/um^2), mj = 0.49,
    # pb = 0.5348 V, cjsw = 8.1664e-10 F/m (0.817 fF/um), mjsw = 0.20024,
    # php = 0.5348 V. Sized (a square well) for cload at the output's DC
    # voltage at tt; the corners and temperature then move it as silicon does.
    # Logs of the last run_jobs batch (for wall-against-analysis time sums).
    variable last_logs {}
    variable nwell {cj 7.8544e-17 mj 0.49 pb 0.5348 cjsw 8.1664e-16 mjsw 0.20024 php 0.5348}
}

proc tame::bench::figures_known {} { variable figures_known; return $figures_known }

# The conditions of each figure as the datasheets state them: a dict figure
# -> one line (load, feedback, step, definition), from the spec's values.
proc tame::bench::conditions {spec} {
    set spec [load_spec $spec]
    lassign [op_point $spec] vcm vo g
    set u {apply {{x unit} { return "[tame::units::format $x 4]$unit" }}}
    set cl [{*}$u [dict get $spec cload] F]
    if {[dict get $spec config] eq "follower"} { set cl "$cl of n-well junction (sky130_fd_pr__photodiode) at [{*}$u $vo V]" }
    set load "load $cl"
    set real [expr {[dict get $spec config] eq "open" ? "a unity follower (config open is characterised at unity feedback)" : "the real configuration (unity follower)"}]
    if {[dict get $spec config] eq "noninverting"} {
        set r [rfb $spec]
        append load " and the feedback divider R1 + R2 = [{*}$u $r Ohm] on out"
        set real "the real configuration (non-inverting, gain [format %.4g $g]: R1/R2 = [format %.4g [expr {$g - 1}]])"
    }
    set sup "supply [{*}$u [dict get $spec supply] V], bias [{*}$u [dict get $spec ibias] A] into ibias"
    set c [dict create]
    dict set c gain_db "open-loop gain at 0.1 Hz, output at [{*}$u $vo V] held by a 1 TOhm / 1 F DC servo around $real; $load; $sup"
    dict set c gbw "frequency where that open-loop gain crosses 0 dB; $load"
    dict set c pm "phase margin of the loop gain (Tian probe) at unity feedback[expr {$g > 1.0 ? " (R1 = 0, R2 = rfb: the worst of every divider ratio)" : ""}], output at [{*}$u $vo V]; $load"
    if {[dict exists $spec step] && [dict exists $spec settle_time]} {
        lassign [slew_levels $spec] lo hi
        set tr [{*}$u [expr {[dict get $spec settle_time] / 1000.0}] s]
        dict set c slew_up "rising output: average slope from 20 % to 80 % of a step from [{*}$u $lo V] to [{*}$u $hi V] in $real, input edge $tr; $load"
        dict set c slew_dn "falling output: the same step back from [{*}$u $hi V] to [{*}$u $lo V]"
        set tol [expr {[dict exists $spec settle_tol] ? [dict get $spec settle_tol] : 0.01}]
        dict set c settle_time "from the input edge to the last exit from a band of [format %g [expr {100 * $tol}]] % of the step around its final value, for a [{*}$u [dict get $spec step] V] step at the output around [{*}$u $vo V] in $real, the slower of both edges; $load"
    }
    dict set c swing_lo "lowest output where the open-loop DC gain is at least half its peak (inverting -1 fixture, Rin = Rf = 1 GOhm at [{*}$u $vcm V] common mode, gain from the virtual-ground error); $load"
    dict set c swing_hi "highest output where the open-loop DC gain is at least half its peak (as swing_lo)"
    dict set c icmr_lo "lowest input where a unity follower's DC gain dvout/dvin stays within 1 % of 1 (0.99..1.01); $load"
    dict set c icmr_hi "highest input where a unity follower's DC gain stays within 1 % of 1 (as icmr_lo)"
    dict set c iq "current from the supply, the bias current included[expr {[dict get $spec config] eq "noninverting" ? " and the divider's current the output sources" : ""}], at the operating point of $real"
    return $c
}

# The short form's corner-temperatures (CI): typical and the worst points
# of docs/hand-analysis.md section 10: ss 80 C (lowest gm/ID, fT and
# gm/gds: gain, GBW, phase margin, slew), ff -20 C (highest GBW: phase
# margin), and sf -20 C and fs -20 C (the pfet's and the nfet's largest VGS
# against the other's: swing, input range, and the mirrors' ratios). The
# long-form sign-off found its failing rows at sf -20 C (supply_amp slew,
# well_buf icmr_hi) and ss 80 C (supply_amp GBW), which the old short form
# (tt 27, ss -20, ff 80) never ran.
proc tame::bench::ci_points {} {
    set t [tame::pdk::temps]
    set cold [lindex $t 0]; set hot [lindex $t end]
    return [list [list tt 27] [list ss $hot] [list ff $cold] [list sf $cold] [list fs $cold]]
}

# Every corner-temperature (the long form).
proc tame::bench::all_points {} {
    set out {}
    foreach c [tame::pdk::corners] { foreach t [tame::pdk::temps] { lappend out [list $c $t] } }
    return $out
}

# A spec is a dict from tame::spec::read or a file name.
proc tame::bench::load_spec {spec} {
    if {[catch {dict exists $spec _file} ok] || !$ok} { return [tame::spec::read $spec] }
    return $spec
}

# The block netlist of a block folder: blocks/NAME/NAME.spice.
proc tame::bench::netlist_of {blockdir} {
    set name [file tail [file normalize $blockdir]]
    set f [file join [file normalize $blockdir] $name.spice]
    if {![file readable $f]} { tame::fail "$f: block netlist not found" }
    set t [tame::slurp $f]
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$name\\s+vdd\\s+vss\\s+inp\\s+inn\\s+out\\s+ibias\\s*\$" $t]} {
        tame::fail "$f: expected '.subckt $name vdd vss inp inn out ibias' (docs/interfaces.md)"
    }
    return [list $name $f]
}

proc tame::bench::fmt {x} { return [format %.6g $x] }

# Spec keys a configuration needs beyond the required ones.
proc tame::bench::need {spec args} {
    foreach k $args {
        if {![dict exists $spec $k]} {
            tame::fail "[dict get $spec _file]: key '$k' is needed by config [dict get $spec config]"
        }
    }
}

# DC operating values of the configuration: input common mode and output.
proc tame::bench::op_point {spec} {
    set vo [dict get $spec vout_dc]
    switch -- [dict get $spec config] {
        noninverting { need $spec gain_cl; set g [dict get $spec gain_cl] }
        follower - open { set g 1.0 }
        default {
            tame::fail "[tame::spec::where $spec config]: key 'config': the amplifier bench does not handle '[dict get $spec config]' yet (regulator loop: see the report of issue 4)"
        }
    }
    if {$g < 1.0} { tame::spec::fail $spec gain_cl "a non-inverting gain must be >= 1" }
    return [list [expr {$vo / $g}] $vo $g]
}

# Area (um^2) of a square n-well whose junction gives c farads at reverse bias v.
proc tame::bench::nwell_area {c v} {
    variable nwell
    dict with nwell {}
    set ka [expr {$cj / pow(1.0 + $v / $pb, $mj)}]
    set kp [expr {$cjsw / pow(1.0 + $v / $php, $mjsw)}]
    # c = ka*A + kp*4*sqrt(A): a quadratic in s = sqrt(A).
    set s [expr {(-4.0 * $kp + sqrt(16.0 * $kp * $kp + 4.0 * $ka * $c)) / (2.0 * $ka)}]
    return [list [expr {$s * $s}] [expr {4.0 * $s}]]
}

# The load on the amplifier output of fixture f.
proc tame::bench::load_lines {f spec} {
    set cl [dict get $spec cload]
    if {[dict get $spec config] eq "follower"} {
        lassign [nwell_area $cl [dict get $spec vout_dc]] a p
        return "X${f}_well 0 ${f}_out sky130_fd_pr__photodiode area=[fmt $a] perim=[fmt $p]\n"
    }
    return "C${f}_l ${f}_out 0 [fmt $cl]\n"
}

# Supply, ammeter, bias and the block of fixture f; returns the text.
proc tame::bench::block_lines {f name spec {inp inp} {inn inn} {out out} {supply_ac 0}} {
    set s "* fixture $f\n"
    append s "V${f}_dd ${f}_vdd 0 dc [fmt [dict get $spec supply]] ac $supply_ac\n"
    append s "V${f}_amm ${f}_vdd ${f}_vdda dc 0\n"
    append s "I${f}_b ${f}_vdda ${f}_ib dc [fmt [dict get $spec ibias]]\n"
    append s "X${f} ${f}_vdda 0 ${f}_$inp ${f}_$inn ${f}_$out ${f}_ib $name\n"
    return $s
}

# The feedback divider's total R1 + R2 (the spec's rfb) of a non-inverting
# configuration, 0 for the others (their feedback is a wire into a gate).
proc tame::bench::rfb {spec} {
    if {[dict get $spec config] ne "noninverting"} { return 0 }
    need $spec rfb
    return [dict get $spec rfb]
}

# The feedback network from node `from` (the output side) to the node `to`
# that reaches the inverting input, at closed-loop gain g (default the
# spec's gain_cl): the divider R1 + R2 = rfb with R1/R2 = g - 1 for
# noninverting (g = 1 leaves R1 = 0: a wire, R2 the divider's load).
proc tame::bench::feedback_lines {f spec from to {g {}}} {
    if {[dict get $spec config] eq "noninverting"} {
        if {$g eq ""} { set g [dict get $spec gain_cl] }
        set r [rfb $spec]
        set r2 [expr {$r / $g}]
        set r1 [expr {$r - $r2}]
        if {$r1 < 1.0} { set r1 1e-3 }
        return "R${f}_1 ${f}_$from ${f}_$to [fmt $r1]\nR${f}_2 ${f}_$to 0 [fmt $r2]\n"
    }
    return "R${f}_w ${f}_$from ${f}_$to 1e-3\n"
}

# The divider's load on a fixture that has no divider of its own (the swing
# and input-range fixtures): rfb from out to ground.
proc tame::bench::divider_load {f spec} {
    set r [rfb $spec]
    if {$r == 0} { return "" }
    return "R${f}_fbl ${f}_out 0 [fmt $r]\n"
}

# The netlist of every fixture the analyses need.
proc tame::bench::fixtures {name spec analyses} {
    variable rsw
    lassign [op_point $spec] vcm vo g
    set sup [dict get $spec supply]
    set t ""
    if {"ac" in $analyses} {
        # Tian probe: Vi from the sense side x to the driven side y = out.
        # At unity feedback (the worst phase margin of any divider ratio):
        # the input sits at vout_dc so that the output does.
        foreach {f va ia} {lgv 1 0 lgi 0 1} {
            append t [block_lines $f $name $spec inp inn out]
            append t "V${f}_in ${f}_inp 0 dc [fmt $vo]\n"
            append t [load_lines $f $spec]
            append t "V${f}_pr ${f}_x ${f}_out dc 0 ac $va\n"
            append t "I${f}_pr 0 ${f}_x dc 0 ac $ia\n"
            append t [feedback_lines $f $spec x inn 1.0]
        }
        # open loop with the DC servo
        append t [block_lines ol $name $spec inp inn out]
        append t "Vol_in ol_inp 0 dc [fmt $vcm] ac 1\n"
        append t [load_lines ol $spec]
        append t [feedback_lines ol $spec out fb]
        append t "Rol_servo ol_fb ol_inn 1e12\nCol_servo ol_inn 0 1\n"
        # closed loop, signal and supply
        append t [block_lines cl $name $spec inp inn out]
        append t "Vcl_in cl_inp 0 dc [fmt $vcm] ac 1\n"
        append t [load_lines cl $spec]
        append t [feedback_lines cl $spec out inn]
        append t [block_lines ps $name $spec inp inn out 1]
        append t "Vps_in ps_inp 0 dc [fmt $vcm]\n"
        append t [load_lines ps $spec]
        append t [feedback_lines ps $spec out inn]
    } elseif {"op" in $analyses} {
        append t [block_lines cl $name $spec inp inn out]
        append t "Vcl_in cl_inp 0 dc [fmt $vcm]\n"
        append t [load_lines cl $spec]
        append t [feedback_lines cl $spec out inn]
    }
    if {"dcsw" in $analyses} {
        append t [block_lines sw $name $spec inp inn out]
        append t "Vsw_cm sw_inp 0 dc [fmt $vcm]\nVsw_in sw_in 0 dc [fmt $vcm]\n"
        append t "Rsw_i sw_in sw_inn [fmt $rsw]\nRsw_f sw_inn sw_out [fmt $rsw]\n"
        append t [load_lines sw $spec]
        append t [divider_load sw $spec]
    }
    if {"dcic" in $analyses} {
        append t [block_lines ic $name $spec inp out out]
        append t "Vic_in ic_inp 0 dc [fmt $vcm]\n"
        append t [load_lines ic $spec]
        append t [divider_load ic $spec]
    }
    if {"tran" in $analyses} {
        need $spec step settle_time
        lassign [step_times $spec] t1 t2 tend tr
        set dv [expr {[dict get $spec step] / $g / 2.0}]
        set lo [expr {$vcm - $dv}]; set hi [expr {$vcm + $dv}]
        append t [block_lines st $name $spec inp inn out]
        append t "Vst_in st_inp 0 pwl(0 [fmt $lo] [fmt $t1] [fmt $lo] [fmt [expr {$t1 + $tr}]] [fmt $hi]\
 [fmt $t2] [fmt $hi] [fmt [expr {$t2 + $tr}]] [fmt $lo])\n"
        append t [load_lines st $spec]
        append t [feedback_lines st $spec out inn]
        lassign [slew_levels $spec] slo shi
        append t [block_lines sl $name $spec inp inn out]
        append t "Vsl_in sl_inp 0 pwl(0 [fmt [expr {$slo / $g}]] [fmt $t1] [fmt [expr {$slo / $g}]] [fmt [expr {$t1 + $tr}]] [fmt [expr {$shi / $g}]]\
 [fmt $t2] [fmt [expr {$shi / $g}]] [fmt [expr {$t2 + $tr}]] [fmt [expr {$slo / $g}]])\n"
        append t [load_lines sl $spec]
        append t [feedback_lines sl $spec out inn]
    }
    return $t
}

# Output levels of the large (slew) step: the output range the spec asks
# for (swing and gain_cl times ICMR), or the settling step around vout_dc
# when that range is narrower than it.
proc tame::bench::slew_levels {spec} {
    lassign [op_point $spec] vcm vo g
    set lo [expr {max([dict get $spec swing_lo], $g * [dict get $spec icmr_lo])}]
    set hi [expr {min([dict get $spec swing_hi], $g * [dict get $spec icmr_hi])}]
    set step [dict get $spec step]
    if {$hi - $lo < $step} {
        set lo [expr {$vo - $step / 2.0}]
        set hi [expr {$vo + $step / 2.0}]
    }
    return [list $lo $hi]
}

# Step timing: up at t1, down at t2, end tend, edge tr. Each level is held for
# four settling times, so the end of a hold is a fair final value.
proc tame::bench::step_times {spec} {
    set ts [dict get $spec settle_time]
    set tr [expr {$ts / 1000.0}]
    set t1 [expr {$ts / 2.0}]
    set t2 [expr {$t1 + 4.0 * $ts}]
    set tend [expr {$t2 + 4.0 * $ts}]
    return [list $t1 $t2 $tend $tr]
}

proc tame::bench::analyses_for {figures} {
    variable analysis_of
    set a {}
    foreach fig $figures {
        if {![dict exists $analysis_of $fig]} {
            tame::fail "unknown bench figure '$fig' (one of: [figures_known])"
        }
        set x [dict get $analysis_of $fig]
        if {$x ni $a} { lappend a $x }
    }
    return $a
}

# The .control text of one point: its own set-up lines, then the analyses.
# Data files go to dir with the tag of the point in their names.
proc tame::bench::point_control {spec analyses tag dir lines} {
    variable f_dc
    variable f_psrr
    set sup [dict get $spec supply]
    set c "* ---- point $tag\n"
    if {$lines ne ""} { append c [string trimright $lines \n]\n }
    if {"op" in $analyses || "ac" in $analyses} {
        append c "op\nlet iq_$tag = i(vcl_amm)\nlet vo_$tag = v(cl_out)\nprint iq_$tag vo_$tag\n"
    }
    if {"ac" in $analyses} {
        append c "ac dec 20 [fmt $f_dc] 1g\n"
        append c "let a1 = v(lgv_x)\nlet b1 = i(vlgv_pr)\nlet c2 = v(lgi_x)\nlet d2 = i(vlgi_pr)\n"
        append c "let tl = -1/(1 - 1/(2*(b1*c2 - a1*d2) + a1 + d2))\n"
        append c "let tl_db = db(tl)\nlet tl_ph = cph(tl)*180/pi\n"
        append c "let ol_db = db(v(ol_out))\nlet ol_ph = cph(v(ol_out))*180/pi\n"
        append c "let cl_db = db(v(cl_out))\nlet ps_db = db(v(ps_out))\n"
        append c "meas ac lg_dc_db_$tag find tl_db at=[fmt $f_dc]\n"
        append c "meas ac lg_ph0_$tag find tl_ph at=[fmt $f_dc]\n"
        append c "meas ac lg_ugf_$tag when tl_db=0 fall=1\n"
        append c "meas ac lg_phu_$tag find tl_ph when tl_db=0 fall=1\n"
        append c "meas ac gain_db_$tag find ol_db at=[fmt $f_dc]\n"
        append c "meas ac gbw_$tag when ol_db=0 fall=1\n"
        append c "meas ac ol_ph0_$tag find ol_ph at=[fmt $f_dc]\n"
        append c "meas ac ol_phu_$tag find ol_ph when ol_db=0 fall=1\n"
        append c "meas ac cl_dc_$tag find cl_db at=[fmt $f_dc]\n"
        append c "meas ac ps_dc_$tag find ps_db at=[fmt $f_dc]\n"
        append c "meas ac cl_hf_$tag find cl_db at=[fmt $f_psrr]\n"
        append c "meas ac ps_hf_$tag find ps_db at=[fmt $f_psrr]\n"
        append c "wrdata [file join $dir ac_$tag.dat] tl_db tl_ph ol_db ol_ph\n"
    }
    if {"dcsw" in $analyses} {
        # v(inn) moves by vout/A, microvolts a step: solve tightly here
        # (1e-6 gives the gain to 0.1 %; 1e-9 fails to converge on some
        # Monte Carlo dies), then back to ngspice's defaults
        append c "option reltol=1e-6 vntol=1e-12 abstol=1e-15\n"
        append c "dc vsw_in 0 [fmt $sup] 5m\n"
        append c "wrdata [file join $dir dcsw_$tag.dat] v(sw_out) v(sw_inn)\n"
        append c "option reltol=1e-3 vntol=1e-6 abstol=1e-12\n"
    }
    if {"dcic" in $analyses} {
        append c "dc vic_in 0 [fmt $sup] 5m\n"
        append c "wrdata [file join $dir dcic_$tag.dat] v(ic_out)\n"
    }
    if {"tran" in $analyses} {
        lassign [step_times $spec] t1 t2 tend tr
        set h [expr {[dict get $spec settle_time] / 400.0}]
        append c "tran [fmt $h] [fmt $tend] 0 [fmt $h]\n"
        append c "wrdata [file join $dir tran_$tag.dat] v(st_out) v(sl_out)\n"
    }
    return $c
}

# The vectors the analyses need.
proc tame::bench::save_list {analyses} {
    set v {}
    if {"op" in $analyses || "ac" in $analyses} { lappend v i(vcl_amm) v(cl_out) }
    if {"ac" in $analyses} { lappend v v(lgv_x) i(vlgv_pr) v(lgi_x) i(vlgi_pr) v(ol_out) v(ps_out) }
    if {"dcsw" in $analyses} { lappend v v(sw_out) v(sw_inn) }
    if {"dcic" in $analyses} { lappend v v(ic_out) }
    if {"tran" in $analyses} { lappend v v(st_out) v(sl_out) }
    return [join $v " "]
}

# Write one deck: the block under its fixtures, at one corner, running the
# given points. points: list of {tag T lines L} dicts (lines: .control text
# run before that point's analyses, e.g. option temp=, alterparam, reset).
proc tame::bench::write_deck {deck blockdir spec corner points figures {libline {}} {extra {}}} {
    lassign [netlist_of $blockdir] name netlist
    set analyses [analyses_for $figures]
    set dir [file normalize [file dirname $deck]]
    if {$libline eq ""} { set libline [tame::pdk::lib_line $corner] }
    set d "* tame amplifier bench: $name, corner $corner, written by tame/bench.tcl\n"
    append d "* spec [file normalize [dict get $spec _file]]; run by hand: ngspice -b [file tail $deck]\n"
    append d "$libline\n"
    # Deck text after the library (the Verilog-A bench: pre_osdi of its model).
    append d $extra
    append d ".include [file normalize $netlist]\n"
    append d [fixtures $name $spec $analyses]
    append d ".option klu\n.control\nset wr_singlescale\nset wr_vecnames\n"
    # Keep only the vectors the figures use: saving every node of every
    # fixture costs memory and time in each analysis, and more per die.
    append d "save [save_list $analyses]\n"
    foreach pt $points {
        append d [point_control $spec $analyses [dict get $pt tag] $dir [dict get $pt lines]]
        # free this point's plots before the next one
        append d "destroy all\n"
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $deck $d
    return $deck
}

# Figures of one point from the log measures and data files.
proc tame::bench::extract {spec figures analyses tag dir m} {
    set r [dict create]
    set errors [dict create]
    foreach a $analyses {
        if {[catch {extract_one $spec $a $tag $dir $m} part opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return -options $opts $part }
            variable analysis_of
            dict for {f x} $analysis_of { if {$x eq $a} { dict set errors $f $part } }
        } else {
            set r [dict merge $r $part]
        }
    }
    if {[dict size $errors]} { dict set r _errors $errors }
    return $r
}

# The figures of one analysis of one point.
proc tame::bench::extract_one {spec analyses tag dir m} {
    lassign [op_point $spec] vcm vo g
    set r [dict create]
    set get [list apply {{m k tag} {
        set key [string tolower ${k}_$tag]
        if {![dict exists $m $key]} { tame::fail "measurement $key missing from the log" }
        return [dict get $m $key]
    }}]
    if {"op" in $analyses} {
        dict set r iq [{*}$get $m iq $tag]
        dict set r offset [expr {[{*}$get $m vo $tag] / $g - $vcm}]
    }
    if {"ac" in $analyses} {
        dict set r gain_db [{*}$get $m gain_db $tag]
        dict set r gbw [{*}$get $m gbw $tag]
        dict set r loop_gain_db [{*}$get $m lg_dc_db $tag]
        dict set r loop_ugf [{*}$get $m lg_ugf $tag]
        # Phase margin from the phase drop between DC and unity loop gain: a
        # stable loop gain starts at 0 deg (T > 0 at DC).
        set ph0 [{*}$get $m lg_ph0 $tag]
        set phu [{*}$get $m lg_phu $tag]
        set ph0n [expr {$ph0 - 360.0 * round($ph0 / 360.0)}]
        if {abs($ph0n) > 20} {
            tame::fail "loop gain phase at DC is $ph0n deg, not ~0: the loop is not negative feedback"
        }
        dict set r pm [expr {180.0 + ($phu - ($ph0 - $ph0n))}]
        dict set r psrr_dc_db [expr {[{*}$get $m cl_dc $tag] - [{*}$get $m ps_dc $tag]}]
        dict set r psrr_1meg_db [expr {[{*}$get $m cl_hf $tag] - [{*}$get $m ps_hf $tag]}]
    }
    if {"dcsw" in $analyses} {
        set d [tame::ngspice::read_wrdata [file join $dir dcsw_$tag.dat]]
        lassign [swing_range [dict get $d v(sw_out)] [dict get $d v(sw_inn)] $vo] lo hi
        dict set r swing_lo $lo
        dict set r swing_hi $hi
    }
    if {"dcic" in $analyses} {
        set d [tame::ngspice::read_wrdata [file join $dir dcic_$tag.dat]]
        set vin [dict get $d v-sweep]
        lassign [linear_range $vin [dict get $d v(ic_out)] 1.0 $vcm] a b
        dict set r icmr_lo [lindex $vin $a]
        dict set r icmr_hi [lindex $vin $b]
    }
    if {"tran" in $analyses} {
        set d [tame::ngspice::read_wrdata [file join $dir tran_$tag.dat]]
        set st [step_figures $spec [dict get $d time] [dict get $d v(st_out)] [dict get $spec step]]
        set sl [step_figures $spec [dict get $d time] [dict get $d v(sl_out)] \
            [expr {[lindex [slew_levels $spec] 1] - [lindex [slew_levels $spec] 0]}]]
        foreach k {settle_up settle_dn settle_time} { dict set r $k [dict get $st $k] }
        foreach k {slew_up slew_dn} { dict set r $k [dict get $sl $k] }
    }
    return $r
}

# Indices a..b of the widest stretch around the operating input vop where the
# incremental gain dy/dx stays within lin_frac of the ideal gain g.
proc tame::bench::linear_range {x y g vop} {
    variable lin_frac
    set n [llength $x]
    set ok {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set dx [expr {[lindex $x $i+1] - [lindex $x $i]}]
        set s [expr {([lindex $y $i+1] - [lindex $y $i]) / $dx / $g}]
        lappend ok [expr {$s >= $lin_frac && $s <= 2.0 - $lin_frac}]
    }
    # the segment nearest the operating point
    set i0 0; set best Inf
    for {set i 0} {$i < $n - 1} {incr i} {
        set dd [expr {abs([lindex $x $i] - $vop)}]
        if {$dd < $best} { set best $dd; set i0 $i }
    }
    if {![lindex $ok $i0]} {
        tame::fail "the amplifier is not linear at its operating point ([fmt $vop] V): gain [fmt $g] not held within [expr {round((1 - $lin_frac) * 100)}] %"
    }
    set a $i0; set b $i0
    while {$a > 0 && [lindex $ok $a-1]} { incr a -1 }
    while {$b < $n - 2 && [lindex $ok $b+1]} { incr b }
    return [list $a [expr {$b + 1}]]
}

# Output swing from the inverting fixture's sweep: vout and v(inn) per
# input step. The open-loop gain over each step is A = -dvout/dv(inn); the
# swing is the stretch of steps around vout_dc (the operating point) where
# A >= swing_frac of its peak. Returns {lo hi} in volts.
proc tame::bench::swing_range {vout vinn vop} {
    variable swing_frac
    set n [llength $vout]
    set a {}; set mid {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set dvo [expr {[lindex $vout $i+1] - [lindex $vout $i]}]
        set dvi [expr {[lindex $vinn $i+1] - [lindex $vinn $i]}]
        # a step whose error does not move the other way (or at all) has
        # no gain: the output is railed there
        lappend a [expr {$dvi * $dvo < 0 ? -$dvo / $dvi : 0.0}]
        lappend mid [expr {([lindex $vout $i+1] + [lindex $vout $i]) / 2.0}]
    }
    set peak [tcl::mathfunc::max {*}$a]
    set i0 0; set best Inf
    for {set i 0} {$i < $n - 1} {incr i} {
        set dd [expr {abs([lindex $mid $i] - $vop)}]
        if {$dd < $best} { set best $dd; set i0 $i }
    }
    set lim [expr {$swing_frac * $peak}]
    if {[lindex $a $i0] < $lim} {
        tame::fail "the amplifier is not linear at its operating point ([fmt $vop] V): open-loop gain [fmt [lindex $a $i0]] there, under half its peak [fmt $peak]"
    }
    set lo $i0; set hi $i0
    while {$lo > 0 && [lindex $a $lo-1] >= $lim} { incr lo -1 }
    while {$hi < $n - 2 && [lindex $a $hi+1] >= $lim} { incr hi }
    # each end where the gain crosses the limit, interpolated between the
    # steps' midpoints (or the sweep's end when the gain never falls)
    set ends {}
    foreach {i j end} [list $lo [expr {$lo - 1}] 0 $hi [expr {$hi + 1}] [expr {$n - 1}]] {
        if {$j < 0 || $j > $n - 2} { lappend ends [lindex $vout $end]; continue }
        set ai [lindex $a $i]; set aj [lindex $a $j]
        set mi [lindex $mid $i]; set mj [lindex $mid $j]
        lappend ends [expr {$mi + ($mj - $mi) * ($ai - $lim) / ($ai - $aj)}]
    }
    return [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

# Settling (to settle_tol of the step, from the input edge to the last time
# outside the band around the level at the end of the hold) and slew rates
# (20-80 % of the output transition) of both edges of a step of size `size`.
proc tame::bench::step_figures {spec t v size} {
    lassign [step_times $spec] t1 t2 tend tr
    set tol [expr {[dict exists $spec settle_tol] ? [dict get $spec settle_tol] : 0.01}]
    set r [dict create]
    foreach {edge ta tb} [list up $t1 $t2 dn $t2 $tend] {
        set v0 [sample $t $v $ta]
        set v1 [sample $t $v [expr {$tb - 1e-3 * ($tb - $ta)}]]
        set dv [expr {$v1 - $v0}]
        if {abs($dv) < 0.5 * $size} {
            tame::fail "step $edge: output moved [fmt $dv] V for a [fmt $size] V step"
        }
        set band [expr {$tol * abs($dv)}]
        # last entry into the band (linear interpolation between samples),
        # and the 20 % / 80 % crossings of the transition
        set last $ta
        set t10 {}; set t90 {}
        set pt {}; set pv {}; set pout 1
        foreach ti $t vi $v {
            if {$ti < $ta || $ti > $tb} continue
            set out [expr {abs($vi - $v1) > $band}]
            if {$pt ne ""} {
                if {$pout && !$out} {
                    # entered the band between pt and ti
                    set edge_v [expr {$pv > $v1 ? $v1 + $band : $v1 - $band}]
                    set last [cross $pt $pv $ti $vi $edge_v]
                } elseif {$out} { set last $ti }
                foreach {frac var} {0.2 t10 0.8 t90} {
                    set lvl [expr {$v0 + $frac * $dv}]
                    if {[set $var] eq "" && ($pv - $lvl) * ($vi - $lvl) <= 0 && $vi != $pv} {
                        set $var [cross $pt $pv $ti $vi $lvl]
                    }
                }
            }
            set pt $ti; set pv $vi; set pout $out
        }
        if {$t10 eq "" || $t90 eq ""} { tame::fail "step $edge: the output never crossed 20 % and 80 % of its transition" }
        dict set r settle_$edge [expr {$last - $ta}]
        dict set r slew_$edge [expr {0.6 * abs($dv) / max($t90 - $t10, 1e-15)}]
    }
    dict set r settle_time [expr {max([dict get $r settle_up], [dict get $r settle_dn])}]
    return $r
}

# Time at which the segment (t0,v0)-(t1,v1) crosses level y.
proc tame::bench::cross {t0 v0 t1 v1 y} {
    if {$v1 == $v0} { return $t1 }
    return [expr {$t0 + ($t1 - $t0) * ($y - $v0) / ($v1 - $v0)}]
}

# Linear interpolation of v(t) at time x.
proc tame::bench::sample {t v x} {
    set prev_t [lindex $t 0]; set prev_v [lindex $v 0]
    foreach ti $t vi $v {
        if {$ti >= $x} {
            if {$ti == $prev_t} { return $vi }
            return [expr {$prev_v + ($vi - $prev_v) * ($x - $prev_t) / ($ti - $prev_t)}]
        }
        set prev_t $ti; set prev_v $vi
    }
    return $prev_v
}

# The folder of a block's decks.
proc tame::bench::dir_of {name} { return [tame::path build bench $name] }

# A job: dict blockdir spec corner points figures ?libline? ?extra? ?id?
# ?root? (libline: the deck's .lib line instead of the corner's, e.g. the
# Monte Carlo's tame::mc::lib_line; extra: deck text after it; root: folder
# of the block's deck folders, default build/bench/NAME).
# Options: -label, -quiet, -partial 1 (a figure that could not be measured is
# reported in the point's dict under _errors {figure message} instead of
# raising an error; the check uses this so that one bad sweep does not hide
# the other figures).
# Writes every deck, runs them all in parallel, returns per job a list of
# figure dicts, one per point (in order).
proc tame::bench::run_jobs {jobs args} {
    set opts [dict merge {-label bench -quiet 0 -partial 0} $args]
    set decks {}
    set prepared {}
    foreach job $jobs {
        set spec [load_spec [dict get $job spec]]
        lassign [netlist_of [dict get $job blockdir]] name
        set corner [tame::pdk::check_corner [dict get $job corner]]
        set figures [dict get $job figures]
        set tags [lmap p [dict get $job points] {dict get $p tag}]
        set id [expr {[dict exists $job id] ? [dict get $job id] : "${corner}_[join $tags _]"}]
        set root [expr {[dict exists $job root] ? [dict get $job root] : [dir_of $name]}]
        set dir [file join $root $id]
        file mkdir $dir
        set deck [file join $dir $name.sp]
        set lib [expr {[dict exists $job libline] ? [dict get $job libline] : ""}]
        set extra [expr {[dict exists $job extra] ? [dict get $job extra] : ""}]
        write_deck $deck [dict get $job blockdir] $spec $corner [dict get $job points] $figures $lib $extra
        lappend decks $deck
        lappend prepared [list $deck $spec $figures [dict get $job points] $dir]
    }
    variable last_logs
    set last_logs [tame::ngspice::run $decks -label [dict get $opts -label] -quiet [dict get $opts -quiet]]
    set out {}
    foreach p $prepared {
        lassign $p deck spec figures points dir
        set m [tame::ngspice::read_measures [tame::ngspice::log_of $deck]]
        set analyses [analyses_for $figures]
        set per {}
        foreach pt $points {
            set r [extract $spec $figures $analyses [dict get $pt tag] $dir $m]
            if {[dict exists $r _errors]} {
                if {![dict get $opts -partial]} {
                    set e [dict get $r _errors]
                    tame::fail "$deck, point [dict get $pt tag]: [lindex $e 1] ([join [lsort [dict keys $e]] {, }] not measured)"
                }
                dict for {f msg} [dict get $r _errors] {
                    dict set r _errors $f "$deck, point [dict get $pt tag]: $msg"
                }
            }
            lappend per $r
        }
        lappend out $per
    }
    return $out
}

proc tame::bench::temp_point {temp} {
    tame::pdk::check_temp $temp
    return [dict create tag [string map {- m} "t$temp"] lines "option temp=$temp"]
}

# The figures of a block at one corner and temperature: a dict figure -> value
# (SI units, dB, degrees), plus loop_gain_db and loop_ugf with the AC figures,
# settle_up/settle_dn with the transient ones.
proc tame::bench::measure {blockdir spec corner temp {figures {}}} {
    return [lindex [measure_many [list [list $blockdir $spec $corner $temp $figures]]] 0]
}

# Batch form: items are {blockdir spec corner temp ?figures?}; all decks run
# in parallel; returns one figure dict per item, in order.
proc tame::bench::measure_many {items args} {
    set jobs {}
    foreach it $items {
        lassign $it blockdir spec corner temp figures
        if {$figures eq ""} { set figures [figures_known] }
        lappend jobs [dict create blockdir $blockdir spec $spec corner $corner \
            figures $figures points [list [temp_point $temp]]]
    }
    return [lmap r [run_jobs $jobs {*}$args] {lindex $r 0}]
}
