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

    # The search: the least total current I = ibias + (nf5 + nf7) iu that
    # meets the targets at tt 27 C on the nodal model (nodal below; the
    # targets carry the design margins, and tame::size::iterate checks the
    # design at every corner and raises a target a corner misses). Every choice is discrete: the tail M5 and
    # the sink M7 are whole units of the bias array, Cc whole MiM tiles, RZ
    # one of rz_choices. For one (nf5, nf7, RZ) the figures move with Cc in
    # one direction each, as by hand:
    #   GBW = gm1 / (2 pi (Cc + Cgd6))   falls with Cc (gm1 fixed by nf5),
    #   slew up = I5 / Cc, down = I7 / (Cc + CL)   fall with Cc,
    #   PM   rises with Cc (GBW falls, p2 ~ gm6 Cc / (C1 C2 + Cc (C1 + C2))
    #        rises).
    # So the largest Cc that still meets GBW and slew is the one that gives
    # this current its best PM; if PM is not met there, no Cc meets it with
    # this current (cc_search). The least Cc for its own sake
    # (the old rule) maximises GBW and so buys a large gm6, I6, for the
    # second pole; a larger Cc lowers GBW towards its target and lets I6 fall.
    # The walk: sinks nf7 upward from the least the falling slew allows,
    # for each the tails nf5 upward; a split costing more than the best
    # found ends its row, a sink whose least split costs more ends the walk.
    # At equal current the larger PM wins (room for the corners and the
    # layout's PM). Where no design is found yet, a row ends when more tail
    # stops buying PM (two tails in a row within 0.2 deg), the walk when
    # three sinks in a row buy none: the search is bounded for specs no
    # current meets (tame::size::no_design bisects on them).
    set imax [dict get $spec imax]
    set nmax [expr {min(400, int(($imax - $ib) / $iu))}]
    set n7min [expr {max(1, int(ceil([dict get $tgt slew] * $cl / $iu)))}]
    set ccs [cc_values]
    set best {}
    set bestcost inf
    set pm7 -inf; set stall7 0
    for {set nf7 $n7min} {$nf7 < $nmax} {incr nf7} {
        if {$ib + ($nf7 + 1) * $iu > $bestcost + 1e-12} break
        set pm5 -inf; set stall5 0; set top7 -inf
        for {set nf5 1} {$nf5 + $nf7 <= $nmax} {incr nf5} {
            set cost [expr {$ib + ($nf5 + $nf7) * $iu}]
            if {$cost > $bestcost + 1e-12} break
            lassign [cc_search $spec $ls $tgt $ctx $nf5 $nf7 $rz_choices $ccs] cand pmtop
            if {[llength $cand]} {
                if {$cost < $bestcost - 1e-12 || [dict get $cand nodal pm] > [dict get $best nodal pm]} {
                    set best $cand; set bestcost $cost
                }
                break
            }
            # More tail buys PM only through a larger Cc; once the best PM
            # this split reaches stops rising, more tail does not help.
            set top7 [expr {max($top7, $pmtop)}]
            if {$pmtop <= $pm5 + 0.2} { incr stall5 } else { set stall5 0 }
            set pm5 [expr {max($pm5, $pmtop)}]
            if {$stall5 >= 2} break
        }
        # Likewise the sink: gm6 / C2 rises with I7 but M6's own fT caps
        # the second pole; three sinks in a row with no PM gained and no
        # design found end the search.
        if {![llength $best]} {
            if {$top7 <= $pm7 + 0.2} { incr stall7 } else { set stall7 0 }
            set pm7 [expr {max($pm7, $top7)}]
            if {$stall7 >= 3} break
        }
    }
    if {![llength $best]} {
        tame::fail [list nodesign $nmax]
    }
    return [build $spec $ls $tgt $ctx $best]
}

