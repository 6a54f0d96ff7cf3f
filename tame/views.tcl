# tame/views.tcl -- the views of a signed-off block (blocks/NAME/):
#   NAME.lef      Magic's LEF of the tiled layout, pins with their directions
#   NAME.sym      an xschem symbol (pins in the .subckt order of
#                 docs/interfaces.md) that loads with the kit's xschemrc
#   NAME.va       a Verilog-A macro-model (DC gain, GBW, output limits,
#                 supply current, bias-pin load) fitted to the transistor
#                 netlist's simulated figures; OpenVAF compiles it and the
#                 same bench decks measure it against the netlist
#   datasheet.md  generated from the check results, with PNG plots: loop
#                 gain Bode, step response, Monte Carlo histograms
# The PNGs are drawn by a small raster plotter here (Tcl's zlib gives the
# deflate and CRC a PNG needs), so no plotting package is required.
namespace eval tame::views {
    # 5x7 glyphs, ASCII 32..126, one byte per column, bit 0 at the top.
    variable font {
        00 00 00 00 00  00 00 5F 00 00  00 07 00 07 00  14 7F 14 7F 14  24 2A 7F 2A 12
        23 13 08 64 62  36 49 55 22 50  00 05 03 00 00  00 1C 22 41 00  00 41 22 1C 00
        08 2A 1C 2A 08  08 08 3E 08 08  00 50 30 00 00  08 08 08 08 08  00 60 60 00 00
        20 10 08 04 02  3E 51 49 45 3E  00 42 7F 40 00  42 61 51 49 46  21 41 45 4B 31
        18 14 12 7F 10  27 45 45 45 39  3C 4A 49 49 30  01 71 09 05 03  36 49 49 49 36
        06 49 49 29 1E  00 36 36 00 00  00 56 36 00 00  00 08 14 22 41  14 14 14 14 14
        41 22 14 08 00  02 01 51 09 06  32 49 79 41 3E  7E 11 11 11 7E  7F 49 49 49 36
        3E 41 41 41 22  7F 41 41 22 1C  7F 49 49 49 41  7F 09 09 01 01  3E 41 41 51 32
        7F 08 08 08 7F  00 41 7F 41 00  20 40 41 3F 01  7F 08 14 22 41  7F 40 40 40 40
        7F 02 04 02 7F  7F 04 08 10 7F  3E 41 41 41 3E  7F 09 09 09 06  3E 41 51 21 5E
        7F 09 19 29 46  46 49 49 49 31  01 01 7F 01 01  3F 40 40 40 3F  1F 20 40 20 1F
        7F 20 18 20 7F  63 14 08 14 63  03 04 78 04 03  61 51 49 45 43  00 00 7F 41 41
        02 04 08 10 20  41 41 7F 00 00  04 02 01 02 04  40 40 40 40 40  00 01 02 04 00
        20 54 54 54 78  7F 48 44 44 38  38 44 44 44 20  38 44 44 48 7F  38 54 54 54 18
        08 7E 09 01 02  08 14 54 54 3C  7F 08 04 04 78  00 44 7D 40 00  20 40 44 3D 00
        00 7F 10 28 44  00 41 7F 40 00  7C 04 18 04 78  7C 08 04 04 78  38 44 44 44 38
        7C 14 14 14 08  08 14 14 18 7C  7C 08 04 04 08  48 54 54 54 20  04 3F 44 40 20
        3C 40 40 20 7C  1C 20 40 20 1C  3C 40 30 40 3C  44 28 10 28 44  0C 50 50 50 3C
        44 64 54 4C 44  00 08 36 41 00  00 00 7F 00 00  00 41 36 08 00  08 08 2A 1C 08
    }
    # palette index -> RGB
    variable palette {
        {255 255 255} {0 0 0} {200 200 200} {31 119 180} {214 39 40} {44 160 44} {255 127 14} {120 120 120}
    }
    variable img
    variable W
    variable H
}

# ---------------------------------------------------------------- raster

proc tame::views::canvas {w h} {
    variable img; variable W; variable H
    set W $w; set H $h
    set img [lrepeat $h [lrepeat $w 0]]
}

proc tame::views::px {x y c} {
    variable img; variable W; variable H
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= $W || $y >= $H} return
    lset img $y $x $c
}

proc tame::views::line {x0 y0 x1 y1 c {thick 1}} {
    set dx [expr {$x1 - $x0}]; set dy [expr {$y1 - $y0}]
    set n [expr {int(max(abs($dx), abs($dy))) + 1}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + $dx * $i / double($n)}]
        set y [expr {$y0 + $dy * $i / double($n)}]
        px $x $y $c
        if {$thick > 1} { px [expr {$x+1}] $y $c; px $x [expr {$y+1}] $c }
    }
}

proc tame::views::fillrect {x0 y0 x1 y1 c} {
    for {set y [expr {int(min($y0,$y1))}]} {$y <= int(max($y0,$y1))} {incr y} {
        for {set x [expr {int(min($x0,$x1))}]} {$x <= int(max($x0,$x1))} {incr x} { px $x $y $c }
    }
}

