# tests/edges_lvs.tcl -- LVS holds every MOS finger, res_high_po segment and
# MiM tile at the schematic's size (issue 13).  Sourced by tests/edges.test
# after tests/common.tcl (::root, ::scratch, slurp); no cleanupTests here.
#
# On ref_amp, the smallest signed-off block, LVS only (-checks lvs -rc 0):
#   - the clean layout passes with tame/netgen/lvs_setup.tcl (the kit's setup,
#     then W/L critical in parallel merging, no series merging, 1e-6);
#   - five planted faults of the tiler (tame::tiler::size_faults), each one
#     grid step (5 nm) or one finger, each checked in the extracted netlist
#     to be exactly that change, fail LVS with the device named in the
#     summary's LVS line; the kit's setup alone passes the four size faults;
#   - parse_lvs's pins reads the top cell's pin comparison only: a schematic
#     copy with a pin dropped or renamed gives pins 0, the real one 1;
#   - a setup that did not load fails LVS; bad -checks and faults are refused.
# Everything is written under build/tests/edges_lvs.

namespace eval ::elvs {
    variable dir [file join $::scratch edges_lvs]
    variable plan [tame::path blocks ref_amp ref_amp.plan]
    variable sch [tame::path blocks ref_amp ref_amp.spice]
    variable jobs [expr {[info exists ::env(TAME_JOBS)] ? $::env(TAME_JOBS) : 2}]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    variable R
    array set R {}
    # the faults: {tag fault device (as the reason names it) change of the
    # extracted devices (- removed, + added: model w l, "-" for no w)}
    variable faults {
        finger_w    {finger_w M6}    M6   {{- pfet_01v8 2 0.5} {+ pfet_01v8 2.005 0.5}}
        finger_l    {finger_l M1}    M1   {{- nfet_01v8_lvt 2 2} {+ nfet_01v8_lvt 2 2.005}}
        finger_gone {finger_gone M7} M7   {{- nfet_01v8 2 1}}
        res_long    {res_long RZ}    RZ_1 {{- res_high_po_1p41 - 12} {+ res_high_po_1p41 - 12.005}}
        mim_side    {mim_side CC}    CC   {{- cap_mim_m3_1 4 4} {+ cap_mim_m3_1 4.005 4}}
    }
    file mkdir $dir
}

# The devices of an ext2spice netlist as a dict "model w l" -> count.
proc ::elvs::devices {file} {
    set d [dict create]
    foreach line [split [slurp $file] \n] {
        if {![string match X* $line]} continue
        set m ""; set w -; set l -
        foreach tk [split [regsub -all {\s+} [string trim $line] " "] " "] {
            if {[string match sky130_fd_pr__* $tk]} { set m [string range $tk 14 end] }
            regexp {^w=(\S+)$} $tk - w
            regexp {^l=(\S+)$} $tk - l
        }
        dict incr d [list $m $w $l]
    }
    return $d
}

# What changed from devices a to b: {- model w l} / {+ model w l}, one per device.
proc ::elvs::diff {a b} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set na [expr {[dict exists $a $k] ? [dict get $a $k] : 0}]
        set nb [expr {[dict exists $b $k] ? [dict get $b $k] : 0}]
        for {set i $nb} {$i < $na} {incr i} { lappend out [list - {*}$k] }
        for {set i $na} {$i < $nb} {incr i} { lappend out [list + {*}$k] }
    }
    return $out
}

# Netgen on a layout netlist and a schematic, as tame::signoff::run calls it
# (setup: tame's unless given; kit: the kit setup tame's setup sources).
# Returns parse_lvs's dict with -top ref_amp and netgen's log.
proc ::elvs::netgen {tag layout sch {setup ""} {kit ""}} {
    variable dir
    if {$setup eq ""} { set setup [tame::signoff::lvs_setup] }
    if {$kit eq ""} { set kit $::elvs::kit }
    set out [file join $dir $tag.out]
    set log [file join $dir $tag.log]
    file delete -force $out $log
    exec env TAME_NETGEN_KIT_SETUP=$kit netgen -batch lvs "$layout ref_amp" "$sch ref_amp" $setup $out >$log 2>@1
    # the log's setup line is tame's setup's (the kit's own prints none)
    set o [list -top ref_amp]
    if {$setup eq [tame::signoff::lvs_setup]} { lappend o -log $log }
    return [tame::signoff::parse_lvs $out $layout {*}$o]
}

