# cells/lib.tcl -- hand-drawn SKY130 leaf cells for tame-spread.
#
# Namespace tame::cells.  Every drawn thing has three procs:
#   <thing>_defaults          -> parameter dict with the default values
#   <thing>_check  params     -> params merged over the defaults, or an error
#   <thing>_draw   params     -> paints into the current edit cell (Magic),
#                                returns a dict {bbox {x1 y1 x2 y2} ...}
# Drawing is box + paint in µm.  Every dimension names the rule it meets
# (SKY130 periphery rules; Magic tech rule names in brackets where they
# differ).  Contacts are painted as contact regions (ndc, pdc, psc, nsc, pc,
# viali, xpc, mimcc); Magic cuts them into squares/slots on GDS output and
# generates NPC, NSDM/PSDM, LVTN, HVTP and RPM itself.
#
# The file only defines procs: sourcing it under plain tclsh is safe (the
# test reads tame::cells::default_set and tame::cells::expect from it).

namespace eval tame::cells {
    # Rule values used below (µm).
    variable R
    array set R {
        licon       0.17
        poly_endcap 0.13
        licon_poly  0.055
        diff_licon  0.06
        li_licon    0.08
        poly_pc_x   0.05
        poly_pc_y   0.08
        li_space    0.17
        m1_mcon     0.03
        m1_mcon_end 0.06
        tap_licon   0.12
        nwell_tap   0.18
        difftap_sp  0.27
        poly_sp     0.21
        hr_head     2.16
        capm_sp     0.84
        capm_m3     0.14
        capm_via3   0.14
    }
}

# ---------------------------------------------------------------- helpers

# Snap to the 5 nm manufacturing grid (x.1b offgrid) and format for Magic.
proc tame::cells::um {v} {
    return [format %.3fum [expr {round($v / 0.005) * 0.005}]]
}