# Text at (x, y) = top left, scale s; anchor l(eft) c(entre) r(ight).
proc tame::views::text {x y str c {s 2} {anchor l}} {
    variable font
    set wch [expr {6*$s}]
    set tw [expr {[string length $str] * $wch}]
    if {$anchor eq "c"} { set x [expr {$x - $tw/2}] } elseif {$anchor eq "r"} { set x [expr {$x - $tw}] }
    set i 0
    foreach ch [split $str ""] {
        scan $ch %c code
        if {$code < 32 || $code > 126} { set code 63 }
        set base [expr {($code - 32) * 5}]
        for {set col 0} {$col < 5} {incr col} {
            set bits [scan [lindex $font [expr {$base + $col}]] %x]
            for {set row 0} {$row < 7} {incr row} {
                if {$bits & (1 << $row)} {
                    for {set a 0} {$a < $s} {incr a} {
                        for {set b 0} {$b < $s} {incr b} {
                            px [expr {$x + ($i*$wch) + $col*$s + $a}] [expr {$y + $row*$s + $b}] $c
                        }
                    }
                }
            }
        }
        incr i
    }
}

# Vertical text (rotated, bottom to top), centred on (x, y).
proc tame::views::vtext {x y str c {s 2}} {
    variable font
    set wch [expr {6*$s}]
    set tw [expr {[string length $str] * $wch}]
    set y0 [expr {$y + $tw/2}]
    set i 0
    foreach ch [split $str ""] {
        scan $ch %c code
        if {$code < 32 || $code > 126} { set code 63 }
        set base [expr {($code - 32) * 5}]
        for {set col 0} {$col < 5} {incr col} {
            set bits [scan [lindex $font [expr {$base + $col}]] %x]
            for {set row 0} {$row < 7} {incr row} {
                if {$bits & (1 << $row)} {
                    for {set a 0} {$a < $s} {incr a} {
                        for {set b 0} {$b < $s} {incr b} {
                            px [expr {$x + $row*$s + $b}] [expr {$y0 - ($i*$wch) - $col*$s - $a}] $c
                        }
                    }
                }
            }
        }
        incr i
    }
}

proc tame::views::png_chunk {type data} {
    set crc [zlib crc32 $type$data]
    return [binary format I [string length $data]]$type$data[binary format I $crc]
}

# Write the canvas as an 8-bit palette PNG.
proc tame::views::png_write {file} {
    variable img; variable W; variable H; variable palette
    set raw ""
    foreach row $img { append raw [binary format c [expr {0}]][binary format c* $row] }
    set pl ""
    foreach rgb $palette { append pl [binary format c3 $rgb] }
    set png [binary format c8 {137 80 78 71 13 10 26 10}]
    append png [png_chunk IHDR [binary format IIccccc $W $H 8 3 0 0 0]]
    append png [png_chunk PLTE $pl]
    append png [png_chunk IDAT [zlib compress $raw 9]]
    append png [png_chunk IEND ""]
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set f [open $tmp wb]; puts -nonewline $f $png; close $f
    file rename -force $tmp $file
    return $file
}

# ---------------------------------------------------------------- plots

# "Nice" tick values covering lo..hi.
proc tame::views::ticks {lo hi {n 5}} {
    set span [expr {double($hi) - $lo}]
    if {$span <= 0} { set span [expr {abs($hi) > 0 ? abs($hi) : 1.0}] }
    set raw [expr {$span / double($n)}]
    set mag [expr {10 ** floor(log10($raw))}]
    foreach m {1 2 2.5 5 10} {
        set step [expr {$m * $mag}]
        if {$step >= $raw} break
    }
    set t {}
    for {set v [expr {ceil($lo / $step) * $step}]} {$v <= $hi + 1e-9*$span} {set v [expr {$v + $step}]} {
        lappend t [expr {abs($v) < 1e-12*$span ? 0.0 : $v}]
    }
    return $t
}

proc tame::views::fmt_tick {v} {
    if {$v == 0} { return 0 }
    foreach {e suf} {9 G 6 M 3 k 0 "" -3 m -6 u -9 n -12 p} {
        if {abs($v) >= 10.0**$e * 0.9999} {
            set x [expr {$v / 10.0**$e}]
            return "[string trimright [string trimright [format %.3f $x] 0] .]$suf"
        }
    }
    return [format %.3g $v]
}

