# tame::refcore: the compensator's threshold-tracking reference core at
# transistor level (docs/hand-analysis.md sections 2, 4, 5, 7, 8, 9):
#   VTH0 monitor (resistorless, subthreshold core after Ueno et al., ESSCIRC
#   2008) -> ref_amp as a non-inverting amplifier, VREF = (1 + R1/R2) VMON ->
#   Mn0 (nfet_01v8, L = 2 um, 2 um fingers) -> cascoded pMOS mirrors from VBAT
#   to the pins ip_rep, in_rep, ib_sup, ib_well, ib_aux; vfl taps VREF.
# R1/R2 is the formula's value from Mn0's operating-point fit
# (tame::fits::reference), never typed; the writer reports realised against
# formula. Benches (DC over corners, line, start-up, fault) are written here
# too and run through tame::ngspice::run.
namespace eval tame::refcore {
    # Targets from docs/hand-analysis.md: Iref at tt 27 C (section 2), the
    # pfet replica ratio kp and its units (section 6), the nfet floor at
    # 0.55 Iref (section 5), amplifier bias 5 uA (docs/interfaces.md),
    # the 0.8 V floor tap at 0.833 V (section 9).
    # 16 pfet replica units, one nfet floor unit (issue 14, section 14):
    # the replicas' mismatch was the largest share of the compensated
    # chain's sigma (8 units of W = 1 um: 0.052 of its 0.075 from mismatch
    # alone), and twice the units cost 18.5 uA that one floor unit instead
    # of two gives back 11.5 uA of; the floor only acts at the fast, hot
    # corners.
    variable iref 20.91e-6
    variable kp 0.1106
    variable n_prep 16
    variable kn_rep 0.55
    variable ib 5e-6
    # vfl: hand-analysis section 9 asks about 0.833 V at tt 27 C so that the
    # 0.8 V floor holds at sf. This monitor's VREF at sf 80 C is 0.952 of its
    # tt 27 C value (refcore.md), so 0.833 V would leave 0.793 V at sf; the
    # tap aims at 0.845 V, the lowest that keeps sf >= 0.80 V with the
    # tap's resolution (tap_max segments).
    variable vfl 0.845
    # R1 is made of few segments so that one dropped segment shows in the TC
    # (hand-analysis section 4 end): R1 = 2 unit segments, R2 follows.
    variable n_r1 2
    # One res_high_po_1p41 unit segment (about 23 kOhm) for R1, R2 and the tap.
    variable rseg_l 100
    # The tap string's most segments.
    variable tap_max 16
    # Mn0: fingers of 2 um x 2 um (hand-analysis section 4 decision). One
    # finger (14 uA at tt 27 C) rather than the section's two (28 uA): the
    # assembled compensator drew 326 uA at ff 80 C against 300 uA, and the
    # master mirror copies whatever Mn0 carries. One finger's mismatch
    # (sigma VT ~2.5 mV, ~1.7 % of Iref) is small beside the replicas' share
    # of the compensated sigma (0.103 over 10 dies, section 6).
    variable mn0_fingers 1
    # Mirror unit: one pfet_01v8_lvt finger of 2 unit_w / 2 um under a
    # 2 unit_w / 4 um cascode, carrying u = kp Iref (one hvt pfet replica
    # unit's current, 2.31 uA). L = 2/4 um rather than 1/2 um: half the
    # channel-length modulation, the mirror's share of the line budget
    # (hand-analysis section 7) fell from ~1 %/V to ~0.35 %/V of Iref.
    # unit_w 4 rather than 2 (8 um fingers): at VBAT 1.62 V and -20 C the
    # mirror devices sat 26 (fs) to 88 (sf) mV above their VDSAT, so the
    # output cascodes' gain was low exactly where the battery is lowest;
    # twice the width lowers VSG and VDSAT and the mirror's share fell from
    # 0.24-0.52 to 0.07-0.10 %/V at -20 C (and halves the mirror's mismatch variance).
    variable unit_w 4
    # Mn0's current at tt 27 C with the monitor as sized here (tame refcore
    # measures it and picks the master's unit count; this is only the first guess).
    variable i_mn0_guess 15e-6
    # Pin voltages of the benches (the brief's ranges, mid) and the extremes.
    variable pin_v {ip_rep 0.95 in_rep 0.8 ib_sup 0.65 ib_well 0.65 ib_aux 0.65}
    variable pin_extremes {ip_rep {0.75 1.15} in_rep {0.5 1.1} ib_sup {0.4 0.9} ib_well {0.4 0.9} ib_aux {0.4 0.9}}
    variable outputs {ip_rep in_rep ib_sup ib_well ib_aux}
    variable line_vbat {1.62 1.98}
    # ref_amp's bias leg XPI (4 fingers, L = 4 um, gated by the monitor's b):
    # W = 13 um gave 6.9 uA at tt 27 C, 38 % over ref_amp's 5 uA spec, and
    # its output stage (M7 = 8 x the bias) scales with it: 9.4 um brings the
    # bias to 5.0 uA at tt 27 C (about 4.6 uA at -20 C and 5.6 uA at 80 C,
    # as b tracks the core) and saves about 14 uA of the core's own current.
    variable pi_w 9.4
    variable temps_tt {-20 0 27 55 80}
}

