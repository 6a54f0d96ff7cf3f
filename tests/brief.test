# tests/brief.test: the tool against the user's brief (issue 13). The brief
# is read from docs/refs/brief.md (the copy `make refs` makes of
# ../shared/refs/brief.md) and its figures are parsed from its text; no
# number of the brief is typed here. Held against it:
#   - the specification table (specs/table.tcl, by the check's own reader):
#     each row's limit and sense, and the brief's figure printed beside it;
#     confirmed rows equal the brief's number, revised ones within a factor
#     of 2 of it and carrying a reason that names a section of
#     docs/hand-analysis.md that exists; every figure of the brief's table
#     has a row;
#   - the corners and temperatures in force (tame/pdk.tcl), the short form's
#     points (typical and at least the brief's number of extreme corners),
#     the TC benches' span;
#   - the loads (ref_amp's and well_buf's cload, the table's cond, the
#     n-well on the compensator's benches) and the settling tolerance;
#   - VBAT wherever the tool defines it (the line benches, the reference
#     core, the start-up and TC decks, the compensator's report);
#   - the chain (stages, cell, supply of the uncompensated chain);
#   - the Monte Carlo sizes and seed of the short and the long form.
# Each comparison is a proc that takes the texts and values it compares;
# each is also fed a modified copy (a limit x 2.5, a corner missing ...) and
# must report the mismatch.
source [file join [file dirname [info script]] common.tcl]
# Sourced, bin/tame only defines its procs (cli::check_options ...).
source [file join $::root bin tame]

set bdir [file join $::scratch brief]
file delete -force $bdir
file mkdir $bdir

set brief_file [tame::path docs refs brief.md]
set brief_text [slurp $brief_file]
set hand_text [slurp [tame::path docs hand-analysis.md]]
set table_file [tame::path specs table.tcl]

namespace eval brief {
    # the brief's unit words, as SI factors (the table's units: mm2 for area)
    variable scale [dict create \u00b5A 1e-6 mm\u00b2 1.0 V 1.0 dB 1.0 \u00b0 1.0 MHz 1e6 pF 1e-12 ns 1e-9 % 0.01 \
        %/\u00b0C 1.0 %/V 1.0]
    variable words {one 1 two 2 three 3 four 4 five 5 six 6 seven 7 eight 8 nine 9 ten 10}
    variable parts {half 2 third 3 quarter 4 fifth 5}
    variable N {([0-9]+(?:\.[0-9]+)?)}
    variable T {(-?[0-9]+)}
    variable dash {\s*[\u2013-]\s*}
}

