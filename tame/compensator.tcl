# The whole compensator: its netlist, put together from its parts, and the
# figures of the specification table's compensator rows, measured on that
# netlist with the chain-delay and start-up benches of tame/bench_chain.tcl.
#
# Signal path (docs/hand-analysis.md, section 5, scheme "floor, kn = 0.55"):
#   tame_refcore (blocks/compensator/refcore.spice, written by tame::refcore
#     from the fits): VTH0 monitor -> ref_amp with R1/R2 -> Mn0 -> Iref ->
#     cascoded mirrors: ip_rep, in_rep, the amplifiers' bias currents, vfl
#   tame_loop (blocks/compensator/loop.spice): hvt pfet replica -> supply_amp
#     and the pass device -> VDD; nfet floor replica and vfl -> the one-sided
#     well loop -> well_buf -> VNW, with the forward-bias clamp
# The sized amplifiers (blocks/NAME/NAME.spice) are copied in whole, so the
# compensator's netlist is one self-contained file that a designer can
# include and that LVS can read.
namespace eval tame::comp {
    variable subckt tame_compensator
    # the decks of the last figures run, so the check can sum their ngspice times
    variable last_decks {}
    # the op decks of the last figures run (tame::chain::start_from)
    variable last_ops {}
    # The sized amplifier blocks inside, and the compensator's own parts.
    variable amps   {ref_amp supply_amp well_buf}
    variable parts  {refcore loop}
    # TC row: box method over five temperatures (the row's "at least five").
    variable tc_temps {-20 0 27 55 80}
    # Line row: the battery range of the brief, and where it is held: -20 C
    # is where the delay is most sensitive to VDD (hand analysis, section 7),
    # at tt and, in the short form, at two extreme points (the rule: typical
    # and at least two extremes): ss and sf -20 C, the long form's worst
    # before issue 14 and where the independent bench of tests/indep_tc.tcl
    # holds the method in CI; -20/27/80 C of every corner in the long form.
    variable line_vbat  {1.62 1.8 1.98}
    variable line_short {{tt -20} {ss -20} {sf -20}}
    # The line's decks take a finer step than the TC's: the line is a
    # difference of delays 0.6 % apart, and the chain bench's 100 ps step,
    # fine for a delay (0.15 %), moved it by 5 %: ss -20 C 1.65 %/V at
    # 100 ps, 1.744 at 25 ps, 1.728 on the independent bench's 25 ps
    # (10 ps gives its delays to 0.03 %). It costs ~45 s of transient per
    # battery voltage beside the ~40 s of the operating point.
    variable line_tstep 25p
    # (27 C: fs 27 C was the one point where the n-well cap sat above the
    # well's rail at VBAT 1.62 V, blocks/compensator/loop.spice XVD)
    variable line_temps_long {-20 27 80}
    # The TC decks (VBAT 1.8 V, tc_temps) run at every corner in both forms:
    # the TC row is held at every corner, its worst is the row's figure. They
    # also give the VDD range: its extremes fall at sf 80 C (lowest: fast
    # nfet, hot) and at ss/fs -20 C (highest), hand analysis sections 2 and 5.
    # Start-up: VBAT ramps of the issue; short form at tt and the extremes.
    variable ramps {1u 1m}
    variable short_startup {{tt 27 {1u 1m}} {ss -20 {1u}} {ff 80 {1u}}}
    # The digital supply must be within 1 % of its final value this long
    # after the ramp ends (docs/hand-analysis.md, section 11).
    variable startup_limit 100e-6
    # Monte Carlo of the sigma row: dies in CI and in the long form, and the
    # seeds: the long form runs every seed (issue 14: two, each reported
    # with its interval; the row's figure is the worse), the short form the
    # first.
    variable dies_short 10
    variable dies_long  100
    variable seeds {1 2}
    # The draws the sigma row's regression reads (the long form's report):
    # ln(delay) of each chain, compensated and not, against these draws in
    # units of their sigma. They are the ones that move the chain or the
    # loop: the vth0 of every FET family of the compensator (cells' nfet and
    # hvt pfet, the amplifiers' lvt nfet pairs, pfet mirrors, lvt pfet
    # loads, native followers), poly and active CD, the reference divider's
    # sheet resistance and the MiM capacitance. What they leave is the
    # mismatch and the other draws (the residual).
    variable regress_params {
        sw_vth0_sky130_fd_pr__nfet_01v8_mc
        sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc
        sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc
        sw_vth0_sky130_fd_pr__pfet_01v8_mc
        sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc
        sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc
        sw_polycd
        sw_activecd
        sw_sky130_fd_pr__res_high_po_rs
        sw_cap_mim_ca
    }
    # The interval of a ratio of sigmas: a paired bootstrap over the dies
    # (the same resampled dies for both chains), this many resamples, from
    # this generator seed, 5 and 95 % points.
    variable boot_n 2000
    variable boot_seed 7
}

