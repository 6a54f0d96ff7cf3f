# bin/cmd/layout.tcl -- tame layout / signoff / views (tame/tiler.tcl,
# tame/signoff.tcl, tame/views.tcl).  Sourced by bin/tame.

# The spec of a block: NAME.spec beside a plan file, else specs/NAME.spec.
proc cli::layout_spec {what name given} {
    if {$given ne ""} {
        if {![file readable $given]} { tame::fail "$given: spec not found" }
        return $given
    }
    set f [tame::path specs $name.spec]
    if {[string match *.plan $what] && [file readable [file join [file dirname $what] $name.spec]]} {
        set f [file join [file dirname $what] $name.spec]
    }
    if {![file readable $f]} { tame::fail "$f: spec of $name not found (give -spec FILE)" }
    return $f
}

proc cli::layout_points {which} {
    switch -- $which {
        ci     { return [tame::signoff::ci_points] }
        layout { return [tame::signoff::layout_points] }
        all    { return [tame::bench::all_points] }
        default { tame::fail "-points must be ci, layout or all, not '$which'" }
    }
}

cli::command layout "tame layout NAME|PLAN ?-dir DIR?" \
"Tile blocks/NAME/NAME.plan (or a plan file) with the leaf geometry of cells/lib.tcl:
writes the Magic script build/layout/NAME/NAME.tcl, runs it to NAME.mag there,
and prints the rows, the unit order of each matched group and the area against
the compensator's 0.05 mm^2 budget." {
    if {![llength $argv] || [string match -* [lindex $argv 0]]} { tame::fail "layout: needs NAME or a .plan file (try: tame layout --help)" }
    set plan [tame::signoff::plan_of [lindex $argv 0]]
    set o [cli::options layout [lrange $argv 1 end] [dict create -dir ""]]
    set t [tame::signoff::draw $plan [dict get $o -dir]]
    set i [dict get $t info]
    puts "tame layout: [dict get $t mag]"
    foreach r [dict get $i rows] {
        puts "  row [dict get $r id] ([dict get $r kind])[expr {[llength [dict get $r order]] ? " units [dict get $r order]" : ""}]"
    }
    puts [format "  area %.0f um^2 (%.2f x %.2f um) = %.1f %% of the compensator's 0.05 mm^2" \
              [dict get $i area_um2] [dict get $i width] [dict get $i height] \
              [expr {100.0 * [dict get $i area_um2] / [tame::signoff::budget_um2]}]]
}

cli::command signoff "tame signoff NAME|PLAN ?-spec FILE? ?-schematic FILE? ?-dir DIR? ?-points ci|layout|all? ?-resim 0|1? ?-jobs N?" \
"Tile and sign off a block: Magic extraction, Netgen LVS against the schematic
(blocks/NAME/NAME.spice) with the kit's setup tightened by tame/netgen/lvs_setup.tcl
(every finger, resistor segment and MiM tile held at its own W and L), the
layout check (tame layoutcheck), Magic drc(full), KLayout sky130A_mr
with feol, beol, offgrid and floating_met, C and R+C extraction, and the bench
writer's decks on the schematic and both extracted netlists (-points ci, the
default: the short form's five points of tame check; -points layout: tt 27,
ss 80 and ff -20, the dynamic worst corners, as CI runs it; -points all: every
corner and temperature). Reports under build/layout/NAME/
(signoff.txt, resim.txt). Exits 1 when anything fails." {
    if {![llength $argv] || [string match -* [lindex $argv 0]]} { tame::fail "signoff: needs NAME or a .plan file (try: tame signoff --help)" }
    set what [lindex $argv 0]
    set plan [tame::signoff::plan_of $what]
    set o [cli::options signoff [lrange $argv 1 end] \
               [dict create -spec "" -schematic "" -dir "" -points ci -resim 1 -jobs [tame::ngspice::cores]]]
    # a bad -points fails before any tool runs
    set points [cli::layout_points [dict get $o -points]]
    set name [dict get [tame::tiler::read_plan $plan] block]
    set sch [dict get $o -schematic]
    if {$sch eq "" && ![string match *.plan $what]} { set sch [tame::path blocks $name $name.spice] }
    set res [tame::signoff::run $plan -schematic $sch -dir [dict get $o -dir] -jobs [dict get $o -jobs]]
    puts -nonewline [tame::signoff::summary $res]
    set ok [dict get $res pass]
    if {[dict get $o -resim]} {
        set spec [cli::layout_spec $what $name [dict get $o -spec]]
        set rs [tame::signoff::resim $res $spec -points $points]
        puts -nonewline [tame::signoff::resim_table $name $rs]
        set ok [expr {$ok && [dict get $rs pass]}]
    }
    if {!$ok} { tame::fail "sign-off of $name FAILED (reports in [dict get $res dir])" }
    puts "tame signoff: $name PASS"
}