proc tame::refcore::netlist_file {} { return [tame::path blocks compensator refcore.spice] }
proc tame::refcore::report_file {} { return [tame::path blocks compensator refcore.md] }
proc tame::refcore::amp_file {} { return [tame::path blocks ref_amp ref_amp.spice] }
proc tame::refcore::bench_dir {} { return [tame::path build refcore] }

# ------------------------------------------------------------- the ratio

# R1/R2 from the formula with Mn0's operating-point fit: (alpha/m - 1) kappa T / VTH0.
proc tame::refcore::formula {{corner tt}} {
    set f [tame::fits::reference $corner]
    return [dict create r [dict get $f r_ratio_mdata] fit $f]
}

# Unit-segment counts: R1 = n_r1 segments, R2 the count nearest n_r1 / r.
proc tame::refcore::segments {r} {
    variable n_r1
    if {$r <= 0} { tame::fail "refcore: the formula gives R1/R2 = [format %.4f $r], not realisable with gain >= 1" }
    set n2 [expr {max(1, int(round($n_r1 / $r)))}]
    return [list $n_r1 $n2]
}

# Tap string for vfl: top/bottom segment counts nearest vfl/VREF.
proc tame::refcore::tap {ratio} {
    variable tap_max
    set best {}
    for {set n 2} {$n <= $tap_max} {incr n} {
        for {set k 1} {$k < $n} {incr k} {
            set e [expr {abs(double($k) / $n - $ratio)}]
            if {$best eq "" || $e < [lindex $best 0] - 1e-12} { set best [list $e [expr {$n - $k}] $k] }
        }
    }
    return [lrange $best 1 2]
}

# Master unit count from Mn0's current: u = I(Mn0)/nd is nearest kp Iref.
proc tame::refcore::master_units {i_mn0} {
    variable kp
    variable iref
    return [expr {max(1, int(round($i_mn0 / ($kp * $iref))))}]
}

# The design dict the netlist is written from.
proc tame::refcore::design {args} {
    variable i_mn0_guess
    variable kp
    variable iref
    variable ib
    variable vfl
    set o [dict merge [dict create -i_mn0 $i_mn0_guess -vref {} -drop 0] $args]
    set fm [formula tt]
    set r [dict get $fm r]
    lassign [segments $r] n1 n2
    set vth0 [dict get $fm fit vth0]
    # The tap divides VREF: measured at tt 27 C when known, else (1 + n1/n2) VTH0.
    set vref [dict get $o -vref]
    if {$vref eq ""} { set vref [expr {(1.0 + double($n1) / $n2) * $vth0}] }
    lassign [tap [expr {$vfl / $vref}]] ntop nbot
    set nd [master_units [dict get $o -i_mn0]]
    set u [expr {[dict get $o -i_mn0] / $nd}]
    # ib legs: two fingers of the unit, widened so that they carry ib at the
    # unit current the master realises.
    variable unit_w
    set wib [expr {$unit_w * $ib / (2 * $u)}]
    return [dict create r_formula $r n1 $n1 n2 $n2 r_real [expr {double($n1) / $n2}] vth0 $vth0 \
                ntop $ntop nbot $nbot nd $nd u $u i_mn0 [dict get $o -i_mn0] wib $wib \
                drop [dict get $o -drop] fit [dict get $fm fit]]
}

# ------------------------------------------------------------- the netlist

# mult= beside m= so that m fingers mismatch as m devices (tame/netlist.tcl).
proc tame::refcore::fet {name d g s b model w l m} {
    return "$name $d $g $s $b sky130_fd_pr__$model W=[tame::netlist::num $w] L=[tame::netlist::num $l] nf=1 mult=$m m=$m\n"
}

# n res_high_po_1p41 unit segments in series from a to b (internal nodes prefix_k).
proc tame::refcore::rstring {prefix a b n} {
    variable rseg_l
    set t ""
    set from $a
    for {set k 1} {$k <= $n} {incr k} {
        set to [expr {$k == $n ? $b : "${prefix}_$k"}]
        append t "XR${prefix}_$k $from $to vss sky130_fd_pr__res_high_po_1p41 L=$rseg_l m=1\n"
        set from $to
    }
    return $t
}