# The capacitances whole MiM tiles give, ascending: n tiles of the side
# tame::size::mim_tiles would choose for that value (so each value maps
# back to itself), from 20 fF to 20 pF.
proc tame::size::miller::cc_values {} {
    variable cc_list
    if {[info exists cc_list]} { return $cc_list }
    set vs {}
    foreach side {4 6 8 10 15 20} {
        set u [tame::size::mim_unit $side]
        for {set k 1} {$k * $u <= 20e-12} {incr k} {
            if {[tame::size::mim_tiles [expr {$k * $u}]] eq [list $side $k] && $k * $u >= 20e-15} {
                lappend vs [expr {$k * $u}]
            }
        }
    }
    set cc_list [lsort -real -unique $vs]
    return $cc_list
}

# For a tail of nf5 units and a sink of nf7 units: a candidate at the
# largest Cc tile that keeps GBW and slew at tt 27 C, if PM is met there,
# else {}. GBW, the large-signal slew and the bench's slew (which also
# counts the closed loop's bandwidth) all fall with Cc, PM rises with it: so
# the largest Cc that keeps GBW and slew gives the best PM this current
# buys, and if the PM target is not met there no Cc meets it. Bisection on
# the sorted tiles, bounded above by the large-signal slew (Cc <= I5 / SR,
# Cc <= I7 / SR - CL: exact, no model needed).
# RZ: cancellation first (the zero on the second pole gives the most PM and
# GBW for a Cc); the fixed choices k/gm6 only when it fails, each below
# cancellation's Cc (without the cancelling zero the GBW is lower at the
# same Cc, so their largest Cc is no larger).
proc tame::size::miller::cc_search {spec ls tgt ctx nf5 nf7 rz_choices ccs} {
    set at {{spec ls tgt ctx nf7 cc rzc nf5} {
        set c [tame::size::miller::candidate $spec $ls $tgt $ctx $nf7 $cc $rzc $nf5]
        if {![dict get $c slew_ok]} { return {} }
        set n [tame::size::miller::nodal $spec $c]
        if {[dict get $n gbw] < 0.97 * [dict get $tgt gbw] || [dict get $n slew] < [dict get $tgt slew]} { return {} }
        dict set c nodal $n
        return $c
    }}
    # the slew bound: index of the last tile the large-signal slew allows
    set c0 [candidate $spec $ls $tgt $ctx $nf7 [lindex $ccs 0] cancel $nf5]
    if {![dict get $c0 slew_ok]} { return {{} -inf} }
    set pmtop -inf
    set cmax [expr {min($nf5 * [dict get $ctx iu] / [dict get $tgt slew],
        [dict get $c0 idn] / [dict get $tgt slew] - [tame::size::cload_max $spec])}]
    set top 0
    while {$top + 1 < [llength $ccs] && [lindex $ccs $top+1] <= $cmax} { incr top }
    # GBW and slew at the least tile, with the cancelling zero (the most GBW
    # any choice gives): if they fail there, they fail everywhere.
    if {![llength [apply $at $spec $ls $tgt $ctx $nf7 [lindex $ccs 0] cancel $nf5]]} { return {{} -inf} }
    foreach rzc [concat cancel [lsearch -all -inline -not $rz_choices cancel]] {
        # PM at top bounds PM at every smaller Cc: a choice short there is
        # short everywhere (one model run instead of a search).
        if {$rzc ne "cancel"} {
            # For the fixed choices the closed form first (it read 2..7 deg
            # above the nodal model for these choices wherever compared,
            # 0.3 ms against 12), then the model.
            set ct [candidate $spec $ls $tgt $ctx $nf7 [lindex $ccs $top] $rzc $nf5]
            if {[dict get $ct closed pm] < [dict get $tgt pm] - 5} continue
        }
        set ct [candidate $spec $ls $tgt $ctx $nf7 [lindex $ccs $top] $rzc $nf5]
        set pt [dict get [nodal $spec $ct] pm]
        set pmtop [expr {max($pmtop, $pt)}]
        if {$pt < [dict get $tgt pm]} continue
        set c [largest $spec $ls $tgt $ctx $nf5 $nf7 $rzc $ccs $top $at]
        if {![llength $c]} continue
        set lo [lsearch -exact -real $ccs [dict get $c cc]]
        if {$rzc eq "cancel"} { set top $lo }
        if {[dict get $c nodal pm] < [dict get $tgt pm] || [dict get $c itotal] > [dict get $spec imax]} continue
        lassign [tame::size::mim_tiles [dict get $c cc]] side ntile
        dict set c side $side; dict set c ntile $ntile
        return [list $c $pmtop]
    }
    return [list {} $pmtop]
}

