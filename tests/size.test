# tests/size.test: the spec files and the equation-based sizer (issue 3).
#   - the sizer's measured constants (overlap, junction, MiM, res_high_po)
#     still hold for the kit, re-measured by one ngspice deck;
#   - its fast table point agrees with tame::gmid::lookup;
#   - each of the three specs sizes, with no ngspice deck and a bounded
#     number of table lookups, to a netlist and plan that follow
#     docs/interfaces.md, and blocks/ holds what the code writes today;
#   - every malformed spec in tests/cases/badspecs is rejected with its own
#     one-line message, and nothing is written;
#   - the sized netlists meet their specs in simulation (bench writer's
#     tame::bench::measure) at tt 27, ss -20 and ff 80, and the prediction
#     holds at tt 27 (gain 3 dB, GBW 10 %, PM 5 deg);
#   - a planted fault: the Miller MiM array halved makes the PM check fail.
source [file join [file dirname [info script]] common.tcl]

set specs {ref_amp supply_amp well_buf}
set out [file join $::scratch size]
file delete -force $out
file mkdir $out

# ---------------------------------------------------------------- constants

# One deck at tt 27: the overlap and junction capacitance per um of each
# device (unit finger, as the netlists write them), the MiM unit and the
# res_high_po_1p41 segment (resistance and substrate capacitance).
proc const_deck {dir} {
    set d "* tame size constants\n[tame::pdk::lib_line tt]\n"
    set pr {}
    foreach dev [tame::pdk::device_names] {
        set r [tame::pdk::device $dev]
        set k [dict get $r kind]
        append d "x$dev d$k g$k 0 0 [dict get $r model] W=2 L=0.5\n"
        foreach q {cgdo capbd capbs} {
            lappend pr "print @m.x$dev.m[dict get $r model]\[$q\]"
        }
    }
    append d "vgn gn 0 0.75\nvdn dn 0 0.9\nvgp gp 0 -0.75\nvdp dp 0 -0.9\n"
    append d "xc c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\nvc c 0 dc 0 ac 1\n"
    append d "xr1 ra 0 0 sky130_fd_pr__res_high_po_1p41 L=10\nvra ra 0 1\n"
    append d "xr2 rb 0 0 sky130_fd_pr__res_high_po_1p41 L=20\nvrb rb 0 1\n"
    append d "xr3 rc rc 0 sky130_fd_pr__res_high_po_1p41 L=20\nvrc rc 0 dc 0 ac 1\n"
    append d ".control\nop\n[join $pr \n]\n"
    append d "let r10 = -1/i(vra)\nlet r20 = -1/i(vrb)\nprint r10\nprint r20\n"
    append d "ac lin 1 1meg 1meg\nlet cmim = -imag(i(vc))/(2*pi*1e6)\nlet cres = -imag(i(vrc))/(2*pi*1e6)\nprint cmim\nprint cres\n"
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    set deck [file join $dir const.sp]
    tame::write_atomic $deck $d
    return $deck
}

test size-constants {the sizer's measured kit constants hold (within 3 %)} -body {
    set dir [file join $out const]
    file mkdir $dir
    set log [lindex [tame::ngspice::run [list [const_deck $dir]] -quiet 1] 0]
    set text [slurp $log]
    set bad {}
    set near {{name got want} {
        upvar bad bad
        if {abs($got - $want) > 0.03 * abs($want)} { lappend bad "$name: measured $got, sizer uses $want" }
    }}
    foreach dev [tame::pdk::device_names] {
        set model [dict get [tame::pdk::device $dev] model]
        set p [dict get $tame::size::parasitics $dev]
        foreach {q key} {cgdo cov capbd cjd capbs cjs} {
            regexp "@m.x$dev.m$model\\\[$q\\\] = (\\S+)" $text -> v
            apply $near "$dev $q" [expr {$v / 2.0}] [dict get $p $key]
        }
    }
    regexp {r10 = (\S+)} $text -> r10
    regexp {r20 = (\S+)} $text -> r20
    regexp {cmim = (\S+)} $text -> cmim
    regexp {cres = (\S+)} $text -> cres
    apply $near "res L=10" $r10 [tame::size::rseg 10]
    apply $near "res L=20" $r20 [tame::size::rseg 20]
    apply $near "mim 10x10" $cmim [tame::size::mim_unit 10]
    apply $near "res L=20 substrate C" $cres [tame::size::rseg_cap 20]
    join $bad \n
} -result {}

