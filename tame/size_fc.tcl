# Folded-cascode OTA, nmos input pair (nfet_01v8 or nfet_01v8_lvt, picked
# for the input common mode as in the Miller sizer), pfet current sources
# and cascodes at the top, a low-voltage cascoded nfet mirror at the bottom:
#
#   M1/M2   input pair (M1 gate inp -> fold node f1, M2 gate inn -> f2)
#   M0      tail sink (bias array)
#   M3/M4   pfet current sources vdd -> f1, f2 (gate vbp)
#   M5/M6   pfet cascodes f1 -> c1, f2 -> out (gate vbpc)
#   M7/M8   nfet cascodes c1 -> x1, out -> x2 (gate vbnc)
#   M9/M10  nfet mirror x1, x2 -> vss, gates on c1 (the left stack is the
#           mirror's diode through its cascode)
#   bias    M11 ibias diode. One branch makes vbp and vbpc: the pfet diode
#           M13 (a replica of M3/M4: same array, L and current density)
#           with the resistor RP below it, sunk by M12: vbpc = vbp - Ib RP,
#           so VSD3 = VSG13 + Ib RP - VSG5 = the drain-source target.
#           Another makes vbnc: M16 (pfet, gate vbp) sources Ib into RN on
#           top of the nfet diode M17 (a replica of M9/M10):
#           vbnc = VGS17 + Ib RN, so VDS9 = VGS17 + Ib RN - VGS7.
#           The resistors are res_high_po segments; the difference of two
#           VGS of one device type tracks over the corners, and Ib R holds.
#
# The output node is the only high-impedance node: the load compensates, the
# fold nodes and the mirror node give the non-dominant poles.
namespace eval tame::size::fc {
    # gm/ID per role. The devices under the output's low swing (the nfet
    # cascodes at 20, the bottom mirror at 17) and the pfet cascodes (16)
    # run near weak inversion: a lower vdsat leaves the mirror more VDS,
    # and near saturation each 40 mV doubles its gm/gds. With the old
    # {pcas 13 ncas 15 nbot 11} the sizer found 65.1 dB at ss 80 C; with
    # these, 71.7 dB at the first lengths (the tables, all 9 check points).
    variable gmid {pair 15 ptop 8 pcas 16 ncas 20 nbot 17 bias 15}
    variable lsets {
        {pair 0.5 ptop 1 pcas 0.5 ncas 0.5 nbot 1 bias 1}
        {pair 0.5 ptop 2 pcas 0.5 ncas 0.5 nbot 2 bias 1}
        {pair 1 ptop 2 pcas 1 ncas 1 nbot 2 bias 2}
        {pair 1 ptop 4 pcas 1 ncas 1 nbot 4 bias 2}
        {pair 2 ptop 4 pcas 2 ncas 2 nbot 4 bias 4}
    }
    # Current of each cascode branch, as a fraction of I0/2: the top
    # sources carry I3 = I0/2 + Ic. Ic must exceed I0/2, i.e. I3 > I0: when
    # a step steers the whole tail into one side, a top source that gives
    # less than I0 lets its fold node collapse onto the tail, the input
    # device goes triode and the loop is open until the node recharges.
    # Simulated with Ic = 0.75 I0/2: f1 fell from 1.36 to 0.44 V and the
    # 0.4 V step's 20-80 % rate was 10 V/us against 14 V/us of slewing.
    # 1.1 and up keep 10 % for the mirrors' corner errors.
    variable kc_choices {1.1 1.25 1.5}
    # Bias branch current, in units of the ibias diode's finger current.
    variable nbias 1
    # Headroom kept beyond the swing for the cascode bias's spread over the
    # corners (VGS differences of replica pairs move by some 30-50 mV).
    variable spread 0.06
}

proc tame::size::fc::size {spec} {
    variable lsets
    set tgt [dict create gbw [expr {1.1 * [dict get $spec gbw]}] \
                 pm [expr {[dict get $spec pm] + 5 + $tame::size::layout_pm}] slew [expr {1.2 * [dict get $spec slew]}]]
    return [tame::size::iterate $spec $lsets $tgt ::tame::size::fc::design]
}

