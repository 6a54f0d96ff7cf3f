# The specification check: every row of the specification table
# (specs/table.tcl) and every design figure of each amplifier's spec file,
# held against the benches of tame/bench.tcl at the short form's corners
# (tame::bench::ci_points) plus a short fixed-seed Monte Carlo, or in the
# long form at all 15 corner-temperatures and >= 100 dies. Prints per row and
# corner: measured, limit in force, the brief's figure, margin, PASS/FAIL.
#
# Rows:
#   - table rows of the block itself and the "amps" rows (every amplifier);
#   - spec rows (id spec:KEY): the spec file's own figures that no table row
#     covers (slew, swing, ICMR, supply current, GBW/settling of blocks the
#     table does not name). A spec figure looser than the table's limit is a
#     FAIL of its own: the sizer was given less than the brief asks.
#   - table rows whose block is not there (no netlist or no spec), and the
#     compensator rows when no compensator bench provides them, are NOT RUN.
#     NOT RUN never counts as PASS: the short form (CI) prints them and counts
#     them apart; the long form (sign-off) counts them as failures.
# Compensator figures come from a provider, when one exists:
#   tame::chain::table_figures long ?-dies N -quiet 0|1 -dir DIR? -> dict figure -> {value V note N}
# (written with the chain-delay and start-up benches, tame/bench_chain.tcl).
namespace eval tame::check {
    # spec key -> {figure sense}
    variable spec_rows {
        gain_db     {gain_db min}
        gbw         {gbw min}
        pm          {pm min}
        slew        {slew min}
        swing_lo    {swing_lo max}
        swing_hi    {swing_hi min}
        icmr_lo     {icmr_lo max}
        icmr_hi     {icmr_hi min}
        imax        {iq max}
        settle_time {settle_time max}
    }
    variable units {
        gain_db dB gbw Hz pm deg slew V/s swing_lo V swing_hi V icmr_lo V icmr_hi V
        iq A settle_time s offset V loop_gain_db dB loop_ugf Hz psrr_dc_db dB psrr_1meg_db dB
        settle_up s settle_dn s slew_up V/s slew_dn V/s
    }
    variable fields {id block figure sense limit unit brief status reason}
}

# ---------------------------------------------------------------- the table

# Read the table: a list of row dicts (fields above, plus cond and line).
proc tame::check::table {{file {}}} {
    variable fields
    if {$file eq ""} { set file [tame::path specs table.tcl] }
    if {![file readable $file]} { tame::fail "$file: cannot read the specification table" }
    set rows {}
    set ids {}
    foreach r [tame::spec::table_rows $file $fields cond] {
        set n [dict get $r line]
        set id [dict get $r id]
        if {$id in $ids} { tame::fail "$file:$n: row id '$id' given twice" }
        lappend ids $id
        if {[dict get $r sense] ni {min max}} {
            tame::fail "$file:$n: row '$id': sense '[dict get $r sense]' is not min or max"
        }
        if {[dict get $r status] ni {provisional confirmed revised added}} {
            tame::fail "$file:$n: row '$id': status '[dict get $r status]' is not provisional, confirmed, revised or added"
        }
        if {[dict get $r status] in {revised added} && [string trim [dict get $r reason]] eq ""} {
            tame::fail "$file:$n: row '$id': a [dict get $r status] limit needs its reason and hand-analysis section"
        }
        if {[dict get $r limit] ne ""} {
            if {[catch {tame::units::parse [dict get $r limit]} v]} {
                tame::fail "$file:$n: row '$id': limit: $v"
            }
            dict set r limit $v
        }
        if {[llength [dict get $r cond]] % 2} {
            tame::fail "$file:$n: row '$id': cond must be key value pairs"
        }
        set c {}
        foreach {k v} [dict get $r cond] {
            if {[catch {tame::units::parse $v} x]} { tame::fail "$file:$n: row '$id': cond $k: $x" }
            dict set c $k $x
        }
        dict set r cond $c
        lappend rows $r
    }
    if {![llength $rows]} { tame::fail "$file: the specification table has no rows" }
    return $rows
}

# ---------------------------------------------------------------- blocks

# Blocks with a netlist and a spec: list of dicts name blockdir spec.
# A spec is looked up in specroot, then beside the netlist.
proc tame::check::find_blocks {blockroot specroot {only {}}} {
    set out {}
    set names $only
    if {![llength $names]} {
        foreach d [lsort [glob -nocomplain -type d -directory $blockroot *]] {
            lappend names [file tail $d]
        }
        foreach s [lsort [glob -nocomplain -directory $specroot *.spec]] {
            set n [file rootname [file tail $s]]
            if {$n ni $names} { lappend names $n }
        }
    }
    foreach n $names {
        # blocks/compensator is the whole loop, held by the compensator rows
        # through its own benches, not an amplifier with a spec file
        if {$n eq "compensator"} continue
        set bd [file join $blockroot $n]
        set nl [file join $bd $n.spice]
        set sp [file join $specroot $n.spec]
        if {![file exists $sp]} { set sp [file join $bd $n.spec] }
        set miss {}
        if {![file exists $nl]} { lappend miss "no netlist [file join $bd $n.spice]" }
        if {![file exists $sp]} { lappend miss "no spec [file join $specroot $n.spec]" }
        lappend out [dict create name $n blockdir $bd spec $sp missing [join $miss {, }]]
    }
    return $out
}

