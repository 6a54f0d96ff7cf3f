# The amplifier figures the datasheets, the sign-off reports and the tool
# publish, held against an independent bench (tests/indep_amp.tcl, issue 13:
# other fixtures and other extraction, the same definitions). For ref_amp,
# well_buf and supply_amp at the short form's points (tame::bench::ci_points):
#   (a) the datasheet's schematic column at every point it lists, and its
#       Monte Carlo means against this bench's tt 27 (supply_amp has no
#       datasheet yet: compared as soon as it has one);
#   (b) the long-form sign-off report: each row's worst value no better than
#       this bench's worst point, equal to it where the named worst point is
#       one of ours, and the Monte Carlo mean equal to our tt 27;
#   (c) the tool's live figures (tame/bench.tcl) at the same points;
#   (d) this bench's figures against the limits (spec file and the
#       specification table): a failure here belongs in specs/unmet.tcl.
# The tolerances and their reasons are indep_amp::tolerance; the first tests
# show that they catch a factor of 2, swapped ends, swapped edges and a best
# value reported as the worst. Monte Carlo means are held to the tolerance
# plus three standard errors of the mean (3 sigma / sqrt(dies)).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] indep_amp.tcl]

set ia_dir [file join $::scratch indep_amp]
file delete -force $ia_dir
file mkdir $ia_dir
set ia_blocks {ref_amp well_buf supply_amp}
set ia_points [lmap p [tame::bench::ci_points] {join $p " "}]

# this bench (one batch) and the tool's bench (one batch), every point
set ia_error ""
set ia_t0 [clock milliseconds]
if {[catch {
    set items {}
    set jobs {}
    foreach b $ia_blocks {
        foreach p $ia_points {
            lassign $p c t
            lappend items [list [file join $::root blocks $b $b.spice] [file join $::root specs $b.spec] $c $t]
            # tame::bench::measure_many's jobs, with the decks under this
            # test's folder instead of build/bench/NAME
            lappend jobs [dict create blockdir [file join $::root blocks $b] spec [file join $::root specs $b.spec] \
                corner $c figures [tame::bench::figures_known] points [list [tame::bench::temp_point $t]] \
                root [file join $ia_dir tool $b]]
        }
    }
    set rs [indep_amp::measure_many $items [file join $ia_dir bench]]
    set ia_t1 [clock milliseconds]
    set ts [lmap r [tame::bench::run_jobs $jobs -quiet 1] {lindex $r 0}]
    set ia_mine [dict create]; set ia_tool [dict create]
    set i 0
    foreach b $ia_blocks {
        foreach p $ia_points {
            dict set ia_mine $b $p [lindex $rs $i]
            dict set ia_tool $b $p [lindex $ts $i]
            incr i
        }
    }
} err]} { set ia_error $err }
set ia_t2 [clock milliseconds]
if {$ia_error eq ""} {
    tame::write_atomic [file join $ia_dir results.tcl] "set ia_mine [list $ia_mine]\nset ia_tool [list $ia_tool]\n"
    puts [format "indep_amp: this bench %.1f s, the tool's %.1f s" [expr {($ia_t1 - $ia_t0) / 1e3}] [expr {($ia_t2 - $ia_t1) / 1e3}]]
}

proc ia_ran {} { if {$::ia_error ne ""} { error "the benches did not run: $::ia_error" } }

# the published files
proc ia_datasheet {b} { return [file join $::root blocks $b datasheet.md] }
proc ia_report {b} { return [file join $::root docs signoff $b.md] }

# A table of every figure: this bench, the tool, the datasheet, for the record.
if {$ia_error eq ""} {
    set t "block point figure this_bench tool datasheet\n"
    foreach b $ia_blocks {
        set ds {}
        catch {set ds [dict get [indep_amp::datasheet [ia_datasheet $b]] points]}
        foreach p $ia_points {
            foreach f $indep_amp::figures {
                set pub [expr {[dict exists $ds $p $f] ? [format %.5g [dict get $ds $p $f]] : "-"}]
                append t [format "%-10s %-7s %-12s %-12.5g %-12.5g %s\n" $b [string map {" " /} $p] $f \
                    [dict get $ia_mine $b $p $f] [dict get $ia_tool $b $p $f] $pub]
            }
        }
    }
    tame::write_atomic [file join $ia_dir table.txt] $t
}

