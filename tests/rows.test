# Every row of the specification table in its short form, in one check run
# of every block and the compensator (tame::check::run): the amplifiers at
# the short form's five points and over 10 dies, the compensator's rows
# (tame/compensator.tcl: chain delay over five temperatures at every corner,
# line at tt, ss and sf -20 C, VDD range, a 10-die
# fixed-seed Monte Carlo against the uncompensated chain on the same dies,
# start-up with 1 us and 1 ms ramps). Each result is held against the list of figures not yet
# met (specs/unmet.tcl): a FAIL or NOT RUN must be listed, a listed row must
# still fail, so the list cannot go stale. The compensator's figures (TC at
# every corner, VDD range, current, line, forward bias, start-up time) are
# held against an independent bench (tests/indep_tc.tcl), live and as the
# README and docs/signoff/compensator.md publish them, and so is the sigma
# ratio (indep::sigma, on the same dies). Then the planted faults: the two
# issue 5 asks CI to catch and the sigma row's (issue 14). The long form is `make signoff`
# (docs/signoff/*.md).
source [file join [file dirname [info script]] common.tcl]

set fdir [file join $::scratch rows]
file delete -force $fdir
file mkdir $fdir

# The short form of every row, on the netlists as they stand.
set res [tame::check::run -quiet 1 -benchroot [file join $fdir bench]]
set text [dict get $res text]
tame::write_atomic [file join $fdir check.txt] $text\n
set stale [tame::unmet::stale $res]
set listed [lmap r [tame::unmet::read] {tame::unmet::label $r}]

test rows-covered {the run covered every block of the release} -body {
    lsort [dict get $res covered]
} -result [lsort [tame::release::blocks]]

test rows-unmet {every FAIL and NOT RUN is in specs/unmet.tcl, and every row listed there still fails} -body {
    dict get $stale problems
} -result {}

test rows-unmet-judged {every row of specs/unmet.tcl was judged by this run or by the views} -body {
    lmap l $listed {expr {$l in [dict get $stale judged] ? [continue] : $l}}
} -result {}

test rows-amps-points {every amplifier row was measured at every short-form point and over the dies} -body {
    set want [concat [lmap p [tame::bench::ci_points] {join $p /}] mc]
    set bad {}
    dict for {name b} [dict get $res blocks] {
        foreach r [dict get $b rows] {
            set got [dict keys [dict get $r results]]
            if {[lsort $got] ne [lsort $want] && "[dict get $r id]/$name/-" ni $listed} {
                lappend bad "[dict get $r id]/$name: $got"
            }
        }
    }
    set bad
} -result {}

# Each compensator row: measured, and PASS unless the list names where it fails.
foreach r [dict get $res comp] {
    set id [dict get $r id]
    test comp-row-$id "compensator row $id is measured, and PASSes where the list does not say otherwise" -body {
        set where [lmap l $listed {expr {[string match "$id/compensator/*" $l] ? [lindex [split $l /] 2] : [continue]}}]
        set fails [lmap {p x} [dict get $r points] {expr {[lindex $x 1] eq "FAIL" ? $p : [continue]}}]
        if {[dict get $r result] eq "NOT RUN"} { set fails - }
        list [expr {[dict get $r result] eq "PASS" || [llength $where]}] [lsort $fails] \
             [expr {[dict get $r result] eq "NOT RUN" || [string is double -strict [dict get $r value]]}]
    } -result [list 1 [lsort [lmap l $listed {expr {[string match "$id/compensator/*" $l] ? [lindex [split $l /] 2] : [continue]}}]] 1]
}

test rows-tc-every-corner {the TC row is judged at every corner; its figure is the worst, tt printed beside it} -body {
    set r [lsearch -inline -index 1 [lmap r [dict get $res comp] {list x [dict get $r id] $r}] chain_tc]
    set r [lindex $r 2]
    set pts [dict get $r points]
    set worst [tcl::mathfunc::max {*}[lmap {p x} $pts {lindex $x 0}]]
    list [lsort [dict keys $pts]] [expr {[dict get $r value] == $worst}] \
         [regexp -line {^\s+worst at \w+; tt [0-9.]+ %/\u00b0C; 5 temps; } $text]
} -result [list [lsort [tame::pdk::corners]] 1 1]