# The figures of the brief, parsed from its text. Returns a dict:
#   rows: dict {block figure} -> {sense value num text}: the provisional
#         table (value in SI, num as the brief writes it; value "" where the
#         brief leaves the limit to the first milestone)
#   and the other facts: vbat_nom vbat_lo vbat_hi ref_cload well_cload
#   settle_tol corners temps tc_from tc_to extremes stages cell vchain
#   mc_fixed revise_once
#   missing: what could not be found
proc brief::figures {text} {
    variable scale
    variable words
    variable parts
    variable N
    variable T
    variable dash
    set rows [dict create]
    set f [dict create missing {}]
    set add {{key sense num unit text} {
        upvar rows rows
        set value [expr {$num eq "" ? "" : $num * [dict get $brief::scale $unit]}]
        dict set rows $key [dict create sense $sense value $value num $num text $text]
    }}
    set miss {{what} { upvar f f; dict lappend f missing $what }}
    # Whole compensator
    if {[regexp "\u2264\\s*$N\\s*\u00b5A from\\s*$N\\s*V" $text m a v]} {
        apply $add {compensator iq} max $a \u00b5A $m
        dict set f vbat_nom $v
    } else { apply $miss "current from the battery" }
    if {[regexp "\u2264\\s*$N\\s*mm\u00b2" $text m a]} { apply $add {compensator area} max $a mm\u00b2 $m } else { apply $miss area }
    if {[regexp "regulated digital supply\\s*$N${dash}$N\\s*V" $text m a b]} {
        apply $add {compensator vdd_dig_min} min $a V $m
        apply $add {compensator vdd_dig_max} max $b V $m
    } else { apply $miss "regulated supply range" }
    # Amplifiers
    if {[regexp "\u2265\\s*$N\\s*dB DC gain" $text m a]} { apply $add {amps gain_db} min $a dB $m } else { apply $miss "DC gain" }
    if {[regexp "\u2265\\s*$N\\s*\u00b0\\s*phase margin" $text m a]} { apply $add {amps pm} min $a \u00b0 $m } else { apply $miss "phase margin" }
    if {[regexp "Reference amplifier:\\s*GBW\\s*\u2265\\s*$N\\s*MHz into\\s*$N\\s*pF" $text m a c]} {
        apply $add {ref_amp gbw} min $a MHz $m
        dict set f ref_cload [expr {$c * 1e-12}]
    } else { apply $miss "reference amplifier GBW and load" }
    if {[regexp "Supply error amplifier:\\s*GBW\\s*\u2265\\s*$N\\s*MHz" $text m a]} { apply $add {supply_amp gbw} min $a MHz $m } else { apply $miss "supply amplifier GBW" }
    if {[regexp "Well buffer:\\s*into\\s*$N\\s*pF of n-well, settles to\\s*$N\\s*%\\s*within\\s*$N\\s*ns" $text m c tol t]} {
        apply $add {well_buf settle_time} max $t ns $m
        dict set f well_cload [expr {$c * 1e-12}]
        dict set f settle_tol [expr {$tol / 100.0}]
    } else { apply $miss "well buffer load and settling" }
    # The chain
    if {[regexp "Delay of a\\s*(\[0-9\]+)-stage\\s*(sky130_fd_sc_hd__\\w+)\\s*chain at\\s*$N\\s*V" $text m n cell v]} {
        dict set f stages $n
        dict set f cell $cell
        dict set f vchain $v
    } else { apply $miss "chain" }
    set w [join [dict keys $words] |]
    set p [join [dict keys $parts] |]
    if {[regexp "\u03c3/\u03bc\[^;\]*?\u2264\\s*($w)\\s+($p)" $text m a b]} {
        set num [expr {double([dict get $words $a]) / [dict get $parts $b]}]
        dict set rows {compensator sigma_ratio} [dict create sense max value $num num $num text $m]
    } else { apply $miss "sigma/mu ratio" }
    if {[regexp "TC\\s*\u2264\\s*$N\\s*%/\u00b0C from\\s*$T\\s*to\\s*$T\\s*\u00b0C" $text m a lo hi]} {
        apply $add {compensator tc_pct_per_c} max $a %/\u00b0C $m
        dict set f tc_from $lo
        dict set f tc_to $hi
    } else { apply $miss "TC" }
    if {[regexp "line sensitivity\\s*\u2264\\s*$N\\s*%/V over\\s*$N${dash}$N\\s*V" $text m a lo hi]} {
        apply $add {compensator line_pct_per_v} max $a %/V $m
        dict set f vbat_lo $lo
        dict set f vbat_hi $hi
    } else { apply $miss "line sensitivity" }
    # The invariant whose limit the first milestone sets (no number here)
    if {[regexp {never forward-biases the n-well junction by more than a limit you set at the first milestone} $text m]} {
        dict set rows {compensator nwell_fwd_bias} [dict create sense max value "" num "" text $m]
    } else { apply $miss "forward-bias invariant" }
    # Corners and temperatures
    if {[regexp "SKY130 corners\\s*(\[a-z\]+(?:/\[a-z\]+)*)\\s*at\\s*$T,\\s*$T\\s*and\\s*$T\\s*\u00b0C" $text m cs a b c]} {
        dict set f corners [split $cs /]
        dict set f temps [list $a $b $c]
    } else { apply $miss "corners and temperatures" }
    if {[regexp "at typical and at least ($w) extreme corners" $text m n]} {
        dict set f extremes [dict get $words $n]
    } else { apply $miss "extreme corners of the short form" }
    dict set f mc_fixed [regexp {short fixed-seed Monte Carlo} $text]
    if {![dict get $f mc_fixed]} { apply $miss "short fixed-seed Monte Carlo" }
    dict set f revise_once [regexp {a limit may be revised once, at the first milestone and from hand analysis} $text]
    if {![dict get $f revise_once]} { apply $miss "the rule for revising a limit" }
    dict set f rows $rows
    return $f
}