test indep-amp-ran {the independent bench measured every figure of every block at every short-form point} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        foreach p $ia_points {
            foreach f [concat $indep_amp::figures slew_peak_up slew_peak_dn] {
                set r [dict get $ia_mine $b $p]
                if {![dict exists $r $f] || ![string is double -strict [dict get $r $f]]} { lappend bad "$b $p $f" }
            }
        }
    }
    set bad
} -result {}

test indep-amp-gate-factor2 {the gate rejects a factor of 2 either way at every figure and point} -body {
    ia_ran
    set missed {}
    foreach b $ia_blocks {
        dict for {p r} [dict get $ia_mine $b] {
            foreach f $indep_amp::figures {
                set m [indep_amp::value $f $r]
                set up [expr {$f eq "gain_db" ? $m + 20 * log10(2) : 2 * $m}]
                set dn [expr {$f eq "gain_db" ? $m - 20 * log10(2) : $m / 2}]
                foreach x [list $up $dn] {
                    if {[indep_amp::disagree $f $x $r] eq ""} { lappend missed "$b $p $f [format %.4g $x]" }
                }
                # and the value itself passes
                if {[indep_amp::disagree $f $m $r] ne ""} { lappend missed "$b $p $f itself" }
            }
        }
    }
    set missed
} -result {}

test indep-amp-gate-mc-mean {a Monte Carlo mean passes inside the band, or between the tt value and a worse worst die; a factor of 2 or the better side fails} -body {
    ia_ran
    set missed {}
    set r [dict get $ia_mine supply_amp "tt 27"]
    foreach f {icmr_lo gbw} {
        set m [indep_amp::value $f $r]
        # the worse side: up for a max figure (icmr_lo), down for a min one
        set k [expr {[indep_amp::sense_of $f] eq "max" ? 1.25 : 0.8}]
        set worst [expr {$m * $k * $k}]
        set cases [list [list $m 1] [list [expr {$m * $k}] 1] [list [expr {$m / $k}] 0] \
                       [list [expr {$m * ($k > 1 ? 2.0 : 0.5)}] 0] [list [expr {$m * $k * $k * $k}] 0]]
        foreach c $cases {
            lassign $c mean ok
            set got [expr {[indep_amp::mc_mean $f $mean $worst $r 0] eq ""}]
            if {$got != $ok} { lappend missed "$f mean [format %.4g $mean] worst [format %.4g $worst]: [expr {$got ? "passed" : "failed"}]" }
        }
    }
    set missed
} -result {}

test indep-amp-gate-sense {the gate rejects swapped ends (swing_lo for swing_hi, icmr_lo for icmr_hi) at every point} -body {
    ia_ran
    set missed {}
    foreach b $ia_blocks {
        dict for {p r} [dict get $ia_mine $b] {
            foreach {lo hi} {swing_lo swing_hi icmr_lo icmr_hi} {
                if {[indep_amp::disagree $lo [dict get $r $hi] $r] eq ""} { lappend missed "$b $p $lo" }
                if {[indep_amp::disagree $hi [dict get $r $lo] $r] eq ""} { lappend missed "$b $p $hi" }
            }
        }
    }
    set missed
} -result {}

test indep-amp-gate-edges {the gate rejects swapped slew edges at every point of every block whose edges differ clearly (ref_amp, well_buf)} -body {
    ia_ran
    set caught {}
    foreach b $ia_blocks {
        set clear 0; set n 0
        dict for {p r} [dict get $ia_mine $b] {
            set up [dict get $r slew_up]; set dn [dict get $r slew_dn]
            # clear: this bench's own values in the right order pass the
            # order check, and fail it swapped
            if {[indep_amp::order $dn $up $r] eq ""} continue
            incr clear
            if {[indep_amp::disagree slew_up $dn $r] ne "" || [indep_amp::disagree slew_dn $up $r] ne ""
                    || [indep_amp::order $dn $up $r] ne ""} { incr n }
            if {[indep_amp::order $up $dn $r] ne ""} { incr n -100 }
        }
        if {$clear} { lappend caught $b $n }
    }
    set caught
} -result {ref_amp 5 well_buf 5}

