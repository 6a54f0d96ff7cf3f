# tests/edges.test: every gate at its edge (issue 13). For each limit the
# tool decides on, one case just inside it that passes and one just past it
# that fails, on each side (min and max) and of each kind, through the code
# that decides in the real run:
#   - every row of specs/table.tcl and every spec-file figure the check holds
#     (tame::check::spec_rows) on every amplifier block, per short-form point
#     and over the Monte Carlo dies ("n of N fail"), judged by
#     tame::check::report (tame::check::judge inside it), the proc
#     tame::check::run hands its measurements to; the compensator rows there
#     too, with their per-point figures (the TC row's corners);
#   - the row conditions (cond: the brief's load and tolerance) and a spec
#     looser than the table (tame::check::cond_problem, rows_for);
#   - the compensator's own decisions inside its benches (tame/compensator.tcl
#     on the results of the decks of tame/bench_chain.tcl): forward bias over
#     start-up and in steady state, the start-up time and the ripple that
#     counts a supply as unsettled (an ngspice start-up deck on a synthetic
#     supply), the VDD range, the current from 1.8 V, TC, line and the sigma
#     ratio (synthetic deck results, written where the decks put them);
#   - the bad-input limits of the lookup and the sizer, at the real entry
#     points (tame::gmid::lookup, tame::size::run, tame::spec::read) and on
#     the command line where a user meets them; the one width limit in the
#     code (tame::pdk::wmin, in the planted fault pair_w4).
# Limits are read from the files and the code, never typed here, so a new
# row or spec key gets its cases without an edit; the count of cases is
# held against a count made from the files.
# "Just inside / just past": limit x (1 +- 1e-3) for figures; for the bad
# inputs in um and V, limit +- 1e-4 (L 0.1499 against 0.15, VSB 0.8001
# against 0.8), W 0.01 um below the minimum (0.41 against 0.42).
source [file join [file dirname [info script]] common.tcl]

set edir [file join $::scratch edges]
file delete -force $edir
file mkdir $edir

namespace eval edge {
    variable rel 1e-3
    variable abs 1e-4
    # cases run, by kind (held against the count from the files)
    variable ncases [dict create]
}

proc edge::count {kind {n 1}} {
    variable ncases
    dict incr ncases $kind $n
}

# A value just inside or just past a limit: limit (1 +- rel) on the side the
# sense says (min: measured >= limit, max: measured <= limit).
proc edge::at {sense lim side} {
    variable rel
    if {$sense ni {min max} || $side ni {in past}} { error "edge::at: $sense $side" }
    if {$lim == 0} { error "a limit of 0 has no relative edge" }
    set d [expr {$rel * abs($lim)}]
    set up [expr {($sense eq "min") == ($side eq "in")}]
    return [expr {$up ? $lim + $d : $lim - $d}]
}

# The bench's figure dict that gives a row's figure the value v (the slew
# row reads min(|slew_up|, |slew_dn|): both at v).
proc edge::figs {fig v} {
    if {$fig eq "slew"} { return [dict create slew_up $v slew_dn [expr {-$v}]] }
    return [dict create $fig $v]
}

# ---------------------------------------------------------------- inputs

set table [tame::check::table]
set points [tame::bench::ci_points]
# the dies and seed of the short form, as tame::check::run sets them when
# not told (no block, no simulation: it only reports)
set shortrun [tame::check::run -blocks __edges_none__ -quiet 1]
set ndies [dict get $shortrun dies]
set seed [dict get $shortrun seed]

# The amplifier blocks the check holds (a netlist and a spec each).
set amps {}
foreach b [tame::check::find_blocks [tame::path blocks] [tame::path specs]] {
    if {[dict get $b missing] eq ""} { lappend amps [dict get $b name] }
}

