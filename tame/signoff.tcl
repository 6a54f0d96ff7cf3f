# tame/signoff.tcl -- sign-off of a tiled block: Magic draws the tiler's
# script, extracts for LVS (and C, R+C for re-simulation) and writes GDS;
# Magic drc(full) runs in its own process (after drc check, extract drops
# res_high_po devices); KLayout runs the kit's full sky130A_mr deck with
# feol, beol, offgrid and floating_met on; Netgen compares the extracted
# netlist with blocks/NAME/NAME.spice using the kit's setup.  Netgen exits 0
# whatever it finds, so its report is parsed.  Everything goes under
# build/layout/NAME/.
#
# The process runner, the Magic/KLayout command lines and the report parsers
# are cells/check.tcl's (tame::cellcheck), shared with the leaf cells.
namespace eval tame::signoff {
    variable loaded 0
}

proc tame::signoff::init {} {
    variable loaded
    if {$loaded} return
    # cells/check.tcl only defines procs when sourced (its main part runs
    # only as a script)
    uplevel #0 [list source [tame::path cells check.tcl]]
    set loaded 1
}

proc tame::signoff::pdk_file {args} {
    set f [file join [tame::pdk::root] sky130A libs.tech {*}$args]
    if {![file readable $f]} { tame::fail "kit file not found: $f" }
    return $f
}

# ---------------------------------------------------------------- Magic scripts

# Extraction for LVS, C-only parasitic extraction and GDS, in one Magic run.
proc tame::signoff::extract_script {dir name} {
    return [subst -nocommands {# extraction of $name (tame/signoff.tcl)
drc off
cd $dir
load $name
select top cell
extract path $dir
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice -o ${name}_lvs.spice
# C only; ext2spice lvs reset the thresholds, so set them after it
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
# parallel fingers with the same terminals as one device (m=): the
# parasitics stay on the nets, the benches run several times faster
ext2spice merge aggressive
ext2spice -o ${name}_pex_c.spice
gds write ${name}.gds
puts "tame-extract-done"
quit -noprompt
}]
}

# R+C extraction: flatten into a new cell, extract, extresist on the nets
# given (the output and compensation nets), C everywhere.
proc tame::signoff::rc_script {dir name nets} {
    set incl [join [lmap n $nets {string cat "extresist include " $n}] \n]
    return [subst -nocommands {# R+C extraction of $name (tame/signoff.tcl)
drc off
cd $dir
load $name
select top cell
flatten ${name}_rc
load ${name}_rc
select top cell
extract path $dir
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
$incl
extresist all
ext2spice extresist on
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice merge aggressive
ext2spice -o ${name}_pex_rc.spice
puts "tame-rc-done"
quit -noprompt
}]
}

# Magic full DRC (its own process).
proc tame::signoff::drc_script {dir name} {
    return [subst -nocommands {# Magic drc(full) of $name (tame/signoff.tcl)
drc off
cd $dir
load $name
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
set lines {}
foreach {why boxes} [drc listall why] {
    incr n [llength \$boxes]
    lappend lines [list error \$why [llength \$boxes]]
}
set f [open ${name}.drc w]
puts \$f "count \$n"
foreach l \$lines { puts \$f \$l }
close \$f
puts "tame-drc-done \$n"
quit -noprompt
}]
}

# ---------------------------------------------------------------- parsers

