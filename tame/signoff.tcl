# tame/signoff.tcl -- sign-off of a tiled block: Magic draws the tiler's
# script, extracts for LVS (and C, R+C for re-simulation) and writes GDS;
# Magic drc(full) runs in its own process (after drc check, extract drops
# res_high_po devices); KLayout runs the kit's full sky130A_mr deck with
# feol, beol, offgrid and floating_met on; Netgen compares the extracted
# netlist with blocks/NAME/NAME.spice using tame/netgen/lvs_setup.tcl: the
# kit's setup, then every MOS finger, resistor segment and MiM tile held at
# the schematic's size (parallel devices merge only when W and L are equal,
# no series merging, W and L to 1e-6).  Netgen exits 0 whatever it finds, so
# its report is parsed, and the LVS line of the summary says why it failed.
# Everything goes under build/layout/NAME/.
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

# A parallel network of a netgen report ({key value} pairs, one group per
# size: a key seen again starts the next group; M/m counts the group) as
# "9 x (w 2 l 0.5) + 1 x (w 2.005 l 0.5)".
proc tame::signoff::lvs_network {pairs} {
    set groups {}
    set g {}
    set n 1
    foreach kv $pairs {
        lassign $kv k v
        set k [string tolower $k]
        if {$k eq "m"} { set n $v; continue }
        if {$k ni {w l}} { set k "-$k" }
        if {[dict exists $g $k]} {
            lappend groups [list $n $g]
            set g {}
            set n 1
        }
        dict set g $k $v
    }
    if {[dict size $g]} { lappend groups [list $n $g] }
    set out {}
    foreach x $groups {
        lassign $x n g
        set s {}
        foreach k {w l} { if {[dict exists $g $k]} { lappend s "$k [dict get $g $k]" } }
        lappend out "$n x ([join $s { }])"
    }
    return [join $out " + "]
}