proc tame::comp::dir {} { return [tame::path blocks compensator] }
proc tame::comp::netlist_file {} { return [file join [dir] compensator.spice] }

# The bench's view of the compensator: the file and the subcircuit name.
proc tame::comp::bench_view {{file {}}} {
    variable subckt
    if {$file eq ""} { set file [netlist_file] }
    return [dict create file $file subckt $subckt]
}

# ------------------------------------------------------------- the netlist

# The text of a part's netlist file, without comments-only headers removed:
# every part is a file of .subckt definitions and nothing else.
proc tame::comp::part_text {file} {
    if {![file readable $file]} { tame::fail "compensator: part netlist $file not found" }
    set t [tame::slurp $file]
    foreach line [split $t \n] {
        # first word only, read as text: comments may hold anything
        regexp {^\s*(\S*)} [string tolower $line] -> w
        if {$w in {.lib .include .inc .end .control .option .options .param .temp}} {
            tame::fail "compensator: $file holds '$w': a part is .subckt definitions only"
        }
    }
    check_pure $t $file
    return $t
}

# Write blocks/compensator/compensator.spice: the amplifiers, the reference
# core and the loop, then the top subcircuit. Returns the file. A part may
# be taken from another file (a planted fault's copy): over = dict part -> file.
proc tame::comp::write {{file {}} {over {}}} {
    variable subckt
    variable amps
    variable parts
    if {$file eq ""} { set file [netlist_file] }
    set d "* tame_compensator: the PVT compensator, whole (written by tame::comp::write).\n"
    append d "* Generated from its parts: do not edit; edit the parts and run `tame comp`.\n"
    append d "* Pins: vbat (1.8 V battery) vss vdd (digital supply VPWR, out) vnw (n-well bias VPB, out)\n"
    foreach a $amps {
        append d "\n* ---- $a (blocks/$a/$a.spice)\n"
        append d [part_text [tame::path blocks $a $a.spice]]
    }
    foreach p $parts {
        set pf [expr {[dict exists $over $p] ? [dict get $over $p] : [file join [dir] $p.spice]}]
        append d "\n* ---- $p ([tame::netlist::relpath $pf])\n"
        append d [part_text $pf]
    }
    append d "\n.subckt $subckt vbat vss vdd vnw\n"
    append d "xref vbat vss ip_rep in_rep ib_sup ib_well ib_aux vfl tame_refcore\n"
    append d "xloop vbat vss vdd vnw ip_rep in_rep vfl ib_sup ib_well ib_aux tame_loop\n"
    append d ".ends $subckt\n"
    tame::write_atomic $file $d
    return $file
}

# A block netlist holds kit devices and its own subcircuits only: no ideal
# source, controlled source, behavioural source or switch (the field's rule).
proc tame::comp::check_pure {text file} {
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] in {* + .}} continue
        set c [string tolower [string index $t 0]]
        if {$c ni {x}} {
            regexp {^(\S+)} $t -> w
            tame::fail "$file:$n: '$w' is not a kit device or subcircuit (ideal elements are not allowed in a block)"
        }
    }
}

# ------------------------------------------------------------- area

# Estimated layout area of a netlist's subcircuit, from its devices, until
# the compensator's own layout exists. Per device, its footprint with the
# spacing the tiler gives it (docs/hand-analysis.md, section 8):
#   FET finger: (W + 0.5) x (L + 0.9) um (contacted diffusion each side)
#   MiM tile:   (W + 0.84) x (L + 0.84) um (capm.2a spacing)
#   res_high_po segment: (w + 1.0) x (L + 4.32) um (2.16 um heads, spacing)
# times 1.5 for guard rings, well spacing and routing.
proc tame::comp::area {file top} {
    set subs [subckts $file]
    if {![dict exists $subs $top]} { tame::fail "compensator area: no subcircuit $top in $file" }
    return [expr {1.5 * [area_of $subs $top] * 1e-6}]
}