# Netgen's report: the verdict after the last "Final result".
#   pass      1 when the circuits match uniquely with equivalent pins and
#             no property error
#   result    the text of the final verdict line(s)
#   property  1 when property errors were found
#   pins      1 when the top cell's pin lists are equivalent
#   blackbox  names of cells netgen treated as black boxes (or that the
#             extracted netlist instantiates and are not kit devices)
proc tame::signoff::parse_lvs {report {extracted ""}} {
    set r [dict create pass 0 result "no report" property 0 pins 0 blackbox {} devices {}]
    if {![file exists $report]} { return $r }
    set t [tame::slurp $report]
    set i [string last "Final result" $t]
    if {$i < 0} { dict set r result "no Final result in $report"; return $r }
    set tail [string range $t $i end]
    set fin [string trim [lindex [split $tail \n] 0]]
    set match [string match "*Circuits match uniquely.*" $tail]
    set prop [expr {[string match "*Property errors were found*" $t] ||
                    [regexp -nocase {property error} $tail]}]
    set pins [string match "*Cell pin lists are equivalent.*" $t]
    set bb {}
    # netgen treats every subcircuit it has no definition of as a black box;
    # the kit's devices are such placeholders by design (their properties
    # are still compared), the project's own cells must not be
    foreach {- c} [regexp -all -inline -nocase {cell (\S+) is a placeholder} $t] {
        if {![string match sky130_fd_pr__* $c]} { lappend bb $c }
    }
    foreach {- a b} [regexp -all -inline {Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes} $t] {
        foreach c [list $a $b] { if {![string match sky130_fd_pr__* $c]} { lappend bb $c } }
    }
    if {$extracted ne "" && [file exists $extracted]} {
        foreach line [split [tame::slurp $extracted] \n] {
            if {![string match {X*} $line]} continue
            set toks [split [regsub -all {\s+} [string trim $line] " "] " "]
            set m ""
            foreach tk [lrange $toks 1 end] { if {[string first = $tk] < 0} { set m $tk } else break }
            if {$m ne "" && ![string match sky130_fd_pr__* $m]} { lappend bb $m }
        }
    }
    # device summary lines: "model (n->m)  | model (n->m)"
    set devs {}
    foreach {- a b} [regexp -all -inline -line {^(sky130_fd_pr__\S+ \(\d+(?:->\d+)?\))\s+\|(.*)$} $t] {
        lappend devs [list $a [string trim $b]]
    }
    dict set r devices $devs
    dict set r result $fin
    dict set r property $prop
    dict set r pins $pins
    dict set r blackbox [lsort -unique $bb]
    dict set r pass [expr {$match && !$prop && $pins && ![llength $bb]}]
    if {!$match} {
        # the verdict text when it is not a unique match
        dict set r result [string trim [join [lrange [split $tail \n] 0 2] " "]]
    }
    return $r
}

# ---------------------------------------------------------------- netlists

# Re-head an extracted netlist as the block's subcircuit with the pin order
# of docs/interfaces.md (vdd vss inp inn out ibias), for the benches.
proc tame::signoff::rehead {src dst name} {
    set t [tame::slurp $src]
    if {![regexp -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $t line cell pins]} {
        tame::fail "$src: no .subckt line in the extracted netlist"
    }
    set pins [string trim $pins]
    foreach p [tame::tiler::pins] {
        if {$p ni $pins} { tame::fail "$src: extracted subcircuit has no pin '$p' (pins: $pins)" }
    }
    set t [string map [list $line ".subckt $name [tame::tiler::pins]"] $t]
    # the closing line stays .ends
    tame::write_atomic $dst $t
    return $dst
}

# ---------------------------------------------------------------- the run

# The plan of a block: NAME (blocks/NAME/NAME.plan) or a path to a plan file.
proc tame::signoff::plan_of {what} {
    if {[string match *.plan $what]} {
        if {![file readable $what]} { tame::fail "$what: plan not found" }
        return [file normalize $what]
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $what]} { tame::fail "'$what' is neither a block name nor a .plan file" }
    set f [tame::path blocks $what $what.plan]
    if {![file readable $f]} { tame::fail "$f: plan not found (the sizer writes it: tame size specs/$what.spec)" }
    return $f
}

# Tile and draw only (tame layout): returns the tiler's dict plus mag.
proc tame::signoff::draw {planfile {dir ""}} {
    init
    set t [tame::tiler::write $planfile $dir]
    set name [dict get $t name]
    set dir [dict get $t dir]
    set mag [file join $dir $name.mag]
    file delete -force $mag
    set J [dict create draw [list {} [tame::cellcheck::magic_cmd [file join $dir $name.tcl]] [file join $dir draw.log] {}]]
    tame::cellcheck::run_jobs $J 1
    if {![file exists $mag]} { tame::fail "Magic did not draw $name (see [file join $dir draw.log])" }
    return [dict merge $t [dict create mag $mag]]
}

# The nets of the R+C extraction: the output and every net of the
# compensation network (the capacitors' and resistors' terminals).
proc tame::signoff::rc_nets {plan} {
    set n [list out]
    foreach k {caps resistors} {
        dict for {c r} [dict get $plan $k] {
            foreach t {a b} { lappend n [dict get $r nets $t] }
        }
    }
    return [lsort -unique $n]
}

