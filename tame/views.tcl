# tame/views.tcl -- the views of a signed-off block (blocks/NAME/):
#   NAME.lef      Magic's LEF of the tiled layout, pins with their directions
#   NAME.sym      an xschem symbol (pins in the .subckt order of
#                 docs/interfaces.md) that loads with the kit's xschemrc
#   NAME.va       a Verilog-A macro-model (DC gain, two poles and the output
#                 resistance's pole with the load, rising and falling slew
#                 limits, output limits, supply current, bias-pin load)
#                 fitted to the transistor netlist's simulated figures;
#                 OpenVAF compiles it and the same bench decks measure it
#                 against the netlist: gain, GBW, PM, slew up and down, each
#                 held to a tolerance (va_tol, with its reason)
#   datasheet.md  generated from the check results, with the conditions of
#                 every figure (tame::bench::conditions), of the Monte Carlo
#                 and of the model's check, and PNG plots: loop gain Bode and
#                 step response (netlist and model), Monte Carlo histograms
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
proc tame::views::plot_bode {file title f db ph {ugf {}} {model {}}} {
    canvas 720 560
    text 360 10 $title 1 2 c
    set xr [list [expr {log10([lindex $f 0])}] [expr {log10([lindex $f end])}]]
    set lo [expr {10*floor([tcl::mathfunc::min {*}$db]/10.0)}]
    set hi [expr {10*ceil([tcl::mathfunc::max {*}$db]/10.0)}]
    set sm [list [list $f $db 3]]; set sp [list [list $f $ph 4]]
    # model: {f db ph} of the Verilog-A model, drawn over the netlist
    if {$model ne ""} {
        lassign $model mf mdb mph
        lappend sm [list $mf $mdb 6]; lappend sp [list $mf $mph 6]
    }
    panel {100 40 690 250} $xr [list $lo $hi] 1 $sm "" "loop gain (dB)" {{0 4}}
    set plo [expr {45*floor([tcl::mathfunc::min {*}$ph]/45.0)}]
    set phi [expr {45*ceil([tcl::mathfunc::max {*}$ph]/45.0)}]
    panel {100 290 690 500} $xr [list $plo $phi] 1 $sp "frequency (Hz)" "phase (deg)" {{-180 4}}
    if {$model ne ""} { legend 680 48 {{netlist 3} {{Verilog-A model} 6}} }
    return [png_write $file]
}