# mm^2 -> um^2 aside, the area of one subcircuit, recursively.
proc tame::comp::area_of {subs name} {
    set a 0.0
    foreach line [dict get $subs $name] {
        set toks [string tolower $line]
        set model ""
        set p [dict create w 1 l 1 m 1 nf 1]
        foreach t [lrange $toks 1 end] {
            if {[regexp {^(\w+)=(.+)$} $t -> k v]} {
                if {![catch {tame::units::parse $v} x]} { dict set p $k $x }
            } elseif {$model eq "" && ([dict exists $subs $t] || [string match sky130_fd_pr__* $t])} {
                set model $t
            }
        }
        if {$model eq ""} { tame::fail "compensator area: cannot read '$line'" }
        set m [expr {[dict get $p m] * [dict get $p nf]}]
        set w [dict get $p w]; set l [dict get $p l]
        switch -glob -- $model {
            sky130_fd_pr__*fet* { set a [expr {$a + $m * ($w + 0.5) * ($l + 0.9)}] }
            sky130_fd_pr__cap_mim* { set a [expr {$a + $m * ($w + 0.84) * ($l + 0.84)}] }
            sky130_fd_pr__res_high_po* {
                regexp {_(\d)p(\d+)$} $model -> i f
                if {[info exists i]} { set w $i.$f }
                set a [expr {$a + $m * ($w + 1.0) * ($l + 4.32)}]
            }
            sky130_fd_pr__* { tame::fail "compensator area: no footprint rule for $model" }
            default { set a [expr {$a + [dict get $p m] * [area_of $subs $model]}] }
        }
    }
    return $a
}

# The .subckt bodies of a flat SPICE file: dict name -> list of element lines
# (continuation lines joined).
proc tame::comp::subckts {file} {
    set subs [dict create]
    set cur ""
    set lines {}
    foreach raw [split [tame::slurp $file] \n] {
        set t [string trim $raw]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {[llength $lines]} { lset lines end "[lindex $lines end] [string range $t 1 end]" }
            continue
        }
        lappend lines $t
    }
    foreach t $lines {
        set w [string tolower [lindex $t 0]]
        if {$w eq ".subckt"} { set cur [string tolower [lindex $t 1]]; dict set subs $cur {}; continue }
        if {$w eq ".ends"} { set cur ""; continue }
        if {$cur ne "" && [string index $w 0] ne "."} { dict lappend subs $cur $t }
    }
    return $subs
}

# ------------------------------------------------------------- the figures

# Where the compensator's decks go.
proc tame::comp::bench_dir {} { return [tame::path build bench compensator] }

# The chain decks: one per corner and kind, temperatures (and battery
# voltages) looped inside. Returns a list of {deck corner temps vbats}.
proc tame::comp::chain_decks {dir comp long} {
    variable tc_temps
    variable line_vbat
    variable line_short
    variable line_temps_long
    variable line_tstep
    set sets {}
    foreach c [tame::pdk::corners] {
        lappend sets [list $c $tc_temps {1.8}]
    }
    if {$long} {
        foreach c [tame::pdk::corners] { lappend sets [list $c $line_temps_long $line_vbat] }
    } else {
        foreach pt $line_short { lappend sets [list [lindex $pt 0] [list [lindex $pt 1]] $line_vbat] }
    }
    set out {}
    set i 0
    foreach s $sets {
        lassign $s c temps vbats
        set deck [file join $dir chain_[incr i]_$c.sp]
        set step [expr {[llength $vbats] > 1 ? $line_tstep : ""}]
        tame::chain::netlist_deck $deck -mode netlist -comp $comp -corner $c -temps $temps -vbat $vbats \
            -tstep $step -title "compensated, [join $temps /] C, VBAT [join $vbats /] V"
        lappend out [list $deck $c $temps $vbats]
    }
    return $out
}