test indep-amp-gate-worst {the gate rejects the best point reported as the worst wherever the points differ by more than the tolerance} -body {
    ia_ran
    set missed {}
    foreach b $ia_blocks {
        set pts [dict get $ia_mine $b]
        foreach f [concat [lsearch -all -inline -not -glob $indep_amp::figures slew_*] slew] {
            set wk [indep_amp::worst $f $pts]
            set r [dict get $pts $wk]
            # the best point: the worst of the opposite sense
            set bv {}
            dict for {k x} $pts {
                set v [indep_amp::value $f $x]
                if {$bv eq "" || ([indep_amp::sense_of $f] eq "min" ? $v > $bv : $v < $bv)} { set bv $v }
            }
            lassign [indep_amp::band $f $r] lo hi
            set beyond [expr {$bv < $lo || $bv > $hi}]
            if {$beyond && [indep_amp::better $f $bv $r] eq ""} { lappend missed "$b $f" }
            if {[indep_amp::better $f [indep_amp::value $f $r] $r] ne ""} { lappend missed "$b $f itself" }
        }
    }
    set missed
} -result {}

# (c) the tool's live figures
test indep-amp-live {the tool's live figures agree with the independent bench at every point (order of the slew edges included)} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        foreach p $ia_points {
            set r [dict get $ia_mine $b $p]
            set x [dict get $ia_tool $b $p]
            foreach f $indep_amp::figures {
                set why [indep_amp::disagree $f [dict get $x $f] $r]
                if {$why ne ""} { lappend bad "$b $p $why" }
            }
            set why [indep_amp::order [dict get $x slew_up] [dict get $x slew_dn] $r]
            if {$why ne ""} { lappend bad "$b $p $why" }
        }
    }
    join $bad \n
} -result {}

# (a) the datasheets
test indep-amp-datasheet {every figure of each datasheet's schematic column agrees with the independent bench at every point it lists} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        set file [ia_datasheet $b]
        if {![file exists $file]} {
            # supply_amp has no datasheet until it is signed off (specs/unmet.tcl)
            if {$b ne "supply_amp"} { lappend bad "$b: no datasheet ($file)" }
            continue
        }
        set pts [dict get [indep_amp::datasheet $file] points]
        if {[lsort [dict keys $pts]] ne [lsort $ia_points]} {
            lappend bad "$b: the datasheet lists the points [dict keys $pts], this bench [join $ia_points {, }]"
        }
        dict for {p figs} $pts {
            if {![dict exists $ia_mine $b $p]} continue
            set r [dict get $ia_mine $b $p]
            foreach f $indep_amp::figures {
                if {![dict exists $figs $f]} { lappend bad "$b $p $f: not in the datasheet" }
            }
            dict for {f v} $figs {
                if {$f ni $indep_amp::figures} { lappend bad "$b $p $f: a figure this bench does not measure"; continue }
                set why [indep_amp::disagree $f $v $r]
                if {$why ne ""} { lappend bad "$b $p $why" }
            }
            if {[dict exists $figs slew_up] && [dict exists $figs slew_dn]} {
                set why [indep_amp::order [dict get $figs slew_up] [dict get $figs slew_dn] $r]
                if {$why ne ""} { lappend bad "$b $p $why" }
            }
        }
    }
    join $bad \n
} -result {}

test indep-amp-datasheet-model {the netlist figures each datasheet shows beside its Verilog-A model agree with the independent bench} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        set file [ia_datasheet $b]
        if {![file exists $file]} continue
        lassign [dict get [indep_amp::datasheet $file] model] p figs
        if {![dict exists $ia_mine $b $p]} { lappend bad "$b: the model is checked at $p, not a point of this bench"; continue }
        dict for {f v} $figs {
            if {$f ni $indep_amp::figures} { lappend bad "$b model table: a figure this bench does not measure ($f)"; continue }
            set why [indep_amp::disagree $f $v [dict get $ia_mine $b $p]]
            if {$why ne ""} { lappend bad "$b model table at $p: netlist $why" }
        }
    }
    join $bad \n
} -result {}