test size-point {a lookup by current density inverts a lookup by gm/ID or VGS} -body {
    set bad {}
    foreach {dev c t l vsb vds mode x} {
        nfet_01v8_lvt tt 27 0.7 0.13 0.63 gmid 15
        pfet_01v8 ss -20 1.5 0.1 0.4 gmid 11
        nfet_01v8 ff 80 1 0 0.3 vgs 0.71
    } {
        set b [tame::gmid::lookup $dev $c $t $l -$mode $x -vds $vds -vsb $vsb]
        set c2 [tame::size::point $dev $c $t $l $vsb $vds -id_w [dict get $b id_w]]
        if {abs([dict get $c2 vgs] - [dict get $b vgs]) > 1e-4} { lappend bad "$dev -id_w inverse: [dict get $c2 vgs] vs [dict get $b vgs]" }
        if {abs([dict get $c2 gm_gds] / [dict get $b gm_gds] - 1) > 1e-3} { lappend bad "$dev gm/gds: [dict get $c2 gm_gds] vs [dict get $b gm_gds]" }
    }
    join $bad \n
} -result {}

# ---------------------------------------------------------------- sizing

# Size each spec, counting what it costs: table lookups and ngspice decks.
# Counts, not seconds: a loaded machine stretched the old 1 s limit (1.09 s).
set designs [dict create]
set costs [dict create]
foreach s $specs {
    set lookups $tame::gmid::lookups
    set decks $tame::ngspice::started
    set d [tame::size::run [file join $::root specs $s.spec]]
    dict set costs $s [list [expr {$tame::gmid::lookups - $lookups}] [expr {$tame::ngspice::started - $decks}]]
    dict set designs $s $d
    tame::netlist::write $d [file join $out $s]
}

# The sizer is equations on table lookups: no simulator, and at most 700
# lookups a spec (measured 253 ref_amp, 474 supply_amp, 229 well_buf; about
# a millisecond each), so a search that grows out of hand fails here.
test size-cost {each spec sizes from the tables alone: no ngspice deck, at most 700 lookups} -body {
    set bad {}
    dict for {s c} $costs {
        lassign $c lookups decks
        if {$decks != 0 || $lookups < 1 || $lookups > 700} { lappend bad "$s: $lookups lookups, $decks ngspice decks" }
    }
    join $bad \n
} -result {}

test size-topologies {both topologies are sized and used} -body {
    lsort -unique [lmap s $specs {dict get [dict get $designs $s] topology}]
} -result {folded_cascode miller}

test size-corners {every design is checked at tt 27 and all five corners at both temperature extremes} -body {
    set want {}
    foreach c {ss ff sf fs} { foreach t {-20 80} { lappend want "$c $t" } }
    set bad {}
    foreach s $specs {
        set have [dict keys [dict get [dict get $designs $s] corners]]
        foreach w [list "tt 27" {*}$want] { if {$w ni $have} { lappend bad "$s: $w not checked" } }
    }
    join $bad
} -result {}

test size-fc-fold {folded cascode: the top sources carry more than the tail at every check corner (slewing keeps the fold nodes)} -body {
    set bad {}
    foreach s $specs {
        set d [dict get $designs $s]
        if {[dict get $d topology] ne "folded_cascode"} continue
        dict for {c f} [dict get $d corners] {
            set o [dict get $f ops]
            # currents at the corner are gm / (gm/ID)
            set i0 [expr {[dict get $o M0 gm] / [dict get $o M0 gm_id]}]
            set i3 [expr {[dict get $o M3 gm] / [dict get $o M3 gm_id]}]
            if {$i3 <= $i0} { lappend bad [format "%s %s: I3 %.2f uA <= I0 %.2f uA" $s $c [expr {$i3 * 1e6}] [expr {$i0 * 1e6}]] }
        }
    }
    join $bad
} -result {}