# The Monte Carlo decks of the sigma row: the same dies (tame::mc, fixed
# seed) with VPWR fixed at 0.9 V and VPB = VPWR (uncompensated) and with the
# compensator, mismatch on, tt 27 C, on the derived library in which every
# draw acts (tame/mc.tcl). The uncompensated deck carries an unpowered copy
# of the compensator ahead of the chain, so that the chain's own mismatch is
# the same in both decks of a die (tame::chain::deck -mode fixed -comp).
# Dies are cut into one contiguous run per core; die k always takes
# mismatch seed 1000 seed + k, so the figure does not depend on how many
# cores the machine has (it did when dies were dealt round-robin: 0.269 on
# 4 jobs against 0.307 on 5, same dies).
# Returns a dict mode -> list of {deck first-die}.
proc tame::comp::mc_decks {dir comp n seed} {
    set dies [tame::mc::dies $n $seed]
    set chunks [expr {min($n, [tame::ngspice::cores])}]
    set out [dict create fixed {} netlist {}]
    for {set c 0} {$c < $chunks} {incr c} {
        set first [expr {$c * $n / $chunks}]
        set last [expr {($c + 1) * $n / $chunks - 1}]
        set common [list -corner tt -mm 1 -temps 27 -dies [lrange $dies $first $last] \
            -seed [expr {$seed * 1000 + $first}]]
        set deck [file join $dir mc_s${seed}_fixed_c$c.sp]
        tame::chain::deck $deck {*}$common -mode fixed -vdd 0.9 -comp $comp \
            -title "uncompensated, MC seed $seed, dies $first..$last"
        dict lappend out fixed [list $deck $first]
        set deck [file join $dir mc_s${seed}_comp_c$c.sp]
        tame::chain::netlist_deck $deck {*}$common -mode netlist -comp $comp -title "compensated, MC seed $seed, dies $first..$last"
        dict lappend out netlist [list $deck $first]
    }
    return $out
}

# The start-up decks: list of {deck corner temp ramp}.
proc tame::comp::startup_set {dir comp long} {
    variable ramps
    variable short_startup
    set out {}
    if {$long} {
        foreach c [tame::pdk::corners] {
            foreach r $ramps { lappend out [list $c [tame::pdk::temps] $r] }
        }
    } else {
        foreach s $short_startup {
            lassign $s c t rs
            foreach r $rs { lappend out [list $c [list $t] $r] }
        }
    }
    variable startup_limit
    set decks {}
    foreach s $out {
        lassign $s c temps r
        # The run goes on past the ramp for longer than the start-up limit
        # (and a tenth of the ramp), so that a supply settling just after
        # the limit is seen settling late, not judged against a final value
        # it has not reached (a 50 us window passed a supply that settled
        # 200 us after the ramp: tests/edges.test edges-startup-window).
        set st [tame::units::format [expr {max(1.2 * $startup_limit, 0.1 * [tame::units::parse $r])}]]
        set deck [file join $dir startup_${c}_${r}_[string map {- m} [join $temps _]].sp]
        # Without the chain: its idle load is nA and a few pF against the
        # 5.5 pF of on-chip decoupling, while its 200 gates cost minutes of
        # transient per ramp (blocks/compensator/loop.md).
        tame::chain::startup_deck $deck -corner $c -temps $temps -comp $comp -ramp $r -settle $st \
            -chain 0 -title "ramp $r"
        lappend decks [list $deck $c $temps $r]
    }
    return $decks
}

# Every figure of the compensator rows, measured on the netlist now:
# dict figure -> {value V note N}. Decks of all three benches run in one
# parallel batch; a deck that fails or does not converge is an error.
proc tame::comp::figures {long args} {
    variable dies_short
    variable dies_long
    variable tc_temps
    variable line_vbat
    variable startup_limit
    set o [dict merge [dict create -file {} -dies {} -quiet 0 -benches {chain mc startup} -dir {}] $args]
    set comp [bench_view [dict get $o -file]]
    set dir [expr {[dict get $o -dir] eq "" ? [bench_dir] : [dict get $o -dir]}]
    file mkdir $dir
    set benches [dict get $o -benches]
    foreach b $benches {
        if {$b ni {chain tc mc startup startup1}} { tame::fail "compensator figures: unknown bench '$b' (chain tc mc startup startup1)" }
    }
    set n [dict get $o -dies]
    if {$n eq ""} { set n [expr {$long ? $dies_long : $dies_short}] }
    if {"mc" ni $benches} { set n 0 }
    # tc alone: the tt deck of the TC row only (the planted-fault tests)
    set chain [expr {"chain" in $benches ? [chain_decks $dir $comp $long]
        : "tc" in $benches ? [lrange [chain_decks $dir $comp 0] 0 0] : {}}]
    # the long form runs every seed, the short form the first
    variable seeds
    set mc [dict create]
    if {$n > 0} {
        foreach seed [expr {$long ? $seeds : [lrange $seeds 0 0]}] { dict set mc $seed [mc_decks $dir $comp $n $seed] }
    }
    # startup1: the first start-up deck alone (tt 27 C, 1 us ramp), for a
    # planted fault that shows in steady state (the clamp removed)
    set su [expr {"startup" in $benches ? [startup_set $dir $comp $long]
        : "startup1" in $benches ? [lrange [startup_set $dir $comp 0] 0 0] : {}}]
    set mcdecks {}
    dict for {seed m} $mc { dict for {mode l} $m { foreach df $l { lappend mcdecks [lindex $df 0] } } }
    set decks [concat [lmap c $chain {lindex $c 0}] $mcdecks [lmap s $su {lindex $s 0}]]
    variable last_decks $decks
    # the netlist-mode decks start from the compensator's own operating
    # point; the others run beside the op decks
    set net [concat [lmap c $chain {lindex $c 0}] [lsearch -all -inline $mcdecks *_comp_c*]]
    set others [lmap x $decks {expr {$x in $net ? [continue] : $x}}]
    variable last_ops [tame::chain::start_from $net $others "check: compensator" [dict get $o -quiet]]
    tame::ngspice::run $net -label "check: compensator" -quiet [dict get $o -quiet]
    set f [dict create]
    dict set f area [area_figure $comp]
    if {[llength $chain]} { set f [dict merge $f [chain_figures $chain]] }
    if {$n > 0} { set f [dict merge $f [mc_figures $mc $n]] }
    if {[llength $su]} { set f [dict merge $f [startup_figures $su $f]] }
    return $f
}