# The TC row's figures against an independent bench (tests/indep_tc.tcl:
# physical start-up instead of the operating-point search, the chain on the
# other edge and window, on fixed supplies), on the netlist the check ran.
# Measured (2026-12-16): tool 0.082 / 0.494 / 0.054 / 0.106 / 0.778, bench
# 0.090 / 0.509 / 0.056 / 0.111 / 0.799 %/C at tt ff ss sf fs. Its delays
# are 3-5 % shorter, most at the hot end: its supplies are ideal, where the
# tool's droop with the regulator as the edge runs (fs -20 C, VBAT 1.62 V:
# the tool's bench on the same fixed supplies gives 801.3 ps, this one
# 801.2 ps, the tool's on the compensator 821.6 ps); not the edge or the
# window. 15 % + 0.005 %/C catches a factor of 2 at every corner (tt: 0.082
# against 0.164).
source [file join [file dirname [info script]] indep_tc.tcl]
proc table_row {id} {
    foreach r [tame::check::table] { if {[dict get $r id] eq $id} { return $r } }
    error "no row $id"
}
# One run of the independent bench for every figure below: the TC's runs
# and the others' (indep::measure); $ind is the TC's part.
set meas [indep::measure [tame::pdk::corners] [file join $fdir indep] [file join $fdir bench compensator compensator.spice]]
set ind [dict get $meas tc]
set tcrow [lindex [lsearch -inline -index 1 [lmap r [dict get $res comp] {list x [dict get $r id] $r}] chain_tc] 2]
proc near {a b} { expr {abs($a - $b) <= 0.15 * max(abs($a), abs($b)) + 0.005} }

test rows-tc-near-edge {the agreement gate: just inside passes, just past fails, a factor of 2 fails at every corner's figure} -body {
    # b above a: tolerance 0.15 b + 0.005, so b = (a + 0.005) / 0.85 is the edge
    set a 0.1
    set edge [expr {($a + 0.005) / 0.85}]
    set out [list [near $a [expr {$edge * 0.9999}]] [near $a [expr {$edge * 1.0001}]]]
    foreach c [tame::pdk::corners] {
        set v [lindex [dict get $tcrow points $c] 0]
        lappend out [near $v [expr {2 * $v}]] [near $v [expr {$v / 2}]]
    }
    list {*}[lrange $out 0 1] [lsort -unique [lrange $out 2 end]]
} -result {1 0 0}

test rows-tc-independent {the TC of every corner agrees with an independent bench, and so does its verdict} -body {
    set bad {}
    set lim [dict get [table_row chain_tc] limit]
    foreach c [tame::pdk::corners] {
        set a [lindex [dict get $tcrow points $c] 0]
        set b [dict get $ind $c tc]
        if {![near $a $b] || (($a > $lim) != ($b > $lim))} { lappend bad [format "%s: %.4f against %.4f" $c $a $b] }
    }
    set bad
} -result {}

test rows-tc-independent-worst {the row's figure is the independent bench's worst corner, not another} -body {
    set worst [lindex [lsort -real -stride 2 -index 1 [concat {*}[lmap {c x} $ind {list $c [dict get $x tc]}]]] end-1]
    list [near [dict get $tcrow value] [dict get $ind $worst tc]] [string match "worst at $worst;*" [dict get $tcrow note]]
} -result {1 1}

test rows-tc-independent-supplies {the chain bench's VDD and VNW, from its operating-point search, are the physical start-up's to 2 mV} -body {
    set bad {}
    set seen {}
    foreach deck [lsearch -all -inline -regexp $tame::comp::last_decks {chain_\d+_\w+\.sp$}] {
        set r [tame::chain::results $deck]
        regexp {chain_\d+_(\w+)\.sp$} $deck -> c
        if {[dict size [dict get $r vdd]] != [llength $indep::temps]} continue
        foreach i [lsort -integer [lmap k [dict keys [dict get $r vdd]] {lindex $k 0}]] s [dict get $ind $c supplies] {
            lassign $s vdd vnw
            set dv [expr {abs([dict get $r vdd [list $i 0 0]] - $vdd)}]
            set dw [expr {abs([dict get $r vpb [list $i 0 0]] - $vnw)}]
            if {$dv > 2e-3 || $dw > 2e-3} { lappend bad [format "%s t%d: VDD %.1f mV, VNW %.1f mV apart" $c $i [expr {$dv * 1e3}] [expr {$dw * 1e3}]] }
        }
        lappend seen $c
    }
    list $bad [lsort $seen]
} -result [list {} [lsort [tame::pdk::corners]]]

# Every other figure of the compensator's rows against the same independent
# bench (tests/indep_tc.tcl, indep::figures: physical start-ups, the line
# timed on the compensator's own VDD from their end states, the start-up
# waveforms read here), at the short form's points: the tool's live figures
# from the check run above (its value and the point its note names), then
# the published ones, parsed from the README's compensator paragraphs and
# the long form's report. The sigma/mu ratio has its own independent bench
# below (indep::sigma); the area is NOT RUN (nothing is drawn).
# Measured (2026-12-16, tool / independent): VDD min 813.25 / 813.25 mV
# (ff 80 C), max 1.08617 / 1.08617 V (sf -20 C), current 258.377 / 258.377 uA
# (ff 80 C), line 1.666 / 1.650 %/V (fs -20 C; tt -20 C 1.413 / 1.482, ff
# 80 C 0.906 / 0.932), forward bias 142.33 / 142.32 mV (ss -20 C, 1 us
# ramp), start-up 10.684 / 10.683 us (ff 80 C, 1 us ramp).
set indf [indep::figures $meas]

