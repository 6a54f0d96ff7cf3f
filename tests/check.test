# The specification table and `tame check` (tame/check.tcl, bin/cmd/check.tcl)
# on the hand-written test amplifier tests/cases/amp_example.
source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases]
set table [file join $::root specs table.tcl]

test check-1 {the table holds every row of the brief's table, fixed once by the hand analysis} -body {
    set rows [tame::check::table]
    set ids [lmap r $rows {dict get $r id}]
    set want {comp_current comp_area comp_vdd_lo comp_vdd_hi amp_gain amp_pm ref_gbw
              supply_gbw well_settle chain_sigma chain_tc chain_line well_fwd_bias}
    set missing [lmap w $want {expr {$w in $ids ? [continue] : $w}}]
    set limits [lmap r $rows {expr {[dict get $r limit] eq "" ? "-" : [dict get $r limit]}}]
    # No row is left provisional; every revised row names its hand-analysis section.
    set revised [lmap r $rows {expr {[dict get $r status] eq "revised" ? [dict get $r id] : [continue]}}]
    set cited [lmap r $rows {expr {[dict get $r status] eq "revised" && [string match "*hand-analysis.md section*" [dict get $r reason]] ? 1 : [continue]}}]
    set row {{rows id k} {dict get [lindex [lsearch -inline -index 1 [lmap r $rows {list x [dict get $r id] $r}] $id] 2] $k}}
    list $missing [lsort -unique [lmap r $rows {dict get $r status}]] \
         [expr {[lsearch -exact $limits 60.0] >= 0}] \
         [apply $row $rows ref_gbw limit] [apply $row $rows well_settle cond] \
         $revised [llength $cited] [apply $row $rows well_fwd_bias limit] \
         [apply $row $rows supply_gain limit] [apply $row $rows supply_gain brief]
} -result {{} {added confirmed revised} 1 10000000.0 {cload 2e-11 settle_tol 0.01} {supply_gain well_fwd_bias} 2 0.4 70.0 {>=60 dB DC gain}}

test check-2 {table rows for a block: its own, the amps rows, and uncovered spec keys} -body {
    set spec [tame::spec::read [file join $cases amp_example amp_example.spec]]
    set rows [tame::check::rows_for amp_example $spec [tame::check::table]]
    lmap r $rows {dict get $r id}
} -result {amp_gain amp_pm spec:gbw spec:slew spec:swing_lo spec:swing_hi spec:icmr_lo spec:icmr_hi spec:imax spec:settle_time}

test check-3 {a spec looser than the table, or a load below the brief's, is a FAIL row} -body {
    set sp [file join $::scratch ref_amp.spec]
    tame::write_atomic $sp [string map {"gain_db     60" "gain_db     50" "cload       2p" "cload       1p"} \
        [slurp [file join $cases amp_example amp_example.spec]]]
    set spec [tame::spec::read $sp]
    set rows [tame::check::rows_for ref_amp $spec [tame::check::table]]
    set looser [lsearch -inline -index 1 [lmap r $rows {list x [dict get $r id] $r}] spec:gain_db]
    set gbw [lindex [lsearch -inline -index 1 [lmap r $rows {list x [dict get $r id] $r}] ref_gbw] 2]
    list [string match "*looser than table row amp_gain*" [dict get [lindex $looser 2] error]] \
         [string match "*cload*" [tame::check::cond_problem $gbw $spec]]
} -result {1 1}

test check-4 {bad table: one line naming file, line and the fault} -body {
    set t [file join $::scratch bad_table.tcl]
    tame::write_atomic $t "# x\namp_gain amps gain_db min 60 dB {>=60} provisional {}\namp_pm amps pm most 60 deg {>=60} provisional {}\n"
    set r1 [tame_cli check -table $t -blockroot $cases -specroot $cases -blocks amp_example -mc 0]
    tame::write_atomic $t "amp_gain amps gain_db min 60 dB {>=60} revised {}\n"
    set r2 [tame_cli check -table $t -blockroot $cases -specroot $cases -blocks amp_example -mc 0]
    tame::write_atomic $t "amp_gain amps gain_db min 60 dB \{>=60 provisional {}\n"
    set r3 [tame_cli check -table $t -blockroot $cases -specroot $cases -blocks amp_example -mc 0]
    list [one_line_error $r1] [string match "*bad_table.tcl:3: row 'amp_pm': sense 'most'*" [lindex $r1 2]] \
         [one_line_error $r2] [string match "*bad_table.tcl:1:*needs its reason*" [lindex $r2 2]] \
         [one_line_error $r3] [string match "*bad_table.tcl:1:*" [lindex $r3 2]]
} -result {1 1 1 1 1 1}

test check-5 {tame check (short form): every row PASSes per corner and over the dies} -body {
    set r [tame_cli check -blockroot $cases -specroot $cases -blocks amp_example]
    lassign $r code out err
    # every point of the short form (tame::bench::ci_points) and the dies
    set pts [lmap p [tame::bench::ci_points] {join $p /}]
    set rows [regexp -all -line "^\\s+\\S+\\s+\\S+\\s+([join [list {*}$pts mc] |])\\s.*\\s(PASS|FAIL)\\s" $out]
    set seen [lmap p $pts {regexp -line "^\\s+amp_gain\\s+gain_db\\s+$p\\s" $out}]
    list $code [regexp -all -line {\sFAIL\s} $out] [expr {$rows >= 10 * [llength $pts] + 10}] [lsort -unique $seen] \
         [regexp -line {^\s+amp_gain\s+gain_db\s+sf/-20\s+\S+ dB\s+>= 60 dB\s+\+\S+ dB\s+PASS\s+>=60 dB DC gain} $out] \
         [regexp -line {amp_pm\s+pm\s+mc\s.*PASS\s+worst of 10} $out] \
         [regexp -line {comp_current.*NOT RUN} $out] [regexp {result: \d+ PASS, 0 FAIL, \d+ NOT RUN} $out]
} -result {0 0 1 1 1 1 1 1}

test check-6 {a figure outside its limit fails the check: FAIL row and exit 1} -body {
    set dir [file join $::scratch tight]
    file mkdir [file join $dir amp_example]
    file copy -force [file join $cases amp_example amp_example.spice] [file join $dir amp_example]
    tame::write_atomic [file join $dir amp_example amp_example.spec] \
        [string map {"gbw         10meg" "gbw         100meg"} [slurp [file join $cases amp_example amp_example.spec]]]
    lassign [tame_cli check -blockroot $dir -specroot $dir -blocks amp_example -mc 0 -points tt/27] code out
    list $code [regexp -line {spec:gbw\s+gbw\s+tt/27\s+\S+ MHz\s+>= 100 MHz\s+-\S+ MHz\s+FAIL} $out] \
         [regexp -- {-> FAIL} $out]
} -result {1 1 1}

test check-7 {long form writes the block's report, and no compensator report when it did not measure the compensator; NOT RUN rows fail it} -body {
    set rep [file join $::scratch signoff]
    file delete -force $rep
    lassign [tame_cli check -long -blockroot $cases -specroot $cases -blocks amp_example \
        -dies 2 -points tt/27 -report $rep] code out
    set md [slurp [file join $rep amp_example.md]]
    list $code [regexp {NOT RUN counts as FAIL} $out] [regexp {\| amp_pm \| pm \| &ge; 60 deg \|} $md] \
         [regexp {Result: \*\*PASS\*\*} $md] [file exists [file join $rep compensator.md]]
} -result {1 1 1 1 0}

cleanupTests