# The rows held on one block: table rows (its own and "amps"), then spec rows.
proc tame::check::rows_for {name spec table} {
    variable spec_rows
    set rows {}
    set covered {}
    foreach r $table {
        if {[dict get $r block] ni [list $name amps]} continue
        lappend rows [dict merge $r [dict create source table]]
        lappend covered [dict get $r figure]
    }
    dict for {key fs} $spec_rows {
        lassign $fs fig sense
        if {![dict exists $spec $key]} continue
        set lim [dict get $spec $key]
        set where [tame::spec::where $spec $key]
        if {$fig in $covered} {
            # The table holds this figure; the spec must not ask for less.
            foreach r $rows {
                if {[dict get $r figure] ne $fig || [dict get $r limit] eq ""} continue
                set tl [dict get $r limit]
                set looser [expr {$sense eq "min" ? $lim < $tl : $lim > $tl}]
                if {$looser} {
                    lappend rows [dict create id spec:$key block $name figure $fig sense $sense \
                        limit $tl unit [unit_of $fig] brief [dict get $r brief] status spec source spec \
                        cond {} error "$where: spec asks $key [fmtv $lim [unit_of $fig]], looser than table row [dict get $r id]"]
                }
            }
            continue
        }
        lappend rows [dict create id spec:$key block $name figure $fig sense $sense limit $lim \
            unit [unit_of $fig] brief "(spec [rel [lindex [split $where :] 0]]:[lindex [split $where :] end])" status spec source spec cond {}]
    }
    return $rows
}

proc tame::check::unit_of {fig} {
    variable units
    return [expr {[dict exists $units $fig] ? [dict get $units $fig] : ""}]
}

# A value with its unit, engineering suffix for SI units.
proc tame::check::fmtv {v unit} {
    if {$v eq ""} { return - }
    if {$unit in {dB deg % %/C %/°C %/V mm2 ""}} { return "[format %.4g $v][expr {$unit eq "" ? "" : " $unit"}]" }
    set s [tame::units::format $v 4]
    regsub {meg$} $s M s
    if {[regexp {^(.*[0-9])([a-zA-Z]?)$} $s -> num suf]} { return "$num $suf$unit" }
    return "$s $unit"
}

# Measured value of a row's figure from a figure dict ("" when absent).
proc tame::check::value_of {fig figs} {
    if {$fig eq "slew"} {
        if {![dict exists $figs slew_up]} { return "" }
        return [expr {min(abs([dict get $figs slew_up]), abs([dict get $figs slew_dn]))}]
    }
    if {[dict exists $figs $fig]} { return [dict get $figs $fig] }
    return ""
}

# Why a row's figure is missing from a figure dict ("" if it is not).
proc tame::check::why_missing {fig figs} {
    if {$fig eq "slew"} { set fig slew_up }
    if {[dict exists $figs error]} { return [dict get $figs error] }
    if {[dict exists $figs _errors $fig]} { return [dict get $figs _errors $fig] }
    return ""
}

proc tame::check::bench_figures {rows} {
    set need {}
    foreach r $rows {
        set f [dict get $r figure]
        if {$f eq "slew"} { lappend need slew_up slew_dn } else { lappend need $f }
    }
    set out {}
    foreach f [concat $need offset] {
        if {$f in [tame::bench::figures_known] && $f ni $out} { lappend out $f }
    }
    return $out
}

# Judge one value against a row: {result margin}.
proc tame::check::judge {row v} {
    set lim [dict get $row limit]
    if {$v eq "" || ![string is double -strict $v]} { return [list FAIL ""] }
    set m [expr {[dict get $row sense] eq "min" ? $v - $lim : $lim - $v}]
    return [list [expr {$m >= 0 ? "PASS" : "FAIL"}] $m]
}

# Conditions of a row not met by the spec: "" or the reason.
proc tame::check::cond_problem {row spec} {
    foreach {k v} [dict get $row cond] {
        if {![dict exists $spec $k]} { return "spec has no $k (the brief's row asks $k [fmtv $v {}])" }
        set s [dict get $spec $k]
        set bad [expr {$k eq "settle_tol" ? $s > $v * 1.000001 : $s < $v * 0.999999}]
        if {$bad} { return "[tame::spec::where $spec $k]: $k [fmtv $s {}] differs from the brief's [fmtv $v {}]" }
    }
    return ""
}

# ---------------------------------------------------------------- the run