# Layout and sign-off of one plan into dir (default build/layout/NAME).
# options: -schematic FILE (default blocks/NAME/NAME.spice, or the plan's
#          folder's NAME.spice), -jobs N, -fault {kind arg} (planted, for
#          the tests: see tame::tiler::tile), -rc 1 (R+C extraction)
# Returns a dict: name dir tiling lvs {..} magic_drc N klayout N kl_rules {..}
#   area_um2, files {lvs pex_c pex_rc gds mag}, rc {job rc}, pass 0/1.
proc tame::signoff::run {planfile args} {
    init
    set o [dict merge {-schematic "" -jobs 2 -fault {} -rc 1 -dir ""} $args]
    set t [tame::tiler::write $planfile [dict get $o -dir] [dict get $o -fault]]
    set name [dict get $t name]
    set dir [file normalize [dict get $t dir]]
    set sch [dict get $o -schematic]
    if {$sch eq ""} {
        set sch [file join [file dirname [file normalize $planfile]] $name.spice]
    }
    if {![file readable $sch]} { tame::fail "$sch: schematic netlist of $name not found" }
    set sch [file normalize $sch]
    # stale results must not pass (only what this run writes is removed)
    foreach f [concat [glob -nocomplain -directory $dir -- ${name}.ext ${name}_rc.* ${name}.gds ${name}.drc \
                           ${name}.lyrdb ${name}_lvs.spice ${name}_pex_c.spice ${name}_pex_rc.spice] \
                   [lmap x {lvs.out extract.log rc.log drc.log klayout.log netgen.log} {file join $dir $x}]] {
        file delete -force $f
    }
    foreach {k text} [list extract [extract_script $dir $name] rc [rc_script $dir $name [rc_nets [dict get $t plan]]] \
                          drc [drc_script $dir $name]] {
        tame::write_atomic [file join $dir $k.tcl] $text
    }
    set M {}
    set J [dict create]
    dict set J draw [list {} [tame::cellcheck::magic_cmd [file join $dir $name.tcl]] [file join $dir draw.log] {}]
    dict set J extract [list {} [tame::cellcheck::magic_cmd [file join $dir extract.tcl]] [file join $dir extract.log] draw]
    if {[dict get $o -rc]} {
        dict set J rc [list {} [tame::cellcheck::magic_cmd [file join $dir rc.tcl]] [file join $dir rc.log] draw]
    }
    dict set J drc [list {} [tame::cellcheck::magic_cmd [file join $dir drc.tcl]] [file join $dir drc.log] draw]
    dict set J klayout [list {} [tame::cellcheck::klayout_cmd [file join $dir $name.gds] [file join $dir $name.lyrdb]] \
                            [file join $dir klayout.log] extract]
    dict set J lvs [list {} [list netgen -batch lvs "[file join $dir ${name}_lvs.spice] $name" "$sch $name" \
                                  [pdk_file netgen sky130A_setup.tcl] [file join $dir lvs.out]] \
                        [file join $dir netgen.log] extract]
    set rcs [tame::cellcheck::run_jobs $J [dict get $o -jobs]]
    if {![file exists [file join $dir $name.mag]]} {
        tame::fail "Magic did not draw $name (see [file join $dir draw.log])"
    }
    set lvs [parse_lvs [file join $dir lvs.out] [file join $dir ${name}_lvs.spice]]
    set md [tame::cellcheck::parse_magic [file join $dir $name.drc]]
    lassign [tame::cellcheck::parse_lyrdb [file join $dir $name.lyrdb]] kn krules
    set info [dict get $t info]
    # brief part 6: the guard rings and the well-bias shield, read back from
    # the drawn layout (tame/layoutcheck.tcl)
    set lc [tame::layoutcheck::check $planfile [file join $dir $name.mag] [file join $dir layoutcheck]]
    set pass [expr {[dict get $lvs pass] && $md == 0 && $kn == 0 && [dict get $lc pass]}]
    set res [dict create name $name dir $dir plan [file normalize $planfile] schematic $sch \
                 tiling $info area_um2 [dict get $info area_um2] \
                 lvs $lvs magic_drc $md klayout $kn kl_rules $krules \
                 rc [dict map {k v} $rcs {set v}] pass $pass layoutcheck $lc \
                 files [dict create mag [file join $dir $name.mag] gds [file join $dir $name.gds] \
                            lvs [file join $dir ${name}_lvs.spice] \
                            pex_c [file join $dir ${name}_pex_c.spice] \
                            pex_rc [file join $dir ${name}_pex_rc.spice]]]
    tame::write_atomic [file join $dir signoff.txt] [summary $res]
    return $res
}

# Area budget of the whole compensator (brief): 0.05 mm^2.
proc tame::signoff::budget_um2 {} { return 50000.0 }

