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
#     tame::mc::stats, docs/mc-d2d.md).
#
# How a draw reaches the models. The kit defines most switches itself inside
# its .lib sections (sw_polycd and sw_activecd in parameters_fet_CORNER.spice,
# the sheet resistances in parameters_res_nom.spice, MiM in
# parameters_cap_nom.spice, the vth0 `_mc` switches in models_global.spice),
# and a top-level .param or alterparam of those names changes nothing: an
# nfet_01v8 W=1 L=0.15 carried 32.889 uA at 0.9 V with sw_polycd 0 or 20 nm
# (issue 14). So the draws go through a model library derived at run time
# from the kit's files, by path, under build/models/ (never committed;
# tame::mc::derived_lib): the same sections tt ff ss sf fs and their _mm
# twins, a file each, including the kit's own files, except that each file defining a
# drawn switch is copied with that definition rewritten as
#     NAME = {<the kit's corner value> + d2d_NAME}
# and `.param d2d_NAME = 0` heads every section. A die is a set of shifts
# d2d_NAME, applied with `alterparam` and `reset`; at any corner it moves the
# corner's own value. tests/mc.test shows each draw moving what it should.
# Nominals (for percent sigmas) come from the tt files: models_global.spice,
# parameters_fet_tt.spice, parameters_res_nom.spice, parameters_cap_nom.spice.
# Only dist=gauss lines are drawn; the lnorm ones (vias, li, n-well sheet
# resistance: interconnect, not devices) are left at nominal and listed by
# tame::mc::skipped.
#
# Fixed seed: the same seed gives the same dies (Tcl's srand/rand, a fixed
# generator) and the same mismatch (ngspice setseed seed+die before reset),
# so two runs are bit-identical (tests/mc.test).
#
# Generic use by any bench (the chain-delay bench too):
#   set dies [tame::mc::dies 20 1]            ;# list of dicts param -> shift
#   deck text:  [tame::mc::lib_line tt 1]     ;# the derived tt_mm section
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