# Run the check. Options: -long 0|1, -blocks {names}, -blockroot, -specroot,
# -table, -dies N, -seed S, -points {{corner temp} ...}, -report DIR (long
# form's per-block reports; "" = none), -quiet.
# Returns a dict: text (the printed report), fail, notrun, pass, blocks
# (per block: rows with results), wall, analysis (ngspice analysis seconds).
proc tame::check::run {args} {
    set o [dict merge [dict create -long 0 -blocks {} -blockroot [tame::path blocks] \
        -specroot [tame::path specs] -table {} -dies {} -seed 1 -points {} \
        -report {} -quiet 0 -benchroot {}] $args]
    set long [dict get $o -long]
    set t0 [clock milliseconds]
    set table [table [dict get $o -table]]
    set points [dict get $o -points]
    if {$points eq ""} { set points [expr {$long ? [tame::bench::all_points] : [tame::bench::ci_points]}] }
    set ndies [dict get $o -dies]
    if {$ndies eq ""} { set ndies [expr {$long ? 100 : 10}] }
    set seed [dict get $o -seed]
    set blocks [find_blocks [dict get $o -blockroot] [dict get $o -specroot] [dict get $o -blocks]]
    # Table blocks that have no folder and no spec at all are NOT RUN rows.
    set names [lmap b $blocks {dict get $b name}]
    foreach r $table {
        set b [dict get $r block]
        if {$b ni {amps compensator} && $b ni $names && ![llength [dict get $o -blocks]]} {
            lappend blocks [dict create name $b blockdir {} spec {} missing "no block $b yet"]
            lappend names $b
        }
    }
    # Prepare every run first, so that all decks go in one parallel batch.
    set jobs {}
    set jobkeys {}
    set state [dict create]
    foreach b $blocks {
        set name [dict get $b name]
        if {[dict get $b missing] ne ""} { dict set state $name [dict create block $b]; continue }
        set spec [tame::spec::read [dict get $b spec]]
        set rows [rows_for $name $spec $table]
        set figs [bench_figures $rows]
        dict set state $name [dict create block $b spec $spec rows $rows figures $figs]
        foreach pt $points {
            lassign $pt corner temp
            set job [dict create blockdir [dict get $b blockdir] spec $spec corner $corner \
                figures $figs points [list [tame::bench::temp_point $temp]] \
                id check_${corner}_[string map {- m} $temp] root [bench_root $o $name]]
            lappend jobs $job
            lappend jobkeys [list $name $pt]
        }
    }
    # Corner runs: one batch; a failing deck fails only its own block/point.
    set results [dict create]
    set analysis 0.0
    if {[llength $jobs]} {
        set out [run_isolated $jobs "check: corners" [dict get $o -quiet]]
        foreach k $jobkeys r $out {
            lassign $k name pt
            dict set results $name $pt $r
        }
        foreach j $jobs { set analysis [expr {$analysis + [deck_analysis $j]}] }
    }
    # Monte Carlo at tt 27 for every block that ran.
    set mc [dict create]
    if {$ndies > 0} {
        dict for {name st} $state {
            if {![dict exists $st spec]} continue
            set id mc_[expr {$long ? "long" : "short"}]
            if {[catch {tame::mc::run [dict get $st block blockdir] [dict get $st spec] $ndies $seed \
                    -figures [dict get $st figures] -label "check: MC $name" -quiet [dict get $o -quiet] -id $id \
                    -root [bench_root $o $name]} r opts]} {
                if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return -options $opts $r }
                dict set mc $name [dict create error $r]
            } else {
                dict set mc $name [dict create dies $r]
            }
            foreach log $tame::bench::last_logs {
                if {[file exists $log]} { set analysis [expr {$analysis + [lindex [tame::ngspice::log_times $log] 1]}] }
            }
        }
    }
    # Compensator rows from their provider, if any.
    # They run when the check covers the compensator: no -blocks, or
    # "compensator" among them. A bench that fails is a FAIL, not a gap.
    set comp [dict create]
    set comp_note "no compensator bench provides these figures yet"
    set comp_failed 0
    set want [expr {![llength [dict get $o -blocks]] || "compensator" in [dict get $o -blocks]}]
    if {!$want} {
        set comp_note "the compensator is not among -blocks"
    } elseif {[llength [info commands ::tame::chain::table_figures]]} {
        if {[catch {tame::chain::table_figures $long -dies $ndies -quiet [dict get $o -quiet] \
                       -dir [bench_root $o compensator]} comp opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return -options $opts $comp }
            set comp_note "FAIL: compensator bench failed: $comp"
            set comp [dict create]
            set comp_failed 1
        }
        foreach d [concat $tame::comp::last_decks $tame::comp::last_ops] {
            set log [tame::ngspice::log_of $d]
            if {[file exists $log]} { set analysis [expr {$analysis + [lindex [tame::ngspice::log_times $log] 1]}] }
        }
    }
    set res [report $table $state $results $mc $comp $comp_note $points $ndies $seed $long]
    # the blocks this run judged (tame::unmet::stale holds the list to them)
    dict set res covered [concat [dict keys $state] [expr {$want ? "compensator" : ""}]]
    if {$comp_failed} {
        dict incr res fail
        dict append res text "compensator bench FAILED (counted as a failure): $comp_note\n"
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set res wall $wall
    dict set res analysis $analysis
    dict append res text [format "time: wall %.1f s, ngspice analysis %.1f s summed over decks (%d cores)\n" \
        $wall $analysis [tame::ngspice::cores]]
    if {$long && [dict get $o -report] ne ""} { write_reports [dict get $o -report] $res }
    return $res
}

# Where a block's check decks go: build/bench/NAME, or BENCHROOT/NAME.
proc tame::check::bench_root {o name} {
    if {[dict get $o -benchroot] eq ""} { return [tame::bench::dir_of $name] }
    return [file join [dict get $o -benchroot] $name]
}