# The area row is measured on the drawn block's boundary. The estimate from
# device areas is not a measurement: the drawn amplifiers came out well above
# their own estimates (their datasheets), so until the compensator is laid out
# whole the row is NOT RUN and the estimate is only its note.
proc tame::comp::area_figure {comp} {
    set est [area [dict get $comp file] [dict get $comp subckt]]
    return [dict create value "" note [format "no drawn layout of the compensator yet; estimate %.4f mm\u00b2 from device areas x 1.5, not a measurement" $est]]
}

# Supply range, TC, line, current and steady forward bias from the chain decks.
proc tame::comp::chain_figures {chain} {
    variable tc_temps
    variable line_vbat
    set vdds {}; set fwd {}; set iq {}
    set tcs [dict create]
    set lines {}
    foreach c $chain {
        lassign $c deck corner temps vbats
        set r [tame::chain::results $deck]
        dict for {key v} [dict get $r vdd] {
            lassign $key ti di bi
            set pt "$corner/[lindex $temps $ti]"
            lappend vdds [list $v $pt]
            lappend fwd [list [expr {$v - [dict get $r vpb $key]}] $pt]
            # the current row is "from 1.8 V": the line decks' other batteries are not it
            if {[lindex $vbats $bi] == 1.8} {
                lappend iq [list [expr {[dict get $r ibat $key] - [dict get $r idd $key]}] $pt]
            }
        }
        if {[llength $vbats] == 1 && $temps eq $tc_temps} {
            dict set tcs $corner [tame::chain::tc_box $temps [lmap k [lsort -integer -index 0 [dict keys [dict get $r dly]]] {dict get $r dly $k}]]
        }
        if {[llength $vbats] == [llength $line_vbat]} {
            set ti 0
            foreach t $temps {
                set d [lmap bi {0 1 2} {dict get $r dly [list $ti 0 $bi]}]
                lassign $d lo mid hi
                set span [expr {[lindex $vbats end] - [lindex $vbats 0]}]
                lappend lines [list [expr {100.0 * abs($hi - $lo) / $mid / $span}] "$corner/$t"]
                incr ti
            }
        }
    }
    set out [dict create]
    set lo [lindex [lsort -real -index 0 $vdds] 0]
    set hi [lindex [lsort -real -index 0 $vdds] end]
    dict set out vdd_dig_min [dict create value [lindex $lo 0] note "at [lindex $lo 1]"]
    dict set out vdd_dig_max [dict create value [lindex $hi 0] note "at [lindex $hi 1]"]
    set w [lindex [lsort -real -index 0 $iq] end]
    dict set out iq [dict create value [lindex $w 0] note "at [lindex $w 1], chain excluded"]
    set w [lindex [lsort -real -index 0 $fwd] end]
    dict set out nwell_fwd_bias_dc [dict create value [lindex $w 0] note "steady, at [lindex $w 1]"]
    dict set out tc_pct_per_c [tc_figure $tcs]
    if {[llength $lines]} {
        set w [lindex [lsort -real -index 0 $lines] end]
        dict set out line_pct_per_v [dict create value [lindex $w 0] note "at [lindex $w 1]"]
    }
    return $out
}