# The sections of docs/hand-analysis.md (its "## N." headings).
proc brief::sections {hand} {
    return [regexp -all -inline -line {^## ([0-9]+)\.} $hand]
}

# The sections a reason cites ("docs/hand-analysis.md sections 7 and 9").
proc brief::cited {reason} {
    if {![regexp {docs/hand-analysis\.md,?\s+sections?\s+([0-9]+(?:(?:\s*,\s*|\s+and\s+)[0-9]+)*)} $reason -> s]} { return {} }
    return [regexp -all -inline {[0-9]+} $s]
}

# The numbers of a row's brief field (3/1 fractions read as such).
proc brief::numbers {text} {
    set out {}
    foreach m [regexp -all -inline {[0-9]+(?:\.[0-9]+)?(?:/[0-9]+)?} $text] {
        if {[regexp {^(.*)/(.*)$} $m -> a b]} { lappend out [expr {double($a) / $b}] } else { lappend out [expr {double($m)}] }
    }
    return $out
}

proc brief::close {a b rel} { return [expr {abs($a - $b) <= $rel * abs($b)}] }

# The table against the brief: a list of mismatches ({} when none).
#   figs: brief::figures; table: rows of tame::check::table; hand: the text
#   of docs/hand-analysis.md
proc brief::compare_table {figs table hand} {
    set out [lmap m [dict get $figs missing] {expr {"brief: no $m found"}}]
    set rows [dict get $figs rows]
    set secs [sections $hand]
    set amp_blocks [lmap f [glob -nocomplain -directory [tame::path specs] *.spec] {file rootname [file tail $f]}]
    set seen {}
    foreach r $table {
        set id [dict get $r id]
        set block [dict get $r block]
        set key [list $block [dict get $r figure]]
        if {![dict exists $rows $key] && $block in $amp_blocks} { set key [list amps [dict get $r figure]] }
        set status [dict get $r status]
        set reason [dict get $r reason]
        if {$status in {revised added}} {
            set cs [cited $reason]
            if {![llength $cs]} { lappend out "$id: the reason of this $status row names no section of docs/hand-analysis.md" }
            foreach c $cs { if {$c ni $secs} { lappend out "$id: its reason cites section $c, which docs/hand-analysis.md does not have" } }
        }
        if {![dict exists $rows $key]} {
            if {$status ne "added"} { lappend out "$id: no figure of the brief's table for [join $key { }] (status $status)" }
            continue
        }
        lappend seen $key
        if {$status eq "added"} { lappend out "$id: the brief's table has this figure; the row is no addition" }
        set bf [dict get $rows $key]
        if {[dict get $r sense] ne [dict get $bf sense]} {
            lappend out "$id: sense [dict get $r sense], the brief's is [dict get $bf sense] ([dict get $bf text])"
        }
        set lim [dict get $r limit]
        set bv [dict get $bf value]
        if {$bv eq ""} {
            # a limit the brief leaves to the first milestone is set there: revised
            if {$status ne "revised"} { lappend out "$id: the brief sets no figure here, so the row must be revised at the first milestone (status $status)" }
            continue
        }
        switch -- $status {
            confirmed {
                # equal, to the digits a table writes (1/3 as 0.3333)
                if {![close $lim $bv 1e-3]} { lappend out "$id: confirmed limit $lim differs from the brief's $bv ([dict get $bf text])" }
            }
            revised {
                if {$lim / $bv > 2.0 || $lim / $bv < 0.5} { lappend out "$id: revised limit $lim is not within a factor of 2 of the brief's $bv" }
            }
            default { lappend out "$id: status $status (every row is confirmed or revised at the first milestone)" }
        }
        # the brief's figure printed beside the limit is the brief's own number
        set num [dict get $bf num]
        if {![llength [lmap x [numbers [dict get $r brief]] {expr {[close $x $num 1e-9] ? $x : [continue]}}]]} {
            lappend out "$id: its brief field '[dict get $r brief]' does not hold the brief's figure $num"
        }
    }
    dict for {key bf} $rows {
        if {$key ni $seen} { lappend out "brief figure '[dict get $bf text]' ([join $key { }]) has no row in the table" }
    }
    return $out
}

# Corners, temperatures, the short form's points and the TC benches' span.
proc brief::compare_corners {figs corners temps ci_points tc_temps} {
    set out {}
    foreach k {corners temps extremes tc_from tc_to} { if {![dict exists $figs $k]} { return [list "brief: no $k found"] } }
    if {[lsort [dict get $figs corners]] ne [lsort $corners]} { lappend out "corners in force {$corners}, the brief's {[dict get $figs corners]}" }
    if {[lsort -real [dict get $figs temps]] ne [lsort -real $temps]} { lappend out "temperatures in force {$temps}, the brief's {[dict get $figs temps]}" }
    set cs [lsort -unique [lmap p $ci_points {lindex $p 0}]]
    if {"tt" ni $cs} { lappend out "the short form has no typical point" }
    set ext [lmap c $cs {expr {$c eq "tt" ? [continue] : $c}}]
    if {[llength $ext] < [dict get $figs extremes]} { lappend out "the short form has [llength $ext] extreme corners, the brief asks at least [dict get $figs extremes]" }
    foreach p $ci_points {
        if {[lindex $p 0] ni [dict get $figs corners] || [lindex $p 1] ni [dict get $figs temps]} { lappend out "short-form point [join $p /] is no corner-temperature of the brief" }
    }
    if {[tcl::mathfunc::min {*}$tc_temps] != [dict get $figs tc_from] || [tcl::mathfunc::max {*}$tc_temps] != [dict get $figs tc_to]} {
        lappend out "the TC benches span {$tc_temps}, the brief's TC row [dict get $figs tc_from] to [dict get $figs tc_to]"
    }
    return $out
}

# Loads and the settling tolerance: the spec files, the table's cond, the
# n-well of the compensator's benches.
#   specs: dict block -> spec dict; nwell_c: tame::chain::nwell_c
proc brief::compare_loads {figs table specs nwell_c} {
    set out {}
    foreach k {ref_cload well_cload settle_tol} { if {![dict exists $figs $k]} { return [list "brief: no $k found"] } }
    set ref [dict get $figs ref_cload]
    set well [dict get $figs well_cload]
    set tol [dict get $figs settle_tol]
    set cond [dict create]
    foreach r $table { dict set cond [list [dict get $r block] [dict get $r figure]] [dict get $r cond] }
    foreach {what have want} [list \
            "ref_amp spec cload" [dict get $specs ref_amp cload] $ref \
            "table cond of ref_amp gbw (cload)" [expr {[dict exists $cond {ref_amp gbw}] && [dict exists [dict get $cond {ref_amp gbw}] cload] ? [dict get $cond {ref_amp gbw} cload] : "-"}] $ref \
            "well_buf spec cload" [dict get $specs well_buf cload] $well \
            "table cond of well_buf settle_time (cload)" [expr {[dict exists $cond {well_buf settle_time}] && [dict exists [dict get $cond {well_buf settle_time}] cload] ? [dict get $cond {well_buf settle_time} cload] : "-"}] $well \
            "table cond of well_buf settle_time (settle_tol)" [expr {[dict exists $cond {well_buf settle_time}] && [dict exists [dict get $cond {well_buf settle_time}] settle_tol] ? [dict get $cond {well_buf settle_time} settle_tol] : "-"}] $tol \
            "well_buf spec settle_tol" [dict get $specs well_buf settle_tol] $tol \
            "the n-well on the compensator's benches" [tame::units::parse $nwell_c] $well] {
        if {![string is double -strict $have] || ![close $have $want 1e-9]} { lappend out "$what is $have, the brief's $want" }
    }
    return $out
}

# VBAT wherever the tool defines it.
#   comp_vbat: tame::comp::line_vbat; ref_vbat: tame::refcore::line_vbat;
#   su_text: a start-up deck; tc_text: a TC chain deck; line_text: a line
#   chain deck; report_text: the compensator's long-form report
proc brief::compare_vbat {figs comp_vbat ref_vbat su_text tc_text line_text report_text} {
    set out {}
    foreach k {vbat_lo vbat_hi vbat_nom} { if {![dict exists $figs $k]} { return [list "brief: no $k found"] } }
    set lo [dict get $figs vbat_lo]; set hi [dict get $figs vbat_hi]; set nom [dict get $figs vbat_nom]
    if {[lindex $comp_vbat 0] != $lo || [lindex $comp_vbat end] != $hi || [lsearch -real $comp_vbat $nom] < 0} {
        lappend out "the compensator's line batteries {$comp_vbat}, the brief's $lo..$hi V and $nom V"
    }
    if {[lindex $ref_vbat 0] != $lo || [lindex $ref_vbat end] != $hi} { lappend out "the reference core's line batteries {$ref_vbat}, the brief's $lo..$hi V" }
    if {![regexp {vbat vbat 0 pwl\(0 0 \S+ ([0-9.]+)\)} $su_text -> v] || $v != $nom} { lappend out "the start-up deck ramps VBAT to [expr {[info exists v] ? $v : "?"}] V, the brief's current is from $nom V" }
    if {![regexp -line {^vbat vbat 0 ([0-9.]+)$} $tc_text -> v] || $v != $nom} { lappend out "the TC deck runs at VBAT $v V, not $nom V" }
    set alt [lmap x [regexp -all -inline -line {^alter vbat dc=([0-9.]+)$} $line_text] {expr {[string match alter* $x] ? [continue] : $x}}]
    if {[lsort -real -unique $alt] ne [lsort -real $comp_vbat]} { lappend out "the line deck steps VBAT over {$alt}, not {$comp_vbat}" }
    if {![regexp {line at VBAT ([0-9./]+) V} $report_text -> rv] || [split $rv /] ne $comp_vbat} {
        lappend out "the compensator's report says VBAT [expr {[info exists rv] ? $rv : "?"}] V, the benches run {$comp_vbat}"
    }
    return $out
}

# The chain: stages, cell, and the supply of the uncompensated chain.
proc brief::compare_chain {figs stages cell subckt fixed_text comp_text} {
    set out {}
    foreach k {stages cell vchain} { if {![dict exists $figs $k]} { return [list "brief: no $k found"] } }
    if {$stages != [dict get $figs stages]} { lappend out "the chain has $stages stages, the brief's [dict get $figs stages]" }
    if {$cell ne [dict get $figs cell]} { lappend out "the chain's cell is $cell, the brief's [dict get $figs cell]" }
    set n [regexp -all -line "^x\[0-9\]+ .* [dict get $figs cell]\$" $subckt]
    if {$n != [dict get $figs stages]} { lappend out "the chain subcircuit holds $n [dict get $figs cell], the brief's [dict get $figs stages]" }
    if {![regexp -line {^vpwr vpwr 0 ([0-9.]+)$} $fixed_text -> v] || $v != [dict get $figs vchain]} {
        lappend out "the uncompensated chain runs at [expr {[info exists v] ? $v : "?"}] V, the brief's [dict get $figs vchain] V"
    }
    if {![regexp -line {^xchain in vpwrc vpb 0 tame_chain$} $comp_text] || ![regexp -line {^xcomp vbat 0 vpwr vpb } $comp_text]} {
        lappend out "the compensated deck does not hang the chain on the compensator's supply"
    }
    return $out
}

# The Monte Carlo sizes and seed. short_min: the short form's least (issue
# 13: the brief asks "a short fixed-seed Monte Carlo" without a number);
# long_min: the long form's, as the README states it.
#   run_short, run_long: dies and seed tame::check::run sets when not told;
#   comp: tame::comp's dies_short, dies_long, seeds; cli: the dies
#   `tame check` and `tame check -long` hand over, `tame mc`'s default;
#   makefile, rows: texts of the Makefile and tests/rows.test (CI's run)
proc brief::compare_mc {figs short_min long_min run_short run_long comp cli makefile rows} {
    set out {}
    if {![dict exists $figs mc_fixed] || ![dict get $figs mc_fixed]} { lappend out "brief: no short fixed-seed Monte Carlo found" }
    lassign $run_short ds ss
    lassign $run_long dl sl
    if {$ds < $short_min} { lappend out "the short form runs $ds dies, fewer than $short_min" }
    if {$dl < $long_min} { lappend out "the long form runs $dl dies, fewer than $long_min" }
    if {![string is integer -strict $ss] || $ss ne $sl} { lappend out "the check's seed is not one fixed number ($ss, $sl)" }
    lassign $comp cs cl cseeds
    if {$cs < $short_min || $cl < $long_min} { lappend out "the compensator's own dies are $cs and $cl, fewer than $short_min and $long_min" }
    foreach cseed $cseeds {
        if {![string is integer -strict $cseed]} { lappend out "the compensator's seed '$cseed' is not a fixed number" }
    }
    # issue 14: the long form's sigma row at two seeds at least
    if {[llength [lsort -unique $cseeds]] < 2} { lappend out "the compensator's long form runs [llength [lsort -unique $cseeds]] seed(s), fewer than two" }
    lassign $cli check_short check_long mc_dies
    if {$check_short ne "" && $check_short < $short_min} { lappend out "tame check hands over $check_short dies" }
    if {$check_long ne "" && $check_long < $long_min} { lappend out "tame check -long hands over $check_long dies" }
    if {$mc_dies < $short_min} { lappend out "tame mc runs $mc_dies dies by default" }
    # make check and make signoff: the defaults, or enough dies
    foreach {target long} {check 0 signoff:: 1} {
        if {![regexp -line "^[string map {: \\:} $target]\[^\\n\]*\\n\\t(\[^\\n\]*)" $makefile -> recipe]} {
            lappend out "the Makefile has no recipe for $target"
            continue
        }
        if {![regexp {\$\(TAME\) check} $recipe]} { lappend out "make [string trimright $target :] does not run tame check: $recipe" }
        if {[regexp -- {-mc 0} $recipe]} { lappend out "make [string trimright $target :] runs no Monte Carlo: $recipe" }
        if {[regexp -- {-dies (\S+)} $recipe -> n] && (![string is integer -strict $n] || $n < ($long ? $long_min : $short_min))} {
            lappend out "make [string trimright $target :] runs $n dies: $recipe"
        }
        if {$long != [regexp -- {-long} $recipe]} { lappend out "make [string trimright $target :] is not the [expr {$long ? "long" : "short"}] form: $recipe" }
    }
    # CI's run of every row (tests/rows.test)
    if {![regexp {tame::check::run ([^\]\n]*)} $rows -> call]} {
        lappend out "tests/rows.test does not run tame::check::run"
    } elseif {[regexp -- {-dies (\S+)} $call -> n] && (![string is integer -strict $n] || $n < $short_min)} {
        lappend out "CI's check runs $n dies"
    }
    return $out
}

# ---------------------------------------------------------------- inputs

set figs [brief::figures $brief_text]
set table [tame::check::table]

# A copy of a text with one change (the change must apply).
proc changed {text from to} {
    set n [string first $from $text]
    if {$n < 0} { error "'$from' is not in the text" }
    return [string replace $text $n [expr {$n + [string length $from] - 1}] $to]
}
# A modified copy of the table file, read by the check's own reader.
proc table_with {from to} {
    global table_file bdir
    set f [file join $bdir table_[clock clicks].tcl]
    tame::write_atomic $f [changed [slurp $table_file] $from $to]
    return [tame::check::table $f]
}
# The line of a table row, as the file has it.
proc table_line {id} {
    global table_file
    foreach l [split [slurp $table_file] \n] { if {[lindex [split [string trim $l]] 0] eq $id} { return $l } }
    error "no row $id"
}
# 1 when some message names a word (the mismatch is reported), else 0.
proc naming {msgs word} { expr {[llength [lmap m $msgs {expr {[string first $word $m] >= 0 ? $m : [continue]}}]] > 0} }

# ---------------------------------------------------------------- the table

test brief-parsed {every figure of the brief's provisional table and every fact held here is found in its text} -body {
    dict get $figs missing
} -result {}

test brief-table {the table holds every figure of the brief: confirmed rows at its number, revised ones within a factor of 2 with a reason citing a section that exists, the brief's figure beside each} -body {
    brief::compare_table $figs $table $hand_text
} -result {}

test brief-table-statuses {every row was confirmed or revised once (none provisional), and the brief allows that once} -body {
    list [lsort -unique [lmap r $table {dict get $r status}]] [dict get $figs revise_once]
} -result {{added confirmed revised} 1}

test brief-table-faults {each kind of departure from the brief is reported, naming the row} -body {
    set res {}
    # a confirmed limit x 2.5
    set l [table_line ref_gbw]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {" 10meg " " 25meg "} $l]] $hand_text] ref_gbw]
    # a revised limit x 2.5 (outside a factor of 2)
    set l [table_line supply_gain]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {" 70 " " 175 "} $l]] $hand_text] "not within a factor of 2"]
    # a revised row citing a section that does not exist
    set l [table_line supply_gain]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {"sections 7 and 9" "sections 7 and 99"} $l]] $hand_text] "section 99"]
    # a row taken out
    set l [table_line amp_pm]
    lappend res [naming [brief::compare_table $figs [table_with "$l\n" ""] $hand_text] "has no row"]
    # a sense turned round
    set l [table_line comp_current]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {" max " " min "} $l]] $hand_text] "comp_current: sense"]
    # the brief's figure misprinted beside the limit
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {<=300 <=250} $l]] $hand_text] "comp_current: its brief field"]
    # the brief itself changed: a limit x 2.5, the ratio one half
    set b2 [brief::figures [changed $brief_text "\u2264300 \u00b5A" "\u2264120 \u00b5A"]]
    lappend res [naming [brief::compare_table $b2 $table $hand_text] "comp_current: confirmed limit"]
    set b3 [brief::figures [changed $brief_text "one third" "one half"]]
    lappend res [naming [brief::compare_table $b3 $table $hand_text] "chain_sigma"]
    # a figure the brief no longer states
    set b4 [brief::figures [changed $brief_text "Supply error amplifier: GBW" "Supply error amplifier: bandwidth"]]
    lappend res [naming [brief::compare_table $b4 $table $hand_text] "no supply amplifier GBW"]
    # the forward-bias limit, which the brief leaves to the first milestone, called confirmed
    set l [table_line well_fwd_bias]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {"\} revised \{" "\} confirmed \{"} $l]] $hand_text] "well_fwd_bias: the brief sets no figure"]
    # an added row whose reason cites no section; a row left provisional
    set l [table_line comp_startup]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {"docs/hand-analysis.md section 11" "the issue"} $l]] $hand_text] "comp_startup: the reason of this added row names no section"]
    set l [table_line amp_pm]
    lappend res [naming [brief::compare_table $figs [table_with $l [string map {" confirmed " " provisional "} $l]] $hand_text] "amp_pm: status provisional"]
    set res
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- corners and temperatures

