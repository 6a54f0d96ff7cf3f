# Miller two-stage op-amp, nmos input pair (the sizer picks nfet_01v8, or
# nfet_01v8_lvt when the input common mode is too low for it):
#
#   M1/M2  input pair (M1 gate inp, drain n2; M2 gate inn, drain n1)
#   M3/M4  pfet mirror load (M3 diode on n1, M4 drives n2)
#   M6     pfet common-source second stage (gate n2, drain out)
#   M5     tail sink, M7 second-stage sink, M8 the ibias diode: one nfet
#          array at one length and current density, ratios by finger count
#   RZ     res_high_po_1p41 segments n2 -> nz, CC cap_mim_m3_1 tiles nz -> out
#
# The procs read like the hand calculation: choose gm/ID and L per role,
# currents from GBW and slew, Cc and RZ from the phase margin, widths from
# ID/W; then predict gain, GBW and PM with a small-signal model built from the
# tables at every check corner.
namespace eval tame::size::miller {
    # gm/ID per role (1/V) and the lengths tried, shortest first.
    #  pair: moderate inversion, gm per uA high, still out of deep weak
    #   inversion where gm/ID spreads most over temperature.
    #  pfet mirror and second stage share L and current density, so that
    #   M6's VSG equals M3's and the first stage sits balanced (no
    #   systematic offset): (W/L)6 / (W/L)4 = I6 / I4.
    #  bias array: strong-ish inversion for matching of the ratios.
    variable gmid {pair 15 pmos 12 bias 15}
    variable lsets {
        {pair 0.5 pmos 0.5 bias 1}
        {pair 0.5 pmos 1   bias 1}
        {pair 1   pmos 1   bias 2}
        {pair 1   pmos 2   bias 2}
        {pair 2   pmos 2   bias 4}
    }
    # Nulling-resistor choices, as gm6 RZ; "cancel" puts the LHP zero on the
    # second pole.
    variable rz_choices {1.0 1.5 2.0 3.0 cancel}
}

# ---------------------------------------------------------------- design

# Size a Miller op-amp for a spec; returns the design dict (block, topology,
# spec, devices, groups, caps, resistors, corners: predicted figures ...).
proc tame::size::miller::size {spec} {
    variable lsets
    set tgt [dict create gbw [expr {1.1 * [dict get $spec gbw]}] \
                 pm [expr {[dict get $spec pm] + 5 + $tame::size::layout_pm}] slew [expr {1.2 * [dict get $spec slew]}]]
    return [tame::size::iterate $spec $lsets $tgt ::tame::size::miller::design]
}