# The TC row's figure: the worst corner's box TC (the brief holds each figure
# at every corner it names), each corner kept as a point of its own so the
# check judges them one by one, and tt's figure printed beside the worst.
proc tame::comp::tc_figure {tcs} {
    variable tc_temps
    set worst [lindex [lsort -real -stride 2 -index 1 $tcs] end-1]
    set all [join [lmap {c v} $tcs {format "%s %.3f" $c $v}] {, }]
    set tt [expr {[dict exists $tcs tt] ? [format "tt %.3f %%/\u00b0C; " [dict get $tcs tt]] : ""}]
    return [dict create value [dict get $tcs $worst] points $tcs \
        note "worst at $worst; ${tt}[llength $tc_temps] temps; $all"]
}

# The sigma row: per seed, sigma/mu of the delay compensated over
# uncompensated on the same dies, its bootstrap interval, and (with enough
# dies) the regression of ln(delay) on the draws. The row's figure is the
# worst seed's ratio. mc: dict seed -> (mc_decks' dict).
proc tame::comp::mc_figures {mc n} {
    set per [dict create]
    dict for {seed decks} $mc {
        set d [dict create]
        dict for {mode list} $decks { dict set d $mode [mc_delays $list $n $mode] }
        set dies [tame::mc::dies $n $seed]
        dict set per $seed [mc_seed_figures [dict get $d fixed] [dict get $d netlist] $dies]
    }
    set worst [lindex [lsort -real -index 1 [lmap {seed x} $per {list $seed [dict get $x ratio]}]] end 0]
    set notes [lmap {seed x} $per {format "seed %d, %d dies: %.3f (%.3f / %.3f; 90 %% %.3f..%.3f)" \
        $seed $n [dict get $x ratio] [dict get $x comp] [dict get $x fixed] [dict get $x lo] [dict get $x hi]}]
    return [dict create sigma_ratio [dict create value [dict get $per $worst ratio] \
        note "[join $notes {; }]; worst seed $worst" detail $per]]
}

# The delays of one chain mode in die order, from its decks {deck first}.
proc tame::comp::mc_delays {decks n mode} {
    set ds [lrepeat $n {}]
    foreach df $decks {
        lassign $df deck first
        dict for {key v} [dict get [tame::chain::results $deck] dly] {
            lset ds [expr {$first + [lindex $key 1]}] $v
        }
    }
    if {"" in $ds} { tame::fail "compensator MC: $mode gave [llength [lsearch -all -not $ds {}]] delays for $n dies" }
    return $ds
}

# One seed's figures: sigma/mu of each chain, their ratio, the paired
# bootstrap interval of the ratio, and the regression when there are at
# least three dies per coefficient.
proc tame::comp::mc_seed_figures {fixed comp dies} {
    variable boot_n
    variable boot_seed
    variable regress_params
    set sf [tame::chain::sigma_over_mu $fixed]
    set sc [tame::chain::sigma_over_mu $comp]
    set n [llength $fixed]
    expr {srand($boot_seed)}
    set rs {}
    for {set b 0} {$b < $boot_n} {incr b} {
        set idx [lmap _ $fixed {expr {int(rand() * $n)}}]
        set f [lmap i $idx {lindex $fixed $i}]
        set c [lmap i $idx {lindex $comp $i}]
        set sfb [tame::chain::sigma_over_mu $f]
        if {$sfb > 0} { lappend rs [expr {[tame::chain::sigma_over_mu $c] / $sfb}] }
    }
    set rs [lsort -real $rs]
    set out [dict create n $n ratio [expr {$sc / $sf}] comp $sc fixed $sf \
        lo [lindex $rs [expr {int(0.05 * [llength $rs])}]] hi [lindex $rs [expr {int(0.95 * [llength $rs]) - 1}]] \
        mean_fixed [tame::chain::mean $fixed] mean_comp [tame::chain::mean $comp] \
        delays_fixed $fixed delays_comp $comp]
    if {$n >= 3 * ([llength $regress_params] + 1)} {
        dict set out regression [regression $dies $fixed $comp]
    }
    return $out
}