# Netgen's report: the verdict after the last "Final result".  Circuit 1 is
# the extracted layout, circuit 2 the schematic (as tame::signoff::run gives
# them).  Options: -top NAME (the top cell; default: the cell of the last
# pin comparison, which must be no kit device), -log FILE (netgen's console
# log: it must hold tame/netgen/lvs_setup.tcl's line saying the sizes are
# held, else LVS fails).
#   pass      1 when the circuits match uniquely with equivalent top-cell
#             pins, no property error, no black box and the setup loaded
#   result    the text of the final verdict line(s)
#   property  1 when property errors were found
#   pins      1 when the top cell's pin lists are equivalent (netgen compares
#             every kit device's pins first, each "equivalent": only the top
#             cell's comparison, the last before the final result, counts)
#   setup     1 when the log says the setup held the sizes (1 without -log)
#   blackbox  names of cells netgen treated as black boxes (or that the
#             extracted netlist instantiates and are not kit devices)
#   reasons   one short text per cause of a FAIL, naming the devices
proc tame::signoff::parse_lvs {report {extracted ""} args} {
    set o [dict merge {-top "" -log ""} $args]
    set r [dict create pass 0 result "no report" property 0 pins 0 setup 1 blackbox {} devices {} reasons {}]
    set why {}
    if {[dict get $o -log] ne ""} {
        set lg [dict get $o -log]
        set lt [expr {[file exists $lg] ? [tame::slurp $lg] : ""}]
        if {![regexp -line {^tame-lvs-setup: sizes held} $lt]
                || [string match "*There were errors reading the setup file*" $lt]} {
            dict set r setup 0
            set m "no line from it in [file tail $lg]"
            regexp -line {^tame-lvs-setup FAILED: (.*)$} $lt - m
            regexp -line {^(Error \S+ \(ignoring\).*)$} $lt - m
            lappend why "the LVS setup (tame/netgen/lvs_setup.tcl) did not hold the sizes: $m"
        }
    }
    if {![file exists $report]} { dict set r reasons [list {*}$why "no report $report"]; return $r }
    set t [tame::slurp $report]
    set i [string last "Final result" $t]
    if {$i < 0} {
        dict set r result "no Final result in $report"
        dict set r reasons [list {*}$why "no Final result in $report"]
        return $r
    }
    set tail [string range $t $i end]
    set lines [split [string range $t 0 [expr {$i - 1}]] \n]
    set fin [string trim [lindex [split $tail \n] 0]]
    set match [string match "*Circuits match uniquely.*" $tail]
    set prop [expr {[string match "*Property errors were found*" $t] ||
                    [regexp -nocase {property error} $tail]}]
    # the top cell's pin comparison: the last verdict on pin lists before
    # the final result, with the cell named in its block's header ("Circuit
    # 1: A |Circuit 2: B") or on the line after it ("Device classes A and B")
    set pins 0
    set last -1
    set n 0
    foreach l $lines {
        if {[regexp {^Cell pin lists (are equivalent\.|for \S+ and \S+ altered to match\.)} $l]} { set last $n }
        incr n
    }
    if {$last < 0} {
        lappend why "no pin comparison of the top cell in the report"
    } else {
        set b -1
        for {set k $last} {$k >= 0} {incr k -1} {
            if {[string match "Subcircuit pins:*" [lindex $lines $k]]} { set b $k; break }
            if {$k < $last && [string match "Cell pin lists*" [lindex $lines $k]]} break
        }
        set cell ""
        if {$b >= 0} {
            regexp {^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)} [lindex $lines [expr {$b + 1}]] - cell
            set block [lrange $lines [expr {$b + 2}] [expr {$last - 1}]]
        } else {
            regexp {^Device classes (\S+) and (\S+) are} [lindex $lines [expr {$last + 1}]] - cell
            set block {}
        }
        set top [dict get $o -top]
        set bad {}
        foreach l $block {
            if {[regexp {\*\*Mismatch\*\*|\(no pin|\(no matching pin\)} $l]} {
                lappend bad [regsub -all {\s+} [string map {| " / "} [string trim $l]] " "]
            }
        }
        if {$cell eq "" || ($top ne "" && $cell ne $top) || ($top eq "" && [string match sky130_fd_pr__* $cell])} {
            lappend why "no pin comparison of the top cell[expr {$top ne "" ? " $top" : ""}] in the report (the last is of '$cell')"
        } elseif {![string match "Cell pin lists are equivalent.*" [lindex $lines $last]] || [llength $bad]} {
            lappend why "pin lists of $cell differ[expr {[llength $bad] ? ": [join $bad {, }]" : ""}]"
        } else {
            set pins 1
        }
    }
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
    # property errors: "MODEL:INST1 vs. MODEL:INST2:" then one line per
    # property " P circuit1: A   circuit2: B   (delta ...)"; INST2 is the
    # schematic's device (netgen drops the X of XM6).  Devices merged in
    # parallel follow as "Circuit N instance .. network:" with "  key = value"
    # lines, one group per size; then the reason gives both networks
    # (fingers x W/L) instead of the differing totals.
    set perr {}
    set cur ""
    foreach l [concat $lines [list ""]] {
        if {[regexp {^(\S+):(\S+) vs\. (\S+):(\S+):$} $l - m1 i1 m2 i2]} {
            if {$cur ne ""} { lappend perr $cur }
            set cur [dict create dev "$i2 ([string map {sky130_fd_pr__ {}} $m2])" props {} side 0 net1 {} net2 {}]
        } elseif {$cur eq ""} {
            continue
        } elseif {[regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $l - p a b]} {
            dict lappend cur props "$p $a in the layout, $b in the schematic"
        } elseif {[regexp {^Circuit ([12]) instance \S+ network:$} $l - k]} {
            dict set cur side $k
        } elseif {[dict get $cur side] && [regexp {^\s+(\S+) = (\S+)$} $l - p v]} {
            dict lappend cur net[dict get $cur side] [list $p $v]
        } elseif {![string match "Circuit 2 parallel/series network*" $l]} {
            lappend perr $cur
            set cur ""
        }
    }
    set pe {}
    foreach x $perr {
        if {![llength [dict get $x props]]} continue
        if {[llength [dict get $x net1]] && [llength [dict get $x net2]]} {
            lappend pe "[dict get $x dev] [lvs_network [dict get $x net1]] in the layout,\
                        [lvs_network [dict get $x net2]] in the schematic"
        } else {
            lappend pe "[dict get $x dev] [join [dict get $x props] {, }]"
        }
    }
    set perr $pe
    if {[llength $perr]} {
        set more [expr {[llength $perr] > 4 ? " and [expr {[llength $perr] - 4}] more" : ""}]
        lappend why "property errors: [join [lrange $perr 0 3] {; }]$more"
    } elseif {$prop} {
        lappend why "property errors"
    }
    if {!$match && [lsearch -glob $lines {Netlists do not match*}] >= 0} {
        # what differs: the device counts of the summary, the schematic's
        # devices netgen could not match (a failed pin match, or a match
        # that is not unique, says so in the result)
        set cnt {}
        foreach l $lines {
            if {[regexp {^sky130_fd_pr__(\S+) \((\d+)(?:->\d+)?\)\s+\|sky130_fd_pr__\S+ \((\d+)(?:->\d+)?\)} $l - m a b] && $a != $b} {
                lappend cnt "$m $a in the layout, $b in the schematic"
            }
            if {[regexp {^Number of nets: (\d+)\s.*\|Number of nets: (\d+)} $l - a b] && $a != $b} {
                lappend cnt "nets $a in the layout, $b in the schematic"
            }
        }
        set un {}
        set indev 0
        foreach l $lines {
            if {[string match "DEVICE mismatches*" $l]} { set indev 1 }
            if {$indev && [regexp {\|Instance: [^:\s]+:(\S+)} $l - x]} { lappend un $x }
        }
        set un [lsort -unique $un]
        set s "netlists do not match"
        if {[llength $cnt]} { append s ": [join $cnt {, }]" }
        if {[llength $un]} { append s "; unmatched in the schematic: [join [lrange $un 0 7] { }][expr {[llength $un] > 8 ? " ..." : ""}]" }
        set why [linsert $why 0 $s]
    }
    set bb [lsort -unique $bb]
    if {[llength $bb]} { lappend why "black boxes: $bb" }
    dict set r devices $devs
    dict set r result $fin
    dict set r property $prop
    dict set r pins $pins
    dict set r blackbox $bb
    dict set r reasons $why
    dict set r pass [expr {$match && !$prop && $pins && ![llength $bb] && [dict get $r setup]}]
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
#          the tests: see tame::tiler::tile), -rc 1 (R+C extraction),
#          -checks LIST (the checks to run, default all of: lvs magic_drc
#          klayout layoutcheck; the tests' planted LVS faults run lvs alone:
#          a check not run is NOT RUN in the summary, and the run does not
#          pass)
# LVS compares with tame/netgen/lvs_setup.tcl, which sources the kit's setup
# (sky130A_setup.tcl, by path) and then holds every finger, resistor segment
# and MiM tile at the schematic's size.
# Returns a dict: name dir tiling lvs {..} magic_drc N klayout N kl_rules {..}
#   area_um2, files {lvs pex_c pex_rc gds mag}, rc {job rc}, checks {..},
#   pass 0/1 (magic_drc and klayout are "" and layoutcheck absent when not
#   run).
proc tame::signoff::run {planfile args} {
    init
    set o [dict merge [dict create -schematic "" -jobs 2 -fault {} -rc 1 -dir "" -checks [all_checks]] $args]
    set checks [dict get $o -checks]
    foreach c $checks {
        if {$c ni [all_checks]} { tame::fail "signoff: unknown check '$c' (one of: [all_checks])" }
    }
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
    if {"magic_drc" in $checks} {
        dict set J drc [list {} [tame::cellcheck::magic_cmd [file join $dir drc.tcl]] [file join $dir drc.log] draw]
    }
    if {"klayout" in $checks} {
        dict set J klayout [list {} [tame::cellcheck::klayout_cmd [file join $dir $name.gds] [file join $dir $name.lyrdb]] \
                                [file join $dir klayout.log] extract]
    }
    if {"lvs" in $checks} {
        # the kit's setup by path, for tame/netgen/lvs_setup.tcl to source
        dict set J lvs [list [list TAME_NETGEN_KIT_SETUP [pdk_file netgen sky130A_setup.tcl]] \
                            [list netgen -batch lvs "[file join $dir ${name}_lvs.spice] $name" "$sch $name" \
                                 [lvs_setup] [file join $dir lvs.out]] \
                            [file join $dir netgen.log] extract]
    }
    set rcs [tame::cellcheck::run_jobs $J [dict get $o -jobs]]
    if {![file exists [file join $dir $name.mag]]} {
        tame::fail "Magic did not draw $name (see [file join $dir draw.log])"
    }
    if {"lvs" in $checks} {
        set lvs [parse_lvs [file join $dir lvs.out] [file join $dir ${name}_lvs.spice] \
                     -top $name -log [file join $dir netgen.log]]
    } else {
        set lvs [dict create pass 0 result "not run" property 0 pins 0 setup 0 blackbox {} devices {} reasons {}]
    }
    set md ""
    set kn ""
    set krules {}
    if {"magic_drc" in $checks} { set md [tame::cellcheck::parse_magic [file join $dir $name.drc]] }
    if {"klayout" in $checks} { lassign [tame::cellcheck::parse_lyrdb [file join $dir $name.lyrdb]] kn krules }
    set info [dict get $t info]
    set pass [expr {[dict get $lvs pass] && $md ne "" && $md == 0 && $kn ne "" && $kn == 0
                    && [llength [lsort -unique $checks]] == [llength [all_checks]]}]
    set res [dict create name $name dir $dir plan [file normalize $planfile] schematic $sch \
                 tiling $info area_um2 [dict get $info area_um2] checks $checks \
                 lvs $lvs magic_drc $md klayout $kn kl_rules $krules \
                 rc [dict map {k v} $rcs {set v}] pass $pass \
                 files [dict create mag [file join $dir $name.mag] gds [file join $dir $name.gds] \
                            lvs [file join $dir ${name}_lvs.spice] \
                            pex_c [file join $dir ${name}_pex_c.spice] \
                            pex_rc [file join $dir ${name}_pex_rc.spice]]]
    if {"layoutcheck" in $checks} {
        # brief part 6: the guard rings and the well-bias shield, read back
        # from the drawn layout (tame/layoutcheck.tcl)
        set lc [tame::layoutcheck::check $planfile [file join $dir $name.mag] [file join $dir layoutcheck]]
        dict set res layoutcheck $lc
        if {![dict get $lc pass]} { dict set res pass 0 }
    }
    tame::write_atomic [file join $dir signoff.txt] [summary $res]
    return $res
}

# The checks of a sign-off (-checks of tame::signoff::run).
proc tame::signoff::all_checks {} { return {lvs magic_drc klayout layoutcheck} }

# tame's Netgen setup: the kit's, then every device held at its size.
proc tame::signoff::lvs_setup {} {
    set f [tame::path tame netgen lvs_setup.tcl]
    if {![file readable $f]} { tame::fail "LVS setup not found: $f" }
    return $f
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
    # LVS: the verdict and, when it fails, why (parse_lvs's reasons name the
    # devices); a check not run says so
    set run [expr {[dict exists $res checks] ? [dict get $res checks] : [all_checks]}]
    if {"lvs" ni $run} {
        append s "  LVS         NOT RUN\n"
    } else {
        set why [expr {[dict exists $lvs reasons] ? [dict get $lvs reasons] : {}}]
        if {![llength $why] && ![dict get $lvs pass]} {
            if {![dict get $lvs pins]} { lappend why "pin lists differ" }
            if {[dict get $lvs property]} { lappend why "property errors" }
            if {[llength [dict get $lvs blackbox]]} { lappend why "black boxes: [dict get $lvs blackbox]" }
        }
        append s [format "  LVS         %s  (%s%s)\n" [expr {[dict get $lvs pass] ? "PASS" : "FAIL"}] \
                      [dict get $lvs result] [join [lmap w $why {string cat "; " $w}] ""]]
    }
    if {"magic_drc" ni $run} {
        append s "  Magic DRC   NOT RUN\n"
    } else {
        append s [format "  Magic DRC   %s  (%s errors, drc(full))\n" \
                      [expr {[dict get $res magic_drc] == 0 ? "PASS" : "FAIL"}] [dict get $res magic_drc]]
    }
    if {"klayout" ni $run} {
        append s "  KLayout DRC NOT RUN\n"
    } else {
        append s [format "  KLayout DRC %s  (%s items, sky130A_mr feol beol offgrid floating_met)%s\n" \
                      [expr {[dict get $res klayout] == 0 ? "PASS" : "FAIL"}] [dict get $res klayout] \
                      [expr {[dict size [dict get $res kl_rules]] ? " [dict get $res kl_rules]" : ""}]]
    }
    if {"layoutcheck" ni $run} {
        append s "  Layout chk  NOT RUN\n"
    } elseif {[dict exists $res layoutcheck]} {
        set lc [dict get $res layoutcheck]
        append s [format "  Layout chk  %s  (guard rings of %d groups and of the block, shielded nets: %s)%s\n" \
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
    # a run of some checks: FAIL when one of them failed, else PARTIAL
    set skipped {}
    set ok 1
    foreach c [all_checks] {
        if {$c ni $run} { lappend skipped $c; continue }
        switch -- $c {
            lvs         { set good [dict get $lvs pass] }
            magic_drc   { set good [expr {[dict get $res magic_drc] == 0}] }
            klayout     { set good [expr {[dict get $res klayout] == 0}] }
            layoutcheck { set good [expr {[dict exists $res layoutcheck] && [dict get $res layoutcheck pass]}] }
        }
        if {!$good} { set ok 0 }
    }
    if {[llength $skipped]} {
        append s "RESULT [expr {$ok ? "PARTIAL" : "FAIL"}] (not run: $skipped)\n"
    } else {
        append s "RESULT [expr {[dict get $res pass] ? "PASS" : "FAIL"}]\n"
    }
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