# ngspice analysis seconds of a job's deck.
proc tame::check::deck_analysis {job} {
    lassign [tame::bench::netlist_of [dict get $job blockdir]] name
    set log [file join [dict get $job root] [dict get $job id] $name.log]
    if {![file exists $log]} { return 0.0 }
    return [lindex [tame::ngspice::log_times $log] 1]
}

# Run jobs in one batch; when the batch fails, run each job alone so that the
# failure is pinned on its block and point. Returns per job the figure dict or
# {error MESSAGE}.
proc tame::check::run_isolated {jobs label quiet} {
    if {![catch {tame::bench::run_jobs $jobs -label $label -quiet $quiet -partial 1} out opts]} {
        return [lmap r $out {lindex $r 0}]
    }
    if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return -options $opts $out }
    set res {}
    foreach j $jobs {
        if {[catch {tame::bench::run_jobs [list $j] -quiet 1 -partial 1} r opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return -options $opts $r }
            lappend res [dict create error $r]
        } else {
            lappend res [lindex $r 0 0]
        }
    }
    return $res
}

# ---------------------------------------------------------------- reporting

proc tame::check::line {cols} {
    return [format "  %-17s %-14s %-7s %-12s %-14s %-12s %-7s %s" {*}$cols]
}

# Build the report text and counts from the results.
proc tame::check::report {table state results mc comp comp_note points ndies seed long} {
    set form [expr {$long ? "long form (sign-off)" : "short form (CI)"}]
    set pts [join [lmap p $points {join $p /}] " "]
    set s "tame check: $form at $pts; Monte Carlo $ndies dies (D2D + mismatch) at tt/27, seed $seed\n"
    set nfail 0; set npass 0; set nnot 0
    set blocks [dict create]
    dict for {name st} $state {
        set b [dict get $st block]
        set brows {}
        if {![dict exists $st spec]} {
            append s "\n== $name: NOT RUN ([dict get $b missing])\n"
            foreach r $table {
                if {[dict get $r block] ne $name} continue
                append s [line [list [dict get $r id] [dict get $r figure] - - \
                    "[expr {[dict get $r sense] eq "min" ? ">=" : "<="}] [fmtv [dict get $r limit] [dict get $r unit]]" \
                    [dict get $r brief] "" "NOT RUN"]]\n
                incr nnot
                lappend brows [dict merge $r [dict create results {} result "NOT RUN"]]
            }
            dict set blocks $name [dict create rows $brows missing [dict get $b missing]]
            continue
        }
        set spec [dict get $st spec]
        append s "\n== $name  ([rel [dict get $b blockdir]]/$name.spice, [rel [dict get $b spec]], config [dict get $spec config])\n"
        append s [line {row figure point measured limit margin result brief}]\n
        foreach r [dict get $st rows] {
            set rr [dict create]
            set worst PASS
            set lim [dict get $r limit]
            set u [dict get $r unit]
            set limtxt "[expr {[dict get $r sense] eq "min" ? ">=" : "<="}] [fmtv $lim $u]"
            set problem ""
            if {[dict exists $r error]} { set problem [dict get $r error] }
            if {$problem eq ""} { set problem [cond_problem $r $spec] }
            if {$lim eq ""} {
                append s [line [list [dict get $r id] [dict get $r figure] - - "(no limit)" "" "NOT RUN" [dict get $r brief]]]\n
                incr nnot
                lappend brows [dict merge $r [dict create results {} result "NOT RUN"]]
                continue
            }
            if {$problem ne ""} {
                append s [line [list [dict get $r id] [dict get $r figure] - - $limtxt "" FAIL [dict get $r brief]]]\n
                append s "      FAIL: $problem\n"
                incr nfail
                lappend brows [dict merge $r [dict create results {} result FAIL problem $problem]]
                continue
            }
            foreach pt $points {
                set f [dict get $results $name $pt]
                set p [join $pt /]
                set why [why_missing [dict get $r figure] $f]
                if {$why ne ""} {
                    append s [line [list [dict get $r id] [dict get $r figure] $p "error" $limtxt "" FAIL [dict get $r brief]]]\n
                    append s "      FAIL: $why\n"
                    set worst FAIL
                    dict set rr $p [list "" "" FAIL]
                    continue
                }
                set v [value_of [dict get $r figure] $f]
                lassign [judge $r $v] ok m
                if {$ok eq "FAIL"} { set worst FAIL }
                dict set rr $p [list $v $m $ok]
                append s [line [list [dict get $r id] [dict get $r figure] $p [fmtv $v $u] $limtxt \
                    [expr {$m eq "" ? "" : "[expr {$m >= 0 ? "+" : "-"}][fmtv [expr {abs($m)}] $u]"}] $ok [dict get $r brief]]]\n
            }
            # Monte Carlo: every die must pass; worst die, mean and sigma shown.
            if {[dict exists $mc $name]} {
                set m [dict get $mc $name]
                if {[dict exists $m error]} {
                    append s [line [list [dict get $r id] [dict get $r figure] "mc" error $limtxt "" FAIL ""]]\n
                    append s "      FAIL: [dict get $m error]\n"
                    set worst FAIL
                    dict set rr mc [list "" "" FAIL]
                } else {
                    set vals [lmap d [dict get $m dies] {value_of [dict get $r figure] $d}]
                    set whys [lsort -unique [lmap d [dict get $m dies] {
                        set w [why_missing [dict get $r figure] $d]; if {$w eq ""} continue; set w}]]
                    set wv [lindex $vals 0]; set wm Inf; set nbad 0
                    foreach v $vals {
                        lassign [judge $r $v] ok mm
                        if {$ok eq "FAIL"} { incr nbad }
                        if {$mm ne "" && $mm < $wm} { set wm $mm; set wv $v }
                    }
                    set ok [expr {$nbad ? "FAIL" : "PASS"}]
                    if {$ok eq "FAIL"} { set worst FAIL }
                    if {$wm eq "Inf"} {
                        append s [line [list [dict get $r id] [dict get $r figure] "mc" error $limtxt "" FAIL ""]]\n
                        foreach w $whys { append s "      FAIL: $w\n" }
                        dict set rr mc [list "" "" FAIL]
                        set worst FAIL
                        continue
                    }
                    set sm [stats $vals]
                    dict set rr mc [list $wv $wm $ok [dict get $sm mean] [dict get $sm sigma] $nbad [llength $vals]]
                    append s [line [list [dict get $r id] [dict get $r figure] "mc" [fmtv $wv $u] $limtxt \
                        "[expr {$wm >= 0 ? "+" : "-"}][fmtv [expr {abs($wm)}] $u]" $ok \
                        "worst of [llength $vals]; mean [fmtv [dict get $sm mean] $u], sigma [fmtv [dict get $sm sigma] $u][expr {$nbad ? ", $nbad dies fail" : ""}]"]]\n
                }
            }
            if {$worst eq "FAIL"} { incr nfail } else { incr npass }
            lappend brows [dict merge $r [dict create results $rr result $worst]]
        }
        # Information figures (no limit): offset spread, loop gain, PSRR.
        if {[dict exists $mc $name dies]} {
            set sm [stats [lmap d [dict get $mc $name dies] {expr {[dict exists $d offset] ? [dict get $d offset] : [continue]}}]]
            append s [format "  info: input-referred DC error over %d dies: mean %s, sigma %s\n" \
                [llength [dict get $mc $name dies]] [fmtv [dict get $sm mean] V] [fmtv [dict get $sm sigma] V]]
        }
        set f [dict get $results $name [lindex $points 0]]
        if {![dict exists $f error]} {
            set info {}
            foreach k {loop_gain_db loop_ugf psrr_dc_db psrr_1meg_db offset} {
                if {[dict exists $f $k]} { lappend info "$k [fmtv [dict get $f $k] [unit_of $k]]" }
            }
            append s "  info at [join [lindex $points 0] /]: [join $info {, }]\n"
        }
        dict set blocks $name [dict create rows $brows spec $spec block $b \
            mc [expr {[dict exists $mc $name] ? [dict get $mc $name] : {}}] \
            corners [dict get $results $name]]
    }
    # The compensator rows.
    set crow {}
    set comprows {}
    foreach r $table {
        if {[dict get $r block] ne "compensator"} continue
        lappend crow $r
    }
    if {[llength $crow]} {
        append s "\n== compensator (whole loop: chain-delay, start-up and layout benches)\n"
        foreach r $crow {
            set lim [dict get $r limit]
            set u [dict get $r unit]
            set limtxt [expr {$lim eq "" ? "(no limit)" : "[expr {[dict get $r sense] eq "min" ? ">=" : "<="}] [fmtv $lim $u]"}]
            set c [expr {[dict exists $comp [dict get $r figure]] ? [dict get $comp [dict get $r figure]] : {}}]
            if {$lim ne "" && [dict exists $c value] && [dict get $c value] ne ""} {
                set v [dict get $c value]
                lassign [judge $r $v] ok m
                set note [expr {[dict exists $c note] ? [dict get $c note] : "-"}]
                # a figure measured at several points (the TC row: one per
                # corner) is judged at each; its value is the worst of them
                set pres [dict create]
                if {[dict exists $c points]} {
                    dict for {p pv} [dict get $c points] { dict set pres $p [list $pv {*}[judge $r $pv]] }
                    if {"FAIL" in [lmap x [dict values $pres] {lindex $x 1}]} { set ok FAIL }
                }
                append s [line [list [dict get $r id] [dict get $r figure] - \
                    [fmtv $v $u] $limtxt "[expr {$m eq "" ? "" : [fmtv $m $u]}]" $ok [dict get $r brief]]]\n
                append s "      $note\n"
                if {$ok eq "PASS"} { incr npass } else { incr nfail }
                set detail [expr {[dict exists $c detail] ? [dict get $c detail] : {}}]
                lappend comprows [dict merge $r [dict create value $v note $note result $ok limtxt $limtxt points $pres detail $detail]]
            } else {
                # a figure with no value carries the reason in its note;
                # the others share the compensator's note, said once below
                set why [expr {[dict exists $c note] ? [dict get $c note] : $comp_note}]
                append s [line [list [dict get $r id] [dict get $r figure] - - $limtxt "" "NOT RUN" [dict get $r brief]]]\n
                if {[dict exists $c note]} { append s "      ($why)\n" } else { set shared_note 1 }
                incr nnot
                lappend comprows [dict merge $r [dict create value "" note $why result "NOT RUN" limtxt $limtxt points {}]]
            }
        }
        if {[info exists shared_note]} { append s "  ($comp_note)\n" }
        set pub [tame::comp::published]
        append s "  for comparison only, from docs/refs/brief.md: [dict get $pub sentence]\n"
    }
    set nf [expr {$nfail + ($long ? $nnot : 0)}]
    append s [format "\nresult: %d PASS, %d FAIL, %d NOT RUN%s -> %s\n" $npass $nfail $nnot \
        [expr {$long ? " (NOT RUN counts as FAIL in the long form)" : " (NOT RUN is not a pass; it fails the long form)"}] \
        [expr {$nf ? "FAIL" : "PASS"}]]
    return [dict create text $s fail $nf pass $npass notrun $nnot rawfail $nfail blocks $blocks \
        points $points dies $ndies seed $seed long $long comp $comprows]
}