proc tame::refcore::spice {d} {
    variable n_prep
    variable kn_rep
    variable unit_w
    variable mn0_fingers
    dict with d {}
    set n1_real [expr {$n1 - $drop}]
    set t "* tame_refcore: threshold-tracking reference core of the compensator.\n"
    append t "* Generated by `tame refcore` (tame/refcore.tcl): do not edit; report refcore.md.\n"
    append t "* R1/R2 = $n1_real/$n2 = [format %.4f [expr {double($n1_real) / $n2}]] unit segments; formula (alpha/m - 1) kappa T / VTH0 "
    append t "from Mn0's operating-point fit at tt: [format %.4f $r_formula]\n"
    if {$drop} { append t "* FAULT: $drop R1 segment(s) dropped (bench variant, never a block)\n" }
    append t "* Needs ref_amp (blocks/ref_amp/ref_amp.spice). Currents flow out of the output pins.\n"
    append t ".subckt tame_refcore vbat vss ip_rep in_rep ib_sup ib_well ib_aux vfl\n"
    append t "* VTH0 monitor, current core: subthreshold M1/M2 (1:8) beta multiplier; its resistor is\n"
    append t "* MR, an nfet in deep triode gated by VMON (no resistor in the core)\n"
    append t "* (pMOS cascodes are lvt devices gated by b, nfet cascode M2C gated by VMON: the\n"
    append t "* copies' drains stay put as VBAT moves; hand-analysis section 7's line budget)\n"
    append t [fet XP1 k1 b vbat vbat pfet_01v8 4 16 1]
    append t [fet XP1C b b k1 vbat pfet_01v8_lvt 4 1 1]
    append t [fet XP2 k2 b vbat vbat pfet_01v8 4 16 1]
    append t [fet XP2C a b k2 vbat pfet_01v8_lvt 4 1 1]
    append t [fet XM1 a a vss vss nfet_01v8 1 4 1]
    append t [fet XM2 m2d a x vss nfet_01v8 1 4 8]
    append t [fet XM2C b vmon m2d vss nfet_01v8 4 1 1]
    append t [fet XMR x vmon vss vss nfet_01v8 0.5 12 1]
    append t "* VTH0 monitor, output: VMON = VGS(Md) + VGS(MA) - VGS(MB); Md is Mn0's device, the\n"
    append t "* subthreshold step VGS(MA) - VGS(MB) is PTAT and cancels Md's threshold slope (Ueno)\n"
    append t "* (MA 2/2 um: p = md + VGS(MA) sits ~60 mV lower than with 1/4 um, which the\n"
    append t "* VBAT = 1.62 V headroom needs; MB 8/1 um x 96 keeps the step's ratio, and MB's body\n"
    append t "* effect (source at VMON) puts the flat VMON at VTH0: 0.800/0.797/0.798 V at -20/27/80 C)\n"
    append t [fet XPA k3 b vbat vbat pfet_01v8 4 16 8]
    append t "* (XPAC 8 fingers of 16/8 um, was one 8/1 um: the VMON path of the line was the\n"
    append t "* XPA branch's current rising ~0.8 %/V faster than the core's, because XPAC, with\n"
    append t "* 0.09-0.16 V of VSD left at VBAT 1.62 V, -20 C, carries the whole 1 V/V swing of\n"
    append t "* VBAT - p onto XPA's soft knee; a long, wide cascode has the gain to hold k3, and\n"
    append t "* the core's VMON loop (MR) multiplied the error by ~1.5; with XNQC below, the VMON\n"
    append t "* path at -20 C fell from 0.73-0.91 to 0.23-0.39 %/V of Iref)\n"
    append t [fet XPAC p vcq k3 vbat pfet_01v8_lvt 16 8 8]
    append t [fet XMA p p md vss nfet_01v8 2 2 8]
    append t [fet XMD md md vss vss nfet_01v8 2 2 8]
    append t [fet XMBC vbat vcn mbd vss nfet_01v8_lvt 8 1 2]
    append t [fet XMB mbd p vmon vss nfet_01v8 8 1 96]
    append t [fet XMS vmon a vss vss nfet_01v8 0.5 20 1]
    append t "* XPAC's gate: a narrow lvt pfet diode on VBAT (vcq = VBAT - 0.67..0.80 V at -20 C) so that XPA\n"
    append t "* and XPAC both stay saturated under p (1.29 V at tt -20 C) down to VBAT = 1.62 V\n"
    append t "* (XNQ under an lvt nfet cascode gated by a: uncascoded, its current rose 8 %/V with\n"
    append t "* vcq's swing and vcq fell 12 mV/V behind VBAT, moving XPA's VSD on its knee. Gated\n"
    append t "* by a, not VMON: a VMON-gated cascode holds vcq high while VMON is 0, XPAC stays\n"
    append t "* off, p and VMON stay at 0 and the core never starts; a rises with the core)\n"
    append t [fet XPQ vcq vcq vbat vbat pfet_01v8_lvt 0.5 2 1]
    append t [fet XNQ nq a vss vss nfet_01v8 1 4 4]
    append t [fet XNQC vcq a nq vss nfet_01v8_lvt 4 1 4]
    append t "* start-up: s high while the core is off pulls b down; the running core pulls s low\n"
    append t [fet XS1 b s vss vss nfet_01v8 0.42 1 1]
    append t [fet XS2A s vss s1 vbat pfet_01v8 0.5 20 1]
    append t [fet XS2B s1 vss s2 vbat pfet_01v8 0.5 20 1]
    append t [fet XS2C s2 vss s3 vbat pfet_01v8 0.5 20 1]
    append t [fet XS2D s3 vss vbat vbat pfet_01v8 0.5 20 1]
    append t [fet XS3 s a vss vss nfet_01v8 1 4 8]
    append t "* ref_amp bias from the monitor (so it starts with the monitor), and cascode biases\n"
    append t [fet XPI ibr b vbat vbat pfet_01v8 [set [namespace current]::pi_w] 4 4]
    append t [fet XPN vcn b vbat vbat pfet_01v8 2 4 4]
    append t [fet XN1 vcn vcn n1 vss nfet_01v8 4 1 1]
    append t [fet XN2 n1 n1 vss vss nfet_01v8 4 1 1]
    append t [fet XNB vcp a vss vss nfet_01v8 1 4 4]
    append t [fet XPB vcp vcp vbat vbat pfet_01v8_lvt 0.42 8 1]
    append t "* non-inverting reference amplifier: VREF = (1 + R1/R2) VMON\n"
    append t "XAMP vbat vss vmon fb vref ibr ref_amp\n"
    append t "* R1: $n1_real segments (vref-fb), R2: $n2 segments (fb-vss)\n"
    append t [rstring r1 vref fb $n1_real]
    append t [rstring r2 fb vss $n2]
    append t "* vfl tap: $ntop over $nbot segments\n"
    append t [rstring rt vref vfl $ntop]
    append t [rstring rb vfl vss $nbot]
    append t "* Mn0 under an nfet cascode, into the wide-swing cascoded pMOS master ($nd units)\n"
    append t [fet XMN0 n0d vref vss vss nfet_01v8 2 2 $mn0_fingers]
    append t [fet XMNC g vcn n0d vss nfet_01v8 2 0.5 4]
    append t [fet XPM0 m0 g vbat vbat pfet_01v8_lvt [expr {2 * $unit_w}] 2 $nd]
    append t [fet XPC0 g vcp m0 vbat pfet_01v8_lvt [expr {2 * $unit_w}] 4 $nd]
    append t "* outputs: cascoded unit copies (unit current kp Iref)\n"
    set units [dict create ip_rep $n_prep in_rep [expr {int(round($kn_rep / [set [namespace current]::kp]))}]]
    foreach pin {ip_rep in_rep} {
        set n [dict get $units $pin]
        append t [fet XPM_$pin m_$pin g vbat vbat pfet_01v8_lvt [expr {2 * $unit_w}] 2 $n]
        append t [fet XPC_$pin $pin vcp m_$pin vbat pfet_01v8_lvt [expr {2 * $unit_w}] 4 $n]
    }
    foreach pin {ib_sup ib_well ib_aux} {
        append t [fet XPM_$pin m_$pin g vbat vbat pfet_01v8_lvt [expr {2 * $wib}] 2 2]
        append t [fet XPC_$pin $pin vcp m_$pin vbat pfet_01v8_lvt [expr {2 * $wib}] 4 2]
    }
    append t ".ends tame_refcore\n"
    return $t
}