# The Verilog-A model's column of each datasheet: the committed model
# (blocks/NAME/NAME.va, compiled by OpenVAF into a wrapper as tame views
# does) measured by this bench at the datasheet's point. Its held figures
# and iq; settling is shown, not held, by the datasheet, and compared here
# all the same.
test indep-amp-datasheet-model {each datasheet's Verilog-A model column agrees with the independent bench run on the committed model} -body {
    set bad {}
    set items {}
    set names {}
    foreach b $ia_blocks {
        set file [ia_datasheet $b]
        if {![file exists $file]} continue
        set d [file join $::scratch indep_amp va $b]
        file mkdir $d
        set osdi [tame::views::va_compile [file join $::root blocks $b $b.va] $d]
        set bd [tame::views::va_block $d $b $osdi {}]
        set pt [lindex [dict get [indep_amp::datasheet $file] model] 0]
        lappend items [list [file join $bd $b.spice] [file join $::root specs $b.spec] {*}$pt]
        lappend names $b
    }
    set got [indep_amp::measure_many $items [file join $::scratch indep_amp va run]]
    foreach b $names r $got {
        set n 0
        foreach row [indep_amp::md_table [ia_datasheet $b] "### Model against netlist"] {
            set f [dict get $row figure]
            if {$f ni $indep_amp::figures} continue
            incr n
            set why [indep_amp::disagree $f [indep_amp::ds_value [dict get $row model]] $r]
            if {$why ne ""} { lappend bad "$b model $why" }
        }
        if {$n < 7} { lappend bad "$b: only $n model figures compared" }
    }
    list [llength $names] [join $bad \n]
} -result {2 {}}

test indep-amp-datasheet-mc {each datasheet's Monte Carlo means agree with the independent bench at tt 27 (tolerance plus 3 standard errors)} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        set file [ia_datasheet $b]
        if {![file exists $file]} continue
        set r [dict get $ia_mine $b "tt 27"]
        dict for {f x} [dict get [indep_amp::datasheet $file] mc] {
            if {$f ni $indep_amp::figures} { lappend bad "$b MC: a figure this bench does not measure ($f)"; continue }
            lassign $x mean sigma n
            if {$n < 2} { lappend bad "$b: the Monte Carlo heading names no number of dies"; continue }
            set why [indep_amp::disagree $f $mean $r [expr {3.0 * $sigma / sqrt($n)}]]
            if {$why ne ""} { lappend bad "$b MC mean ($n dies) $why" }
        }
    }
    join $bad \n
} -result {}

# (b) the sign-off reports
test indep-amp-signoff-worst {each sign-off row's worst value is no better than the independent bench's worst point, and equal to it where the named worst point is one of ours} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        set pts [dict get $ia_mine $b]
        set seen {}
        foreach row [indep_amp::signoff [ia_report $b]] {
            set f [dict get $row figure]
            if {$f ni [concat $indep_amp::figures slew]} { lappend bad "$b [dict get $row id]: a figure this bench does not measure ($f)"; continue }
            lappend seen $f
            if {[dict get $row sense] ne [indep_amp::sense_of $f]} {
                lappend bad "$b [dict get $row id]: the report holds $f to a [dict get $row sense]imum"
            }
            set why [indep_amp::better $f [dict get $row worst] [dict get $pts [indep_amp::worst $f $pts]]]
            if {$why ne ""} { lappend bad "$b [dict get $row id] $why (at [dict get $row point])" }
            if {[dict exists $pts [dict get $row point]]} {
                set why [indep_amp::disagree $f [dict get $row worst] [dict get $pts [dict get $row point]]]
                if {$why ne ""} { lappend bad "$b [dict get $row id] at [dict get $row point] $why" }
            }
        }
        foreach f {gain_db gbw pm slew swing_lo swing_hi icmr_lo icmr_hi settle_time iq} {
            if {$f ni $seen} { lappend bad "$b: the report has no row for $f" }
        }
    }
    join $bad \n
} -result {}

# The input range's Monte Carlo: this bench's followers on ten of the
# sign-off's dies (its seed, its die-to-die draws; mismatch of this bench's
# own). The sign-off reports' seed, read from their headers.
proc ia_report_seed {b} {
    if {![regexp {Monte Carlo \d+ dies \([^)]*seed (\d+)\)} [tame::slurp [ia_report $b]] -> s]} {
        error "[ia_report $b]: no Monte Carlo seed in the header"
    }
    return $s
}
set ia_mc_dies 10
set ia_icmr_mc {}
if {$ia_error eq ""} {
    if {[catch {
        set seeds [lsort -unique [lmap b $ia_blocks {ia_report_seed $b}]]
        if {[llength $seeds] != 1} { error "the sign-off reports name seeds $seeds" }
        set ia_icmr_mc [indep_amp::icmr_mc $ia_blocks $ia_mc_dies [lindex $seeds 0] [file join $ia_dir icmr_mc]]
    } err]} { set ia_error "ICMR Monte Carlo: $err" }
}
proc ia_icmr_dies {b f} { lmap d [dict get $::ia_icmr_mc $b] {dict get $d $f} }