proc tame::check::stats {xs} {
    set xs [lmap x $xs {expr {[string is double -strict $x] ? $x : [continue]}}]
    set n [llength $xs]
    if {!$n} { return {mean {} sigma {}} }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [dict create mean $m sigma [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]]
}

# A path relative to the repository when it lies inside it.
proc tame::check::rel {path} {
    set root [file normalize [tame::path]]/
    set p [file normalize $path]
    if {[string first $root $p] == 0} { return [string range $p [string length $root] end] }
    return $path
}

# The long form's short report per block: docs/signoff/NAME.md.
proc tame::check::write_reports {dir res} {
    dict for {name b} [dict get $res blocks] {
        if {![dict exists $b spec]} continue
        set pts [dict get $res points]
        set t "# $name: specification sign-off (long form)\n\n"
        append t "Written by `tame check -long` (tame/check.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. "
        append t "Block [rel [dict get $b block blockdir]]/$name.spice, spec [rel [dict get $b block spec]] (config [dict get $b spec config]); "
        append t "[llength $pts] corner-temperatures, Monte Carlo [dict get $res dies] dies (D2D + mismatch, tt 27 C, seed [dict get $res seed]). "
        append t "Limits from specs/table.tcl; spec rows from the spec file.\n\n"
        append t "| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |\n"
        append t "|---|---|---|---|---|---|---|---|---|\n"
        set all PASS
        set failing {}
        foreach r [dict get $b rows] {
            set u [dict get $r unit]
            dict for {p x} [dict get $r results] {
                lassign $x v m ok
                if {$p ne "mc" && $ok ne "PASS"} {
                    lappend failing "- `[dict get $r id]` at $p: [expr {$m eq "" ? "error" : [fmtv $v $u]}]"
                }
            }
            set lim [dict get $r limit]
            set limtxt [expr {$lim eq "" ? "-" : "[expr {[dict get $r sense] eq "min" ? "&ge;" : "&le;"}] [fmtv $lim $u]"}]
            set wp -; set wv -; set wm Inf
            dict for {p x} [dict get $r results] {
                if {$p eq "mc"} continue
                lassign $x v m ok
                if {$m eq ""} { set wp $p; set wv error; set wm -Inf; break }
                if {$m < $wm} { set wm $m; set wv [fmtv $v $u]; set wp $p }
            }
            set mctxt -
            if {[dict exists $r results mc]} {
                lassign [dict get $r results mc] v m ok mean sig nbad n
                if {$mean ne ""} { set mctxt "[fmtv $v $u] / [fmtv $mean $u] / [fmtv $sig $u] ($nbad of $n fail)" }
            }
            set res_r [dict get $r result]
            if {$res_r ne "PASS"} { set all FAIL }
            append t "| [dict get $r id] | [dict get $r figure] | $limtxt | [dict get $r brief] | $wp | $wv | "
            append t "[expr {$wm in {Inf -Inf} ? "-" : [fmtv $wm $u]}] | $mctxt | **$res_r** |\n"
        }
        # every failing point, not only the worst: specs/unmet.tcl lists
        # each (tame::unmet::report_fails reads these lines)
        if {[llength $failing]} {
            append t "\nEvery point that fails:\n\n[join $failing \n]\n"
        }
        append t [report_tail $all $res]
        tame::write_atomic [file join $dir $name.md] $t
    }
    # only a run that measured the compensator writes its report (a long
    # check of the amplifiers alone once overwrote it with NOT RUN rows)
    if {[dict exists $res covered] && "compensator" in [dict get $res covered]} { write_comp_report $dir $res }
}