# The drain-source target of the top sources (M3/M4) and of the bottom
# mirror (M9/M10). A current source at vdsat + 50 mV has a gm/gds of only
# 20-30 (the tables: pfet L = 1 um at gm/ID 8 gives 24 at 0.27 V, 110 at
# 0.45 V), which caps the output resistance and so the DC gain (65 dB at
# ss 80 C with the old targets). So each takes the largest VDS the output
# swing leaves it: swing_hi = vdd - VSD3 - vdsat6 - margin at the top,
# swing_lo = VDS9 + vdsat8 + margin at the bottom, with vdsat at the slow
# cold corner and a further margin for the cascode bias's spread over the
# corners; at least vdsat + margin, at most 0.5 V (beyond it the gain gains
# little and the fold node's headroom for icmr_hi shrinks).
proc tame::size::fc::vds_targets {spec ls} {
    variable gmid
    variable spread
    set m $tame::size::vmargin
    set vdd [dict get $spec supply]
    set p3 [tame::size::point pfet_01v8 ss -20 [dict get $ls ptop] 0 0.3 -gmid [dict get $gmid ptop]]
    set p9 [tame::size::point nfet_01v8 ss -20 [dict get $ls nbot] 0 0.3 -gmid [dict get $gmid nbot]]
    set p6 [tame::size::point pfet_01v8 ss -20 [dict get $ls pcas] 0.3 0.5 -gmid [dict get $gmid pcas]]
    set p8 [tame::size::point nfet_01v8 ss -20 [dict get $ls ncas] 0.3 0.5 -gmid [dict get $gmid ncas]]
    set top [expr {$vdd - [dict get $spec swing_hi] - [dict get $p6 vdsat] - $m - $spread}]
    set bot [expr {[dict get $spec swing_lo] - [dict get $p8 vdsat] - $m - $spread}]
    set vsd3 [expr {max([dict get $p3 vdsat] + $m, min($top, 0.5))}]
    set vds9 [expr {max([dict get $p9 vdsat] + $m, min($bot, 0.5))}]
    return [list $vsd3 $vds9]
}

proc tame::size::fc::design {spec ls tgt} {
    variable gmid
    variable kc_choices
    variable nbias
    set wf $tame::size::wf
    set pi $tame::size::pi
    set vdd [dict get $spec supply]
    set cl [tame::size::cload_max $spec]
    set ib [dict get $spec ibias]
    set v0 [dict get $spec vout_dc]
    set c tt; set t 27

    # Bias array and unit current, as in the Miller sizer.
    set lb [dict get $ls bias]
    set pb [tame::size::point nfet_01v8 $c $t $lb 0 0.7 -gmid [dict get $gmid bias]]
    set nf11 [tame::size::fingers $ib [dict get $pb id_w]]
    set iu [expr {$ib / $nf11}]
    set pb [tame::size::point nfet_01v8 $c $t $lb 0 0.7 -id_w [expr {$iu / $wf}]]
    lassign [tame::size::pair_device $spec [dict get $ls pair] $lb [dict get $gmid pair] [dict get $gmid bias]] pairdev gpair lp
    dict set ls pair $lp
    lassign [vds_targets $spec $ls] vsd3 vds9

    # Top pfet array (M3, M4, M13, M16) at one density: the vbp diode M13
    # carries one bias branch; its finger count sets the top's unit current.
    set ibr [expr {$nbias * $iu}]
    set pt [tame::size::point pfet_01v8 $c $t [dict get $ls ptop] 0 0.6 -gmid [dict get $gmid ptop]]
    set nf13 [tame::size::fingers $ibr [dict get $pt id_w]]
    set iut [expr {$ibr / $nf13}]
    set pt [tame::size::point pfet_01v8 $c $t [dict get $ls ptop] 0 $vsd3 -id_w [expr {$iut / $wf}]]
    set pc [tame::size::point pfet_01v8 $c $t [dict get $ls pcas] $vsd3 0.5 -gmid [dict get $gmid pcas]]
    set pn [tame::size::point nfet_01v8 $c $t [dict get $ls ncas] $vds9 0.5 -gmid [dict get $gmid ncas]]
    set pm [tame::size::point nfet_01v8 $c $t [dict get $ls nbot] 0 $vds9 -gmid [dict get $gmid nbot]]
    set vtail 0.15
    for {set k 0} {$k < 3} {incr k} {
        set p1 [tame::size::point $pairdev $c $t $lp $vtail [expr {max(0.1, $vdd - $vsd3 - $vtail)}] -gmid $gpair]
        set vtail [expr {max(0.05, $v0 - [dict get $p1 vgs])}]
    }
    set ctx [dict create nf11 $nf11 iu $iu nf13 $nf13 iut $iut pairdev $pairdev gpair $gpair \
                 p1 $p1 pt $pt pc $pc pn $pn pm $pm pb $pb vsd3 $vsd3 vds9 $vds9 ibr $ibr]

    set best {}
    foreach kc $kc_choices {
        # GBW = gm1 / (2 pi Cout); Cout holds the load and the output
        # drains, which grow with the currents: two passes settle it.
        set cout $cl; set cslew $cl
        for {set pass 0} {$pass < 3} {incr pass} {
            set gm1 [expr {2 * $pi * [dict get $tgt gbw] * $cout}]
            # Slewing, one side of the fold cuts off and the output moves
            # at min(I0, I3)/Cout (I3 = I0/2 + Ic is all the top source
            # gives; the mirror sinks at most I3): I0 (1 + kc)/2 for kc < 1.
            set i0 [expr {max(2 * $gm1 / [dict get $p1 gm_id], [dict get $tgt slew] * $cslew * max(1.0, 2.0 / (1 + $kc)))}]
            set cand [candidate $spec $ls $ctx $i0 $kc]
            set cout [dict get $cand cout]
            set cslew [dict get $cand cslew]
        }
        if {[dict get $cand itotal] > [dict get $spec imax]} continue
        set f [closed_form $spec $cand]
        dict set cand closed $f
        if {[dict get $f pm] < [dict get $tgt pm] || [dict get $f gbw] < 0.97 * [dict get $tgt gbw]} continue
        if {![llength $best] || [dict get $cand itotal] < [dict get $best itotal] - 1e-12} { set best $cand }
    }
    if {![llength $best]} { tame::fail [list nodesign 0] }
    return [build $spec $ls $tgt $ctx $best]
}