# Paint one rectangle given in µm.
proc tame::cells::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A pin: label on layer over the rectangle, made a port with class and use.
proc tame::cells::pin {name layer x1 y1 x2 y2 {class bidirectional} {use signal}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc tame::cells::merge {defaults params} {
    foreach k [dict keys $params] {
        if {![dict exists $defaults $k]} {
            error "unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $params]
}

proc tame::cells::need {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "tame::cells: $msg" }
}

# ---------------------------------------------------------------- guard ring
# A ring of tap around the inner box {x1 y1 x2 y2}, li over the whole ring.
#   type ptap : p+ substrate ring (psubdiff + psc)
#   type ntap : n+ ring in n-well (nsubdiff + nsc); well "ring" puts n-well
#               under the ring only, "fill" also fills the inside (for pfets).

proc tame::cells::ring_defaults {} {
    return {box {0 0 5 5} type ptap tw 0.41 well ring pin B}
}

proc tame::cells::ring_check {params} {
    variable R
    set p [merge [ring_defaults] $params]
    lassign [dict get $p box] x1 y1 x2 y2
    need {[dict get $p type] in {ptap ntap}} "ring type must be ptap or ntap"
    need {[dict get $p well] in {ring fill}} "ring well must be ring or fill"
    # licon.7: tap encloses tap licon by 0.12 -> tap width >= 0.17 + 2*0.12
    need {[dict get $p tw] >= $R(licon) + 2*$R(tap_licon) - 1e-9} "ring tw < 0.41 (licon.7)"
    # contacts stop 0.06 short of each inner corner and must still be 0.17 long
    need {$x2 - $x1 >= 0.29 && $y2 - $y1 >= 0.29} "ring inner box < 0.29 (licon.1)"
    if {[dict get $p type] eq "ntap" && [dict get $p well] eq "ring"} {
        # nwell.2a: hole of a ring well (inner box shrunk by 0.18) >= 1.27
        need {$x2 - $x1 - 2*$R(nwell_tap) >= 1.27 && $y2 - $y1 - 2*$R(nwell_tap) >= 1.27} \
            "ntap ring with well=ring needs inner box >= 1.63 (nwell.2a)"
    }
    return $p
}

# n-well outside the tap: >= 0.18 (diff/tap.10: nwell encloses n-tap) and
# enough that a ring-only well is >= 0.84 wide (nwell.1).
proc tame::cells::ring_well_out {tw} {
    variable R
    return [expr {max($R(nwell_tap), 0.84 - $tw - $R(nwell_tap))}]
}

proc tame::cells::ring_draw {params} {
    variable R
    set p [ring_check $params]
    lassign [dict get $p box] x1 y1 x2 y2
    set tw [dict get $p tw]
    if {[dict get $p type] eq "ptap"} {
        set tap psubdiff; set con psc
    } else {
        set tap nsubdiff; set con nsc
    }
    set X1 [expr {$x1 - $tw}]; set Y1 [expr {$y1 - $tw}]
    set X2 [expr {$x2 + $tw}]; set Y2 [expr {$y2 + $tw}]
    # n-well first: nwell encloses n-tap by 0.18 (nwell.5 / diff/tap.10 family)
    if {[dict get $p type] eq "ntap"} {
        set e [ring_well_out $tw]
        set i $R(nwell_tap)
        if {[dict get $p well] eq "fill"} {
            rect nwell [expr {$X1-$e}] [expr {$Y1-$e}] [expr {$X2+$e}] [expr {$Y2+$e}]
        } else {
            rect nwell [expr {$X1-$e}] [expr {$Y1-$e}] [expr {$X2+$e}] [expr {$y1+$i}]
            rect nwell [expr {$X1-$e}] [expr {$y2-$i}] [expr {$X2+$e}] [expr {$Y2+$e}]
            rect nwell [expr {$X1-$e}] [expr {$Y1-$e}] [expr {$x1+$i}] [expr {$Y2+$e}]
            rect nwell [expr {$x2-$i}] [expr {$Y1-$e}] [expr {$X2+$e}] [expr {$Y2+$e}]
        }
    }
    # tap ring, width tw (licon.7)
    foreach r [list [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
                    [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]] {
        rect $tap {*}$r
        rect li {*}$r
    }
    # contact strips 0.17 wide down the middle of each side: tap encloses by
    # (tw-0.17)/2 >= 0.12 (licon.7).  They stop 0.06 short of the inner
    # corners so the corner cuts of two sides are >= 0.17 apart on the
    # diagonal (licon.2: sqrt(2)*(0.12+0.06) = 0.25).
    set h [expr {$R(licon)/2.0}]
    set g 0.06
    set mx [expr {$x1 - $tw/2.0}]; set Mx [expr {$x2 + $tw/2.0}]
    set my [expr {$y1 - $tw/2.0}]; set My [expr {$y2 + $tw/2.0}]
    rect $con [expr {$x1+$g}] [expr {$my-$h}] [expr {$x2-$g}] [expr {$my+$h}]
    rect $con [expr {$x1+$g}] [expr {$My-$h}] [expr {$x2-$g}] [expr {$My+$h}]
    rect $con [expr {$mx-$h}] [expr {$y1+$g}] [expr {$mx+$h}] [expr {$y2-$g}]
    rect $con [expr {$Mx-$h}] [expr {$y1+$g}] [expr {$Mx+$h}] [expr {$y2-$g}]
    if {[dict get $p pin] ne ""} {
        pin [dict get $p pin] li $x1 $Y1 $x2 $y1 bidirectional \
            [expr {[dict get $p type] eq "ptap" ? "ground" : "power"}]
    }
    set bb [list $X1 $Y1 $X2 $Y2]
    if {[dict get $p type] eq "ntap"} {
        set e [ring_well_out $tw]
        set bb [list [expr {$X1-$e}] [expr {$Y1-$e}] [expr {$X2+$e}] [expr {$Y2+$e}]]
    }
    return [dict create bbox $bb]
}

# ---------------------------------------------------------------- MOS array
# nf unit fingers of width w, length l on one diffusion, nd dummy fingers at
# each end, inside a guard ring that is the bulk tap.  Fingers are vertical
# poly stripes; source/drain regions alternate S D S D ... starting with S.
#   G : poly bus above the diffusion (li over pc)
#   D : met1 bus above the G bus, met1 stripes down to viali on the D regions
#   S : li bus below the diffusion, li stripes up the S regions
#   B : the guard ring (ptap for nfets, ntap with filled n-well for pfets)
# Dummy gates go up to their own pc and li to the ring (off: gate = bulk);
# the outer diffusion of a dummy is tied to the net of its inner side.

proc tame::cells::mos_types {} {
    # device -> {diff contact gate-type ring-type}
    return {
        nfet_01v8     {ndiff ndc nfet    ptap}
        nfet_01v8_lvt {ndiff ndc nfetlvt ptap}
        pfet_01v8     {pdiff pdc pfet    ntap}
        pfet_01v8_hvt {pdiff pdc pfethvt ntap}
    }
}

proc tame::cells::mos_defaults {} {
    return {type nfet_01v8 w 1.0 l 0.5 nf 4 nd 1 sd 0.36 tw 0.41}
}

proc tame::cells::mos_check {params} {
    variable R
    set p [merge [mos_defaults] $params]
    dict with p {}
    need {[dict exists [mos_types] $type]} "mos type '$type' not one of [dict keys [mos_types]]"
    # diff/tap.2: transistor width >= 0.42; poly.1a: L >= 0.15
    need {$w >= 0.42 - 1e-9} "w < 0.42 (diff/tap.2)"
    need {$l >= 0.15 - 1e-9} "l < 0.15 (poly.1a)"
    need {[string is integer -strict $nf] && $nf >= 1} "nf must be an integer >= 1"
    need {[string is integer -strict $nd] && $nd >= 0} "nd must be an integer >= 0"
    # sd: licon.11 + licon.1 + licon.11 = 0.28; 0.36 also keeps dummy pc pads
    # (0.27 wide) 0.21 from the G bus (poly.2): (sd + l) - 0.27 >= 0.21 -> sd+l >= 0.48
    need {$sd >= 0.28 - 1e-9 && $sd + $l >= 0.48 - 1e-9} "sd too small (licon.11, poly.2)"
    return $p
}

# Net of S/D region r (0 .. nf+2nd): S or D.
proc tame::cells::mos_region_net {r nf nd} {
    if {$r <= $nd} { return S }
    if {$r >= $nd + $nf} { set r [expr {$nd + $nf}] }
    return [expr {($r - $nd) % 2 ? "D" : "S"}]
}

proc tame::cells::mos_draw {params} {
    variable R
    set p [mos_check $params]
    dict with p {}
    lassign [dict get [mos_types] $type] diff dcon gate rtype
    set P  [expr {$sd + $l}]               ;# finger pitch
    set ng [expr {$nf + 2*$nd}]            ;# gates incl. dummies
    set xd [expr {$ng*$P + $sd}]           ;# diffusion length
    set h  [expr {$R(licon)/2.0}]

    # Vertical plan (y = 0 .. w is the diffusion):
    set gb1 [expr {$w + 0.25}]  ;# poly bus bottom: poly.4 diff spacing 0.075, pc to diff 0.19 (licon.14)
    set gb2 [expr {$gb1 + $R(licon) + 2*$R(poly_pc_y)}] ;# 0.33 high: poly encloses pc 0.08 (licon.8a)
    set db1 [expr {$gb2 + 0.17}]  ;# D met1 bus
    set db2 [expr {$db1 + 0.30}]
    set yt  [expr {$db2 + 0.20}]  ;# ring inner top
    set sb2 -0.20                  ;# S li bus top: 0.18 below D li ends (li.3 0.17)
    set sb1 -0.50
    set yb  [expr {$sb1 - 0.20}]  ;# ring inner bottom: li.3 to ring li
    set xl  [expr {-$R(difftap_sp) - 0.03}]   ;# diff/tap.3 0.27 to the ring
    set xr  [expr {$xd + $R(difftap_sp) + 0.03}]

    # diffusion
    rect $diff 0 0 $xd $w

    # gates
    set cg {}
    for {set g 0} {$g < $ng} {incr g} {
        set x [expr {$g*$P + $sd}]
        lappend cg [expr {$x + $l/2.0}]
        # poly.8: poly end cap 0.13 past the diffusion; up into bus/pad
        rect poly $x [expr {-$R(poly_endcap)}] [expr {$x + $l}] $gb1
        rect $gate $x 0 [expr {$x + $l}] $w
    }
    # G bus over the real gates (at least a pc pad wide)
    set c0 [lindex $cg $nd]; set c1 [lindex $cg [expr {$nd + $nf - 1}]]
    set ga [expr {min($c0 - $l/2.0, $c0 - $h - $R(poly_pc_x))}]
    set gz [expr {max($c1 + $l/2.0, $c1 + $h + $R(poly_pc_x))}]
    rect poly $ga $gb1 $gz $gb2
    # licon.8/8a: poly encloses pc 0.05, 0.08 on the other pair of sides
    rect pc [expr {$ga + $R(poly_pc_x)}] [expr {$gb1 + $R(poly_pc_y)}] \
            [expr {$gz - $R(poly_pc_x)}] [expr {$gb2 - $R(poly_pc_y)}]
    # li.5: li encloses pc 0.08 in y
    rect li [expr {$ga + $R(poly_pc_x)}] $gb1 [expr {$gz - $R(poly_pc_x)}] $gb2
    pin G li [expr {$ga + $R(poly_pc_x)}] $gb1 [expr {$gz - $R(poly_pc_x)}] $gb2 input

    # dummy gates: pc pad 0.27 x 0.33, li up to the ring (gate tied to bulk)
    for {set g 0} {$g < $ng} {incr g} {
        if {$g >= $nd && $g < $nd + $nf} continue
        set c [lindex $cg $g]
        set px [expr {$h + $R(poly_pc_x)}]
        rect poly [expr {$c - $px}] $gb1 [expr {$c + $px}] $gb2
        rect pc [expr {$c - $h}] [expr {$gb1 + $R(poly_pc_y)}] [expr {$c + $h}] [expr {$gb2 - $R(poly_pc_y)}]
        rect li [expr {$c - $h}] $gb1 [expr {$c + $h}] $yt
    }

    # source/drain regions
    set sx {}; set dx {}
    for {set r 0} {$r <= $ng} {incr r} {
        set cx [expr {$r*$P + $sd/2.0}]
        # licon.5a/5c: diff encloses licon 0.06 at the strip ends
        rect $dcon [expr {$cx - $h}] $R(diff_licon) [expr {$cx + $h}] [expr {$w - $R(diff_licon)}]
        # li.5: li extends 0.08 past the contact strip ends
        set ly1 [expr {$R(diff_licon) - $R(li_licon)}]
        set ly2 [expr {$w - $R(diff_licon) + $R(li_licon)}]
        if {[mos_region_net $r $nf $nd] eq "S"} {
            rect li [expr {$cx - $h}] $sb1 [expr {$cx + $h}] $ly2
            lappend sx $cx
        } else {
            rect li [expr {$cx - $h}] $ly1 [expr {$cx + $h}] $ly2
            # mcon stacked on the contact strip; m1.4/m1.5: met1 encloses
            # mcon 0.03, 0.06 at the ends
            rect viali [expr {$cx - $h}] $R(diff_licon) [expr {$cx + $h}] [expr {$w - $R(diff_licon)}]
            set mx [expr {$h + $R(m1_mcon)}]
            rect metal1 [expr {$cx - $mx}] [expr {$R(diff_licon) - $R(m1_mcon_end)}] [expr {$cx + $mx}] $db2
            lappend dx $cx
        }
    }
    # S bus (li) and D bus (met1)
    set s0 [expr {[lindex $sx 0] - $h}]; set s1 [expr {[lindex $sx end] + $h}]
    rect li $s0 $sb1 $s1 $sb2
    pin S li $s0 $sb1 $s1 $sb2 bidirectional
    set mx [expr {$h + $R(m1_mcon)}]
    set d0 [expr {[lindex $dx 0] - $mx}]; set d1 [expr {[lindex $dx end] + $mx}]
    rect metal1 $d0 $db1 $d1 $db2
    pin D metal1 $d0 $db1 $d1 $db2 bidirectional

    # guard ring = bulk tap
    set rp [list box [list $xl $yb $xr $yt] type $rtype tw $tw pin B]
    if {$rtype eq "ntap"} { dict set rp well fill }
    set rr [ring_draw $rp]
    return [dict create bbox [dict get $rr bbox] device sky130_fd_pr__$type]
}

# ---------------------------------------------------------------- MiM tile
# One sky130_fd_pr__cap_mim_m3_1 of side w in a square tile of pitch w + 2m.
# met3 (bottom plate) fills the whole tile and met4 carries a 1 µm strap
# from edge to edge across the top plate, so abutted tiles share both
# plates.  m >= capm.2a/2 = 0.42 (capm spacing across the tile edge),
# >= capm.3 0.14 (met3 encloses capm), and >= 0.55 for Magic's met4.5a:
# it takes the strap within 0.4 of each (> 3 µm, "huge") top plate as a
# separate halo feature, so the strap between two plates (2*(m+0.05) long)
# must leave >= 0.4 between the two halos: 2*(m+0.05) >= 1.2.

proc tame::cells::mim_defaults {} {
    return {w 10.0 m 0.6 strap 1.0 pins 1}
}

proc tame::cells::mim_check {params {strict 1}} {
    variable R
    set p [merge [mim_defaults] $params]
    dict with p {}
    need {$w >= 2.0 - 1e-9 && $w <= 30.0 + 1e-9} "mim w outside 2 .. 30 (model range; capm.1 1.0)"
    need {$m >= $R(capm_m3) - 1e-9} "mim m < 0.14 (capm.3)"
    if {$strict} {
        need {2*$m >= $R(capm_sp) - 1e-9} "mim tile margin < 0.42: capm.2a across abutted tiles"
        need {2*($m + 0.05) >= 1.2 - 1e-9} "mim tile margin < 0.55: met4.5a halos across abutted tiles"
    }
    need {$strap >= 0.3 && $strap <= $w} "mim strap outside 0.3 .. w"
    return $p
}

# Draw one tile with its lower left corner at (x0, y0).
proc tame::cells::mim_draw {params {x0 0} {y0 0} {strict 1}} {
    variable R
    set p [mim_check $params $strict]
    dict with p {}
    set P [expr {$w + 2*$m}]
    set X [expr {$x0 + $P}]; set Y [expr {$y0 + $P}]
    rect metal3 $x0 $y0 $X $Y
    set cx1 [expr {$x0 + $m}]; set cy1 [expr {$y0 + $m}]
    set cx2 [expr {$cx1 + $w}]; set cy2 [expr {$cy1 + $w}]
    rect mimcap $cx1 $cy1 $cx2 $cy2
    # capm.4: capm encloses via3 (mimcc cuts) by 0.14; the cuts sit 0.06
    # inside the mimcc region, so inset the region 0.1
    set e 0.10
    rect mimcc [expr {$cx1+$e}] [expr {$cy1+$e}] [expr {$cx2-$e}] [expr {$cy2-$e}]
    # met4 top plate over the contact region, strap to both tile edges
    # met4 encloses the via3 cuts (0.06 inside mimcc) by 0.065 (via3.4 /
    # met4.3): plate 0.05 outside the mimcc region, still 0.05 inside capm
    set e4 0.05
    rect metal4 [expr {$cx1+$e4}] [expr {$cy1+$e4}] [expr {$cx2-$e4}] [expr {$cy2-$e4}]
    set sy [expr {$y0 + $P/2.0}]
    set s2 [expr {$strap/2.0}]
    rect metal4 $x0 [expr {$sy-$s2}] $X [expr {$sy+$s2}]
    if {$pins} {
        pin TOP metal4 $x0 [expr {$sy-$s2}] [expr {$x0+$m}] [expr {$sy+$s2}]
        pin BOT metal3 $x0 $y0 [expr {$x0+$m}] [expr {$y0+$m}]
    }
    return [dict create bbox [list $x0 $y0 $X $Y] device sky130_fd_pr__cap_mim_m3_1]
}

# nx x ny abutted tiles (one capacitor of nx*ny units).  strict 0 lets a
# caller cut the margin below capm.2a (used to plant a DRC fault).
proc tame::cells::mim_array_defaults {} {
    return {w 10.0 m 0.6 strap 1.0 nx 2 ny 2 strict 1}
}

proc tame::cells::mim_array_draw {params} {
    set p [merge [mim_array_defaults] $params]
    dict with p {}
    need {$nx >= 1 && $ny >= 1} "mim array nx, ny >= 1"
    set t [dict create w $w m $m strap $strap]
    set P [expr {$w + 2*$m}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            dict set t pins [expr {$i == 0 && $j == 0}]
            mim_draw $t [expr {$i*$P}] [expr {$j*$P}] $strict
        }
    }
    return [dict create bbox [list 0 0 [expr {$nx*$P}] [expr {$ny*$P}]] device sky130_fd_pr__cap_mim_m3_1]
}

# ---------------------------------------------------------------- res_high_po
# One segment: xhrpoly body w x l between two xpc heads 2.16 long (licon.1c
# slot 2.0 + 2 x 0.08), li and met1 on each head.  Tile width w + gap with the
# body centred, so abutted tiles are gap apart (poly.2 0.21 [Magic: precision
# resistor spacing 0.21]; RPM of neighbours merges since gap < rpm.2 0.84).
# Extracts as sky130_fd_pr__res_high_po_<w> with l = drawn body + 0.16.

proc tame::cells::res_widths {} {
    return {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

proc tame::cells::res_defaults {} {
    return {w 1.41 l 10.0 gap 0.5 pins 1 m1 1}
}

proc tame::cells::res_check {params} {
    variable R
    set p [merge [res_defaults] $params]
    dict with p {}
    set ok 0
    foreach {v s} [res_widths] { if {abs($w - $v) < 1e-6} { set ok 1 } }
    need {$ok} "res w must be one of [dict keys [res_widths]]"
    need {$l >= 0.50 - 1e-9} "res l < 0.5 (model lmin)"
    need {$gap >= $R(poly_sp) - 1e-9} "res gap < 0.21 (poly.2)"
    return $p
}

proc tame::cells::res_model {w} {
    foreach {v s} [res_widths] {
        if {abs($w - $v) < 1e-6} { return sky130_fd_pr__res_high_po_$s }
    }
    error "no res_high_po model for w=$w"
}

# Segment with its tile's lower left corner at (x0, y0); pins A (bottom
# head) and B (top head) when pins is set.  Returns head rectangles too.
proc tame::cells::res_draw {params {x0 0} {y0 0}} {
    variable R
    set p [res_check $params]
    dict with p {}
    set H $R(hr_head)
    set xa [expr {$x0 + $gap/2.0}]; set xb [expr {$xa + $w}]
    set b1 $y0;                      set b2 [expr {$y0 + $H}]
    set t1 [expr {$b2 + $l}];        set t2 [expr {$t1 + $H}]
    rect xhrpoly $xa $b2 $xb $t1
    foreach {y1 y2} [list $b1 $b2 $t1 $t2] {
        # xpc (poly resistor contact) region: Magic cuts 0.19 x 2.0 slots
        # 0.08 inside it (licon.1b/1c) and puts li over it
        rect xpc $xa $y1 $xb $y2
        if {$m1} {
            # mcon over the head, inset 0.08 from the slot ends; met1 over
            # the whole head encloses it by >= 0.06 (m1.4/m1.5)
            rect viali [expr {$xa + 0.08}] [expr {$y1 + 0.08}] [expr {$xb - 0.08}] [expr {$y2 - 0.08}]
            rect metal1 $xa $y1 $xb $y2
        }
    }
    if {$pins} {
        set pl [expr {$m1 ? "metal1" : "li"}]
        pin A $pl $xa $b1 $xb $b2
        pin B $pl $xa $t1 $xb $t2
    }
    return [dict create bbox [list $x0 $y0 [expr {$x0 + $w + $gap}] $t2] \
                head_a [list $xa $b1 $xb $b2] head_b [list $xa $t1 $xb $t2] \
                device [res_model $w]]
}

# n segments in series (met1 straps alternately at the top and bottom heads)
# between pins A and B, nd dummy segments at each end.  With guard 1 a p+
# ring (pin SUB) surrounds the array and the dummies' heads are tied to it
# by li; with guard 0 each dummy's heads are shorted by li (pins DUML<i>,
# DUMR<i>).
proc tame::cells::res_array_defaults {} {
    return {w 1.41 l 10.0 gap 0.5 n 4 nd 1 guard 1}
}

proc tame::cells::res_array_draw {params} {
    set p [merge [res_array_defaults] $params]
    dict with p {}
    need {$n >= 1 && $nd >= 0} "res array n >= 1, nd >= 0"
    set P [expr {$w + $gap}]
    set tot [expr {$n + 2*$nd}]
    set seg {}
    for {set i 0} {$i < $tot} {incr i} {
        set real [expr {$i >= $nd && $i < $nd + $n}]
        # dummies: no met1, tied to the ring (or own pins) on li
        lappend seg [res_draw [dict create w $w l $l gap $gap pins 0 m1 $real] [expr {$i*$P}] 0]
    }
    # series straps between real segments k and k+1: top for even k
    for {set k 0} {$k < $n - 1} {incr k} {
        set s0 [lindex $seg [expr {$nd + $k}]]; set s1 [lindex $seg [expr {$nd + $k + 1}]]
        set which [expr {$k % 2 ? "head_a" : "head_b"}]
        lassign [dict get $s0 $which] xa y1 - y2
        lassign [dict get $s1 $which] - - xb -
        rect metal1 $xa $y1 $xb $y2
    }
    set first [lindex $seg $nd]; set last [lindex $seg [expr {$nd + $n - 1}]]
    pin A metal1 {*}[dict get $first head_a]
    pin B metal1 {*}[dict get $last [expr {$n % 2 ? "head_b" : "head_a"}]]
    lassign [dict get [lindex $seg 0] bbox] X1 Y1 - Y2
    lassign [dict get [lindex $seg end] bbox] - - X2 -
    set bb [list $X1 $Y1 $X2 $Y2]
    if {$guard} {
        # poly.9 [Magic]: precision resistor to diffusion >= 0.48; ring
        # inner edge 0.6 from the outermost poly
        set e 0.6
        set xi1 [expr {$X1 + $gap/2.0 - $e}]; set xi2 [expr {$X2 - $gap/2.0 + $e}]
        set yi1 [expr {$Y1 - $e}];           set yi2 [expr {$Y2 + $e}]
        set rr [ring_draw [list box [list $xi1 $yi1 $xi2 $yi2] type ptap pin SUB]]
        set bb [dict get $rr bbox]
        # dummy heads to the ring on li (head width, li.1 ok)
        for {set i 0} {$i < $tot} {incr i} {
            if {$i >= $nd && $i < $nd + $n} continue
            lassign [dict get [lindex $seg $i] head_a] xa ya1 xb -
            rect li $xa $yi1 $xb $ya1
            lassign [dict get [lindex $seg $i] head_b] xa - xb yb2
            rect li $xa $yb2 $xb $yi2
        }
    } else {
        for {set i 0} {$i < $nd} {incr i} {
            foreach {j nm} [list $i DUML[expr {$i+1}] [expr {$tot-1-$i}] DUMR[expr {$i+1}]] {
                set s [lindex $seg $j]
                lassign [dict get $s head_a] xa - xb ya2
                lassign [dict get $s head_b] - yb1 - -
                # tie the dummy's heads together with li over the body
                rect li $xa $ya2 $xb $yb1
                pin $nm li {*}[dict get $s head_a]
            }
        }
    }
    return [dict create bbox $bb device [res_model $w]]
}

# ---------------------------------------------------------------- default set
# {cell kind params}.  kind names the _draw proc.
proc tame::cells::default_set {} {
    return {
        tame_nfet_01v8      mos       {type nfet_01v8     w 1.0 l 0.5 nf 4}
        tame_nfet_01v8_lvt  mos       {type nfet_01v8_lvt w 1.0 l 0.5 nf 4}
        tame_pfet_01v8      mos       {type pfet_01v8     w 1.0 l 0.5 nf 4}
        tame_pfet_01v8_hvt  mos       {type pfet_01v8_hvt w 1.0 l 0.5 nf 4}
        tame_cap_mim_m3_1   mim       {w 10.0}
        tame_res_high_po    res       {w 1.41 l 10.0}
        tame_res_high_po_arr res_array {w 1.41 l 10.0 n 4 nd 1}
        tame_ring_ptap      ring      {box {0 0 5 5} type ptap}
        tame_ring_ntap      ring      {box {0 0 5 5} type ntap well ring}
    }
}

# Expected extraction of a cell: list of {model w l count} (µm), counting
# devices by their parameters; dummies counted as separate entries.
proc tame::cells::expect {kind params} {
    switch -- $kind {
        mos {
            set p [mos_check $params]
            set m sky130_fd_pr__[dict get $p type]
            set r [list [list $m [dict get $p w] [dict get $p l] [dict get $p nf] real]]
            if {[dict get $p nd] > 0} {
                lappend r [list $m [dict get $p w] [dict get $p l] [expr {2*[dict get $p nd]}] dummy]
            }
            return $r
        }
        mim {
            set p [mim_check $params]
            return [list [list sky130_fd_pr__cap_mim_m3_1 [dict get $p w] [dict get $p w] 1 real]]
        }
        mim_array {
            set p [merge [mim_array_defaults] $params]
            return [list [list sky130_fd_pr__cap_mim_m3_1 [dict get $p w] [dict get $p w] \
                              [expr {[dict get $p nx]*[dict get $p ny]}] real]]
        }
        res {
            set p [res_check $params]
            return [list [list [res_model [dict get $p w]] [dict get $p w] \
                              [expr {[dict get $p l] + 0.16}] 1 real]]
        }
        res_array {
            set p [merge [res_array_defaults] $params]
            set m [res_model [dict get $p w]]
            set L [expr {[dict get $p l] + 0.16}]
            set r [list [list $m [dict get $p w] $L [dict get $p n] real]]
            if {[dict get $p nd] > 0} {
                lappend r [list $m [dict get $p w] $L [expr {2*[dict get $p nd]}] dummy]
            }
            return $r
        }
        ring { return {} }
        default { error "unknown kind $kind" }
    }
}

# Draw one cell from scratch into dir/name.mag (Magic only).
proc tame::cells::make_cell {dir name kind params} {
    set f [file join $dir $name.mag]
    file delete -force $f
    # load by bare name from inside dir: a path given to load would become
    # part of a new cell's name (and of its GDS structure name)
    set cwd [pwd]
    cd $dir
    load $name
    select top cell
    ${kind}_draw $params
    select clear
    save $name
    cd $cwd
    return $f
}