# The end every long-form report shares: the verdict and the run's times.
proc tame::check::report_tail {all res} {
    set t "\nResult: **$all**.\n\n"
    append t "Wall time of the whole check run: [format %.1f [dict get $res wall]] s; "
    append t "ngspice analysis time summed over its decks: [format %.1f [dict get $res analysis]] s.\n"
    return $t
}

# The compensator's long-form report: docs/signoff/compensator.md, with the
# published 0.35 um figures beside ours (for comparison only; read from the
# brief by tame::comp::published, never typed).
proc tame::check::write_comp_report {dir res} {
    set pub [tame::comp::published]
    set t "# compensator: specification sign-off (long form)\n\n"
    append t "Written by `tame check -long` (tame/check.tcl, benches tame/compensator.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. "
    append t "Netlist [rel [tame::comp::netlist_file]]; chain delay of the 100-stage sky130_fd_sc_hd__inv_1 chain at every corner over -20..80 C, "
    append t "line at VBAT 1.62/1.8/1.98 V, Monte Carlo [dict get $res dies] dies at each of seeds [join $tame::comp::seeds { and }] (D2D with every draw acting + mismatch, tt 27 C), "
    append t "start-up with 1 us and 1 ms ramps at every corner-temperature. Limits from specs/table.tcl.\n\n"
    append t "| row | figure | limit | brief | measured | where | published 0.35 µm (comparison only) | result |\n"
    append t "|---|---|---|---|---|---|---|---|\n"
    set all PASS
    foreach r [dict get $res comp] {
        set u [dict get $r unit]
        set v [dict get $r value]
        if {[dict get $r result] ne "PASS"} { set all FAIL }
        set p [expr {[dict exists $pub [dict get $r figure]] ? [dict get $pub [dict get $r figure]] : "-"}]
        append t "| [dict get $r id] | [dict get $r figure] | [dict get $r limtxt] | [dict get $r brief] | "
        append t "[expr {$v eq "" ? "-" : [fmtv $v $u]}] | [dict get $r note] | $p | **[dict get $r result]** |\n"
    }
    set mc ""
    foreach r [dict get $res comp] {
        if {[dict get $r figure] eq "sigma_ratio" && [dict exists $r detail] && [dict size [dict get $r detail]]} {
            append t [sigma_section [dict get $r detail]]
            set mc [mc_data [dict get $r detail]]
        }
    }
    append t [report_tail $all $res]
    tame::write_atomic [file join $dir compensator.md] $t
    if {$mc ne ""} { tame::write_atomic [file join $dir compensator_mc.txt] $mc }
}