# Device records for a tail current i0 and a cascode-branch ratio kc.
proc tame::size::fc::candidate {spec ls ctx i0 kc} {
    set wf $tame::size::wf
    set ib [dict get $spec ibias]
    dict with ctx {}
    set nf0 [expr {max(2, int(ceil($i0 / $iu)))}]
    set i0 [expr {$nf0 * $iu}]
    set i1 [expr {$i0 / 2}]
    # top sources: I0/2 + Ic, in units of the top array's finger current
    set nf3 [expr {max(1, int(ceil(($i1 * (1 + $kc)) / $iut)))}]
    set i3 [expr {$nf3 * $iut}]
    set ic [expr {$i3 - $i1}]
    set nf1 [tame::size::fingers $i1 [dict get $p1 id_w] 1]
    set nf5 [tame::size::fingers $ic [dict get $pc id_w]]
    set nf7 [tame::size::fingers $ic [dict get $pn id_w]]
    set nf9 [tame::size::fingers $ic [dict get $pm id_w] 1]
    set nfb [expr {max(1, int(round($ibr / $iu)))}]
    set nf16 $nf13
    set nf17 [tame::size::fingers $ibr [dict get $pm id_w]]
    set devs [dict create \
        M1 [dict create dev $pairdev role input_pair l [dict get $ls pair] nf $nf1 id $i1 nets {d f1 g inp s tail b vss} group pair1] \
        M2 [dict create dev $pairdev role input_pair l [dict get $ls pair] nf $nf1 id $i1 nets {d f2 g inn s tail b vss} group pair1] \
        M3 [dict create dev pfet_01v8 role current_source l [dict get $ls ptop] nf $nf3 id $i3 nets {d f1 g vbp s vdd b vdd} group ptop] \
        M4 [dict create dev pfet_01v8 role current_source l [dict get $ls ptop] nf $nf3 id $i3 nets {d f2 g vbp s vdd b vdd} group ptop] \
        M13 [dict create dev pfet_01v8 role bias_vbp_diode l [dict get $ls ptop] nf $nf13 id $ibr nets {d vbp g vbp s vdd b vdd} group ptop] \
        M16 [dict create dev pfet_01v8 role bias_vbnc_source l [dict get $ls ptop] nf $nf16 id $ibr nets {d vbnc g vbp s vdd b vdd} group ptop] \
        M5 [dict create dev pfet_01v8 role cascode l [dict get $ls pcas] nf $nf5 id $ic nets {d c1 g vbpc s f1 b vdd} group pcas] \
        M6 [dict create dev pfet_01v8 role cascode l [dict get $ls pcas] nf $nf5 id $ic nets {d out g vbpc s f2 b vdd} group pcas] \
        M7 [dict create dev nfet_01v8 role cascode l [dict get $ls ncas] nf $nf7 id $ic nets {d c1 g vbnc s x1 b vss} group ncas] \
        M8 [dict create dev nfet_01v8 role cascode l [dict get $ls ncas] nf $nf7 id $ic nets {d out g vbnc s x2 b vss} group ncas] \
        M9 [dict create dev nfet_01v8 role mirror l [dict get $ls nbot] nf $nf9 id $ic nets {d x1 g c1 s vss b vss} group nbot] \
        M10 [dict create dev nfet_01v8 role mirror l [dict get $ls nbot] nf $nf9 id $ic nets {d x2 g c1 s vss b vss} group nbot] \
        M17 [dict create dev nfet_01v8 role bias_vbnc_diode l [dict get $ls nbot] nf $nf17 id $ibr nets {d vbn g vbn s vss b vss} group nbot17] \
        M0 [dict create dev nfet_01v8 role tail l [dict get $ls bias] nf $nf0 id $i0 nets {d tail g ibias s vss b vss} group bias1] \
        M11 [dict create dev nfet_01v8 role bias_diode l [dict get $ls bias] nf $nf11 id $ib nets {d ibias g ibias s vss b vss} group bias1] \
        M12 [dict create dev nfet_01v8 role bias_vbp_sink l [dict get $ls bias] nf $nfb id $ibr nets {d vbpc g ibias s vss b vss} group bias1]]
    # The bias resistors, from the drops the cascodes need at tt 27 C
    # (replica VGS from the same per-unit points, so only the cascode's
    # VGS and the target differ):
    #   Ib RP = VSD3 target + VSG5 - VSG13,  Ib RN = VDS9 target + VGS7 - VGS17
    set rp [expr {($vsd3 + [dict get $pc vgs] - [dict get $pt vgs]) / $ibr}]
    set rn [expr {($vds9 + [dict get $pn vgs] - [dict get $pm vgs]) / $ibr}]
    if {$rp <= 0 || $rn <= 0} { return -code error "cascode bias needs a negative drop (RP [tame::size::fmt $rp], RN [tame::size::fmt $rn])" }
    lassign [tame::size::res_segments $rp] lp np rpq
    lassign [tame::size::res_segments $rn] ln nn rnq
    set res [dict create \
        RP [dict create model res_high_po_1p41 w 1.41 lseg $lp nseg $np nets {a vbp b vbpc} dummies 2] \
        RN [dict create model res_high_po_1p41 w 1.41 lseg $ln nseg $nn nets {a vbnc b vbn} dummies 2]]
    # From vdd: ibias, the top sources (the tail's current is part of
    # theirs: it returns through the pair) and the two bias branches.
    set itotal [expr {$ib + 2 * $i3 + 2 * $ibr}]
    set ops [dict create]
    foreach {m p} [list M1 $p1 M2 $p1 M3 $pt M4 $pt M5 $pc M6 $pc M7 $pn M8 $pn M9 $pm M10 $pm M0 $pb] {
        dict set ops $m [tame::size::op_scaled [dict get $devs $m] $p]
    }
    set cout [expr {[dict get $spec cload] + [dict get $ops M6 cdb] + [dict get $ops M6 cgd] + [dict get $ops M8 cdb] + [dict get $ops M8 cgd]}]
    # The slewing node adds the gate of the cut-off input device (evaluate).
    set cslew [expr {$cout + [dict get $ops M2 cgs] + [dict get $ops M2 cgd] + [dict get $ops M2 cgb]}]
    return [dict create devs $devs res $res ops $ops cout $cout cslew $cslew itotal $itotal i0 $i0 ic $ic kc $kc]
}

