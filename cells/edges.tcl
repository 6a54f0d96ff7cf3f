# cells/edges.tcl -- the DRC decks at the edge of four spacing rules.
#
# For each rule of tame::edges::rules two tiny cells are drawn (Magic Tcl,
# box + paint through tame::cells::rect): two shapes exactly at the rule's
# spacing ("at") and one 5 nm grid step under it ("under").  Both are run
# through the same tools and decks as cells/check.tcl runs them (Magic
# drc(full); KLayout sky130A_mr.drc with feol beol offgrid floating_met).
# "at" must be clean on both decks; "under" must be reported by both, by
# that rule and by no other.  The rule values are read from the kit's own
# decks ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech and
# .../klayout/drc/sky130A_mr.drc), so the cells follow the kit.
#
# The shapes are otherwise legal:
#   capm.2a    two 2 x 2 um MiM caps on one met3 bottom plate (two separate
#              plates would be held to capm.2b, 1.2 um between bottom
#              plates, first); each cap its own met4 top plate over its
#              via3 (mimcc), as tame::cells::mim_draw draws a tile.  met3
#              and met4 both touch via3: not floating (m3.x, m4.x).
#   m1.2       two met1 bars 0.5 x 2 um, each with a via1 (0.26 region,
#              0.15 cut) and a 0.5 um met2 pad at opposite ends: the
#              floating_met checks want every met1 on a via/mcon and every
#              met2 on a via (m1.x, m2.x).
#   poly.2     two poly bars 0.5 x 2 um (no floating rule for poly).
#   difftap.3  two n-diffusion bars 0.5 x 2 um ([Magic] diff/tap.3) in a
#              contacted p+ ring 0.5 um clear of them ([Magic] LU.2: n-diff
#              needs a p-tap within 15 um; licon.16: taps are contacted).
#
# Source it under Magic (it defines tame::cells::edge_draw) or under tclsh
# (tame::edges::run draws through Magic and checks, with cells/check.tcl's
# command lines, job runner and parsers):
#   tclsh cells/edges.tcl [-out build/cells/edges] [-jobs 2]
# prints one line per rule and exits 1 unless every edge holds.

set _edges_here [file dirname [file normalize [info script]]]
if {[info commands tame::cells::rect] eq ""} { source [file join $_edges_here lib.tcl] }

namespace eval tame::edges {
    variable here $::_edges_here
    variable grid 0.005
    # rule -> shape kind, the Magic rule tag and the first words of its
    # message in sky130A.tech, the KLayout category in sky130A_mr.drc
    variable rules {
        capm.2a   {shape mim  magic capm.2a    mmsg {MiM cap spacing}   klayout capm.2a   gds {89 44}}
        m1.2      {shape m1   magic met1.2     mmsg {Metal1 spacing}    klayout m1.2      gds {68 20}}
        poly.2    {shape poly magic poly.2     mmsg {poly spacing}      klayout poly.2    gds {66 20}}
        difftap.3 {shape diff magic diff/tap.3 mmsg {Diffusion spacing} klayout difftap.3 gds {65 20}}
    }
    # gds: the rule's layer/datatype in the GDS (capm, met1, poly, diff),
    # where the drawn spacing is measured back (KLayout's own reader)
}

