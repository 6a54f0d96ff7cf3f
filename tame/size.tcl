# Common sizing helpers for the equation-based sizers (size_miller.tcl,
# size_fc.tcl): fast operating points from the gm/ID tables, the parasitic
# capacitances the tables do not hold, the unit passives, quantisation to the
# layout's unit fingers/tiles/segments, a small-signal model (nodal, from the
# tables' gm, gds, gmb and capacitances) that predicts gain, GBW and phase
# margin, and the checks of a design at the corners.
#
# No ngspice runs here: a sizing is table look-ups and algebra.
namespace eval tame::size {
    # Corner-temperatures a design is checked at: tt 27 (the nominal) and
    # every corner of the tables at both temperature extremes. sf and fs
    # count: they move nfet against pfet, so a pfet mirror ratio, a slow
    # pfet's vdsat and the cascode bias (VGS differences of both types)
    # land where neither ss nor ff puts them; the long-form sign-off found
    # supply_amp's slew and GBW worst at sf -20 C. 27 C is never the worst
    # of a corner's three temperatures for these figures (the gm/ID tables:
    # gm/ID, fT and gm/gds are monotonic in T at a fixed current density),
    # so the 9 points bound all 15.
    variable corners {tt 27 ss -20 ss 80 ff -20 ff 80 sf -20 sf 80 fs -20 fs 80}

    # Gate overlap (cgso = cgdo) and drain/source junction capacitance per um
    # of width for a unit finger (W = 2 um, no ad/as given, as the netlists
    # write them). The tables' cgg/cgs/cgd are the intrinsic BSIM4 charges
    # only. Measured with ngspice 45 .op, tt 27 C, VDB 0.9 V (capbd) and 0 V
    # (capbs); tests/size.test re-measures them and fails if they drift.
    variable parasitics {
        nfet_01v8     {cov 0.2463e-15 cjd 0.1401e-15 cjs 0.2381e-15}
        nfet_01v8_lvt {cov 0.2527e-15 cjd 0.0955e-15 cjs 0.1745e-15}
        pfet_01v8     {cov 0.0728e-15 cjd 0.1528e-15 cjs 0.2400e-15}
        pfet_01v8_hvt {cov 0.0779e-15 cjd 0.1746e-15 cjs 0.2479e-15}
    }
    # cap_mim_m3_1: C = ca (W + e)(L + e), measured: 10x10 um -> 206.0 fF.
    variable mim {ca 2.0e-15 edge 0.15}
    # res_high_po_1p41 segment: R = rs * L + rhead (tt 27 C), measured from
    # L = 10 and 20 um: 2581 and 4884 ohm. Over -20..80 C it moves +-1.5 %,
    # over the corners < 1 %: the sizer checks the zero with +-5 %.
    variable rpo {w 1.41 rs 230.3 rhead 278.0 spread 0.05 cs 0.1494e-15 cl0 2.08}
    # The table's unit finger and the layout's grid.
    variable wf 2.0
    # Phase the layout takes: sign-off of the tiled blocks measured the R+C
    # extracted ref_amp 4.7..6.0 deg below its schematic (mirror node n1
    # +23 fF, n2 +40 fF of routing, MiM fringe 14 fF nz-out), well_buf
    # 4..5 deg, supply_amp 5 deg. The schematic is sized with this on top,
    # so the block still meets its PM after extraction (issue 6).
    variable layout_pm 6.0
    # Saturation margin above vdsat every device keeps at every corner (V).
    variable vmargin 0.05
    variable pi [expr {acos(-1)}]
    # Non-reciprocal drain transcapacitance of a saturated MOS: the drain
    # current answers the gate as (gm - jw Cm) vgs, Cm = -dQd/dVg - Cgd, the
    # charge partition of the channel (Ward-Dutton: 4/15 Cox W L against
    # Cgs = 2/3 Cox W L, i.e. 0.4 Cgs). BSIM4 in these models gives
    # Cm/Cgs(intrinsic) = 0.35..0.38 in saturation (measured, ngspice .op
    # cdg against cgs); without it a long, slow input pair's lag near its fT
    # is missed (model 30 deg short at 100 MHz on ref_amp).
    variable kcm 0.36
    # A follower's load is the n-well junction (the bench's
    # sky130_fd_pr__photodiode sized for cload at vout_dc at tt 27 C): its
    # capacitance moves with the corner, measured at 1.0 V, 27 C, against
    # tt: ss +6.2 %, ff -7.0 %, sf +9.1 %, fs -9.8 % (and -1.8 %/-1.1 % at
    # -20/80 C). The checks take the slow corners at the largest (+9.1 %,
    # sf) and the fast ones at -7 %.
    variable nwell_spread {tt 1.0 ss 1.091 ff 0.93 sf 1.091 fs 0.902}
}

# The largest load over the corners (what a design at tt must drive).
proc tame::size::cload_max {spec} {
    variable nwell_spread
    set c [dict get $spec cload]
    if {[dict get $spec config] eq "follower"} {
        set c [expr {$c * [tcl::mathfunc::max {*}[dict values $nwell_spread]]}]
    }
    return $c
}

# The load capacitance at a corner.
proc tame::size::cload {spec corner} {
    variable nwell_spread
    set c [dict get $spec cload]
    if {[dict get $spec config] eq "follower"} { set c [expr {$c * [dict get $nwell_spread $corner]}] }
    return $c
}

# ---------------------------------------------------------------- points

# One operating point from the tables, argument order as the sizing
# equations read (L, VSB, VDS, then -vgs/-gmid/-id_w and its value).
proc tame::size::point {dev corner temp l vsb vds mode x} {
    return [tame::gmid::lookup $dev $corner $temp $l -vsb $vsb -vds $vds $mode $x]
}

# ---------------------------------------------------------------- devices