# Closed form at tt: GBW = gm1 / (2 pi Cout); the fold poles
# p_f = (gm6 + gmb6) / C(f2) and the mirror pole p_m = gm9 / C(c1) with its
# doublet zero at 2 p_m on the mirrored half; gain gm1 Rout with
# Rout = [(gm6 + gmb6) ro6 (ro4 || ro2)] || [(gm8 + gmb8) ro8 ro10].
proc tame::size::fc::closed_form {spec cand} {
    set pi $tame::size::pi
    set ops [dict get $cand ops]
    foreach m {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10} { set o($m) [dict get $ops $m] }
    set gm1 [dict get $o(M1) gm]
    set gm6 [expr {[dict get $o(M6) gm] + [dict get $o(M6) gmb]}]
    set gm8 [expr {[dict get $o(M8) gm] + [dict get $o(M8) gmb]}]
    set rup [expr {$gm6 / [dict get $o(M6) gds] / ([dict get $o(M4) gds] + [dict get $o(M2) gds])}]
    set rdn [expr {$gm8 / [dict get $o(M8) gds] / [dict get $o(M10) gds]}]
    set rout [expr {1.0 / (1.0 / $rup + 1.0 / $rdn)}]
    set a0 [expr {$gm1 * $rout}]
    set cf [expr {[dict get $o(M6) cgs] + [dict get $o(M6) csb] + [dict get $o(M4) cdb] + [dict get $o(M4) cgd]
                  + [dict get $o(M2) cdb] + [dict get $o(M2) cgd]}]
    set cm [expr {[dict get $o(M9) cgs] + [dict get $o(M10) cgs] + [dict get $o(M9) cgb] + [dict get $o(M10) cgb]
                  + [dict get $o(M7) cdb] + [dict get $o(M5) cdb] + [dict get $o(M5) cgd] + [dict get $o(M10) cgd]}]
    set wf [expr {$gm6 / $cf}]
    set wm [expr {[dict get $o(M9) gm] / $cm}]
    set wo [expr {1.0 / ($rout * [dict get $cand cout])}]
    set f [tame::size::figures_of [list {a0 wo wf wm w} {
        set mag [expr {$a0 / hypot(1.0, $w / $wo) / hypot(1.0, $w / $wf) * hypot(1.0, $w / (2 * $wm)) / hypot(1.0, $w / $wm)}]
        set ph [expr {-atan($w / $wo) - atan($w / $wf) + atan($w / (2 * $wm)) - atan($w / $wm)}]
        return [list $mag $ph]
    } ::tame::size] $a0 $wo $wf $wm]
    # PM at unity feedback, where the bench holds it
    dict set f gain_db [expr {20 * log10($a0)}]
    dict set f poles [dict create pout [expr {$wo / 2 / $pi}] pfold [expr {$wf / 2 / $pi}] pmirror [expr {$wm / 2 / $pi}]]
    return $f
}