# One panel: box (px) {x0 y0 x1 y1}; x range {lo hi} (log10 when xlog);
# series: list of {xs ys colour}; returns nothing.  Draws frame, grid, ticks.
proc tame::views::panel {box xr yr xlog series xlabel ylabel {hlines {}}} {
    lassign $box X0 Y0 X1 Y1
    lassign $xr xlo xhi; lassign $yr ylo yhi
    set fx [list apply {{v X0 X1 xlo xhi xlog} {
        if {$xlog} { set v [expr {log10($v)}] }
        expr {$X0 + ($v - $xlo) / ($xhi - $xlo) * ($X1 - $X0)}
    }}]
    set fy [list apply {{v Y0 Y1 ylo yhi} {
        expr {$Y1 - ($v - $ylo) / ($yhi - $ylo) * ($Y1 - $Y0)}
    }}]
    # grid and ticks
    if {$xlog} {
        set every [expr {$xhi - $xlo > 7 ? 2 : 1}]
        for {set d [expr {int(ceil($xlo))}]} {$d <= int(floor($xhi))} {incr d} {
            set x [{*}$fx [expr {10.0**$d}] $X0 $X1 $xlo $xhi 1]
            line $x $Y0 $x $Y1 2
            if {$d % $every == 0} { text $x [expr {$Y1 + 6}] [fmt_tick [expr {10.0**$d}]] 1 2 c }
        }
    } else {
        foreach v [ticks $xlo $xhi 6] {
            set x [{*}$fx $v $X0 $X1 $xlo $xhi 0]
            line $x $Y0 $x $Y1 2
            text $x [expr {$Y1 + 6}] [fmt_tick $v] 1 2 c
        }
    }
    foreach v [ticks $ylo $yhi 5] {
        set y [{*}$fy $v $Y0 $Y1 $ylo $yhi]
        line $X0 $y $X1 $y 2
        text [expr {$X0 - 6}] [expr {$y - 7}] [fmt_tick $v] 1 2 r
    }
    foreach hl $hlines {
        lassign $hl v c
        if {$v < $ylo || $v > $yhi} continue
        set y [{*}$fy $v $Y0 $Y1 $ylo $yhi]
        for {set x $X0} {$x < $X1} {incr x 8} { line $x $y [expr {min($x+4,$X1)}] $y $c }
    }
    line $X0 $Y0 $X1 $Y0 1; line $X0 $Y1 $X1 $Y1 1
    line $X0 $Y0 $X0 $Y1 1; line $X1 $Y0 $X1 $Y1 1
    foreach s $series {
        lassign $s xs ys c
        set prev {}
        foreach x $xs y $ys {
            if {$xlog && $x <= 0} continue
            set y [expr {min(max($y, $ylo), $yhi)}]
            set p [list [{*}$fx $x $X0 $X1 $xlo $xhi $xlog] [{*}$fy $y $Y0 $Y1 $ylo $yhi]]
            if {$prev ne ""} { line {*}$prev {*}$p $c 2 }
            set prev $p
        }
    }
    text [expr {($X0 + $X1)/2}] [expr {$Y1 + 26}] $xlabel 1 2 c
    vtext [expr {$X0 - 78}] [expr {($Y0 + $Y1)/2}] $ylabel 1 2
}

proc tame::views::range {vals {pad 0.05}} {
    set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
    if {$hi - $lo < 1e-12} { set lo [expr {$lo - 1}]; set hi [expr {$hi + 1}] }
    set p [expr {($hi - $lo) * $pad}]
    return [list [expr {$lo - $p}] [expr {$hi + $p}]]
}

# Bode plot of the loop gain: magnitude and phase panels.
proc tame::views::plot_bode {file title f db ph {ugf {}}} {
    canvas 720 560
    text 360 10 $title 1 2 c
    set xr [list [expr {log10([lindex $f 0])}] [expr {log10([lindex $f end])}]]
    set lo [expr {10*floor([tcl::mathfunc::min {*}$db]/10.0)}]
    set hi [expr {10*ceil([tcl::mathfunc::max {*}$db]/10.0)}]
    panel {100 40 690 250} $xr [list $lo $hi] 1 [list [list $f $db 3]] "" "loop gain (dB)" {{0 4}}
    set plo [expr {45*floor([tcl::mathfunc::min {*}$ph]/45.0)}]
    set phi [expr {45*ceil([tcl::mathfunc::max {*}$ph]/45.0)}]
    panel {100 290 690 500} $xr [list $plo $phi] 1 [list [list $f $ph 4]] "frequency (Hz)" "phase (deg)" {{-180 4}}
    return [png_write $file]
}

# Step response: the rising and the falling edge, each in a window of
# `win` seconds from just before the edge (found where the output first
# leaves its starting level by 2 % of the step).
proc tame::views::edges {t v} {
    set v0 [lindex $v 0]
    set vmax [tcl::mathfunc::max {*}$v]; set vmin [tcl::mathfunc::min {*}$v]
    set st [expr {max($vmax - $v0, $v0 - $vmin)}]
    set out {}
    set state 0
    foreach x $t y $v {
        set d [expr {abs($y - $v0)}]
        switch -- $state {
            0 { if {$d > 0.02 * $st} { lappend out $x; set state 1 } }
            1 { if {$d > 0.98 * $st} { set state 2 } }
            2 { if {$d < 0.96 * $st} { lappend out $x; set state 3 } }
        }
    }
    return $out
}

proc tame::views::window {t v t0 t1} {
    set ts {}; set vs {}
    foreach x $t y $v {
        if {$x >= $t0 && $x <= $t1} { lappend ts [expr {($x - $t0) * 1e9}]; lappend vs $y }
    }
    return [list $ts $vs]
}