# Output units per pin (for the report).
proc tame::refcore::units {} {
    variable n_prep
    variable kn_rep
    variable kp
    return [dict create ip_rep $n_prep in_rep [expr {int(round($kn_rep / $kp))}]]
}

# Write the netlist atomically; returns the design dict.
proc tame::refcore::write {d {file {}}} {
    if {$file eq ""} { set file [netlist_file] }
    tame::write_atomic $file [spice $d]
    return $d
}

# ------------------------------------------------------------- benches

# The header every bench shares: models, the two subcircuits, the DUT with
# ideal pin loads (the stated pin voltages) and the battery.
proc tame::refcore::bench_head {corner netlist vbat {pins {}}} {
    variable pin_v
    set pv [dict merge $pin_v $pins]
    set t "* tame refcore bench, corner $corner\n[tame::pdk::lib_line $corner]\n"
    append t ".include [amp_file]\n.include $netlist\n"
    append t "vbat vbat 0 $vbat\n"
    foreach pin [dict keys $pv] { append t "v$pin $pin 0 [dict get $pv $pin]\n" }
    append t "xdut vbat 0 ip_rep in_rep ib_sup ib_well ib_aux vfl tame_refcore\n"
    return $t
}

proc tame::refcore::res_of {deck} { return [file rootname $deck].res }

# The DC figures printed at one point, tagged: each output current, the
# battery current, VMON, VREF, vfl and Mn0's current.
proc tame::refcore::dc_prints {tag res} {
    variable outputs
    set t "op\n"
    foreach pin $outputs { append t "let ${pin}_$tag = i(v$pin)\nprint ${pin}_$tag >> $res\n" }
    append t "let ibat_$tag = -i(vbat)\nprint ibat_$tag >> $res\n"
    append t "let vmon_$tag = v(xdut.vmon)\nprint vmon_$tag >> $res\n"
    append t "let vref_$tag = v(xdut.vref)\nprint vref_$tag >> $res\n"
    append t "let vfl_$tag = v(vfl)\nprint vfl_$tag >> $res\n"
    append t "let mn0d_$tag = v(xdut.n0d)\nprint mn0d_$tag >> $res\n"
    return $t
}

# One DC deck per corner: every temperature at 1.8 V, and the line points.
proc tame::refcore::dc_deck {file corner temps netlist {line 1}} {
    variable line_vbat
    set res [res_of $file]
    set t [bench_head $corner $netlist 1.8]
    append t ".control\nset noaskquit\nshell rm -f $res\n[tame::chain::optran_line]"
    foreach temp $temps {
        set tt [tag_temp $temp]
        append t "option temp=$temp\nalter vbat dc=1.8\n"
        append t [dc_prints ${tt}_v180 $res]
        if {$line} {
            foreach vb $line_vbat {
                append t "alter vbat dc=$vb\n"
                append t [dc_prints ${tt}_v[string map {. {}} $vb] $res]
            }
        }
    }
    append t [tame::ngspice::footer]
    append t ".endc\n.end\n"
    tame::write_atomic $file $t
    return $file
}

proc tame::refcore::tag_temp {t} { return [expr {$t < 0 ? "m[expr {-$t}]" : "p$t"}] }

# Parse a .res file of "name = value" lines into a dict.
proc tame::refcore::read_res {file} {
    if {![file readable $file]} { tame::fail "refcore: missing bench output $file" }
    return [tame::ngspice::read_measures $file]
}