# ln(delay) of both chains against the draws in units of their sigma:
# per parameter the slope (fraction of delay per sigma), and per chain the
# share of the variance the draws explain (R^2) and the residual sigma.
proc tame::comp::regression {dies fixed comp} {
    variable regress_params
    set sig [dict create]
    foreach s [tame::mc::stats] { dict set sig [dict get $s name] [dict get $s abs_sigma] }
    set X [lmap die $dies {concat 1.0 [lmap p $regress_params {expr {[dict get $die $p] / [dict get $sig $p]}}]}]
    set out [dict create params $regress_params]
    foreach {mode ds} [list fixed $fixed comp $comp] {
        set y [lmap d $ds {expr {log($d)}}]
        set b [ols $X $y]
        set ss 0.0; set st 0.0
        set ym [tame::chain::mean $y]
        foreach row $X yi $y {
            set f 0.0
            foreach x $row bi $b { set f [expr {$f + $x * $bi}] }
            set ss [expr {$ss + ($yi - $f) ** 2}]
            set st [expr {$st + ($yi - $ym) ** 2}]
        }
        set dof [expr {[llength $y] - [llength $b]}]
        dict set out $mode [dict create slopes [lrange $b 1 end] r2 [expr {1 - $ss / $st}] \
            resid [expr {sqrt($ss / $dof)}] total [expr {sqrt($st / ([llength $y] - 1))}]]
    }
    return $out
}

# Least squares: the b minimising |X b - y|, by the normal equations
# (X'X b = X'y) and Gaussian elimination with partial pivoting.
proc tame::comp::ols {X y} {
    set k [llength [lindex $X 0]]
    set A {}
    for {set i 0} {$i < $k} {incr i} {
        set row {}
        for {set j 0} {$j < $k} {incr j} {
            set s 0.0
            foreach r $X { set s [expr {$s + [lindex $r $i] * [lindex $r $j]}] }
            lappend row $s
        }
        set s 0.0
        foreach r $X yi $y { set s [expr {$s + [lindex $r $i] * $yi}] }
        lappend A [concat $row $s]
    }
    for {set c 0} {$c < $k} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $k} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r }
        }
        if {abs([lindex $A $p $c]) < 1e-12} { tame::fail "regression: the draws are degenerate (column $c)" }
        set t [lindex $A $p]; lset A $p [lindex $A $c]; lset A $c $t
        for {set r 0} {$r < $k} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / [lindex $A $c $c]}]
            set nr {}
            foreach a [lindex $A $r] e [lindex $A $c] { lappend nr [expr {$a - $f * $e}] }
            lset A $r $nr
        }
    }
    return [lmap r $A i [lsearch -all $A *] {expr {[lindex $r end] / [lindex $r $i]}}]
}

# Forward bias at any time of start-up (and in steady state), and the time the
# supply takes to settle after the ramp.
proc tame::comp::startup_figures {su f} {
    variable startup_limit
    set fwd {}
    set ts {}
    foreach s $su {
        lassign $s deck corner temps ramp
        set r [tame::chain::startup_results $deck]
        set ti 0
        foreach t $temps {
            set pt "$corner/$t ramp $ramp"
            set vfin [dict get $r vfin $ti]
            lappend fwd [list [expr {-[dict get $r gap $ti]}] $pt]
            set after [expr {[dict get $r tset $ti] - [tame::units::parse $ramp]}]
            # a supply still moving at the end (ripple) has not settled at all
            if {[dict get $r ripple $ti] > 0.01 * $vfin} { set after Inf }
            lappend ts [list [expr {max(0.0, $after)}] $pt]
            incr ti
        }
    }
    set out [dict create]
    set w [lindex [lsort -real -index 0 $fwd] end]
    if {[dict exists $f nwell_fwd_bias_dc]} {
        set dc [dict get $f nwell_fwd_bias_dc]
        if {[dict get $dc value] > [lindex $w 0]} { set w [list [dict get $dc value] [dict get $dc note]] }
    }
    dict set out nwell_fwd_bias [dict create value [lindex $w 0] note "worst VPWR - VPB at [lindex $w 1]"]
    set w [lindex [lsort -real -index 0 $ts] end]
    dict set out startup_time [dict create value [lindex $w 0] note "after the ramp, at [lindex $w 1]"]
    return $out
}

# The check's hook (tame/check.tcl): the compensator rows' figures. The
# netlist is written afresh from its parts under build/ first, so the figures
# are always those of the parts as they stand (tests/compensator.test holds
# the committed blocks/compensator/compensator.spice to the same text).
# -dies 0 leaves the sigma row out.
proc tame::chain::table_figures {long args} {
    set o [dict merge [dict create -dies {} -quiet 0 -dir {}] $args]
    # -dir: the check's -benchroot/compensator, so that two checks at once
    # (CI and a long form, say) never share a deck folder
    set dir [expr {[dict get $o -dir] eq "" ? [tame::comp::bench_dir] : [dict get $o -dir]}]
    set file [tame::comp::write [file join $dir compensator.spice]]
    return [tame::comp::figures $long -file $file -dies [dict get $o -dies] -quiet [dict get $o -quiet] -dir $dir]
}

