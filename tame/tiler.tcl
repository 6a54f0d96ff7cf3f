# tame/tiler.tcl -- tile a block's layout from its plan (blocks/NAME/NAME.plan,
# docs/interfaces.md) with the hand-drawn leaf geometry of cells/lib.tcl.
#
# The tiler runs in plain tclsh.  It reads the plan, derives the placement
# from the finger counts alone, and writes a Magic Tcl script
# (build/layout/NAME/NAME.tcl) made of tame::cells::rect / pin / ring_draw /
# res_draw / mim_draw calls; Magic runs that script to make NAME.mag.
#
# Floor plan (bottom to top, all flat in one cell):
#   - one row per transistor group: every member's fingers on one diffusion
#     in 2-finger units (S g D g S) that share their sources; unit order
#     common-centroid (mirror-symmetric, ABBA), interdigitated (ABAB) or a
#     mirror-symmetric array; nd dummy fingers at each end with gate on the
#     bulk and diffusions on the row's source net; a guard ring = bulk tap.
#     Gates of a unit join in a poly bridge over its drain; met1 stubs take
#     gates up to met2 tracks above the diffusion, drains down to met2
#     tracks below it (one track per net).
#   - one row per resistor: res_high_po segments in series (met1 straps),
#     nd dummy segments at each end tied to a p+ ring.
#   - one row per capacitor: nx x ny abutted MiM tiles (met3 bottom plate,
#     met4 top plate), joined to met2 by via2/via3 outside the array.
#   - a routing channel on the left: one vertical met1 trunk per net; every
#     met2 track runs left to its net's trunk and drops a via1 there.  The
#     block pins are the trunks (ports).  met3/met4 only in the MiM rows.
#   - a p+ guard ring (vss) around the whole block.
#   - shielded nets (the plan's 'shield' list, else shield.tcl beside the
#     plan: tame::tiler::shield_nets): the net's trunk is flanked by two vss
#     met1 trunks in slots of their own, and each of its met2 tracks is
#     covered by a vss met3 stripe tied to the left flank (via2 + via1).
namespace eval tame::tiler {
    # Geometry of the tiler's own routing (µm; rule in the comment).
    variable T
    array set T {
        sd      0.36
        th      0.44
        tsp     0.30
        v1      0.26
        v1pad   0.38
        m1w     0.23
        trw     0.50
        trp     1.00
        rowgap  1.40
        margin  1.00
        capgap  1.00
    }
    # sd    S/D region width (licon.11 + licon.1 + licon.11 = 0.28, as cells/lib)
    # th    met2 track height: via1 0.26 + 2 x 0.09 (met2 encloses via1 0.085, via.5a)
    # tsp   met2 track spacing (met2.2 0.14; wider for less coupling)
    # v1pad met1 pad under a via1: 0.26 + 2 x 0.06 (via.5a)
    # m1w   met1 stripe over a 0.17 mcon: 0.17 + 2 x 0.03 (m1.4)
    # trw   trunk (met1) width; trp trunk pitch
    # rowgap between row boxes: >= nwell.2a 1.27 for two n-well rows
    # margin block ring to its contents (nwell to p+ tap, poly to tap)
    variable geo ""
    variable items {}
    variable plan_file ""
}

# ---------------------------------------------------------------- plan

