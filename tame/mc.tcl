# Die-to-die and mismatch Monte Carlo that works in ngspice 45.
#
# The kit's `mc` section does not give die-to-die variation in ngspice 45
# (a .param holding AGAUSS is redrawn at every use, so "global" variation
# acts per instance; ../shared/notes/sky130-spice-facts.md). Here instead:
#   - mismatch: the `_mm` section of the corner (MC_MM_SWITCH=1), redrawn by
#     every `reset`, seeded by `setseed` before it;
#   - die-to-die: the global process parameters are drawn in Tcl, once per
#     die, from the sigmas the kit states in its commented process-statistics
#     block, $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
#     lines 122-174 ("statistics{ process{ vary NAME dist=gauss std=..."),
#     parsed from the file at run time so that file and line are exact (see
#     tame::mc::stats, docs/mc-d2d.md). Each is declared at top level after
#     the .lib line with its nominal value, set per die with `alterparam` and
#     applied with `reset`.
# Nominals come from the same kit files: models_global.spice (the *_mc
# parameters, 0) and the tt parameter files parameters_fet_tt.spice,
# parameters_res_nom.spice, parameters_cap_nom.spice (`{nominal+corner...}`).
# Only dist=gauss lines are drawn; the lnorm ones (vias, li, n-well sheet
# resistance: interconnect, not devices) are left at nominal and listed by
# tame::mc::skipped. `percent=yes` sigmas are relative to the nominal.
#
# Fixed seed: the same seed gives the same dies (Tcl's srand/rand, a fixed
# generator) and the same mismatch (ngspice setseed seed+die before reset),
# so two runs are bit-identical (tests/mc.test).
#
# Generic use by any bench (the chain-delay bench too):
#   set dies [tame::mc::dies 20 1]            ;# list of dicts param -> value
#   deck text:  .lib ... tt_mm  then  [tame::mc::param_lines]
#   .control:   [tame::mc::control_lines $die $seed_of_die]  then the analyses
namespace eval tame::mc {
    variable stats_cache {}
    variable skipped_cache {}
    variable stat_file  continuous/models_global.spice
    variable nom_files  {continuous/models_global.spice continuous/parameters_fet_tt.spice
                         continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice}
}

proc tame::mc::kit_file {rel} {
    return [file join [file dirname [tame::pdk::lib]] $rel]
}

# The process statistics of the kit: list of dicts
# {name dist sigma percent nominal abs_sigma file line}.
proc tame::mc::stats {} {
    variable stats_cache
    variable skipped_cache
    variable stat_file
    variable nom_files
    if {[llength $stats_cache]} { return $stats_cache }
    # nominals
    set nom [dict create]
    foreach rel $nom_files {
        set f [kit_file $rel]
        if {![file readable $f]} { tame::fail "$f: kit parameter file not found" }
        foreach line [split [tame::slurp $f] \n] {
            if {[regexp {^\s*(?:\.param|\+)\s+(sw_\w+)\s*=\s*\{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> n v]
                    && [string is double -strict $v] && ![dict exists $nom $n]} {
                dict set nom $n $v
            }
        }
    }
    set file [kit_file $stat_file]
    set n 0; set in 0
    set out {}; set skipped {}
    foreach line [split [tame::slurp $file] \n] {
        incr n
        if {[regexp {^\*\s*process\s*\{} $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^\*\s*\}} $line]} { set in 0; continue }
        if {![regexp {^\*\s*vary\s+(\S+)\s+dist=(\w+)\s+std=([-+0-9.eE]+)\*process_mc_factor\s*(percent=yes)?} \
                $line -> name dist sigma pct]} continue
        if {$dist ne "gauss" || ![dict exists $nom $name]} {
            lappend skipped [dict create name $name dist $dist line $n \
                why [expr {$dist ne "gauss" ? "dist=$dist" : "no nominal in the tt files"}]]
            continue
        }
        set v0 [dict get $nom $name]
        set abs [expr {$pct ne "" ? abs($v0) * $sigma / 100.0 : $sigma}]
        lappend out [dict create name $name dist $dist sigma $sigma percent [expr {$pct ne ""}] \
            nominal $v0 abs_sigma $abs file $file line $n]
    }
    if {![llength $out]} { tame::fail "$file: no process statistics block found" }
    set stats_cache $out
    set skipped_cache $skipped
    return $out
}

proc tame::mc::skipped {} { variable skipped_cache; stats; return $skipped_cache }

# n dies from a seed: a list of dicts param -> value. Die k is the same
# whatever n is (draws are sequential), so a longer run extends a shorter one.
# scale multiplies every sigma (0 gives nominal dies).
proc tame::mc::dies {n seed {scale 1.0}} {
    if {![string is integer -strict $n] || $n < 1} { tame::fail "Monte Carlo: die count '$n' must be a positive integer" }
    if {![string is integer -strict $seed]} { tame::fail "Monte Carlo: seed '$seed' must be an integer" }
    set st [stats]
    expr {srand($seed)}
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set die [dict create]
        foreach s $st {
            dict set die [dict get $s name] [expr {[dict get $s nominal]
                + $scale * [dict get $s abs_sigma] * [gauss]}]
        }
        lappend out $die
    }
    return $out
}