# Tolerances, figure -> {relative absolute}. Each catches a factor of 2, the
# other extreme (min for max) and any other point of today's (test
# rows-indep-gate), and is far above what the benches disagree by:
#   VDD      2 mV: the two agree to 1 uV (the same steady state, reached two
#            ways); the nearest other point is 6 mV off (ff 55 C for the min)
#   current  0.3 %: they agree to 1e-6 (the battery's current averaged with
#            no chain, against a point value less the chain's); the nearest
#            other point is 0.6 % off (fs 80 C)
#   line     8 %: a difference of delays 0.6 % apart, timed on another edge
#            and window: they agree to 3 % at every point since both time
#            it at 25 ps (ss -20 C: 0.821 against 0.800 %/V); the points
#            themselves lie within 8 % of each other, so the line is held
#            point by point (rows-indep-line-points)
#   forward bias, start-up time  3 %: the same transients at other steps,
#            read from the waveforms: they agree to 0.1 %; the next points
#            are 28 % off
# A published figure is allowed its rounding besides (half its last digit).
set itol [dict create vdd_dig_min {0 2e-3} vdd_dig_max {0 2e-3} iq {0.003 0} \
    line_pct_per_v {0.08 0} nwell_fwd_bias {0.03 0} startup_time {0.03 0}]
proc iagree {fig a b {ulp 0}} {
    if {$a == Inf || $b == Inf} { return [expr {$a == $b}] }
    lassign [dict get $::itol $fig] r ab
    expr {abs($a - $b) <= $r * max(abs($a), abs($b)) + $ab + $ulp}
}
set ifigs [dict keys $itol]
# figures held point by point, as their points are closer than the tolerance
set pointwise {line_pct_per_v}
# min: lower is worse (the VDD floor); the others: higher is worse
proc isense {fig} { expr {$fig eq "vdd_dig_min" ? "min" : "max"} }

# The tool's compensator row of a figure.
proc comp_fig {fig} {
    foreach r [dict get $::res comp] { if {[dict get $r figure] eq $fig} { return $r } }
    error "no compensator row with figure $fig"
}
# The point a note names, as indep::figures names its points: "at ff/80",
# "at ff/80, chain excluded", "worst VPWR - VPB at ss/-20 ramp 1u", "steady,
# at ss/-20", "after the ramp, at ff/80 ramp 1u"; "" when none.
proc note_point {note} {
    if {![regexp {at (\w+/-?\d+(?: ramp \w+)?)} $note -> p]} { return "" }
    if {[string match "steady*" $note]} { set p "steady, at $p" }
    return $p
}
# A point without its battery: the line's other batteries are the same point.
proc ibase {p} { regsub { VBAT \S+$} $p "" }
# The independent bench's values of a figure at a point (any battery).
proc ind_at {fig p} {
    set out {}
    foreach {k v} [dict get $::indf $fig all] { if {[ibase $k] eq $p} { lappend out $v } }
    return $out
}

test rows-indep-points {the independent bench's points are the short form's: TC temperatures, line points and batteries, start-up points and ramps} -body {
    set su {}
    foreach s $tame::comp::short_startup { lassign $s c t rs; foreach r $rs { lappend su [list $c $t $r] } }
    list [expr {$indep::temps eq $tame::comp::tc_temps}] [expr {$indep::line_points eq $tame::comp::line_short}] \
        [expr {[lsort -real [concat $indep::line_vbat $indep::vbat_nom]] eq [lsort -real $tame::comp::line_vbat]}] \
        [expr {[lsort $indep::ramp_points] eq [lsort $su]}] [expr {$indep::after > $tame::comp::startup_limit}]
} -result {1 1 1 1 1}

