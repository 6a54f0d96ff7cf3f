source [file join [file dirname [info script]] common.tcl]
# Sign-off of the first usable product's blocks (issue 6, "done when"): the
# reference amplifier and the well buffer, tiled from their plans, are LVS-
# and DRC-clean and meet every figure after C and R+C extraction at the
# layout sign-off's CI points (tame::signoff::layout_points: tt 27, ss 80,
# ff -20, the dynamic worst corners; make signoff runs all 15). Both run at
# once, each through the one ngspice runner with half of TAME_JOBS, so that
# together they start no more ngspice than the cores allow.

# the blocks the release counts as signed off in CI (tame/release.tcl)
set blocks [tame::release::signed_off]
set jobs [expr {max(1, [tame::ngspice::cores] / [llength $blocks])}]
set chans {}
foreach b $blocks {
    set out [file join $::scratch signoff_$b.txt]
    set cmd [list env TAME_JOBS=$jobs tclsh [file join $::root bin tame] signoff $b -points layout -jobs $jobs 2>@1]
    dict set chans $b [list [open |$cmd r] [tame::open_text $out w]]
}
set status {}
dict for {b pair} $chans {
    lassign $pair ch f
    puts -nonewline $f [read $ch]
    close $f
    dict set status $b [expr {[catch {close $ch}] ? 1 : 0}]
}

# The figures that fail the re-simulation: {figure point variant} of every
# FAIL in its table (figure, point, limit, then one cell per variant).
proc resim_fails {text} {
    set out {}
    set variants {}
    foreach line [split $text \n] {
        if {[regexp {^figure\s+point\s+limit\s+(.*)$} $line -> vs]} { set variants $vs; continue }
        if {![regexp {^(\w+)\s+(\S+/\S+)\s+[<>]\S+\s+(.*)$} $line -> fig pt cells]} continue
        foreach {val verdict} $cells v $variants {
            if {$verdict eq "FAIL"} { lappend out [list $fig $pt $v] }
        }
    }
    return $out
}

foreach b $blocks {
    set text [slurp [file join $::scratch signoff_$b.txt]]
    set fails [resim_fails $text]
    test signoff-$b-exit "$b: tame signoff exits 0, or 1 with only figures the unmet list holds failing" -body {
        list [dict get $status $b] [expr {[llength $fails] ? 1 : 0}]
    } -result [list [expr {[llength [resim_fails $text]] ? 1 : 0}] [expr {[llength [resim_fails $text]] ? 1 : 0}]]
    test signoff-$b-listed "$b: every figure failing on the schematic, C or R+C netlist is in specs/unmet.tcl at its point" -body {
        lmap f $fails {
            lassign $f fig pt v
            expr {[tame::unmet::listed $b $fig $pt] ne "" ? [continue] : "$fig $pt $v"}
        }
    } -result {}
    test signoff-$b-lvs "$b: Netgen LVS matches uniquely with pins and sizes" -body {
        regexp {LVS\s+PASS\s+\(Final result: Circuits match uniquely\.\)} $text
    } -result 1
    test signoff-$b-drc "$b: Magic drc(full) and KLayout sky130A_mr both clean" -body {
        list [regexp {Magic DRC\s+PASS\s+\(0 errors} $text] [regexp {KLayout DRC\s+PASS\s+\(0 items} $text]
    } -result {1 1}
    test signoff-$b-figures "$b: the layout checks pass; the re-simulation fails only where the unmet list says" -body {
        # one RESULT line for the layout checks, one for the re-simulation;
        # every FAIL of the text is a re-simulation cell counted above, its
        # RESULT line or the command's one-line verdict
        set other [regexp -all -line {FAIL} [regsub -all -line {^(\w+\s+\S+/\S+\s+[<>]\S+\s+.*|RESULT FAIL|tame signoff: sign-off of \w+ FAILED .*)$} $text {}]]
        list [regexp -all {\d FAIL} $text] $other [regexp -all -line {^RESULT PASS$} $text] \
             [regexp -all -line {^RESULT FAIL$} $text]
    } -result [list [llength $fails] 0 [expr {[llength $fails] ? 1 : 2}] [expr {[llength $fails] ? 1 : 0}]]
    test signoff-$b-points "$b: schematic, C and R+C re-simulated at tt 27, ss 80 and ff -20" -body {
        set pts [lmap p [tame::signoff::layout_points] {join $p /}]
        list $pts [lmap p $pts {regexp -all -line "^gbw\\s+$p\\s+\\S+\\s+\\S+ PASS\\s+\\S+ PASS\\s+\\S+ PASS" $text}] \
             [regexp -all -line {^settle_time\s} $text]
    } -result {{tt/27 ss/80 ff/-20} {1 1 1} 3}
    test signoff-$b-area "$b: area printed against the 0.05 mm^2 budget, and inside it" -body {
        regexp {area\s+(\d+) um\^2} $text -> a
        expr {$a > 0 && $a < 50000}
    } -result 1
}

# The datasheets' extracted columns (pex_c, pex_rc) against the independent
# bench (tests/indep_amp.tcl) on the netlists this sign-off just extracted,
# at tt 27 (tests/indep_amp.test holds the schematic column at every point).
source [file join [file dirname [info script]] indep_amp.tcl]
set pex_items {}
set pex_keys {}
foreach b $blocks {
    foreach v {pex_c pex_rc} {
        lappend pex_items [list [file join $::root build layout $b sim $v $b $b.spice] \
                               [file join $::root specs $b.spec] tt 27]
        lappend pex_keys [list $b $v]
    }
}
set pex_error ""
if {[catch {indep_amp::measure_many $pex_items [file join $::scratch signoff_indep]} pex_mine]} {
    set pex_error $pex_mine
}
test signoff-datasheet-pex "each datasheet's pex_c and pex_rc columns at tt 27 agree with the independent bench on the extracted netlists" -body {
    if {$pex_error ne ""} { error "the independent bench did not run: $pex_error" }
    set bad {}
    foreach k $pex_keys r $pex_mine {
        lassign $k b v
        set figs [dict get [indep_amp::datasheet [file join $::root blocks $b datasheet.md] $v] points "tt 27"]
        foreach f $indep_amp::figures {
            if {![dict exists $figs $f]} { lappend bad "$b $v $f: not in the datasheet"; continue }
            set why [indep_amp::disagree $f [dict get $figs $f] $r]
            if {$why ne ""} { lappend bad "$b $v $why" }
        }
    }
    join $bad \n
} -result {}

cleanupTests