# n dies from a seed: a list of dicts param -> shift from the corner's value
# (0 is the corner itself). Die k is the same whatever n is (draws are
# sequential), so a longer run extends a shorter one. scale multiplies every
# sigma (0 gives nominal dies).
proc tame::mc::dies {n seed {scale 1.0}} {
    if {![string is integer -strict $n] || $n < 1} { tame::fail "Monte Carlo: die count '$n' must be a positive integer" }
    if {![string is integer -strict $seed]} { tame::fail "Monte Carlo: seed '$seed' must be an integer" }
    set st [stats]
    expr {srand($seed)}
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set die [dict create]
        foreach s $st {
            dict set die [dict get $s name] [expr {$scale * [dict get $s abs_sigma] * [gauss]}]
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

# ------------------------------------------------------------ derived library
# The .lib line of a Monte Carlo deck: the derived library's section of the
# corner, with mismatch (_mm) when mm is 1.
proc tame::mc::lib_line {corner {mm 1}} {
    set sec [tame::pdk::check_corner $corner][expr {$mm ? "_mm" : ""}]
    return ".lib [derived_lib $sec] $sec"
}

# The derived model library (see the head of this file): a file per
# section under build/models/ (sky130_d2d_SEC.lib.spice: one section a file,
# as tame::pdk::section_lib gives the kit's, since ngspice reads every section
# of a file whichever one is asked for), written from the kit's files when
# its text differs from what is there (so concurrent runs and later ones
# share it), once per process. Returns the path of section sec's file.
proc tame::mc::derived_lib {sec} {
    variable derived_cache
    set kitlib [tame::pdk::lib]
    if {![info exists derived_cache] || [dict get $derived_cache kit] ne $kitlib} {
        set derived_cache [dict create kit $kitlib files [derive_sections $kitlib]]
    }
    if {![dict exists $derived_cache files $sec]} { tame::fail "Monte Carlo: no derived section '$sec'" }
    return [dict get $derived_cache files $sec]
}

# Writes every derived section's file; returns a dict section -> file.
proc tame::mc::derive_sections {kitlib} {
    set dir [tame::path build models]
    set kitdir [file dirname $kitlib]
    set names [lmap s [stats] {dict get $s name}]
    set head "* Derived at run time by tame/mc.tcl from $kitlib:\n"
    append head "* the kit's section with every drawn process switch NAME reading\n"
    append head "* NAME = {kit value + d2d_NAME}. Generated: never edit, never commit.\n"
    set written [dict create]
    set files [dict create]
    set texts [dict create]
    foreach corner [tame::pdk::corners] {
        foreach sec [list $corner ${corner}_mm] {
            set lib "$head\n.lib $sec\n"
            foreach n $names { append lib ".param d2d_$n = 0\n" }
            foreach line [tame::pdk::section_lines $kitlib $sec] {
                if {[regexp {^\s*\.param\s+MC_PR_SWITCH\s*=\s*(\S+)} $line -> v] && $v != 0} {
                    tame::fail "$kitlib: section $sec sets MC_PR_SWITCH=$v; the derived library assumes the kit's own process draws are off"
                }
                if {![regexp -nocase {^\s*\.include\s+(\S+)} $line -> rel]} { append lib "$line\n"; continue }
                set src [file join $kitdir $rel]
                if {![dict exists $written $rel]} {
                    set d [derive_file $src $names]
                    if {$d eq ""} {
                        dict set written $rel $src
                    } else {
                        set out [file join $dir [string map {/ _} $rel]]
                        tame::write_if_changed $out $d
                        dict set written $rel $out
                    }
                }
                append lib ".include [dict get $written $rel]\n"
            }
            append lib ".endl $sec\n"
            dict set texts $sec $lib
        }
    }
    set missing [lmap n $names {expr {[info exists ::tame::mc::defined($n)] ? [continue] : $n}}]
    if {[llength $missing]} {
        tame::fail "$kitlib: no definition of the drawn switch(es) [join $missing {, }] in the tt sections' files"
    }
    dict for {sec lib} $texts {
        set f [file join $dir sky130_d2d_$sec.lib.spice]
        tame::write_if_changed $f $lib
        dict set files $sec $f
    }
    return $files
}

# The text of a kit file with every definition of a drawn switch rewritten to
# add its d2d_ shift, or "" when it defines none. A definition is
# `.param NAME = VALUE` or a continuation `+ NAME = VALUE`; VALUE is the
# kit's braced corner expression (its own Monte Carlo tail, multiplied by
# MC_PR_SWITCH = 0 in every section used, is dropped) or a plain number.
proc tame::mc::derive_file {src names} {
    if {![file readable $src]} { tame::fail "$src: kit model file not found" }
    set hit 0
    set out {}
    foreach line [split [tame::slurp $src] \n] {
        if {[regexp {^(\s*(?:\.param\s+|\+\s*))(sw_\w+)(\s*=\s*)(.*)$} $line -> pre name eq val]
                && $name in $names} {
            if {[regexp {^\{([^\}]*)\}} $val -> base] || [regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\M} $val -> base]} {
                set line "$pre$name$eq{($base)+d2d_$name}"
                set ::tame::mc::defined($name) 1
                incr hit
            } else {
                tame::fail "$src: cannot read the definition of $name ('$val')"
            }
        }
        lappend out $line
    }
    return [expr {$hit ? [join $out \n] : ""}]
}