# The sigma row's delays die by die (docs/signoff/compensator_mc.txt), so
# that the long form's ratio can be recomputed and its first dies held
# against the short form's and the independent bench's (tests/rows.test):
# one line per die, "seed die fixed comp" (s per stage).
proc tame::check::mc_data {detail} {
    set t "# compensator sigma row, die by die: seed die uncompensated_s compensated_s (written by tame check -long)\n"
    dict for {seed x} $detail {
        set k 0
        foreach f [dict get $x delays_fixed] c [dict get $x delays_comp] {
            append t [format "%d %d %.7e %.7e\n" $seed $k $f $c]
            incr k
        }
    }
    return $t
}

# The sigma row's section of the compensator's report: per seed the two
# chains' sigma/mu, the ratio and its bootstrap interval, then what the
# compensator corrects: the slope of ln(delay) on each draw (in % of delay
# per sigma of the draw), uncompensated against compensated, with the share
# of the variance the draws explain and the residual (mismatch and the draws
# not regressed).
proc tame::check::sigma_section {detail} {
    set t "\n## The sigma row: seeds, interval, and what the compensator corrects\n\n"
    append t "Paired bootstrap ($tame::comp::boot_n resamples of the dies, generator seed $tame::comp::boot_seed) for the 90 % interval of the ratio. "
    append t "Die-to-die draws from the derived library in which every draw acts (tame/mc.tcl, docs/mc-d2d.md), mismatch from the `_mm` section.\n\n"
    append t "| seed | dies | mean delay uncompensated / compensated | sigma/mu uncompensated | sigma/mu compensated | ratio | 90 % interval |\n"
    append t "|---|---|---|---|---|---|---|\n"
    dict for {seed x} $detail {
        append t [format "| %d | %d | %.1f / %.1f ps | %.3f | %.3f | %.3f | %.3f..%.3f |\n" $seed [dict get $x n] \
            [expr {[dict get $x mean_fixed] * 1e12}] [expr {[dict get $x mean_comp] * 1e12}] \
            [dict get $x fixed] [dict get $x comp] [dict get $x ratio] [dict get $x lo] [dict get $x hi]]
    }
    set sig [dict create]
    foreach s [tame::mc::stats] { dict set sig [dict get $s name] [dict get $s abs_sigma] }
    dict for {seed x} $detail {
        if {![dict exists $x regression]} continue
        set g [dict get $x regression]
        # two standard errors of a slope: the residual over the root of the
        # dies (the draws are independent and of unit variance)
        set noise [expr {2.0 * [dict get $g comp resid] / sqrt([dict get $x n])}]
        append t "\nRegression of ln(delay) on the draws, seed $seed ([dict get $x n] dies): % of delay per sigma of each draw; "
        append t [format "a slope under %.1f %% (two standard errors) is not told from 0.\n\n" [expr {100 * $noise}]]
        append t "| draw | sigma | uncompensated | compensated | corrected |\n|---|---|---|---|---|\n"
        foreach p [dict get $g params] bf [dict get $g fixed slopes] bc [dict get $g comp slopes] {
            append t [format "| %s | %.3g | %+.2f | %+.2f | %s |\n" $p [dict get $sig $p] \
                [expr {100 * $bf}] [expr {100 * $bc}] [corrected $bf $bc $noise]]
        }
        foreach mode {fixed comp} name {uncompensated compensated} {
            set m [dict get $g $mode]
            append t [format "\n%s: the draws explain %.0f %% of the variance of ln(delay); sigma of ln(delay) %.3f, residual %.3f (mismatch and the other draws)." \
                $name [expr {100 * [dict get $m r2]}] [dict get $m total] [dict get $m resid]]
        }
        append t "\n"
    }
    return $t
}