# One design at tt 27 for given lengths and targets. The search works in the
# gm/ID manner on per-unit points (each role at its chosen current density,
# small-signal quantities scaling with current and width), so a candidate
# costs algebra only; the design of record is then checked with full
# operating points at every corner.
proc tame::size::miller::design {spec ls tgt} {
    variable gmid
    variable rz_choices
    set vdd [dict get $spec supply]
    set cl [tame::size::cload_max $spec]
    set ib [dict get $spec ibias]
    set v0 [dict get $spec vout_dc]
    set c tt; set t 27

    # Bias array: the ibias diode M8 at the bias gm/ID sets the unit
    # current per finger; tail and sink are integer multiples of it.
    set lb [dict get $ls bias]
    set pb [tame::size::point nfet_01v8 $c $t $lb 0 0.7 -gmid [dict get $gmid bias]]
    set nf8 [tame::size::fingers $ib [dict get $pb id_w]]
    set iu [expr {$ib / $nf8}]
    set pb [tame::size::point nfet_01v8 $c $t $lb 0 0.7 -id_w [expr {$iu / $tame::size::wf}]]

    # Input pair device: nfet_01v8 unless the lowest input common mode
    # leaves the tail sink no headroom at the slow cold corner.
    lassign [tame::size::pair_device $spec [dict get $ls pair] $lb [dict get $gmid pair] [dict get $gmid bias]] pairdev gpair lp
    dict set ls pair $lp
    set lm [dict get $ls pmos]
    set pp [tame::size::point pfet_01v8 $c $t $lm 0 0.8 -gmid [dict get $gmid pmos]]
    set vsg [dict get $pp vgs]
    set vtail 0.15
    for {set k 0} {$k < 3} {incr k} {
        set p1 [tame::size::point $pairdev $c $t $lp $vtail [expr {$vdd - $vsg - $vtail}] -gmid $gpair]
        set vtail [expr {max(0.05, $v0 - [dict get $p1 vgs])}]
    }
    set pp [tame::size::point pfet_01v8 $c $t $lm 0 $vsg -gmid [dict get $gmid pmos]]
    set p6 [tame::size::point pfet_01v8 $c $t $lm 0 [expr {$vdd - $v0}] -vgs [dict get $pp vgs]]
    set p7 [tame::size::point nfet_01v8 $c $t $lb 0 $v0 -vgs [dict get $pb vgs]]
    set ctx [dict create nf8 $nf8 iu $iu pairdev $pairdev gpair $gpair p1 $p1 pp $pp p6 $p6 p7 $p7 pb $pb]

    set best {}
    set imax [dict get $spec imax]
    set nmax [expr {min(400, int(($imax - $ib) / $iu))}]
    set n7min [expr {max(1, int(ceil([dict get $tgt slew] * $cl / $iu)))}]
    for {set nf7 $n7min} {$nf7 <= $nmax} {incr nf7} {
        set i6 [expr {$nf7 * $iu}]
        # Nothing with this second stage can beat the best so far.
        if {[llength $best] && $ib + $i6 + $iu >= [lindex $best 0 0]} break
        foreach rzc $rz_choices {
            # Cc: the least that meets the PM target; PM rises with Cc at
            # fixed GBW (gm1 scales with Cc, the second pole hardly moves).
            set lo 20e-15; set hi 200e-12
            set cand [candidate $spec $ls $tgt $ctx $nf7 $hi $rzc]
            if {![dict get $cand pm_ok]} continue
            for {set k 0} {$k < 14 && $hi / $lo > 1.03} {incr k} {
                set mid [expr {sqrt($lo * $hi)}]
                set cm [candidate $spec $ls $tgt $ctx $nf7 $mid $rzc]
                if {[dict get $cm pm_ok]} { set hi $mid; set cand $cm } else { set lo $mid }
            }
            # Quantise Cc up to whole tiles and re-check.
            lassign [tame::size::mim_tiles $hi] side ntile
            set cand [candidate $spec $ls $tgt $ctx $nf7 [expr {$ntile * [tame::size::mim_unit $side]}] $rzc]
            if {![dict get $cand ok]} continue
            dict set cand side $side; dict set cand ntile $ntile
            set cost [list [dict get $cand itotal] [dict get $cand cc]]
            if {![llength $best] || [lindex $cost 0] < [lindex $best 0 0] - 1e-12
                || (abs([lindex $cost 0] - [lindex $best 0 0]) < 1e-12 && [lindex $cost 1] < [lindex $best 0 1])} {
                set best [list $cost $cand]
            }
        }
    }
    if {![llength $best]} {
        tame::fail [list nodesign $nmax]
    }
    return [build $spec $ls $tgt $ctx [lindex $best 1]]
}

