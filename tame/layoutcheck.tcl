# tame/layoutcheck.tcl -- the layout check of brief part 6: the guard rings
# and the shield on the well-bias net exist, found from the layout itself.
#
# Input: a block's plan (what the groups and the shielded nets are) and its
# drawn layout (NAME.mag).  One Magic run (probe_script) extracts the layout
# (devices with their gate position and terminal nets) and saves the
# geometry of the nets that matter (vss, the pfet bulks, the shielded nets)
# with `select net` / `select save`; everything else is plain Tcl on the
# .mag/.ext text, so the check reads what was drawn, not what the tiler
# meant to draw.
#
# (a) Guard rings.  A ring is a connected region of tap (p+: psubdiff and
#     its contacts; n+: nsubdiff and its contacts) with a bounded hole; it
#     encloses a point that lies in the hole (no path to the outside that
#     does not cross tap: a ring with a gap encloses nothing).  A group of
#     the plan passes when every finger of it (matched by model and terminal
#     nets to the plan's devices and dummies) has as its innermost ring
#       - a ring of the model's tap type (p+ for nfets, n+ for pfets),
#       - that encloses fingers of this group only: the block's outer p+
#         ring encloses every nfet, so "some ring around it" would pass a
#         group whose own ring was removed,
#       - tied by li/metal to vss (p+) or to the group's bulk, the supply
#         (n+): the tap region is part of that net's saved geometry,
#       - and, for n+, inside n-well everywhere.
#     The block's own p+ ring (the outermost p+ tap) must be closed,
#     enclose every extracted device and be tied to vss (check_block_ring).
# (b) Shield.  For each shielded net (tame::tiler::shield_nets: the plan's
#     'shield' key or shield.tcl beside the plan) its route -- its met2
#     everywhere, its met1 except the pieces that land on li through an mcon
#     (a device's own drain/gate stubs) -- is sampled on a 0.1 um grid.  A sample is shielded when vss metal covers it on the layer
#     above, or vss metal is the nearest metal on both sides on its own
#     layer within 1.25 um; a sample under the net's own metal on the layer
#     above (a via landing, the MiM bottom plate) is a terminal, not route.
#     The check fails when the exposed length exceeds 5 % of the route or
#     any rectangle has more than 1.0 um exposed (the MiM tab landing,
#     0.8 um, must keep capm.11 1.34 um from the MiM: see shield_draw).
namespace eval tame::layoutcheck {
    variable U 0.005        ;# µm per Magic internal unit (magscale 1 2)
    variable step 20        ;# shield sample pitch, units (0.1 um)
    variable flank 250      ;# flank search distance, units (1.25 um)
    variable max_exposed_frac 0.05
    variable max_exposed_run 1.0   ;# um
}

# ---------------------------------------------------------------- Magic

# One Magic run: extract NAME into dir, save the geometry of each net as
# dir/net_NET.mag.  `select save` complains about the selection cell's
# timestamp and writes the file all the same: caught.
proc tame::layoutcheck::probe_script {mag dir nets} {
    set cell [file rootname [file normalize $mag]]
    set name [file tail $cell]
    set s "# layout check probe of $name (tame/layoutcheck.tcl)\ndrc off\n"
    append s "cd [list $dir]\nload [list $cell]\nselect top cell\n"
    append s "extract path [list $dir]\nextract all\n"
    foreach n $nets {
        append s "load [list $cell]\nselect top cell\n"
        append s "if {!\[catch {goto $n}\]} { select clear; select net; catch {select save [list [file join $dir net_$n]]} }\n"
    }
    append s "puts tame-probe-done\nquit -noprompt\n"
    return $s
}

proc tame::layoutcheck::probe {mag dir nets} {
    tame::signoff::init
    file mkdir $dir
    set name [file rootname [file tail $mag]]
    foreach f [glob -nocomplain -directory $dir -- net_*.mag $name.ext] { file delete -force $f }
    tame::write_atomic [file join $dir probe.tcl] [probe_script $mag $dir $nets]
    set J [dict create probe [list {} [tame::cellcheck::magic_cmd [file join $dir probe.tcl]] [file join $dir probe.log] {}]]
    tame::cellcheck::run_jobs $J 1
    if {![file exists [file join $dir $name.ext]]} {
        tame::fail "layout check: Magic did not extract $mag (see [file join $dir probe.log])"
    }
}