# DC operating points at one corner for an input common mode vcm and an
# output vout: bias voltages from the bias diodes, node voltages from them.
proc tame::size::fc::dc_ops {spec devs res corner temp vcm vout} {
    set vdd [dict get $spec supply]
    set ops [dict create]
    set diode {{devs m corner temp vsb} {
        set d [dict get $devs $m]
        set v 0.8
        for {set k 0} {$k < 4} {incr k} { set o [tame::size::op $d $corner $temp $v $vsb]; set v [dict get $o vgs] }
        return $o
    }}
    dict set ops M11 [apply $diode $devs M11 $corner $temp 0]
    set o13 [apply $diode $devs M13 $corner $temp 0]
    dict set ops M13 $o13
    set o17 [apply $diode $devs M17 $corner $temp 0]
    dict set ops M17 $o17
    # Ib R at this corner and temperature (res_high_po moves little: the
    # model's tc over -20..80 C is within +-1.5 %).
    set ib [dict get $devs M12 id]
    set drp [expr {$ib * [rvalue [dict get $res RP]]}]
    set drn [expr {$ib * [rvalue [dict get $res RN]]}]
    set vbpc [expr {$vdd - [dict get $o13 vgs] - $drp}]
    set vbnc [expr {[dict get $o17 vgs] + $drn}]
    dict set ops M12 [tame::size::op [dict get $devs M12] $corner $temp $vbpc 0]
    dict set ops M16 [tame::size::op [dict get $devs M16] $corner $temp [expr {$vdd - $vbnc}] 0]
    # Top sources: M5's source sits a VSG above vbpc.
    set vf [expr {$vdd - 0.25}]
    for {set k 0} {$k < 3} {incr k} {
        set o5 [tame::size::op [dict get $devs M5] $corner $temp [expr {max(0.05, $vf - 0.6)}] [expr {$vdd - $vf}]]
        set vf [expr {min($vdd - 0.02, $vbpc + [dict get $o5 vgs])}]
    }
    # Bottom: M9's gate at c1 = VGS9; x1 = vbnc - VGS7.
    set o9 [tame::size::op [dict get $devs M9] $corner $temp 0.2 0]
    set vx 0.2
    for {set k 0} {$k < 3} {incr k} {
        set o9 [tame::size::op [dict get $devs M9] $corner $temp $vx 0]
        set o7 [tame::size::op [dict get $devs M7] $corner $temp [expr {max(0.05, [dict get $o9 vgs] - $vx)}] $vx]
        set vx [expr {max(0.02, $vbnc - [dict get $o7 vgs])}]
    }
    set vc1 [dict get $o9 vgs]
    dict set ops M9 $o9
    dict set ops M10 [tame::size::op [dict get $devs M10] $corner $temp $vx 0]
    dict set ops M7 $o7
    dict set ops M8 [tame::size::op [dict get $devs M8] $corner $temp [expr {$vout - $vx}] $vx]
    dict set ops M5 [tame::size::op [dict get $devs M5] $corner $temp [expr {$vf - $vc1}] [expr {$vdd - $vf}]]
    dict set ops M6 [tame::size::op [dict get $devs M6] $corner $temp [expr {$vf - $vout}] [expr {$vdd - $vf}]]
    dict set ops M3 [tame::size::op [dict get $devs M3] $corner $temp [expr {$vdd - $vf}] 0]
    dict set ops M4 [dict get $ops M3]
    set vt 0.2
    for {set k 0} {$k < 3} {incr k} {
        set o1 [tame::size::op [dict get $devs M1] $corner $temp [expr {max(0.05, $vf - $vt)}] $vt]
        set vt [expr {max(0.02, $vcm - [dict get $o1 vgs])}]
    }
    dict set ops M1 $o1
    dict set ops M2 $o1
    dict set ops M0 [tame::size::op [dict get $devs M0] $corner $temp $vt 0]
    dict set ops _v [dict create tail $vt f $vf c1 $vc1 x $vx vbpc $vbpc vbnc $vbnc vbp [expr {$vdd - [dict get $o13 vgs]}]]
    dict set ops _corner $corner
    return $ops
}