# How a draw's slope on ln(delay) changes under the compensator, slopes
# under noise (two standard errors) counting as 0: "-" when neither chain
# moves, "added" when only the compensated one does, "yes" when a quarter
# or less is left (or nothing told from 0), "over" when the sign flips,
# "partly" when less is left, else "no".
proc tame::check::corrected {bf bc noise} {
    set f [expr {abs($bf) >= $noise}]
    set c [expr {abs($bc) >= $noise}]
    if {!$f} { return [expr {$c ? "added" : "-"}] }
    if {!$c || abs($bc) <= 0.25 * abs($bf)} { return yes }
    if {$bf * $bc < 0} { return "over (sign flipped)" }
    if {abs($bc) < abs($bf)} { return partly }
    return no
}

# ---------------------------------------------------------------- faults

# Plant a fault in a COPY of a block: blocks/NAME -> DIR/NAME (same name, so
# the same spec applies). Kinds:
#   miller_half   the Miller MiM array halved: every cap_mim_m3_1 line that
#                 touches the output net gets half its tiles (m), or half its
#                 side area when it has a single tile;
#   pair_w4       the input pair's width divided by four: every transistor
#                 whose gate is inp or inn gets W/4 (or m/4 when W/4 would
#                 leave the model's bins);
#   tail_w4       the input pair's tail current source divided by four (the
#                 transistor whose drain is the pair's common source net and
#                 whose gate is not an input): a mirror ratio mis-sized.
# Returns the new block folder. The real netlist is only read.
proc tame::check::plant_fault {blockdir kind dir} {
    lassign [tame::bench::netlist_of $blockdir] name src
    set text [tame::slurp $src]
    set out {}
    set hits 0
    # the pair's common source net (the tail)
    set tail ""
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $toks 0]] && [string match *fet_* [lindex $toks 5]]
                && [lindex $toks 2] in {inp inn}} { set tail [lindex $toks 3] }
    }
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        set dev [lindex $toks 0]
        switch -- $kind {
            miller_half {
                if {[string match -nocase x* $dev] && [string match *cap_mim_m3_* [lindex $toks 3]]
                        && "out" in [lrange $toks 1 2]} {
                    set m [expr {int([param_of $line m 1])}]
                    if {$m >= 2} {
                        set line [set_param $line m [expr {$m / 2}]]
                        if {$m % 2} { set line "$line\n* fault: odd m=$m halved down to [expr {$m / 2}]" }
                    } else {
                        set w [param_of $line W {}]; set l [param_of $line L {}]
                        set line [set_param $line W [format %.3f [expr {$w / sqrt(2.0)}]]]
                        set line [set_param $line L [format %.3f [expr {$l / sqrt(2.0)}]]]
                    }
                    incr hits
                }
            }
            pair_w4 - tail_w4 {
                set pick [expr {$kind eq "pair_w4" ? [lindex $toks 2] in {inp inn}
                    : [lindex $toks 1] eq $tail && [lindex $toks 2] ni {inp inn} && $tail ne ""}]
                # dummies (XDUMn, docs/interfaces.md) are not devices of the circuit
                if {[string match -nocase x* $dev] && ![string match -nocase xdum* $dev]
                        && [string match *fet_* [lindex $toks 5]] && $pick} {
                    set w [param_of $line W {}]
                    set m [expr {int([param_of $line m 1])}]
                    if {$w / 4.0 >= $tame::pdk::wmin} {
                        set line [set_param $line W [format %.4g [expr {$w / 4.0}]]]
                    } elseif {$m % 4 == 0} {
                        set line [set_param $line m [expr {$m / 4}]]
                    } else {
                        tame::fail "$src: cannot divide the width of '$dev' by four (W=$w m=$m)"
                    }
                    incr hits
                }
            }
            default { tame::fail "unknown fault '$kind' (miller_half, pair_w4 or tail_w4)" }
        }
        lappend out $line
    }
    if {!$hits} { tame::fail "$src: fault $kind found nothing to change" }
    set bd [file join $dir $name]
    tame::write_atomic [file join $bd $name.spice] "* FAULT $kind planted by tame::check::plant_fault on a copy of $src\n[join $out \n]"
    return $bd
}

proc tame::check::param_of {line key default} {
    if {[regexp -nocase "\\s$key=(\\S+)" $line -> v]} { return [tame::units::parse $v] }
    return $default
}

proc tame::check::set_param {line key value} {
    if {[regexp -nocase "\\s$key=\\S+" $line]} {
        regsub -nocase "(\\s)$key=\\S+" $line "\\1$key=$value" line
        return $line
    }
    return "$line $key=$value"
}