test rows-indep-gate {each figure's tolerance: just inside passes, just past fails; a factor of 2, the other extreme and every other point fail} -body {
    lassign [dict get $itol iq] r
    set out [list [iagree iq 1.0 [expr {0.9999 / (1 - $r)}]] [iagree iq 1.0 [expr {1.0001 / (1 - $r)}]] \
        [iagree vdd_dig_min 1.0 1.0019] [iagree vdd_dig_min 1.0 1.0021]]
    set bad {}
    foreach fig $ifigs {
        set w [dict get $indf $fig value]
        set at [ibase [dict get $indf $fig at]]
        if {[iagree $fig $w [expr {2 * $w}]] || [iagree $fig $w [expr {$w / 2}]]} { lappend bad "$fig: a factor of 2" }
        set vals [lsort -real [dict values [dict get $indf $fig all]]]
        set other [expr {[isense $fig] eq "min" ? [lindex $vals end] : [lindex $vals 0]}]
        if {[iagree $fig $w $other]} { lappend bad "$fig: the other extreme $other" }
        # the line's points lie within its tolerance of each other (ss and
        # sf -20 C: 0.80 and 0.74 %/V on this bench), so no
        # tolerance wide enough for two benches' disagreement tells them
        # apart: the line is held point by point instead (rows-indep-line-points)
        if {$fig in $pointwise} continue
        foreach {k v} [dict get $indf $fig all] {
            if {[ibase $k] ne $at && [iagree $fig $w $v]} { lappend bad "$fig: $k ($v) passes for $at ($w)" }
        }
    }
    lappend out $bad
} -result {1 0 1 0 {}}

# The tool's line at each of its short-form points, from the check run's
# line decks (the decks with three batteries; corner and temperature from
# the deck's title line): point -> %/V.
proc tool_line_points {} {
    set out [dict create]
    foreach deck [lsearch -all -inline -regexp $tame::comp::last_decks {chain_\d+_\w+\.sp$}] {
        set head [lindex [split [slurp $deck] \n] 0]
        if {![regexp {corner (\w+), compensated, (\S+) C, VBAT (\S+) V} $head -> c temps vbats]} continue
        set vbats [split $vbats /]
        if {[llength $vbats] != 3} continue
        set r [tame::chain::results $deck]
        set ti 0
        foreach t [split $temps /] {
            lassign [lmap bi {0 1 2} {dict get $r dly [list $ti 0 $bi]}] lo mid hi
            dict set out $c/$t [expr {100.0 * abs($hi - $lo) / $mid / ([lindex $vbats end] - [lindex $vbats 0])}]
            incr ti
        }
    }
    return $out
}

test rows-indep-line-points {the line at every short-form point: the tool's and the independent bench's agree within the line's tolerance} -body {
    set tl [tool_line_points]
    set bad {}
    foreach p $tame::comp::line_short {
        set k [join $p /]
        if {![dict exists $tl $k]} { lappend bad "$k: the tool's line decks have no such point"; continue }
        set a [dict get $tl $k]
        set b [ind_at line_pct_per_v $k]
        if {[llength $b] != 1 || ![iagree line_pct_per_v $a $b]} { lappend bad [format "%s: tool %.3f, independent %s" $k $a $b] }
    }
    set bad
} -result {}

test rows-indep-line-state {each line timing deck's operating point is the state its start-up ended in, to 20 uV} -body {
    set bad {}
    dict for {p byv} [dict get $meas line] {
        dict for {vb x} $byv {
            foreach k {vdd vnw} {
                set d [expr {abs([dict get $x ${k}_op] - [dict get $x $k])}]
                if {$d > 20e-6} { lappend bad [format "%s %s V %s: %.1f uV" $p $vb $k [expr {$d * 1e6}]] }
            }
        }
    }
    list [lsort [dict keys [dict get $meas line]]] $bad
} -result [list [lsort [lmap p $tame::comp::line_short {join $p /}]] {}]

foreach fig $ifigs {
    test rows-indep-$fig "the tool's $fig is the independent bench's worst, at the point its note names" -body {
        set r [comp_fig $fig]
        set a [dict get $r value]
        if {![string is double -strict $a]} { return "the tool measured no $fig: [dict get $r result], [dict get $r note]" }
        set b [dict get $indf $fig value]
        set p [note_point [dict get $r note]]
        set here [ind_at $fig $p]
        set bad {}
        if {![iagree $fig $a $b]} { lappend bad "tool $a, independent $b at [dict get $indf $fig at]" }
        if {![llength $here]} {
            lappend bad "the tool's point '$p' ([dict get $r note]) is none of the independent bench's"
        } elseif {![llength [lmap v $here {expr {[iagree $fig $a $v] ? 1 : [continue]}}]]} {
            lappend bad "at $p the independent bench has [join $here /], the tool $a"
        }
        set bad
    } -result {}
}