test indep-amp-gate-mc-dies {a Monte Carlo mean against this bench's dies: just inside the tolerance plus 3 standard errors passes, just past fails, a factor of 2 fails} -body {
    ia_ran
    set missed {}
    foreach b $ia_blocks {
        foreach f {icmr_lo icmr_hi} {
            set xs [ia_icmr_dies $b $f]
            set m [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
            set sig 0.02
            # the band's half-width with this sigma over 100 dies
            set ss 0.0
            foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
            set s [expr {sqrt($ss / ([llength $xs] - 1))}]
            set w [expr {[lindex [dict get $indep_amp::tolerance $f] 1] + 3.0 * sqrt($sig ** 2 / 100 + $s ** 2 / [llength $xs])}]
            foreach {mean ok} [list [expr {$m + 0.99 * $w}] 1 [expr {$m - 0.99 * $w}] 1 \
                    [expr {$m + 1.01 * $w}] 0 [expr {$m - 1.01 * $w}] 0 [expr {2.0 * $m}] 0 [expr {0.5 * $m}] 0] {
                set got [expr {[indep_amp::mc_mean_dies $f $mean $sig 100 $xs] eq ""}]
                if {$got != $ok} { lappend missed "$b $f mean [format %.4g $mean] (dies' [format %.4g $m], band [format %.3g $w]): [expr {$got ? "passed" : "failed"}]" }
            }
        }
    }
    set missed
} -result {}

test indep-amp-icmr-mc-spread {this bench's dies spread: ref_amp's icmr_lo over ten dies is not the nominal's alone (the window mismatch leaves on either side)} -body {
    ia_ran
    set xs [ia_icmr_dies ref_amp icmr_lo]
    set r [dict get $ia_mine ref_amp "tt 27"]
    list [llength $xs] [expr {[tcl::mathfunc::min {*}$xs] < [dict get $r icmr_lo] - 0.03}]
} -result {10 1}

test indep-amp-signoff-mc {each sign-off row's Monte Carlo mean agrees with the independent bench: the input range's with this bench's own dies (tolerance plus 3 standard errors of the difference); the others with its tt 27 value (tolerance plus 3 standard errors), or between it and the worst die where mismatch only worsens the figure} -body {
    ia_ran
    set bad {}
    foreach b $ia_blocks {
        set r [dict get $ia_mine $b "tt 27"]
        foreach row [indep_amp::signoff [ia_report $b]] {
            set f [dict get $row figure]
            if {$f ni [concat $indep_amp::figures slew]} continue
            if {$f in {icmr_lo icmr_hi}} {
                set why [indep_amp::mc_mean_dies $f [dict get $row mc_mean] [dict get $row mc_sigma] \
                    [dict get $row mc_n] [ia_icmr_dies $b $f]]
            } else {
                set why [indep_amp::mc_mean $f [dict get $row mc_mean] [dict get $row mc_worst] $r \
                    [expr {3.0 * [dict get $row mc_sigma] / sqrt([dict get $row mc_n])}]]
            }
            if {$why ne ""} { lappend bad "$b [dict get $row id] MC mean $why" }
        }
    }
    join $bad \n
} -result {}

# (d) the limits: a figure of this bench that fails a limit at a point must
# be in the list of figures not yet met (specs/unmet.tcl, at that block and
# point, under a row of that figure), near the figure listed there; a row
# listed there at one of these points must fail here too.
proc ia_limits {b} {
    set table [tame::spec::table_rows [file join $::root specs table.tcl] \
        {id block figure sense limit unit brief status reason} {cond}]
    set spec [tame::spec::read [file join $::root specs $b.spec]]
    # {id figure sense limit}
    set lims {}
    foreach {f k} {gain_db gain_db gbw gbw pm pm slew slew swing_lo swing_lo swing_hi swing_hi
                   icmr_lo icmr_lo icmr_hi icmr_hi iq imax settle_time settle_time} {
        lappend lims [list spec:$k $f [indep_amp::sense_of $f] [dict get $spec $k]]
    }
    foreach row $table {
        if {[dict get $row block] ni [list $b amps]} continue
        set f [dict get $row figure]
        if {$f ni [concat $indep_amp::figures slew]} continue
        lappend lims [list [dict get $row id] $f [dict get $row sense] [tame::units::parse [dict get $row limit]]]
    }
    return $lims
}
proc ia_unmet {} {
    return [tame::spec::table_rows [file join $::root specs unmet.tcl] {id block where measured limit brief why issue}]
}
# the figure an unmet row is held on: a spec key or a table row
proc ia_unmet_figure {id} {
    if {[string match spec:* $id]} {
        set k [string range $id 5 end]
        return [expr {$k eq "imax" ? "iq" : $k}]
    }
    foreach row [tame::spec::table_rows [file join $::root specs table.tcl] \
            {id block figure sense limit unit brief status reason} {cond}] {
        if {[dict get $row id] eq $id} { return [dict get $row figure] }
    }
    return ""
}

test indep-amp-limits {every figure of the independent bench that fails a limit at a point is in specs/unmet.tcl there, near the listed figure} -body {
    ia_ran
    set bad {}
    set unmet [ia_unmet]
    foreach b $ia_blocks {
        foreach p $ia_points {
            set r [dict get $ia_mine $b $p]
            set where [string map {" " /} $p]
            foreach l [ia_limits $b] {
                lassign $l id f sense lim
                set v [indep_amp::value $f $r]
                if {$sense eq "min" ? $v >= $lim : $v <= $lim} continue
                set listed {}
                foreach u $unmet {
                    if {[dict get $u block] eq $b && [dict get $u where] eq $where && [ia_unmet_figure [dict get $u id]] eq $f} {
                        set listed $u
                    }
                }
                set fails [format "%s %s %s (%s): %.5g %s %.5g" $b $p $f $id $v [expr {$sense eq "min" ? "<" : ">"}] $lim]
                if {$listed eq ""} {
                    lappend bad "$fails, not in specs/unmet.tcl"
                } elseif {[set why [indep_amp::disagree $f [tame::units::parse [dict get $listed measured]] $r]] ne ""} {
                    lappend bad "$fails, listed in specs/unmet.tcl as [dict get $listed id]: $why"
                }
            }
        }
    }
    join $bad \n
} -result {}

test indep-amp-limits-listed {every amplifier figure specs/unmet.tcl lists at a short-form point fails its limit on the independent bench too} -body {
    ia_ran
    set bad {}
    foreach u [ia_unmet] {
        set b [dict get $u block]
        set p [string map {/ " "} [dict get $u where]]
        if {$b ni $ia_blocks || $p ni $ia_points} continue
        set f [ia_unmet_figure [dict get $u id]]
        if {$f ni [concat $indep_amp::figures slew]} { lappend bad "$b [dict get $u id]: a figure this bench does not measure"; continue }
        set v [indep_amp::value $f [dict get $ia_mine $b $p]]
        set lim [tame::units::parse [dict get $u limit]]
        if {[indep_amp::sense_of $f] eq "min" ? $v >= $lim : $v <= $lim} {
            lappend bad [format "%s %s %s: listed as not met, this bench %.5g against %.5g" $b $p [dict get $u id] $v $lim]
        }
    }
    join $bad \n
} -result {}

test indep-amp-netlist {the bench takes any netlist file with the amplifier's pins, whatever its subcircuit's name} -body {
    set f [file join $ia_dir any.spice]
    tame::write_atomic $f "* extracted\n.subckt inner a b\n.ends\n.SUBCKT amp_x_pex VDD VSS INP INN OUT IBIAS\n.ends\n"
    set g [file join $ia_dir none.spice]
    tame::write_atomic $g "* no amplifier\n.subckt amp vdd vss inp inn out\n.ends\n"
    list [indep_amp::subckt_of $f] [catch {indep_amp::subckt_of $g} msg] [string match "*no '.subckt NAME vdd vss inp inn out ibias'*" $msg]
} -result {amp_x_pex 1 1}

cleanupTests