test brief-corners {the corners and temperatures in force are the brief's; the short form runs typical and at least the brief's number of extremes; TC spans the brief's range} -body {
    brief::compare_corners $figs [tame::pdk::corners] [tame::pdk::temps] [tame::bench::ci_points] $tame::comp::tc_temps
} -result {}

test brief-corners-faults {a corner missing, a temperature moved, too few extremes, a short TC span: each reported} -body {
    set res {}
    set b [brief::figures [changed $brief_text "tt/ff/ss/sf/fs" "tt/ff/ss/sf"]]
    lappend res [naming [brief::compare_corners $b [tame::pdk::corners] [tame::pdk::temps] [tame::bench::ci_points] $tame::comp::tc_temps] "corners in force"]
    set b [brief::figures [changed $brief_text "27 and 80 \u00b0C" "27 and 85 \u00b0C"]]
    lappend res [naming [brief::compare_corners $b [tame::pdk::corners] [tame::pdk::temps] [tame::bench::ci_points] $tame::comp::tc_temps] "temperatures in force"]
    lappend res [naming [brief::compare_corners $figs [tame::pdk::corners] [tame::pdk::temps] [lrange [tame::bench::ci_points] 0 1] $tame::comp::tc_temps] "extreme corners"]
    lappend res [naming [brief::compare_corners $figs [tame::pdk::corners] [tame::pdk::temps] [tame::bench::ci_points] [lrange $tame::comp::tc_temps 1 end]] "TC benches span"]
    set res
} -result {1 1 1 1}