# ---- the sigma row against the independent bench (tests/indep_tc.tcl,
# indep::sigma): the short form's dies, the same draws and mismatch seeds,
# each die started physically (150 us, no operating-point search) and its
# chain timed on the other edge and window on the compensator's supplies
# held still, the uncompensated one at 0.9 V on the same chain. Measured
# (seed 1, ten dies, 2026-12-17): ratio tool 0.195, bench 0.182 (7 %);
# per die, the bench's compensated delays are 2.4-5.1 % shorter (the tool's
# chain is driven by the compensator, whose VDD droops 2.5-3 mV as the edge
# runs, more on some dies than others: that spread is the 7 %), its
# uncompensated ones within 2 % (another window of stages). 10 % catches a
# factor of 2, the ratio's inverse and 1 (the compensator doing nothing).
set sseed [lindex $tame::comp::seeds 0]
set sdet [dict get [comp_fig sigma_ratio] detail $sseed]
set isig [indep::sigma [tame::mc::dies [dict get $sdet n] $sseed] $sseed [file join $fdir indep_sigma] \
    [file join $fdir bench compensator compensator.spice]]
proc sagree {a b {ulp 0}} { expr {abs($a - $b) <= 0.10 * max(abs($a), abs($b)) + $ulp} }

test rows-indep-sigma-gate {the sigma ratio's tolerance: just inside passes, just past fails; a factor of 2, the inverse and 1 fail} -body {
    set r [dict get $isig ratio]
    list [sagree 1.0 0.9001] [sagree 1.0 0.8999] [sagree $r [expr {2 * $r}]] [sagree $r [expr {$r / 2}]] \
         [sagree $r [expr {1.0 / $r}]] [sagree $r 1.0]
} -result {1 0 0 0 0 0}

test rows-indep-sigma {the tool's sigma ratio on the short form's dies is the independent bench's; die by die, the same spread} -body {
    set bad {}
    set a [dict get [comp_fig sigma_ratio] value]
    set b [dict get $isig ratio]
    if {![sagree $a $b]} { lappend bad [format "ratio: tool %.4f, independent %.4f" $a $b] }
    # die by die: the compensated delays differ by the droop factor (within
    # 2 % of its mean over the dies), the uncompensated ones by less than 3 %
    set q [lmap x [dict get $sdet delays_comp] y [dict get $isig comp] {expr {$x / $y}}]
    set qm [tame::chain::mean $q]
    foreach x $q k [lsearch -all $q *] {
        if {abs($x / $qm - 1) > 0.02} { lappend bad [format "die %d: compensated %.4f of the others' %.4f" $k $x $qm] }
    }
    foreach x [dict get $sdet delays_fixed] y [dict get $isig fixed] k [lsearch -all $q *] {
        if {abs($x / $y - 1) > 0.03} { lappend bad [format "die %d: uncompensated %.1f against %.1f ps" $k [expr {$x * 1e12}] [expr {$y * 1e12}]] }
    }
    if {$qm < 1.0 || $qm > 1.06} { lappend bad [format "the droop factor %.4f is not the 1.03-1.04 measured" $qm] }
    set bad
} -result {}

test rows-indep-sigma-settled {the independent start-ups had settled: VDD still within 20 uV over their last 50 us} -body {
    lmap d [dict get $isig drift] k [lsearch -all [dict get $isig drift] *] {expr {abs($d) > 20e-6 ? "die $k: $d V" : [continue]}}
} -result {}

# The long form's delays (docs/signoff/compensator_mc.txt, written with its
# report): every seed of tame::comp::seeds with the long form's dies, the
# report's ratios and intervals recomputed from them, and its first dies of
# the first seed the short form's (the same dies, draws, mismatch seeds and
# netlist: a report left behind by a changed circuit fails here), so the
# long form is tied die by die to the independent bench above.
proc long_mc {} {
    set f [file join $::root docs signoff compensator_mc.txt]
    set out [dict create]
    foreach line [split [slurp $f] \n] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        lassign $line seed k fx cp
        dict lappend out $seed [list $k $fx $cp]
    }
    return $out
}

test rows-sigma-long-data {the long form's delays: every seed, the long form's dies, in order} -body {
    set m [long_mc]
    list [lsort -integer [dict keys $m]] [lsort -unique [lmap {s l} $m {llength $l}]] \
         [lsort -unique [lmap {s l} $m {expr {[lmap x $l {lindex $x 0}] eq [lsearch -all $l *]}}]]
} -result [list [lsort -integer $tame::comp::seeds] $tame::comp::dies_long 1]

test rows-sigma-long-recomputed {the report's ratio, sigmas and interval per seed are the long form's delays' own} -body {
    set rep [slurp [file join $::root docs signoff compensator.md]]
    set bad {}
    dict for {seed l} [long_mc] {
        set dies [tame::mc::dies [llength $l] $seed]
        set r [tame::comp::mc_seed_figures [lmap x $l {lindex $x 1}] [lmap x $l {lindex $x 2}] $dies]
        set row [format "| %d | %d | %.1f / %.1f ps | %.3f | %.3f | %.3f | %.3f..%.3f |" $seed [llength $l] \
            [expr {[dict get $r mean_fixed] * 1e12}] [expr {[dict get $r mean_comp] * 1e12}] \
            [dict get $r fixed] [dict get $r comp] [dict get $r ratio] [dict get $r lo] [dict get $r hi]]
        if {[string first $row $rep] < 0} { lappend bad "seed $seed: the report has no row '$row'" }
    }
    set bad
} -result {}

