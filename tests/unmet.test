# The list of figures not yet met (specs/unmet.tcl, tame/unmet.tcl) and the
# release it holds back (tame/release.tcl): the reader's gates, the staleness
# rules on a made-up check result, `tame unmet` and `tame release`. The list
# against a real check run is in tests/rows.test.
source [file join [file dirname [info script]] common.tcl]

set udir [file join $::scratch unmet]
file delete -force $udir
file mkdir $udir

# A list file from rows (each a list of the eight fields).
proc unmet_file {name rows} {
    set f [file join $::udir $name.tcl]
    tame::write_atomic $f "# test list\n[join [lmap r $rows {list {*}$r}] \n]\n"
    return $f
}
set tc_brief "TC \u22640.1 %/\u00b0C from -20 to 80 \u00b0C"
set lef_brief [tame::release::view_brief lef]
proc tc_row {where measured} { list chain_tc compensator $where $measured 0.1 $::tc_brief {hot, the well rails} 14 }
proc view_row {block view} { list view:$view $block - missing present [tame::release::view_brief $view] {not yet} 16 }
# A spec row of supply_amp (a figure its spec file asks for).
proc sw_row {where measured} {
    list spec:swing_lo supply_amp $where $measured 0.45 {(spec specs/supply_amp.spec:37)} {short of room} 16
}
# The rows of the views missing today, so that a made-up list is complete.
proc view_rows {} { lmap m [tame::release::missing_views] { view_row {*}$m } }

# A made-up check result: chain_tc per corner (ff fails), comp_current passes.
proc fake_res {ff} {
    set pts [dict create tt [list 0.082 PASS 0.018] ff [list $ff {*}[expr {$ff > 0.1 ? {FAIL x} : {PASS x}}]]]
    set worst [expr {max(0.082, $ff)}]
    return [dict create covered compensator blocks {} comp [list \
        [dict create id chain_tc value $worst result [expr {$ff > 0.1 ? "FAIL" : "PASS"}] points $pts] \
        [dict create id comp_current value 258e-6 result PASS points {}]]]
}
proc problems {res file} { dict get [tame::unmet::stale $res $file] problems }

test unmet-read {the committed list reads; every view missing today is listed, and no listed view exists} -body {
    set listed [lmap r [tame::unmet::read] {expr {[string match view:* [dict get $r id]] ? "[dict get $r block]:[string range [dict get $r id] 5 end]" : [continue]}}]
    expr {[lsort $listed] eq [lsort [lmap m [tame::release::missing_views] {join $m :}]]}
} -result 1