# ---------------------------------------------------------------- reading

# A .mag file as a dict layer -> {{x1 y1 x2 y2} ..} (internal units).
proc tame::layoutcheck::read_mag {file} {
    set d [dict create]
    if {![file readable $file]} { return $d }
    set t [tame::slurp $file]
    set layer ""
    foreach l [split $t \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c e]} {
            dict lappend d $layer [list $a $b $c $e]
        }
    }
    return $d
}

# Rectangles of the given layers of a read_mag dict.
proc tame::layoutcheck::layers {m args} {
    set out {}
    foreach ly $args { if {[dict exists $m $ly]} { lappend out {*}[dict get $m $ly] } }
    return $out
}

# MOS fingers of an extracted .ext: {model x y gate d s} per gate, x y a
# point inside the gate.  Line: device msubckt MODEL x1 y1 x2 y2 params..
# "sub" "gate" len attrs "t1" len attrs ["t2" len attrs]
proc tame::layoutcheck::read_ext {file} {
    set out {}
    set t [tame::slurp $file]
    foreach l [split $t \n] {
        if {![string match "device *" $l]} continue
        set w [lrange $l 0 end]
        set model [lindex $w 2]
        if {![regexp {^sky130_fd_pr__([np]fet\S*)$} $model -> model]} continue
        lassign [lrange $w 3 4] x y
        set rest [lrange $w 7 end]
        while {[llength $rest] && [string first = [lindex $rest 0]] >= 0} { set rest [lrange $rest 1 end] }
        set gate [lindex $rest 1]
        set terms {}
        for {set i 4} {$i < [llength $rest]} {incr i 3} { lappend terms [lindex $rest $i] }
        if {[llength $terms] == 1} { lappend terms [lindex $terms 0] }
        lappend out [list $model [expr {$x + 1}] [expr {$y + 1}] $gate [lindex $terms 0] [lindex $terms 1]]
    }
    return $out
}

# Every device of an extracted .ext (MOS fingers, resistor segments, MiM
# caps): {model x y}, x y a point inside it (sky130_fd_pr__ dropped).
proc tame::layoutcheck::read_devices {file} {
    set out {}
    foreach l [split [tame::slurp $file] \n] {
        if {![string match "device *" $l]} continue
        if {![regexp {^device \S+ sky130_fd_pr__(\S+) (-?\d+) (-?\d+)} $l -> model x y]} continue
        lappend out [list $model [expr {$x + 1}] [expr {$y + 1}]]
    }
    return $out
}

# ---------------------------------------------------------------- geometry

proc tame::layoutcheck::touch {a b} {
    lassign $a x1 y1 x2 y2; lassign $b X1 Y1 X2 Y2
    return [expr {$x1 <= $X2 && $X1 <= $x2 && $y1 <= $Y2 && $Y1 <= $y2}]
}

proc tame::layoutcheck::inside {x y r} {
    lassign $r x1 y1 x2 y2
    return [expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
}

# Connected groups of touching rectangles (union-find on a bucket index).
proc tame::layoutcheck::components {rects} {
    set n [llength $rects]
    set par {}
    for {set i 0} {$i < $n} {incr i} { lappend par $i }
    set idx [index $rects]
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        foreach j [near $idx {*}$r] {
            if {$j <= $i || ![touch $r [lindex $rects $j]]} continue
            set a $i; while {[lindex $par $a] != $a} { set a [lindex $par $a] }
            set b $j; while {[lindex $par $b] != $b} { set b [lindex $par $b] }
            if {$a != $b} { lset par $b $a }
        }
    }
    set c [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set a $i; while {[lindex $par $a] != $a} { set a [lindex $par $a] }
        dict lappend c $a [lindex $rects $i]
    }
    return [dict values $c]
}

# Bucket index of rectangles (400 units = 2 um buckets): {B rects array}.
proc tame::layoutcheck::index {rects} {
    set B 400
    set a [dict create]
    set i 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set bx [expr {$x1 / $B}]} {$bx <= $x2 / $B} {incr bx} {
            for {set by [expr {$y1 / $B}]} {$by <= $y2 / $B} {incr by} { dict lappend a $bx,$by $i }
        }
        incr i
    }
    return [list $B $rects $a]
}