# Nodal small-signal model (bias nodes are AC ground: diode-connected and
# driven by no signal).
proc tame::size::fc::model {spec d ops mode} {
    set ckt [dict create nodes {tail f1 f2 c1 x1 x2 out} inputs {} g {} c {} vccs {}]
    foreach {m dn g s} {M1 f1 inp tail M2 f2 inn tail M0 tail 0 0 M3 f1 0 0 M4 f2 0 0
                        M5 c1 0 f1 M6 out 0 f2 M7 c1 0 x1 M8 out 0 x2 M9 x1 c1 0 M10 x2 c1 0} {
        tame::size::stamp_mos ckt $dn $g $s [dict get $ops $m]
    }
    dict lappend ckt c [list out 0 [tame::size::cload $spec [dict get $ops _corner]]]
    tame::size::stamp_feedback ckt $spec $mode
    return $ckt
}

# The currents the mirrors really give at a corner: a copy runs at its own
# VDS, not at its diode's (VDS = VGS), so channel-length modulation moves
# it. The ratio is the tables' ID/W at the diode's VGS, at the copy's VDS
# against at the diode's (the tail M0 against M11 at the tail node, the top
# sources M3/M4 against M13 at VSD = vdd - fold node): 6-7 % less at tt
# 27 C with the old targets, measured 14.1 of 15 uA and 11.6 of 12.5 uA.
proc tame::size::fc::mirror_ratio {d ref vds corner temp} {
    set vgs [dict get $ref vgs]
    set p0 [tame::size::point [dict get $d dev] $corner $temp [dict get $d l] 0 $vgs -vgs $vgs]
    set p1 [tame::size::point [dict get $d dev] $corner $temp [dict get $d l] 0 [expr {max(0.05, $vds)}] -vgs $vgs]
    return [expr {[dict get $p1 id_w] / [dict get $p0 id_w]}]
}