test rows-sigma-long-short {the long form's first dies are the short form's, to 1e-4: one method, one netlist} -body {
    set l [lrange [dict get [long_mc] $sseed] 0 [expr {[dict get $sdet n] - 1}]]
    set bad {}
    foreach x $l f [dict get $sdet delays_fixed] c [dict get $sdet delays_comp] {
        lassign $x k lf lc
        if {abs($lf / $f - 1) > 1e-4 || abs($lc / $c - 1) > 1e-4} {
            lappend bad [format "die %d: long %.2f / %.2f ps, short %.2f / %.2f ps" $k [expr {$lf * 1e12}] [expr {$lc * 1e12}] [expr {$f * 1e12}] [expr {$c * 1e12}]]
        }
    }
    set bad
} -result {}

# ---- the published figures, parsed from their text (never typed here)

# A printed number in a unit: {value half-of-its-last-digit}, SI.
proc pub_num {s {scale 1.0}} {
    set d [expr {[regexp {\.(\d+)$} $s -> f] ? [string length $f] : 0}]
    list [expr {$s * $scale}] [expr {0.5 * 10.0 ** (-$d) * $scale}]
}
# A report's measured column ("258.4 uA", "1.087 V", "0.7783 %/\u00b0C").
proc pub_measured {s} {
    if {![regexp {^([0-9]+(?:\.[0-9]+)?) (\S+)$} [string trim $s] -> x u]} { return {} }
    set k [dict create uA 1e-6 mA 1e-3 A 1.0 mV 1e-3 V 1.0 us 1e-6 ms 1e-3 s 1.0 %/V 1.0 "%/\u00b0C" 1.0]
    if {![dict exists $k $u]} { error "unknown unit '$u' in '$s'" }
    pub_num $x [dict get $k $u]
}
# "(fs \u221220 \u00b0C" -> fs/-20
proc pub_point {c t} { return $c/[string map [list \u2212 -] $t] }
# The README's paragraph that starts with prefix.
proc readme_para {prefix} {
    foreach line [split [tame::slurp [file join $::root README.md]] \n] {
        if {[string first $prefix $line] == 0} { return $line }
    }
    error "README.md: no paragraph '$prefix'"
}
# The compensator figures of a README paragraph: figure -> {value ulp point}
# (point "" when the paragraph names none); tc_pct_per_c -> corner -> value.
proc readme_figures {para} {
    set mu {[\u00b5\u03bc]}
    set tmp {(\w+) ([\u2212-]?[0-9]+) \u00b0C}
    set out [dict create]
    if {[regexp "VDD (\[0-9.\]+)\u2013(\[0-9.\]+) V" $para -> lo hi]} {
        dict set out vdd_dig_min [concat [pub_num $lo] {{}}]
        dict set out vdd_dig_max [concat [pub_num $hi] {{}}]
    }
    if {[regexp "(\[0-9.\]+) ${mu}A from 1\\.8 V" $para -> x]} {
        dict set out iq [concat [pub_num $x 1e-6] {{}}]
    } elseif {[regexp "(\[0-9.\]+) ${mu}A \\($tmp\\)" $para -> x c t]} {
        dict set out iq [concat [pub_num $x 1e-6] [list [pub_point $c $t]]]
    }
    if {[regexp "line (\[0-9.\]+) %/V \\($tmp\\)" $para -> x c t]} {
        dict set out line_pct_per_v [concat [pub_num $x] [list [pub_point $c $t]]]
    }
    if {[regexp "forward bias \u2264 (\[0-9.\]+) V \\($tmp, (\[0-9\]+) ${mu}s ramp\\)" $para -> x c t r]} {
        dict set out nwell_fwd_bias [concat [pub_num $x] [list "[pub_point $c $t] ramp ${r}u"]]
    } elseif {[regexp "forward bias \u2264 (\[0-9.\]+) V" $para -> x]} {
        dict set out nwell_fwd_bias [concat [pub_num $x] {{}}]
    }
    if {[regexp "settled (\[0-9.\]+) ${mu}s after the ramp" $para -> x]} {
        dict set out startup_time [concat [pub_num $x 1e-6] {{}}]
    }
    if {[regexp "TC (\[0-9.\]+) %/\u00b0C at its worst corner \\((\\w+); (\[^)\]*) %/\u00b0C\\)" $para -> w wc rest]} {
        set tc [dict create $wc $w]
        foreach {c v} [regsub -all {,} $rest { }] { dict set tc $c $v }
        dict set out tc_pct_per_c $tc
    }
    return $out
}
# The long form's report: figure -> {value ulp where}, the TC row's corners
# (from its note) as tc_pct_per_c -> corner -> value.
proc report_figures {} {
    set f [file join $::root docs signoff compensator.md]
    set out [dict create]
    foreach line [split [tame::slurp $f] \n] {
        set cols [lmap c [split $line |] {string trim $c}]
        if {[llength $cols] < 8 || ![regexp {^[a-z_]+$} [lindex $cols 1]]} continue
        lassign $cols - id fig - - measured where
        set v [pub_measured $measured]
        if {![llength $v]} continue
        dict set out $fig [concat $v [list $where]]
        if {$fig eq "tc_pct_per_c"} {
            set tc [dict create]
            foreach {c x} [regsub -all {,} [lindex [split $where \;] end] { }] { dict set tc $c $x }
            dict set out tc_corners $tc
        }
    }
    return $out
}