# Fingers of width wf for a current at a density, at least one; even when
# the device sits in a common-centroid pair.
proc tame::size::fingers {id id_w {even 0}} {
    variable wf
    set nf [expr {max(1, int(round($id / ($id_w * $wf))))}]
    if {$even && $nf % 2} { incr nf }
    return $nf
}

# A device record: dev l nf id (A) plus its nets and role, filled by the
# topology. The small-signal parameters at one corner, for a device whose
# current is forced (by a mirror or by KCL) and whose terminal voltages are
# known: the VGS that carries id in nf fingers, and gm, gds, gmb and the
# capacitances (intrinsic from the table, overlap and junction added).
proc tame::size::op {d corner temp vds vsb} {
    variable wf
    variable parasitics
    set dev [dict get $d dev]
    set w [expr {[dict get $d nf] * $wf}]
    set vds [expr {min(1.8, max(0.05, $vds))}]
    set vsb [expr {min(0.8, max(-0.2, $vsb))}]
    set p [point $dev $corner $temp [dict get $d l] $vsb $vds -id_w [expr {[dict get $d id] / $w}]]
    set par [dict get $parasitics $dev]
    set id [dict get $d id]
    set gm [expr {[dict get $p gm_id] * $id}]
    return [dict create vgs [dict get $p vgs] vth [dict get $p vth] vdsat [dict get $p vdsat] \
        gm_id [dict get $p gm_id] gm $gm gds [expr {$gm / [dict get $p gm_gds]}] \
        gmb [expr {$gm * [dict get $p gmb_gm]}] \
        cgs [expr {$w * ([dict get $p cgs_w] + [dict get $par cov])}] \
        cgd [expr {$w * ([dict get $p cgd_w] + [dict get $par cov])}] \
        cgb [expr {$w * max(0.0, [dict get $p cgg_w] - [dict get $p cgs_w] - [dict get $p cgd_w])}] \
        cdb [expr {$w * [dict get $par cjd]}] csb [expr {$w * [dict get $par cjs]}] \
        cm [expr {$tame::size::kcm * $w * [dict get $p cgs_w]}] \
        vds $vds vsb $vsb]
}

# The same quantities from a per-unit point (a role at its chosen current
# density): gm, gds and gmb scale with the current, capacitances with the
# width. This is the gm/ID method's own step, used inside searches.
proc tame::size::op_scaled {d p} {
    variable wf
    variable parasitics
    set w [expr {[dict get $d nf] * $wf}]
    set id [dict get $d id]
    set par [dict get $parasitics [dict get $d dev]]
    set gm [expr {[dict get $p gm_id] * $id}]
    return [dict create vgs [dict get $p vgs] vth [dict get $p vth] vdsat [dict get $p vdsat] \
        gm_id [dict get $p gm_id] gm $gm gds [expr {$gm / [dict get $p gm_gds]}] \
        gmb [expr {$gm * [dict get $p gmb_gm]}] \
        cgs [expr {$w * ([dict get $p cgs_w] + [dict get $par cov])}] \
        cgd [expr {$w * ([dict get $p cgd_w] + [dict get $par cov])}] \
        cgb [expr {$w * max(0.0, [dict get $p cgg_w] - [dict get $p cgs_w] - [dict get $p cgd_w])}] \
        cdb [expr {$w * [dict get $par cjd]}] csb [expr {$w * [dict get $par cjs]}] \
        cm [expr {$tame::size::kcm * $w * [dict get $p cgs_w]}]]
}

# ---------------------------------------------------------------- passives

proc tame::size::mim_unit {side} {
    variable mim
    return [expr {[dict get $mim ca] * ($side + [dict get $mim edge]) ** 2}]
}

# MiM tiles for a capacitance: the side (um) and the count. Layout tiles
# one unit, so the count is an integer; the side is the largest of a few
# that still gives at least 6 tiles (fine steps, and an array that halves).
proc tame::size::mim_tiles {c} {
    set best {}
    foreach side {4 6 8 10 15 20} {
        set n [expr {max(1, int(ceil($c / [mim_unit $side] - 0.02)))}]
        if {$n >= 6 || ![llength $best]} { set best [list $side $n] }
    }
    return $best
}

# Poly-to-substrate capacitance of one segment (the model splits it between
# its two ends): measured 3.30 fF at L = 20 um, 0.91 fF at L = 4 um.
proc tame::size::rseg_cap {lseg} {
    variable rpo
    return [expr {[dict get $rpo cs] * ($lseg + [dict get $rpo cl0])}]
}

proc tame::size::rseg {lseg} {
    variable rpo
    return [expr {[dict get $rpo rs] * $lseg + [dict get $rpo rhead]}]
}

# Series segments of res_high_po_1p41 for a resistance: {lseg nseg R}.
# Segment lengths are whole micrometres from 2 to 20; the longest segment
# that gives at least 2 segments within 3 % wins (few heads, a short array),
# else the least error.
proc tame::size::res_segments {r} {
    set best {}
    foreach lseg {20 15 12 10 8 6 5 4 3 2} {
        set n [expr {max(2, int(round($r / [rseg $lseg])))}]
        set err [expr {abs($n * [rseg $lseg] - $r) / $r}]
        if {$err <= 0.03} { return [list $lseg $n [expr {$n * [rseg $lseg]}]] }
        if {![llength $best] || $err < [lindex $best 3] - 1e-9} {
            set best [list $lseg $n [expr {$n * [rseg $lseg]}] $err]
        }
    }
    return [lrange $best 0 2]
}

# ---------------------------------------------------------------- complex AC