# A copy of ref_amp's schematic with one text substitution (every match).
proc ::elvs::sch_variant {tag re to} {
    set t [slurp $::elvs::sch]
    set n [regsub -all -line $re $t $to t]
    if {!$n} { error "sch_variant: '$re' not in ref_amp.spice" }
    set f [file join $::elvs::dir sch_$tag.spice]
    tame::write_atomic $f $t
    return $f
}

# The LVS line of a run's signoff.txt.
proc ::elvs::lvs_line {res} {
    regexp -line {^  LVS .*$} [slurp [file join [dict get $res dir] signoff.txt]] l
    return [string trim $l]
}

set ::elvs::t0 [clock milliseconds]
set ::elvs::R(clean) [tame::signoff::run $::elvs::plan -dir [file join $::elvs::dir clean] \
                          -checks lvs -rc 0 -jobs $::elvs::jobs]
foreach {elvs_tag elvs_fault elvs_dev elvs_change} $::elvs::faults {
    set ::elvs::R($elvs_tag) [tame::signoff::run $::elvs::plan -dir [file join $::elvs::dir $elvs_tag] \
                             -checks lvs -rc 0 -jobs $::elvs::jobs -fault $elvs_fault]
}

test edges-lvs-clean "ref_amp's clean layout passes LVS with tame's setup (every class held, pins, no reason)" -body {
    set l [dict get $::elvs::R(clean) lvs]
    set log [slurp [file join [dict get $::elvs::R(clean) dir] netgen.log]]
    regexp -line {^tame-lvs-setup: sizes held .* on: (.*)$} $log - held
    list [dict get $l pass] [dict get $l pins] [dict get $l property] [dict get $l setup] [dict get $l reasons] \
         [::elvs::lvs_line $::elvs::R(clean)] $held
} -result {1 1 0 1 {} {LVS         PASS  (Final result: Circuits match uniquely.)} {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_1p41}}

test edges-lvs-partial "a run of LVS alone says which checks did not run, and does not pass" -body {
    set s [slurp [file join [dict get $::elvs::R(clean) dir] signoff.txt]]
    list [dict get $::elvs::R(clean) pass] [regexp -all -line {^  (Magic DRC|KLayout DRC|Layout chk)\s+NOT RUN$} $s] \
         [regexp -line {^RESULT PARTIAL \(not run: magic_drc klayout layoutcheck\)$} $s]
} -result {0 3 1}

foreach {elvs_tag elvs_fault elvs_dev elvs_change} $::elvs::faults {
    test edges-lvs-fault-$elvs_tag-drawn "planted fault $elvs_fault: the extracted netlist differs from the clean one by exactly $elvs_change" -body {
        set a [::elvs::devices [dict get $::elvs::R(clean) files lvs]]
        set b [::elvs::devices [dict get $::elvs::R($elvs_tag) files lvs]]
        ::elvs::diff $a $b
    } -result $elvs_change

    test edges-lvs-fault-$elvs_tag "planted fault $elvs_fault: LVS fails and its line in the summary names $elvs_dev (and passes without it)" -body {
        set l [dict get $::elvs::R($elvs_tag) lvs]
        set line [::elvs::lvs_line $::elvs::R($elvs_tag)]
        list [dict get $::elvs::R(clean) lvs pass] [dict get $l pass] [dict get $l property] [dict get $l pins] \
             [string match "LVS*FAIL*property errors: $elvs_dev (*" $line] $line
    } -match glob -result {1 0 1 1 1 *}
}

test edges-lvs-fault-reasons "the reasons give the sizes: the odd finger beside the others, the missing finger as a count" -body {
    lmap elvs_t {finger_w finger_l finger_gone res_long mim_side} { lindex [dict get $::elvs::R($elvs_t) lvs reasons] 0 }
} -result {{property errors: M6 (pfet_01v8) 9 x (w 2 l 0.5) + 1 x (w 2.005 l 0.5) in the layout, 10 x (w 2 l 0.5) in the schematic} {property errors: M1 (nfet_01v8_lvt) 1 x (w 2 l 2.005) + 3 x (w 2 l 2) in the layout, 4 x (w 2 l 2) in the schematic} {property errors: M7 (nfet_01v8) M 4 in the layout, 5 in the schematic} {property errors: RZ_1 (res_high_po_1p41) l 12.005 in the layout, 12 in the schematic} {property errors: CC (cap_mim_m3_1) 1 x (w 4.005 l 4) + 9 x (w 4 l 4) in the layout, 10 x (w 4 l 4) in the schematic}}