proc tame::signoff::summary {res} {
    set lvs [dict get $res lvs]
    set s "sign-off of [dict get $res name] ([dict get $res plan])\n"
    append s [format "  area        %.0f um^2 = %.5f mm^2 (%.1f %% of the compensator's 0.05 mm^2), %.2f x %.2f um\n" \
                  [dict get $res area_um2] [expr {[dict get $res area_um2]*1e-6}] \
                  [expr {100.0*[dict get $res area_um2]/[budget_um2]}] \
                  [dict get $res tiling width] [dict get $res tiling height]]
    append s [format "  LVS         %s  (%s%s%s%s)\n" [expr {[dict get $lvs pass] ? "PASS" : "FAIL"}] \
                  [dict get $lvs result] \
                  [expr {[dict get $lvs pins] ? "" : "; pin lists differ"}] \
                  [expr {[dict get $lvs property] ? "; property errors" : ""}] \
                  [expr {[llength [dict get $lvs blackbox]] ? "; black boxes: [dict get $lvs blackbox]" : ""}]]
    append s [format "  Magic DRC   %s  (%s errors, drc(full))\n" \
                  [expr {[dict get $res magic_drc] == 0 ? "PASS" : "FAIL"}] [dict get $res magic_drc]]
    append s [format "  KLayout DRC %s  (%s items, sky130A_mr feol beol offgrid floating_met)%s\n" \
                  [expr {[dict get $res klayout] == 0 ? "PASS" : "FAIL"}] [dict get $res klayout] \
                  [expr {[dict size [dict get $res kl_rules]] ? " [dict get $res kl_rules]" : ""}]]
    if {[dict exists $res layoutcheck]} {
        set lc [dict get $res layoutcheck]
        append s [format "  Layout chk  %s  (guard rings of %d groups, shielded nets: %s)%s\n" \
                      [expr {[dict get $lc pass] ? "PASS" : "FAIL"}] [dict size [dict get $lc groups]] \
                      [expr {[dict size [dict get $lc shields]] ? [dict keys [dict get $lc shields]] : "none"}] \
                      [join [lmap m [dict get $lc messages] {string cat "\n    " $m}] ""]]
    }
    foreach r [dict get $res tiling rows] {
        set c ""
        if {[dict size [dict get $r centroids]]} {
            set c " centroid offsets (um):"
            dict for {m x} [dict get $r centroids] { append c [format " %s %+.3f" $m $x] }
        }
        append s "  row [dict get $r id] ([dict get $r kind])[expr {[llength [dict get $r order]] ? " units [dict get $r order]" : ""}]$c\n"
        foreach w [dict get $r warnings] { append s "    WARNING matching: $w\n" }
    }
    append s "RESULT [expr {[dict get $res pass] ? "PASS" : "FAIL"}]\n"
    return $s
}

# ---------------------------------------------------------------- re-simulation

# The CI points {corner temp}: typical and the two extremes of the kit's
# lists (tame/pdk.tcl), unless the bench side defines its own short form.
proc tame::signoff::ci_points {} {
    if {[llength [info commands ::tame::bench::ci_points]]} { return [tame::bench::ci_points] }
    set t [tame::pdk::temps]
    return [list [list tt 27] [list ss [lindex $t 0]] [list ff [lindex $t end]]]
}

# The points at which CI re-simulates the extracted views (tame signoff
# -points layout, tests/signoff.test): tt 27 and the dynamic worst corners of
# docs/hand-analysis.md section 10, ss at the hot end (GBW, PM, slew,
# settling) and ff at the cold end (PM at the highest GBW).  Extraction adds
# capacitance and wire resistance: what it moves is GBW, PM, slew and
# settling.  sf and fs at the cold end set the DC figures (swing, input
# range; well_buf's gain is lowest at sf -20 C), which extraction leaves
# alone; the schematic's short form (`make check`) keeps those points.  The
# 5-point runs of ref_amp and well_buf (2026-12-16, build/layout/NAME/
# resim.txt) bear this out: at sf and fs -20 C extraction moved gain by at
# most 0.01 dB, swing and input range by at most one 5 mV step and iq by
# 0.02 %, as at the other points; its shifts of GBW, PM and slew there were
# within 0.05 MHz, 0.25 deg and 0.1 MV/s of those at ff -20 C, of settling
# within 0.7 ns.  Every extracted worst of GBW, PM and slew fell on ss 80 C or
# ff -20 C; settling's did too for well_buf, while ref_amp's was at fs -20 C
# (C, 61.2 ns) and sf -20 C (R+C, 63.4 ns), against 60.6 and 63.0 ns at
# ff -20 C and a 1 us limit.  `make signoff` (-points all, the long form)
# keeps every corner and temperature.
proc tame::signoff::layout_points {} {
    set t [tame::pdk::temps]
    return [list [list tt 27] [list ss [lindex $t end]] [list ff [lindex $t 0]]]
}