test size-netlists {netlists follow docs/interfaces.md: pins, kit devices only, plan agrees} -body {
    set bad {}
    foreach s $specs {
        set text [slurp [file join $out $s $s.spice]]
        if {![regexp -line "^\\.subckt $s vdd vss inp inn out ibias\$" $text]} { lappend bad "$s: subckt line" }
        if {![regexp -line "^\\.ends $s\$" $text]} { lappend bad "$s: .ends" }
        set inside 0
        foreach line [split $text \n] {
            if {[string match .subckt* $line]} { set inside 1; continue }
            if {[string match .ends* $line]} { set inside 0; continue }
            if {!$inside || $line eq "" || [string match "\\**" $line]} continue
            if {![string match X* $line] || [lsearch -glob $line sky130_fd_pr__*] < 0} {
                lappend bad "$s: not a kit device: $line"
            }
        }
        set plan [slurp [file join $out $s $s.plan]]
        if {[catch {dict size $plan}]} { lappend bad "$s: plan is not a Tcl dict"; continue }
        dict for {m r} [dict get $plan devices] {
            set nets [dict get $r nets]
            set re "^X$m [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] sky130_fd_pr__[dict get $r model] W=2 L=[dict get $r l] nf=1 mult=[dict get $r nf] m=[dict get $r nf]\$"
            if {![regexp -line $re $text]} { lappend bad "$s: $m of the plan is not in the netlist" }
        }
        dict for {g r} [dict get $plan groups] {
            if {[dict get $r style] eq "common_centroid"} {
                foreach m [dict get $r members] {
                    if {[dict get $plan devices $m nf] % 2} { lappend bad "$s: $m in common-centroid $g has odd nf" }
                }
            }
        }
        dict for {c r} [dict get $plan caps] {
            if {![regexp -line "^X$c \\S+ \\S+ sky130_fd_pr__cap_mim_m3_1 W=\\S+ L=\\S+ m=[dict get $r count]\$" $text]} {
                lappend bad "$s: cap $c"
            }
        }
        dict for {rn r} [dict get $plan resistors] {
            set n [llength [regexp -all -inline -line "^X${rn}_\\d+ .*res_high_po_1p41 L=\\S+ m=1\$" $text]]
            if {$n != [dict get $r nseg]} { lappend bad "$s: $rn has $n segments, plan says [dict get $r nseg]" }
        }
        if {![regexp -line {^XDUM1 } $text]} { lappend bad "$s: no dummies" }
    }
    join $bad \n
} -result {}

test size-blocks-current {blocks/NAME holds what the sizer writes today (netlist and plan)} -body {
    set stale {}
    foreach s $specs {
        foreach f [list $s.spice $s.plan] {
            set a [file join $::root blocks $s $f]
            if {![file exists $a] || [slurp $a] ne [slurp [file join $out $s $f]]} { lappend stale blocks/$s/$f }
        }
    }
    join $stale
} -result {}

# ---------------------------------------------------------------- bad specs