# The README's sigma figures: the short form's against the independent
# bench above, the long form's against the long form's own delays.
proc readme_sigma_short {} {
    set para [readme_para "Short form, measured"]
    if {![regexp "\u03c3/\u03bc ratio (\[0-9\]+\\.\[0-9\]+)" $para -> x]} { error "README: no short-form \u03c3/\u03bc ratio" }
    return $x
}
proc readme_sigma_long {} {
    set para [readme_para "Long form (`make signoff`"]
    if {![regexp "\u03c3/\u03bc ratio (\[0-9\]+\\.\[0-9\]+) and (\[0-9\]+\\.\[0-9\]+) at seeds (\\d+) and (\\d+)" $para -> a b sa sb]} {
        error "README: no long-form \u03c3/\u03bc ratio 'X and Y at seeds S and T'"
    }
    return [dict create $sa $a $sb $b]
}

test rows-sigma-readme {the README's sigma ratios: the short form's is the independent bench's, the long form's each seed's own} -body {
    set bad {}
    set x [readme_sigma_short]
    lassign [pub_num $x] v ulp
    if {![sagree $v [dict get $isig ratio] $ulp]} { lappend bad [format "short: README %s, independent %.4f" $x [dict get $isig ratio]] }
    dict for {seed v} [readme_sigma_long] {
        if {![dict exists [long_mc] $seed]} { lappend bad "long: seed $seed is not the long form's"; continue }
        set l [dict get [long_mc] $seed]
        set r [tame::comp::mc_seed_figures [lmap y $l {lindex $y 1}] [lmap y $l {lindex $y 2}] [tame::mc::dies [llength $l] $seed]]
        lassign [pub_num $v] w ulp
        if {abs($w - [dict get $r ratio]) > $ulp} { lappend bad [format "long seed %d: README %s, delays %.4f" $seed $v [dict get $r ratio]] }
    }
    set bad
} -result {}

# A short-form figure as printed agrees with the independent bench's worst;
# where it names a point, the bench's value there agrees too.
test rows-indep-readme-short {the README's short-form figures are the independent bench's, at the points they name} -body {
    set pub [readme_figures [readme_para "Short form, measured"]]
    set bad {}
    foreach fig [concat $ifigs tc_pct_per_c] {
        if {![dict exists $pub $fig]} { lappend bad "$fig: not found in the paragraph"; continue }
    }
    foreach fig $ifigs {
        if {![dict exists $pub $fig]} continue
        lassign [dict get $pub $fig] v ulp p
        set w [dict get $indf $fig value]
        if {![iagree $fig $v $w $ulp]} { lappend bad "$fig: README $v, independent $w at [dict get $indf $fig at]" }
        if {$p ne "" && ![llength [lmap x [ind_at $fig $p] {expr {[iagree $fig $v $x $ulp] ? 1 : [continue]}}]]} {
            lappend bad "$fig: README names $p, where the independent bench has [join [ind_at $fig $p] /]"
        }
    }
    if {[dict exists $pub tc_pct_per_c]} {
        set tc [dict get $pub tc_pct_per_c]
        if {[lsort [dict keys $tc]] ne [lsort [tame::pdk::corners]]} { lappend bad "TC: README gives corners [dict keys $tc]" }
        dict for {c v} $tc {
            if {![dict exists $ind $c] || ![near $v [dict get $ind $c tc]]} {
                lappend bad "TC $c: README $v, independent [expr {[dict exists $ind $c] ? [format %.4f [dict get $ind $c tc]] : "-"}]"
            }
        }
    }
    set bad
} -result {}