# A complex number is a two-element list {re im}.
proc tame::size::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Small-signal circuit: a dict with
#   nodes  {n1 n2 ...}                     unknown node voltages
#   inputs {name value ...}                driven nodes (AC input, real)
#   g      {{a b value} ...}               conductances (node "0" = AC ground)
#   c      {{a b value} ...}               capacitances
#   vccs   {{from to cp cn gm} ...}        current gm (v(cp)-v(cn)) from->to
#   cccs   {{from to cp cn cm} ...}        the same with admittance -jw cm
# Solve at angular frequency w; returns dict node -> {re im}.
# The nodal matrix is A(w) = G + jw B with right-hand side r + jw q; G, B,
# r and q do not depend on w, so they are stamped once per circuit (cached
# on the circuit's value) and each frequency only forms A and eliminates.
# A response sweep solves one circuit at some 50-90 frequencies: stamping
# per frequency was three quarters of the sizer's time.
proc tame::size::solve {ckt w} {
    variable asm_cache
    if {![info exists asm_cache($ckt)]} {
        if {[array size asm_cache] > 64} { array unset asm_cache }
        set asm_cache($ckt) [assemble $ckt]
    }
    lassign $asm_cache($ckt) nodes G B r q
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} {
        set gi [lindex $G $i]; set bi [lindex $B $i]
        for {set c 0} {$c < $n} {incr c} {
            set Are($i,$c) [lindex $gi $c]; set Aim($i,$c) [expr {$w * [lindex $bi $c]}]
        }
        set Are($i,$n) [lindex $r $i]; set Aim($i,$n) [expr {$w * [lindex $q $i]}]
    }
    # Gaussian elimination with partial pivoting (complex).
    for {set k 0} {$k < $n} {incr k} {
        set piv $k; set best -1.0
        for {set r $k} {$r < $n} {incr r} {
            set m [expr {abs($Are($r,$k)) + abs($Aim($r,$k))}]
            if {$m > $best} { set best $m; set piv $r }
        }
        if {$piv != $k} {
            for {set c $k} {$c <= $n} {incr c} {
                set t $Are($k,$c); set Are($k,$c) $Are($piv,$c); set Are($piv,$c) $t
                set t $Aim($k,$c); set Aim($k,$c) $Aim($piv,$c); set Aim($piv,$c) $t
            }
        }
        set pr $Are($k,$k); set pi $Aim($k,$k)
        set d [expr {$pr * $pr + $pi * $pi}]
        if {$d == 0} { tame::fail "small-signal model is singular (node [lindex $nodes $k])" }
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set ar $Are($r,$k); set ai $Aim($r,$k)
            if {$ar == 0 && $ai == 0} continue
            set fr [expr {($ar * $pr + $ai * $pi) / $d}]
            set fi [expr {($ai * $pr - $ar * $pi) / $d}]
            for {set c $k} {$c <= $n} {incr c} {
                set br $Are($k,$c); set bi $Aim($k,$c)
                set Are($r,$c) [expr {$Are($r,$c) - ($fr * $br - $fi * $bi)}]
                set Aim($r,$c) [expr {$Aim($r,$c) - ($fr * $bi + $fi * $br)}]
            }
        }
    }
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sr $Are($r,$n); set si $Aim($r,$n)
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set sr [expr {$sr - ($Are($r,$c) * $xr($c) - $Aim($r,$c) * $xi($c))}]
            set si [expr {$si - ($Are($r,$c) * $xi($c) + $Aim($r,$c) * $xr($c))}]
        }
        lassign [cdiv [list $sr $si] [list $Are($r,$r) $Aim($r,$r)]] xr($r) xi($r)
    }
    set out [dict create]
    set i 0
    foreach nd $nodes { dict set out $nd [list $xr($i) $xi($i)]; incr i }
    return $out
}

# The frequency-independent parts of a circuit's nodal equations:
# {nodes G B r q} with A(w) = G + jw B (rows of lists) and the right-hand
# side r + jw q from the driven nodes.
proc tame::size::assemble {ckt} {
    set nodes [dict get $ckt nodes]
    set n [llength $nodes]
    set i 0
    foreach nd $nodes { set ix($nd) $i; incr i }
    set known [dict merge {0 0.0} [dict get $ckt inputs]]
    for {set r 0} {$r < $n} {incr r} {
        for {set c 0} {$c <= $n} {incr c} { set G($r,$c) 0.0; set B($r,$c) 0.0 }
    }
    # Stamp an admittance y between a and b into M (G or B).
    set stamp {{M a b y} {
        upvar $M A ix ix known known n n
        foreach {p q} [list $a $b $b $a] {
            if {![info exists ix($p)]} continue
            set r $ix($p)
            set A($r,$r) [expr {$A($r,$r) + $y}]
            if {[info exists ix($q)]} {
                set A($r,$ix($q)) [expr {$A($r,$ix($q)) - $y}]
            } else {
                set A($r,$n) [expr {$A($r,$n) + $y * [dict get $known $q]}]
            }
        }
    }}
    foreach e [dict get $ckt g] { lassign $e a b v; apply $stamp G $a $b $v }
    foreach e [dict get $ckt c] { lassign $e a b v; apply $stamp B $a $b $v }
    # gm (v(cp) - v(cn)) flows out of 'from' into 'to' through the device;
    # cccs: the same with admittance -jw cm.
    set ctrl {{M from to cp cn k0} {
        upvar $M A ix ix known known n n
        foreach {node sign} [list $from 1.0 $to -1.0] {
            if {![info exists ix($node)]} continue
            set r $ix($node)
            foreach {ctl s2} [list $cp 1.0 $cn -1.0] {
                set k [expr {$sign * $s2 * $k0}]
                if {[info exists ix($ctl)]} {
                    set A($r,$ix($ctl)) [expr {$A($r,$ix($ctl)) + $k}]
                } else {
                    set A($r,$n) [expr {$A($r,$n) - $k * [dict get $known $ctl]}]
                }
            }
        }
    }}
    foreach e [dict get $ckt vccs] { lassign $e from to cp cn gm; apply $ctrl G $from $to $cp $cn $gm }
    if {[dict exists $ckt cccs]} {
        foreach e [dict get $ckt cccs] { lassign $e from to cp cn cm; apply $ctrl B $from $to $cp $cn [expr {-$cm}] }
    }
    set Gl {}; set Bl {}; set rl {}; set ql {}
    for {set r 0} {$r < $n} {incr r} {
        set gr {}; set br {}
        for {set c 0} {$c < $n} {incr c} { lappend gr $G($r,$c); lappend br $B($r,$c) }
        lappend Gl $gr; lappend Bl $br; lappend rl $G($r,$n); lappend ql $B($r,$n)
    }
    return [list $nodes $Gl $Bl $rl $ql]
}