# ---------------------------------------------------------------- drawing
# tame::cells::edge_draw {rule R s S}: the two shapes of rule R, S um apart
# (S snapped to the 5 nm grid by tame::cells::rect).  kind "edge" for
# tame::cells::make_cell.
proc tame::cells::edge_draw {params} {
    set p [dict merge {rule m1.2 s 0.14 via 1} $params]
    set s [dict get $p s]
    set shape [dict get $tame::edges::rules [dict get $p rule] shape]
    switch -- $shape {
        mim {
            set w 2.0          ;# capm side (capm.1 1.0; model range from 2)
            set e3 0.5         ;# met3 past capm (capm.3 0.14)
            rect metal3 0 0 [expr {2*$e3 + 2*$w + $s}] [expr {2*$e3 + $w}]
            foreach x1 [list $e3 [expr {$e3 + $w + $s}]] {
                set x2 [expr {$x1 + $w}]; set y1 $e3; set y2 [expr {$e3 + $w}]
                rect mimcap $x1 $y1 $x2 $y2
                # capm.4 via3 enclosure 0.14: cuts 0.06 inside the region,
                # region 0.1 inside capm (as mim_draw)
                rect mimcc [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
                # met4 top plate 0.05 inside capm, encloses the cuts 0.065
                rect metal4 [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}]
            }
            set bb [list 0 0 [expr {2*$e3 + 2*$w + $s}] [expr {2*$e3 + $w}]]
        }
        m1 {
            set b 0.5; set h 2.0
            foreach {x1 vy} [list 0 [expr {$h - 0.3}] [expr {$b + $s}] 0.3] {
                set cx [expr {$x1 + $b/2.0}]
                rect metal1 $x1 0 [expr {$x1 + $b}] $h
                if {![dict get $p via]} continue
                # via1 region 0.26 (cut 0.15, via.1a; met1 and met2 enclose
                # the cut 0.055 / 0.085 (via.4a/5a, m2.4/5) inside the 0.5 bar
                # and pad); met2 pad 0.5 x 0.5 (m2.6 area 0.0676)
                rect via1 [expr {$cx-0.13}] [expr {$vy-0.13}] [expr {$cx+0.13}] [expr {$vy+0.13}]
                rect metal2 $x1 [expr {$vy-0.25}] [expr {$x1 + $b}] [expr {$vy+0.25}]
            }
            set bb [list 0 0 [expr {2*$b + $s}] $h]
        }
        poly - diff {
            set b 0.5; set h 2.0
            set ly [expr {$shape eq "poly" ? "poly" : "ndiff"}]
            rect $ly 0 0 $b $h
            rect $ly [expr {$b + $s}] 0 [expr {2*$b + $s}] $h
            set bb [list 0 0 [expr {2*$b + $s}] $h]
            if {$shape eq "diff"} {
                # n-diffusion needs a contacted p-tap within 15 um ([Magic]
                # LU.2, licon.16): a p+ ring 0.5 um clear of the bars
                # (difftap.3 0.27 between diffusion and tap)
                set bb [dict get [ring_draw [list box [list -0.5 -0.5 [expr {2*$b + $s + 0.5}] [expr {$h + 0.5}]] \
                                                type ptap pin ""]] bbox]
            }
        }
        default { error "tame::cells: no edge shape '$shape'" }
    }
    return [dict create bbox $bb]
}

# ---------------------------------------------------------------- rule values