# ---------------------------------------------------------------- loads and tolerance

set specs [dict create]
foreach b {ref_amp well_buf} { dict set specs $b [tame::spec::read [tame::path specs $b.spec]] }

test brief-loads {ref_amp into the brief's load, well_buf into the brief's n-well and to its tolerance, in the spec files, the table's cond and on the compensator's benches} -body {
    brief::compare_loads $figs $table $specs $tame::chain::nwell_c
} -result {}

test brief-loads-faults {a load or the tolerance moved in the brief, the table's cond or a spec: each reported} -body {
    set res {}
    set b [brief::figures [changed $brief_text "into 2 pF" "into 5 pF"]]
    lappend res [naming [brief::compare_loads $b $table $specs $tame::chain::nwell_c] "ref_amp spec cload"]
    set b [brief::figures [changed $brief_text "settles to 1%" "settles to 2%"]]
    lappend res [naming [brief::compare_loads $b $table $specs $tame::chain::nwell_c] "settle_tol"]
    set l [table_line well_settle]
    lappend res [naming [brief::compare_loads $figs [table_with $l [string map {"cload 20p" "cload 10p"} $l]] $specs $tame::chain::nwell_c] "table cond of well_buf"]
    set s $specs
    dict set s well_buf cload 8e-12
    lappend res [naming [brief::compare_loads $figs $table $s $tame::chain::nwell_c] "well_buf spec cload"]
    set s $specs
    dict set s well_buf settle_tol 0.02
    lappend res [naming [brief::compare_loads $figs $table $s $tame::chain::nwell_c] "well_buf spec settle_tol"]
    set l [table_line ref_gbw]
    lappend res [naming [brief::compare_loads $figs [table_with $l [string map {"cload 2p" "cload 1p"} $l]] $specs $tame::chain::nwell_c] "table cond of ref_amp"]
    lappend res [naming [brief::compare_loads $figs $table $specs 5p] "n-well on the compensator"]
    set res
} -result {1 1 1 1 1 1 1}