# The output-pin current extremes: each pin at its range's ends, tt 27 C,
# both battery ends (the cascodes must hold over the whole pin range).
proc tame::refcore::pin_deck {file netlist} {
    variable pin_extremes
    variable line_vbat
    set res [res_of $file]
    set t [bench_head tt $netlist 1.8]
    append t ".control\nset noaskquit\nshell rm -f $res\noption temp=27\n"
    foreach vb $line_vbat {
        append t "alter vbat dc=$vb\n"
        foreach end {0 1} {
            dict for {pin r} $pin_extremes { append t "alter v$pin dc=[lindex $r $end]\n" }
            append t [dc_prints e${end}_v[string map {. {}} $vb] $res]
        }
    }
    append t [tame::ngspice::footer]
    append t ".endc\n.end\n"
    tame::write_atomic $file $t
    return $file
}

# Start-up: VBAT ramps from 0 to 1.8 V in `ramp`, all nodes at 0 V (uic),
# at each temperature; ip_rep's current is written out for the settling check.
proc tame::refcore::startup_deck {file corner temps ramp netlist} {
    set r [tame::units::parse $ramp]
    # After a fast ramp the monitor's nA-level nodes settle in about 100 us.
    set stop [expr {$r + max(300e-6, 0.2 * $r)}]
    # Print step: 40 points on a 1 us ramp, 2000 over the run (the internal
    # step follows it; a finer one made the 1 us decks ten times slower).
    set step [expr {min($r / 40.0, $stop / 2000.0)}]
    set base [file rootname $file]
    set t [bench_head $corner $netlist "pwl(0 0 [tame::units::format $r] 1.8)"]
    # Gear integration: trapezoidal rings point to point (+-2 %) on the
    # monitor's stiff nA-level nodes after the fast ramp, a numerical artefact.
    append t ".option method=gear\n"
    append t ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n"
    foreach temp $temps {
        append t "option temp=$temp\n"
        append t "tran [tame::units::format $step] [tame::units::format $stop] uic\n"
        append t "let iip = i(vip_rep)\nlet iin = i(vin_rep)\nlet iib = i(vib_sup)\n"
        append t "wrdata ${base}_[tag_temp $temp].dat iip iin iib\n"
    }
    append t [tame::ngspice::footer]
    append t ".endc\n.end\n"
    tame::write_atomic $file $t
    return $file
}

# From a start-up waveform: the final current (last 2 % of the run) and the
# time after which every output stays within 1 % of its final value.
proc tame::refcore::settle {datfile} {
    set d [tame::ngspice::read_wrdata $datfile]
    set time [dict get $d time]
    set n [llength $time]
    set tend [lindex $time end]
    set out [dict create]
    set tset 0.0
    foreach v {iip iin iib} {
        set ys [dict get $d $v]
        set s 0.0; set k 0
        foreach tm $time y $ys { if {$tm >= 0.98 * $tend} { set s [expr {$s + $y}]; incr k } }
        set fin [expr {$s / $k}]
        dict set out $v $fin
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            if {abs([lindex $ys $i] - $fin) > 0.01 * abs($fin)} { set tset [expr {max($tset, [lindex $time $i])}]; break }
        }
    }
    dict set out tset $tset
    dict set out tend $tend
    return $out
}

# ------------------------------------------------------------- figures