proc tame::edges::pdk {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc tame::edges::magic_tech {} { return [file join [pdk] sky130A libs.tech magic sky130A.tech] }
proc tame::edges::klayout_deck {} { return [file join [pdk] sky130A libs.tech klayout drc sky130A_mr.drc] }

proc tame::edges::slurp {f} {
    set h [open $f r]; chan configure $h -encoding utf-8; set t [read $h]; close $h; return $t
}

# The spacing of each rule as each deck states it (um):
#   {rule {magic V klayout V} ..}; a value not found is "".
proc tame::edges::rule_values {} {
    variable rules
    # Magic tech: join continuation lines; the rule is the first
    # "spacing A B N ... "MSG < %d (TAG)"" whose message starts with mmsg
    set tech [string map [list "\\\n" " "] [slurp [magic_tech]]]
    set deck [slurp [klayout_deck]]
    set out [dict create]
    dict for {r d} $rules {
        set mv ""; set kv ""
        set tag [string map {. \\. / \\/} [dict get $d magic]]
        set msg [dict get $d mmsg]
        foreach l [split $tech \n] {
            if {[regexp "^\\s*spacing\\s+\\S+\\s+\\S+\\s+(\\d+)\\s+\\S+\\s+\"$msg < %d \\($tag\\)\"" $l -> n]} {
                set mv [expr {$n / 1000.0}]
                break
            }
        }
        set cat [string map {. \\.} [dict get $d klayout]]
        if {[regexp "\\.space\\((\[0-9.\]+), euclidian\\)\\.output\\(\"$cat\"" $deck -> v]} {
            set kv [expr {double($v)}]
        }
        dict set out $r [dict create magic $mv klayout $kv]
    }
    return $out
}

# ---------------------------------------------------------------- the run

# Cell name of rule r at side (at | under).
proc tame::edges::cell {r side} {
    return edge_[string map {. _ / _} $r]_$side
}

# {name edge {rule R s S} ..}: two cells per rule, at and one grid step
# under; and a control (met1 pair with no vias: floating met1).
proc tame::edges::cell_set {} {
    variable rules
    variable grid
    set vals [rule_values]
    set set {}
    dict for {r d} $rules {
        set v [dict get $vals $r klayout]
        if {$v eq "" || $v != [dict get $vals $r magic]} {
            error "tame::edges: $r is [dict get $vals $r magic] in [magic_tech] and $v in [klayout_deck]"
        }
        lappend set [cell $r at] edge [list rule $r s $v]
        lappend set [cell $r under] edge [list rule $r s [format %.3f [expr {$v - $grid}]]]
    }
    # control: the met1 pair at the rule without its vias must be reported
    # as floating met1 (m1.x): the deck runs with floating_met on
    lappend set [cell m1.2 floating] edge [list rule m1.2 s [dict get $vals m1.2 klayout] via 0]
    return $set
}

# Magic script that draws the set into dir (cells/lib.tcl + this file).
proc tame::edges::draw_script {set dir} {
    variable here
    set s "# drawn by tame::edges::run (cells/edges.tcl)\ndrc off\n"
    append s "source [list [file join $here lib.tcl]]\nsource [list [file join $here edges.tcl]]\n"
    append s "file mkdir [list $dir]\n"
    append s "if {\[catch {foreach {n k p} [list $set] { puts \"draw: \[tame::cells::make_cell [list $dir] \$n \$k \$p\]\" }} err\]} { puts \"edges draw: \$err\" }\n"
    append s "quit -noprompt\n"
    return $s
}

# KLayout Python (klayout -b -r X.py) that measures, for each line
# "CELL GDS LAYER DATATYPE" of the file $list, the shapes on that layer
# (merged) and the smallest distance between two of them up to 2 um;
# writes "CELL N MIN" lines to $result (MIN -1: no two shapes within 2 um).
proc tame::edges::measure_py {} {
    return {import klayout.db as db
out = []
for line in open(list):
    w = line.split()
    if len(w) != 4:
        continue
    ly = db.Layout()
    ly.read(w[1])
    r = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(int(w[2]), int(w[3])))).merged()
    d = [p.distance() * ly.dbu for p in r.space_check(int(round(2.0 / ly.dbu))).each()]
    out.append("%s %d %.4f" % (w[0], r.count(), min(d) if d else -1))
open(result, "w").write("\n".join(out) + "\n")
}
}

# Magic rule tags of a .drc file written by cells/check_drc.tcl: {tag n ..}
proc tame::edges::magic_rules {f} {
    set d [dict create]
    if {![file exists $f]} { return $d }
    foreach l [split [slurp $f] \n] {
        if {[lindex $l 0] ne "error"} continue
        set why [lindex $l 1]
        set tag [expr {[regexp {\(([^()]+)\)\s*$} $why -> t] ? $t : $why}]
        dict incr d $tag [lindex $l 2]
    }
    return $d
}