# Figures of v(out) of a small-signal circuit driven by a unit differential
# input: open-loop gain and unity-gain frequency of A, and the phase margin
# of the loop gain beta A (beta = 1/gain_cl in the block's configuration),
# as the bench measures them.
proc tame::size::loop_figures {ckt out {beta 1.0}} {
    set resp [list {ckt out k w} {
        lassign [dict get [solve $ckt $w] $out] re im
        return [list [expr {$k * hypot($re, $im)}] [expr {atan2($im, $re)}]]
    } ::tame::size]
    set f [figures_of $resp $ckt $out 1.0]
    if {$beta < 1.0} {
        set l [figures_of $resp $ckt $out $beta]
        dict set f pm [dict get $l pm]
        dict set f loop_ugf [dict get $l gbw]
    } else {
        dict set f loop_ugf [dict get $f gbw]
    }
    return $f
}

# The block's feedback configuration as the bench builds it: beta and the
# resistive load the feedback network puts on the output. The non-inverting
# divider is R1 + R2 = the spec's rfb; a follower's feedback is a wire into
# a gate.
proc tame::size::feedback {spec} {
    if {[dict get $spec config] eq "noninverting"} {
        return [list [expr {1.0 / [dict get $spec gain_cl]}] [dict get $spec rfb]]
    }
    return [list 1.0 0]
}

# Figures of a response: resp is an apply-able lambda (and its leading
# arguments) of the angular frequency returning {magnitude phase-radians}.
# The phase is unwrapped along a log sweep from 1 Hz (4 points a decade) and
# the unity crossing refined by bisection. Returns dict gain_db gbw pm.
proc tame::size::figures_of {resp args} {
    variable pi
    set at {{resp args f} {
        upvar pi pi
        lassign [apply $resp {*}$args [expr {2 * $pi * $f}]] m p
        return [list $m [expr {$p * 180 / $pi}]]
    }}
    set unwrap {{ref p} {
        set d [expr {$p - $ref}]
        set d [expr {$d - 360.0 * round($d / 360.0)}]
        return [expr {$ref + $d}]
    }}
    lassign [apply $at $resp $args 1.0] a0 ph0
    if {$a0 <= 1} { return [dict create gain_db [expr {20 * log10(max($a0, 1e-12))}] gbw 0 pm 0] }
    set ph $ph0; set f 1.0; set m $a0
    set step [expr {10 ** 0.25}]
    while {1} {
        # A decade at a time while the gain is above 60 dB: only the
        # dominant pole lies that far below the crossing (the others sit
        # near the GBW), so the phase moves less than 180 deg a step and
        # unwraps; quarter decades from there on.
        set f2 [expr {$f * ($m > 1000 ? 10.0 : $step)}]
        lassign [apply $at $resp $args $f2] m2 p2
        set ph2 [apply $unwrap $ph $p2]
        if {$m2 < 1.0} break
        set f $f2; set ph $ph2; set m $m2
        if {$f > 1e11} { tame::fail "model gain does not fall below 1 by 100 GHz" }
    }
    set lo $f; set hi $f2; set plo $ph
    for {set k 0} {$k < 40 && $hi / $lo > 1.002} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        lassign [apply $at $resp $args $mid] mm pm
        set pmid [apply $unwrap $plo $pm]
        if {$mm >= 1.0} { set lo $mid; set plo $pmid } else { set hi $mid }
    }
    return [dict create gain_db [expr {20 * log10($a0)}] gbw $lo pm [expr {180.0 + $plo - $ph0}]]
}

# Stamp a MOS small-signal model into a circuit dict: d g s nodes (bulk at a
# rail, AC ground), op from tame::size::op.
proc tame::size::stamp_mos {cktVar d g s op} {
    upvar $cktVar ckt
    dict with op {}
    dict lappend ckt vccs [list $d $s $g $s $gm] [list $d $s 0 $s $gmb]
    dict lappend ckt cccs [list $d $s $g $s $cm]
    dict lappend ckt g [list $d $s $gds]
    dict lappend ckt c [list $g $s $cgs] [list $g $d $cgd] [list $g 0 $cgb] \
        [list $d 0 $cdb] [list $s 0 $csb]
}

# A segmented resistor a-b (nseg segments of lseg) as two sections with a
# middle node: R/2 each, the substrate capacitance C/4, C/2, C/4 (the
# distributed line to second order, which is what its phase needs).
proc tame::size::stamp_res {cktVar a b mid nseg lseg} {
    upvar $cktVar ckt
    set r [expr {$nseg * [rseg $lseg]}]
    set c [expr {$nseg * [rseg_cap $lseg]}]
    dict lappend ckt nodes $mid
    dict lappend ckt g [list $a $mid [expr {2.0 / $r}]] [list $mid $b [expr {2.0 / $r}]]
    dict lappend ckt c [list $a 0 [expr {$c / 4}]] [list $mid 0 [expr {$c / 2}]] [list $b 0 [expr {$c / 4}]]
}