# Indices of the rectangles whose buckets meet the box.
proc tame::layoutcheck::near {idx x1 y1 x2 y2} {
    lassign $idx B rects a
    set out {}
    for {set bx [expr {int(floor(double($x1) / $B))}]} {$bx <= int(floor(double($x2) / $B))} {incr bx} {
        for {set by [expr {int(floor(double($y1) / $B))}]} {$by <= int(floor(double($y2) / $B))} {incr by} {
            if {[dict exists $a $bx,$by]} { lappend out {*}[dict get $a $bx,$by] }
        }
    }
    return [lsort -integer -unique $out]
}

proc tame::layoutcheck::covers {idx x y} {
    foreach i [near $idx $x $y $x $y] {
        if {[inside $x $y [lindex $idx 1 $i]]} { return 1 }
    }
    return 0
}

# A tap region as a ring: the cells of its compressed grid that no path from
# outside the bounding box reaches without crossing tap.  Returns {} when
# the region encloses nothing, else {bbox xs ys holes} (holes: dict i,j).
proc tame::layoutcheck::ring_of {rects} {
    set xs {}; set ys {}
    foreach r $rects { lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set idx [index $rects]
    set full [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            if {[covers $idx $cx $cy]} { dict set full $i,$j 1 }
        }
    }
    # flood from the outer corner cell through cells that are not tap
    set seen [dict create 0,0 1]
    set todo {{0 0}}
    while {[llength $todo]} {
        lassign [lindex $todo end] i j
        set todo [lrange $todo 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]; set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[dict exists $seen $a,$b] || [dict exists $full $a,$b]} continue
            dict set seen $a,$b 1
            lappend todo [list $a $b]
        }
    }
    set holes [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![dict exists $seen $i,$j] && ![dict exists $full $i,$j]} { dict set holes $i,$j 1 }
        }
    }
    if {![dict size $holes]} { return {} }
    set bb [list [lindex $xs 1] [lindex $ys 1] [lindex $xs end-1] [lindex $ys end-1]]
    return [dict create bbox $bb xs $xs ys $ys holes $holes rects $rects]
}

proc tame::layoutcheck::encloses {ring x y} {
    if {![inside $x $y [dict get $ring bbox]]} { return 0 }
    set i [lsearch -bisect -real [dict get $ring xs] $x]
    set j [lsearch -bisect -real [dict get $ring ys] $y]
    return [dict exists [dict get $ring holes] $i,$j]
}

proc tame::layoutcheck::bbox_area {b} {
    lassign $b x1 y1 x2 y2
    return [expr {double($x2 - $x1) * ($y2 - $y1)}]
}

proc tame::layoutcheck::um_box {b} {
    variable U
    return [join [lmap v $b {format %.2f [expr {$v * $U}]}] " "]
}

# Every ring of the layout: {type ptap|ntap bbox .. ring} sorted small first.
proc tame::layoutcheck::rings {m} {
    set out {}
    foreach {type lys} {ptap {psubdiff psubdiffcont} ntap {nsubdiff nsubdiffcont}} {
        foreach c [components [layers $m {*}$lys]] {
            set r [ring_of $c]
            if {$r ne ""} { lappend out [dict merge $r [dict create type $type]] }
        }
    }
    return [lsort -command [list apply {{a b} {
        set x [tame::layoutcheck::bbox_area [dict get $a bbox]]
        set y [tame::layoutcheck::bbox_area [dict get $b bbox]]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}] $out]
}

# Index of the innermost ring around a point, -1 when none.
proc tame::layoutcheck::innermost {rings x y} {
    set i 0
    foreach r $rings {
        if {[encloses $r $x $y]} { return $i }
        incr i
    }
    return -1
}

# Is every rectangle of rs covered by the union of cover (compressed grid)?
proc tame::layoutcheck::covered {rs cover} {
    set idx [index $cover]
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        set xs [list $x1 $x2]; set ys [list $y1 $y2]
        foreach i [near $idx {*}$r] {
            lassign [lindex $cover $i] a b c d
            foreach v [list $a $c] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
            foreach v [list $b $d] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
        }
        set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            for {set j 0} {$j < [llength $ys] - 1} {incr j} {
                set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
                set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
                if {![covers $idx $cx $cy]} { return 0 }
            }
        }
    }
    return 1
}

# Does any rectangle of rs overlap any of others?
proc tame::layoutcheck::overlaps {rs others} {
    set idx [index $others]
    foreach r $rs {
        foreach i [near $idx {*}$r] { if {[touch $r [lindex $others $i]]} { return 1 } }
    }
    return 0
}