proc tame::views::plot_step {file title t v {win {}}} {
    canvas 720 560
    text 360 10 $title 1 2 c
    set e [edges $t $v]
    set tend [lindex $t end]
    if {$win eq ""} { set win [expr {$tend / 8.0}] }
    set boxes {{100 40 690 250} {100 300 690 510}}
    set labels {"rising edge" "falling edge"}
    set i 0
    foreach te $e {
        if {$i > 1} break
        set t0 [expr {max(0.0, $te - 0.1 * $win)}]
        lassign [window $t $v $t0 [expr {$t0 + $win}]] ts vs
        if {[llength $ts] < 2} continue
        panel [lindex $boxes $i] [range $ts 0] [range $vs] 0 [list [list $ts $vs 3]] \
            "time after [fmt_tick $t0]s (ns)" "out (V), [lindex $labels $i]"
        incr i
    }
    if {$i == 0} {
        set ts [lmap x $t {expr {$x * 1e9}}]
        panel {100 40 690 500} [range $ts 0] [range $v] 0 [list [list $ts $v 3]] "time (ns)" "out (V)"
    }
    return [png_write $file]
}

# Histogram of values with the limit drawn as a line.
proc tame::views::plot_hist {file title vals xlabel {limit {}} {bins 10}} {
    canvas 720 400
    text 360 10 $title 1 2 c
    lassign [range [concat $vals [expr {$limit eq "" ? {} : $limit}]] 0.1] lo hi
    set w [expr {($hi - $lo) / $bins}]
    set cnt [lrepeat $bins 0]
    foreach v $vals {
        set b [expr {min($bins - 1, int(($v - $lo) / $w))}]
        lset cnt $b [expr {[lindex $cnt $b] + 1}]
    }
    set cmax [expr {max(1, [tcl::mathfunc::max {*}$cnt])}]
    set X0 100; set X1 690; set Y0 40; set Y1 330
    panel [list $X0 $Y0 $X1 $Y1] [list $lo $hi] [list 0 [expr {$cmax + 1}]] 0 {} $xlabel "dies"
    for {set b 0} {$b < $bins} {incr b} {
        set c [lindex $cnt $b]
        if {!$c} continue
        set xa [expr {$X0 + $b * ($X1 - $X0) / double($bins) + 2}]
        set xb [expr {$X0 + ($b + 1) * ($X1 - $X0) / double($bins) - 2}]
        set ya [expr {$Y1 - $c / double($cmax + 1) * ($Y1 - $Y0)}]
        fillrect $xa $ya $xb [expr {$Y1 - 1}] 3
    }
    if {$limit ne ""} {
        set x [expr {$X0 + ($limit - $lo) / ($hi - $lo) * ($X1 - $X0)}]
        line $x $Y0 $x $Y1 4 2
        text [expr {$x + 4}] [expr {$Y0 + 4}] "limit" 4 2 l
    }
    return [png_write $file]
}

# ---------------------------------------------------------------- LEF

proc tame::views::lef_script {dir name} {
    return [subst -nocommands {# LEF of $name (tame/views.tcl): pins are the ports the tiler made,
# with their class (direction) and use; everything else is obstruction
drc off
cd $dir
load $name
select top cell
lef write ${name}.lef -hide
puts "tame-lef-done"
quit -noprompt
}]
}

# Write NAME.lef from the layout in dir (NAME.mag); returns the file.
proc tame::views::lef {dir name} {
    tame::signoff::init
    set dir [file normalize $dir]
    if {![file exists [file join $dir $name.mag]]} { tame::fail "[file join $dir $name.mag]: no layout (run tame layout $name)" }
    tame::write_atomic [file join $dir lef.tcl] [lef_script $dir $name]
    set lef [file join $dir $name.lef]
    file delete -force $lef
    tame::cellcheck::run_jobs [dict create lef [list {} [tame::cellcheck::magic_cmd [file join $dir lef.tcl]] \
                                                    [file join $dir lef.log] {}]] 1
    if {![file exists $lef]} { tame::fail "Magic wrote no LEF for $name (see [file join $dir lef.log])" }
    return $lef
}

# Pins of a LEF: dict name -> {direction use}.
proc tame::views::lef_pins {file} {
    set t [tame::slurp $file]
    set pins [dict create]
    foreach {- n body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $t] {
        set dir ""; set use ""
        regexp {DIRECTION (\S+) ;} $body - dir
        regexp {USE (\S+) ;} $body - use
        dict set pins $n [list $dir $use]
    }
    return $pins
}

# ---------------------------------------------------------------- xschem symbol