test size-badspecs {every malformed spec is rejected with its own one-line message, nothing written} -body {
    set bad {}
    set msgs {}
    set files [lsort [glob [file join $::root tests cases badspecs *.spec]]]
    if {[llength $files] < 10} { lappend bad "only [llength $files] malformed specs" }
    foreach f $files {
        set want ""
        regexp -line {^# expect: (.*)$} [slurp $f] -> want
        set dir [file join $out bad [file rootname [file tail $f]]]
        set code [catch {
            set d [tame::size::run $f]
            tame::netlist::write $d $dir
        } msg opts]
        if {!$code} { lappend bad "[file tail $f]: accepted"; continue }
        if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { lappend bad "[file tail $f]: not a user error: $msg"; continue }
        if {[string first $want $msg] < 0} { lappend bad "[file tail $f]: '$msg' lacks '$want'" }
        if {[llength [split $msg \n]] != 1} { lappend bad "[file tail $f]: more than one line" }
        if {![string match "*[file tail $f]:*" $msg]} { lappend bad "[file tail $f]: message does not name the file: $msg" }
        if {[file exists $dir]} { lappend bad "[file tail $f]: output written" }
        lappend msgs $msg
    }
    if {[llength [lsort -unique $msgs]] != [llength $msgs]} { lappend bad "two specs share a message" }
    join $bad \n
} -result {}

test size-cli-error {the command line prints one line for a bad spec and writes nothing} -body {
    set dir [file join $out cli_bad]
    set res [tame_cli size [file join $::root tests cases badspecs bad_gbw_infeasible.spec] -o $dir]
    list [one_line_error $res] [file exists $dir] [string match "*key 'gbw': infeasible*nearest feasible gbw*" [lindex $res 2]]
} -result {1 0 1}

# ---------------------------------------------------------------- simulation

# One batch of decks through the bench writer: every block at tt 27, ss -20
# and ff 80 (AC figures; the well buffer's settling and slew as well: the
# brief's figure for it), and the planted faults at tt 27.
set corners3 {tt 27 ss -20 ff 80}
set items {}
set keys {}
foreach s $specs {
    set spec [dict get [dict get $designs $s] spec]
    set figs {gain_db gbw pm iq}
    if {$s eq "well_buf"} { lappend figs settle_time slew_up slew_dn }
    foreach {c t} $corners3 {
        lappend items [list [file join $out $s] $spec $c $t $figs]
        lappend keys "$s $c $t"
    }
}
# Planted fault: the Miller MiM array halved, on copies of the sized blocks.
set faults {}
foreach s $specs {
    set d [dict get $designs $s]
    if {[dict get $d topology] ne "miller"} continue
    # its own name: the bench's decks live under build/bench/NAME
    set fname ${s}_halfcc
    set dir [file join $out fault $fname]
    file mkdir $dir
    set text [slurp [file join $out $s $s.spice]]
    regexp -line {^XCC .* m=(\d+)$} $text -> m
    regsub -line {^(XCC .* m=)\d+$} $text "\\1[expr {$m / 2}]" text
    regsub -all -line "^(\\.(subckt|ends) )$s" $text "\\1$fname" text
    tame::write_atomic [file join $dir $fname.spice] $text
    lappend items [list $dir [dict get $d spec] tt 27 {gain_db gbw pm}]
    lappend keys "fault_$s tt 27"
    lappend faults $s
}
set sim [dict create]
foreach k $keys r [tame::bench::measure_many $items -label "size.test benches"] { dict set sim $k $r }

# A measured figure against its spec limit; FAIL lines name both.
proc spec_fails {name spec r} {
    set bad {}
    foreach {k sense key} {gain_db min gain_db gbw min gbw pm min pm iq max imax settle_time max settle_time slew_up min slew slew_dn min slew} {
        if {![dict exists $r $k]} continue
        set v [dict get $r $k]; set lim [dict get $spec $key]
        if {($sense eq "min" && $v < $lim) || ($sense eq "max" && $v > $lim)} {
            lappend bad [format "FAIL %s %s = %s (limit %s %s)" $name $k [tame::units::format $v] [expr {$sense eq "min" ? ">=" : "<="}] [tame::units::format $lim]]
        }
    }
    return $bad
}

test size-sim-spec {each sized block meets its spec in simulation at tt 27, ss -20, ff 80} -body {
    set bad {}
    foreach s $specs {
        set spec [dict get [dict get $designs $s] spec]
        foreach {c t} $corners3 {
            lappend bad {*}[spec_fails "$s $c $t" $spec [dict get $sim "$s $c $t"]]
        }
    }
    if {[llength $bad]} { puts [join $bad \n] }
    join $bad \n
} -result {}

test size-sim-prediction {prediction against simulation at tt 27: gain 3 dB, GBW 10 %, PM 5 deg} -body {
    set bad {}
    foreach s $specs {
        set d [dict get $designs $s]
        set r [dict get $sim "$s tt 27"]
        foreach line [tame::size::compare $d $r] { lappend bad "FAIL $s: $line" }
        set p [dict get $d corners "tt 27"]
        puts [format "size.test %-10s predicted gain %.1f dB GBW %s PM %.1f | simulated gain %.1f dB GBW %s PM %.1f" $s \
            [dict get $p gain_db] [tame::units::format [dict get $p gbw]] [dict get $p pm] \
            [dict get $r gain_db] [tame::units::format [dict get $r gbw]] [dict get $r pm]]
    }
    join $bad \n
} -result {}

test size-fault-mim-halved {the Miller MiM array halved: the PM check fails (simulated and predicted)} -body {
    set res {}
    foreach s $faults {
        set d [dict get $designs $s]
        set spec [dict get $d spec]
        set r [dict get $sim "fault_$s tt 27"]
        set caught [expr {[lsearch -glob [spec_fails "fault_$s" $spec $r] "FAIL * pm *"] >= 0}]
        # The model must see it too: the same design with half the tiles.
        set n [dict get $d caps CC count]
        dict set d caps CC count [expr {$n / 2}]
        dict set d cc [expr {[dict get $d cc] * ($n / 2) / double($n)}]
        set p [tame::size::miller::evaluate $d tt 27]
        lappend res $s $caught [expr {[dict get $p pm] < [dict get $spec pm]}]
    }
    set res
} -result {ref_amp 1 1 well_buf 1 1}

cleanupTests