# What the files say, read here without the check's reader: the table's
# rows (id block figure), the keys of each spec file.
proc edge::file_rows {file} {
    set out {}
    foreach line [split [slurp $file] \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lappend out [lrange $t 0 2]
    }
    return $out
}
proc edge::file_keys {file} {
    set out {}
    foreach line [split [slurp $file] \n] {
        set t [string trim [lindex [split $line #] 0]]
        if {$t ne ""} { lappend out [lindex $t 0] }
    }
    return $out
}

# One report of one block: the report of tame::check::run (the proc its
# measurements go to) on figure dicts made here. pt_past: the point whose
# value is vpast ("" none); die_past: the die whose value is vpast (-1 none).
# Returns the judged row.
proc edge::amp_case {name spec rows row vin vpast pt_past die_past} {
    global table points ndies seed
    set fig [dict get $row figure]
    set state [dict create $name [dict create spec $spec rows $rows figures {} \
        block [dict create name $name blockdir [tame::path blocks $name] spec [dict get $spec _file] missing ""]]]
    set results [dict create]
    foreach pt $points {
        dict set results $name $pt [figs $fig [expr {$pt eq $pt_past ? $vpast : $vin}]]
    }
    set dies {}
    for {set k 0} {$k < $ndies} {incr k} {
        lappend dies [figs $fig [expr {$k == $die_past ? $vpast : $vin}]]
    }
    set mc [dict create $name [dict create dies $dies]]
    set res [tame::check::report $table $state $results $mc {} "edges" $points $ndies $seed 0]
    foreach r [dict get $res blocks $name rows] {
        if {[dict get $r id] eq [dict get $row id]} { return $r }
    }
    error "row [dict get $row id] is not in the report of $name"
}

# What is wrong with a judged row against what was wanted: result, the
# points that fail, the dies that fail ("" when all is as wanted).
proc edge::verdict {r want_result want_points want_nbad} {
    global points ndies
    set bad {}
    if {[dict get $r result] ne $want_result} { lappend bad "result [dict get $r result], not $want_result" }
    set failing {}
    foreach pt $points {
        set p [join $pt /]
        if {![dict exists $r results $p]} { lappend bad "no result at $p"; continue }
        if {[lindex [dict get $r results $p] 2] eq "FAIL"} { lappend failing $p }
    }
    set want_points [lmap pt $want_points {join $pt /}]
    if {$failing ne $want_points} { lappend bad "failing points {$failing}, not {$want_points}" }
    if {![dict exists $r results mc]} {
        lappend bad "no Monte Carlo result"
    } else {
        lassign [dict get $r results mc] wv wm ok mean sigma nbad n
        if {$nbad ne $want_nbad || $n ne $ndies || $ok ne [expr {$want_nbad ? "FAIL" : "PASS"}]} {
            lappend bad "Monte Carlo $ok, $nbad of $n dies fail, not $want_nbad of $ndies"
        }
    }
    return $bad
}

# ================================================================ table and spec rows

test edges-inputs {the check holds every amplifier block of specs/, short form at typical and extremes, a Monte Carlo of several dies} -body {
    set specs [lsort [lmap f [glob -directory [tame::path specs] *.spec] {file rootname [file tail $f]}]]
    list [expr {[lsort $amps] eq $specs}] [expr {[llength $amps] >= 3}] \
         [expr {[list tt 27] in $points && [llength $points] >= 3}] [expr {$ndies >= 2}]
} -result {1 1 1 1}

# Every row held on every amplifier block: inside everywhere PASSes; just
# past at one point (each point in turn) FAILs that point alone; just past
# on one die FAILs the Monte Carlo as 1 of N dies.
foreach name $amps {
    set spec [tame::spec::read [tame::path specs $name.spec]]
    set rows [tame::check::rows_for $name $spec $table]
    foreach row $rows {
        set id [dict get $row id]
        test edges-amp-$name-$id "$name, row $id ([dict get $row figure] [dict get $row sense] [dict get $row limit]): just inside PASSes at every point and die, just past FAILs at each point and on one die" -body {
            set bad {}
            if {[dict exists $row error]} { lappend bad "row carries an error: [dict get $row error]" }
            set sense [dict get $row sense]
            set lim [dict get $row limit]
            set vin [edge::at $sense $lim in]
            set vpast [edge::at $sense $lim past]
            lappend bad {*}[edge::verdict [edge::amp_case $name $spec $rows $row $vin $vpast {} -1] PASS {} 0]
            edge::count amp
            foreach pt $points {
                lappend bad {*}[lmap b [edge::verdict [edge::amp_case $name $spec $rows $row $vin $vpast $pt -1] \
                    FAIL [list $pt] 0] {expr {"past at [join $pt /]: $b"}}]
                edge::count amp
            }
            lappend bad {*}[lmap b [edge::verdict [edge::amp_case $name $spec $rows $row $vin $vpast {} [expr {$ndies - 1}]] \
                FAIL {} 1] {expr {"past on one die: $b"}}]
            edge::count amp
            set bad
        } -result {}
    }
}

test edges-slew-each-edge {the slew row takes the slower edge: rising or falling just past alone FAILs, both just inside PASS} -body {
    set name [lindex $amps 0]
    set spec [tame::spec::read [tame::path specs $name.spec]]
    set rows [tame::check::rows_for $name $spec $table]
    set row [lindex [lmap r $rows {expr {[dict get $r figure] eq "slew" ? $r : [continue]}}] 0]
    set lim [dict get $row limit]
    set res {}
    foreach {up dn} [list [edge::at min $lim in] [edge::at min $lim in] [edge::at min $lim past] [expr {-2 * $lim}] \
                          [expr {2 * $lim}] [expr {-[edge::at min $lim past]}]] {
        set v [tame::check::value_of slew [dict create slew_up $up slew_dn $dn]]
        lappend res [lindex [tame::check::judge $row $v] 0]
    }
    set res
} -result {PASS FAIL FAIL}

# The compensator rows: a value just inside PASSes, just past FAILs, and a
# value inside with one point (a corner of the TC row) just past FAILs there.
proc edge::comp_case {row v {pts {}}} {
    global table points ndies seed
    set comp [dict create [dict get $row figure] [dict create value $v note edges]]
    if {[llength $pts]} { dict set comp [dict get $row figure] points $pts }
    set res [tame::check::report $table {} {} {} $comp "edges" $points $ndies $seed 0]
    foreach r [dict get $res comp] {
        if {[dict get $r id] eq [dict get $row id]} { return $r }
    }
    error "row [dict get $row id] is not among the compensator rows"
}

foreach row $table {
    if {[dict get $row block] ne "compensator"} continue
    set id [dict get $row id]
    test edges-comp-$id "compensator row $id ([dict get $row figure] [dict get $row sense] [dict get $row limit]): just inside PASSes, just past FAILs, one point just past FAILs it" -body {
        set sense [dict get $row sense]
        set lim [dict get $row limit]
        set vin [edge::at $sense $lim in]
        set vpast [edge::at $sense $lim past]
        set corners [tame::pdk::corners]
        set pin {}
        foreach c $corners { dict set pin $c $vin }
        set ppast $pin
        dict set ppast [lindex $corners end] $vpast
        set a [edge::comp_case $row $vin $pin]
        set b [edge::comp_case $row $vpast]
        set c [edge::comp_case $row $vin $ppast]
        edge::count comp 3
        list [dict get $a result] [lsort -unique [lmap {p x} [dict get $a points] {lindex $x 1}]] \
             [dict get $b result] \
             [dict get $c result] [lmap {p x} [dict get $c points] {expr {[lindex $x 1] eq "FAIL" ? $p : [continue]}}]
    } -result [list PASS PASS FAIL FAIL [list [lindex [tame::pdk::corners] end]]]
}

test edges-count {every table row and every spec figure the check holds has its cases; their count matches one made from the files} -body {
    set frows [edge::file_rows [tame::path specs table.tcl]]
    set want_amp 0
    set reached {}
    foreach name $amps {
        set mine [lmap r $frows {expr {[lindex $r 1] in [list $name amps] ? $r : [continue]}}]
        set figs [lmap r $mine {lindex $r 2}]
        set n [llength $mine]
        foreach k [edge::file_keys [tame::path specs $name.spec]] {
            if {[dict exists $tame::check::spec_rows $k] && [lindex [dict get $tame::check::spec_rows $k] 0] ni $figs} { incr n }
        }
        incr want_amp [expr {$n * ([llength $points] + 2)}]
        lappend reached {*}[lmap r $mine {lindex $r 0}]
    }
    set comp [lmap r $frows {expr {[lindex $r 1] eq "compensator" ? [lindex $r 0] : [continue]}}]
    lappend reached {*}$comp
    # a row of the table no case reaches (held on a block the check does not hold)
    set orphans [lmap r $frows {expr {[lindex $r 0] in $reached ? [continue] : [lindex $r 0]}}]
    set got_amp [dict get $edge::ncases amp]
    set got_comp [dict get $edge::ncases comp]
    list [expr {$got_amp == $want_amp ? "amp ok" : "amp $got_amp cases, files say $want_amp"}] \
         [expr {$got_comp == 3 * [llength $comp] ? "comp ok" : "comp $got_comp cases, files say [expr {3 * [llength $comp]}]"}] \
         $orphans [expr {[llength $frows] == [llength $table] && $want_amp > 0}]
} -result {{amp ok} {comp ok} {} 1}

# ---------------------------------------------------------------- conditions

# A row's cond: the spec must carry at least the brief's load (cload) and at
# most its tolerance (settle_tol). Just inside: no problem; just past: the
# problem names the key, and the row FAILs in the report.
foreach row $table {
    if {![llength [dict get $row cond]]} continue
    set id [dict get $row id]
    set name [dict get $row block]
    test edges-cond-$id "row $id: each condition ([dict get $row cond]) just met is no problem, just missed FAILs the row" -body {
        set spec [tame::spec::read [tame::path specs $name.spec]]
        set res {}
        dict for {k v} [dict get $row cond] {
            # settle_tol is an upper bound, every other condition a lower one
            set sense [expr {$k eq "settle_tol" ? "max" : "min"}]
            foreach side {in past} {
                set s $spec
                dict set s $k [edge::at $sense $v $side]
                set p [tame::check::cond_problem $row $s]
                lappend res $k $side [expr {$p eq "" ? "ok" : [string match "*$k*" $p] ? "refused" : $p}]
                edge::count cond
            }
            # through the report: the spec just past, the figure well inside
            set s $spec
            dict set s $k [edge::at $sense $v past]
            set rows [tame::check::rows_for $name $s $table]
            set r [lindex [lmap x $rows {expr {[dict get $x id] eq $id ? $x : [continue]}}] 0]
            set lim [dict get $r limit]
            lappend res [dict get [edge::amp_case $name $s $rows $r [edge::at [dict get $r sense] $lim in] \
                [edge::at [dict get $r sense] $lim in] {} -1] result]
        }
        set res
    } -result [concat {*}[lmap k [dict keys [dict get $row cond]] {list $k in ok $k past refused FAIL}]]
}

# A spec figure that the table also holds must not ask for less: a spec at
# the table's limit x (1 -+ 1e-3) is no row of its own when at least as
# strict, and a FAIL row naming the table row when looser.
foreach name $amps {
    set spec [tame::spec::read [tame::path specs $name.spec]]
    foreach row $table {
        if {[dict get $row block] ni [list $name amps]} continue
        set key ""
        dict for {k fs} $tame::check::spec_rows {
            if {[lindex $fs 0] eq [dict get $row figure] && [dict exists $spec $k]} { set key $k }
        }
        if {$key eq ""} continue
        set id [dict get $row id]
        test edges-looser-$name-$id "$name: spec key $key at row $id's limit, as strict PASSes the rule, looser by 1e-3 is a FAIL row naming $id" -body {
            set res {}
            foreach side {in past} {
                set s $spec
                dict set s $key [edge::at [dict get $row sense] [dict get $row limit] $side]
                set errs [lmap r [tame::check::rows_for $name $s $table] {
                    expr {[dict exists $r error] && [string match "*looser than table row $id" [dict get $r error]] ? [dict get $r id] : [continue]}}]
                lappend res $side $errs
                edge::count looser
            }
            set res
        } -result [list in {} past [list spec:$key]]
    }
}

# ================================================================ inside the benches
# The compensator's figures come from its decks' results files (DECK.res,
# tame::chain::res_of) through tame::comp::chain_figures, mc_figures and
# startup_figures, then to the same report. The decks of the short form are
# written by the real writers (tame::comp::chain_decks, mc_decks) around a
# synthetic compensator; their results files are written here.

set bdir [file join $edir bench]
file mkdir $bdir
proc edge::row_of {figure} {
    global table
    foreach r $table { if {[dict get $r figure] eq $figure} { return $r } }
    error "no table row holds $figure"
}
proc edge::limit_of {figure} { return [dict get [row_of $figure] limit] }
proc edge::value_at {figure side} {
    set r [row_of $figure]
    return [at [dict get $r sense] [dict get $r limit] $side]
}

# The start-up row's tolerance, as its reason states it ("within 1 % of its
# final value").
regexp {within ([0-9.]+) %} [dict get [edge::row_of startup_time] reason] -> su_pct
set su_tol [expr {$su_pct / 100.0}]

# A synthetic compensator (bench stimulus, never a block): VPWR and VNW as
# ideal waveforms, one per case, chosen by the deck's temperature (each
# temperature of a start-up deck is a run of its own).
#   cases: list of dicts {glitch T dip F ripple P} (T: time after the ramp
#   at which VPWR last leaves the band, by twice the tolerance; F: depth of
#   a dip of VNW below VPWR; P: peak-to-peak of a triangle on VPWR over the
#   last part of the run, centred on the final value)
proc edge::fake_comp {file cases ramp tend vf} {
    global su_tol
    set t "* synthetic compensator for tests/edges.test: ideal waveforms (bench stimulus only)\n"
    append t ".subckt edge_comp vbat vss vdd vnw\n"
    set k 0
    set selv ""; set seln ""
    foreach c $cases {
        dict with c {}
        set tg [expr {$ramp + $glitch}]
        set hi [expr {$vf * (1 + 2 * $su_tol)}]
        set pw [list 0 0 $ramp $vf [expr {$tg - 2e-9}] $vf [expr {$tg - 1e-9}] $hi $tg $hi [expr {$tg + 1e-12}] $vf]
        if {$ripple > 0} {
            set t0 [expr {$tend - 0.15 * ($tend - $ramp)}]
            for {set j 0} {[set x [expr {$t0 + $j * 0.5e-6}]] < $tend - 1e-6} {incr j} {
                lappend pw $x [expr {$vf + ($j % 2 ? 0.5 : -0.5) * $ripple}]
            }
            # back to the final value, held to the end (no point at the end
            # itself: a breakpoint there can end the run a hair short of it)
            lappend pw [expr {$x + 0.25e-6}] $vf
        }
        append t "vp$k p$k vss pwl([join [lmap x $pw {format %.12g $x}] { }])\n"
        set td [expr {$ramp + 10e-6}]
        append t "vd$k d$k vss pwl(0 0 [format %.12g [expr {$td - 1e-6}]] 0 [format %.12g $td] [format %.12g $dip] [format %.12g [expr {$td + 1e-6}]] 0)\n"
        append selv "(temper < [expr {10 * $k + 5}] ? v(p$k) : "
        append seln "(temper < [expr {10 * $k + 5}] ? v(d$k) : "
        incr k
    }
    append t "bvdd vdd vss v = ${selv}0[string repeat ) $k]\n"
    append t "bvnw vnw vss v = v(vdd) - ${seln}0[string repeat ) $k]\n"
    append t ".ends edge_comp\n"
    tame::write_atomic $file $t
    return [dict create file $file subckt edge_comp]
}

# A results file as the deck writes it: name = value lines.
proc edge::write_res {deck values} {
    set t "* tame results (synthetic, tests/edges.test)\n"
    dict for {k v} $values { append t [format "%s = %.12e\n" $k $v] }
    tame::write_atomic [tame::chain::res_of $deck] $t
}

# --- the start-up bench: one ngspice deck, five cases
set su_lim [edge::limit_of startup_time]
set fwd_lim [edge::limit_of nwell_fwd_bias]
set ramp [lindex $tame::comp::ramps 0]
set ramp_s [tame::units::parse $ramp]
# a window long enough to see a time just past the limit, and the ripple
# over its last tenth after that
set settle_s [expr {2.0 * $su_lim}]
set tend [expr {$ramp_s + $settle_s}]
set vf 0.9
set tin [expr {$su_lim * (1 - $edge::rel)}]
set tpast [expr {$su_lim * (1 + $edge::rel)}]
set fin [edge::value_at nwell_fwd_bias in]
set fpast [edge::value_at nwell_fwd_bias past]
set su_cases [list \
    in     [dict create glitch $tin   dip $fin   ripple 0] \
    tpast  [dict create glitch $tpast dip $fin   ripple 0] \
    fpast  [dict create glitch $tin   dip $fpast ripple 0] \
    rin    [dict create glitch $tin   dip $fin   ripple [expr {$su_tol * $vf * (1 - $edge::rel)}]] \
    rpast  [dict create glitch $tin   dip $fin   ripple [expr {$su_tol * $vf * (1 + $edge::rel)}]]]
set su_temps [lmap i [lsearch -all $su_cases *] {expr {$i % 2 ? [continue] : 5 * $i}}]
set fake [edge::fake_comp [file join $bdir edge_comp.spice] [dict values $su_cases] $ramp_s $tend $vf]
set su_deck [tame::chain::startup_deck [file join $bdir startup_edges.sp] -comp $fake -ramp $ramp \
    -settle [tame::units::format $settle_s 6] -temps $su_temps -chain 0 -title "edges"]
tame::ngspice::run [list $su_deck] -quiet 1
set su_res [tame::chain::startup_results $su_deck]

# Each case as a deck of its own for tame::comp::startup_figures: the
# measured values of its temperature, under its own results file.
set su_set [dict create]
set i 0
foreach {case c} $su_cases {
    set deck [file join $bdir su_$case.sp]
    set v {}
    foreach q {vfin gap vmax ibat tset ripple} { dict set v ${q}_t0 [dict get $su_res $q $i] }
    edge::write_res $deck $v
    dict set su_set $case [list [list $deck tt [list [lindex $su_temps $i]] $ramp]]
    incr i
}

test edges-startup-measured {the start-up deck measures each synthetic case where it was put (settling time, dip, ripple)} -body {
    set bad {}
    set i 0
    foreach {case c} $su_cases {
        set ts [expr {[dict get $su_res tset $i] - $ramp_s}]
        if {abs($ts - [dict get $c glitch]) > 1e-9} { lappend bad "$case: settled [format %.9g $ts] s after the ramp, not [dict get $c glitch]" }
        if {abs(-[dict get $su_res gap $i] - [dict get $c dip]) > 1e-6} { lappend bad "$case: gap [dict get $su_res gap $i]" }
        if {abs([dict get $su_res ripple $i] - [dict get $c ripple]) > 1e-6} { lappend bad "$case: ripple [dict get $su_res ripple $i]" }
        incr i
    }
    set bad
} -result {}

test edges-startup-time {start-up: settled just inside the stated time PASSes, just past FAILs; ripple just under the tolerance PASSes, just over counts as never settled} -body {
    set row [edge::row_of startup_time]
    set res {}
    foreach case {in tpast rin rpast} {
        set f [tame::comp::startup_figures [dict get $su_set $case] {}]
        lappend res $case [lindex [tame::check::judge $row [dict get $f startup_time value]] 0]
        edge::count bench
    }
    set res
} -result {in PASS tpast FAIL rin PASS rpast FAIL}

test edges-fwd-startup {forward bias during start-up: a dip of VNW just inside the limit PASSes, just past FAILs} -body {
    set row [edge::row_of nwell_fwd_bias]
    set res {}
    foreach case {in fpast} {
        set f [tame::comp::startup_figures [dict get $su_set $case] {}]
        lappend res $case [lindex [tame::check::judge $row [dict get $f nwell_fwd_bias value]] 0]
        edge::count bench
    }
    set res
} -result {in PASS fpast FAIL}

test edges-startup-worst {over several decks the worst case decides: one case past among others inside FAILs both rows} -body {
    set set [concat [dict get $su_set in] [dict get $su_set rin] [dict get $su_set tpast] [dict get $su_set fpast]]
    set f [tame::comp::startup_figures $set {}]
    edge::count bench 2
    list [lindex [tame::check::judge [edge::row_of startup_time] [dict get $f startup_time value]] 0] \
         [lindex [tame::check::judge [edge::row_of nwell_fwd_bias] [dict get $f nwell_fwd_bias value]] 0] \
         [expr {abs([dict get $f nwell_fwd_bias value] - $fpast) < 1e-6}]
} -result {FAIL FAIL 1}

# The start-up decks of the check (tame::comp::startup_set, short and long
# form) must run long enough after the ramp to see a supply that settles
# just past the stated time; a shorter run cannot tell it from one that
# settles in time. (At issue 13 they do not: the 1 us ramp's decks end 50 us
# and the 1 ms ramp's 100 us after the ramp, and a supply that creeps into
# its 1 % band 200 us after the ramp was judged settled after 17-53 us.)
test edges-startup-window {every start-up deck of the check runs past the stated time after its ramp} -body {
    set bad {}
    foreach long {0 1} {
        foreach s [tame::comp::startup_set [file join $bdir set$long] $fake $long] {
            lassign $s deck corner temps r
            regexp -line {^tran \S+ (\S+) 0 } [slurp $deck] -> tf
            set after [expr {[tame::units::parse $tf] - [tame::units::parse $r]}]
            if {$after < $tpast} {
                lappend bad "[expr {$long ? "long" : "short"}] $corner ramp $r: runs [tame::units::format $after]s after the ramp"
            }
        }
    }
    lsort -unique $bad
} -result {}

# --- the chain decks (VDD range, current, steady forward bias, TC, line)
set chain [tame::comp::chain_decks [file join $bdir chain] $fake 0]
set vlo_lim [edge::limit_of vdd_dig_min]
set vhi_lim [edge::limit_of vdd_dig_max]
set vmid [expr {($vlo_lim + $vhi_lim) / 2.0}]
# knobs: the values put at one key of the decks (the others sit well inside)
proc edge::chain_res {chain knobs} {
    global vmid
    set k [dict merge [dict create vdd_dig_min in vdd_dig_max in iq in nwell_fwd_bias in tc_pct_per_c in line_pct_per_v in] $knobs]
    set tc_temps $tame::comp::tc_temps
    set tspan [expr {[tcl::mathfunc::max {*}$tc_temps] - [tcl::mathfunc::min {*}$tc_temps]}]
    set first 1
    set ci 0
    foreach c $chain {
        lassign $c deck corner temps vbats
        set v {}
        set vspan [expr {[lindex $vbats end] - [lindex $vbats 0]}]
        for {set ti 0} {$ti < [llength $temps]} {incr ti} {
            for {set bi 0} {$bi < [llength $vbats]} {incr bi} {
                set tag t${ti}_d0_b$bi
                set vdd $vmid
                set vpb $vmid
                # the current from the other batteries is not the row's: far past
                set ibat [expr {[lindex $vbats $bi] == 1.8 ? 0.5 * [limit_of iq] : 10 * [limit_of iq]}]
                if {$first} {
                    set vdd [value_at vdd_dig_min [dict get $k vdd_dig_min]]
                    set vpb [expr {$vdd - [value_at nwell_fwd_bias [dict get $k nwell_fwd_bias]]}]
                    set first 0
                } elseif {$ci == 1 && $ti == 0 && $bi == 0} {
                    set vdd [value_at vdd_dig_max [dict get $k vdd_dig_max]]
                    set vpb $vdd
                    set ibat [value_at iq [dict get $k iq]]
                }
                set dly 1e-9
                if {[llength $vbats] == 1} {
                    # TC decks: box TC of (1-d, 1, .., 1+d) is 2d/span x 100; the
                    # last corner at the knob, the others at half the limit
                    set tc [expr {$ci == [llength [tame::pdk::corners]] - 1 ? [value_at tc_pct_per_c [dict get $k tc_pct_per_c]] \
                        : 0.5 * [limit_of tc_pct_per_c]}]
                    set d [expr {$tc * $tspan / 200.0}]
                    set dly [expr {1e-9 * ($ti == 0 ? 1 - $d : $ti == [llength $temps] - 1 ? 1 + $d : 1)}]
                } else {
                    # line decks: 100 |d(hi) - d(lo)| / d(mid) / span; the last deck at the knob
                    set ln [expr {$ci == [llength $chain] - 1 ? [value_at line_pct_per_v [dict get $k line_pct_per_v]] \
                        : 0.5 * [limit_of line_pct_per_v]}]
                    set x [expr {$ln * $vspan / 100.0}]
                    set dly [expr {1e-9 * ($bi == 0 ? 1 - $x / 2 : $bi == [llength $vbats] - 1 ? 1 + $x / 2 : 1)}]
                }
                dict set v dly_$tag $dly
                dict set v vdd_$tag $vdd
                dict set v vpb_$tag $vpb
                dict set v idd_$tag 0.0
                dict set v ibat_$tag $ibat
            }
        }
        write_res $deck $v
        incr ci
    }
}

# --- the Monte Carlo decks (sigma ratio): the same dies uncompensated and
# compensated; the compensated delays are the uncompensated ones scaled
# about their mean, so sigma/mu compensated over uncompensated is the knob.
set mc [dict create 1 [tame::comp::mc_decks [file join $bdir mc] $fake $ndies 1]]
proc edge::mc_res {mcs ratio {drop 0}} {
    set mc [dict get $mcs 1]
    set k 0
    set per {}
    foreach fd [lmap x [dict get $mc fixed] {lindex $x 0}] {
        set n [regexp -all -line {^\* die } [slurp $fd]]
        set a {}
        for {set j 0} {$j < $n} {incr j} {
            dict set a dly_t0_d${j}_b0 [expr {1e-9 * (1 + 0.1 * sin($k + 1))}]
            incr k
        }
        lappend per $a
    }
    set all [concat {*}[lmap a $per {dict values $a}]]
    set mean [expr {[tcl::mathop::+ {*}$all] / double([llength $all])}]
    foreach fd [lmap x [dict get $mc fixed] {lindex $x 0}] nd [lmap x [dict get $mc netlist] {lindex $x 0}] a $per {
        set b {}
        dict for {key x} $a { dict set b $key [expr {$mean + $ratio * ($x - $mean)}] }
        # one delay fewer in a deck that keeps some (a deck of one die with
        # none left is refused earlier, by the results reader)
        if {$drop && [dict size $b] > 1} { dict unset b [lindex [dict keys $b] end]; set drop 0 }
        write_res $fd $a
        write_res $nd $b
    }
}
proc edge::mc_figs {mc side} {
    mc_res $mc [value_at sigma_ratio $side]
    global ndies
    return [tame::comp::mc_figures $mc $ndies]
}

# The whole set of compensator figures with one knob moved, judged by the report.
proc edge::comp_report {knobs {mcside in} {sucase in}} {
    global chain mc su_set table points ndies seed
    chain_res $chain $knobs
    set f [tame::comp::chain_figures $chain]
    set f [dict merge $f [mc_figs $mc $mcside]]
    set f [dict merge $f [tame::comp::startup_figures [dict get $su_set $sucase] $f]]
    set res [tame::check::report $table {} {} {} $f "edges" $points $ndies $seed 0]
    set out [dict create]
    foreach r [dict get $res comp] {
        if {[dict get $r result] ne "NOT RUN"} { dict set out [dict get $r figure] [dict get $r result] }
    }
    return $out
}

set produced {vdd_dig_min vdd_dig_max iq nwell_fwd_bias tc_pct_per_c line_pct_per_v sigma_ratio startup_time}

test edges-comp-benches-in {every compensator figure the benches give, just inside its limit at one deck and well inside elsewhere: every such row PASSes} -body {
    set r [edge::comp_report {}]
    edge::count bench
    list [lsort [dict keys $r]] [lsort -unique [dict values $r]]
} -result [list [lsort $produced] PASS]

foreach fig {vdd_dig_min vdd_dig_max iq nwell_fwd_bias tc_pct_per_c line_pct_per_v} {
    test edges-comp-bench-$fig "chain decks: $fig just past its limit at one deck FAILs its row alone" -body {
        set r [edge::comp_report [dict create $fig past]]
        edge::count bench
        lsort [lmap {k v} $r {expr {$v eq "FAIL" ? $k : [continue]}}]
    } -result [list $fig]
}

test edges-comp-bench-sigma {Monte Carlo decks: the sigma ratio just past its limit FAILs its row alone} -body {
    set r [edge::comp_report {} past]
    edge::count bench
    lsort [lmap {k v} $r {expr {$v eq "FAIL" ? $k : [continue]}}]
} -result sigma_ratio

test edges-comp-bench-startup {start-up decks through the whole chain of figures: settling or the dip just past FAILs its row alone} -body {
    set res {}
    foreach {case fig} {tpast startup_time fpast nwell_fwd_bias rpast startup_time} {
        set r [edge::comp_report {} in $case]
        edge::count bench
        lappend res $case [lsort [lmap {k v} $r {expr {$v eq "FAIL" ? $k : [continue]}}]]
    }
    set res
} -result {tpast startup_time fpast nwell_fwd_bias rpast startup_time}

test edges-comp-bench-tc-point {the TC row is judged per corner: the corner just past its limit FAILs, the others pass} -body {
    edge::chain_res $chain {tc_pct_per_c past}
    set f [tame::comp::chain_figures $chain]
    set row [edge::row_of tc_pct_per_c]
    edge::count bench
    lmap {c v} [dict get $f tc_pct_per_c points] {expr {[lindex [tame::check::judge $row $v] 0] eq "FAIL" ? $c : [continue]}}
} -result [lindex [tame::pdk::corners] end]

test edges-mc-count {the Monte Carlo of the sigma row refuses a deck that gave one delay fewer than its dies} -body {
    edge::mc_res $mc [edge::value_at sigma_ratio in] 1
    list [catch {tame::comp::mc_figures $mc $ndies} msg opts] [lindex [dict get $opts -errorcode] 0] \
         [string match "*gave [expr {$ndies - 1}] delays for $ndies dies*" $msg]
} -result {1 TAME 1}

# ================================================================ bad input: lookup

set dev nfet_01v8
set lmin [dict get [tame::pdk::device $dev] lmin]
set ltop [lindex $tame::gmid::lengths end]
set vsb_lo [lindex $tame::gmid::vsb_grid 0]
set vsb_hi [lindex $tame::gmid::vsb_grid end]
set vds_lo [lindex $tame::gmid::vds_grid 0]
set vds_hi [lindex $tame::gmid::vds_grid end]
set vgs_hi $tame::gmid::vgs_max

# "" when the lookup takes the arguments, else its one-line refusal
proc edge::lookup {args} {
    if {[catch {tame::gmid::lookup {*}$args} msg opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return "INTERNAL: $msg" }
        return $msg
    }
    return ""
}

test edges-lookup-length {lookup: L at the shortest length of each device is taken, 1e-4 um shorter is refused naming L; the same at the tables' longest} -body {
    set res {}
    foreach d [tame::pdk::device_names] {
        set lo [dict get [tame::pdk::device $d] lmin]
        lappend res $d [edge::lookup $d tt 27 $lo -gmid 12] \
            [string match "*L=[expr {$lo - $edge::abs}]*" [edge::lookup $d tt 27 [expr {$lo - $edge::abs}] -gmid 12]]
        edge::count lookup 2
    }
    lappend res top [edge::lookup $dev tt 27 $ltop -gmid 12] \
        [string match "*L=[expr {$ltop + $edge::abs}]*outside*" [edge::lookup $dev tt 27 [expr {$ltop + $edge::abs}] -gmid 12]]
    edge::count lookup 2
    set res
} -result [list {*}[concat {*}[lmap d [tame::pdk::device_names] {list $d {} 1}]] top {} 1]

test edges-lookup-bias {lookup: VSB, VDS and VGS at each end of the tables are taken, 1e-4 V beyond is refused naming the quantity} -body {
    set res {}
    foreach {what opt edge dir} [list VSB -vsb $vsb_lo -1 VSB -vsb $vsb_hi 1 VDS -vds $vds_lo -1 VDS -vds $vds_hi 1 \
                                       VGS -vgs 0 -1 VGS -vgs $vgs_hi 1] {
        set base [dict create -gmid 12]
        if {$opt eq "-vgs"} { set base {} }
        set ok [edge::lookup $dev tt 27 1 {*}$base $opt $edge]
        set past [expr {$edge + $dir * $edge::abs}]
        set no [edge::lookup $dev tt 27 1 {*}$base $opt $past]
        lappend res "$what $edge: [expr {$ok eq "" ? "taken" : $ok}]" \
            "$what $past: [expr {[string match "$what*=$past*outside*" $no] ? "refused" : $no}]"
        edge::count lookup 2
    }
    set res
} -result [list "VSB $vsb_lo: taken" "VSB [expr {$vsb_lo - 1e-4}]: refused" "VSB $vsb_hi: taken" "VSB [expr {$vsb_hi + 1e-4}]: refused" \
                "VDS $vds_lo: taken" "VDS [expr {$vds_lo - 1e-4}]: refused" "VDS $vds_hi: taken" "VDS [expr {$vds_hi + 1e-4}]: refused" \
                "VGS 0: taken" "VGS -0.0001: refused" "VGS $vgs_hi: taken" "VGS [expr {$vgs_hi + 1e-4}]: refused"]

test edges-lookup-gmid {lookup: gm/ID just inside the curve's range (its peak and its strong-inversion end) is taken, just outside is refused} -body {
    set parts [tame::gmid::parts $dev tt 27 1 0 0.9]
    set r [lmap g [tame::gmid::blend $parts gm] i [tame::gmid::blend $parts id] {expr {$g / max($i, 1e-30)}}]
    set peak [tcl::mathfunc::max {*}$r]
    set end [lindex $r end]
    set res {}
    foreach {x want} [list [edge::at max $peak in] "" [edge::at max $peak past] refused \
                           [edge::at min $end in] "" [edge::at min $end past] refused] {
        set m [edge::lookup $dev tt 27 1 -gmid $x]
        lappend res [expr {$m eq "" ? "" : [string match "gm/ID=*not reachable*" $m] ? "refused" : $m}]
        edge::count lookup
    }
    set res
} -result {{} refused {} refused}

test edges-lookup-idw {lookup: a current density just under what the device carries at the top VGS is taken, just over is refused} -body {
    set parts [tame::gmid::parts $dev tt 27 1 0 0.9]
    set n [llength [tame::gmid::vgs_grid]]
    set top [expr {exp([tame::gmid::log_id_at $parts [expr {$n - 1}]]) / $tame::gmid::wref}]
    edge::count lookup 2
    list [edge::lookup $dev tt 27 1 -id_w [edge::at max $top in]] \
         [string match "current density*exceeds*" [edge::lookup $dev tt 27 1 -id_w [edge::at max $top past]]]
} -result {{} 1}

test edges-lookup-cli {tame lookup: L 1e-4 um under the shortest and VSB 1e-4 V over the top are one line naming them, exit 1; the edges themselves print} -body {
    set lpast [expr {$lmin - $edge::abs}]
    set vpast [expr {$vsb_hi + $edge::abs}]
    set a [tame_cli lookup $dev tt 27 $lpast -gmid 12]
    set b [tame_cli lookup $dev tt 27 $lmin -gmid 12]
    set c [tame_cli lookup $dev tt 27 $lmin -gmid 12 -vsb $vpast]
    set d [tame_cli lookup $dev tt 27 $lmin -gmid 12 -vsb $vsb_hi]
    edge::count cli 4
    list [one_line_error $a] [string match "*L=$lpast um*" [lindex $a 2]] \
         [lindex $b 0] [regexp -line {^vgs\s} [lindex $b 1]] \
         [one_line_error $c] [string match "*VSB*=$vpast is outside*" [lindex $c 2]] \
         [lindex $d 0] [lindex $d 2]
} -result {1 1 0 1 1 1 0 {}}

# ================================================================ bad input: sizer

set ref_spec [tame::path specs ref_amp.spec]
set sdir [file join $edir size]
file mkdir $sdir

# A copy of a spec file with keys changed in place (the same line numbers),
# in a folder of its own (the file keeps its name: the name key follows it).
proc edge::spec_with {src tag changes} {
    global sdir
    set lines [split [slurp $src] \n]
    foreach {k v} $changes {
        set i [lsearch -regexp $lines "^$k\\s"]
        if {$i < 0} { error "no key $k in $src" }
        lset lines $i "$k [expr {[string is double -strict $v] ? [format %.10g $v] : $v}]"
    }
    set f [file join $sdir $tag [file tail $src]]
    tame::write_atomic $f [join $lines \n]\n
    return $f
}

# The line of a key in a spec file.
proc edge::line_of {file key} {
    return [expr {[lsearch -regexp [split [slurp $file] \n] "^$key\\s"] + 1}]
}

# tame::size::run on a spec file up to the topology's sizer, which is
# stood in for here (sizing itself is tests/size.test's): "taken" when every
# gate before it lets the spec through, else the refusal.
proc edge::size_gates {file} {
    set saved {}
    foreach ns {miller fc} {
        rename ::tame::size::${ns}::size ::edge::real_$ns
        proc ::tame::size::${ns}::size {spec} { return [dict create block [dict get $spec name]] }
    }
    set code [catch {tame::size::run $file} msg opts]
    foreach ns {miller fc} {
        rename ::tame::size::${ns}::size {}
        rename ::edge::real_$ns ::tame::size::${ns}::size
    }
    if {!$code} { return taken }
    if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return "INTERNAL: $msg" }
    return $msg
}

# A refusal as wanted: it names the file, the key's line and the key.
proc edge::refuses {msg file key} {
    return [string match "$file:[line_of $file $key]: key '$key': *" $msg]
}

set rs [tame::spec::read $ref_spec]
set a $edge::abs
# Each gate of the sizer: tag, key named, changes just inside, changes just past.
# The supply limits are the sizer's own (tame::size::check_spec: the 1.8 V
# devices' rating 1.95 V, a two-transistor stack's 1.2 V); the others are
# relations between keys of the spec.
set sw_lo [dict get $rs swing_lo]; set sw_hi [dict get $rs swing_hi]
set ic_lo [dict get $rs icmr_lo]; set ic_hi [dict get $rs icmr_hi]
set gmin [tame::size::gbw_for_settling $rs]
set tslew [expr {[dict get $rs step] / [dict get $rs slew]}]
set size_gates [list \
    supply_hi   supply      [list supply 1.95] [list supply [expr {1.95 + $a}]] \
    supply_lo   supply      [list supply 1.2 swing_hi 1.15 icmr_hi 1.0] [list supply [expr {1.2 - $a}]] \
    swing_sup   swing_hi    [list swing_hi [dict get $rs supply]] [list swing_hi [expr {[dict get $rs supply] + $a}]] \
    icmr_sup    icmr_hi     [list icmr_hi [dict get $rs supply]] [list icmr_hi [expr {[dict get $rs supply] + $a}]] \
    swing_empty swing_hi    [list swing_lo [expr {$sw_hi - $a}] vout_dc $sw_hi] [list swing_lo $sw_hi vout_dc $sw_hi] \
    icmr_empty  icmr_hi     [list icmr_lo [expr {$ic_hi - $a}]] [list icmr_lo $ic_hi] \
    vout_lo     vout_dc     [list vout_dc $sw_lo] [list vout_dc [expr {$sw_lo - $a}]] \
    vout_hi     vout_dc     [list vout_dc $sw_hi] [list vout_dc [expr {$sw_hi + $a}]] \
    pm          pm          [list pm [edge::at max 90 in]] [list pm 90] \
    ibias       ibias       [list ibias [edge::at max [dict get $rs imax] in]] [list ibias [dict get $rs imax]] \
    settle_tol  settle_tol  [list settle_tol [edge::at max 1 in]] [list settle_tol 1] \
    settle_slew settle_time [list settle_time [expr {0.5 * $tslew * (1 + $edge::rel)}] gbw 1t] [list settle_time [expr {0.5 * $tslew * (1 - $edge::rel)}] gbw 1t] \
    gbw_settle  gbw         [list gbw [edge::at min $gmin in]] [list gbw [edge::at min $gmin past]] \
    follower_lo icmr_lo     [list config follower icmr_lo $sw_lo icmr_hi $sw_hi] [list config follower icmr_lo [expr {$sw_lo + $a}] icmr_hi $sw_hi] \
    follower_hi icmr_lo     [list config follower icmr_lo $sw_lo icmr_hi $sw_hi] [list config follower icmr_lo $sw_lo icmr_hi [expr {$sw_hi - $a}]]]

foreach {tag key in past} $size_gates {
    test edges-size-$tag "sizer gate $tag: just inside is taken up to the topology's sizer, just past is refused naming file, line and key '$key'" -body {
        set fin [edge::spec_with $ref_spec $tag-in $in]
        set fpast [edge::spec_with $ref_spec $tag-past $past]
        set r1 [edge::size_gates $fin]
        set r2 [edge::size_gates $fpast]
        edge::count size 2
        list $r1 [expr {[edge::refuses $r2 $fpast $key] ? "refused" : $r2}]
    } -result {taken refused}
}

test edges-spec-signs {spec reader: every positive key at 0 and every zero-or-positive key at -1e-4 are refused naming file, line and key; 1e-4 and 0 are read} -body {
    set bad {}
    dict for {k d} $tame::spec::keys {
        set kind [lindex $d 0]
        if {$kind ni {num num0} || ![dict exists $rs $k]} continue
        lassign [expr {$kind eq "num" ? [list 1e-4 0] : [list 0 -1e-4]}] good no
        set f1 [edge::spec_with $ref_spec sign-$k-in [list $k $good]]
        set f2 [edge::spec_with $ref_spec sign-$k-past [list $k $no]]
        if {[catch {tame::spec::read $f1} m]} { lappend bad "$k $good refused: $m" }
        if {![catch {tame::spec::read $f2}  m] || ![edge::refuses $m $f2 $k]} { lappend bad "$k $no: $m" }
        edge::count spec 2
    }
    set bad
} -result {}

test edges-size-cli {tame size: a supply 1e-4 V over the rating is one line naming file, line and key, exit 1, nothing written} -body {
    set f [edge::spec_with $ref_spec cli-past [list supply [expr {1.95 + $edge::abs}]]]
    set out [file join $sdir cli-out]
    set r [tame_cli size $f -o $out]
    edge::count cli
    list [one_line_error $r] [edge::refuses [regsub {^tame size: } [string trim [lindex $r 2]] {}] $f supply] [file exists $out]
} -result {1 1 0}

# ================================================================ bad input: width
# The width limit of the kit's models (tame::pdk::wmin) is held in one place
# of the code: the planted fault pair_w4 divides the input pair's width by
# four only while the result stays >= wmin, else its finger count, else it
# refuses. (The sizer draws every device in unit fingers of 2 um and the
# lookup works per um of width: neither takes a width.)

set wmin $tame::pdk::wmin
proc edge::pair_block {dir w m} {
    set name edgepair
    set t ".subckt $name vdd vss inp inn out ibias\n"
    append t "XM1 n1 inp tail vss sky130_fd_pr__nfet_01v8 W=$w L=1 nf=1 mult=$m m=$m\n"
    append t "XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=$w L=1 nf=1 mult=$m m=$m\n"
    append t "XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1\n"
    append t ".ends $name\n"
    tame::write_atomic [file join $dir $name $name.spice] $t
    return [file join $dir $name]
}

test edges-width {pair_w4: W/4 exactly at the minimum width is taken; 0.01 um under it takes the finger count when it divides, and is refused naming the file and device when it does not} -body {
    set w_in [expr {4 * $wmin}]
    set w_past [expr {4 * ($wmin - 0.01)}]
    set res {}
    set bd [edge::pair_block [file join $edir w_in] $w_in 1]
    set t [slurp [file join [tame::check::plant_fault $bd pair_w4 [file join $edir w_in_f]] edgepair.spice]]
    lappend res [regexp -all "W=[format %.4g $wmin] " $t]
    set bd [edge::pair_block [file join $edir w_m4] $w_past 4]
    set t [slurp [file join [tame::check::plant_fault $bd pair_w4 [file join $edir w_m4_f]] edgepair.spice]]
    lappend res [regexp -all "W=[format %.4g $w_past] L=1 nf=1 mult=4 m=1" $t]
    set bd [edge::pair_block [file join $edir w_past] $w_past 1]
    lappend res [catch {tame::check::plant_fault $bd pair_w4 [file join $edir w_past_f]} msg] \
        [string match "[file join $bd edgepair.spice]: cannot divide the width of 'XM1'*" $msg] \
        [file exists [file join $edir w_past_f]]
    edge::count width 3
    set res
} -result {2 2 1 1 0}

test edges-width-cli {tame check -fault pair_w4: the width edge on the command line, taken (exit 0, the copy printed) and refused (one line, exit 1)} -body {
    set root_in [file join $edir wcli_in]
    set root_past [file join $edir wcli_past]
    edge::pair_block $root_in [expr {4 * $wmin}] 1
    edge::pair_block $root_past [expr {4 * ($wmin - 0.01)}] 1
    set a [tame_cli check -fault pair_w4 edgepair -blockroot $root_in -o [file join $edir wcli_in_f]]
    set b [tame_cli check -fault pair_w4 edgepair -blockroot $root_past -o [file join $edir wcli_past_f]]
    edge::count cli 2
    list [lindex $a 0] [string trim [lindex $a 1]] [one_line_error $b] [string match "*edgepair.spice: cannot divide the width of 'XM1'*" [lindex $b 2]]
} -result [list 0 [file join $edir wcli_in_f edgepair] 1 1]

# ================================================================ the count

test edges-cases {the cases of each kind ran, none skipped} -body {
    set n $edge::ncases
    list [expr {[dict get $n bench] >= 20}] [expr {[dict get $n lookup] >= 26}] [expr {[dict get $n size] == [llength $size_gates] / 2}] \
         [expr {[dict get $n cond] >= 6}] [expr {[dict get $n looser] >= 2 * [llength $amps]}] [dict get $n width] [expr {[dict get $n cli] >= 7}]
} -result {1 1 1 1 1 3 1}

# ---------------------------------------------------------------- DRC, LVS, layout check
# The DRC decks at each spacing rule's edge (two shapes at the rule and one
# 5 nm grid step under it, both decks), LVS against a finger, segment or MiM
# tile one grid step off or a finger missing, and the layout check against a
# ring gap of one grid step, the block's outer ring removed and the shield
# missing over one track: files of their own, sourced here.
source [file join [file dirname [info script]] edges_drc.tcl]
source [file join [file dirname [info script]] edges_lvs.tcl]
source [file join [file dirname [info script]] edges_layout.tcl]

cleanupTests