# The candidate at the largest tile index in 0..top that keeps GBW and
# slew (the predicate 'at' returns {} where it does not), or {}. The
# predicate holds up to some index and fails above it. Where it fails at
# top, GBW ~ 1 / (Cc + Cgd6) places the first guess (one model evaluation
# instead of a bisection's seven); a bisection finishes from there.
proc tame::size::miller::largest {spec ls tgt ctx nf5 nf7 rzc ccs top at} {
    set try {{i} {
        upvar spec spec ls ls tgt tgt ctx ctx nf7 nf7 rzc rzc nf5 nf5 ccs ccs at at
        apply $at $spec $ls $tgt $ctx $nf7 [lindex $ccs $i] $rzc $nf5
    }}
    set c [apply $try $top]
    if {[llength $c]} { return $c }
    # the guess from the GBW at top (where the model ran)
    set ct [candidate $spec $ls $tgt $ctx $nf7 [lindex $ccs $top] $rzc $nf5]
    set g $top
    if {[dict get $ct slew_ok]} {
        set n [nodal $spec $ct]
        set cg [expr {[dict get $ct cgd6]}]
        set want [expr {([lindex $ccs $top] + $cg) * [dict get $n gbw] / (0.97 * [dict get $tgt gbw]) - $cg}]
        set g 0
        while {$g + 1 < $top && [lindex $ccs $g+1] <= $want} { incr g }
    }
    # bracket: lo holds (or -1, unknown), hi fails
    set hi $top; set lo -1; set best {}
    if {$g < $top} {
        set c [apply $try $g]
        if {[llength $c]} {
            set lo $g; set best $c
            if {$g + 1 < $hi} {
                set c [apply $try [expr {$g + 1}]]
                if {[llength $c]} { set lo [expr {$g + 1}]; set best $c } else { set hi [expr {$g + 1}] }
            }
        } else {
            set hi $g
        }
    }
    if {$lo < 0} {
        set c [apply $try 0]
        if {![llength $c]} { return {} }
        set lo 0; set best $c
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set c [apply $try $mid]
        if {[llength $c]} { set lo $mid; set best $c } else { set hi $mid }
    }
    return $best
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
proc tame::size::miller::candidate {spec ls tgt ctx nf7 cc rzc {nf5 {}}} {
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
    if {$nf5 eq ""} { set nf5 [expr {max(1, int(ceil(2 * $i1 / $iu)))}] }
    set i1 [expr {$nf5 * $iu / 2}]
    set nf1 [tame::size::fingers $i1 [dict get $p1 id_w] 1]
    set nf3 [tame::size::fingers $i1 [dict get $pp id_w]]
    # M6 at M3's current density: nf6 / nf3 = I6 / I3 (balanced first stage).
    set nf6 [expr {max(1, int(round($nf3 * $i7 / $i1)))}]
    set itotal [expr {$ib + $nf5 * $iu + $i7}]
    # Slew: the tail charges Cc; the sink discharges Cc + CL. On a falling
    # edge M6 is off and the feedback divider's current helps the sink
    # (evaluate predicts it so); the search counts that current against
    # the sink instead, a bound that keeps the sink able to slew Cc + CL
    # with the divider's current to spare. It makes the search's slew
    # 40-60 % under the bench's falling rate for ref_amp; counting the
    # divider's help here lets the search pick a smaller sink whose design
    # then misses its gain at sf -20 C, so the bound stays until the
    # search is reworked (issue 16 resizes every block).
    lassign [tame::size::feedback $spec] beta rfb
    set idn [expr {$i7 - ($rfb > 0 ? [dict get $spec vout_dc] / $rfb : 0.0)}]
    set slew [expr {min($nf5 * $iu / $cc, $idn / ($cc + $cl))}]
    set devs [devices $spec $ls $pairdev $nf8 $nf5 $nf7 $nf1 $nf3 $nf6]
    set ops [dict create]
    foreach {m p} [list M1 $p1 M2 $p1 M3 $pp M4 $pp M6 $p6 M7 $p7 M5 $pb M8 $pb] {
        dict set ops $m [tame::size::op_scaled [dict get $devs $m] $p]
    }
    set rz [rz_value $rzc $ops $cc $cl]
    lassign [tame::size::res_segments $rz] lseg nseg rzq
    set f [closed_form $spec $ops $cc $rzq]
    set gbw_ok [expr {[dict get $f gbw] >= [dict get $tgt gbw] * 0.97}]
    set slew_ok [expr {$slew >= [dict get $tgt slew]}]
    set pm_ok [expr {[dict get $f pm] >= [dict get $tgt pm] && $gbw_ok}]
    set ok [expr {$pm_ok && $slew_ok && $itotal <= [dict get $spec imax]}]
    return [dict create ok $ok pm_ok $pm_ok gbw_ok $gbw_ok slew_ok $slew_ok itotal $itotal cc $cc rzc $rzc \
        lseg $lseg nseg $nseg rz $rzq devs $devs ops $ops idn $idn cgd6 $cgd6 nf5 $nf5 nf7 $nf7 closed $f slew $slew]
}

# The nodal model's figures of a candidate at tt 27 C (gain, GBW of A, PM
# of the loop, the closed loop's f3db) on the candidate's per-unit
# operating points, and the slew as the bench measures it (step_rate: the
# large-signal slew and the closed loop's bandwidth). The closed form
# misses what the nodal model holds (RZ's substrate capacitance, the pair's
# transcapacitance near its fT): by up to 25 deg of PM when gm6 is small and
# RZ large, and 30 % of GBW, so the search decides on this model.
proc tame::size::miller::nodal {spec cand} {
    variable nodal_memo
    if {[dict exists $cand nodal]} { return [dict get $cand nodal] }
    set key [list $spec [dict get $cand ops] [dict get $cand cc] [dict get $cand nseg] [dict get $cand lseg] [dict get $cand slew]]
    if {[info exists nodal_memo($key)]} { return $nodal_memo($key) }
    if {[array size nodal_memo] > 256} { array unset nodal_memo }
    set ops [dict get $cand ops]
    dict set ops _corner tt
    set d [dict create cc [dict get $cand cc] \
        resistors [dict create RZ [dict create nseg [dict get $cand nseg] lseg [dict get $cand lseg]]]]
    set f [tame::size::model_figures ::tame::size::miller::model $spec $d $ops]
    dict set f slew [tame::size::step_rate $spec [dict get $cand slew] [dict get $f f3db]]
    set nodal_memo($key) $f
    return $f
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
    } ::tame::size] $a0 $b $c $d $tz $wm]
    # gain, GBW and PM of A: the PM at unity feedback, where the bench holds
    # it (the divider, if any, loads the output through r2)
    dict set f gain_db [expr {20 * log10($a0)}]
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
        "GBW = gm1 / (2 pi (Cc + Cgd6)). Tail (M5), sink (M7) and Cc chosen for the least total current that meets the targets at tt 27 C on the nodal model: sinks from the least the falling slew allows upward, tails from one unit upward, each RZ choice; for each, Cc the largest MiM that keeps GBW and slew (both fall with Cc), which gives that current its best PM; the least current whose PM meets the target wins (at equal current the larger PM). The least Cc that meets PM (the former rule) maximises GBW and so buys a large gm6, I6, for the second pole; a larger Cc lowers GBW towards its target and lets I6 fall. Here [tame::size::fmt [dict get $cand itotal]]A: [dict get $cand nf5] tail and [dict get $cand nf7] sink units, RZ [expr {$rzc eq "cancel" ? "placing the LHP zero on the second pole, RZ = (1 + (C1 + C2)/Cc)/gm6" : "= $rzc/gm6"}] (of the choices 1, 1.5, 2, 3/gm6 and cancellation)." \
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
    # with the current the feedback divider draws at the output (M6 is off)
    lassign [tame::size::feedback $spec] beta rfb
    set idn [expr {$i7 + ($rfb > 0 ? $v0 / $rfb : 0.0)}]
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