# An op-amp triangle; pins in the .subckt order (vdd vss inp inn out ibias),
# which is the order xschem's @pinlist writes them.
proc tame::views::symbol {name} {
    set pins {
        vdd   inout  0 -80  {0 -80 0 -40}
        vss   inout  0  80  {0 80 0 40}
        inp   in   -100 -20 {-100 -20 -60 -20}
        inn   in   -100  20 {-100 20 -60 20}
        out   out   100   0 {60 0 100 0}
        ibias in    -40  80 {-40 80 -40 27}
    }
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append s "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    append s "spice_sym_def=\"\"\ndescription=\"$name: tame-spread amplifier (blocks/$name/$name.spice)\"\n}\n"
    append s "V {}\nS {}\nE {}\n"
    append s "L 4 -60 -60 -60 60 {}\nL 4 -60 -60 60 0 {}\nL 4 -60 60 60 0 {}\n"
    foreach {n dir x y lead} $pins {
        append s "L 4 $lead {}\n"
    }
    foreach {n dir x y lead} $pins {
        append s [format "B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}\n" \
                      [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $n $dir]
    }
    append s "T {+} -55 -31 0 0 0.3 0.3 {}\nT {-} -55 9 0 0 0.3 0.3 {}\n"
    append s "T {inp} -95 -35 0 0 0.15 0.15 {}\nT {inn} -95 5 0 0 0.15 0.15 {}\n"
    append s "T {out} 70 -15 0 0 0.15 0.15 {}\nT {vdd} 5 -75 0 0 0.15 0.15 {}\n"
    append s "T {vss} 5 65 0 0 0.15 0.15 {}\nT {ibias} -35 65 0 0 0.15 0.15 {}\n"
    append s "T {@symname} -30 -6 0 0 0.2 0.2 {}\nT {@name} 20 -45 0 0 0.2 0.2 {}\n"
    return $s
}

# Check that a symbol loads with the kit's xschemrc: netlist a schematic
# holding one instance with a label on every pin; the instance line must
# carry the pins in order.  Returns the instance line, or fails.
proc tame::views::symbol_check {symfile name dir} {
    set rc [file join [tame::pdk::root] sky130A libs.tech xschem xschemrc]
    if {![file readable $rc]} { tame::fail "kit xschemrc not found: $rc" }
    file mkdir $dir
    set sch "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append sch "C {[file normalize $symfile]} 0 0 0 0 {name=x1}\n"
    set i 0
    foreach {n x y} {vdd 0 -80 vss 0 80 inp -100 -20 inn -100 20 out 100 0 ibias -40 80} {
        append sch "C {lab_pin.sym} $x $y 0 0 {name=l[incr i] sig_type=std_logic lab=net_$n}\n"
    }
    set schf [file join $dir ${name}_symtest.sch]
    tame::write_atomic $schf $sch
    set net [file join $dir ${name}_symtest.spice]
    file delete -force $net
    set cmd [list xschem -n -s -q -x --no_x --rcfile $rc -o $dir -N ${name}_symtest.spice $schf]
    if {[catch {exec {*}$cmd 2>@1} out]} {
        if {![file exists $net]} { tame::fail "xschem could not netlist the symbol test: [string range $out 0 300]" }
    }
    if {![file exists $net]} { tame::fail "xschem wrote no netlist for $schf" }
    set t [tame::slurp $net]
    if {![regexp -line -nocase "^x1 (.*) $name\\s*\$" $t line nodes]} {
        tame::fail "symbol test netlist has no instance of $name: $net"
    }
    return [string trim $line]
}

# ---------------------------------------------------------------- Verilog-A

# Model parameters from the netlist's figures (a dict of the bench's
# figures at one point) and the spec: DC gain a0, poles fp1 and fp2 placed
# so that the unity-gain frequency is gbw and the phase there is the
# measured margin (PM = 90 - atan(gbw/fp2) for fp1 << gbw), output limits
# swing_lo/hi, the block's own supply current (iq less the bias current that
# the bench's source draws from vdd into the ibias pin), and the bias pin as
# a resistor that holds about the voltage of the block's bias diode.
proc tame::views::va_params {figs spec} {
    set a0 [expr {10.0 ** ([dict get $figs gain_db] / 20.0)}]
    set gbw [dict get $figs gbw]
    set pm [dict get $figs pm]
    if {$pm >= 89.0} {
        set fp2 [expr {1000.0 * $gbw}]
    } else {
        set fp2 [expr {$gbw / tan((90.0 - $pm) * acos(-1) / 180.0)}]
    }
    set fp1 [expr {$gbw * sqrt(1.0 + ($gbw / $fp2) ** 2) / $a0}]
    set ib [dict get $spec ibias]
    set iq [expr {max(0.0, [dict get $figs iq] - $ib)}]
    return [dict create a0 $a0 fp1 $fp1 fp2 $fp2 vlo [dict get $figs swing_lo] \
                vhi [dict get $figs swing_hi] vsup [dict get $spec supply] iq $iq rout 100.0 rbias [expr {0.6 / $ib}]]
}

proc tame::views::va_text {name p} {
    set v "// $name.va -- Verilog-A macro-model of the $name amplifier, generated by\n"
    append v "// tame/views.tcl from the transistor netlist's simulated figures (tt, 27 C).\n"
    append v "// Two poles (fp1 dominant, fp2 giving the measured phase margin), output\n"
    append v "// limits by tanh between vlo and vhi, supply current iq, bias pin as rbias.\n"
    append v "`include \"disciplines.vams\"\n`include \"constants.vams\"\n\n"
    append v "module ${name}_va(vdd, vss, inp, inn, out, ibias);\n"
    append v "    inout vdd, vss, inp, inn, out, ibias;\n"
    append v "    electrical vdd, vss, inp, inn, out, ibias, x, y;\n"
    foreach {k c} {a0 "DC gain (V/V)" fp1 "dominant pole (Hz)" fp2 "second pole (Hz)"
                   vlo "lowest output above vss (V)" vhi "highest output above vss at vsup (V)"
                   vsup "supply at which vhi was measured (V)"
                   iq "supply current, bias excluded (A)" rout "output resistance (ohm)"
                   rbias "bias pin to vss (ohm)"} {
        append v [format "    parameter real %-5s = %.6g;  // %s\n" $k [dict get $p $k] $c]
    }
    append v "    real g0, vmid, vh;\n"
    append v "    analog begin\n"
    append v "        g0 = 1e-6;\n"
    append v "        // the upper limit follows vdd (finite supply rejection, as a real stage)\n"
    append v "        vmid = (vhi - vsup + V(vdd, vss) + vlo) / 2;\n"
    append v "        vh = (vhi - vsup + V(vdd, vss) - vlo) / 2;\n"
    append v "        // first pole: transconductance a0*g0 into g0 || c\n"
    append v "        I(vss, x) <+ a0 * g0 * V(inp, inn);\n"
    append v "        I(x, vss) <+ g0 * V(x, vss) + g0 / (2 * `M_PI * fp1) * ddt(V(x, vss));\n"
    append v "        // second pole: unity-gain RC\n"
    append v "        I(vss, y) <+ g0 * V(x, vss);\n"
    append v "        I(y, vss) <+ g0 * V(y, vss) + g0 / (2 * `M_PI * fp2) * ddt(V(y, vss));\n"
    append v "        // output stage: limits, output resistance\n"
    append v "        I(out, vss) <+ (V(out, vss) - vmid - vh * tanh(V(y, vss) / vh)) / rout;\n"
    append v "        I(vdd, vss) <+ iq;\n"
    append v "        I(ibias, vss) <+ V(ibias, vss) / rbias;\n"
    append v "    end\nendmodule\n"
    return $v
}

# Compile with OpenVAF into dir; returns the .osdi file.
proc tame::views::va_compile {vafile dir} {
    if {[auto_execok openvaf] eq ""} { tame::fail "openvaf not found" }
    set osdi [file join [file normalize $dir] [file rootname [file tail $vafile]].osdi]
    file delete -force $osdi
    if {[catch {exec openvaf $vafile -o $osdi 2>@1} out] || ![file exists $osdi]} {
        tame::fail "openvaf could not compile $vafile: [string range [regsub -all {\x1b\[[0-9;]*m} $out {}] 0 400]"
    }
    return $osdi
}

# The model as a block folder for the bench writer: NAME.spice wraps the
# OSDI instance in the block's subcircuit.
proc tame::views::va_block {dir name osdi p} {
    set bd [file join $dir va $name]
    file mkdir $bd
    set s "* $name: Verilog-A macro-model wrapper (tame/views.tcl); needs pre_osdi [file normalize $osdi]\n"
    append s ".subckt $name vdd vss inp inn out ibias\n"
    append s "N1 vdd vss inp inn out ibias ${name}_vam\n"
    append s ".ends $name\n"
    append s ".model ${name}_vam ${name}_va"
    dict for {k v} $p { append s " $k=[format %.6g $v]" }
    append s "\n"
    tame::write_atomic [file join $bd $name.spice] $s
    return $bd
}

# Measure the Verilog-A model with the same bench deck as the netlist at
# one point; returns the figure dict.
proc tame::views::va_measure {bd spec osdi point figures} {
    lassign $point corner temp
    set name [file tail $bd]
    set job [dict create blockdir $bd spec $spec corner $corner figures $figures \
                 points [list [tame::bench::temp_point $temp]] \
                 extra ".control\npre_osdi [file normalize $osdi]\n.endc\n" \
                 id va_${corner}_[string map {- m} $temp]]
    return [lindex [tame::bench::run_jobs [list $job] -label "Verilog-A model of $name" -quiet 1] 0 0]
}

# Relative error of the model against the netlist: gain as V/V, GBW in Hz.
proc tame::views::va_tracking {net va} {
    set g1 [expr {10.0 ** ([dict get $net gain_db] / 20.0)}]
    set g2 [expr {10.0 ** ([dict get $va gain_db] / 20.0)}]
    return [dict create gain [expr {abs($g2 - $g1) / $g1}] \
                gbw [expr {abs([dict get $va gbw] - [dict get $net gbw]) / [dict get $net gbw]}]]
}

# ---------------------------------------------------------------- datasheet

proc tame::views::md_num {x} { return [tame::units::format $x 4] }

proc tame::views::datasheet {name d} {
    set res [dict get $d signoff]
    set rs [dict get $d resim]
    set lvs [dict get $res lvs]
    set m "# $name — datasheet\n\n"
    append m "Generated by `tame views $name` (tame/views.tcl) from the sign-off and check results; not edited by hand.\n"
    append m "Plan: `[tame::views::rel [dict get $res plan]]`, schematic: `[tame::views::rel [dict get $res schematic]]`, spec: `[tame::views::rel [dict get $d spec_file]]`.\n\n"
    append m "## Pins\n\n| pin | direction | use |\n|---|---|---|\n"
    dict for {p du} [dict get $d pins] { append m "| $p | [string tolower [lindex $du 0]] | [string tolower [lindex $du 1]] |\n" }
    append m "\n## Layout\n\n"
    append m [format "| item | result |\n|---|---|\n| area | %.0f µm² (%.2f × %.2f µm) = %.1f %% of the compensator's 0.05 mm² |\n" \
                  [dict get $res area_um2] [dict get $res tiling width] [dict get $res tiling height] \
                  [expr {100.0 * [dict get $res area_um2] / [tame::signoff::budget_um2]}]]
    append m "| LVS (Netgen, kit setup) | [expr {[dict get $lvs pass] ? "PASS" : "FAIL"}]: [dict get $lvs result] |\n"
    append m "| Magic drc(full) | [expr {[dict get $res magic_drc] == 0 ? "PASS" : "FAIL"}]: [dict get $res magic_drc] errors |\n"
    append m "| KLayout sky130A_mr (feol beol offgrid floating_met) | [expr {[dict get $res klayout] == 0 ? "PASS" : "FAIL"}]: [dict get $res klayout] items |\n"
    foreach r [dict get $res tiling rows] {
        if {[llength [dict get $r order]]} {
            append m "| row [dict get $r id] | units [dict get $r order] |\n"
        }
    }
    append m "\n## Figures: schematic and extracted netlists\n\n"
    append m "Bench decks of tame/bench.tcl; `pex_c` is Magic's C extraction, `pex_rc` R+C (extresist).\n\n"
    set vs [dict get $rs variants]
    append m "| figure | corner | limit | [join $vs { | }] |\n|---|---|---|[string repeat ---| [llength $vs]]\n"
    set seen {}
    foreach row [dict get $rs rows] {
        lassign $row fig key sense lim pt
        if {[list $fig $pt] in $seen} continue
        lappend seen [list $fig $pt]
        set cells {}
        foreach v $vs {
            set c "–"
            foreach rr [dict get $rs rows] {
                lassign $rr f k se li p vv x ok
                if {$f eq $fig && $p eq $pt && $vv eq $v} { set c "[md_num $x] [expr {$ok ? "" : "**FAIL**"}]" }
            }
            lappend cells [string trim $c]
        }
        append m "| $fig | [join $pt " "] °C | [expr {$sense eq "min" ? "≥" : "≤"}] [md_num $lim] | [join $cells { | }] |\n"
    }
    append m "\nRe-simulation verdict: **[expr {[dict get $rs pass] ? "PASS" : "FAIL"}]**\n\n"
    append m "## Loop gain (schematic, tt 27 °C)\n\n!\[loop gain\](${name}_bode.png)\n\n"
    append m "## Step response (schematic, tt 27 °C)\n\n!\[step\](${name}_step.png)\n\n"
    set mc [dict get $d mc]
    append m "## Monte Carlo (die-to-die + mismatch, [dict get $mc n] dies, seed [dict get $mc seed], tt 27 °C)\n\n"
    append m "| figure | mean | sigma | min | max |\n|---|---|---|---|---|\n"
    dict for {f s} [dict get $mc summary] {
        append m "| $f | [md_num [dict get $s mean]] | [md_num [dict get $s sigma]] | [md_num [dict get $s min]] | [md_num [dict get $s max]] |\n"
    }
    append m "\n!\[phase margin\](${name}_mc_pm.png)\n\n!\[GBW\](${name}_mc_gbw.png)\n\n"
    set va [dict get $d va]
    append m "## Verilog-A model (`$name.va`)\n\n"
    append m "| parameter | value |\n|---|---|\n"
    dict for {k v} [dict get $va params] { append m "| $k | [md_num $v] |\n" }
    append m "\nMeasured with the same bench at tt 27 °C: netlist gain [format %.2f [dict get $va net gain_db]] dB, GBW [md_num [dict get $va net gbw]] Hz; "
    append m "model gain [format %.2f [dict get $va model gain_db]] dB, GBW [md_num [dict get $va model gbw]] Hz, PM [format %.1f [dict get $va model pm]]° (netlist [format %.1f [dict get $va net pm]]°). "
    append m [format "Errors: gain %.1f %%, GBW %.1f %% (limit 10 %%): **%s**.\n" \
                  [expr {100*[dict get $va track gain]}] [expr {100*[dict get $va track gbw]}] \
                  [expr {[dict get $va pass] ? "PASS" : "FAIL"}]]
    return $m
}

proc tame::views::rel {f} {
    set r [tame::path]
    if {[string first $r/ $f] == 0} { return [string range $f [string length $r/] end] }
    return $f
}

# All views of a block.  options: -out DIR (default blocks/NAME), -dir DIR
# (layout build folder), -points {..} (CI points), -mc N, -seed S.
# Returns a dict of what was made and measured; pass = LEF pins present,
# symbol loads, the model tracks within 10 %.
proc tame::views::make {planfile specfile args} {
    set o [dict merge [dict create -out "" -dir "" -points {} -mc 10 -seed 1 -jobs 2 -signoff {} -resim {}] $args]
    # -signoff / -resim: results of tame::signoff::run / resim to reuse
    set res [dict get $o -signoff]
    if {$res eq ""} { set res [tame::signoff::run $planfile -dir [dict get $o -dir] -jobs [dict get $o -jobs]] }
    set name [dict get $res name]
    set dir [dict get $res dir]
    set out [dict get $o -out]
    if {$out eq ""} { set out [tame::path blocks $name] }
    set out [file normalize $out]
    file mkdir $out
    set spec [tame::spec::read $specfile]
    set pts [dict get $o -points]
    if {$pts eq ""} { set pts [tame::signoff::ci_points] }
    set rs [dict get $o -resim]
    if {$rs eq ""} { set rs [tame::signoff::resim $res $specfile -points $pts] }
    set pts [dict get $rs points]
    # LEF
    set lef [lef $dir $name]
    set pins [lef_pins $lef]
    file copy -force $lef [file join $out $name.lef]
    # symbol
    tame::write_atomic [file join $out $name.sym] [symbol $name]
    set symline [symbol_check [file join $out $name.sym] $name [file join $dir sym]]
    # Verilog-A
    set tt [list tt 27]
    if {$tt ni $pts} { set tt [lindex $pts 0] }
    # the schematic at tt with every figure: the model's parameters and the
    # plots (the re-simulation may have run AC only)
    set sbd [file join $dir sim schematic $name]
    set vid layout_views_[lindex $tt 0]_[string map {- m} [lindex $tt 1]]
    set net [lindex [tame::bench::run_jobs [list [dict create blockdir $sbd spec $spec corner [lindex $tt 0] \
        figures [tame::bench::figures_known] points [list [tame::bench::temp_point [lindex $tt 1]]] id $vid]] \
        -label "schematic of $name" -quiet 1] 0 0]
    set p [va_params $net $spec]
    set vaf [file join $out $name.va]
    tame::write_atomic $vaf [va_text $name $p]
    set osdi [va_compile $vaf $dir]
    set bd [va_block $dir $name $osdi $p]
    set vm [va_measure $bd $spec $osdi $tt {gain_db gbw pm iq}]
    set track [va_tracking $net $vm]
    set vapass [expr {[dict get $track gain] <= 0.10 && [dict get $track gbw] <= 0.10}]
    # Monte Carlo on the schematic
    set dies [tame::mc::run $sbd $spec [dict get $o -mc] [dict get $o -seed] \
                  -corner [lindex $tt 0] -temp [lindex $tt 1] -figures {gain_db gbw pm} -quiet 1 -id layout_mc -label "Monte Carlo of $name"]
    set summ [dict create]
    foreach f {gain_db gbw pm} { dict set summ $f [tame::mc::summary $dies $f] }
    # plots
    set bdir [file join [tame::bench::dir_of $name] $vid]
    set tag [dict get [tame::bench::temp_point [lindex $tt 1]] tag]
    set ac [tame::ngspice::read_wrdata [file join $bdir ac_$tag.dat]]
    plot_bode [file join $out ${name}_bode.png] "$name: loop gain, [join $tt { }] C (schematic)" \
        [dict get $ac frequency] [dict get $ac tl_db] [dict get $ac tl_ph]
    set tr [tame::ngspice::read_wrdata [file join $bdir tran_$tag.dat]]
    set tv [lindex [dict keys $tr] 1]
    set st [expr {[dict exists $net settle_time] ? [dict get $net settle_time] : ""}]
    plot_step [file join $out ${name}_step.png] "$name: step response, [join $tt { }] C (schematic)" \
        [dict get $tr time] [dict get $tr $tv] [expr {$st eq "" ? "" : 6.0 * $st}]
    plot_hist [file join $out ${name}_mc_pm.png] "$name: phase margin, [llength $dies] dies" \
        [lmap r $dies {dict get $r pm}] "phase margin (deg)" [expr {[dict exists $spec pm] ? [dict get $spec pm] : ""}]
    plot_hist [file join $out ${name}_mc_gbw.png] "$name: GBW, [llength $dies] dies" \
        [lmap r $dies {expr {[dict get $r gbw] / 1e6}}] "GBW (MHz)" \
        [expr {[dict exists $spec gbw] ? [dict get $spec gbw] / 1e6 : ""}]
    set d [dict create signoff $res resim $rs pins $pins spec_file [file normalize $specfile] \
               mc [dict create n [llength $dies] seed [dict get $o -seed] summary $summ] \
               va [dict create params $p net $net model $vm track $track pass $vapass]]
    tame::write_atomic [file join $out datasheet.md] [datasheet $name $d]
    set pinsok [expr {[lsort [dict keys $pins]] eq [lsort [tame::tiler::pins]]}]
    dict set d symbol $symline
    dict set d out $out
    dict set d pass [expr {$pinsok && $vapass}]
    return $d
}