# Box TC over a list of temperatures in %/degC: (max - min) / mean / span.
proc tame::refcore::box_tc {vals temps} {
    set mx [tcl::mathfunc::max {*}$vals]; set mn [tcl::mathfunc::min {*}$vals]
    set mean [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    # One temperature has no TC (the report prints "-").
    if {$span == 0} { return 0.0 }
    return [expr {100.0 * ($mx - $mn) / $mean / $span}]
}

# Iref as the current that holds: ip_rep / (n_prep kp).
proc tame::refcore::iref_of {ip} {
    variable n_prep
    variable kp
    return [expr {$ip / ($n_prep * $kp)}]
}

# Run the DC decks for a list of {corner temps} and return
# dict corner -> temp -> vbat-tag -> {ip_rep .. ibat vmon vref vfl mn0d iref}.
proc tame::refcore::dc_run {dir netlist points {line 1}} {
    variable outputs
    file mkdir $dir
    set decks {}
    foreach pt $points {
        lassign $pt c temps
        lappend decks [dc_deck [file join $dir dc_$c.sp] $c $temps $netlist $line]
    }
    tame::ngspice::run $decks -label "refcore dc"
    set out [dict create]
    foreach pt $points deck $decks {
        lassign $pt c temps
        set m [read_res [res_of $deck]]
        foreach temp $temps {
            set tags [list v180]
            if {$line} { lappend tags v162 v198 }
            foreach vt $tags {
                set k [tag_temp $temp]_$vt
                set rec [dict create]
                foreach q [list {*}$outputs ibat vmon vref vfl mn0d] {
                    if {![dict exists $m ${q}_$k]} { tame::fail "refcore: $deck gave no ${q}_$k" }
                    dict set rec $q [dict get $m ${q}_$k]
                }
                dict set rec iref [iref_of [dict get $rec ip_rep]]
                set iout 0.0
                foreach q $outputs { set iout [expr {$iout + [dict get $rec $q]}] }
                dict set rec icore [expr {[dict get $rec ibat] - $iout}]
                dict set out $c $temp $vt $rec
            }
        }
    }
    return $out
}

# Figures of one corner: Iref at 27 C, box TC of Iref, line (%/V of Iref,
# worst output), current figures.
proc tame::refcore::corner_figures {res corner} {
    variable outputs
    set temps [lsort -real [dict keys [dict get $res $corner]]]
    set irefs [lmap t $temps {dict get $res $corner $t v180 iref}]
    set f [dict create temps $temps irefs $irefs tc [box_tc $irefs $temps]]
    if {[dict exists $res $corner $temps]} {}
    set line 0.0
    foreach t $temps {
        if {![dict exists $res $corner $t v162]} continue
        set iref [dict get $res $corner $t v180 iref]
        foreach q $outputs {
            set a [dict get $res $corner $t v162 $q]; set b [dict get $res $corner $t v198 $q]
            set mid [dict get $res $corner $t v180 $q]
            set l [expr {100.0 * abs($b - $a) / $mid / 0.36}]
            set line [expr {max($line, $l)}]
        }
    }
    dict set f line $line
    return $f
}

# The start-up set: {corner temps} x ramps; returns list of
# {corner temp ramp final-ip tset tend}.
proc tame::refcore::startup_run {dir netlist points ramps} {
    file mkdir $dir
    set decks {}
    set meta {}
    foreach pt $points {
        lassign $pt c temps
        foreach r $ramps {
            set deck [file join $dir su_${c}_$r.sp]
            lappend decks [startup_deck $deck $c $temps $r $netlist]
            lappend meta [list $deck $c $temps $r]
        }
    }
    tame::ngspice::run $decks -label "refcore start-up"
    set out {}
    foreach m $meta {
        lassign $m deck c temps r
        foreach temp $temps {
            set s [settle "[file rootname $deck]_[tag_temp $temp].dat"]
            lappend out [dict create corner $c temp $temp ramp $r ip [dict get $s iip] \
                             in [dict get $s iin] ib [dict get $s iib] tset [dict get $s tset] tend [dict get $s tend]]
        }
    }
    return $out
}

# Measure Mn0's current at tt 27 C for a design (the master count follows it).
proc tame::refcore::measure_mn0 {d} {
    set dir [file join [bench_dir] calib]
    file mkdir $dir
    set nl [file join $dir refcore.spice]
    write $d $nl
    set r [dc_run $dir $nl {{tt {27}}} 0]
    set rec [dict get $r tt 27 v180]
    # Mn0 carries nd units; the ip_rep pin carries n_prep of them.
    variable n_prep
    return [list [expr {[dict get $rec ip_rep] / $n_prep * [dict get $d nd]}] [dict get $rec vref]]
}

# The writer: formula -> segments -> netlist; Mn0's current measured at tt 27 C
# sets the master's unit count (the mirror ratio that scales Mn0 to Iref).
proc tame::refcore::build {args} {
    set d [design {*}$args]
    lassign [measure_mn0 $d] i0 vref
    set d [design -i_mn0 $i0 -vref $vref {*}$args]
    write $d
    return $d
}

# ------------------------------------------------------------- the whole set

# The corner-temperature points: long = 15 corner-temperatures plus 0 and
# 55 C at tt; short = tt 27, ss -20, ff 80 (the test's form).
proc tame::refcore::points {long} {
    variable temps_tt
    if {!$long} { return {{tt {27}} {ss {-20}} {ff {80}}} }
    set pts [list [list tt $temps_tt]]
    foreach c [tame::pdk::corners] { if {$c ne "tt"} { lappend pts [list $c [tame::pdk::temps]] } }
    return $pts
}

# A faulted copy of the design (R1 short of `drop` segments), under build/.
proc tame::refcore::fault_netlist {d drop} {
    set f [file join [bench_dir] fault refcore_drop$drop.spice]
    write [dict replace $d drop $drop] $f
    return $f
}

# Estimated area (mm^2) of the core with its ref_amp, by the compensator's
# footprint rules (tame::comp::area) on a joined copy under build/.
proc tame::refcore::area {netlist} {
    set f [file join [bench_dir] area.spice]
    set a [tame::slurp $netlist]
    set b [tame::slurp [amp_file]]
    tame::write_atomic $f "$a\n$b"
    return [tame::comp::area $f tame_refcore]
}

# Every figure of the brief: DC at the points (with line), pin extremes,
# start-up (ramps 1 us and 1 ms), the dropped-R1-segment fault at tt.
#   -long 1: all 15 corner-temperatures (+ tt 0/55 C), start-up everywhere
#   -long 0: tt 27, ss -20, ff 80; start-up at tt 27 C with the 1 us ramp
proc tame::refcore::figures {d args} {
    variable temps_tt
    set o [dict merge [dict create -long 0 -netlist [netlist_file]] $args]
    set long [dict get $o -long]
    set nl [dict get $o -netlist]
    set dir [file join [bench_dir] [expr {$long ? "long" : "short"}]]
    set pts [points $long]
    set dc [dc_run [file join $dir dc] $nl $pts 1]
    set f [dict create long $long dc $dc]
    foreach pt $pts { dict set f corner [lindex $pt 0] [corner_figures $dc [lindex $pt 0]] }
    # TC needs several temperatures: in the short form tt runs -20/27/80 too.
    if {!$long} {
        set tc [dc_run [file join $dir tc] $nl {{tt {-20 27 80}}} 0]
        dict set f tt_tc [corner_figures $tc tt]
    } else {
        dict set f tt_tc [dict get $f corner tt]
    }
    # pin extremes at tt 27 C
    set pd [pin_deck [file join $dir pins.sp] $nl]
    tame::ngspice::run [list $pd] -label "refcore pins"
    dict set f pins [read_res [res_of $pd]]
    # start-up
    if {$long} {
        set su [startup_run [file join $dir su] $nl [lmap c [tame::pdk::corners] {list $c [tame::pdk::temps]}] {1u 1m}]
    } else {
        set su [startup_run [file join $dir su] $nl {{tt {27}}} {1u}]
    }
    dict set f startup $su
    # the fault: one R1 segment dropped, Iref's TC at tt
    set fl [fault_netlist $d 1]
    set ft [dc_run [file join $dir fault] $fl [list [list tt [expr {$long ? $temps_tt : {-20 27 80}}]]] 0]
    dict set f fault [corner_figures $ft tt]
    dict set f area [area $nl]
    return $f
}

# Start-up verdict for one record: the final currents equal the DC values of
# the same corner and temperature (within 1 %), settled before the end.
proc tame::refcore::startup_ok {rec dc} {
    set c [dict get $rec corner]; set t [dict get $rec temp]
    if {![dict exists $dc $c $t v180]} { return -1 }
    set ip [dict get $dc $c $t v180 ip_rep]
    set ok [expr {abs([dict get $rec ip] / $ip - 1) < 0.01 && [dict get $rec tset] < 0.95 * [dict get $rec tend]}]
    return $ok
}

# ------------------------------------------------------------- the report

proc tame::refcore::ua {x} { return [format %.2f [expr {$x * 1e6}]] }

# blocks/compensator/refcore.md from a design and its figures: generated, never typed.
proc tame::refcore::report {d f} {
    variable iref
    variable kp
    variable n_prep
    variable outputs
    variable vfl
    dict with d {}
    set r "# tame_refcore: the threshold-tracking reference core\n\n"
    append r "Generated by `tclsh bin/tame refcore[expr {[dict get $f long] ? { -long 1} : {}}]` (tame/refcore.tcl); do not edit. "
    append r "Netlist: blocks/compensator/refcore.spice (needs blocks/ref_amp/ref_amp.spice). "
    append r "Benches under build/refcore/, loads are ideal sources at the pins' stated voltages "
    append r "(ip_rep 0.95 V, in_rep 0.8 V, ib_* 0.65 V).\n\n"
    append r "## R1/R2: formula against netlist\n\n"
    set fit [dict get $d fit]
    append r [format "- Mn0's operating-point fit (tt, nfet_01v8 L = 2 um, window {%s}): alpha %.3f, kappa %.3f mV/K, VTH0 %.4f V, m %.3f.\n" \
        [dict get $fit window] [dict get $fit alpha] [expr {[dict get $fit kappa] * 1e3}] [dict get $fit vth0] [dict get $fit m_data]]
    append r [format "- Formula (alpha/m - 1) kappa T / VTH0 at 300 K: **%.4f**. Netlist: R1 = %d, R2 = %d unit segments (res_high_po_1p41, L = %s um): **%.4f** (%+.1f %%, the segment quantisation with R1 = %d segments).\n" \
        $r_formula $n1 $n2 $tame::refcore::rseg_l $r_real [expr {100 * ($r_real / $r_formula - 1)}] $n1]
    append r [format "- vfl tap: %d over %d segments from VREF (%.4f of VREF).\n" $ntop $nbot [expr {double($nbot) / ($ntop + $nbot)}]]
    append r [format "- Mirror: Mn0 measured %s uA at tt 27 C -> master %d units, unit %s uA (target kp Iref = %s uA); ip_rep %d units, in_rep %d units, ib_* 2 fingers W = %.3f um.\n\n" \
        [ua $i_mn0] $nd [ua $u] [ua [expr {$kp * $iref}]] [dict get [units] ip_rep] [dict get [units] in_rep] $wib]
    append r "## Iref and the outputs over corners and temperature (VBAT 1.8 V)\n\n"
    append r "Iref = I(ip_rep) / ($n_prep kp), the current that holds; target [ua $iref] uA at tt 27 C. "
    append r "TC is the box TC of Iref over the temperatures listed; line is the worst output's |dI|/I over VBAT 1.62..1.98 V per volt, "
    append r "held against 0.73 %/V of Iref (hand-analysis section 7).\n\n"
    append r "| corner | T (C) | Iref (uA) | ip_rep | in_rep | ib_sup | ib_well | ib_aux (uA) | VMON (V) | VREF (V) | vfl (V) | Mn0 VDS (V) | core current (uA) | battery current (uA) |\n"
    append r "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {c temps} [dict get $f dc] {
        foreach t [lsort -real [dict keys $temps]] {
            set x [dict get $temps $t v180]
            append r "| $c | $t | [ua [dict get $x iref]] | [join [lmap q $outputs {ua [dict get $x $q]}] { | }] | "
            append r [format "%.4f | %.4f | %.4f | %.3f | %s | %s |\n" [dict get $x vmon] [dict get $x vref] [dict get $x vfl] \
                          [dict get $x mn0d] [ua [dict get $x icore]] [ua [dict get $x ibat]]]
        }
    }
    append r "\n| corner | temperatures | Iref box TC (%/C) | line, worst output (%/V) |\n|---|---|---|---|\n"
    dict for {c cf} [dict get $f corner] {
        append r [format "| %s | %s | %s | %.2f |\n" $c [join [dict get $cf temps] /] \
            [expr {[llength [dict get $cf temps]] > 1 ? [format %.4f [dict get $cf tc]] : "-"}] [dict get $cf line]]
    }
    set tt [dict get $f tt_tc]
    append r [format "\n**Iref TC at tt (%s C): %.4f %%/C** (target 0.02-0.05 %%/C, hand-analysis section 4).\n\n" [join [dict get $tt temps] /] [dict get $tt tc]]
    append r "## Pin-range check (tt 27 C): each output at both ends of its pin range\n\n"
    append r "| VBAT | pins at | [join $outputs { | }] (uA) |\n|---|---|[string repeat ---| [llength $outputs]]\n"
    set p [dict get $f pins]
    foreach vb {162 198} {
        foreach e {0 1} {
            append r "| [string index $vb 0].[string range $vb 1 end] V | [expr {$e ? {high end} : {low end}}] | "
            append r "[join [lmap q $outputs {ua [dict get $p ${q}_e${e}_v$vb]}] { | }] |\n"
        }
    }
    append r "\n## Start-up (VBAT ramp from 0, all nodes at 0 V, uic)\n\n"
    append r "| corner | T (C) | ramp | ip_rep final (uA) | settled (1 %) at | equals DC |\n|---|---|---|---|---|---|\n"
    foreach s [dict get $f startup] {
        set ok [startup_ok $s [dict get $f dc]]
        append r [format "| %s | %s | %s | %s | %s s | %s |\n" [dict get $s corner] [dict get $s temp] [dict get $s ramp] \
            [ua [dict get $s ip]] [tame::units::format [dict get $s tset]] [expr {$ok == 1 ? "yes" : ($ok == 0 ? "**NO**" : "-")}]]
    }
    set fl [dict get $f fault]
    append r [format "\n## Fault: one R1 segment dropped (R1/R2 %d/%d -> %d/%d)\n\nIref TC at tt moves from %.4f to **%.4f %%/C** (%+.4f %%/C); Iref at 27 C %s -> %s uA.\n" \
        $n1 $n2 [expr {$n1 - 1}] $n2 [dict get $tt tc] [dict get $fl tc] [expr {[dict get $fl tc] - [dict get $tt tc]}] \
        [ua [lindex [dict get $tt irefs] [lsearch -real [dict get $tt temps] 27]]] [ua [lindex [dict get $fl irefs] [lsearch -real [dict get $fl temps] 27]]]]
    append r [verdicts $f]
    set x [dict get $f dc tt 27 v180]
    append r [format "\n## Current and area\n\n- From VBAT at tt 27 C: %s uA in all, of which %s uA leave through the output pins and **%s uA** is the core's own (monitor, cascode biases, ref_amp, Mn0 branch, dividers).\n" \
        [ua [dict get $x ibat]] [ua [expr {[dict get $x ibat] - [dict get $x icore]}]] [ua [dict get $x icore]]]
    append r [format "- Estimated area (device footprints x 1.5, tame::comp::area, ref_amp included): %.4f mm^2.\n" [dict get $f area]]
    return $r
}