# Line of the first occurrence of a word in the plan file (for messages).
proc tame::tiler::line_of {file word} {
    if {![file readable $file]} { return 0 }
    set lines [split [tame::slurp $file] \n]
    set w [string map {. \\.} $word]
    # the line that defines the key (the word first on its line), else the
    # first line that mentions it
    foreach re [list "^\\s*${w}\\s" "(^|\[\\s\{\])${w}(\[\\s\}\]|\$)"] {
        set n 0
        foreach l $lines {
            incr n
            if {[regexp {^\s*#} $l]} continue
            if {[regexp $re $l]} { return $n }
        }
    }
    return 0
}

proc tame::tiler::bad {file word msg} {
    set n [line_of $file $word]
    tame::fail "$file:$n: key '$word': $msg"
}

proc tame::tiler::num {file word v {min 0}} {
    if {![string is double -strict $v] || $v <= $min} {
        bad $file $word "expected a number > $min, got '$v'"
    }
    return $v
}

proc tame::tiler::int {file word v {min 1}} {
    if {![string is integer -strict $v] || $v < $min} {
        bad $file $word "expected an integer >= $min, got '$v'"
    }
    return $v
}

proc tame::tiler::need_keys {file word d keys} {
    if {[catch {dict size $d}]} { bad $file $word "not a dict" }
    foreach k $keys {
        if {![dict exists $d $k]} { bad $file $word "missing '$k'" }
    }
}

# Read and check a plan.  Returns the plan dict with, per group, the derived
# row record (see row_spec).  Every error names file, line and key.
proc tame::tiler::read_plan {file} {
    if {![file readable $file]} { tame::fail "$file: plan not found" }
    set text [tame::slurp $file]
    # '#' comment lines are allowed in a plan file
    set body [join [lmap l [split $text \n] {
        expr {[regexp {^\s*#} $l] ? "" : $l}
    }] \n]
    if {[catch {dict size $body}]} { tame::fail "$file:1: not a Tcl dict" }
    need_keys $file block $body {block devices groups}
    set name [dict get $body block]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { bad $file block "block name '$name' is not a lower-case identifier" }
    foreach k {caps resistors} { if {![dict exists $body $k]} { dict set body $k {} } }
    set devs [dict get $body devices]
    if {[catch {dict size $devs}]} { bad $file devices "not a dict" }
    set models [dict keys [tame::tiler::mos_layers]]
    dict for {dn d} $devs {
        need_keys $file $dn $d {model nets wf l nf}
        if {[dict get $d model] ni $models} { bad $file $dn "model '[dict get $d model]' is not one of: $models" }
        need_keys $file $dn [dict get $d nets] {d g s b}
        num $file $dn [dict get $d wf] 0.419
        num $file $dn [dict get $d l] 0.149
        int $file $dn [dict get $d nf]
        if {![dict exists $d role]} { dict set devs $dn role "" }
    }
    # groups: members exist, share model/wf/l/s/b, even finger counts
    set grouped {}
    set groups [dict get $body groups]
    if {[catch {dict size $groups}]} { bad $file groups "not a dict" }
    dict for {gn g} $groups {
        need_keys $file $gn $g {style members}
        if {[dict get $g style] ni {common_centroid interdigitated array}} {
            bad $file $gn "style '[dict get $g style]' is not one of: common_centroid interdigitated array"
        }
        if {![dict exists $g dummies]} { dict set groups $gn dummies 0 }
        int $file $gn [dict get $groups $gn dummies] 0
        if {[dict get $groups $gn dummies] % 2} {
            bad $file $gn "dummies [dict get $groups $gn dummies] is odd: a row has half of them at each end"
        }
        if {![llength [dict get $g members]]} { bad $file $gn "no members" }
        set ref ""
        foreach m [dict get $g members] {
            if {![dict exists $devs $m]} { bad $file $gn "member '$m' is not a device" }
            if {$m in $grouped} { bad $file $m "device in two groups" }
            lappend grouped $m
            set d [dict get $devs $m]
            if {[dict get $d role] eq "dummy"} { bad $file $m "a dummy cannot be a group member" }
            if {[dict get $d nf] % 2 && [dict get $g style] eq "common_centroid"} {
                bad $file $m "nf [dict get $d nf] is odd in common-centroid group $gn (docs/interfaces.md: even)"
            }
            set key [list [dict get $d model] [dict get $d wf] [dict get $d l] [dict get $d nets b]]
            if {$ref eq ""} { set ref $key } elseif {$key ne $ref} {
                bad $file $m "group $gn members must share model, wf, l and bulk ($ref vs $key)"
            }
        }
    }
    # devices outside any group become one-device rows; dummies are checked
    dict for {dn d} $devs {
        if {[dict get $d role] eq "dummy"} continue
        if {$dn ni $grouped} {
            if {[dict exists $d group] && [dict exists $groups [dict get $d group]]} {
                bad $file $dn "device is not a member of its group [dict get $d group]"
            }
            dict set groups $dn [dict create style array members [list $dn] dummies 0]
            lappend grouped $dn
        }
    }
    dict set body groups $groups
    dict set body devices $devs
    variable plan_file $file
    # Dummies listed in the plan (top-level 'dummies' dict, or devices with
    # role dummy) must be what the rows draw: per group, 'dummies' fingers,
    # half at each end, gate and bulk on the row's bulk, both diffusions on
    # the net of the inner neighbour (tame::tiler::dummy_nets).
    set listed [dict create]
    if {[dict exists $body dummies]} {
        if {[catch {dict size [dict get $body dummies]}]} { bad $file dummies "not a dict" }
        dict for {dn d} [dict get $body dummies] { dict set listed $dn $d }
    }
    dict for {dn d} $devs {
        if {[dict get $d role] eq "dummy"} { dict set listed $dn $d }
    }
    set have [dict create]
    dict for {dn d} $listed {
        need_keys $file $dn $d {group nets}
        need_keys $file $dn [dict get $d nets] {d g s b}
        set gn [dict get $d group]
        if {![dict exists $groups $gn]} { bad $file $dn "dummy names no group of the plan ('$gn')" }
        set m0 [dict get $devs [lindex [dict get $groups $gn members] 0]]
        foreach k {wf l} {
            if {[dict exists $d $k] && abs([dict get $d $k] - [dict get $m0 $k]) > 1e-9} {
                bad $file $dn "dummy $k [dict get $d $k] differs from its group's [dict get $m0 $k]"
            }
        }
        set nf [expr {[dict exists $d nf] ? [dict get $d nf] : 1}]
        set n [dict get $d nets]
        dict lappend have $gn [list $dn [dict get $n d] [dict get $n g] [dict get $n s] [dict get $n b] $nf]
    }
    dict for {gn g} $groups {
        if {![dict exists $have $gn]} continue
        set want [dummy_nets [dict create groups $groups devices $devs] $gn]
        set B [dict get $devs [lindex [dict get $g members] 0] nets b]
        set got {}
        foreach x [dict get $have $gn] {
            lassign $x dn dd gg ss bb nf
            if {$gg ne $B || $bb ne $B} { bad $file $dn "dummy gate and bulk must be on the row's bulk '$B' (gate '$gg', bulk '$bb')" }
            if {$dd ne $ss} { bad $file $dn "dummy drain '$dd' and source '$ss' differ: both diffusions are on one net" }
            for {set i 0} {$i < $nf} {incr i} { lappend got $dd }
        }
        if {[lsort $got] ne [lsort $want]} {
            bad $file $gn "the plan's dummies of $gn sit on {[lsort $got]}, the row draws them on {[lsort $want]} (half at each end, on the inner neighbour's net)"
        }
    }
    # capacitors
    dict for {cn c} [dict get $body caps] {
        need_keys $file $cn $c {model side count nets}
        if {[dict get $c model] ne "cap_mim_m3_1"} { bad $file $cn "model must be cap_mim_m3_1" }
        set s [num $file $cn [dict get $c side] 0]
        if {$s < 2.0 || $s > 30.0} { bad $file $cn "side $s outside 2 .. 30 um" }
        int $file $cn [dict get $c count]
        need_keys $file $cn [dict get $c nets] {a b}
    }
    # resistors
    dict for {rn r} [dict get $body resistors] {
        need_keys $file $rn $r {model lseg nseg nets}
        if {![regexp {^res_high_po_(\d)p(\d+)$} [dict get $r model] - a b]} {
            bad $file $rn "model '[dict get $r model]' is not res_high_po_<w>"
        }
        set w $a.$b
        if {[dict exists $r w] && abs([dict get $r w] - $w) > 1e-6} { bad $file $rn "w [dict get $r w] does not match model [dict get $r model]" }
        dict set body resistors $rn w $w
        set ls [num $file $rn [dict get $r lseg] 0]
        # the drawn body is lseg - 0.16 (Magic extracts drawn + 0.16)
        if {$ls - 0.16 < 0.5 - 1e-9} { bad $file $rn "lseg $ls < 0.66 (drawn body >= 0.5)" }
        int $file $rn [dict get $r nseg]
        if {![dict exists $r dummies]} { dict set body resistors $rn dummies 0 }
        int $file $rn [dict get $body resistors $rn dummies] 0
        if {[dict get $body resistors $rn dummies] % 2} { bad $file $rn "dummies must be even: half at each end of the array" }
        need_keys $file $rn [dict get $r nets] {a b}
        if {![dict exists $r body]} { dict set body resistors $rn body vss }
    }
    return $body
}

# device -> {diff contact gate-layer ring-type}; the one table is cells/lib's
proc tame::tiler::mos_layers {} {
    geo_init
    variable geo
    return [$geo eval tame::cells::mos_types]
}

# ---------------------------------------------------------------- geometry
# cells/lib.tcl evaluated in a child interpreter whose Magic commands do
# nothing: the tiler gets the bounding boxes of lib calls without Magic.
proc tame::tiler::geo_init {} {
    variable geo
    if {$geo ne "" && [interp exists $geo]} return
    set geo [interp create]
    foreach c {box paint label port} { $geo eval [list proc $c args {}] }
    $geo eval [list source [tame::path cells lib.tcl]]
}

proc tame::tiler::g {v} { return [expr {round($v / 0.005) * 0.005}] }

# Items: {rect layer x1 y1 x2 y2} {pin name layer x1 y1 x2 y2 class use}
#        {ring params} {res params x0 y0} {mim params x0 y0}
proc tame::tiler::add {args} { variable items; lappend items $args }

proc tame::tiler::rect {layer x1 y1 x2 y2} {
    add rect $layer [g $x1] [g $y1] [g $x2] [g $y2]
}

# Run a lib draw proc in the geometry interpreter (for its result) and keep
# the call as an item for the script.
proc tame::tiler::lib_call {kind params args} {
    variable geo
    geo_init
    add $kind $params {*}$args
    return [$geo eval [list tame::cells::${kind}_draw $params {*}$args]]
}

# A via1 at (cx, cy) with a met1 pad under it; met2 comes from the caller.
proc tame::tiler::via1 {cx cy} {
    variable T
    set h [expr {$T(v1)/2.0}]; set p [expr {$T(v1pad)/2.0}]
    rect metal1 [expr {$cx-$p}] [expr {$cy-$p}] [expr {$cx+$p}] [expr {$cy+$p}]
    rect via1 [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
}

# A via1 on a row's track, remembered so that close pads can be joined.
proc tame::tiler::padvia {cx cy key} {
    variable pads
    lappend pads [list $cx $cy $key]
    via1 $cx $cy
}

# li -> met1 contact (mcon 0.17) with a met1 pad enclosing it.
proc tame::tiler::mcon {cx cy} {
    rect viali [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
    rect metal1 [expr {$cx-0.115}] [expr {$cy-0.145}] [expr {$cx+0.115}] [expr {$cy+0.145}]
}

# ---------------------------------------------------------------- unit order

# Spread counts over a sequence (Bresenham): {A 2 B 2} -> A B A B.
proc tame::tiler::spread {counts} {
    set n 0
    dict for {k c} $counts { incr n $c }
    set seq {}
    set placed [dict map {k c} $counts {set c 0}]
    for {set t 1} {$t <= $n} {incr t} {
        set best ""; set bv -1e9
        dict for {k c} $counts {
            if {[dict get $placed $k] >= $c} continue
            set v [expr {double($c) * $t / $n - [dict get $placed $k]}]
            if {$v > $bv + 1e-9} { set bv $v; set best $k }
        }
        lappend seq $best
        dict incr placed $best
    }
    return $seq
}

# Unit (2-finger) order of a row.  common_centroid / array: mirror
# symmetric (left half spread, odd units in the middle, right = mirror);
# interdigitated: spread over the whole row.
proc tame::tiler::unit_order {style units} {
    if {$style eq "interdigitated"} { return [spread $units] }
    set half [dict map {k u} $units {expr {$u / 2}}]
    set left [spread $half]
    set mid {}
    dict for {k u} $units { if {$u % 2} { lappend mid $k } }
    return [concat $left $mid [lreverse $left]]
}

# ---------------------------------------------------------------- MOS row
# The finger sequence of a group's row, from the plan alone:
#   - members that share a source net share one diffusion (an island); a
#     group whose members have different sources (cascodes) gets one island
#     per source net, 0.4 um apart;
#   - in an island every member's fingers go in pairs (units S g D g S)
#     that share their sources, in the unit order of the group's style;
#   - a member with an odd finger count has its last finger at an island
#     end, drain outward; two such fingers of one island either take both
#     ends or, when the island has no pairs, face each other across their
#     shared source (D g S g D); more of them form islands of their own;
#   - dummies/2 dummy fingers at each end of the row, gate on the bulk, both
#     diffusions on the net of their inner neighbour.
# Returns {islands {{gates regions} ..} order ends nd}: gates {dev single},
# dev "" for a dummy; regions (one more than gates) {kind net}, kind S|D.
proc tame::tiler::row_sequence {plan gn {part 0} {k 1}} {
    set g [dict get $plan groups $gn]
    set devs [dict get $plan devices]
    set members [dict get $g members]
    set nd [expr {[dict get $g dummies] / 2}]
    set style [dict get $g style]
    # a common-centroid pair of two fingers each: finger-level ABBA on one
    # diffusion, D_A gA S gB D_B gB S gA D_A (pairs of fingers cannot do it)
    if {$style eq "common_centroid" && [llength $members] == 2 && $k == 1} {
        lassign $members A B
        set dA [dict get $devs $A]; set dB [dict get $devs $B]
        if {[dict get $dA nf] == 2 && [dict get $dB nf] == 2 && [dict get $dA nets s] eq [dict get $dB nets s]} {
            set S [dict get $dA nets s]
            set gates [list [list "" 0] [list $A 1] [list $B 1] [list $B 1] [list $A 1] [list "" 0]]
            set regions [list [list D [dict get $dA nets d]] [list S $S] [list D [dict get $dB nets d]] \
                             [list S $S] [list D [dict get $dA nets d]]]
            set gates [lrange $gates 1 end-1]
            set isl [list $gates $regions]
            set out [list $isl]
            set lreg [lindex $regions 0]
            lassign $isl g0 r0
            for {set i 0} {$i < $nd} {incr i} {
                set g0 [linsert $g0 0 [list "" 0]]; set r0 [linsert $r0 0 $lreg]
                lappend g0 [list "" 0]; lappend r0 $lreg
            }
            return [dict create islands [list [list $g0 $r0]] order [list $A/1 $B/1 $B/1 $A/1] nd $nd \
                        ends [list [lindex $lreg 1] [lindex $lreg 1]]]
        }
    }
    # members by source net, in member order
    set bysrc [dict create]
    foreach m $members { dict lappend bysrc [dict get $devs $m nets s] $m }
    set islands {}
    set order {}
    dict for {S ms} $bysrc {
        set units [dict create]
        set odd {}
        foreach m $ms {
            set nf [dict get $devs $m nf]
            # a folded row (part of k) takes its share of each member's pairs;
            # odd fingers go to the first part
            set u [expr {$nf / 2}]
            set u [expr {($u * ($part + 1)) / $k - ($u * $part) / $k}]
            if {$u} { dict set units $m $u }
            if {$nf % 2 && $part == 0} { lappend odd $m }
        }
        set uo [expr {[dict size $units] ? [unit_order $style $units] : {}}]
        lappend order {*}$uo
        # odd fingers back to back in pairs (D gA S gB D), members on one
        # gate net (mirrors) together, in islands left of the pairs (near
        # the routing channel); a last odd one goes to the pairs' inner end
        set sorted {}
        foreach m $odd {
            if {$m in $sorted} continue
            lappend sorted $m
            # partner: same gate net and finger count, else same gate net
            set best ""
            foreach x $odd {
                if {$x in $sorted || [dict get $devs $x nets g] ne [dict get $devs $m nets g]} continue
                if {[dict get $devs $x nf] == [dict get $devs $m nf]} { set best $x; break }
                if {$best eq ""} { set best $x }
            }
            if {$best ne ""} { lappend sorted $best }
        }
        set odd $sorted
        while {[llength $odd] >= 2 || ([llength $odd] == 1 && ![llength $uo])} {
            lappend islands [list $S {} [lrange $odd 0 1]]
            set odd [lrange $odd 2 end]
        }
        if {[llength $uo]} { lappend islands [list $S $uo $odd] }
    }
    # build each island's gates and regions; an island with one odd finger
    # puts it on its left when alone in the row, else at its inner side
    set n [llength $islands]
    set out {}
    set iorder {}
    set k 0
    foreach isl $islands {
        lassign $isl S uo odd
        set lsingle ""; set rsingle ""
        if {[llength $odd] == 2} {
            lassign $odd lsingle rsingle
        } elseif {[llength $odd] == 1} {
            # a lone island: left, near the routing channel; else inner side
            if {$n == 1 || $k == $n - 1} { set lsingle [lindex $odd 0] } else { set rsingle [lindex $odd 0] }
        }
        set gates {}; set regions {}
        if {$lsingle ne ""} {
            lappend regions [list D [dict get $devs $lsingle nets d]]
            lappend gates [list $lsingle 1]
        }
        foreach m $uo {
            lappend regions [list S $S]
            lappend gates [list $m 0]
            lappend regions [list D [dict get $devs $m nets d]]
            lappend gates [list $m 0]
        }
        lappend regions [list S $S]
        if {$rsingle ne ""} {
            lappend gates [list $rsingle 1]
            lappend regions [list D [dict get $devs $rsingle nets d]]
        }
        set io $uo
        if {$lsingle ne ""} { set io [linsert $io 0 $lsingle/1] }
        if {$rsingle ne ""} { lappend io $rsingle/1 }
        lappend iorder {*}$io
        lappend out [list $gates $regions]
        incr k
    }
    # row-end dummies on the end regions' nets
    lassign [lindex $out 0] g0 r0
    set lreg [lindex $r0 0]
    for {set i 0} {$i < $nd} {incr i} {
        set g0 [linsert $g0 0 [list "" 0]]
        set r0 [linsert $r0 0 $lreg]
    }
    lset out 0 [list $g0 $r0]
    lassign [lindex $out end] g1 r1
    set rreg [lindex $r1 end]
    for {set i 0} {$i < $nd} {incr i} {
        lappend g1 [list "" 0]
        lappend r1 $rreg
    }
    lset out end [list $g1 $r1]
    return [dict create islands $out order $iorder nd $nd ends [list [lindex $lreg 1] [lindex $rreg 1]]]
}

# The nets of a group's dummy fingers, one entry per finger (left end
# first): what the plan's dummy records (and the schematic) must carry.
proc tame::tiler::dummy_nets {plan gn} {
    set out {}
    set k [fold_of $plan $gn]
    for {set p 0} {$p < $k} {incr p} {
        set seq [row_sequence $plan $gn $p $k]
        lassign [dict get $seq ends] l r
        set nd [dict get $seq nd]
        lappend out {*}[lrepeat $nd $l] {*}[lrepeat $nd $r]
    }
    return $out
}

# Estimated width (µm) of a group's row from its finger counts.
proc tame::tiler::group_width {plan gn {part 0} {k 1}} {
    variable T
    set d0 [dict get $plan devices [lindex [dict get $plan groups $gn members] 0]]
    set l [dict get $d0 l]
    set P [expr {max($T(sd) + $l, 0.48)}]
    set seq [row_sequence $plan $gn $part $k]
    set w 0.0
    foreach isl [dict get $seq islands] {
        set w [expr {$w + [llength [lindex $isl 0]] * $P + $T(sd) + 0.4}]
    }
    return [expr {$w + 1.8}]
}

# Rows folded into k parts: a transistor row wider than 1.3 x the target
# width (the side of a square holding every transistor row, at least 40 um)
# is split into k rows, each with its share of every member's pairs, in its
# own unit order, with its own end dummies.  A function of the plan's
# devices and groups alone, so that the sizer's dummies
# (tame::tiler::dummy_nets) and the tiler agree.
proc tame::tiler::fold_of {plan gn} {
    set area 0.0
    dict for {g r} [dict get $plan groups] {
        set d0 [dict get $plan devices [lindex [dict get $r members] 0]]
        set area [expr {$area + [group_width $plan $g] * ([dict get $d0 wf] + 7.0)}]
    }
    set target [expr {max(40.0, sqrt($area))}]
    set w [group_width $plan $gn]
    set k 1
    if {$w > 1.3 * $target} { set k [expr {int(ceil($w / $target))}] }
    # every part needs pairs of its own
    set umax 0
    foreach m [dict get $plan groups $gn members] { set umax [expr {max($umax, [dict get $plan devices $m nf] / 2)}] }
    return [expr {max(1, min($k, $umax))}]
}

# Draws a row in local coordinates (diffusion from x = 0, y = 0 .. w) into
# items; returns {bbox tracks {{net y1 y2 xr} ..} bulk {net y1 y2 x}
# centroids ..} where xr is the track's right end and the bulk tap point is
# on the ring's lower left corner.  Gates of a unit join in a poly bridge
# over its drain (pc there); a single finger has its own pc pad over the
# gate.  Gate nets go up on met1 to met2 tracks above the diffusion, drains
# down on met1 to met2 tracks below it, sources on li to an li bus (one per
# island) with met1 stubs to the source's track at every source region.
proc tame::tiler::mos_row {plan gn {part 0} {k 1}} {
    variable T
    set g [dict get $plan groups $gn]
    set devs [dict get $plan devices]
    set members [dict get $g members]
    set d0 [dict get $devs [lindex $members 0]]
    set model [dict get $d0 model]
    lassign [dict get [mos_layers] $model] diff dcon gate rtype
    set w [dict get $d0 wf]; set l [dict get $d0 l]
    set B [dict get $d0 nets b]
    set seq [row_sequence $plan $gn $part $k]
    set islands [dict get $seq islands]
    variable pads {}
    set sd $T(sd)
    if {$sd + $l < 0.48} { set sd [expr {0.48 - $l}] } ;# poly.2 between dummy pads (cells/lib)
    set P [expr {$sd + $l}]
    set gap 0.40                         ;# between islands: diff/tap.3 0.27
    set h 0.085

    # tracks: bottom the source nets, then drain nets; top gate nets
    set bot {}; set top {}
    foreach isl $islands {
        lassign $isl gates regions
        foreach r $regions { lassign $r kind net; if {$kind eq "S" && $net ni $bot} { lappend bot $net } }
    }
    foreach isl $islands {
        lassign $isl gates regions
        foreach r $regions { lassign $r kind net; if {$kind eq "D" && $net ni $bot} { lappend bot $net } }
        foreach gt $gates {
            set m [lindex $gt 0]
            if {$m ne "" && [set n [dict get $devs $m nets g]] ni $top} { lappend top $n }
        }
    }
    set gb1 [expr {$w + 0.25}]          ;# pc to diff 0.19 (licon.14)
    set gb2 [expr {$gb1 + 0.33}]        ;# poly encloses pc 0.08 (licon.8a)
    set ty [dict create]
    set y [expr {$gb2 + $T(tsp)}]
    foreach n $top {
        dict set ty top,$n [list $y [expr {$y + $T(th)}]]
        set y [expr {$y + $T(th) + $T(tsp)}]
    }
    set yt $y
    set sb2 -0.20; set sb1 -0.50         ;# S li bus: li.3 0.18 below the D li
    set y [expr {$sb1 - $T(tsp)}]
    foreach n $bot {
        dict set ty bot,$n [list [expr {$y - $T(th)}] $y]
        set y [expr {$y - $T(th) - $T(tsp)}]
    }
    set yb [expr {$y + $T(tsp) - 0.30}]
    set ly1 -0.02; set ly2 [expr {$w - 0.06 + 0.08}]
    set sy [expr {($sb1 + $sb2)/2.0}]
    set xrmax 0
    set x0 0.0
    set cen [dict create]
    set allc {}
    foreach isl $islands {
        lassign $isl gates regions
        set ng [llength $gates]
        set xd [expr {$ng*$P + $sd}]
        rect $diff $x0 0 [expr {$x0 + $xd}] $w
        set cg {}
        for {set i 0} {$i < $ng} {incr i} {
            set x [expr {$x0 + $i*$P + $sd}]
            lappend cg [expr {$x + $l/2.0}]
            # -- planted size faults (tests; tame::tiler::size_fault) --
            set fk [size_fault [lindex $gates $i 0] $part]
            if {$fk eq "finger_gone"} {
                # the finger not drawn: no poly, the diffusion under it cut
                # (its S and D apart); contacts, dummies and pitch as drawn
                add erase $diff [g $x] 0 [g [expr {$x + $l}]] [g $w]
                continue
            }
            set lf [expr {$fk eq "finger_l" ? $l + 0.005 : $l}]
            rect poly $x -0.13 [expr {$x + $lf}] $gb1   ;# poly.8 end cap 0.13
            rect $gate $x 0 [expr {$x + $lf}] $w
            if {$fk eq "finger_w"} {
                # one grid step wider: gate and its S/D edges 5 nm up
                rect $diff [expr {$x - $sd/2.0}] $w [expr {$x + $l + $sd/2.0}] [expr {$w + 0.005}]
                rect $gate $x $w [expr {$x + $l}] [expr {$w + 0.005}]
            }
            # -- end of planted size faults --
        }
        # gate contacts
        for {set i 0} {$i < $ng} {incr i} {
            lassign [lindex $gates $i] m single
            set c [lindex $cg $i]
            if {$m eq ""} {
                # dummy: pc pad, li up to the ring (gate on bulk), as cells/lib
                rect poly [expr {$c - 0.135}] $gb1 [expr {$c + 0.135}] $gb2
                rect pc [expr {$c - $h}] [expr {$gb1 + 0.08}] [expr {$c + $h}] [expr {$gb2 - 0.08}]
                rect li [expr {$c - $h}] $gb1 [expr {$c + $h}] $yt
                continue
            }
            dict lappend cen $m $c
            if {$single} {
                set cx $c
                rect poly [expr {$c - 0.135}] $gb1 [expr {$c + 0.135}] $gb2
            } elseif {$i > 0 && [lindex $gates [expr {$i - 1}] 0] eq $m && ![lindex $gates [expr {$i - 1}] 1]
                      && [lindex $regions $i 0] eq "D"} {
                # second gate of a unit: bridge over the drain between the two
                set cx [expr {$x0 + $i*$P + $sd/2.0}]
                rect poly [expr {[lindex $cg [expr {$i - 1}]] - $l/2.0}] $gb1 [expr {$c + $l/2.0}] $gb2
            } else {
                continue
            }
            rect pc [expr {$cx - $h}] [expr {$gb1 + 0.08}] [expr {$cx + $h}] [expr {$gb2 - 0.08}]
            rect li [expr {$cx - $h}] $gb1 [expr {$cx + $h}] $gb2
            rect viali [expr {$cx - $h}] [expr {$gb1 + 0.08}] [expr {$cx + $h}] [expr {$gb2 - 0.08}]
            lassign [dict get $ty top,[dict get $devs $m nets g]] t1 t2
            set tc [expr {($t1 + $t2)/2.0}]
            rect metal1 [expr {$cx - $T(m1w)/2}] [expr {$gb1 + 0.02}] [expr {$cx + $T(m1w)/2}] [expr {$tc + $T(v1pad)/2}]
            padvia $cx $tc top,[dict get $devs $m nets g]
            if {$single && $i > 0 && [lindex $gates [expr {$i - 1}] 1]
                && [lindex $gates [expr {$i - 1}] 0] ne ""
                && [dict get $devs [lindex $gates [expr {$i - 1}] 0] nets g] eq [dict get $devs $m nets g]} {
                # two single fingers side by side on one gate net: one met1
                # pad over both vias (their pads would be < 0.14 apart)
                rect metal1 [expr {[lindex $cg [expr {$i - 1}]] - $T(v1pad)/2}] [expr {$tc - $T(v1pad)/2}] \
                            [expr {$cx + $T(v1pad)/2}] [expr {$tc + $T(v1pad)/2}]
            }
            set xrmax [expr {max($xrmax, $cx + $T(v1pad)/2)}]
        }
        # source/drain regions
        set Snet ""
        for {set r 0} {$r <= $ng} {incr r} {
            lassign [lindex $regions $r] kind net
            set cx [expr {$x0 + $r*$P + $sd/2.0}]
            rect $dcon [expr {$cx - $h}] 0.06 [expr {$cx + $h}] [expr {$w - 0.06}]
            if {$kind eq "S"} {
                set Snet $net
                # li down to the S bus; a stub to the S track (met2) wherever
                # a real finger uses the region (li alone, 12.8 ohm/sq, would
                # drop millivolts between the fingers of a mirror)
                rect li [expr {$cx - $h}] $sb1 [expr {$cx + $h}] $ly2
                set used [expr {($r > 0 && [lindex $gates [expr {$r - 1}] 0] ne "") ||
                                ($r < $ng && [lindex $gates $r 0] ne "")}]
                if {$used} {
                    lassign [dict get $ty bot,$net] t1 t2
                    set tc [expr {($t1 + $t2)/2.0}]
                    rect viali [expr {$cx - $h}] [expr {$sy - $h}] [expr {$cx + $h}] [expr {$sy + $h}]
                    rect metal1 [expr {$cx - $T(v1pad)/2}] [expr {$tc - $T(v1pad)/2}] [expr {$cx + $T(v1pad)/2}] [expr {$sy + $h + 0.06}]
                    padvia $cx $tc bot,$net
                    set xrmax [expr {max($xrmax, $cx + $T(v1pad)/2)}]
                }
            } else {
                # drain: li, mcon on the contact, met1 down to its track
                rect li [expr {$cx - $h}] $ly1 [expr {$cx + $h}] $ly2
                rect viali [expr {$cx - $h}] 0.06 [expr {$cx + $h}] [expr {$w - 0.06}]
                lassign [dict get $ty bot,$net] t1 t2
                set tc [expr {($t1 + $t2)/2.0}]
                rect metal1 [expr {$cx - $T(m1w)/2}] [expr {$tc - $T(v1pad)/2}] [expr {$cx + $T(m1w)/2}] $w
                padvia $cx $tc bot,$net
                set xrmax [expr {max($xrmax, $cx + $T(v1pad)/2)}]
            }
        }
        # the island's S bus over its source regions
        set sx {}
        for {set r 0} {$r <= $ng} {incr r} {
            if {[lindex $regions $r 0] eq "S"} { lappend sx [expr {$x0 + $r*$P + $sd/2.0}] }
        }
        if {[llength $sx]} {
            rect li [expr {[lindex $sx 0] - $h}] $sb1 [expr {[lindex $sx end] + $h}] $sb2
        }
        set x0 [expr {$x0 + $xd + $gap}]
    }
    set xd [expr {$x0 - $gap}]
    set xl -0.30                         ;# diff/tap.3 0.27 to the ring
    set xr [expr {$xd + 0.30}]
    # via pads on one track closer than met1.2 allows are one net: join them
    set byy [dict create]
    foreach pd $pads { lassign $pd x y; dict lappend byy [format %.3f $y] $x }
    dict for {y xs} $byy {
        set xs [lsort -real $xs]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]; set xb [lindex $xs $i]
            if {$xb - $xa < $T(v1pad) + 0.14 + 1e-6} {
                rect metal1 [expr {$xa - $T(v1pad)/2}] [expr {$y - $T(v1pad)/2}] [expr {$xb + $T(v1pad)/2}] [expr {$y + $T(v1pad)/2}]
            }
        }
    }
    # each track runs from the trunk channel to its own last via
    set xr_of [dict create]
    foreach pd $pads {
        lassign $pd x y key
        set e [expr {$x + $T(v1pad)/2}]
        if {![dict exists $xr_of $key] || [dict get $xr_of $key] < $e} { dict set xr_of $key $e }
    }
    set tracks {}
    foreach side {bot top} {
        foreach n [set $side] {
            lassign [dict get $ty $side,$n] t1 t2
            lappend tracks [list $n $t1 $t2 [dict get $xr_of $side,$n]]
        }
    }
    # guard ring = bulk tap
    set rp [list box [list $xl $yb $xr $yt] type $rtype tw 0.41 pin ""]
    if {$rtype eq "ntap"} { dict set rp well fill }
    variable fault_now
    if {$fault_now eq [list noring $gn] && $part == 0} {
        # planted fault (tests): the ring of the group's first row is not
        # drawn; its size still places the row (n-well kept for the pfets)
        variable geo
        set rr [$geo eval [list tame::cells::ring_draw $rp]]
        if {$rtype eq "ntap"} { rect nwell {*}[dict get $rr bbox] }
    } else {
        set rr [lib_call ring $rp]
    }
    if {[lindex $fault_now 0] eq "ringgap" && [lindex $fault_now 1 0] eq $gn && $part == 0} {
        # planted fault (tests): {ringgap GROUP} cuts a 1 um gap through the
        # ring's left side, {ringgap {GROUP W}} a gap of W um (>= one grid step)
        set gw [lindex $fault_now 1 1]
        if {$gw eq ""} { set gw 1.0 }
        if {![string is double -strict $gw] || $gw < 0.005 - 1e-9} {
            tame::fail "planted fault: ringgap width '$gw' is not a number >= 0.005 um (one grid step)"
        }
        set y1 [g [expr {($yb + $yt)/2.0 - $gw/2.0}]]
        set tl [expr {$rtype eq "ntap" ? {nsubdiff nsc} : {psubdiff psc}}]
        foreach ly $tl { add erase $ly [g [expr {$xl - 0.45}]] $y1 [g $xl] [g [expr {$y1 + $gw}]] }
    }
    # bulk tap point: the ring's lower-left corner square (no contacts there)
    set bx [expr {$xl - 0.205}]; set by [expr {$yb - 0.205}]
    mcon $bx $by
    via1 $bx $by
    set bulk [list $B [expr {$by - $T(th)/2}] [expr {$by + $T(th)/2}] $bx]
    # centroid of each member (µm from the row centre), over its gates
    set cen [dict map {m xs} $cen { expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - $xd/2.0} }]
    # matching: members that share a gate net (a mirror) or a common-centroid
    # group should share a centroid; say so when they are far apart
    set warn {}
    set ms [dict keys $cen]
    for {set i 0} {$i < [llength $ms]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ms]} {incr j} {
            set a [lindex $ms $i]; set b [lindex $ms $j]
            set related [expr {[dict get $g style] eq "common_centroid" ||
                               [dict get $devs $a nets g] eq [dict get $devs $b nets g]}]
            set dx [expr {abs([dict get $cen $a] - [dict get $cen $b])}]
            if {$related && $dx > 2.0 * $P + 1e-6} {
                lappend warn [format "%s and %s centroids %.2f um apart" $a $b $dx]
            }
        }
    }
    return [dict create bbox [dict get $rr bbox] tracks $tracks bulk $bulk \
                order [dict get $seq order] centroids $cen kind mos model $model \
                well [expr {$rtype eq "ntap"}] islands [llength $islands] warnings $warn]
}

# ---------------------------------------------------------------- resistor row
# nseg segments of res_high_po in series between nets a and b (met1 straps
# alternately at the top and bottom heads), nd dummies at each end tied to a
# p+ ring on the body net.  Drawn body = lseg - 0.16 so that the extracted
# L (drawn + 0.16) equals the plan's lseg.
proc tame::tiler::res_row {plan rn} {
    variable T
    set r [dict get $plan resistors $rn]
    set w [dict get $r w]; set n [dict get $r nseg]; set nd [expr {[dict get $r dummies] / 2}]
    set lb [expr {[dict get $r lseg] - 0.16}]
    set gap 0.5
    set Pw [expr {$w + $gap}]
    set tot [expr {$n + 2*$nd}]
    set seg {}
    for {set i 0} {$i < $tot} {incr i} {
        set real [expr {$i >= $nd && $i < $nd + $n}]
        # planted size fault (tests): the first real segment 5 nm longer
        set lx [expr {$real && [size_fault $rn 0 res_long] eq "res_long" ? $lb + 0.005 : $lb}]
        lappend seg [lib_call res [dict create w $w l $lx gap $gap pins 0 m1 $real] [expr {$i*$Pw}] 0]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set which [expr {$k % 2 ? "head_a" : "head_b"}]
        lassign [dict get [lindex $seg [expr {$nd + $k}]] $which] xa y1 - y2
        lassign [dict get [lindex $seg [expr {$nd + $k + 1}]] $which] - - xb -
        rect metal1 $xa $y1 $xb $y2
    }
    lassign [dict get [lindex $seg 0] bbox] X1 Y1 - Y2
    lassign [dict get [lindex $seg end] bbox] - - X2 -
    set e 0.6   ;# poly.9 [Magic]: precision resistor to diffusion >= 0.48
    set xi1 [expr {$X1 + $gap/2.0 - $e}]; set xi2 [expr {$X2 - $gap/2.0 + $e}]
    set yi1 [expr {$Y1 - $e}];           set yi2 [expr {$Y2 + $e}]
    set rr [lib_call ring [list box [list $xi1 $yi1 $xi2 $yi2] type ptap pin ""]]
    for {set i 0} {$i < $tot} {incr i} {
        if {$i >= $nd && $i < $nd + $n} continue
        lassign [dict get [lindex $seg $i] head_a] xa ya1 xb -
        rect li $xa $yi1 $xb $ya1
        lassign [dict get [lindex $seg $i] head_b] xa - xb yb2
        rect li $xa $yb2 $xb $yi2
    }
    # terminals: via1 on the heads, met2 stubs left (A low in its head band,
    # B high in its band, so two stubs in one band never meet)
    set tracks {}
    set ha [dict get [lindex $seg $nd] head_a]
    set hb [dict get [lindex $seg [expr {$nd + $n - 1}]] [expr {$n % 2 ? "head_b" : "head_a"}]]
    lassign $ha xa y1 xb y2
    set cy [expr {$y1 + 0.1 + $T(th)/2}]
    via1 [expr {($xa + $xb)/2}] $cy
    lappend tracks [list [dict get $r nets a] [expr {$cy - $T(th)/2}] [expr {$cy + $T(th)/2}] [expr {($xa + $xb)/2 + $T(v1pad)/2}]]
    lassign $hb xa y1 xb y2
    set cy [expr {$y2 - 0.1 - $T(th)/2}]
    via1 [expr {($xa + $xb)/2}] $cy
    lappend tracks [list [dict get $r nets b] [expr {$cy - $T(th)/2}] [expr {$cy + $T(th)/2}] [expr {($xa + $xb)/2 + $T(v1pad)/2}]]
    set bx [expr {$xi1 - 0.205}]; set by [expr {$yi1 - 0.205}]
    mcon $bx $by
    via1 $bx $by
    set bulk [list [dict get $r body] [expr {$by - $T(th)/2}] [expr {$by + $T(th)/2}] $bx]
    return [dict create bbox [dict get $rr bbox] tracks $tracks bulk $bulk kind res well 0]
}

# ---------------------------------------------------------------- MiM row
# count tiles of side s as nx x ny (ny the largest divisor <= sqrt(count)).
# Bottom plate (met3, net b): a met3 tab under the first tile with a via2.
# Top plate (met4, net a): each tile row's strap runs left onto a met4 bar,
# which drops through via3 / a met3 island / via2 to met2; the island is
# 1.8 from the MiM (capm.11: 1.34 to unrelated met3).
proc tame::tiler::mim_row {plan cn} {
    variable T
    set c [dict get $plan caps $cn]
    set s [dict get $c side]; set cnt [dict get $c count]
    set ny 1
    for {set k 1} {$k*$k <= $cnt} {incr k} { if {$cnt % $k == 0} { set ny $k } }
    set nx [expr {$cnt / $ny}]
    variable fault_now
    set m 0.6
    set strict 1
    if {[lindex $fault_now 0] eq "mim_gap"} { set m 0.3; set strict 0 }
    set P [expr {$s + 2*$m}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            lib_call mim [dict create w $s m $m strap 1.0 pins 0] [expr {$i*$P}] [expr {$j*$P}] $strict
        }
    }
    if {[size_fault $cn 0 mim_side] eq "mim_side"} {
        # planted size fault (tests): the first tile's capm 5 nm longer in x
        rect mimcap [expr {$m + $s}] $m [expr {$m + $s + 0.005}] [expr {$m + $s}]
    }
    # top plate: straps left to a met4 bar at x -2.0 .. -1.2
    set sy0 [expr {$P/2.0}]
    set syn [expr {($ny - 1)*$P + $P/2.0}]
    for {set j 0} {$j < $ny} {incr j} {
        set sy [expr {$j*$P + $P/2.0}]
        rect metal4 -1.2 [expr {$sy - 0.5}] 0 [expr {$sy + 0.5}]
    }
    rect metal4 -2.0 [expr {$sy0 - 0.9}] -1.2 [expr {$syn + 0.5}]
    rect metal3 -2.0 [expr {$sy0 - 0.9}] -1.2 [expr {$sy0 + 0.5}]
    rect via3 -1.76 [expr {$sy0 + 0.04}] -1.44 [expr {$sy0 + 0.36}]
    rect via2 -1.74 [expr {$sy0 - 0.76}] -1.46 [expr {$sy0 - 0.48}]
    set ta [list [dict get $c nets a] [expr {$sy0 - 0.62 - $T(th)/2}] [expr {$sy0 - 0.62 + $T(th)/2}] -1.4]
    rect metal2 -2.0 [lindex $ta 1] -1.4 [lindex $ta 2]
    # bottom plate: met3 tab below the first tile
    rect metal3 0 -1.0 1.0 0
    rect via2 0.36 -0.64 0.64 -0.36
    set tb [list [dict get $c nets b] [expr {-0.5 - $T(th)/2}] [expr {-0.5 + $T(th)/2}] 0.8]
    set bb [list -2.0 -1.0 [expr {$nx*$P}] [expr {$ny*$P}]]
    return [dict create bbox $bb tracks [list $ta $tb] bulk {} kind mim well 0 nx $nx ny $ny]
}

# ---------------------------------------------------------------- assembly

# Translate the items added since index i0 by (dx, dy).
proc tame::tiler::shift {i0 dx dy} {
    variable items
    set out [lrange $items 0 [expr {$i0 - 1}]]
    foreach it [lrange $items $i0 end] {
        set k [lindex $it 0]
        switch -- $k {
            rect - erase {
                lassign $it k layer x1 y1 x2 y2
                lappend out [list $k $layer [g [expr {$x1+$dx}]] [g [expr {$y1+$dy}]] \
                                 [g [expr {$x2+$dx}]] [g [expr {$y2+$dy}]]]
            }
            ring {
                set p [lindex $it 1]
                lassign [dict get $p box] x1 y1 x2 y2
                dict set p box [list [g [expr {$x1+$dx}]] [g [expr {$y1+$dy}]] [g [expr {$x2+$dx}]] [g [expr {$y2+$dy}]]]
                lappend out [list ring $p]
            }
            res - mim {
                lassign $it - p x0 y0
                lappend out [list $k $p [g [expr {$x0+$dx}]] [g [expr {$y0+$dy}]] {*}[lrange $it 4 end]]
            }
            default { lappend out $it }
        }
    }
    set items $out
}

proc tame::tiler::shift_box {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}

# Weighted sum of the vertical spans of the nets for rows stacked in the
# order perm (indices into rows; each row a dict with bbox and nets).
proc tame::tiler::order_cost {rows perm weights} {
    variable T
    set y 0.0
    array set lo {}; array set hi {}
    foreach k $perm {
        set r [lindex $rows $k]
        lassign [dict get $r bbox] - y1 - y2
        set yc [expr {$y + ($y2 - $y1)/2.0}]
        foreach n [dict get $r nets] {
            if {![info exists lo($n)]} { set lo($n) $yc; set hi($n) $yc }
            set lo($n) [expr {min($lo($n), $yc)}]; set hi($n) [expr {max($hi($n), $yc)}]
        }
        set y [expr {$y + ($y2 - $y1) + $T(rowgap)}]
    }
    set c 0.0
    foreach n [array names lo] {
        set w [expr {[dict exists $weights $n] ? [dict get $weights $n] : 1.0}]
        set c [expr {$c + $w * ($hi($n) - $lo($n))}]
    }
    return $c
}

# Row order: start from the plan's order (n rows, p rows, resistors, caps)
# and swap pairs while the cost falls (deterministic hill climbing).
proc tame::tiler::row_order {rows weights} {
    set n [llength $rows]
    set perm {}
    for {set i 0} {$i < $n} {incr i} { lappend perm $i }
    set best [order_cost $rows $perm $weights]
    set better 1
    while {$better} {
        set better 0
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set p $perm
                set a [lindex $p $i]; lset p $i [lindex $p $j]; lset p $j $a
                set c [order_cost $rows $p $weights]
                if {$c < $best - 1e-9} { set best $c; set perm $p; set better 1 }
            }
        }
    }
    return $perm
}