# ---------------------------------------------------------------- VBAT

# Decks as the compensator's check writes them, around a stand-in netlist
# (only written here, never run).
set stub [file join $bdir stub.spice]
tame::write_atomic $stub ".subckt stub vbat vss vdd vnw\n.ends stub\n"
set stubcomp [list file $stub subckt stub]
set su_text [slurp [lindex [tame::comp::startup_set [file join $bdir su] $stubcomp 0] 0 0]]
set chain [tame::comp::chain_decks [file join $bdir chain] $stubcomp 0]
set tc_text [slurp [lindex $chain 0 0]]
set line_text [slurp [lindex [lmap c $chain {expr {[llength [lindex $c 3]] > 1 ? $c : [continue]}}] 0 0]]
set rep [file join $bdir report]
file mkdir $rep
tame::check::write_comp_report $rep [dict create comp {} dies 0 seed 1 wall 0 analysis 0]
set report_text [slurp [file join $rep compensator.md]]

test brief-vbat {VBAT: the line benches over the brief's range, the reference core's too, the current and TC at the brief's 1.8 V, the report saying what the benches run} -body {
    brief::compare_vbat $figs $tame::comp::line_vbat $tame::refcore::line_vbat $su_text $tc_text $line_text $report_text
} -result {}

test brief-vbat-faults {the brief's range or battery moved, a bench or the report at another: each reported} -body {
    set res {}
    set b [brief::figures [changed $brief_text "1.62\u20131.98 V" "1.62\u20132.2 V"]]
    lappend res [naming [brief::compare_vbat $b $tame::comp::line_vbat $tame::refcore::line_vbat $su_text $tc_text $line_text $report_text] "line batteries"]
    set b [brief::figures [changed $brief_text "from 1.8 V" "from 1.5 V"]]
    lappend res [naming [brief::compare_vbat $b $tame::comp::line_vbat $tame::refcore::line_vbat $su_text $tc_text $line_text $report_text] "start-up deck"]
    lappend res [naming [brief::compare_vbat $figs {1.62 1.8 2.0} $tame::refcore::line_vbat $su_text $tc_text $line_text $report_text] "line batteries"]
    lappend res [naming [brief::compare_vbat $figs $tame::comp::line_vbat {1.6 1.98} $su_text $tc_text $line_text $report_text] "reference core"]
    lappend res [naming [brief::compare_vbat $figs $tame::comp::line_vbat $tame::refcore::line_vbat $su_text $tc_text $line_text \
        [string map {1.62/1.8/1.98 1.6/1.8/2.0} $report_text]] "report says"]
    lappend res [naming [brief::compare_vbat $figs $tame::comp::line_vbat $tame::refcore::line_vbat $su_text \
        [string map {"vbat vbat 0 1.8\n" "vbat vbat 0 1.62\n"} $tc_text] $line_text $report_text] "TC deck"]
    lappend res [naming [brief::compare_vbat $figs $tame::comp::line_vbat $tame::refcore::line_vbat $su_text $tc_text \
        [string map {"alter vbat dc=1.98" "alter vbat dc=1.9"} $line_text] $report_text] "line deck"]
    set res
} -result {1 1 1 1 1 1 1}