# The loop of the block's configuration, broken at the output: the test
# source vt drives the feedback network into inn (a node of the model), the
# output is loaded by the network's resistance; the loop gain is -v(out).
# mode open: inp/inn driven differentially (the open-loop gain A); loop: the
# real configuration; loop1: unity feedback.
proc tame::size::stamp_feedback {cktVar spec mode} {
    upvar $cktVar ckt
    lassign [feedback $spec] beta rfb
    # loop1: the loop at unity feedback (R1 = 0, R2 = rfb), where the phase
    # margin is held
    if {$mode eq "loop1"} { set beta 1.0 }
    if {$rfb > 0} { dict lappend ckt g [list out 0 [expr {1.0 / $rfb}]] }
    if {$mode eq "open"} {
        dict set ckt inputs {inp 0.5 inn -0.5}
        return
    }
    if {$rfb > 0} {
        set r1 [expr {$rfb * (1.0 - $beta)}]
        set r2 [expr {$rfb * $beta}]
        dict set ckt inputs {inp 0.0 vt 1.0}
        dict lappend ckt nodes inn
        dict lappend ckt g [list vt inn [expr {1.0 / max($r1, 1e-3)}]] [list inn 0 [expr {1.0 / $r2}]]
    } else {
        dict set ckt inputs {inp 0.0 inn 1.0}
    }
}

# Figures of a block's small-signal model: gain and GBW of A (open mode),
# PM of the loop (loop mode, T = -v(out)).
proc tame::size::model_figures {modeler args} {
    set fa [figures_of [list {ckt w} {
        lassign [dict get [solve $ckt $w] out] re im
        return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
    } ::tame::size] [{*}$modeler {*}$args open]]
    lassign [feedback [lindex $args 0]] beta rfb
    if {$rfb == 0} {
        # Unity feedback by a wire into a gate: the loop gain is A itself
        # (to the pair's common-mode rejection).
        set lp [{*}$modeler {*}$args open]
        set sign 1.0
        dict set fa loop_ugf [dict get $fa gbw]
        dict set fa loop_gain_db [dict get $fa gain_db]
    } else {
        set lp [{*}$modeler {*}$args loop]
        set sign -1.0
        set loopfig [list {ckt w} {
            lassign [dict get [solve $ckt $w] out] re im
            return [list [expr {hypot($re, $im)}] [expr {atan2(-$im, -$re)}]]
        } ::tame::size]
        set fl [figures_of $loopfig $lp]
        # the phase margin at unity feedback (R1 = 0, the divider's R2 as
        # the load), the worst of every divider ratio, as the bench holds it
        set f1 [figures_of $loopfig [{*}$modeler {*}$args loop1]]
        dict set fa pm [dict get $f1 pm]
        dict set fa loop_ugf [dict get $fl gbw]
        dict set fa loop_gain_db [dict get $fl gain_db]
    }
    # Closed-loop -3 dB frequency: |T/(1+T)| falls to 0.707 of its DC value
    # (bisection in log f from a decade below the loop's crossing).
    variable pi
    set cl {{ckt sign f} {
        upvar pi pi
        lassign [dict get [tame::size::solve $ckt [expr {2 * $pi * $f}]] out] re im
        set re [expr {$sign * $re}]; set im [expr {$sign * $im}]
        set dr [expr {1.0 + $re}]
        return [expr {hypot($re, $im) / hypot($dr, $im)}]
    }}
    set f0 [dict get $fa loop_ugf]
    set lo [expr {$f0 / 10}]; set hi [expr {$f0 * 10}]
    set ref [expr {[apply $cl $lp $sign $lo] * sqrt(0.5)}]
    for {set k 0} {$k < 25 && $hi / $lo > 1.01} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[apply $cl $lp $sign $mid] >= $ref} { set lo $mid } else { set hi $mid }
    }
    dict set fa f3db $lo
    return $fa
}

# The input pair at an input common mode vcm with its drains at vdrain:
# returns {vtail op} (the tail node solved from the pair's VGS with its body
# effect). Used for the ICMR ends, where only the pair moves.
proc tame::size::pair_at {d1 corner temp vcm vdrain} {
    set vt 0.2
    for {set k 0} {$k < 3} {incr k} {
        set o1 [op $d1 $corner $temp [expr {max(0.05, $vdrain - $vt)}] $vt]
        set vt [expr {max(0.02, $vcm - [dict get $o1 vgs])}]
    }
    return [list $vt $o1]
}

# The slew figure as the bench measures it: the 20-80 % rate of the
# output for an input step of 'step' (the spec's) in the block's closed
# loop. A small step is partly linear: a first-order edge takes
# ln(4)/(2 pi f3db) from 20 to 80 % (f3db the closed loop's -3 dB frequency
# from the small-signal model), so the rate is at most
# 0.6 step 2 pi f3db / ln(4); the large-signal slew sr bounds it too. The
# two limits combine as a 4-norm (1/r^4 = 1/sr^4 + 1/lin^4): where they are
# equal an edge is partly slewing, partly settling.
proc tame::size::step_rate {spec sr f3db} {
    variable pi
    if {![dict exists $spec step]} { return $sr }
    set lin [expr {0.6 * [dict get $spec step] * 2.0 * $pi * $f3db / log(4.0)}]
    return [expr {1.0 / pow(pow($sr, -4) + pow($lin, -4), 0.25)}]
}

# ---------------------------------------------------------------- checks