# ------------------------------------------------------------- planted faults
# Faults of the brief and of issue 5, planted on a copy of a part (never on
# the part itself). Each returns the copy's file.
#   r1_drop   one segment of R1 taken out of the reference divider: the
#             segment's line goes and its two nets become one
#   no_clamp  the well's forward-bias clamp (XCLAMP) removed from the loop
#   rep1      one pfet replica instead of the separate units that average
#             their mismatch (section 6), fed with one unit of current so
#             that the nominal supply is unchanged: the sigma row's fault
proc tame::comp::plant {kind dir} {
    file mkdir $dir
    switch -- $kind {
        r1_drop  { set parts [dict create refcore [drop_segment [part_file refcore] XRr1_]] }
        no_clamp { set parts [dict create loop [drop_device [part_file loop] XCLAMP]] }
        rep1 {
            set loop [tame::slurp [part_file loop]]
            set n [regsub -all -line -nocase {^XPREP([2-9]|\d\d+)\s.*\n} $loop "" loop]
            if {!$n} { tame::fail "compensator fault: no second pfet replica XPREP2.. in [part_file loop]" }
            set parts [dict create loop $loop refcore [set_units [part_file refcore] {XPM_ip_rep XPC_ip_rep} 1]]
        }
        default  { tame::fail "compensator: unknown fault '$kind' (r1_drop no_clamp rep1)" }
    }
    set out [dict create]
    dict for {part text} $parts {
        set f [file join $dir ${part}_$kind.spice]
        tame::write_atomic $f $text
        dict set out $part $f
    }
    return $out
}

# The text of file with the devices named in names set to n fingers
# (mult=N m=N).
proc tame::comp::set_units {file names n} {
    set t [tame::slurp $file]
    foreach name $names {
        set k [regsub -line -nocase "^($name\\s.*) mult=\\d+ m=\\d+\$" $t "\\1 mult=$n m=$n" t]
        if {$k != 1} { tame::fail "compensator fault: $k lines for device $name with mult= m= in $file (expected 1)" }
    }
    return $t
}

proc tame::comp::part_file {p} { return [file join [dir] $p.spice] }

# The first series segment whose name starts with prefix, shorted out.
proc tame::comp::drop_segment {file prefix} {
    set t [tame::slurp $file]
    if {![regexp -line -nocase "^${prefix}\\S*\\s+(\\S+)\\s+(\\S+)\\s.*\$" $t line a b]} {
        tame::fail "compensator fault: no segment $prefix* in $file"
    }
    set t [string map [list "$line\n" ""] $t]
    return [regsub -all "\\m[string map {. \\.} $b]\\M" $t $a]
}

# The device named exactly name, removed.
proc tame::comp::drop_device {file name} {
    set t [tame::slurp $file]
    set n [regsub -line -all -nocase "^$name\\s.*\n" $t "" t]
    if {$n != 1} { tame::fail "compensator fault: $n lines for device $name in $file (expected 1)" }
    return $t
}

# The published 0.35 um figures (for comparison only), read from the brief as
# the project copies it (docs/refs/brief.md, by `make refs`): the sentence
# "The published 0.35 µm results (9.4 % against 35.7 %, 0.07 %/C, 1.3 %/V,
# 0.023 mm2)". Returns figure -> text for the compensator rows it covers.
proc tame::comp::published {} {
    set f [tame::path docs refs brief.md]
    if {![file readable $f]} { tame::fail "$f: the brief is not copied in (run make refs)" }
    set text [tame::slurp $f]
    set n {([0-9]+(?:\.[0-9]+)?)}
    if {![regexp "published 0\\.35 \u00b5m results \\($n %\\s+against\\s+$n %,\\s*$n %/\u00b0C,\\s*$n %/V,\\s*$n mm" \
            $text -> sc su tc line area]} {
        tame::fail "$f: no sentence 'The published 0.35 \u00b5m results (... %, ... %/\u00b0C, ... %/V, ... mm\u00b2)'"
    }
    regexp "The published 0\\.35 \u00b5m results \\(\[^)\]*\\)" $text sentence
    return [dict create sentence $sentence \
        sigma_ratio [format "%s %% / %s %% = %.3f" $sc $su [expr {$sc / $su}]] \
        tc_pct_per_c "$tc %/\u00b0C" line_pct_per_v "$line %/V" area "$area mm\u00b2"]
}