# ---------------------------------------------------------------- (a) rings

# Plan signatures: model|gate|{diffusions} -> groups (members and dummies).
proc tame::layoutcheck::signatures {plan} {
    set sig [dict create]
    dict for {gn g} [dict get $plan groups] {
        foreach m [dict get $g members] {
            set d [dict get $plan devices $m]
            dict lappend sig [sig_of [dict get $d model] [dict get $d nets]] $gn
        }
    }
    set dums {}
    if {[dict exists $plan dummies]} { dict for {k d} [dict get $plan dummies] { lappend dums $d } }
    dict for {k d} [dict get $plan devices] { if {[dict get $d role] eq "dummy"} { lappend dums $d } }
    foreach d $dums {
        if {[dict exists $d group] && [dict exists $plan groups [dict get $d group]]} {
            dict lappend sig [sig_of [dict get $d model] [dict get $d nets]] [dict get $d group]
        }
    }
    return [dict map {k v} $sig {lsort -unique $v}]
}

proc tame::layoutcheck::sig_of {model nets} {
    return [list $model [dict get $nets g] [lsort [list [dict get $nets d] [dict get $nets s]]]]
}

# The tap type a model's bulk needs (cells/lib's table, via the tiler).
proc tame::layoutcheck::tap_type {model} {
    return [lindex [dict get [tame::tiler::mos_layers] $model] 3]
}

proc tame::layoutcheck::tap_layers {type} {
    return [expr {$type eq "ptap" ? {psubdiff psubdiffcont} : {nsubdiff nsubdiffcont}}]
}

# Rings of every group: returns {group {pass problems fingers ring}}.
proc tame::layoutcheck::check_rings {plan m fingers nets} {
    set rings [rings $m]
    set sig [signatures $plan]
    # each finger: its candidate groups and innermost ring
    set F {}
    foreach f $fingers {
        lassign $f model x y g d s
        set k [list $model $g [lsort [list $d $s]]]
        set cand [expr {[dict exists $sig $k] ? [dict get $sig $k] : {}}]
        lappend F [list $model $x $y $cand [innermost $rings $x $y] [llength $F]]
    }
    set counted {}
    set nwell [layers $m nwell]
    set out [dict create]
    dict for {gn g} [dict get $plan groups] {
        set d0 [dict get $plan devices [lindex [dict get $g members] 0]]
        set model [dict get $d0 model]
        set want [tap_type $model]
        set tie [expr {$want eq "ptap" ? "vss" : [dict get $d0 nets b]}]
        set probs {}
        # fingers whose signature names this group alone place it; a
        # finger that matches several groups (identical dummies) counts
        # where such fingers put the group's rings
        set uniq [lmap f $F {expr {[lindex $f 3] eq [list $gn] ? $f : [continue]}}]
        set own [lsort -unique [lmap f $uniq {lindex $f 4}]]
        set mine [lmap f $F {
            expr {$gn in [lindex $f 3] && ([lindex $f 3] eq [list $gn] || ![llength $uniq] || [lindex $f 4] in $own) ? $f : [continue]}
        }]
        lappend counted {*}[lmap f $mine {lindex $f 5}]
        set used [lsort -unique [lmap f $mine {lindex $f 4}]]
        if {![llength $mine]} { lappend probs "no finger of it found in the layout" }
        if {-1 in $used} {
            set n [llength [lsearch -all -index 4 -integer $mine -1]]
            lappend probs "$n of [llength $mine] fingers are inside no closed tap ring"
        }
        set boxes {}
        foreach ri $used {
            if {$ri < 0} continue
            set r [lindex $rings $ri]
            set what "[expr {[dict get $r type] eq "ptap" ? "p+" : "n+"}] ring at ([um_box [dict get $r bbox]]) um"
            lappend boxes [um_box [dict get $r bbox]]
            if {[dict get $r type] ne $want} {
                lappend probs "its fingers sit in a $what, a $model needs [expr {$want eq "ptap" ? "p+" : "n+"}]"
            }
            set others {}
            set stray 0
            foreach f $F {
                if {$gn in [lindex $f 3] || ![encloses $r [lindex $f 1] [lindex $f 2]]} continue
                if {[llength [lindex $f 3]]} { lappend others {*}[lindex $f 3] } else { incr stray }
            }
            set others [lmap o [lsort -unique $others] {string cat "group " $o}]
            if {$stray} { lappend others "$stray fingers that match no device of the plan" }
            if {[llength $others]} {
                lappend probs "no guard ring of its own: the innermost tap ring around it, the $what, also encloses [join $others {, }]"
                continue
            }
            set tl [tap_layers [dict get $r type]]
            if {![dict exists $nets $tie] || ![overlaps [dict get $r rects] [layers [dict get $nets $tie] {*}$tl]]} {
                lappend probs "the $what is not tied to $tie"
            }
            if {[dict get $r type] eq "ntap" && ![covered [dict get $r rects] $nwell]} {
                lappend probs "the $what is not inside n-well everywhere"
            }
        }
        dict set out $gn [dict create pass [expr {![llength $probs]}] problems $probs \
                              fingers [llength $mine] model $model type $want tie $tie rings $boxes]
    }
    # a finger no group claimed (it matches no device of the plan, or only
    # groups placed elsewhere) still needs a ring of its tap type
    set lost 0
    set where ""
    foreach f $F {
        if {[lindex $f 5] in $counted} continue
        set ri [lindex $f 4]
        if {$ri < 0 || [dict get [lindex $rings $ri] type] ne [tap_type [lindex $f 0]]} {
            incr lost
            set where [format "%s at (%.2f, %.2f) um" [lindex $f 0] [expr {[lindex $f 1] * $::tame::layoutcheck::U}] [expr {[lindex $f 2] * $::tame::layoutcheck::U}]]
        }
    }
    if {$lost} {
        dict set out (unassigned) [dict create pass 0 fingers $lost model - type - tie - rings {} \
            problems [list "$lost fingers of no group of the plan lie in no tap ring of their type (the last: $where)"]]
    }
    return [list $out $rings]
}