# Draw and check every edge cell under out; jobs: parallel tool processes.
# Returns {values {..} rc {..} out DIR cells {name {rule R side at|under
# s S gds_shapes N gds_space S magic N magic_rules {..} klayout N
# kl_rules {..}} ..}}; writes DIR/summary.txt.
proc tame::edges::run {{out ""} {jobs 2}} {
    variable here
    if {[info commands tame::cellcheck::run_jobs] eq ""} { uplevel #0 [list source [file join $here check.tcl]] }
    if {$out eq ""} { set out [file join [file dirname $here] build cells edges] }
    set out [file normalize $out]
    set set [cell_set]
    set mag [file join $out mag]
    file delete -force $mag
    file mkdir $out
    set J [tame::cellcheck::set_jobs edge: $set $mag $out 0]
    set draw [file join $out draw.tcl]
    set h [open $draw w]; puts -nonewline $h [draw_script $set $mag]; close $h
    # every Magic and KLayout job waits for the drawing
    dict for {j spec} $J { if {![llength [lindex $spec 3]]} { dict set J $j [lreplace $spec 3 3 edge:draw] } }
    dict set J edge:draw [list {} [tame::cellcheck::magic_cmd $draw] [file join $out draw.log] {}]
    # the drawn spacing read back from each GDS
    variable rules
    set ml {}
    foreach {c kind p} $set { lappend ml "$c [file join $out $c.gds] [dict get $rules [dict get $p rule] gds]" }
    set mpy [file join $out measure.py]
    set h [open $mpy w]; puts -nonewline $h [measure_py]; close $h
    set h [open [file join $out measure.in] w]; puts $h [join $ml \n]; close $h
    file delete -force [file join $out measure.txt]
    dict set J edge:measure [list {} [list klayout -b -r $mpy -rd list=[file join $out measure.in] \
                                          -rd result=[file join $out measure.txt]] \
                                 [file join $out measure.log] edge:magic_ext]
    set rcs [tame::cellcheck::run_jobs $J $jobs]
    set meas [dict create]
    if {[file exists [file join $out measure.txt]]} {
        foreach l [split [slurp [file join $out measure.txt]] \n] {
            if {[llength $l] == 3} { dict set meas [lindex $l 0] [lrange $l 1 2] }
        }
    }
    set cells [dict create]
    foreach {c kind p} $set {
        lassign [tame::cellcheck::parse_lyrdb [file join $out $c.lyrdb]] kn kr
        lassign [expr {[dict exists $meas $c] ? [dict get $meas $c] : {0 -1}}] gn gs
        dict set cells $c [dict create rule [dict get $p rule] side [lindex [split $c _] end] \
            s [dict get $p s] gds_shapes $gn gds_space $gs \
            magic [tame::cellcheck::parse_magic [file join $out $c.drc]] \
            magic_rules [magic_rules [file join $out $c.drc]] klayout $kn kl_rules $kr]
    }
    set res [dict create values [rule_values] rc [dict map {k v} $rcs {set v}] cells $cells out $out]
    set h [open [file join $out summary.txt] w]; puts -nonewline $h [summary $res]; close $h
    return $res
}

# Does an edge hold?  Both cells hold two shapes in the GDS exactly s
# apart; at: 0 errors on both decks; under: both decks report the rule, and
# nothing else.
proc tame::edges::drawn_ok {c} {
    return [expr {[dict get $c gds_shapes] == 2 && abs([dict get $c gds_space] - [dict get $c s]) < 1e-4}]
}

proc tame::edges::verdict {res r} {
    variable rules
    set a [dict get $res cells [cell $r at]]
    set u [dict get $res cells [cell $r under]]
    set mt [dict get $rules $r magic]; set kt [dict get $rules $r klayout]
    set ok_at [expr {[drawn_ok $a] && [dict get $a magic] == 0 && [dict get $a klayout] == 0}]
    set ok_under [expr {[drawn_ok $u] && [dict get $u magic] > 0 && [dict get $u klayout] > 0
                        && [dict keys [dict get $u magic_rules]] eq [list $mt]
                        && [dict keys [dict get $u kl_rules]] eq [list $kt]}]
    return [list $ok_at $ok_under]
}

proc tame::edges::summary {res} {
    variable rules
    set s ""
    set ok 1
    dict for {r d} $rules {
        lassign [verdict $res $r] a u
        if {!($a && $u)} { set ok 0 }
        foreach side {at under} {
            set c [dict get $res cells [cell $r $side]]
            append s [format "%-10s %-5s s=%.3f um (GDS: %s shapes, %s um apart)  magic %s %s  klayout %s %s\n" \
                          $r $side [dict get $c s] [dict get $c gds_shapes] [dict get $c gds_space] \
                          [dict get $c magic] [dict get $c magic_rules] [dict get $c klayout] [dict get $c kl_rules]]
        }
        append s [format "%-10s %s (at: %s, under: %s)\n" $r [expr {$a && $u ? "PASS" : "FAIL"}] \
                      [expr {$a ? "clean" : "NOT clean"}] [expr {$u ? "reported by both, by $r alone" : "NOT as required"}]]
    }
    set f [dict get $res cells [cell m1.2 floating]]
    set fok [expr {[dict exists [dict get $f kl_rules] m1.x] && [dict get $f magic] == 0}]
    if {!$fok} { set ok 0 }
    append s [format "control    m1 pair without vias: klayout %s %s, magic %s: %s\n" [dict get $f klayout] \
                  [dict get $f kl_rules] [dict get $f magic] [expr {$fok ? "PASS (floating met1 reported)" : "FAIL"}]]
    append s "RESULT [expr {$ok ? "PASS" : "FAIL"}]\n"
    return $s
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opts [dict merge {-out "" -jobs 2} $::argv]
    set res [tame::edges::run [dict get $opts -out] [dict get $opts -jobs]]
    set t [tame::edges::summary $res]
    puts -nonewline $t
    exit [expr {[string match "*RESULT PASS*" $t] ? 0 : 1}]
}