# Input pair device and its gm/ID: the regular nfet at the lowest gm/ID
# whose VGS at the slow cold corner (body effect from the tail's voltage
# included) plus the tail's vdsat and margin fit under icmr_lo; else higher
# gm/ID (weaker inversion, lower VGS), else the lvt nfet.
proc tame::size::pair_device {spec lp lb g0 gbias} {
    variable vmargin
    set pt [point nfet_01v8 ss -20 $lb 0 0.2 -gmid $gbias]
    set vlo [dict get $spec icmr_lo]
    set best 99
    foreach dev {nfet_01v8 nfet_01v8_lvt} {
        foreach l [lsort -real -unique [list $lp 1 2]] {
            if {$l < $lp} continue
            foreach g [lsort -real -unique [list $g0 17 19 21]] {
                if {$g < $g0} continue
                set vt 0.1
                for {set k 0} {$k < 3} {incr k} {
                    set p1 [point $dev ss -20 $l $vt 0.5 -gmid $g]
                    set vt [expr {max(0.0, $vlo - [dict get $p1 vgs])}]
                }
                set need [expr {[dict get $p1 vgs] + [dict get $pt vdsat] + $vmargin}]
                if {$need <= $vlo} { return [list $dev $g $l] }
                set best [expr {min($best, $need)}]
            }
        }
    }
    infeasible $spec icmr_lo [format "an nmos pair needs its input at %.2f V or more at ss -20 C (VGS of nfet_01v8_lvt at L = 2 um, gm/ID 21, plus the tail's vdsat and %.0f mV); nearest feasible icmr_lo %.2f" \
        $best [expr {$vmargin * 1000}] [expr {ceil($best * 100) / 100.0}]]
}


# One-line failure for a spec figure that no design of this topology meets.
proc tame::size::infeasible {spec key msg} {
    tame::spec::fail $spec $key "infeasible: $msg"
}

# Checks every sizer makes on a spec before it starts (figures that no
# amplifier at this supply can meet, or that contradict each other).
proc tame::size::check_spec {spec} {
    set vdd [dict get $spec supply]
    # The 1.8 V devices are rated to 1.95 V (1.8 V + 8 %).
    if {$vdd > 1.95} { tame::spec::fail $spec supply "[tame::units::format $vdd]V exceeds the 1.8 V devices' rating (1.95 V)" }
    if {$vdd < 1.2} { tame::spec::fail $spec supply "[tame::units::format $vdd]V is too low for a two-transistor stack of 1.8 V devices (at least 1.2 V)" }
    foreach {lo hi what} {swing_lo swing_hi "output swing" icmr_lo icmr_hi "input common-mode range"} {
        if {[dict get $spec $lo] >= [dict get $spec $hi]} {
            tame::spec::fail $spec $hi "$what is empty: $hi [dict get $spec $hi] is not above $lo [dict get $spec $lo]"
        }
        if {[dict get $spec $hi] > $vdd} {
            tame::spec::fail $spec $hi "[dict get $spec $hi] V is above the supply ($vdd V)"
        }
    }
    set v [dict get $spec vout_dc]
    if {$v < [dict get $spec swing_lo] || $v > [dict get $spec swing_hi]} {
        tame::spec::fail $spec vout_dc "$v V is outside the output swing [dict get $spec swing_lo]..[dict get $spec swing_hi] V"
    }
    if {[dict get $spec pm] >= 90} {
        infeasible $spec pm "phase margin [dict get $spec pm] deg: an amplifier with a dominant pole and any further pole has less than 90 deg (nearest feasible 85)"
    }
    if {[dict get $spec ibias] >= [dict get $spec imax]} {
        tame::spec::fail $spec ibias "bias current [tame::units::format [dict get $spec ibias]]A is not below imax [tame::units::format [dict get $spec imax]]A"
    }
    if {[dict get $spec config] eq "follower"} {
        if {[dict get $spec icmr_lo] > [dict get $spec swing_lo] + 1e-9 || [dict get $spec icmr_hi] < [dict get $spec swing_hi] - 1e-9} {
            tame::spec::fail $spec icmr_lo "a follower's input range must cover its output swing ([dict get $spec swing_lo]..[dict get $spec swing_hi] V)"
        }
    }
    if {[dict exists $spec settle_time]} {
        foreach k {settle_tol step} {
            if {![dict exists $spec $k]} {
                tame::spec::fail $spec settle_time "a settling requirement needs '$k' too ([lindex [dict get $tame::spec::keys $k] 1])"
            }
        }
    }
    if {[dict exists $spec settle_tol] && [dict get $spec settle_tol] >= 1} {
        tame::spec::fail $spec settle_tol "settling tolerance [dict get $spec settle_tol] must be a fraction below 1"
    }
}

# The GBW a settling requirement needs (closed loop of gain 1/beta): a step
# of 'step' first slews at 'slew' (if larger than the linear range), then
# settles to tol with the closed-loop time constant. For a two-pole loop with
# phase margin pm the slowest mode's rate is taken as 2 pi GBW beta k(pm),
# k = 0.75 at 60 deg (1 at 76 deg, critically damped), by hand from the
# standard second-order settling envelope.
proc tame::size::gbw_for_settling {spec} {
    variable pi
    if {![dict exists $spec settle_time]} { return 0 }
    set beta [expr {[dict exists $spec gain_cl] ? 1.0 / [dict get $spec gain_cl] : 1.0}]
    set tol [expr {[dict exists $spec settle_tol] ? [dict get $spec settle_tol] : 0.01}]
    set step [expr {[dict exists $spec step] ? [dict get $spec step] : 0.1}]
    set tslew [expr {$step / [dict get $spec slew]}]
    set tlin [expr {[dict get $spec settle_time] - 0.5 * $tslew}]
    if {$tlin <= 0} {
        tame::spec::fail $spec settle_time "settling in [tame::units::format [dict get $spec settle_time]]s leaves no time after slewing [tame::units::format $step]V at [tame::units::format [dict get $spec slew]]V/s"
    }
    return [expr {log(1.0 / $tol) / (2 * $pi * $beta * 0.75 * $tlin)}]
}

# ---------------------------------------------------------------- corners