# The devices and operating points with the currents the corner's mirrors
# give (KCL: the pair halves the tail, the cascode branches carry
# I3 - I0/2). The small-signal parameters scale with the current at the
# solved VGS (gm, gmb, gds ~ ID for the few per cent the ratio moves);
# the capacitances stay: one DC solution per corner, not two.
proc tame::size::fc::corner_currents {devs ops corner temp} {
    set v [dict get $ops _v]
    set vdd [expr {[dict get $v vbp] + [dict get $ops M13 vgs]}]
    set k0 [mirror_ratio [dict get $devs M0] [dict get $ops M11] [dict get $v tail] $corner $temp]
    set k3 [mirror_ratio [dict get $devs M3] [dict get $ops M13] [expr {$vdd - [dict get $v f]}] $corner $temp]
    set i0 [expr {$k0 * [dict get $devs M0 id]}]
    set i3 [expr {$k3 * [dict get $devs M3 id]}]
    set ic [expr {max(0.05 * [dict get $devs M5 id], $i3 - $i0 / 2)}]
    foreach {m i} [list M0 $i0 M1 [expr {$i0 / 2}] M2 [expr {$i0 / 2}] M3 $i3 M4 $i3 \
                       M5 $ic M6 $ic M7 $ic M8 $ic M9 $ic M10 $ic] {
        set k [expr {$i / [dict get $devs $m id]}]
        dict set devs $m id $i
        set o [dict get $ops $m]
        foreach q {gm gmb gds} { dict set o $q [expr {$k * [dict get $o $q]}] }
        dict set ops $m $o
    }
    return [list $devs $ops]
}

proc tame::size::fc::evaluate {d corner temp} {
    set spec [dict get $d spec]
    set devs [dict get $d devices]
    set vdd [dict get $spec supply]
    set v0 [dict get $spec vout_dc]
    set m $tame::size::vmargin
    set ops [dc_ops $spec $devs [dict get $d resistors] $corner $temp $v0 $v0]
    lassign [corner_currents $devs $ops $corner $temp] devs ops
    set f [tame::size::model_figures ::tame::size::fc::model $spec $d $ops]
    set cl [tame::size::cload $spec $corner]
    # Large-signal slew: min(I0, I3) into the output node (see design).
    set islew [expr {min([dict get $devs M0 id], [dict get $devs M3 id])}]
    # The slewing node: the load, the output drains, and the gate of the
    # cut-off input device M2 (its source, the tail, holds still).
    set cs [expr {$cl + [dict get $ops M6 cdb] + [dict get $ops M6 cgd] + [dict get $ops M8 cdb] + [dict get $ops M8 cgd]
                  + [dict get $ops M2 cgs] + [dict get $ops M2 cgd] + [dict get $ops M2 cgb]}]
    set sr [expr {$islew / $cs}]
    dict set f slew_large $sr
    dict set f slew [tame::size::step_rate $spec $sr [dict get $f f3db]]
    dict set f current [dict get $d itotal]
    set v [dict get $ops _v]
    lassign [tame::size::pair_at [dict get $devs M1] $corner $temp [dict get $spec icmr_lo] [dict get $v f]] vtl -
    lassign [tame::size::pair_at [dict get $devs M1] $corner $temp [dict get $spec icmr_hi] [dict get $v f]] - o1
    set o0 [dict get $ops M0]
    dict set f icmr_lo [expr {[dict get $spec icmr_lo] - $vtl + [dict get $o0 vdsat] + $m}]
    dict set f icmr_hi [expr {[dict get $v f] + [dict get $o1 vgs] - [dict get $o1 vdsat] - $m}]
    dict set f swing_hi [expr {[dict get $v f] - [dict get $ops M6 vdsat] - $m}]
    dict set f swing_lo [expr {[dict get $v x] + [dict get $ops M8 vdsat] + $m}]
    # The cascode bias must keep the top sources and the bottom mirror
    # saturated at this corner: treat a shortfall as output swing lost.
    set sd3 [expr {$vdd - [dict get $v f] - [dict get $ops M3 vdsat]}]
    set sd9 [expr {[dict get $v x] - [dict get $ops M9 vdsat]}]
    dict set f bias_margin [expr {min($sd3, $sd9)}]
    if {$sd3 < 0} { dict set f swing_hi [expr {[dict get $f swing_hi] + $sd3}] }
    if {$sd9 < 0} { dict set f swing_lo [expr {[dict get $f swing_lo] - $sd9}] }
    dict set f ops $ops
    return $f
}