# The reader's gates: each fault gives one line naming file, line and field;
# its good neighbour reads.
foreach {name row want} [list \
    limit-off   [list chain_tc compensator ff 0.494 0.2 $tc_brief why 14]      {*:2: limit '0.2': the one in force is '0.1'} \
    brief-off   [list chain_tc compensator ff 0.494 0.1 {TC <= 0.2} why 14]    {*:2: brief 'TC <= 0.2': the one in force is*} \
    id-unknown  [list chain_tx compensator ff 0.494 0.1 $tc_brief why 14]      {*:2: id 'chain_tx': not a row of specs/table.tcl*} \
    block-wrong [list chain_tc ref_amp ff 0.494 0.1 $tc_brief why 14]          {*:2: block 'ref_amp': row chain_tc is held on 'compensator'} \
    measured    [list chain_tc compensator ff 0.494x 0.1 $tc_brief why 14]     {*:2: measured '0.494x': a number*} \
    why-empty   [list chain_tc compensator ff 0.494 0.1 $tc_brief {} 14]       {*:2: why: say why*} \
    issue-zero  [list chain_tc compensator ff 0.494 0.1 $tc_brief why 0]       {*:2: issue '0': the number of the issue*} \
    view-bad    [list view:gds compensator - missing present $lef_brief why 19] {*:2: id 'view:gds': no such view*} \
    view-found  [list view:lef compensator - found present $lef_brief why 19]   {*:2: measured 'found': a view's is 'missing'} \
    view-limit  [list view:lef compensator - missing here $lef_brief why 19]    {*:2: limit 'here': the one in force is 'present'} \
    fields-7    [list chain_tc compensator ff 0.494 0.1 $tc_brief why]         {*:2: row has 7 fields, expected 8*} \
    spec-key    [list spec:swing_mid supply_amp mc 0.45 0.45 {(spec specs/supply_amp.spec:37)} why 16] {*:2: id 'spec:swing_mid': not a row of specs/table.tcl, a figure of specs/supply_amp.spec*} \
    spec-block  [list spec:swing_lo nokit mc 0.45 0.45 {(spec specs/supply_amp.spec:37)} why 16] {*:2: id 'spec:swing_lo': not a row of specs/table.tcl, a figure of specs/nokit.spec*} \
    spec-limit  [list spec:swing_lo supply_amp mc 0.45 0.5 {(spec specs/supply_amp.spec:37)} why 16] {*:2: limit '0.5': the one in force is '0.45'} \
    spec-brief  [list spec:swing_lo supply_amp mc 0.45 0.45 {(spec specs/supply_amp.spec:36)} why 16] {*:2: brief '(spec specs/supply_amp.spec:36)': the one in force is*} \
] {
    test unmet-gate-$name "a list row with $name is refused with one line naming file and line" -body {
        set f [unmet_file $name [list $row]]
        set r [tame_cli unmet -file $f]
        list [one_line_error $r] [string match $want [string trim [lindex $r 2]]] [string match "*$name.tcl:2:*" [lindex $r 2]]
    } -result {1 1 1}
}

test unmet-gate-good {the good neighbour of every gate reads and prints} -body {
    set f [unmet_file good [list [tc_row ff 0.494] [view_row compensator lef] [sw_row mc 0.4573]]]
    lassign [tame_cli unmet -file $f] code out
    list $code [regexp -line {^\s+chain_tc\s+compensator\s+ff\s+0.494 %/\u00b0C\s+<= 0.1 %/\u00b0C\s+#14\s} $out] \
         [regexp {3 rows} $out] [regexp -line {^\s+why: hot, the well rails$} $out] \
         [regexp -line {^\s+spec:swing_lo\s+supply_amp\s+mc\s+457.3 mV\s+<= 450 mV\s+#16\s} $out]
} -result {0 1 1 1 1}

test unmet-gate-twice {a row given twice is refused} -body {
    set f [unmet_file twice [list [tc_row ff 0.494] [tc_row ff 0.494]]]
    set r [tame_cli unmet -file $f]
    list [one_line_error $r] [string match "*twice.tcl:3: row chain_tc/compensator/ff given twice" [string trim [lindex $r 2]]]
} -result {1 1}

# Staleness, each rule on both sides of its edge.
test unmet-stale-listed {a FAIL that is listed, with the views listed: no problem} -body {
    problems [fake_res 0.494] [unmet_file ok [list [tc_row ff 0.494] {*}[view_rows]]]
} -result {}

test unmet-stale-missing {a FAIL missing from the list is a problem} -body {
    problems [fake_res 0.494] [unmet_file miss [view_rows]]
} -match glob -result {{chain_tc/compensator/- FAIL*not in the list} {chain_tc/compensator/ff FAIL (measured 0.494) and is not in the list}}

test unmet-stale-passes {a listed row that passes now is a problem} -body {
    problems [fake_res 0.09] [unmet_file pass [list [tc_row ff 0.494] {*}[view_rows]]]
} -result {{chain_tc/compensator/ff is listed but PASSes now (measured 0.09): take it off the list}}

test unmet-stale-drift {a listed figure 10 % off the one measured now: inside passes, past fails} -body {
    set inside [problems [fake_res 0.494] [unmet_file din [list [tc_row ff [expr {0.494 * 1.0999}]] {*}[view_rows]]]]
    set past [problems [fake_res 0.494] [unmet_file dout [list [tc_row ff [expr {0.494 * 1.1001}]] {*}[view_rows]]]]
    set below [problems [fake_res 0.494] [unmet_file dlo [list [tc_row ff [expr {0.494 * 0.8999}]] {*}[view_rows]]]]
    list $inside [llength $past] [string match "*update the list*" $past] [llength $below]
} -result {{} 1 1 1}

test unmet-stale-view {a missing view not in the list, and a listed view that exists, are problems} -body {
    set views [view_rows]
    set short [problems [fake_res 0.494] [unmet_file v1 [list [tc_row ff 0.494] {*}[lrange $views 1 end]]]]
    set extra [problems [fake_res 0.494] [unmet_file v2 [list [tc_row ff 0.494] {*}$views [view_row ref_amp lef]]]]
    list $short $extra
} -result [list [list "view:[lindex [tame::release::missing_views] 0 1]/[lindex [tame::release::missing_views] 0 0]/- is missing and not in the list"] \
               {{view:lef/ref_amp/- is listed but the view exists now: take it off the list}}]

test unmet-stale-uncovered {rows of a block the run did not cover are not judged} -body {
    set res [dict create covered {} blocks {} comp [dict get [fake_res 0.494] comp]]
    set st [tame::unmet::stale $res [unmet_file unc [view_rows]]]
    list [dict get $st problems] [lsearch -all -inline [dict get $st judged] chain_tc*]
} -result {{} {}}

# The long-form reports: a row failing in docs/signoff/NAME.md must be
# listed at its worst point (and at mc when dies fail); a row listed at a
# point only the long form runs is judged by the report.
proc fake_report {dir value margin nfail {more {}}} {
    file mkdir $dir
    tame::write_atomic [file join $dir supply_amp.md] [join [list "# supply_amp: made up" "" \
        "| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |" \
        "|---|---|---|---|---|---|---|---|---|" \
        "| amp_gain | gain_db | &ge; 60 dB | x | fs/80 | 72.45 dB | 12.45 dB | 72.13 dB / 73.55 dB / 0.4731 dB (0 of 100 fail) | **PASS** |" \
        "| spec:swing_lo | swing_lo | &le; 450 mV | x | ff/80 | $value | $margin | 488.6 mV / 424.7 mV / 20.59 mV ($nfail of 100 fail) | **[expr {[string match -* $margin] || $nfail ? "FAIL" : "PASS"}]** |" \
        "" {*}$more] \n]\n
}
set amp_res [dict create covered {} blocks [dict create supply_amp [dict create rows {}]] comp {}]
test unmet-stale-report {a long-form report's FAIL must be listed at its worst point and at mc; listed, it is judged and held to 10 %} -body {
    set rd [file join $udir rep]
    fake_report $rd "450.7 mV" "-718.6 uV" 10
    set none [dict get [tame::unmet::stale $amp_res [unmet_file r0 [view_rows]] $rd] problems]
    set st [tame::unmet::stale $amp_res [unmet_file r1 [list [sw_row ff/80 0.4507] [sw_row mc 0.4573] {*}[view_rows]]] $rd]
    # 0.4957 is 9.98 % off the report's 0.4507, 0.4958 10.01 %
    set inside [dict get [tame::unmet::stale $amp_res [unmet_file r2 [list [sw_row ff/80 0.4957] [sw_row mc 0.4573] {*}[view_rows]]] $rd] problems]
    set drift [dict get [tame::unmet::stale $amp_res [unmet_file r2 [list [sw_row ff/80 0.4958] [sw_row mc 0.4573] {*}[view_rows]]] $rd] problems]
    list $none [dict get $st problems] [lsearch -all -inline [dict get $st judged] spec:swing_lo*] $inside $drift
} -result [list {{spec:swing_lo/supply_amp/ff/80 FAILs in build/tests/unmet/rep/supply_amp.md (measured 0.4507) and is not in the list} {spec:swing_lo/supply_amp/mc FAILs in build/tests/unmet/rep/supply_amp.md (measured nothing) and is not in the list}} \
    {} {spec:swing_lo/supply_amp/ff/80 spec:swing_lo/supply_amp/mc} {} \
    {{spec:swing_lo/supply_amp/ff/80 is listed as measured 0.4958 but build/tests/unmet/rep/supply_amp.md gives 0.4507: update the list}}]

test unmet-stale-report-points {every failing point the report names (not only the worst) must be listed, and is judged when listed} -body {
    set rd [file join $udir rep_pts]
    fake_report $rd "450.7 mV" "-718.6 uV" 10 [list "Every point that fails:" "" "- `spec:swing_lo` at ff/80: 450.7 mV" "- `spec:swing_lo` at fs/80: 450.2 mV"]
    set miss [dict get [tame::unmet::stale $amp_res [unmet_file p0 [list [sw_row ff/80 0.4507] [sw_row mc 0.4573] {*}[view_rows]]] $rd] problems]
    set st [tame::unmet::stale $amp_res [unmet_file p1 [list [sw_row ff/80 0.4507] [sw_row fs/80 0.4502] [sw_row mc 0.4573] {*}[view_rows]]] $rd]
    list $miss [dict get $st problems] [lsort [lsearch -all -inline [dict get $st judged] spec:swing_lo*]]
} -result [list {{spec:swing_lo/supply_amp/fs/80 FAILs in build/tests/unmet/rep_pts/supply_amp.md (measured 0.4502) and is not in the list}} \
    {} {spec:swing_lo/supply_amp/ff/80 spec:swing_lo/supply_amp/fs/80 spec:swing_lo/supply_amp/mc}]

test unmet-stale-report-pass {a report whose worst point passes and whose dies all pass asks for no row} -body {
    set rd [file join $udir rep_ok]
    fake_report $rd "449.9 mV" "100 uV" 0
    dict get [tame::unmet::stale $amp_res [unmet_file r3 [view_rows]] $rd] problems
} -result {}

# tame unmet and tame release from the command line.
test unmet-cli {tame unmet prints the committed list, each row and its why} -body {
    lassign [tame_cli unmet] code out err
    set n [llength [tame::unmet::read]]
    list $code [regexp "figures not yet met \\(specs/unmet.tcl\\): $n rows" $out] \
         [regexp -all -line {^\s+why: } $out] $err
} -result [list 0 1 [llength [tame::unmet::read]] {}]

test release-refused {tame release refuses while the list holds a row, naming them, and writes nothing} -body {
    set out [file join $::udir release]
    file delete -force $out
    set r [tame_cli release -o $out]
    set first [tame::unmet::label [lindex [tame::unmet::read] 0]]
    list [one_line_error $r] [string match "*release refused: specs/unmet.tcl holds [llength [tame::unmet::read]] figures not yet met: $first, *" [lindex $r 2]] \
         [file exists $out] [llength [glob -nocomplain $out*]]
} -result {1 1 0 0}

test release-refused-views {with an empty list it still refuses while a view is missing} -body {
    set out [file join $::udir release]
    set r [tame_cli release -o $out -unmet [unmet_file empty {}]]
    list [one_line_error $r] [string match "*views missing*supply_amp:lef*" [lindex $r 2]] [file exists $out]
} -result {1 1 0}

# The gate's inside: an empty list and every view present (the signed-off
# blocks), GDS in a layout folder: the bundle is built whole. The GDS here are
# made-up bytes: the bundle's assembly is under test, not the layout.
proc fake_layout {blocks} {
    set dir [file join $::udir layout]
    foreach b $blocks { tame::write_atomic [file join $dir $b $b.gds] "gds of $b\n" }
    return $dir
}
test release-built {with no row and no view missing, the bundle holds every file of each block and an index} -body {
    set out [file join $::udir bundle]
    set blocks [tame::release::signed_off]
    set idx [tame::release::build $out -unmet [unmet_file empty {}] -blocks $blocks -layout [fake_layout $blocks]]
    set want {}
    foreach b $blocks { lappend want $b/$b.spice $b/$b.gds $b/$b.lef $b/$b.sym $b/$b.va $b/datasheet.md $b/$b.md }
    set got [lsort [lmap f [glob -directory $out */*] {file join [file tail [file dirname $f]] [file tail $f]}]]
    list [expr {$got eq [lsort $want]}] [regexp -all -line {^\| \w+ \| \w+/\S+ \|$} $idx] [file exists [file join $out README.md]]
} -result [list 1 [expr {7 * [llength [tame::release::signed_off]]}] 1]

test release-one-row {the same release with one row in the list is refused, and the earlier bundle stays as it was} -body {
    set out [file join $::udir bundle]
    set blocks [tame::release::signed_off]
    set before [lsort [glob -directory $out */*]]
    set code [catch {tame::release::build $out -unmet [unmet_file one [list [tc_row ff 0.494]]] \
        -blocks $blocks -layout [fake_layout $blocks]} msg]
    list $code [string match "release refused: *one.tcl holds 1 figures not yet met: chain_tc/compensator/ff" $msg] \
         [expr {[lsort [glob -directory $out */*]] eq $before}]
} -result {1 1 1}

test release-no-gds {a missing GDS refuses before anything is copied} -body {
    set out [file join $::udir bundle_nogds]
    set code [catch {tame::release::build $out -unmet [unmet_file empty {}] -blocks ref_amp \
        -layout [file join $::udir nolayout]} msg]
    list $code [string match "release refused: *nolayout/ref_amp/ref_amp.gds not found*" $msg] [llength [glob -nocomplain $out*]]
} -result {1 1 0}

test release-make {make release refuses too, with the list's rows} -body {
    set code [catch {exec make -s -C $::root release 2>@1} out]
    list $code [string match "*release refused: specs/unmet.tcl holds*" $out] [file exists [file join $::root build release]]
} -result {1 1 0}

cleanupTests