# A standard normal draw (Box-Muller on Tcl's seeded generator).
proc tame::mc::gauss {} {
    set u [expr {max(rand(), 1e-300)}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# Top-level .param lines declaring every drawn parameter at its nominal, to
# follow the .lib line (so that alterparam can reach them).
proc tame::mc::param_lines {} {
    set t "* die-to-die process parameters (tame/mc.tcl), nominal values\n"
    foreach s [stats] {
        append t ".param [dict get $s name] = [format %.10g [dict get $s nominal]]\n"
    }
    return $t
}

# .control lines that make a die current: alterparam each parameter, seed the
# mismatch draw, reset (which re-evaluates the models and redraws mismatch).
# An empty die gives nominal parameters (mismatch only).
proc tame::mc::control_lines {die {seed {}}} {
    set t ""
    dict for {k v} $die { append t "alterparam $k = [format %.10g $v]\n" }
    if {$seed ne ""} { append t "setseed $seed\n" }
    append t "reset\n"
    return $t
}

# Run n dies of a block's bench at one corner and temperature. Dies are split
# into one deck per core; the models load once per deck and the deck loops
# over its dies. Options: -d2d 0|1 (process draws), -mm 0|1 (mismatch),
# -figures, -scale, -root (deck folder root), -partial (default 1: a figure
# a die could not give is listed under that die's _errors, see run_jobs).
# Returns a list of figure dicts, one per die, in order.
proc tame::mc::run {blockdir spec n seed args} {
    set o [dict merge {-corner tt -temp 27 -figures {} -d2d 1 -mm 1 -scale 1.0 -quiet 0 -label mc -id mc -root {} -partial 1} $args]
    set spec [tame::bench::load_spec $spec]
    set figures [dict get $o -figures]
    if {$figures eq ""} { set figures [tame::bench::figures_known] }
    set corner [tame::pdk::check_corner [dict get $o -corner]]
    set temp [tame::pdk::check_temp [dict get $o -temp]]
    set dies [dies $n $seed [dict get $o -scale]]
    set chunks [expr {min($n, [tame::ngspice::cores])}]
    set jobs {}
    for {set c 0} {$c < $chunks} {incr c} {
        set points {}
        for {set k $c} {$k < $n} {incr k $chunks} {
            set die [expr {[dict get $o -d2d] ? [lindex $dies $k] : {}}]
            lappend points [dict create tag d$k lines \
                "[control_lines $die [expr {$seed * 100003 + $k}]]option temp=$temp"]
        }
        set section [expr {[dict get $o -mm] ? "${corner}_mm" : $corner}]
        set job [dict create blockdir $blockdir spec $spec corner $corner figures $figures \
            points $points libsection $section extra [param_lines] \
            id "[dict get $o -id]_${corner}_T[string map {- m} $temp]_c$c"]
        if {[dict get $o -root] ne ""} { dict set job root [dict get $o -root] }
        lappend jobs $job
    }
    set res [tame::bench::run_jobs $jobs -label [dict get $o -label] -quiet [dict get $o -quiet] -partial [dict get $o -partial]]
    # back to die order
    set out [lrepeat $n {}]
    set c 0
    foreach per $res {
        set k $c
        foreach r $per { lset out $k $r; incr k $chunks }
        incr c
    }
    return $out
}

# mean, sigma (sample), min, max of one figure over a list of figure dicts.
proc tame::mc::summary {results figure} {
    set xs [lmap r $results {expr {[dict exists $r $figure] ? [dict get $r $figure] : [continue]}}]
    set n [llength $xs]
    if {!$n} { tame::fail "Monte Carlo: no die gave $figure" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    set sd [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]
    return [dict create n $n mean $m sigma $sd min [tcl::mathfunc::min {*}$xs] max [tcl::mathfunc::max {*}$xs]]
}

# The device-level check of the die-to-die model against the corners: the
# on-current at |VGS| = |VDS| = vgs (0.9 V, the brief's logic supply) of a
# W=1 L=0.15 device of each characterised model, over n D2D dies at tt
# (no mismatch) and at the five corners, at temp. Returns a dict
# device -> {corner -> id ..., dies -> list of id}.
proc tame::mc::device_spread {n seed {temp 27} {vgs 0.9}} {
    set dir [tame::path build mc devices]
    file mkdir $dir
    set devs [tame::pdk::device_names]
    set body ""
    set i 0
    foreach d $devs {
        set r [tame::pdk::device $d]
        set s [expr {[dict get $r kind] eq "n" ? 1 : -1}]
        append body "V$i g$i 0 dc [expr {$s * $vgs}]\n"
        append body "X$i g$i g$i 0 0 [dict get $r model] W=1 L=0.15 nf=1 m=1\n"
        incr i
    }
    set meas [lmap i [lsearch -all $devs *] {expr {"let id${i}_TAG = abs(i(v$i))\nprint id${i}_TAG\n"}}]
    set decks {}
    set chunks [tame::ngspice::cores]
    set dies [dies $n $seed]
    foreach c [tame::pdk::corners] {
        set t "* tame: device currents at corner $c (tame/mc.tcl)\n[tame::pdk::lib_line $c]\n$body"
        append t ".control\noption temp=$temp\nop\n[string map [list TAG c_$c] [join $meas {}]][tame::ngspice::footer].endc\n.end\n"
        tame::write_atomic [file join $dir corner_$c.sp] $t
        lappend decks [file join $dir corner_$c.sp]
    }
    for {set c 0} {$c < $chunks} {incr c} {
        set t "* tame: device currents of D2D dies (tame/mc.tcl)\n[tame::pdk::lib_line tt]\n[param_lines]$body.control\n"
        for {set k $c} {$k < $n} {incr k $chunks} {
            append t [control_lines [lindex $dies $k]] "option temp=$temp\nop\n" [string map [list TAG d$k] [join $meas {}]]
        }
        append t "[tame::ngspice::footer].endc\n.end\n"
        tame::write_atomic [file join $dir dies_$c.sp] $t
        lappend decks [file join $dir dies_$c.sp]
    }
    tame::ngspice::run $decks -label "mc devices" -quiet 1
    set m [dict create]
    foreach deck $decks { set m [dict merge $m [tame::ngspice::read_measures [tame::ngspice::log_of $deck]]] }
    set out [dict create]
    set i 0
    foreach d $devs {
        foreach c [tame::pdk::corners] { dict set out $d $c [dict get $m id${i}_c_$c] }
        dict set out $d dies [lmap k [lsearch -all [lrepeat $n x] x] {dict get $m id${i}_d$k}]
        incr i
    }
    return $out
}

# The device_spread result as a markdown table: corners against the D2D
# spread. The spread is given in ln(I) too, since near threshold the current
# is exponential in Vth and its distribution is skewed (log-normal-like).
proc tame::mc::device_table {r} {
    set t "| device | [join [tame::pdk::corners] { | }] | D2D mean | sigma/mean | ss, ff in sigma | ss, ff in sigma of ln I |\n"
    append t "|---|[string repeat ---| [llength [tame::pdk::corners]]]---|---|---|---|\n"
    dict for {d v} $r {
        set xs [dict get $v dies]
        set n [llength $xs]
        set lx [lmap x $xs {expr {log($x)}}]
        set s [summary [lmap x $xs {dict create i $x}] i]
        set sl [summary [lmap x $lx {dict create i $x}] i]
        set m [dict get $s mean]; set sd [dict get $s sigma]
        set lm [dict get $sl mean]; set lsd [dict get $sl sigma]
        set f {}
        foreach c [tame::pdk::corners] { lappend f [format "%.3g uA" [expr {[dict get $v $c] * 1e6}]] }
        append t "| $d | [join $f { | }] | [format "%.3g uA" [expr {$m * 1e6}]] ($n dies) | [format %.3f [expr {$sd / $m}]] | "
        append t [format "%+.1f, %+.1f | %+.1f, %+.1f |\n" \
            [expr {([dict get $v ss] - $m) / $sd}] [expr {([dict get $v ff] - $m) / $sd}] \
            [expr {(log([dict get $v ss]) - $lm) / $lsd}] [expr {(log([dict get $v ff]) - $lm) / $lsd}]]
    }
    return $t
}