# Each figure against its limit, worst case over the corners run; a failing
# figure is printed as failing, with its margin.
proc tame::refcore::verdicts {f} {
    variable iref
    set r "\n## Verdicts (limits from docs/hand-analysis.md)\n\n| figure | limit | measured | verdict |\n|---|---|---|---|\n"
    set tc [dict get $f tt_tc tc]
    append r [format "| Iref box TC at tt | <= 0.05 %%/C (0.02-0.05 expected) | %.4f %%/C | %s |\n" $tc [expr {$tc <= 0.05 ? "pass" : "**FAIL**"}]]
    set worst 0.0; set wc ""
    dict for {c cf} [dict get $f corner] {
        if {[dict get $cf line] > $worst} { set worst [dict get $cf line]; set wc $c }
    }
    append r [format "| line, worst output and corner (%s) | <= 0.73 %%/V | %.2f %%/V | %s |\n" $wc $worst \
        [expr {$worst <= 0.73 ? "pass" : [format "**FAIL** (x%.1f)" [expr {$worst / 0.73}]]}]]
    set i27 [dict get $f dc tt 27 v180 iref]
    append r [format "| Iref at tt 27 C | 20.91 uA | %.2f uA (%+.1f %%) | %s |\n" [expr {$i27 * 1e6}] [expr {100 * ($i27 / $iref - 1)}] \
        [expr {abs($i27 / $iref - 1) < 0.05 ? "pass (mirror quantisation)" : "**FAIL**"}]]
    set n 0; set bad 0
    foreach s [dict get $f startup] { incr n; if {[startup_ok $s [dict get $f dc]] != 1} { incr bad } }
    append r "| start-up, final currents equal DC | all runs | [expr {$n - $bad}]/$n | [expr {$bad ? {**FAIL**} : {pass}}] |\n"
    set ft [dict get $f fault tc]
    append r [format "| fault: one R1 segment dropped | Iref TC > 0.05 %%/C (caught) | %.4f %%/C | %s |\n" $ft [expr {$ft > 0.05 ? "caught" : "**NOT CAUGHT**"}]]
    set vmin 1e9
    dict for {c temps} [dict get $f dc] { dict for {t x} $temps { set vmin [expr {min($vmin, [dict get $x v180 vfl])}] } }
    append r [format "| vfl (0.8 V floor) lowest over the corners run | >= 0.80 V | %.4f V | %s |\n" $vmin [expr {$vmin >= 0.80 ? "pass" : "**FAIL**"}]]
    return $r
}