# Device records of a candidate (currents, fingers, lengths, nets).
proc tame::size::miller::devices {spec ls pairdev nf8 nf5 nf7 nf1 nf3 nf6} {
    set ib [dict get $spec ibias]
    set iu [expr {$ib / $nf8}]
    set i5 [expr {$nf5 * $iu}]
    set i7 [expr {$nf7 * $iu}]
    set lb [dict get $ls bias]; set lp [dict get $ls pair]; set lm [dict get $ls pmos]
    return [dict create \
        M1 [dict create dev $pairdev role input_pair l $lp nf $nf1 id [expr {$i5 / 2}] nets {d n2 g inp s tail b vss} group pair1] \
        M2 [dict create dev $pairdev role input_pair l $lp nf $nf1 id [expr {$i5 / 2}] nets {d n1 g inn s tail b vss} group pair1] \
        M3 [dict create dev pfet_01v8 role mirror_load l $lm nf $nf3 id [expr {$i5 / 2}] nets {d n1 g n1 s vdd b vdd} group pmos1] \
        M4 [dict create dev pfet_01v8 role mirror_load l $lm nf $nf3 id [expr {$i5 / 2}] nets {d n2 g n1 s vdd b vdd} group pmos1] \
        M6 [dict create dev pfet_01v8 role second_stage l $lm nf $nf6 id $i7 nets {d out g n2 s vdd b vdd} group pmos1] \
        M5 [dict create dev nfet_01v8 role tail l $lb nf $nf5 id $i5 nets {d tail g ibias s vss b vss} group bias1] \
        M7 [dict create dev nfet_01v8 role second_stage_sink l $lb nf $nf7 id $i7 nets {d out g ibias s vss b vss} group bias1] \
        M8 [dict create dev nfet_01v8 role bias_diode l $lb nf $nf8 id $ib nets {d ibias g ibias s vss b vss} group bias1]]
}

# A candidate: Cc (F), second stage of nf7 units, RZ choice. The first stage
# current follows from GBW = gm1 / (2 pi (Cc + Cgd6)). Returns dict with ok
# (PM, GBW, slew and current met) and pm_ok (PM and GBW met: what grows with
# Cc), the current, the device records and the closed-form figures.
proc tame::size::miller::candidate {spec ls tgt ctx nf7 cc rzc} {
    set pi $tame::size::pi
    set wf $tame::size::wf
    set cl [tame::size::cload_max $spec]
    set ib [dict get $spec ibias]
    dict with ctx {}
    set i7 [expr {$nf7 * $iu}]
    # gm1 = 2 pi GBW (Cc + Cgd6): the overlap of M6 adds to Cc.
    set nf6e [expr {max(1, int(round($i7 / ([dict get $pp id_w] * $wf))))}]
    set cgd6 [expr {$nf6e * $wf * [dict get $tame::size::parasitics pfet_01v8 cov]}]
    set gm1 [expr {2 * $pi * [dict get $tgt gbw] * ($cc + $cgd6)}]
    set i1 [expr {$gm1 / [dict get $p1 gm_id]}]
    set nf5 [expr {max(1, int(ceil(2 * $i1 / $iu)))}]
    set i1 [expr {$nf5 * $iu / 2}]
    set nf1 [tame::size::fingers $i1 [dict get $p1 id_w] 1]
    set nf3 [tame::size::fingers $i1 [dict get $pp id_w]]
    # M6 at M3's current density: nf6 / nf3 = I6 / I3 (balanced first stage).
    set nf6 [expr {max(1, int(round($nf3 * $i7 / $i1)))}]
    set itotal [expr {$ib + $nf5 * $iu + $i7}]
    # Slew: the tail charges Cc, the sink discharges Cc + CL.
    set slew [expr {min($nf5 * $iu / $cc, $i7 / ($cc + $cl))}]
    set devs [devices $spec $ls $pairdev $nf8 $nf5 $nf7 $nf1 $nf3 $nf6]
    set ops [dict create]
    foreach {m p} [list M1 $p1 M2 $p1 M3 $pp M4 $pp M6 $p6 M7 $p7 M5 $pb M8 $pb] {
        dict set ops $m [tame::size::op_scaled [dict get $devs $m] $p]
    }
    set rz [rz_value $rzc $ops $cc $cl]
    lassign [tame::size::res_segments $rz] lseg nseg rzq
    set f [closed_form $spec $ops $cc $rzq]
    set pm_ok [expr {[dict get $f pm] >= [dict get $tgt pm] && [dict get $f gbw] >= [dict get $tgt gbw] * 0.97}]
    set ok [expr {$pm_ok && $slew >= [dict get $tgt slew] && $itotal <= [dict get $spec imax]}]
    return [dict create ok $ok pm_ok $pm_ok itotal $itotal cc $cc rzc $rzc \
        lseg $lseg nseg $nseg rz $rzq devs $devs nf5 $nf5 nf7 $nf7 closed $f slew $slew]
}