# The margins a prediction keeps over the spec so that simulation, which the
# model tracks to about 1 dB, 5 % and 3 deg, still passes.
proc tame::size::need {spec what} {
    switch -- $what {
        gain_db { return [expr {[dict get $spec gain_db] + 1.5}] }
        gbw     { return [expr {[dict get $spec gbw] * 1.06}] }
        pm      { return [expr {[dict get $spec pm] + 3.0 + $tame::size::layout_pm}] }
        slew    { return [expr {[dict get $spec slew] * 1.1}] }
    }
}

proc tame::size::figure_text {what v} {
    switch -- $what {
        gain_db { return [format "%.1f dB" $v] }
        gbw     { return "[fmt $v]Hz" }
        pm      { return [format "%.1f deg" $v] }
        slew    { return "[fmt $v]V/s" }
        default { return [format "%.3f V" $v] }
    }
}

# Predict a design at every check corner with its topology's evaluate proc.
# Returns dict figures (corner -> figures), short (list of what need got for
# the worst shortfall of each figure), worst_WHAT (the corner).
proc tame::size::check_corners {d} {
    variable corners
    set spec [dict get $d spec]
    set figs [dict create]
    set worst [dict create]
    foreach {c t} $corners {
        set f [tame::size::[dict get $d ns]::evaluate $d $c $t]
        dict set figs "$c $t" $f
        foreach {what sense} {gain_db min gbw min pm min slew min icmr_lo max icmr_hi min swing_lo max swing_hi min} {
            set v [dict get $f $what]
            if {![dict exists $worst $what]
                || ($sense eq "min" && $v < [lindex [dict get $worst $what] 0])
                || ($sense eq "max" && $v > [lindex [dict get $worst $what] 0])} {
                dict set worst $what [list $v "$c $t"]
            }
        }
    }
    set out [dict create figures $figs short {}]
    foreach what {gain_db gbw pm slew} {
        lassign [dict get $worst $what] v where
        dict set out worst_$what $where
        set n [need $spec $what]
        if {$v < $n} { dict lappend out short $what $n $v }
    }
    # Headroom: the ranges the design reaches must cover the spec's.
    foreach {what sense} {icmr_lo max icmr_hi min swing_lo max swing_hi min} {
        lassign [dict get $worst $what] v where
        dict set out worst_$what $where
        set s [dict get $spec $what]
        if {($sense eq "max" && $v > $s) || ($sense eq "min" && $v < $s)} {
            dict lappend out headroom $what $s $v $where
        }
    }
    return $out
}

# The sizing rounds every topology shares: design at tt 27 for the targets,
# predict at the corners, raise what fell short (gain: the next set of
# lengths; GBW, PM, slew: the target by the ratio it missed) and again,
# at most 8 rounds, each recorded in the design. A design that cannot be
# found within imax, or headroom no length fixes, is an infeasible spec.
proc tame::size::iterate {spec lsets tgt designer} {
    set set_i 0
    set rounds {}
    set short {}
    for {set round 1} {$round <= 8} {incr round} {
        set ls [lindex $lsets $set_i]
        if {[catch {{*}$designer $spec $ls $tgt} d opts]} {
            if {[lindex $d 0] ne "nodesign"} { return -options $opts $d }
            # Longer devices for gain that no longer fit the current budget:
            # the gain is what is infeasible, at the best design found.
            if {[info exists best_gain]} {
                lassign $best_gain g where lsg
                infeasible $spec gain_db [format "the best design within imax reaches %.1f dB at %s (lengths %s; longer devices need more than imax %sA for the GBW); nearest feasible gain_db %.0f" \
                    $g $where $lsg [fmt [dict get $spec imax]] [expr {floor($g - 1.5)}]]
            }
            no_design $spec $lsets $set_i $tgt $designer
        }
        set chk [check_corners $d]
        set short [dict get $chk short]
        lappend rounds [dict create round $round lengths $ls targets $tgt short $short]
        dict set d rounds $rounds
        dict set d corners [dict get $chk figures]
        dict set d worst [dict filter $chk key worst_*]
        if {[dict exists $chk headroom]} {
            lassign [dict get $chk headroom] what s v where
            set dir [expr {[string match *_lo $what] ? "down to" : "up to"}]
            infeasible $spec $what [format "the %s reaches only %s %.2f V at %s (spec %.2f V); nearest feasible %s %.2f" \
                [expr {[string match icmr* $what] ? "input common mode" : "output"}] $dir $v $where $s $what \
                [expr {[string match *_lo $what] ? ceil($v * 100) / 100.0 : floor($v * 100) / 100.0}]]
        }
        if {![llength $short]} { return $d }
        set changed 0
        foreach {what need got} $short {
            switch -- $what {
                gain_db {
                    if {![info exists best_gain] || $got > [lindex $best_gain 0]} {
                        set best_gain [list $got [dict get $chk worst_gain_db] [dict get $d lengths]]
                    }
                    if {$set_i < [llength $lsets] - 1} { incr set_i; set changed 1 }
                }
                gbw  { dict set tgt gbw [expr {[dict get $tgt gbw] * max(1.04, 1.01 * $need / $got)}]; set changed 1 }
                pm   { dict set tgt pm [expr {[dict get $tgt pm] + max(1.5, $need - $got + 0.5)}]; set changed 1 }
                slew {
                    # the measured rate is part slew, part bandwidth: raise both
                    set k [expr {max(1.04, 1.01 * $need / $got)}]
                    dict set tgt slew [expr {[dict get $tgt slew] * $k}]
                    dict set tgt gbw [expr {[dict get $tgt gbw] * $k}]
                    set changed 1
                }
            }
        }
        if {!$changed} break
    }
    lassign $short what need got
    infeasible $spec $what [format "the best design reaches %s at %s (spec with model margin %s)" \
        [figure_text $what $got] [dict get $chk worst_$what] [figure_text $what $need]]
}