test edges-lvs-kit-loose "the kit's setup alone passes the four one-grid-step faults (its merged totals at 1 %): tame's setup is what fails them" -body {
    lmap elvs_t {finger_w finger_l res_long mim_side} {
        set r [::elvs::netgen kit_$elvs_t [dict get $::elvs::R($elvs_t) files lvs] $::elvs::sch $::elvs::kit]
        list $elvs_t [dict get $r pass] [dict get $::elvs::R($elvs_t) lvs pass]
    }
} -result {{finger_w 1 0} {finger_l 1 0} {res_long 1 0} {mim_side 1 0}}

test edges-lvs-pins-real "pins: 1 on the real report, whose kit devices' pin lists are equivalent too" -body {
    set t [slurp [file join [dict get $::elvs::R(clean) dir] lvs.out]]
    list [dict get $::elvs::R(clean) lvs pins] [expr {[regexp -all {Cell pin lists are equivalent\.} $t] > 1}]
} -result {1 1}

test edges-lvs-pins-dropped "pins: 0 when the schematic's top cell lacks a pin (ibias), though every kit device's pins are equivalent" -body {
    set f [::elvs::sch_variant nopin {^\.subckt ref_amp vdd vss inp inn out ibias$} {.subckt ref_amp vdd vss inp inn out}]
    set r [::elvs::netgen pins_dropped [dict get $::elvs::R(clean) files lvs] $f]
    set t [slurp [file join $::elvs::dir pins_dropped.out]]
    list [dict get $r pins] [dict get $r pass] [expr {[regexp -all {Cell pin lists are equivalent\.} $t] >= 5}] \
         [lsearch -inline [dict get $r reasons] pin*]
} -result {0 0 1 {pin lists of ref_amp differ: ibias / (no pin, node is ibias)}}

test edges-lvs-pins-renamed "pins: 0 when a top-cell pin is renamed in the schematic (ibias -> ibias2)" -body {
    set f [::elvs::sch_variant renamed {\mibias\M} ibias2]
    set r [::elvs::netgen pins_renamed [dict get $::elvs::R(clean) files lvs] $f]
    list [dict get $r pins] [dict get $r pass] [lsearch -inline [dict get $r reasons] pin*]
} -result {0 0 {pin lists of ref_amp differ: ibias / ibias2 **Mismatch**}}

test edges-lvs-pins-notop "pins: 0 when the report holds the kit devices' pin comparisons but not the top cell's" -body {
    set t [slurp [file join [dict get $::elvs::R(clean) dir] lvs.out]]
    set a [string last "Subcircuit pins:" $t]
    set b [string first "Final result" $t]
    set f [file join $::elvs::dir notop.out]
    tame::write_atomic $f [string replace $t $a [expr {$b - 1}] ""]
    set r [tame::signoff::parse_lvs $f]
    list [dict get $r pins] [dict get $r pass] [regexp -all {Cell pin lists are equivalent\.} [slurp $f]]
} -result {0 0 5}

test edges-lvs-setup-lost "a setup that did not load (kit file missing) fails LVS, saying so" -body {
    set r [::elvs::netgen nokit [dict get $::elvs::R(clean) files lvs] $::elvs::sch "" [file join $::elvs::dir no_such_setup.tcl]]
    list [dict get $r setup] [dict get $r pass] \
         [llength [lsearch -all -glob [dict get $r reasons] "*lvs_setup.tcl) did not hold the sizes: kit setup not readable: *no_such_setup.tcl"]]
} -result {0 0 1}

test edges-lvs-bad-checks "an unknown -checks entry is refused before any tool runs" -body {
    list [catch {tame::signoff::run $::elvs::plan -dir [file join $::elvs::dir bad] -checks {lvs drc}} m] $m
} -result {1 {signoff: unknown check 'drc' (one of: lvs magic_drc klayout layoutcheck)}}

test edges-lvs-bad-fault "a size fault naming no device of the plan is refused" -body {
    list [catch {tame::tiler::tile $::elvs::plan {finger_w M99}} m] $m
} -result {1 {planted fault: no 'M99' to draw off size (finger_w)}}

set ::elvs::seconds [expr {([clock milliseconds] - $::elvs::t0) / 1000.0}]