# RZ for a choice: k/gm6, or the LHP zero on the second pole:
# z = 1 / (Cc (RZ - 1/gm6)) = p2 ~ gm6 / (C1 + C2)  ->  RZ = (1 + (C1+C2)/Cc) / gm6.
proc tame::size::miller::rz_value {rzc ops cc cl} {
    set o6 [dict get $ops M6]
    set gm6 [dict get $o6 gm]
    if {$rzc eq "cancel"} {
        lassign [node_caps $ops $cl] c1 c2
        return [expr {(1.0 + ($c1 + $c2) / $cc) / $gm6}]
    }
    return [expr {$rzc / $gm6}]
}

# Node capacitances: C1 at n2 (gate of M6 and the drains of M1, M4), C2 at
# out (load, drains of M6, M7). Overlaps to AC-ground-like nodes count whole.
proc tame::size::miller::node_caps {ops cl} {
    foreach m {M1 M4 M6 M7} { set o($m) [dict get $ops $m] }
    set c1 [expr {[dict get $o(M6) cgs] + [dict get $o(M6) cgb] + [dict get $o(M1) cdb] + [dict get $o(M1) cgd]
                  + [dict get $o(M4) cdb] + [dict get $o(M4) cgd]}]
    set c2 [expr {$cl + [dict get $o(M6) cdb] + [dict get $o(M7) cdb] + [dict get $o(M7) cgd]}]
    return [list $c1 $c2]
}

# DC operating points of every device at one corner, for an input common
# mode vcm and an output vout: node voltages by hand (tail from the pair's
# VGS, n1 = n2 = VDD - VSG3), then each device's small-signal parameters.
proc tame::size::miller::dc_ops {spec devs corner temp vcm vout} {
    set vdd [dict get $spec supply]
    set ops [dict create]
    set d8 [dict get $devs M8]
    set vg8 0.7
    for {set k 0} {$k < 3} {incr k} { set o8 [tame::size::op $d8 $corner $temp $vg8 0]; set vg8 [dict get $o8 vgs] }
    dict set ops M8 $o8
    set d3 [dict get $devs M3]
    set vsg3 0.9
    for {set k 0} {$k < 3} {incr k} { set o3 [tame::size::op $d3 $corner $temp $vsg3 0]; set vsg3 [dict get $o3 vgs] }
    dict set ops M3 $o3
    set vn [expr {$vdd - $vsg3}]
    dict set ops M4 [tame::size::op [dict get $devs M4] $corner $temp $vsg3 0]
    set vt 0.2
    for {set k 0} {$k < 3} {incr k} {
        set o1 [tame::size::op [dict get $devs M1] $corner $temp [expr {$vn - $vt}] $vt]
        set vt [expr {max(0.02, $vcm - [dict get $o1 vgs])}]
    }
    dict set ops M1 $o1
    dict set ops M2 $o1
    dict set ops M5 [tame::size::op [dict get $devs M5] $corner $temp $vt 0]
    # M6 carries the sink's current plus what the feedback divider draws.
    lassign [tame::size::feedback $spec] beta rfb
    set d6 [dict get $devs M6]
    if {$rfb > 0} { dict set d6 id [expr {[dict get $d6 id] + $vout / $rfb}] }
    dict set ops M6 [tame::size::op $d6 $corner $temp [expr {$vdd - $vout}] 0]
    dict set ops M7 [tame::size::op [dict get $devs M7] $corner $temp $vout 0]
    dict set ops _v [dict create tail $vt n1 $vn n2 $vn bias $vg8 vsg3 $vsg3]
    dict set ops _corner $corner
    return $ops
}