# No design within imax: say what the GBW would cost and which GBW fits.
proc tame::size::no_design {spec lsets set_i tgt designer} {
    set ls [lindex $lsets $set_i]
    set imax [dict get $spec imax]
    set costs ""
    if {![catch {{*}$designer [dict replace $spec imax 20e-3] $ls $tgt} d]} {
        set costs "needs [fmt [dict get $d itotal]]A at tt 27 C, "
    }
    # Highest GBW within imax (bisection on the spec's GBW).
    set lo 0; set hi [dict get $spec gbw]
    for {set k 0} {$k < 10} {incr k} {
        set mid [expr {$lo > 0 ? sqrt($lo * $hi) : $hi / 4}]
        set t2 [dict replace $tgt gbw [expr {$mid * [dict get $tgt gbw] / [dict get $spec gbw]}]]
        if {[catch {{*}$designer $spec $ls $t2}]} { set hi $mid } else { set lo $mid }
        if {$lo > 0 && $hi / $lo < 1.05} break
    }
    set near [expr {$lo > 0 ? "nearest feasible gbw [fmt $lo]Hz" : "no GBW fits: raise imax or ibias"}]
    infeasible $spec gbw [format "GBW %sHz at %.0f deg into %sF %sabove imax %sA; %s" \
        [fmt [dict get $spec gbw]] [dict get $spec pm] [fmt [dict get $spec cload]] $costs [fmt $imax] $near]
}

# Format helpers for reports.
proc tame::size::fmt {v {digits 3}} { return [tame::units::format $v $digits] }

# ---------------------------------------------------------------- driver

# Read the gm/ID tables of the devices the sizers use at every check
# corner: file reading, not sizing, so the command line times it apart
# (about 0.8 s cold, 0.1 s warm, against a few tenths for the equations).
proc tame::size::preload {} {
    variable corners
    foreach dev {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
        foreach {c t} $corners { tame::gmid::load $dev $c $t }
    }
}

# Read a spec file, check it, size it with its topology's sizer.
proc tame::size::run {file} {
    set spec [tame::spec::read $file]
    set base [file rootname [file tail $file]]
    if {[dict get $spec name] ne $base} {
        tame::spec::fail $spec name "'[dict get $spec name]' differs from the file name '$base' (blocks/NAME/ follows the name)"
    }
    check_spec $spec
    switch -- [dict get $spec input_pair] {
        pmos {
            tame::spec::fail $spec input_pair "pmos input pairs are not sized: at 1.8 V the pfet's VSG (1.0-1.2 V at ss -20 C) leaves an input range of 0..0.5 V, below every amplifier of the loop; use nmos"
        }
    }
    set ns [dict get {miller miller folded_cascode fc} [dict get $spec topology]]
    set gmin [gbw_for_settling $spec]
    if {[dict get $spec gbw] < $gmin} {
        tame::spec::fail $spec gbw [format "%sHz is below the %sHz that settling to %g %% in %ss needs (step %sV at slew %sV/s); nearest consistent gbw %sHz" \
            [fmt [dict get $spec gbw]] [fmt $gmin] [expr {100 * [dict get $spec settle_tol]}] [fmt [dict get $spec settle_time]] \
            [fmt [dict get $spec step]] [fmt [dict get $spec slew]] [fmt [expr {ceil($gmin / 1e5) * 1e5}]]]
    }
    set d [${ns}::size $spec]
    dict set d topology [dict get $spec topology]
    return $d
}

proc tame::size::summary {d dt {dtload {}}} {
    set f [dict get $d corners "tt 27"]
    set wc [dict get $d corners]
    set mins [dict create]
    foreach k {gain_db gbw pm} {
        dict set mins $k [tcl::mathfunc::min {*}[lmap {c v} $wc {dict get $v $k}]]
    }
    set load [expr {$dtload eq "" ? "" : [format " (tables read in %.2f s)" $dtload]}]
    return [format "tame size: %s (%s) sized in %.2f s%s: predicted tt 27 C gain %.1f dB, GBW %sHz, PM %.1f deg, %sA; worst corner gain %.1f dB, GBW %sHz, PM %.1f deg" \
        [dict get $d block] [dict get $d topology] $dt $load [dict get $f gain_db] [fmt [dict get $f gbw]] [dict get $f pm] \
        [fmt [dict get $d itotal]] [dict get $mins gain_db] [fmt [dict get $mins gbw]] [dict get $mins pm]]
}

# Simulate a written block at tt 27 C with the bench writer's measure.
proc tame::size::simulate {d dir} {
    if {[info commands ::tame::bench::measure] eq ""} {
        tame::fail "-sim needs the bench writer (tame::bench::measure), which this checkout does not have"
    }
    return [tame::bench::measure $dir [dict get $d spec] tt 27 {gain_db gbw pm}]
}

# Predicted against simulated at tt 27 C: the figures outside tolerance.
proc tame::size::compare {d sim} {
    set p [dict get $d corners "tt 27"]
    set bad {}
    set dg [expr {[dict get $p gain_db] - [dict get $sim gain_db]}]
    if {abs($dg) > 3} { lappend bad [format "gain predicted %.1f dB, simulated %.1f dB" [dict get $p gain_db] [dict get $sim gain_db]] }
    set rg [expr {[dict get $p gbw] / [dict get $sim gbw] - 1}]
    if {abs($rg) > 0.10} { lappend bad [format "GBW predicted %sHz, simulated %sHz (%+.0f %%)" [fmt [dict get $p gbw]] [fmt [dict get $sim gbw]] [expr {100 * $rg}]] }
    set dp [expr {[dict get $p pm] - [dict get $sim pm]}]
    if {abs($dp) > 5} { lappend bad [format "PM predicted %.1f deg, simulated %.1f deg" [dict get $p pm] [dict get $sim pm]] }
    return $bad
}