cli::command views "tame views NAME|PLAN ?-spec FILE? ?-out DIR? ?-dir DIR? ?-mc N? ?-seed S?" \
"Make the views of a signed-off block in blocks/NAME/ (or -out DIR): NAME.lef
(Magic, pins with directions), NAME.sym (xschem, checked by netlisting it with
the kit's xschemrc), NAME.va (Verilog-A, compiled by OpenVAF and measured with
the same bench as the netlist: gain, GBW and each slew within 10 %, PM within
3 deg), datasheet.md with PNG
plots (loop-gain Bode, step response, Monte Carlo histograms of -mc N dies)." {
    if {![llength $argv] || [string match -* [lindex $argv 0]]} { tame::fail "views: needs NAME or a .plan file (try: tame views --help)" }
    set what [lindex $argv 0]
    set plan [tame::signoff::plan_of $what]
    set o [cli::options views [lrange $argv 1 end] [dict create -spec "" -out "" -dir "" -mc 10 -seed 1]]
    set name [dict get [tame::tiler::read_plan $plan] block]
    set spec [cli::layout_spec $what $name [dict get $o -spec]]
    set d [tame::views::make $plan $spec -out [dict get $o -out] -dir [dict get $o -dir] \
               -mc [dict get $o -mc] -seed [dict get $o -seed] -jobs [tame::ngspice::cores]]
    puts "tame views: [dict get $d out]: $name.lef $name.sym $name.va datasheet.md and plots"
    puts "  Verilog-A against the netlist: [tame::views::va_summary [dict get $d va track]]"
    if {![dict get $d pass]} { tame::fail "views of $name FAILED (see [dict get $d out]/datasheet.md)" }
}

cli::command layoutcheck "tame layoutcheck NAME|PLAN ?-mag FILE? ?-dir DIR?" \
"Check a block's layout for what brief part 6 asks (tame/layoutcheck.tcl):
every transistor group of the plan inside a closed guard ring of its own
(p+ tied to vss around nfets, n+ in n-well tied to the supply around pfets),
the block's outer p+ ring closed around every device and tied to vss,
and every shielded net (the plan's 'shield' key or shield.tcl beside the
plan; well_buf: out, the n-well bias) flanked or covered by vss metal along
its route.  Found from the drawn geometry and its extraction, not from the
plan's intent.  Without -mag the block is tiled and drawn first (into
build/layout/NAME, or -dir).  Report: DIR/layoutcheck/layoutcheck.txt.
Exits 1 when a ring or a shield is missing or open." {
    if {![llength $argv] || [string match -* [lindex $argv 0]]} { tame::fail "layoutcheck: needs NAME or a .plan file (try: tame layoutcheck --help)" }
    set plan [tame::signoff::plan_of [lindex $argv 0]]
    set o [cli::options layoutcheck [lrange $argv 1 end] [dict create -mag "" -dir ""]]
    set r [tame::layoutcheck::run $plan -mag [dict get $o -mag] -dir [dict get $o -dir]]
    puts -nonewline [tame::layoutcheck::summary $r]
    if {![dict get $r pass]} {
        tame::fail "layout check of [dict get $r block] FAILED: [lindex [dict get $r messages] 0][expr {[llength [dict get $r messages]] > 1 ? " (and [expr {[llength [dict get $r messages]] - 1}] more)" : ""}]"
    }
    puts "tame layoutcheck: [dict get $r block] PASS"
}