# How a figure is held against its spec key: {figure key sense}; sense min
# means figure >= limit, max means figure <= limit.
proc tame::signoff::rows {} {
    return {
        gain_db     gain_db     min
        gbw         gbw         min
        pm          pm          min
        slew_up     slew        min
        slew_dn     slew        min
        swing_lo    swing_lo    max
        swing_hi    swing_hi    min
        icmr_lo     icmr_lo     max
        icmr_hi     icmr_hi     min
        settle_time settle_time max
        iq          imax        max
    }
}

# A netlist as a block folder the bench writer reads (FOLDER/NAME/NAME.spice).
proc tame::signoff::shadow_block {dir variant name netlist} {
    set bd [file join $dir sim $variant $name]
    file mkdir $bd
    rehead $netlist [file join $bd $name.spice] $name
    return $bd
}

# Re-simulate the schematic and the extracted netlists (C, R+C) of a signed
# off block with the bench writer's decks at the CI points.  Returns
# {points {{corner temp} ..} figures {variant {point {fig value ..}} ..}
#  rows {{figure key sense limit point variant value pass} ..} pass 0/1}.
proc tame::signoff::resim {res specfile args} {
    set o [dict merge [dict create -points [ci_points] -variants {schematic pex_c pex_rc} -figures {}] $args]
    if {![llength [info commands ::tame::bench::run_jobs]]} {
        tame::fail "re-simulation needs the bench writer (tame/bench.tcl: tame::bench::run_jobs)"
    }
    set spec [tame::spec::read $specfile]
    set name [dict get $res name]
    set dir [dict get $res dir]
    set figures [dict get $o -figures]
    if {$figures eq ""} { set figures [tame::bench::figures_known] }
    set src [dict create schematic [dict get $res schematic] \
                 pex_c [dict get $res files pex_c] pex_rc [dict get $res files pex_rc]]
    set jobs {}
    set keys {}
    foreach v [dict get $o -variants] {
        set bd [shadow_block $dir $v $name [dict get $src $v]]
        foreach pt [dict get $o -points] {
            lassign $pt corner temp
            lappend jobs [dict create blockdir $bd spec $spec corner $corner figures $figures \
                              points [list [tame::bench::temp_point $temp]] \
                              id layout_${v}_${corner}_[string map {- m} $temp]]
            lappend keys [list $v $pt]
        }
    }
    set out [tame::bench::run_jobs $jobs -label "re-simulation of $name" -quiet 1]
    set figs [dict create]
    foreach k $keys r $out {
        lassign $k v pt
        dict set figs $v $pt [lindex $r 0]
    }
    set rows {}
    set pass 1
    foreach {fig key sense} [rows] {
        if {$fig ni $figures || ![dict exists $spec $key]} continue
        set lim [dict get $spec $key]
        foreach v [dict get $o -variants] {
            foreach pt [dict get $o -points] {
                if {![dict exists $figs $v $pt $fig]} continue
                set x [dict get $figs $v $pt $fig]
                set ok [expr {$sense eq "min" ? $x >= $lim : $x <= $lim}]
                if {$key eq "slew"} { set ok [expr {abs($x) >= $lim}] }
                if {!$ok} { set pass 0 }
                lappend rows [list $fig $key $sense $lim $pt $v $x $ok]
            }
        }
    }
    set r [dict create points [dict get $o -points] variants [dict get $o -variants] figures $figs rows $rows pass $pass]
    tame::write_atomic [file join $dir resim.txt] [resim_table $name $r]
    return $r
}

# The table: per figure and point, schematic | C | R+C beside the limit.
proc tame::signoff::resim_table {name r} {
    set vs [dict get $r variants]
    set s "re-simulation of $name: schematic against extracted netlists (tame/signoff.tcl)\n"
    append s [format "%-12s %-9s %-10s" figure point limit]
    foreach v $vs { append s [format " %-14s" $v] }
    append s "\n"
    set seen {}
    foreach row [dict get $r rows] {
        lassign $row fig key sense lim pt
        if {[list $fig $pt] in $seen} continue
        lappend seen [list $fig $pt]
        append s [format "%-12s %-9s %s%-9s" $fig [join $pt /] [expr {$sense eq "min" ? ">" : "<"}] [tame::units::format $lim]]
        foreach v $vs {
            set cell "-"
            foreach rr [dict get $r rows] {
                lassign $rr f k se li p vv x ok
                if {$f eq $fig && $p eq $pt && $vv eq $v} {
                    set cell "[tame::units::format $x] [expr {$ok ? "PASS" : "FAIL"}]"
                }
            }
            append s [format " %-14s" $cell]
        }
        append s "\n"
    }
    append s "RESULT [expr {[dict get $r pass] ? "PASS" : "FAIL"}]\n"
    return $s
}