# ---------------------------------------------------------------- the chain

set mc [tame::comp::mc_decks [file join $bdir mc] $stubcomp 2 1]
set fixed_text [slurp [lindex [dict get $mc fixed] 0 0]]
set comp_text [slurp [lindex [dict get $mc netlist] 0 0]]

test brief-chain {the chain: the brief's stages of its cell, the uncompensated chain at its supply, the compensated one on the compensator} -body {
    brief::compare_chain $figs $tame::chain::stages $tame::chain::cell [tame::chain::subckt] $fixed_text $comp_text
} -result {}

test brief-chain-faults {stages, cell or supply of the brief moved, or the chain one stage short: each reported} -body {
    set res {}
    set b [brief::figures [changed $brief_text "100-stage" "200-stage"]]
    lappend res [naming [brief::compare_chain $b $tame::chain::stages $tame::chain::cell [tame::chain::subckt] $fixed_text $comp_text] "stages"]
    set b [brief::figures [changed $brief_text "sky130_fd_sc_hd__inv_1 chain" "sky130_fd_sc_hd__inv_2 chain"]]
    lappend res [naming [brief::compare_chain $b $tame::chain::stages $tame::chain::cell [tame::chain::subckt] $fixed_text $comp_text] "cell"]
    set b [brief::figures [changed $brief_text "chain at 0.9 V" "chain at 0.8 V"]]
    lappend res [naming [brief::compare_chain $b $tame::chain::stages $tame::chain::cell [tame::chain::subckt] $fixed_text $comp_text] "uncompensated chain"]
    set short [join [lrange [split [tame::chain::subckt] \n] 0 end-3] \n]
    lappend res [naming [brief::compare_chain $figs $tame::chain::stages $tame::chain::cell $short $fixed_text $comp_text] "subcircuit holds"]
    lappend res [naming [brief::compare_chain $figs $tame::chain::stages $tame::chain::cell [tame::chain::subckt] $fixed_text \
        [string map {"xchain in vpwrc vpb 0 tame_chain" "xchain in vpwrc vpwrc 0 tame_chain"} $comp_text]] "compensated deck"]
    set res
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- Monte Carlo

# The short form's least, from issue 13 (the brief asks "a short fixed-seed
# Monte Carlo" and gives no number); the long form's, as the README states it.
set mc_short_min 10
regexp "\u2265 (\[0-9\]+) dies" [slurp [tame::path README.md]] -> mc_long_min
set s [tame::check::run -blocks __brief_none__ -quiet 1]
set l [tame::check::run -long 1 -blocks __brief_none__ -quiet 1]
set run_short [list [dict get $s dies] [dict get $s seed]]
set run_long [list [dict get $l dies] [dict get $l seed]]
set comp [list $tame::comp::dies_short $tame::comp::dies_long $tame::comp::seeds]
set cli [list [dict get [cli::check_options {}] -dies] [dict get [cli::check_options {-long}] -dies] \
    [dict get [cli::mc_options [list [tame::path blocks ref_amp]]] -dies]]
set makefile [slurp [tame::path Makefile]]
set rows_text [slurp [tame::path tests rows.test]]

test brief-mc {the Monte Carlo: fixed seed, >= 10 dies in the short form (CI, make check, tame check), >= the README's 100 in the long form (make signoff, tame check -long)} -body {
    list [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp $cli $makefile $rows_text] $mc_long_min
} -result {{} 100}

test brief-mc-faults {too few dies anywhere, a Makefile target without the Monte Carlo, a seed that is not fixed: each reported} -body {
    set res {}
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min {5 1} $run_long $comp $cli $makefile $rows_text] "short form runs 5"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short {40 1} $comp $cli $makefile $rows_text] "long form runs 40"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short {100 2} $comp $cli $makefile $rows_text] "seed"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long [list 10 50 {1 2}] $cli $makefile $rows_text] "compensator's own dies"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long [list 10 100 {1 1}] $cli $makefile $rows_text] "fewer than two"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp $cli \
        [changed $makefile "\$(TAME) check -long" "\$(TAME) check -long -dies 20"] $rows_text] "signoff runs 20"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp $cli \
        [changed $makefile "\t\$(TAME) check\n" "\t\$(TAME) check -mc 0\n"] $rows_text] "no Monte Carlo"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp $cli $makefile \
        [changed $rows_text "tame::check::run -quiet 1" "tame::check::run -dies 3 -quiet 1"]] "CI's check runs 3"]
    lappend res [naming [brief::compare_mc [brief::figures [changed $brief_text "short fixed-seed" "short"]] \
        $mc_short_min $mc_long_min $run_short $run_long $comp $cli $makefile $rows_text] "fixed-seed"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp {{} 30 20} $makefile $rows_text] "tame check -long hands over 30"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp {{} {} 4} $makefile $rows_text] "tame mc runs 4"]
    lappend res [naming [brief::compare_mc $figs $mc_short_min $mc_long_min $run_short $run_long $comp $cli \
        [changed $makefile "\$(TAME) check -long" "\$(TAME) check"] $rows_text] "not the long form"]
    set res
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