# ---------------------------------------------------------------- (a') block ring

# The block's own guard ring: the tiler draws a p+ ring on vss around
# everything (tame::tiler::block_ring).  It is found as the outermost p+ tap
# of the layout (the tap region with the largest bounding box) and passes
# when it is a closed ring (ring_of), encloses every device of the
# extraction (transistor fingers, resistor segments, MiM caps) and is tied
# to vss (its tap is part of vss's saved geometry).  A group ring cannot
# stand in for it: it does not enclose the other rows.
# Returns {pass problems bbox devices N enclosed K tie vss tied 0|1}.
proc tame::layoutcheck::check_block_ring {m devs nets} {
    variable U
    set n [llength $devs]
    set res [dict create pass 0 problems {} bbox {} devices $n enclosed 0 tie vss tied 0]
    set comps [components [layers $m {*}[tap_layers ptap]]]
    if {!$n} {
        dict set res problems [list "no device in the extraction"]
        return $res
    }
    if {![llength $comps]} {
        dict set res problems [list "no p+ tap in the layout: nothing surrounds the block's $n devices"]
        return $res
    }
    set best -1
    foreach c $comps {
        set xs {}; set ys {}
        foreach r $c { lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
        set bb [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        if {[bbox_area $bb] > $best} { set best [bbox_area $bb]; set outer $c; set obb $bb }
    }
    dict set res bbox [um_box $obb]
    set ring [ring_of $outer]
    set inbb 0; set enc 0; set first ""
    foreach d $devs {
        lassign $d model x y
        if {[inside $x $y $obb]} { incr inbb }
        if {$ring ne "" && [encloses $ring $x $y]} { incr enc; continue }
        if {$first eq ""} { set first [format "%s at (%.2f, %.2f) um" $model [expr {$x * $U}] [expr {$y * $U}]] }
    }
    dict set res enclosed $enc
    set where "the outermost p+ tap, at ([um_box $obb]) um,"
    set probs {}
    if {$enc < $n} {
        if {$inbb == $n} {
            lappend probs "$where is not closed around the block: it encloses $enc of $n devices (the first outside: $first); a gap lets the outside in"
        } elseif {$ring eq ""} {
            lappend probs "no p+ ring around the block: $where is no closed ring and spans $inbb of $n devices (the first outside: $first)"
        } else {
            lappend probs "no p+ ring around the block: $where encloses $enc of $n devices (the first outside: $first)"
        }
    }
    dict set res tied [expr {[dict exists $nets vss] && [overlaps $outer [layers [dict get $nets vss] {*}[tap_layers ptap]]]}]
    if {![dict get $res tied]} { lappend probs "$where is not tied to vss" }
    dict set res problems $probs
    dict set res pass [expr {![llength $probs]}]
    return $res
}

# ---------------------------------------------------------------- (b) shield

# Route samples of net n and how each is shielded.  The .mag splits a wire
# into strips around every contact, so the route is sampled as a region: a
# 0.1 um grid over the net's metal (contacts of the plane included); a
# sample runs along the longer of its region's two extents through it and
# stands for 0.1 um x 0.1 um / (the region's width across the run) of
# length.  Returns {route um exposed um terminal um worst um where ..}:
# worst is the longest side of the largest cluster of exposed samples.
proc tame::layoutcheck::check_shield {n m nets} {
    variable step; variable U
    set N [dict get $nets $n]
    set V [dict get $nets vss]
    set above {metal1 {metal2 via1} metal2 {metal3 via2}}
    set own {metal1 {metal1 viali via1} metal2 {metal2 via1 via2}}
    set res [dict create route 0.0 exposed 0.0 terminal 0.0 worst 0.0 where {}]
    set bad [dict create]
    foreach L {metal1 metal2} {
        set nrects [layers $N {*}[dict get $own $L]]
        set nL [index $nrects]
        set sample $nrects
        if {$L eq "metal1"} {
            # met1 that lands on li (a drain or gate stub with its mcon) is
            # the device's own wiring; the route is the met1 that does not
            set sample {}
            set vi [index [layers $N viali]]
            foreach c [components $nrects] {
                set dev 0
                foreach r $c { if {[llength [near $vi {*}$r]] && [overlaps [list $r] [layers $N viali]]} { set dev 1; break } }
                if {!$dev} { lappend sample {*}$c }
            }
        }
        set vUp [index [layers $V {*}[dict get $above $L]]]
        set nUp [index [layers $N {*}[dict get $above $L]]]
        set vL [index [layers $V {*}[dict get $own $L]]]
        # foreign metal on L: rectangles of the layout that are neither n nor vss
        set foreign [index [lmap r [layers $m {*}[dict get $own $L]] {
            lassign $r x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
            expr {[covers $vL $cx $cy] || [covers $nL $cx $cy] ? [continue] : $r}
        }]]
        set seen [dict create]
        foreach r $sample {
            lassign $r x1 y1 x2 y2
            for {set i [expr {int(ceil(($x1 - $step/2.0) / $step))}]} {$i * $step + $step/2.0 <= $x2} {incr i} {
                set x [expr {$i * $step + $step/2}]
                if {$x < $x1} continue
                for {set j [expr {int(ceil(($y1 - $step/2.0) / $step))}]} {$j * $step + $step/2.0 <= $y2} {incr j} {
                    set y [expr {$j * $step + $step/2}]
                    if {$y < $y1 || [dict exists $seen $i,$j]} continue
                    dict set seen $i,$j 1
                    set ex [extent $nL $x $y 1 0]; set ey [extent $nL $x $y 0 1]
                    set horiz [expr {$ex >= $ey}]
                    set len [expr {$step * $U * $step / double($horiz ? $ey : $ex)}]
                    dict set res route [expr {[dict get $res route] + $len}]
                    if {[covers $vUp $x $y]} continue
                    if {[covers $nUp $x $y]} { dict set res terminal [expr {[dict get $res terminal] + $len}]; continue }
                    if {[flanked $x $y $horiz $vL $foreign]} continue
                    dict set res exposed [expr {[dict get $res exposed] + $len}]
                    dict set bad $L,$i,$j 1
                }
            }
        }
    }
    # clusters of exposed samples (8-neighbours on one layer)
    set left $bad
    while {[dict size $left]} {
        set k [lindex [dict keys $left] 0]
        dict unset left $k
        lassign [split $k ,] L i j
        set todo [list [list $i $j]]
        set i1 $i; set i2 $i; set j1 $j; set j2 $j
        while {[llength $todo]} {
            lassign [lindex $todo end] a b
            set todo [lrange $todo 0 end-1]
            foreach da {-1 0 1} {
                foreach db {-1 0 1} {
                    set kk $L,[expr {$a + $da}],[expr {$b + $db}]
                    if {![dict exists $left $kk]} continue
                    dict unset left $kk
                    lappend todo [list [expr {$a + $da}] [expr {$b + $db}]]
                    set i1 [expr {min($i1, $a + $da)}]; set i2 [expr {max($i2, $a + $da)}]
                    set j1 [expr {min($j1, $b + $db)}]; set j2 [expr {max($j2, $b + $db)}]
                }
            }
        }
        set w [expr {(max($i2 - $i1, $j2 - $j1) + 1) * $step * $U}]
        if {$w > [dict get $res worst]} {
            dict set res worst $w
            dict set res where [format "on %s at (%.2f, %.2f) um" $L [expr {($i1 + $i2 + 1) * $step / 2.0 * $U}] \
                                   [expr {($j1 + $j2 + 1) * $step / 2.0 * $U}]]
        }
    }
    return $res
}

# Extent (units) of the region of idx through (x, y) along (dx, dy), walked
# in steps of the sample pitch up to 1 um either way.
proc tame::layoutcheck::extent {idx x y dx dy} {
    variable step
    set e $step
    foreach s {-1 1} {
        for {set k 1} {$k <= 10} {incr k} {
            if {![covers $idx [expr {$x + $s*$k*$step*$dx}] [expr {$y + $s*$k*$step*$dy}]]} break
            incr e $step
        }
    }
    return $e
}

# vss is the nearest metal on both sides of (x, y) across the run, within
# the flank distance.
proc tame::layoutcheck::flanked {x y horiz vL foreign} {
    variable flank
    foreach side {-1 1} {
        set dv [dist $x $y $horiz $side $vL]
        set df [dist $x $y $horiz $side $foreign]
        if {$dv > $flank || $df < $dv} { return 0 }
    }
    return 1
}

# Distance from (x, y) across the run (side -1 / +1) to the nearest
# rectangle of idx that spans the point's position along the run.
proc tame::layoutcheck::dist {x y horiz side idx} {
    variable flank
    set best 1e9
    if {$horiz} {
        set box [expr {$side < 0 ? [list $x [expr {$y - $flank}] $x $y] : [list $x $y $x [expr {$y + $flank}]]}]
    } else {
        set box [expr {$side < 0 ? [list [expr {$x - $flank}] $y $x $y] : [list $x $y [expr {$x + $flank}] $y]}]
    }
    foreach i [near $idx {*}$box] {
        lassign [lindex $idx 1 $i] x1 y1 x2 y2
        if {$horiz} {
            if {$x < $x1 || $x > $x2} continue
            set d [expr {$side < 0 ? $y - $y2 : $y1 - $y}]
        } else {
            if {$y < $y1 || $y > $y2} continue
            set d [expr {$side < 0 ? $x - $x2 : $x1 - $x}]
        }
        if {$d >= 0 && $d < $best} { set best $d }
    }
    return $best
}

# ---------------------------------------------------------------- the check

# Check a drawn layout against its plan.  dir: where the probe writes.
# Returns {block pass groups {..} shields {net {..}} messages {..} dir}.
proc tame::layoutcheck::check {planfile mag dir} {
    variable max_exposed_frac; variable max_exposed_run
    set plan [tame::tiler::read_plan $planfile]
    set name [dict get $plan block]
    set shield [tame::tiler::shield_nets $plan $planfile]
    set bulks {}
    dict for {gn g} [dict get $plan groups] {
        lappend bulks [dict get $plan devices [lindex [dict get $g members] 0] nets b]
    }
    set want [lsort -unique [concat vss $bulks $shield]]
    probe $mag $dir $want
    set m [read_mag $mag]
    set nets [dict create]
    foreach n $want {
        set f [file join $dir net_$n.mag]
        if {[file exists $f]} { dict set nets $n [read_mag $f] }
    }
    set fingers [read_ext [file join $dir $name.ext]]
    lassign [check_rings $plan $m $fingers $nets] groups rings
    set msgs {}
    dict for {gn r} $groups {
        foreach p [dict get $r problems] {
            lappend msgs [expr {$gn eq "(unassigned)" ? "guard ring: $p" : "guard ring of group $gn ([dict get $r model]): $p"}]
        }
    }
    set block [check_block_ring $m [read_devices [file join $dir $name.ext]] $nets]
    foreach p [dict get $block problems] { lappend msgs "block guard ring: $p" }
    set shields [dict create]
    foreach n $shield {
        if {![dict exists $nets $n] || ![dict exists $nets vss]} {
            lappend msgs "shield of net $n: net $n or vss not found in the layout"
            dict set shields $n [dict create pass 0 route 0 exposed 0 terminal 0 worst 0 where {}]
            continue
        }
        set s [check_shield $n $m $nets]
        set route [dict get $s route]
        set ok [expr {$route > 0 && [dict get $s exposed] <= $max_exposed_frac * $route
                      && [dict get $s worst] <= $max_exposed_run}]
        dict set s pass $ok
        if {!$ok} {
            lappend msgs [format "shield of net %s: %.1f of %.1f um of its route exposed (limit %.0f %%), longest exposed stretch %.2f um (limit %.1f um) %s" \
                              $n [dict get $s exposed] $route [expr {100 * $max_exposed_frac}] \
                              [dict get $s worst] $max_exposed_run [dict get $s where]]
        }
        dict set shields $n $s
    }
    set res [dict create block $name plan [file normalize $planfile] mag [file normalize $mag] dir $dir \
                 groups $groups blockring $block shields $shields rings [llength $rings] \
                 fingers [llength $fingers] messages $msgs pass [expr {![llength $msgs]}]]
    tame::write_atomic [file join $dir layoutcheck.txt] [summary $res]
    return $res
}

proc tame::layoutcheck::summary {res} {
    set s "layout check of [dict get $res block] ([dict get $res mag])\n"
    append s "  [dict get $res fingers] transistor fingers, [dict get $res rings] closed tap rings\n"
    dict for {gn r} [dict get $res groups] {
        if {$gn eq "(unassigned)"} {
            append s "  ring   $gn FAIL  [dict get $r fingers] fingers of no group outside a ring of their tap type\n"
            continue
        }
        append s [format "  ring   %-10s %s  %d fingers of %s in %s tied to %s%s\n" $gn \
                      [expr {[dict get $r pass] ? "PASS" : "FAIL"}] [dict get $r fingers] [dict get $r model] \
                      [expr {[dict get $r type] eq "ptap" ? "p+" : "n+"}] [dict get $r tie] \
                      [expr {[llength [dict get $r rings]] ? " at ([join [dict get $r rings] {), (}]) um" : ""}]]
    }
    if {[dict exists $res blockring]} {
        set b [dict get $res blockring]
        append s [format "  ring   %-10s %s  p+ at (%s) um enclosing %d of %d devices, tied to vss: %s\n" (block) \
                      [expr {[dict get $b pass] ? "PASS" : "FAIL"}] [dict get $b bbox] [dict get $b enclosed] \
                      [dict get $b devices] [expr {[dict get $b tied] ? "yes" : "no"}]]
    }
    dict for {n r} [dict get $res shields] {
        append s [format "  shield %-10s %s  route %.1f um, exposed %.2f um (longest %.2f um), terminal landings %.2f um\n" \
                      $n [expr {[dict get $r pass] ? "PASS" : "FAIL"}] [dict get $r route] [dict get $r exposed] \
                      [dict get $r worst] [dict get $r terminal]]
    }
    if {![dict size [dict get $res shields]]} { append s "  shield (none: the block shields no net)\n" }
    foreach msg [dict get $res messages] { append s "  ERROR $msg\n" }
    append s "RESULT [expr {[dict get $res pass] ? "PASS" : "FAIL"}]\n"
    return $s
}

# Tile and draw a plan into dir (with a planted fault, for the tests), then
# check it.  Without -mag the layout is drawn fresh from the plan.
proc tame::layoutcheck::run {planfile args} {
    set o [dict merge {-dir "" -mag "" -fault {}} $args]
    set mag [dict get $o -mag]
    if {$mag eq ""} {
        tame::signoff::init
        set t [tame::tiler::write $planfile [dict get $o -dir] [dict get $o -fault]]
        set d [dict get $t dir]
        set mag [file join $d [dict get $t name].mag]
        file delete -force $mag
        set J [dict create draw [list {} [tame::cellcheck::magic_cmd [file join $d [dict get $t name].tcl]] [file join $d draw.log] {}]]
        tame::cellcheck::run_jobs $J 1
        if {![file exists $mag]} { tame::fail "Magic did not draw [dict get $t name] (see [file join $d draw.log])" }
    } elseif {![file readable $mag]} {
        tame::fail "$mag: layout not found"
    }
    return [check $planfile $mag [file join [file dirname [file normalize $mag]] layoutcheck]]
}