# ---------------------------------------------------------------- shields
# The nets a block shields (the n-well bias output of well_buf): the plan's
# 'shield' key when the sizer writes one, else shield.tcl beside the plan
# (a dict with the key 'shield', '#' comments allowed).  The file is data,
# not sourced: a plan copied elsewhere with its shield.tcl keeps its shield.
proc tame::tiler::shield_file {planfile} {
    return [file join [file dirname [file normalize $planfile]] shield.tcl]
}

proc tame::tiler::shield_nets {plan planfile} {
    if {[dict exists $plan shield]} { return [dict get $plan shield] }
    set f [shield_file $planfile]
    if {![file readable $f]} { return {} }
    set t [tame::slurp $f]
    set body [join [lmap l [split $t \n] { expr {[regexp {^\s*#} $l] ? "" : $l} }] \n]
    if {[catch {dict size $body}] || ![dict exists $body shield]} {
        tame::fail "$f:1: not a dict with the key 'shield'"
    }
    return [dict get $body shield]
}

# Shield of net n whose trunk is at x = cx over ext {lo hi}: two vss met1
# trunks one slot (trp) either side, from the block ring's bottom side (an
# mcon onto its li, as the vss trunk) to the top of n's trunk; a vss met3
# stripe over each met2 track of n, from the left flank (via1 + met2 pad +
# via2 there) to the track's end.  In a MiM row the stripe stops 1.2 um into
# the row: the bottom-plate tab at +2.0 must stay >= 0.3 away (met3.2) and
# the MiM at +2.6 >= 1.34 (capm.11); the rest of the track is under the
# net's own plate.  Rules: met1 0.5 trunks 0.5 apart; met2 pad 0.5 encloses
# via1 0.26 (via.5a) and via2 0.28 by 0.11 (via2.4/4a); met3 stripe 0.2
# wider than the track each side, encloses via2 by >= 0.14 (via2.5).
proc tame::tiler::shield_draw {n cx ext taps ry1 xrow} {
    variable T
    variable fault_now
    variable fault_at
    # planted fault {noshield {NET K}}: the K-th track of NET left bare
    set skip -1
    if {[lindex $fault_now 0] eq "noshield" && [lindex $fault_now 1 0] eq $n} {
        set skip [lindex $fault_now 1 1]
        if {![string is integer -strict $skip] || $skip < 0} {
            tame::fail "planted fault: noshield track '$skip' of net $n is not an integer >= 0"
        }
    }
    lassign $ext lo hi
    if {[pin_class $n] ne "" && $hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
    set xl [expr {$cx - $T(trp)}]
    foreach sx [list $xl [expr {$cx + $T(trp)}]] {
        rect metal1 [expr {$sx - $T(trw)/2}] [expr {$ry1 - 0.41}] [expr {$sx + $T(trw)/2}] $hi
        if {[block_ring_tied]} {
            rect viali [expr {$sx - 0.085}] [expr {$ry1 - 0.29}] [expr {$sx + 0.085}] [expr {$ry1 - 0.12}]
        }
    }
    set k 0
    set box {}
    foreach t $taps {
        lassign $t tn t1 t2 xr kind
        if {$tn ne $n} continue
        set tc [expr {($t1 + $t2)/2.0}]
        if {$kind eq "mim"} { set xr [expr {min($xr, $xrow + 1.2)}] }
        if {$k == $skip} {
            set box [list [g [expr {$xl - 0.3}]] [g [expr {$t1 - 0.2}]] [g $xr] [g [expr {$t2 + 0.2}]]]
            incr k
            continue
        }
        incr k
        via1 $xl $tc
        rect metal2 [expr {$xl - 0.25}] [expr {$tc - 0.25}] [expr {$xl + 0.25}] [expr {$tc + 0.25}]
        rect via2 [expr {$xl - 0.14}] [expr {$tc - 0.14}] [expr {$xl + 0.14}] [expr {$tc + 0.14}]
        rect metal3 [expr {$xl - 0.3}] [expr {$t1 - 0.2}] $xr [expr {$t2 + 0.2}]
    }
    if {$skip >= 0} {
        if {$skip >= $k} { tame::fail "planted fault: net $n has $k shielded tracks (0 .. [expr {$k - 1}]), no track $skip" }
        set fault_at [list noshield [list $n $skip] tracks $k box $box]
    }
}

# The block's p+ ring, params rp (lib ring_draw), with the planted faults
# {blockring MODE} (tests only): none -- not drawn; {gap W} -- a W um cut
# (>= one grid step) through its left side at mid-height, tap and contacts;
# untied -- drawn, but no mcon lands on it (block_ring_tied: the vss trunk
# and the shield flanks stop on its li); small -- drawn around every row but
# the top one (its top side 0.5 um above the second row from the top).
# Returns the full ring's lib result: its bbox is the block's either way.
proc tame::tiler::block_ring {rp placed} {
    variable geo
    variable fault_now
    variable fault_at
    geo_init
    set full [$geo eval [list tame::cells::ring_draw $rp]]
    set mode [expr {[lindex $fault_now 0] eq "blockring" ? [lindex $fault_now 1] : ""}]
    lassign [dict get $rp box] x1 y1 x2 y2
    switch -- [lindex $mode 0] {
        "" - untied { lib_call ring $rp }
        none { }
        gap {
            set w [lindex $mode 1]
            if {![string is double -strict $w] || $w < 0.005 - 1e-9} {
                tame::fail "planted fault: blockring gap width '$w' is not a number >= 0.005 um (one grid step)"
            }
            lib_call ring $rp
            set ym [g [expr {($y1 + $y2)/2.0}]]
            set box [list [g [expr {$x1 - 0.41}]] $ym [g $x1] [g [expr {$ym + $w}]]]
            foreach ly {psubdiff psc} { add erase $ly [g [expr {$x1 - 0.45}]] $ym [g $x1] [lindex $box 3] }
        }
        small {
            if {[llength $placed] < 2} { tame::fail "planted fault: blockring small needs two rows or more" }
            dict set rp box [list $x1 $y1 $x2 [g [expr {[lindex [dict get [lindex $placed end-1] bbox] 3] + 0.5}]]]
            lib_call ring $rp
            set box [dict get $rp box]
        }
        default { tame::fail "planted fault: blockring mode '$mode' is not none, {gap W}, untied or small" }
    }
    if {$mode ne ""} {
        if {[lindex $mode 0] in {none untied}} { set box [dict get $full bbox] }
        set fault_at [list blockring $mode box $box]
        if {$mode eq "small"} { lappend fault_at outside [dict get [lindex $placed end] id] }
    }
    return $full
}

# Do mcons land on the block ring (no planted {blockring none|untied})?
proc tame::tiler::block_ring_tied {} {
    variable fault_now
    return [expr {[lindex $fault_now 0] ne "blockring" || [lindex $fault_now 1 0] ni {none untied}}]
}

# Pin classes of the block's ports (docs/interfaces.md).
proc tame::tiler::pin_class {net} {
    switch -- $net {
        vdd   { return {inout power} }
        vss   { return {inout ground} }
        out   { return {output signal} }
        inp - inn - ibias { return {input signal} }
        default { return {} }
    }
}

proc tame::tiler::pins {} { return {vdd vss inp inn out ibias} }

# Planted size faults (tests, on a copy; LVS must fail, naming the device):
#   {finger_w DEV}    DEV's first finger one grid step (5 nm) wider
#   {finger_l DEV}    DEV's first finger one grid step longer
#   {finger_gone DEV} DEV's first finger not drawn (no poly, the diffusion
#                     under it cut); its contacts, the dummies and the pitch
#                     stay as drawn
#   {res_long RES}    RES's first segment one grid step longer
#   {mim_side CAP}    the capm of CAP's first tile one grid step longer in x
# size_fault: the kind that hits this finger (segment, capacitor) of NAME, or
# ""; the first one only (part 0 of a folded row), once per tiling.
proc tame::tiler::size_faults {} { return {finger_w finger_l finger_gone res_long mim_side} }

proc tame::tiler::size_fault {name part {kinds {finger_w finger_l finger_gone}}} {
    variable fault_now
    variable fault_hit
    if {![info exists fault_now] || $name eq "" || $part != 0} { return "" }
    if {[info exists fault_hit] && $fault_hit} { return "" }
    lassign $fault_now kind arg
    if {$kind ni $kinds || $arg ne $name} { return "" }
    set fault_hit 1
    return $kind
}

# Tile a plan: returns {name script info}; info holds bbox, area, rows.
# fault (tests only, on a copy): {} | {open NET} drops the trunk via of the
# first transistor-row track of NET | {short {N1 N2}} joins two trunks above
# the rows | {mim_gap {}} draws the MiM tiles 0.6 apart (capm.2a 0.84) |
# {noring GROUP} | {ringgap GROUP} or {ringgap {GROUP W}} (a gap of 1 or
# W um in the group's ring: mos_row) | {noshield {}} (no shield) or
# {noshield {NET K}} (no met3 cover over the K-th met2 track of NET, from 0:
# shield_draw) | {blockring MODE} (the block's p+ ring: block_ring).  Where
# a fault is placed is in info's fault_at.
proc tame::tiler::tile {planfile {fault {}}} {
    variable T
    variable items
    variable fault_now $fault
    variable fault_hit 0
    variable plan_file $planfile
    if {$fault ne "" && [lindex $fault 0] ni [list open short mim_gap noring ringgap noshield blockring {*}[size_faults]]} {
        tame::fail "unknown planted fault '[lindex $fault 0]' (open, short, mim_gap, noring, ringgap, noshield, blockring, [join [size_faults] {, }])"
    }
    variable fault_at {}
    set plan [read_plan $planfile]
    set shield [shield_nets $plan $planfile]
    set name [dict get $plan block]
    set items {}
    # rows: nfet groups, pfet groups, resistors, capacitors (bottom to top)
    set rows {}
    set order {}
    foreach pass {n p} {
        dict for {gn g} [dict get $plan groups] {
            set m [dict get $plan devices [lindex [dict get $g members] 0] model]
            if {[string index $m 0] eq $pass} {
                set k [fold_of $plan $gn]
                for {set p 0} {$p < $k} {incr p} { lappend order [list mos $gn $p $k] }
            }
        }
    }
    foreach rn [dict keys [dict get $plan resistors]] { lappend order [list res $rn] }
    foreach cn [dict keys [dict get $plan caps]] { lappend order [list mim $cn] }
    # the nets, from the plan (trunk order: vss leftmost, it also meets the
    # block ring; then the other pins; then internal nets)
    set nets {}
    dict for {dn d} [dict get $plan devices] {
        if {[dict get $d role] eq "dummy"} continue
        foreach t {d g s b} { lappend nets [dict get $d nets $t] }
    }
    foreach k {caps resistors} {
        dict for {cn c} [dict get $plan $k] { lappend nets [dict get $c nets a] [dict get $c nets b] }
    }
    dict for {rn r} [dict get $plan resistors] { lappend nets [dict get $r body] }
    set nets [lsort -unique $nets]
    foreach p [pins] {
        if {$p ni $nets} { bad $planfile $p "block pin '$p' is on no device terminal" }
    }
    set tn [list vss]
    foreach n [concat [pins] $nets] { if {$n ni $tn} { lappend tn $n } }
    foreach n $shield {
        if {$n ni $tn || $n eq "vss"} { bad [shield_file $planfile] $n "shielded net '$n' is no signal net of the block" }
    }
    # a shielded net takes three trunk slots: vss flank, net, vss flank
    set nt [expr {[llength $tn] + 2*[llength $shield]}]
    set x0 0.0
    set xrow [expr {$x0 + $nt*$T(trp) + 0.5}]
    # draw each row at its origin
    set drawn {}
    foreach o $order {
        lassign $o kind id part k
        set i0 [llength $items]
        if {$kind eq "mos"} {
            set r [mos_row $plan $id $part $k]
            if {$k > 1} { set id $id.[expr {$part + 1}]/$k }
        } else {
            set r [${kind}_row $plan $id]
        }
        dict set r id $id
        dict set r items [lrange $items $i0 end]
        set items [lrange $items 0 [expr {$i0 - 1}]]
        set ns {}
        foreach t [concat [dict get $r tracks] [list [dict get $r bulk]]] {
            if {$t ne ""} { lappend ns [lindex $t 0] }
        }
        dict set r nets [lsort -unique $ns]
        lappend drawn $r
    }
    if {[lindex $fault_now 0] in [size_faults] && !$fault_hit} {
        tame::fail "planted fault: no '[lindex $fault_now 1]' to draw off size ([lindex $fault_now 0])"
    }
    # stack order: the one with the shortest weighted vertical spans of the
    # nets (compensation and output nets count most, supplies least)
    set weights [dict create]
    foreach n $nets { dict set weights $n 1.0 }
    foreach n {vdd vss} { dict set weights $n 0.2 }
    dict set weights out 3.0
    foreach k {caps resistors} {
        dict for {c r} [dict get $plan $k] { foreach t {a b} { dict set weights [dict get $r nets $t] 3.0 } }
    }
    set perm [row_order $drawn $weights]
    # move the rows onto the stack
    set y 0.0
    set taps {}
    set placed {}
    foreach k $perm {
        set r [lindex $drawn $k]
        set i0 [llength $items]
        lappend items {*}[dict get $r items]
        dict unset r items
        lassign [dict get $r bbox] bx1 by1 bx2 by2
        set dx [g [expr {$xrow - $bx1}]]
        set dy [g [expr {$y - $by1}]]
        shift $i0 $dx $dy
        dict set r bbox [shift_box [dict get $r bbox] $dx $dy]
        foreach t [dict get $r tracks] {
            lassign $t n t1 t2 xr
            lappend taps [list $n [expr {$t1+$dy}] [expr {$t2+$dy}] [expr {$xr+$dx}] [dict get $r kind]]
        }
        if {[dict get $r bulk] ne ""} {
            lassign [dict get $r bulk] n t1 t2 xr
            lappend taps [list $n [expr {$t1+$dy}] [expr {$t2+$dy}] [expr {$xr+$dx+0.19}] bulk]
        }
        lappend placed $r
        set y [expr {[lindex [dict get $r bbox] 3] + $T(rowgap)}]
    }
    set ytop [expr {$y - $T(rowgap)}]
    set xmax $xrow
    foreach r $placed { set xmax [expr {max($xmax, [lindex [dict get $r bbox] 2])}] }
    # trunks: x of trunk i
    set tx [dict create]
    set i 0
    foreach n $tn {
        if {$n in $shield} { incr i }
        dict set tx $n [expr {$x0 + $i*$T(trp) + $T(trw)/2.0}]
        incr i
        if {$n in $shield} { incr i }
    }
    # met2 from each tap to its trunk, via1 on the trunk
    set ext [dict create]
    set opened 0
    foreach t $taps {
        lassign $t n t1 t2 xr kind
        set cx [dict get $tx $n]
        rect metal2 [expr {$cx - $T(v1pad)/2}] $t1 $xr $t2
        if {[lindex $fault_now 0] eq "open" && $n eq [lindex $fault_now 1] && $kind eq "mos" && !$opened} {
            set opened 1   ;# planted fault: this track never reaches its trunk
        } else {
            via1 $cx [expr {($t1 + $t2)/2.0}]
        }
        set lo [expr {$t1}]; set hi [expr {$t2}]
        if {[dict exists $ext $n]} {
            lassign [dict get $ext $n] a b
            set lo [expr {min($a, $lo)}]; set hi [expr {max($b, $hi)}]
        }
        dict set ext $n [list $lo $hi]
    }
    if {[lindex $fault_now 0] eq "open" && !$opened} {
        tame::fail "planted fault: no transistor track of net '[lindex $fault_now 1]' to open"
    }
    if {[lindex $fault_now 0] eq "short"} {
        # planted fault: both trunks up above the rows, joined by met2
        lassign [lindex $fault_now 1] n1 n2
        foreach n [list $n1 $n2] {
            if {![dict exists $ext $n]} { tame::fail "planted fault: no net '$n' to short" }
        }
        set ys [expr {$ytop + 0.2}]
        foreach n [list $n1 $n2] {
            lassign [dict get $ext $n] lo hi
            dict set ext $n [list $lo [expr {max($hi, $ys + 0.22)}]]
            via1 [dict get $tx $n] $ys
        }
        set xa [expr {min([dict get $tx $n1], [dict get $tx $n2]) - $T(v1pad)/2}]
        set xb [expr {max([dict get $tx $n1], [dict get $tx $n2]) + $T(v1pad)/2}]
        rect metal2 $xa [expr {$ys - $T(th)/2}] $xb [expr {$ys + $T(th)/2}]
    }
    # the block ring (p+ on vss) around everything
    set ry1 [expr {-$T(margin)}]
    set ry2 [expr {$ytop + $T(margin)}]
    set rx1 [expr {$x0 - $T(margin)}]
    set rx2 [expr {$xmax + $T(margin)}]
    set rr [block_ring [list box [list [g $rx1] [g $ry1] [g $rx2] [g $ry2]] type ptap tw 0.41 pin ""] $placed]
    # vss trunk runs down onto the ring's bottom side: mcon there
    lassign [dict get $ext vss] lo hi
    dict set ext vss [list [expr {$ry1 - 0.41}] $hi]
    set cx [dict get $tx vss]
    if {[block_ring_tied]} {
        rect viali [expr {$cx - 0.085}] [expr {$ry1 - 0.29}] [expr {$cx + 0.085}] [expr {$ry1 - 0.12}]
    }
    # trunks and pins
    foreach n $tn {
        set cx [dict get $tx $n]
        lassign [dict get $ext $n] lo hi
        set x1 [expr {$cx - $T(trw)/2}]; set x2 [expr {$cx + $T(trw)/2}]
        # a pin trunk is at least 1 µm long so that its port fits on it
        if {[pin_class $n] ne "" && $hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
        rect metal1 $x1 $lo $x2 $hi
        set pc [pin_class $n]
        if {$pc eq ""} {
            # internal nets carry their names too (readable extraction)
            add label $n metal1 [g $x1] [g $lo] [g $x2] [g [expr {min($hi, $lo + 1.0)}]]
        } else {
            # the pin: the trunk's top 1 µm
            add pin $n metal1 [g $x1] [g [expr {$hi - 1.0}]] [g $x2] [g $hi] {*}$pc
        }
    }
    if {[lindex $fault_now 0] eq "noshield" && [llength [lindex $fault_now 1]] && [lindex $fault_now 1 0] ni $shield} {
        tame::fail "planted fault: net '[lindex $fault_now 1 0]' is not shielded (shielded: $shield)"
    }
    if {[lindex $fault_now 0] ne "noshield" || [llength [lindex $fault_now 1]]} {
        foreach n $shield { shield_draw $n [dict get $tx $n] [dict get $ext $n] $taps $ry1 $xrow }
    }
    set bb [dict get $rr bbox]
    lassign $bb X1 Y1 X2 Y2
    set area [expr {($X2 - $X1) * ($Y2 - $Y1)}]
    set info [dict create block $name bbox $bb area_um2 $area width [expr {$X2-$X1}] height [expr {$Y2-$Y1}] \
                  rows [lmap r $placed {dict create id [dict get $r id] kind [dict get $r kind] bbox [dict get $r bbox] \
                                           order [expr {[dict exists $r order] ? [dict get $r order] : {}}] \
                                           centroids [expr {[dict exists $r centroids] ? [dict get $r centroids] : {}}] \
                                           warnings [expr {[dict exists $r warnings] ? [dict get $r warnings] : {}}]}] \
                  nets $tn shield $shield]
    if {[llength $fault_at]} { dict set info fault_at $fault_at }
    return [dict create name $name info $info plan $plan]
}

# The Magic script: sources cells/lib.tcl, draws the items, saves NAME.mag
# in the working directory (the caller runs Magic there).
proc tame::tiler::um {v} { return [format %.3fum [g $v]] }

proc tame::tiler::script {name planfile {dir ""}} {
    variable items
    set s "# $name.tcl -- generated by tame/tiler.tcl from $planfile; do not edit.\n"
    append s "# magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $name.tcl\n"
    append s "source [tame::path cells lib.tcl]\n"
    append s "drc off\n"
    if {$dir ne ""} { append s "cd [list $dir]\n" }
    append s "# load paints on top of an old cell: start from nothing\n"
    append s "file delete -force $name.mag\n"
    append s "load $name\n"
    append s "namespace eval tame::cells {\n"
    foreach it $items {
        set k [lindex $it 0]
        switch -- $k {
            rect { append s "rect [lrange $it 1 end]\n" }
            pin  { append s "pin [lrange $it 1 end]\n" }
            label {
                lassign $it - n layer x1 y1 x2 y2
                append s "box values [um $x1] [um $y1] [um $x2] [um $y2]; label $n c $layer\n"
            }
            ring { append s "ring_draw [list [lindex $it 1]]\n" }
            erase {
                lassign $it - layer x1 y1 x2 y2
                append s "box values [um $x1] [um $y1] [um $x2] [um $y2]; erase $layer\n"
            }
            res - mim { append s "${k}_draw [lrange $it 1 end]\n" }
        }
    }
    append s "}\n"
    append s "select top cell\n"
    append s "save $name\n"
    append s "puts \"tame-layout-drawn $name\"\n"
    return $s
}

# Write build/layout/NAME/NAME.tcl and NAME.tiling (the info dict).
proc tame::tiler::write {planfile {outdir ""} {fault {}}} {
    set t [tile $planfile $fault]
    set name [dict get $t name]
    if {$outdir eq ""} { set outdir [tame::path build layout $name] }
    set outdir [file normalize $outdir]
    file mkdir $outdir
    tame::write_atomic [file join $outdir $name.tcl] "[script $name $planfile $outdir]quit -noprompt\n"
    tame::write_atomic [file join $outdir $name.tiling] [dict get $t info]\n
    return [dict merge $t [dict create dir $outdir]]
}