# Closed-form open-loop response (Allen & Holberg, two-stage with nulling
# resistor, exact third-order denominator) times the mirror's pole-zero
# doublet; GBW and PM found on it. Used inside the search; the prediction
# of record is the nodal model (tame::size::miller::model).
#   H(s) = gm1 gm6 R1 R2 (1 - s Cc (1/gm6 - RZ)) / (1 + b s + c s^2 + d s^3)
#   b = (C2 + Cc) R2 + (C1 + Cc) R1 + gm6 R1 R2 Cc + RZ Cc
#   c = R1 R2 (C1 C2 + Cc (C1 + C2)) + RZ Cc (C1 R1 + C2 R2)
#   d = R1 R2 RZ C1 C2 Cc
#   mirror: (1 + s / 2pm) / (1 + s / pm), pm = gm3 / C(n1)
proc tame::size::miller::closed_form {spec ops cc rz} {
    set cl [tame::size::cload_max $spec]
    foreach m {M1 M2 M3 M4 M6 M7} { set o($m) [dict get $ops $m] }
    lassign [node_caps $ops $cl] c1 c2
    set cc [expr {$cc + [dict get $o(M6) cgd]}]
    set gm1 [dict get $o(M1) gm]; set gm6 [dict get $o(M6) gm]
    set r1 [expr {1.0 / ([dict get $o(M1) gds] + [dict get $o(M4) gds])}]
    lassign [tame::size::feedback $spec] beta rfb
    set r2 [expr {1.0 / ([dict get $o(M6) gds] + [dict get $o(M7) gds] + ($rfb > 0 ? 1.0 / $rfb : 0.0))}]
    set a0 [expr {$gm1 * $gm6 * $r1 * $r2}]
    set b [expr {($c2 + $cc) * $r2 + ($c1 + $cc) * $r1 + $gm6 * $r1 * $r2 * $cc + $rz * $cc}]
    set c [expr {$r1 * $r2 * ($c1 * $c2 + $cc * ($c1 + $c2)) + $rz * $cc * ($c1 * $r1 + $c2 * $r2)}]
    set d [expr {$r1 * $r2 * $rz * $c1 * $c2 * $cc}]
    set tz [expr {$cc * (1.0 / $gm6 - $rz)}]
    set cn1 [expr {[dict get $o(M3) cgs] + [dict get $o(M4) cgs] + [dict get $o(M3) cgb] + [dict get $o(M4) cgb]
                   + [dict get $o(M3) cdb] + [dict get $o(M2) cdb] + [dict get $o(M2) cgd] + [dict get $o(M4) cgd]}]
    set wm [expr {[dict get $o(M3) gm] / $cn1}]
    set f [tame::size::figures_of [list {a0 b c d tz wm w} {
        # numerator and denominator as complex numbers; phase of each factor
        set nr 1.0; set ni [expr {-$w * $tz}]
        set dr [expr {1.0 - $c * $w * $w}]; set di [expr {$b * $w - $d * $w * $w * $w}]
        set mag [expr {$a0 * hypot($nr, $ni) / hypot($dr, $di) * hypot(1.0, $w / (2 * $wm)) / hypot(1.0, $w / $wm)}]
        set ph [expr {atan2($ni, $nr) - atan2($di, $dr) + atan($w / (2 * $wm)) - atan($w / $wm)}]
        return [list $mag $ph]
    } ::tame::size] [expr {$beta * $a0}] $b $c $d $tz $wm]
    # gain and GBW of A itself; the PM above is the loop's (beta A)
    dict set f gain_db [expr {20 * log10($a0)}]
    if {$beta < 1.0} { dict set f gbw [expr {[dict get $f gbw] / $beta}] }
    dict set f poles [dict create p1 [expr {1.0 / (2 * $tame::size::pi * $gm6 * $r1 * $r2 * $cc)}] \
        p2 [expr {$gm6 * $cc / (2 * $tame::size::pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}] \
        z [expr {$tz == 0 ? "inf" : 1.0 / (2 * $tame::size::pi * -$tz)}] \
        p3 [expr {$rz > 0 ? 1.0 / (2 * $tame::size::pi * $rz * $c1) : "inf"}] \
        pmirror [expr {$wm / (2 * $tame::size::pi)}] c1 $c1 c2 $c2]
    return $f
}

# The nodal small-signal model of the whole amplifier at one corner (every
# device's gm, gmb, gds and capacitances, the MiM, RZ with its substrate
# capacitance, the feedback network), mode open or loop
# (tame::size::stamp_feedback).
proc tame::size::miller::model {spec d ops mode} {
    set cl [tame::size::cload $spec [dict get $ops _corner]]
    set ckt [dict create nodes {tail n1 n2 nz out} inputs {} g {} c {} vccs {}]
    foreach {m dn g s} {M1 n2 inp tail M2 n1 inn tail M3 n1 n1 vdd M4 n2 n1 vdd
                        M5 tail 0 0 M6 out n2 vdd M7 out 0 0} {
        set map {vdd 0 vss 0}
        tame::size::stamp_mos ckt [string map $map $dn] [string map $map $g] [string map $map $s] [dict get $ops $m]
    }
    set rz [dict get $d resistors RZ]
    tame::size::stamp_res ckt n2 nz rzm [dict get $rz nseg] [dict get $rz lseg]
    dict lappend ckt c [list nz out [dict get $d cc]] [list out 0 $cl]
    tame::size::stamp_feedback ckt $spec $mode
    return $ckt
}

# Assemble the design record from the chosen candidate.
proc tame::size::miller::build {spec ls tgt ctx cand} {
    set devs [dict get $cand devs]
    set d [dict create block [dict get $spec name] topology miller ns miller spec $spec \
        lengths $ls gmid_targets $tame::size::miller::gmid targets $tgt devices $devs \
        pair_device [dict get $ctx pairdev] pair_gmid [dict get $ctx gpair] unit_current [dict get $ctx iu] \
        caps [dict create CC [dict create model cap_mim_m3_1 side [dict get $cand side] \
                  count [dict get $cand ntile] nets {a nz b out}]] \
        resistors [dict create RZ [dict create model res_high_po_1p41 w 1.41 \
                  lseg [dict get $cand lseg] nseg [dict get $cand nseg] nets {a n2 b nz} dummies 2]] \
        groups [dict create \
            pair1 {style common_centroid members {M1 M2} dummies 2} \
            pmos1 {style interdigitated members {M3 M4 M6} dummies 2} \
            bias1 {style array members {M8 M5 M7} dummies 2}] \
        cc [dict get $cand cc] rz [dict get $cand rz] rz_choice [dict get $cand rzc] \
        closed [dict get $cand closed] itotal [dict get $cand itotal] \
        title "Miller two-stage op-amp, nmos input"]
    set f [dict get $cand closed]
    set po [dict get $f poles]
    set gm [dict get $tame::size::miller::gmid]
    set rzc [dict get $cand rzc]
    dict set d notes [list \
        "Input pair [dict get $ctx pairdev], L = [dict get $ls pair] um at gm/ID [dict get $ctx gpair]: [expr {[dict get $ctx pairdev] eq "nfet_01v8" ? "the regular nfet reaches icmr_lo" : "the regular nfet's VGS at ss -20 C plus the tail's vdsat does not fit under icmr_lo [dict get $spec icmr_lo] V, so the lvt nfet"}]." \
        "pfet mirror M3/M4 and second stage M6 at one length ([dict get $ls pmos] um) and one current density (gm/ID [dict get $gm pmos]): VSG6 = VSG3, the first stage balanced; fingers nf6/nf3 = I6/I3." \
        "Bias array M8 (ibias diode), M5 (tail), M7 (second-stage sink): nfet_01v8 L = [dict get $ls bias] um at gm/ID [dict get $gm bias]; unit current [tame::size::fmt [dict get $ctx iu]]A per finger; ratios are finger counts." \
        "GBW = gm1 / (2 pi (Cc + Cgd6)); Cc the least MiM that meets the PM target at tt 27 C with the nulling resistor [expr {$rzc eq "cancel" ? "placing the LHP zero on the second pole, RZ = (1 + (C1 + C2)/Cc)/gm6" : "RZ = $rzc/gm6"}] (the cheapest of the choices 1, 1.5, 2, 3/gm6 and cancellation)." \
        [format "Closed form at tt 27 C: p1 %sHz, p2 %sHz, zero %sHz, p3 %sHz, mirror pole %sHz; C1 = %sF at n2, C2 = %sF at out." \
            [tame::size::fmt [dict get $po p1]] [tame::size::fmt [dict get $po p2]] \
            [expr {[string is double [dict get $po z]] ? [tame::size::fmt [dict get $po z]] : "inf "}] \
            [expr {[string is double [dict get $po p3]] ? [tame::size::fmt [dict get $po p3]] : "inf "}] \
            [tame::size::fmt [dict get $po pmirror]] [tame::size::fmt [dict get $po c1]] [tame::size::fmt [dict get $po c2]]] \
        "Slew: up limited by the tail into Cc, down by the sink M7 into Cc + CL." \
        "Checked at the corners [join [lmap {c t} $tame::size::corners {string cat $c " " $t C}] {, }] with operating points solved per corner." ]
    return $d
}

# Nodal prediction at one corner: figures and headroom. The DC point is the
# servo's (out = in = vout_dc); ICMR and swing ends are checked separately.
proc tame::size::miller::evaluate {d corner temp} {
    set spec [dict get $d spec]
    set devs [dict get $d devices]
    set vdd [dict get $spec supply]
    set v0 [dict get $spec vout_dc]
    set ops [dc_ops $spec $devs $corner $temp $v0 $v0]
    set f [tame::size::model_figures ::tame::size::miller::model $spec $d $ops]
    set cl [tame::size::cload $spec $corner]
    set i5 [dict get $devs M5 id]; set i7 [dict get $devs M7 id]
    # large-signal slew: up, the tail into Cc; down, the sink into Cc + CL
    # (less what the feedback divider draws at the output)
    lassign [tame::size::feedback $spec] beta rfb
    set idn [expr {$i7 - ($rfb > 0 ? $v0 / $rfb : 0.0)}]
    set sr [expr {min($i5 / [dict get $d cc], $idn / ([dict get $d cc] + $cl))}]
    dict set f slew_large $sr
    dict set f slew [tame::size::step_rate $spec $sr [dict get $f f3db]]
    dict set f current [dict get $d itotal]
    # ICMR: tail sink saturated at icmr_lo; pair saturated at icmr_hi.
    set m $tame::size::vmargin
    set vn [dict get $ops _v n2]
    lassign [tame::size::pair_at [dict get $devs M1] $corner $temp [dict get $spec icmr_lo] $vn] vtl -
    lassign [tame::size::pair_at [dict get $devs M1] $corner $temp [dict get $spec icmr_hi] $vn] - o1
    set o5 [dict get $ops M5]
    dict set f icmr_lo [expr {[dict get $spec icmr_lo] - $vtl + [dict get $o5 vdsat] + $m}]
    dict set f icmr_hi [expr {$vn + [dict get $o1 vgs] - [dict get $o1 vdsat] - $m}]
    # Output swing: M6 and M7 saturated at the ends.
    set o6 [dict get $ops M6]; set o7 [dict get $ops M7]
    dict set f swing_hi [expr {$vdd - [dict get $o6 vdsat] - $m}]
    dict set f swing_lo [expr {[dict get $o7 vdsat] + $m}]
    dict set f ops $ops
    return $f
}