# .control lines that make a die current: alterparam every drawn shift (a
# name the die lacks is 0: an alterparam holds until the next one, so a
# partial die would inherit the previous die's draws), seed the mismatch
# draw, reset (which re-evaluates the models and redraws mismatch). An empty
# die gives the corner itself (mismatch only).
proc tame::mc::control_lines {die {seed {}}} {
    set t ""
    foreach s [stats] {
        set k [dict get $s name]
        set v [expr {[dict exists $die $k] ? [dict get $die $k] : 0}]
        append t "alterparam d2d_$k = [format %.10g $v]\n"
    }
    set names [lmap s [stats] {dict get $s name}]
    foreach k [dict keys $die] {
        if {$k ni $names} { tame::fail "Monte Carlo: '$k' is not a drawn process parameter" }
    }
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
        set job [dict create blockdir $blockdir spec $spec corner $corner figures $figures \
            points $points libline [lib_line $corner [dict get $o -mm]] \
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
        set t "* tame: device currents of D2D dies (tame/mc.tcl)\n[lib_line tt 0]\n$body.control\n"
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

# ------------------------------------------------------------ what a draw moves
# The probe of the die-to-die scheme: one deck on the derived library that
# measures, for every die given, the quantities each draw should move:
#   in       nfet_01v8 W=1 L=0.15 at VGS = VDS = 0.9 V (poly and active CD)
#   in_l     the same at L = 0.15 + 2 dl (Leff grows by 2 sw_polycd)
#   in_w     the same at W = 1 - 2 dw (Weff shrinks by 2 sw_activecd)
#   vth_F    threshold of one device of each FET family F of the blocks
#            (probe_fets), at |VGS| = |VDS| = 0.9 V: an nfet's as BSIM gives
#            it, a pfet's magnitude
#   r10 r20  two res_high_po_1p41 segments, L = 10 and 20 um (sheet)
#   cmim     one cap_mim_m3_1 tile, 25 x 25 um (MiM), from its 1 MHz current
# Returns a list of dicts, one per die, in order. -mm 1 turns mismatch on
# (then -seed seeds die k with seed + k).
namespace eval tame::mc {
    # family -> {model W L polarity}: every FET family the blocks use
    variable probe_fets {
        nfet_01v8     {sky130_fd_pr__nfet_01v8     1    0.15 n}
        nfet_01v8_lvt {sky130_fd_pr__nfet_01v8_lvt 1    0.15 n}
        nfet_03v3_nvt {sky130_fd_pr__nfet_03v3_nvt 0.42 0.5  n}
        pfet_01v8     {sky130_fd_pr__pfet_01v8     1    0.15 p}
        pfet_01v8_lvt {sky130_fd_pr__pfet_01v8_lvt 1    0.35 p}
        pfet_01v8_hvt {sky130_fd_pr__pfet_01v8_hvt 1    0.15 p}
    }
}

proc tame::mc::probe {dies args} {
    variable probe_fets
    set o [dict merge {-mm 0 -seed 1 -dl 5e-9 -dw 15e-9 -dir {} -corner tt} $args]
    set dir [expr {[dict get $o -dir] eq "" ? [tame::path build mc probe] : [dict get $o -dir]}]
    set deck [file join $dir probe.sp]
    set res [file rootname $deck].res
    set l2 [format %.4f [expr {0.15 + 2e6 * [dict get $o -dl]}]]
    set w2 [format %.4f [expr {1 - 2e6 * [dict get $o -dw]}]]
    set d "* tame: what each die-to-die draw moves (tame::mc::probe)\n"
    append d "[lib_line [dict get $o -corner] [dict get $o -mm]]\n"
    append d "vg g 0 0.9\nvn dn 0 0.9\nvl dl 0 0.9\nvw dw 0 0.9\n"
    append d "xn dn g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
    append d "xl dl g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=$l2\n"
    append d "xw dw g 0 0 sky130_fd_pr__nfet_01v8 W=$w2 L=0.15\n"
    append d "vgn gn 0 -0.9\n"
    set save {}
    dict for {fam r} $probe_fets {
        lassign $r model w l pol
        set gate [expr {$pol eq "n" ? "g" : "gn"}]
        append d "xf_$fam $gate $gate 0 0 $model W=$w L=$l\n"
        lappend save "@m.xf_$fam.m$model\[vth\]"
    }
    append d "vr1 r1 0 1\nxr10 r1 0 0 sky130_fd_pr__res_high_po_1p41 L=10\n"
    append d "vr2 r2 0 1\nxr20 r2 0 0 sky130_fd_pr__res_high_po_1p41 L=20\n"
    append d "vc c 0 dc 0 ac 1\nxc c 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25\n"
    append d ".control\nset noaskquit\necho * tame probe > $res\n"
    set k 0
    foreach die $dies {
        append d [control_lines $die [expr {[dict get $o -mm] ? [dict get $o -seed] + $k : ""}]]
        append d "save all [join $save { }]\nop\n"
        append d "let in_$k = -i(vn)\nlet in_l_$k = -i(vl)\nlet in_w_$k = -i(vw)\n"
        append d "let r10_$k = -1 / i(vr1)\nlet r20_$k = -1 / i(vr2)\n"
        append d "print in_$k in_l_$k in_w_$k r10_$k r20_$k >> $res\n"
        foreach fam [dict keys $probe_fets] q $save {
            # as ngspice gives it: a pfet's magnitude, an nfet's signed (the
            # native device's is below 0)
            append d "let vth_${fam}_$k = $q\nprint vth_${fam}_$k >> $res\n"
        }
        append d "ac lin 1 1meg 1meg\nlet cmim_$k = abs(i(vc)) / (2 * pi * 1e6)\nprint cmim_$k >> $res\n"
        append d "destroy all\n"
        incr k
    }
    append d [tame::ngspice::footer].endc\n.end\n
    tame::write_atomic $deck $d
    tame::ngspice::run [list $deck] -label "mc probe" -quiet 1
    set m [tame::ngspice::read_measures $res]
    set out {}
    for {set j 0} {$j < $k} {incr j} {
        set r [dict create]
        foreach q [concat {in in_l in_w r10 r20 cmim} [lmap f [dict keys $probe_fets] {expr {"vth_$f"}}]] {
            set key ${q}_$j
            if {![dict exists $m $key]} { tame::fail "mc probe: no $key in $res" }
            dict set r $q [dict get $m $key]
        }
        lappend out $r
    }
    return $out
}