proc tame::size::fc::build {spec ls tgt ctx cand} {
    variable gmid
    set devs [dict get $cand devs]
    set f [dict get $cand closed]
    set po [dict get $f poles]
    set d [dict create block [dict get $spec name] topology folded_cascode ns fc spec $spec \
        title "folded-cascode OTA, nmos input" lengths $ls gmid_targets $gmid targets $tgt devices $devs \
        pair_device [dict get $ctx pairdev] pair_gmid [dict get $ctx gpair] unit_current [dict get $ctx iu] \
        caps {} resistors [dict get $cand res] \
        groups [dict create \
            pair1 {style common_centroid members {M1 M2} dummies 2} \
            ptop {style interdigitated members {M13 M3 M4 M16} dummies 2} \
            pcas {style interdigitated members {M5 M6} dummies 2} \
            ncas {style interdigitated members {M7 M8} dummies 2} \
            nbot {style common_centroid members {M9 M10} dummies 2} \
            bias1 {style array members {M11 M0 M12} dummies 2} \
            nbot17 {style array members {M17} dummies 2}] \
        closed $f itotal [dict get $cand itotal]]
    dict set d notes [list \
        "Input pair [dict get $ctx pairdev], L = [dict get $ls pair] um at gm/ID [dict get $ctx gpair]; the pair folds into pfet sources, so its input range reaches above the supply's middle (icmr_hi is set by the fold node, not by a load's VSG)." \
        "GBW = gm1 / (2 pi Cout), Cout = CL + the output drains; tail current [tame::size::fmt [dict get $cand i0]]A from max(GBW, slew x Cslew), Cslew = Cout + the gate of the cut-off input device." \
        "Cascode branches carry Ic = [tame::size::fmt [dict get $cand ic]]A ([dict get $cand kc] x I0/2, the cheapest ratio above 1 that meets the PM target: I3 = I0/2 + Ic > I0, so a slewing step never empties a fold node); the top sources I0/2 + Ic." \
        "Top sources M3/M4 and the bias diode M13 (vbp) in one pfet array at gm/ID [dict get $gmid ptop], L = [dict get $ls ptop] um; drain-source target [format %.3f [dict get $ctx vsd3]] V, the most the output's high swing leaves (at most 0.5 V), for gm/gds." \
        "Corner checks take the mirrors' real currents: ID/W at the diode's VGS and the copy's own VDS (tail M0 from M11, top sources from M13)." \
        "Cascode bias: vbpc = vbp - Ib RP (RP = [tame::size::fmt [rvalue [dict get $cand res RP]]]Ohm) and vbnc = VGS17 + Ib RN (RN = [tame::size::fmt [rvalue [dict get $cand res RN]]]Ohm) with M13, M17 replicas of M3, M9; M9's drain-source target [format %.3f [dict get $ctx vds9]] V, the most the output's low swing leaves; both checked at every corner." \
        [format "Closed form at tt 27 C: output pole %sHz, fold pole %sHz, mirror pole %sHz." \
            [tame::size::fmt [dict get $po pout]] [tame::size::fmt [dict get $po pfold]] [tame::size::fmt [dict get $po pmirror]]] \
        "Checked at the corners [join [lmap {c t} $tame::size::corners {string cat $c " " $t C}] {, }] with operating points solved per corner."]
    return $d
}

proc tame::size::fc::rvalue {r} {
    return [expr {[dict get $r nseg] * [tame::size::rseg [dict get $r lseg]]}]
}