# A long-form figure covers more points than these: it must be no better
# than the independent bench's worst (within the tolerance), and where it
# names one of the bench's points, agree with the bench there.
proc long_check {src fig v ulp p} {
    set w [dict get $::indf $fig value]
    set bad {}
    set worse [expr {[isense $fig] eq "min" ? $v <= $w : $v >= $w}]
    if {!$worse && ![iagree $fig $v $w $ulp]} {
        lappend bad "$fig: $src $v is better than the independent worst $w at [dict get $::indf $fig at]"
    }
    set here [ind_at $fig $p]
    if {$p ne "" && [llength $here] && ![llength [lmap x $here {expr {[iagree $fig $v $x $ulp] ? 1 : [continue]}}]]} {
        lappend bad "$fig: $src names $p, where the independent bench has [join $here /]"
    }
    return $bad
}

test rows-indep-signoff {the long form's report: every figure no better than the independent worst, the same where it names one of its points, the TC at every corner} -body {
    set pub [report_figures]
    set bad {}
    foreach fig $ifigs {
        if {![dict exists $pub $fig]} { lappend bad "$fig: no row in the report"; continue }
        lassign [dict get $pub $fig] v ulp where
        lappend bad {*}[long_check report $fig $v $ulp [note_point $where]]
    }
    if {![dict exists $pub tc_corners]} {
        lappend bad "TC: no row in the report"
    } else {
        # the TC decks are the same in both forms: every corner, five temperatures
        set tc [dict get $pub tc_corners]
        if {[lsort [dict keys $tc]] ne [lsort [tame::pdk::corners]]} { lappend bad "TC: the report gives corners [dict keys $tc]" }
        dict for {c v} $tc {
            if {![dict exists $ind $c] || ![near $v [dict get $ind $c tc]]} { lappend bad "TC $c: report $v" }
        }
        set worst [tcl::mathfunc::max {*}[lmap {c x} $ind {dict get $x tc}]]
        set v [lindex [dict get $pub tc_pct_per_c] 0]
        if {$v < $worst && ![near $v $worst]} { lappend bad "TC: report $v is better than the independent worst $worst" }
    }
    set bad
} -result {}

test rows-indep-readme-long {the README's long-form figures: no better than the independent worst, the same where they name one of its points} -body {
    set pub [readme_figures [readme_para "Long form (`make signoff`"]]
    set bad {}
    foreach fig $ifigs {
        if {![dict exists $pub $fig]} { lappend bad "$fig: not found in the paragraph"; continue }
        lassign [dict get $pub $fig] v ulp p
        lappend bad {*}[long_check README $fig $v $ulp $p]
    }
    set bad
} -result {}

# Planted faults (on copies of the parts): the row each must fail, judged by
# the table's own limit, while the clean netlist passes that row above.
proc fault_figures {kind benches} {
    set d [file join $::fdir $kind]
    set over [tame::comp::plant $kind $d]
    set nl [tame::comp::write [file join $d compensator.spice] $over]
    return [tame::comp::figures 0 -file $nl -benches $benches -dir [file join $d bench] -quiet 1]
}

test comp-fault-r1 {one R1 segment dropped: the TC row fails} -body {
    set f [fault_figures r1_drop tc]
    # the tt deck alone: the clean netlist passes there (the corners that
    # fail without a fault are in specs/unmet.tcl)
    set v [dict get $f tc_pct_per_c points tt]
    set clean [lindex [lsearch -inline -index 1 [lmap r [dict get $res comp] {list x [dict get $r id] $r}] chain_tc] 2]
    list [lindex [tame::check::judge [table_row chain_tc] $v] 0] [lindex [dict get $clean points tt] 1]
} -result {FAIL PASS}

test comp-fault-rep1 {one pfet replica (fed one unit) instead of eight: the sigma row fails} -body {
    # a single W = 1 um hvt replica carries 15 % sigma of current mismatch,
    # which the loop copies onto every cell (docs/hand-analysis.md section 6)
    set f [fault_figures rep1 mc]
    list [lindex [tame::check::judge [table_row chain_sigma] [dict get $f sigma_ratio value]] 0] \
        [regexp -line {^\s+chain_sigma\s.*\sPASS\s} $text]
} -result {FAIL 1}

test comp-fault-clamp {the well clamp removed: the forward-bias row fails} -body {
    # tt 27 C, 1 us ramp: without the clamp the well amplifier's sink holds
    # VPB ~0.9 V under VDD in steady state (blocks/compensator/loop.md)
    set f [fault_figures no_clamp startup1]
    set v [dict get $f nwell_fwd_bias value]
    list [lindex [tame::check::judge [table_row well_fwd_bias] $v] 0] [regexp -line {^\s+well_fwd_bias\s.*\sPASS\s} $text]
} -result {FAIL 1}

cleanupTests