# A legend, right-aligned at (x, y): list of {label colour}.
proc tame::views::legend {x y items} {
    foreach it $items {
        lassign $it label c
        text [expr {$x - 30}] $y $label 1 2 r
        line [expr {$x - 24}] [expr {$y + 6}] $x [expr {$y + 6}] $c 2
        incr y 18
    }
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

proc tame::views::plot_step {file title t v {win {}} {model {}}} {
    canvas 720 560
    text 360 10 $title 1 2 c
    set e [edges $t $v]
    set tend [lindex $t end]
    if {$win eq ""} { set win [expr {$tend / 8.0}] }
    set boxes {{100 40 690 250} {100 300 690 510}}
    set labels {"rising edge" "falling edge"}
    # model: {t v} of the Verilog-A model in the same fixture, drawn over
    lassign $model mt mv
    set i 0
    foreach te $e {
        if {$i > 1} break
        set t0 [expr {max(0.0, $te - 0.1 * $win)}]
        lassign [window $t $v $t0 [expr {$t0 + $win}]] ts vs
        if {[llength $ts] < 2} continue
        set ser [list [list $ts $vs 3]]
        if {$model ne ""} { lappend ser [list {*}[window $mt $mv $t0 [expr {$t0 + $win}]] 6] }
        panel [lindex $boxes $i] [range $ts 0] [range $vs] 0 $ser \
            "time after [fmt_tick $t0]s (ns)" "out (V), [lindex $labels $i]"
        incr i
    }
    if {$i == 0} {
        set ts [lmap x $t {expr {$x * 1e9}}]
        panel {100 40 690 500} [range $ts 0] [range $v] 0 [list [list $ts $v 3]] "time (ns)" "out (V)"
    }
    if {$model ne ""} { legend 680 308 {{netlist 3} {{Verilog-A model} 6}} }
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

namespace eval tame::views {
    # The figures the model is measured with (the same bench decks as the
    # netlist, at one point), and the tolerances of the check
    # (va_tracking, va_verdict): figure -> {kind tolerance reason}, kind rel (of
    # the netlist's figure; gain as V/V) or abs (degrees).
    #   gain, GBW  10 %: the small-signal claim of a two-pole macro-model
    #              (10 % of the gain is 0.8 dB); both are fitted, so a model
    #              outside it is built wrong, not merely simple.
    #   pm         3 deg: the phase of a pole at 19 x GBW (atan(1/19)); the
    #              fit places the second pole and the output pole to give the
    #              netlist's margin, so what is left is the netlist's higher
    #              poles and zeros; at the spec's 60 deg a 3 deg error moves a
    #              two-pole loop's step overshoot by about 3 points (8.8 % to
    #              11.4 %); halving the second pole costs 5.5 deg or more
    #              (ref_amp 5.5, well_buf 6.8, the test block of
    #              tests/layout.test 13), so a model that misplaces it fails.
    #   slew       10 % (slew_up, slew_dn separately): as gain and GBW, the
    #              model's claim for its large-signal speed; the limits are
    #              fitted on the bench's own step to about 1 %, and the 20-80 %
    #              slope of a step mixes slewing with the linear response, so
    #              a slew limit halved shows as 31 % (well_buf's rising edge,
    #              the most linear) to 50 %.
    variable va_figures {gain_db gbw pm iq slew_up slew_dn}
    variable va_tol {
        gain    {rel 0.10 "the small-signal claim of a two-pole macro-model (0.8 dB); fitted, so beyond it the model is built wrong"}
        gbw     {rel 0.10 "as gain; fitted (the dominant pole)"}
        pm      {abs 3.0  "3 deg is the phase a pole at 19 x GBW adds at GBW; at 60 deg it moves a two-pole loop's step overshoot by about 3 points (8.8 to 11.4 %); halving the second pole costs 5.5 deg or more (ref_amp 5.5, well_buf 6.8)"}
        slew_up {rel 0.10 "the large-signal claim, as gain and GBW; fitted on the bench's step to 1 %; a limit halved shows as 31 % or more"}
        slew_dn {rel 0.10 "as slew_up"}
    }
    # Measured on the model too and shown beside the netlist's, but not
    # held: settling to 1 % depends on how the netlist recovers from
    # slewing (its inner nodes leave their operating points; well_buf's
    # falling edge undershoots) and on its slow pole-zero pairs, none of
    # which the macro-model carries; it settles faster than the netlist.
    variable va_info {settle_time}
    # The model's output resistance (ohm); va_params lowers it where its
    # pole with the load would take more than half the phase budget.
    variable va_rout 100.0
    # Slew limits where the netlist has no slew figures (V/s): none.
    variable va_noslew 1e12
}

# The output stage of the model: centre vmid and half-range vh of its tanh
# between vlo and vhi, and its slope (sech^2) at output v.
proc tame::views::va_stage {p v} {
    set vmid [expr {([dict get $p vhi] + [dict get $p vlo]) / 2.0}]
    set vh [expr {([dict get $p vhi] - [dict get $p vlo]) / 2.0}]
    set u [expr {min(0.95, abs($v - $vmid) / $vh)}]
    return [expr {1.0 - $u * $u}]
}

# Model parameters from the netlist's figures (a dict of the bench's
# figures at one point) and the spec:
#   - output limits vlo/vhi (the swing), a tanh between them; its slope at
#     the operating output vout_dc (s2 = sech^2 there) and the load's
#     divider rout/(rout + rfb) are taken out of the DC gain, so that the
#     model's gain at the bench's operating point is the measured one:
#     a0 = gain / (s2 x kl);
#   - the output pole of rout with the bench's load (cload; for
#     noninverting also the divider rfb, in parallel with rout), fo; when
#     it would take more than half the phase budget 90 - pm at GBW, rout is
#     lowered until it takes half;
#   - the second pole fp2 takes the rest of the budget:
#     atan(gbw/fp2) + atan(gbw/fo) = 90 - pm (fp1 << gbw);
#   - the dominant pole fp1 puts the unity gain at gbw:
#     gain x fp1 / gbw = sqrt(1 + (gbw/fp2)^2) x sqrt(1 + (gbw/fo)^2);
#   - slew limits srp/srn (V/s) of the first stage's integrator: from the
#     netlist's slew_up/slew_dn, divided by the output stage's mean slope
#     over the 20-80 % window of the bench's slew step (va_fit_slew then
#     fits them on the bench itself);
#   - the block's own supply current iq (the measured iq less the bias
#     current that the bench's source draws from vdd into the ibias pin),
#     and the bias pin as a resistor that holds about the voltage of the
#     block's bias diode.
proc tame::views::va_params {figs spec} {
    variable va_rout
    variable va_noslew
    set spec [tame::bench::load_spec $spec]
    set pi [expr {acos(-1)}]
    set gain [expr {10.0 ** ([dict get $figs gain_db] / 20.0)}]
    set gbw [dict get $figs gbw]
    set pm [dict get $figs pm]
    set p [dict create vlo [dict get $figs swing_lo] vhi [dict get $figs swing_hi]]
    lassign [tame::bench::op_point $spec] vcm vo g
    set s2 [va_stage $p $vo]
    # load: cload (the n-well junction of a follower is sized to cload at
    # vout_dc) and the divider
    set cl [dict get $spec cload]
    set rl [tame::bench::rfb $spec]
    set budget [expr {90.0 - $pm}]
    set rout $va_rout
    set deg [expr {180.0 / $pi}]
    set fo_of [list apply {{rout rl cl} {
        set rp [expr {$rl > 0 ? $rout * $rl / ($rout + $rl) : $rout}]
        expr {1.0 / (2.0 * acos(-1) * $rp * $cl)}
    }}]
    if {$budget < 1.0} {
        # a margin of 89 deg or more: both poles far out
        set fo [expr {1000.0 * $gbw}]
        set rp [expr {1.0 / (2.0 * $pi * $fo * $cl)}]
        set rout [expr {min($rout, $rl > 0 ? $rp * $rl / ($rl - $rp) : $rp)}]
        set fo [{*}$fo_of $rout $rl $cl]
        set fp2 [expr {1000.0 * $gbw}]
    } else {
        set fo [{*}$fo_of $rout $rl $cl]
        if {atan($gbw / $fo) * $deg > $budget / 2.0} {
            set fo [expr {$gbw / tan($budget / 2.0 / $deg)}]
            set rp [expr {1.0 / (2.0 * $pi * $fo * $cl)}]
            set rout [expr {$rl > 0 ? $rp * $rl / ($rl - $rp) : $rp}]
            set fo [{*}$fo_of $rout $rl $cl]
        }
        # (a margin under 1 deg leaves at most 89 deg to the second pole)
        set rest [expr {min(89.0, $budget - atan($gbw / $fo) * $deg)}]
        set fp2 [expr {$gbw / tan($rest / $deg)}]
    }
    set kl [expr {$rl > 0 ? $rl / ($rl + $rout) : 1.0}]
    set fp1 [expr {$gbw * sqrt(1.0 + ($gbw / $fp2) ** 2) * sqrt(1.0 + ($gbw / $fo) ** 2) / $gain}]
    set a0 [expr {$gain / ($s2 * $kl)}]
    # slew: the output moves at the integrator's rate times the output
    # stage's slope; the 20-80 % slope is 0.6 dv over the time the window
    # takes, so the integrator's rate is the slope times the window's mean
    # of 1/s2
    set srp $va_noslew; set srn $va_noslew
    if {[dict exists $figs slew_up] && [dict exists $figs slew_dn]} {
        lassign [tame::bench::slew_levels $spec] lo hi
        set n 24; set sum 0.0
        for {set i 0} {$i < $n} {incr i} {
            set v [expr {$lo + (0.2 + 0.6 * ($i + 0.5) / $n) * ($hi - $lo)}]
            set sum [expr {$sum + 1.0 / [va_stage $p $v]}]
        }
        set srp [expr {[dict get $figs slew_up] * $sum / $n}]
        set srn [expr {[dict get $figs slew_dn] * $sum / $n}]
    }
    set ib [dict get $spec ibias]
    set iq [expr {max(0.0, [dict get $figs iq] - $ib)}]
    return [dict create a0 $a0 fp1 $fp1 fp2 $fp2 srp $srp srn $srn vlo [dict get $p vlo] \
                vhi [dict get $p vhi] vsup [dict get $spec supply] iq $iq rout $rout rbias [expr {0.6 / $ib}]]
}

proc tame::views::va_text {name p} {
    set v "// $name.va -- Verilog-A macro-model of the $name amplifier, generated by\n"
    append v "// tame/views.tcl from the transistor netlist's simulated figures (tt, 27 C).\n"
    append v "// A transconductance into an integrator (dominant pole fp1), its current\n"
    append v "// limited by tanh to the slew rates srp (rising) and srn (falling); a second\n"
    append v "// pole fp2; output limits by tanh between vlo and vhi behind rout (whose pole\n"
    append v "// with the load is part of the fit); supply current iq; bias pin as rbias.\n"
    append v "`include \"disciplines.vams\"\n`include \"constants.vams\"\n\n"
    append v "module ${name}_va(vdd, vss, inp, inn, out, ibias);\n"
    append v "    inout vdd, vss, inp, inn, out, ibias;\n"
    append v "    electrical vdd, vss, inp, inn, out, ibias, x, y;\n"
    foreach {k c} {a0 "DC gain of the integrator (V/V), before the output stage's slope" fp1 "dominant pole (Hz)"
                   fp2 "second pole (Hz)" srp "rising slew rate of the integrator (V/s)"
                   srn "falling slew rate of the integrator (V/s)"
                   vlo "lowest output above vss (V)" vhi "highest output above vss at vsup (V)"
                   vsup "supply at which vhi was measured (V)"
                   iq "supply current, bias excluded (A)" rout "output resistance (ohm)"
                   rbias "bias pin to vss (ohm)"} {
        append v [format "    parameter real %-5s = %.6g;  // %s\n" $k [dict get $p $k] $c]
    }
    append v "    real g0, c1, gi, vmid, vh;\n"
    append v "    analog begin\n"
    append v "        g0 = 1e-6;\n"
    append v "        c1 = g0 / (2 * `M_PI * fp1);\n"
    append v "        // the upper limit follows vdd (finite supply rejection, as a real stage)\n"
    append v "        vmid = (vhi - vsup + V(vdd, vss) + vlo) / 2;\n"
    append v "        vh = (vhi - vsup + V(vdd, vss) - vlo) / 2;\n"
    append v "        // first stage: transconductance a0*g0 into g0 || c1, its current\n"
    append v "        // limited to c1*srp charging and c1*srn discharging (slope 1 at 0)\n"
    append v "        gi = a0 * g0 * V(inp, inn);\n"
    append v "        if (gi >= 0)\n"
    append v "            gi = c1 * srp * tanh(gi / (c1 * srp));\n"
    append v "        else\n"
    append v "            gi = c1 * srn * tanh(gi / (c1 * srn));\n"
    append v "        I(vss, x) <+ gi;\n"
    append v "        I(x, vss) <+ g0 * V(x, vss) + c1 * ddt(V(x, vss));\n"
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
# OSDI instance in the block's subcircuit; the parameters p go on its
# .model line, so one compiled model serves every parameter set (the fit,
# the planted faults).  Returns dir/va/NAME.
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
# one point; returns the figure dict.  The decks go beside the model's
# block folder (dir/va/bench/ID/), not into build/bench.
proc tame::views::va_measure {bd spec osdi point figures {id {}}} {
    lassign $point corner temp
    set name [file tail $bd]
    if {$id eq ""} { set id va_${corner}_[string map {- m} $temp] }
    set job [dict create blockdir $bd spec $spec corner $corner figures $figures \
                 points [list [tame::bench::temp_point $temp]] \
                 extra ".control\npre_osdi [file normalize $osdi]\n.endc\n" \
                 root [file join [file dirname $bd] bench] id $id]
    return [lindex [tame::bench::run_jobs [list $job] -label "Verilog-A model of $name" -quiet 1] 0 0]
}

# Fit the slew limits srp/srn on the bench's own step: the 20-80 % slope of
# the step mixes slewing with the linear response (and the output stage's
# slope), so the first estimate of va_params is measured and corrected by
# the secant on log(slope) against log(limit), until both edges are within
# 1 % of the netlist's or after `runs` runs.  Returns {p history}, history a
# list of {srp srn slew_up slew_dn} per run.
proc tame::views::va_fit_slew {dir name osdi spec point p net {runs 5}} {
    set hist {}
    if {![dict exists $net slew_up] || ![dict exists $net slew_dn]} { return [list $p $hist] }
    set prev [dict create]
    set best {}; set besterr Inf
    for {set k 1} {$k <= $runs} {incr k} {
        set bd [va_block $dir $name $osdi $p]
        set m [va_measure $bd $spec $osdi $point {slew_up slew_dn} va_fit$k]
        lappend hist [list [dict get $p srp] [dict get $p srn] [dict get $m slew_up] [dict get $m slew_dn]]
        set err [expr {max(abs([dict get $m slew_up] / [dict get $net slew_up] - 1.0),
                           abs([dict get $m slew_dn] / [dict get $net slew_dn] - 1.0))}]
        if {$err < $besterr} { set besterr $err; set best $p }
        if {$err <= 0.01} break
        foreach {f k2} {slew_up srp slew_dn srn} {
            set want [dict get $net $f]; set got [dict get $m $f]
            set x [dict get $p $k2]
            # d log(slope) / d log(limit): 1 for a pure slew, less when the
            # linear response shares the window; the secant once known
            set s 1.0
            if {[dict exists $prev $k2]} {
                lassign [dict get $prev $k2] x0 got0
                if {$x != $x0 && $got != $got0} {
                    set s [expr {log($got / $got0) / log($x / $x0)}]
                }
            }
            set s [expr {min(1.0, max(0.2, $s))}]
            dict set prev $k2 [list $x $got]
            # at most a factor of 4 a run
            set step [expr {min(log(4.0), max(-log(4.0), log($want / $got) / $s))}]
            dict set p $k2 [expr {$x * exp($step)}]
        }
    }
    return [list $best $hist]
}

# Error of the model against the netlist, figure by figure: gain (as V/V),
# GBW and the slew rates relative to the netlist's; the phase margin in
# degrees.  Figures missing from either dict are left out.
proc tame::views::va_tracking {net va} {
    variable va_tol
    set r [dict create]
    dict for {f kt} $va_tol {
        set k [expr {$f eq "gain" ? "gain_db" : $f}]
        if {![dict exists $net $k] || ![dict exists $va $k]} continue
        set a [dict get $net $k]; set b [dict get $va $k]
        if {$f eq "gain"} { set a [expr {10.0 ** ($a / 20.0)}]; set b [expr {10.0 ** ($b / 20.0)}] }
        if {[lindex $kt 0] eq "rel"} {
            dict set r $f [expr {abs($b - $a) / abs($a)}]
        } else {
            dict set r $f [expr {abs($b - $a)}]
        }
    }
    return $r
}

# The figures out of tolerance (va_tol) in a va_tracking dict; a figure of
# va_tol that the dict lacks counts as out (not measured is not held).
# Empty: the model passes.
proc tame::views::va_verdict {track} {
    variable va_tol
    set bad {}
    dict for {f kt} $va_tol {
        if {![dict exists $track $f] || !([dict get $track $f] <= [lindex $kt 1])} { lappend bad $f }
    }
    return $bad
}

# One line: the model's errors against their tolerances.
proc tame::views::va_summary {track} {
    variable va_tol
    set parts {}
    dict for {f kt} $va_tol {
        lassign $kt kind tol
        if {![dict exists $track $f]} { lappend parts "$f not measured"; continue }
        set e [dict get $track $f]
        if {$kind eq "rel"} {
            lappend parts [format "%s %.1f %% (limit %g %%)" $f [expr {100 * $e}] [expr {100 * $tol}]]
        } else {
            lappend parts [format "%s %.1f deg (limit %g deg)" $f $e $tol]
        }
    }
    return [join $parts ", "]
}

# ---------------------------------------------------------------- datasheet

proc tame::views::md_num {x} { return [tame::units::format $x 4] }

proc tame::views::md_cell {x} { return [string map {| \\|} $x] }

proc tame::views::datasheet {name d} {
    variable va_tol
    set res [dict get $d signoff]
    set rs [dict get $d resim]
    set lvs [dict get $res lvs]
    set cond [expr {[dict exists $d conditions] ? [dict get $d conditions] : {}}]
    set m "# $name — datasheet\n\n"
    append m "Generated by `tame views $name` (tame/views.tcl) from the sign-off and check results; not edited by hand.\n"
    append m "Plan: `[tame::views::rel [dict get $res plan]]`, schematic: `[tame::views::rel [dict get $res schematic]]`, spec: `[tame::views::rel [dict get $d spec_file]]`.\n\n"
    append m "## Pins\n\n| pin | direction | use |\n|---|---|---|\n"
    dict for {p du} [dict get $d pins] { append m "| $p | [string tolower [lindex $du 0]] | [string tolower [lindex $du 1]] |\n" }
    append m "\n## Layout\n\n"
    append m [format "| item | result |\n|---|---|\n| area | %.0f µm² (%.2f × %.2f µm) = %.1f %% of the compensator's 0.05 mm² |\n" \
                  [dict get $res area_um2] [dict get $res tiling width] [dict get $res tiling height] \
                  [expr {100.0 * [dict get $res area_um2] / [tame::signoff::budget_um2]}]]
    append m "| LVS (Netgen: the kit setup with every finger, segment and MiM tile held at its size, tame/netgen/lvs_setup.tcl) | [expr {[dict get $lvs pass] ? "PASS" : "FAIL"}]: [dict get $lvs result] |\n"
    append m "| Magic drc(full) | [expr {[dict get $res magic_drc] == 0 ? "PASS" : "FAIL"}]: [dict get $res magic_drc] errors |\n"
    append m "| KLayout sky130A_mr (feol beol offgrid floating_met) | [expr {[dict get $res klayout] == 0 ? "PASS" : "FAIL"}]: [dict get $res klayout] items |\n"
    foreach r [dict get $res tiling rows] {
        if {[llength [dict get $r order]]} {
            append m "| row [dict get $r id] | units [dict get $r order] |\n"
        }
    }
    append m "\n## Figures: schematic and extracted netlists\n\n"
    append m "Every figure is measured by the bench decks of tame/bench.tcl at the corner and temperature of its row, under the conditions of the next table. "
    append m "`schematic` is the block's netlist; `pex_c` and `pex_rc` are Magic's extractions of the drawn layout (`pex_c`: parasitic capacitances; `pex_rc`: resistances and capacitances, extresist), "
    append m "re-simulated with the same bench decks as the schematic.\n\n"
    set vs [dict get $rs variants]
    append m "| figure | corner | limit | [join $vs { | }] |\n|---|---|---|[string repeat ---| [llength $vs]]\n"
    set seen {}
    set figs {}
    foreach row [dict get $rs rows] {
        lassign $row fig key sense lim pt
        if {$fig ni $figs} { lappend figs $fig }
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
    # the failing figures the list of figures not yet met holds, by row
    set listed {}
    foreach r [tame::unmet::read] {
        if {[dict get $r block] eq $name && ![string match view:* [dict get $r id]]} {
            dict lappend listed "[dict get $r id] (issue [dict get $r issue])" [dict get $r where]
        }
    }
    if {[dict size $listed]} {
        append m "Listed in `specs/unmet.tcl` (figures not yet met): "
        append m [join [lmap {k w} $listed {string cat $k " at " [join $w {, }]}] "; "]
        append m ".\n\n"
    }
    append m "### Conditions\n\n"
    append m "The same at every corner and temperature and for every netlist (tame::bench::conditions, from the spec).\n\n"
    append m "| figure | conditions |\n|---|---|\n"
    foreach fig $figs {
        set c [expr {[dict exists $cond $fig] ? [dict get $cond $fig] : "as defined in tame/bench.tcl"}]
        append m "| $fig | [md_cell $c] |\n"
    }
    set tt [dict get $d va point]
    set ttx "[join $tt { }] °C"
    append m "\n## Loop gain (schematic and Verilog-A model, $ttx)\n\n"
    if {[dict exists $cond pm]} { append m "Conditions: [dict get $cond pm].\n\n" }
    append m "!\[loop gain\](${name}_bode.png)\n\n"
    append m "## Step response (schematic and Verilog-A model, $ttx)\n\n"
    if {[dict exists $cond settle_time]} { append m "Conditions: the step of settle_time: [dict get $cond settle_time].\n\n" }
    append m "!\[step\](${name}_step.png)\n\n"
    set mc [dict get $d mc]
    append m "## Monte Carlo (die-to-die + mismatch, [dict get $mc n] dies, seed [dict get $mc seed], $ttx)\n\n"
    append m "The schematic netlist at [join $tt { }] °C, [dict get $mc n] dies drawn from seed [dict get $mc seed] (the same seed gives the same dies): "
    append m "die-to-die, the kit's global process parameters drawn once per die from its process statistics (tame/mc.tcl); "
    append m "mismatch, the corner's `_mm` section redrawn for every die. Each die runs the bench decks above; "
    append m "the figures [join [dict keys [dict get $mc summary]] {, }] under the conditions of the table above. Sigma is the sample standard deviation (n − 1).\n\n"
    append m "| figure | mean | sigma | min | max |\n|---|---|---|---|---|\n"
    dict for {f s} [dict get $mc summary] {
        append m "| $f | [md_num [dict get $s mean]] | [md_num [dict get $s sigma]] | [md_num [dict get $s min]] | [md_num [dict get $s max]] |\n"
    }
    append m "\n!\[phase margin\](${name}_mc_pm.png)\n\n!\[GBW\](${name}_mc_gbw.png)\n\n"
    set va [dict get $d va]
    append m "## Verilog-A model (`$name.va`)\n\n"
    append m "A macro-model (a view, not a circuit): a transconductance into an integrator whose current is limited (tanh) to separate rising and falling slew rates, "
    append m "a second pole, output limits (tanh) behind an output resistance, the supply current and the bias pin's load. "
    append m "Its parameters are fitted to the schematic's figures at $ttx (every figure of the bench): the DC gain at the bench's operating output, "
    append m "the poles for GBW and the phase margin (the output resistance's pole with the bench's load counted), and the slew limits on the bench's own slew step "
    append m "([llength [dict get $va fit]] runs of the model). OpenVAF compiles it; ngspice loads it with `pre_osdi`.\n\n"
    append m "| parameter | value | meaning |\n|---|---|---|\n"
    set mean {a0 "DC gain of the integrator before the output stage's slope (V/V)" fp1 "dominant pole (Hz)" fp2 "second pole (Hz)"
              srp "rising slew rate of the integrator (V/s)" srn "falling slew rate of the integrator (V/s)"
              vlo "lowest output (V)" vhi "highest output at vsup (V)" vsup "supply of vhi (V)"
              iq "supply current, bias excluded (A)" rout "output resistance (Ω)" rbias "bias pin to vss (Ω)"}
    dict for {k v} [dict get $va params] {
        append m "| $k | [md_num $v] | [expr {[dict exists $mean $k] ? [dict get $mean $k] : ""}] |\n"
    }
    append m "\n### Model against netlist\n\n"
    append m "Both measured with the same bench decks at $ttx, the schematic first, then the model in its place: figures [join [dict get $va figures] {, }] "
    append m "under the conditions of the table above (load, feedback, step). The check holds each figure to its tolerance; "
    append m "[join [dict get $va info] {, }] is shown, not held.\n\n"
    append m "| figure | netlist | model | error | tolerance | why this tolerance | verdict |\n|---|---|---|---|---|---|---|\n"
    set track [dict get $va track]
    dict for {f kt} $va_tol {
        lassign $kt kind tol why
        set k [expr {$f eq "gain" ? "gain_db" : $f}]
        set nv [expr {[dict exists $va net $k] ? [dict get $va net $k] : ""}]
        set mv [expr {[dict exists $va model $k] ? [dict get $va model $k] : ""}]
        set fmtv [list apply {{k x} {
            if {$x eq ""} { return "–" }
            expr {$k eq "gain_db" ? "[format %.2f $x] dB" : ($k eq "pm" ? "[format %.1f $x]°" : [tame::views::md_num $x])}
        }}]
        if {[dict exists $track $f]} {
            set e [dict get $track $f]
            set es [expr {$kind eq "rel" ? [format "%.1f %%" [expr {100 * $e}]] : [format "%.1f°" $e]}]
            set ok [expr {$e <= $tol}]
        } else { set es "not measured"; set ok 0 }
        set ts [expr {$kind eq "rel" ? "[format %g [expr {100 * $tol}]] %" : "[format %g $tol]°"}]
        append m "| $k | [{*}$fmtv $k $nv] | [{*}$fmtv $k $mv] | $es | $ts | $why | [expr {$ok ? "PASS" : "**FAIL**"}] |\n"
    }
    foreach k [dict get $va info] {
        if {![dict exists $va net $k] || ![dict exists $va model $k]} continue
        append m "| $k | [md_num [dict get $va net $k]] | [md_num [dict get $va model $k]] | [format "%.0f %%" [expr {100.0 * ([dict get $va model $k] / [dict get $va net $k] - 1.0)}]] | not held | settling to 1 % depends on how the netlist recovers from slewing (its inner nodes leave their operating points) and on its slow pole-zero pairs, which the macro-model does not carry | – |\n"
    }
    append m "| iq | [md_num [dict get $va net iq]] | [md_num [dict get $va model iq]] | – | – | the supply current as the bench measures it, the bias current included (the model's iq parameter excludes it; its bias pin draws it): a parameter, not a behaviour | – |\n"
    append m "\nVerilog-A check: **[expr {[dict get $va pass] ? "PASS" : "FAIL"}]**[expr {[dict get $va pass] ? "" : " ([join [dict get $va verdict] {, }] out of tolerance)"}].\n"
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
# symbol loads, the model holds every figure of va_tol within its tolerance
# (va.verdict lists those it does not).  The views' own bench decks (the
# schematic at tt with every figure, the Monte Carlo, the model) go under
# the layout build folder (DIR/views_bench, DIR/va/bench), not build/bench.
proc tame::views::make {planfile specfile args} {
    variable va_figures
    variable va_info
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
    set vroot [file join $dir views_bench]
    set vid views_[lindex $tt 0]_[string map {- m} [lindex $tt 1]]
    set net [lindex [tame::bench::run_jobs [list [dict create blockdir $sbd spec $spec corner [lindex $tt 0] \
        figures [tame::bench::figures_known] points [list [tame::bench::temp_point [lindex $tt 1]]] id $vid root $vroot]] \
        -label "schematic of $name" -quiet 1] 0 0]
    set p [va_params $net $spec]
    # compiled once with the first estimate; the slew fit runs on the
    # wrapper's .model line, then the file is written with the fitted values
    set vaf [file join $out $name.va]
    tame::write_atomic $vaf [va_text $name $p]
    set osdi [va_compile $vaf $dir]
    lassign [va_fit_slew $dir $name $osdi $spec $tt $p $net] p fit
    tame::write_atomic $vaf [va_text $name $p]
    set osdi [va_compile $vaf $dir]
    set bd [va_block $dir $name $osdi $p]
    set vfig [concat $va_figures $va_info]
    set vm [va_measure $bd $spec $osdi $tt $vfig]
    set track [va_tracking $net $vm]
    set verdict [va_verdict $track]
    set vapass [expr {![llength $verdict]}]
    # Monte Carlo on the schematic
    set dies [tame::mc::run $sbd $spec [dict get $o -mc] [dict get $o -seed] \
                  -corner [lindex $tt 0] -temp [lindex $tt 1] -figures {gain_db gbw pm} -quiet 1 -id views_mc -root $vroot \
                  -label "Monte Carlo of $name"]
    set summ [dict create]
    foreach f {gain_db gbw pm} { dict set summ $f [tame::mc::summary $dies $f] }
    # plots: the schematic, the model drawn over it
    set bdir [file join $vroot $vid]
    set mdir [file join $dir va bench va_[lindex $tt 0]_[string map {- m} [lindex $tt 1]]]
    set tag [dict get [tame::bench::temp_point [lindex $tt 1]] tag]
    set ac [tame::ngspice::read_wrdata [file join $bdir ac_$tag.dat]]
    set mac [tame::ngspice::read_wrdata [file join $mdir ac_$tag.dat]]
    plot_bode [file join $out ${name}_bode.png] "$name: loop gain, [join $tt { }] C" \
        [dict get $ac frequency] [dict get $ac tl_db] [dict get $ac tl_ph] {} \
        [list [dict get $mac frequency] [dict get $mac tl_db] [dict get $mac tl_ph]]
    set tr [tame::ngspice::read_wrdata [file join $bdir tran_$tag.dat]]
    set mtr [tame::ngspice::read_wrdata [file join $mdir tran_$tag.dat]]
    set st [expr {[dict exists $net settle_time] ? [dict get $net settle_time] : ""}]
    plot_step [file join $out ${name}_step.png] "$name: step response, [join $tt { }] C" \
        [dict get $tr time] [dict get $tr v(st_out)] [expr {$st eq "" ? "" : 6.0 * $st}] \
        [list [dict get $mtr time] [dict get $mtr v(st_out)]]
    plot_hist [file join $out ${name}_mc_pm.png] "$name: phase margin, [llength $dies] dies" \
        [lmap r $dies {dict get $r pm}] "phase margin (deg)" [expr {[dict exists $spec pm] ? [dict get $spec pm] : ""}]
    plot_hist [file join $out ${name}_mc_gbw.png] "$name: GBW, [llength $dies] dies" \
        [lmap r $dies {expr {[dict get $r gbw] / 1e6}}] "GBW (MHz)" \
        [expr {[dict exists $spec gbw] ? [dict get $spec gbw] / 1e6 : ""}]
    set d [dict create signoff $res resim $rs pins $pins spec_file [file normalize $specfile] \
               conditions [tame::bench::conditions $spec] \
               mc [dict create n [llength $dies] seed [dict get $o -seed] summary $summ] \
               va [dict create params $p net $net model $vm track $track verdict $verdict pass $vapass \
                       point $tt figures $va_figures info $va_info fit $fit osdi $osdi dir $dir]]
    tame::write_atomic [file join $out datasheet.md] [datasheet $name $d]
    set pinsok [expr {[lsort [dict keys $pins]] eq [lsort [tame::tiler::pins]]}]
    dict set d symbol $symline
    dict set d out $out
    dict set d pass [expr {$pinsok && $vapass}]
    return $d
}
