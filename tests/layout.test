# tests/layout.test -- the tiler (tame/tiler.tcl), sign-off (tame/signoff.tcl)
# and views (tame/views.tcl) on the hand-written Miller plan of
# tests/cases/plans/ (miller.plan, miller.spice, miller.spec):
#   - the tiled layout is LVS-clean against its schematic, Magic drc(full)
#     and KLayout sky130A_mr (feol beol offgrid floating_met) clean;
#   - planted faults on copies of the layout are caught: the output opened
#     (LVS), two nets shorted (LVS), the MiM spacing cut (DRC); each fault
#     test also needs the clean layout to pass the same check;
#   - the extracted netlists (C, R+C) re-simulate close to the schematic;
#   - LEF pins, xschem symbol, Verilog-A model (OpenVAF; gain, GBW, slew
#     within 10 %, PM within 3 deg; planted faults on copies of the model
#     and the tolerance edges), datasheet with the conditions of its
#     figures and PNG plots;
#   - bad plans are refused with one line naming file, line and key.
# Everything is written under build/tests/layout.
source [file join [file dirname [info script]] common.tcl]

set plans [file join $::root tests cases plans]
set plan  [file join $plans miller.plan]
set spec  [file join $plans miller.spec]
set out   [file join $::scratch layout]
set jobs  [expr {[info exists ::env(TAME_JOBS)] ? $::env(TAME_JOBS) : 2}]
file mkdir $out

# A plan file made from miller.plan by a text substitution (for bad plans
# and re-tiling); returns its path.
proc plan_variant {tag from to} {
    set t [slurp $::plan]
    if {$from ne ""} {
        set n [string first $from $t]
        if {$n < 0} { error "plan_variant: '$from' not in miller.plan" }
        set t [string replace $t $n [expr {$n + [string length $from] - 1}] $to]
    }
    set f [file join $::out plans $tag miller.plan]
    file mkdir [file dirname $f]
    tame::write_atomic $f $t
    return $f
}

# ---------------------------------------------------------------- placement (no tools)

test layout-order-cc "common centroid of two 2-unit devices is ABBA" -body {
    tame::tiler::unit_order common_centroid {A 2 B 2}
} -result {A B B A}

test layout-order-cc4 "common centroid of 4+4 units is mirror symmetric" -body {
    set o [tame::tiler::unit_order common_centroid {A 4 B 4}]
    list $o [expr {$o eq [lreverse $o]}]
} -result {{A B A B B A B A} 1}

test layout-order-inter "interdigitated alternates" -body {
    tame::tiler::unit_order interdigitated {A 2 B 2}
} -result {A B A B}

test layout-order-array "a 1:2:4 mirror array is symmetric about its centre" -body {
    set o [tame::tiler::unit_order array {M8 1 M5 2 M7 4}]
    list [llength $o] [expr {$o eq [lreverse $o]}] [lsearch -all $o M8]
} -result {7 1 3}

test layout-centroids "the tiled rows of miller.plan: matched groups share their centroid" -body {
    set t [tame::tiler::tile $plan]
    set bad {}
    foreach r [dict get $t info rows] {
        if {[dict get $r id] ni {pair1 bias1}} continue
        dict for {m x} [dict get $r centroids] { if {abs($x) > 1e-6} { lappend bad "[dict get $r id]:$m $x" } }
    }
    set bad
} -result {}

test layout-seq-odd "one-finger mirror devices face each other across their source (D g S g D)" -body {
    set p [tame::tiler::read_plan $plan]
    set q [tame::tiler::row_sequence $p mirror1]
    list [dict get $q order] [lindex [dict get $q islands] 0 1] [tame::tiler::dummy_nets $p mirror1]
} -result {{M3/1 M4/1} {{D n1} {D n1} {S vdd} {D n2} {D n2}} {n1 n2}}

test layout-seq-abba "a two-finger common-centroid pair is ABBA at finger level" -body {
    set p [tame::tiler::read_plan [file join $plans sweep.plan]]
    set q [tame::tiler::row_sequence $p p1]
    list [dict get $q order] [lmap r [lindex [dict get $q islands] 0 1] {lindex $r 1}]
} -result {{M1/1 M2/1 M2/1 M1/1} {a a t b t a a}}

test layout-seq-islands "members with different sources get one diffusion each; dummies on the row ends' sources" -body {
    set p [tame::tiler::read_plan [file join $plans sweep.plan]]
    set q [tame::tiler::row_sequence $p c1]
    list [llength [dict get $q islands]] [tame::tiler::dummy_nets $p c1]
} -result {2 {x1 x2}}

test layout-seq-singles "odd fingers pair up back to back (mirrors together), left of the pairs, near the channel" -body {
    set p [tame::tiler::read_plan [file join $plans sweep.plan]]
    set q [tame::tiler::row_sequence $p p2]
    list [llength [dict get $q islands]] [dict get $q order] [tame::tiler::dummy_nets $p p2]
} -result {3 {M3/1 M4/1 M9/1 M10/1 M3 M4} {a a vdd vdd}}

test layout-fold "a row much wider than the block folds into rows of its own, each with its dummies" -body {
    set p [tame::tiler::read_plan [file join $plans sweep.plan]]
    set k [tame::tiler::fold_of $p wide]
    set t [tame::tiler::tile [file join $plans sweep.plan]]
    set ids [lsort [lmap r [dict get $t info rows] {dict get $r id}]]
    list $k [llength [tame::tiler::dummy_nets $p wide]] [lsearch -all -inline $ids wide*] [tame::tiler::fold_of $p c2]
} -result {2 4 {wide.1/2 wide.2/2} 1}

test layout-retile "doubling M6's fingers re-tiles: the stage2 row grows by 8 fingers" -body {
    set a [tame::tiler::tile $plan]
    set b [tame::tiler::tile [plan_variant retile {nets {d out g n2 s vdd b vdd} wf 2.0 l 0.5 nf 8} \
                                                 {nets {d out g n2 s vdd b vdd} wf 2.0 l 0.5 nf 16}]]
    foreach t {a b} {
        foreach r [dict get [set $t] info rows] {
            if {[dict get $r id] eq "stage2"} { set w($t) [expr {[lindex [dict get $r bbox] 2] - [lindex [dict get $r bbox] 0]}] }
        }
    }
    # 8 more fingers at pitch sd + l = 0.36 + 0.5
    list [llength [lsearch -all [dict get [lindex [dict get $b info rows] 3] order] M6]] \
         [format %.2f [expr {$w(b) - $w(a)}]]
} -result {8 6.88}

foreach {tag from to msg} {
    nokey  {wf 2.0 l 0.5 nf 4 group pair1}  {wf 2.0 l 0.5 group pair1}   {*miller.plan:14: key 'M1': missing 'nf'}
    odd    {nets {d n1 g inn s tail b vss} wf 2.0 l 0.5 nf 4} {nets {d n1 g inn s tail b vss} wf 2.0 l 0.5 nf 3}
                                                                          {*miller.plan:14: key 'M1': nf 3 is odd in common-centroid group pair1*}
    style  {style interdigitated}           {style zigzag}                {*miller.plan:*: key 'mirror1': style 'zigzag' is not one of*}
    dummy  {d tail g vss s tail}            {d n1 g vss s n1}             {*key 'pair1': the plan's dummies of pair1 sit on {n1 n1}, the row draws them on {tail tail}*}
    dumds  {d tail g vss s tail}            {d tail g vss s n1}           {*key 'DUM1': dummy drain 'tail' and source 'n1' differ*}
    dumnf  {nets {d vdd g vdd s vdd b vdd} wf 2.0 l 0.5 nf 2 group stage2} {nets {d vdd g vdd s vdd b vdd} wf 2.0 l 0.5 nf 4 group stage2}
                                                                          {*key 'stage2': the plan's dummies of stage2 sit on {vdd vdd vdd vdd}, the row draws them on {vdd vdd}*}
    pin    {g inp s tail}                   {g inq s tail}                {*key 'inp': block pin 'inp' is on no device terminal}
    mim    {side 8 count 4}                 {side 40 count 4}             {*key 'CC': side 40 outside 2 .. 30 um}
    notdict {block miller topology miller}  {block miller topology}       {*miller.plan:1: not a Tcl dict}
} {
    test layout-bad-$tag "a bad plan ($tag) is refused with one line naming file, line and key" -body {
        set f [plan_variant bad_$tag $from $to]
        set r [tame_cli layout $f -dir [file join $out bad]]
        list [one_line_error $r] [string match $msg [string trim [lindex $r 2]]] [string trim [lindex $r 2]]
    } -match glob -result {1 1 *}
}

test layout-bad-missing "a missing plan is one line" -body {
    set r [tame_cli signoff nosuchblock]
    list [one_line_error $r] [string match {*blocks/nosuchblock/nosuchblock.plan: plan not found*} [lindex $r 2]]
} -result {1 1}

# ---------------------------------------------------------------- parsers (no tools)

proc lvs_text {tail} {
    set f [file join $::out lvs_parse.out]
    tame::write_atomic $f "Cell pin lists are equivalent.\nDevice classes miller and miller are equivalent.\n\nFinal result: $tail\n"
    return $f
}

test layout-lvs-parse-ok "parse_lvs: a unique match passes" -body {
    dict get [tame::signoff::parse_lvs [lvs_text "Circuits match uniquely.\n."]] pass
} -result 1

test layout-lvs-parse-prop "parse_lvs: property errors fail a unique match" -body {
    dict get [tame::signoff::parse_lvs [lvs_text "Circuits match uniquely.\nProperty errors were found.\n"]] pass
} -result 0

test layout-lvs-parse-nomatch "parse_lvs: netlists that do not match fail" -body {
    dict get [tame::signoff::parse_lvs [lvs_text "Netlists do not match.\n"]] pass
} -result 0

test layout-lvs-parse-missing "parse_lvs: no report fails" -body {
    dict get [tame::signoff::parse_lvs [file join $out no_such.out]] pass
} -result 0

# ---------------------------------------------------------------- sign-off

# The schematic a plan implies (for sweep.plan, which has no sizer): its
# devices, the dummies where the tiler puts them, caps, resistor segments.
proc plan_spice {planfile out} {
    set p [tame::tiler::read_plan $planfile]
    set name [dict get $p block]
    set t ".subckt $name vdd vss inp inn out ibias\n"
    dict for {m d} [dict get $p devices] {
        if {[dict get $d role] eq "dummy"} continue
        set n [dict get $d nets]
        append t "X$m [dict get $n d] [dict get $n g] [dict get $n s] [dict get $n b] sky130_fd_pr__[dict get $d model] W=[dict get $d wf] L=[dict get $d l] nf=1 m=[dict get $d nf]\n"
    }
    set k 0
    dict for {g r} [dict get $p groups] {
        set d0 [dict get $p devices [lindex [dict get $r members] 0]]
        set b [dict get $d0 nets b]
        foreach x [tame::tiler::dummy_nets $p $g] {
            append t "XDUM[incr k] $x $b $x $b sky130_fd_pr__[dict get $d0 model] W=[dict get $d0 wf] L=[dict get $d0 l] nf=1 m=1\n"
        }
    }
    dict for {c r} [dict get $p caps] {
        append t "X$c [dict get $r nets a] [dict get $r nets b] sky130_fd_pr__cap_mim_m3_1 W=[dict get $r side] L=[dict get $r side] m=[dict get $r count]\n"
    }
    dict for {c r} [dict get $p resistors] {
        set a [dict get $r nets a]
        for {set i 1} {$i <= [dict get $r nseg]} {incr i} {
            set b [expr {$i == [dict get $r nseg] ? [dict get $r nets b] : "${c}_$i"}]
            append t "X${c}_$i $a $b [dict get $r body] sky130_fd_pr__[dict get $r model] L=[dict get $r lseg] m=1\n"
            set a $b
        }
        for {set i 1} {$i <= [dict get $r dummies]} {incr i} {
            set v [dict get $r body]
            append t "X${c}D$i $v $v $v sky130_fd_pr__[dict get $r model] L=[dict get $r lseg] m=1\n"
        }
    }
    append t ".ends $name\n"
    tame::write_atomic $out $t
    return $out
}

# Magic, KLayout, Netgen, xschem, OpenVAF and the kit are required (make deps
# checks them): without one of them this file fails, it is not skipped.
set CLEAN [tame::signoff::run $plan -dir [file join $out miller] -jobs $jobs]
set SW [tame::signoff::run [file join $plans sweep.plan] -dir [file join $out sweep] -jobs $jobs -rc 0 \
            -schematic [plan_spice [file join $plans sweep.plan] [file join $out sweep_sch.spice]]]
foreach {tag fault} {open {open out} short {short {inp inn}} mimgap {mim_gap {}}} {
    set F($tag) [tame::signoff::run $plan -dir [file join $out fault_$tag] -jobs $jobs -fault $fault -rc 0]
}

test layout-clean-lvs "the tiled Miller amplifier matches its schematic uniquely (pins, sizes, no black box)" -body {
    set l [dict get $CLEAN lvs]
    list [dict get $l pass] [dict get $l pins] [dict get $l property] [dict get $l blackbox] [dict get $l result]
} -result {1 1 0 {} {Final result: Circuits match uniquely.}}

test layout-clean-devices "LVS compared every device class of the schematic" -body {
    lsort [lmap d [dict get $CLEAN lvs devices] {lindex [lindex $d 0] 0}]
} -result {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_1p41}

test layout-clean-magic "Magic drc(full) finds no error" -body {
    dict get $CLEAN magic_drc
} -result 0

test layout-clean-klayout "KLayout sky130A_mr with feol, beol, offgrid, floating_met: 0 items" -body {
    list [dict get $CLEAN klayout] [dict get $CLEAN kl_rules]
} -result {0 {}}

test layout-clean-tools "every Magic, KLayout and Netgen process exited 0" -body {
    set bad {}
    dict for {k rc} [dict get $CLEAN rc] { if {$rc} { lappend bad $k } }
    set bad
} -result {}

test layout-clean-area "area printed against the budget, and inside it" -body {
    set s [slurp [file join [dict get $CLEAN dir] signoff.txt]]
    list [regexp {area\s+(\d+) um\^2 = [0-9.]+ mm\^2 \(([0-9.]+) % of the compensator's 0.05 mm\^2\)} $s - a p] \
         [expr {$a > 500 && $a < [tame::signoff::budget_um2]}] [string match "*RESULT PASS*" $s]
} -result {1 1 1}

test layout-clean-files "GDS, .mag and the extracted netlists are under build/" -body {
    set bad {}
    dict for {k f} [dict get $CLEAN files] {
        if {![file exists $f] || [string first [file join $::root build] $f] != 0} { lappend bad $k }
    }
    set bad
} -result {}

test layout-sweep "corner cases (L 0.15, finger ABBA, odd fingers, islands, hvt/lvt, MiM, 0p69 resistor): LVS and both DRCs clean" -body {
    list [dict get $SW lvs pass] [dict get $SW magic_drc] [dict get $SW klayout] [dict get $SW kl_rules]
} -result {1 0 0 {}}

test layout-cli "tame layout: draws the .mag and prints the area against the budget" -body {
    set r [tame_cli layout $plan -dir [file join $out cli]]
    list [lindex $r 0] [file exists [file join $out cli miller.mag]] \
         [regexp {area \d+ um\^2 \([0-9.]+ x [0-9.]+ um\) = [0-9.]+ % of the compensator's 0.05 mm\^2} [lindex $r 1]]
} -result {0 1 1}

test layout-script "the Magic script draws with cells/lib.tcl's procs (rings, resistor segments, MiM tiles)" -body {
    set t [slurp [file join [dict get $CLEAN dir] miller.tcl]]
    list [string match "*source [file join $::root cells lib.tcl]*" $t] \
         [expr {[regexp -all {ring_draw } $t] >= 6}] [regexp -all {res_draw } $t] [regexp -all {mim_draw } $t]
} -result {1 1 6 4}

test layout-fault-open "planted fault: the output opened in the layout -> LVS fails (and passes without it)" -body {
    list [dict get $CLEAN lvs pass] [dict get $F(open) lvs pass] \
         [string match "*Circuits match uniquely*" [dict get $F(open) lvs result]] [dict get $F(open) klayout]
} -result {1 0 0 0}

test layout-fault-short "planted fault: inp shorted to inn in the layout -> LVS fails (and passes without it)" -body {
    list [dict get $CLEAN lvs pass] [dict get $F(short) lvs pass] [dict get $F(short) klayout]
} -result {1 0 0}

test layout-fault-mimgap "planted fault: MiM spacing cut -> KLayout and Magic report capm.2a (and not without it)" -body {
    set r $F(mimgap)
    set t [slurp [file join [dict get $r dir] miller.drc]]
    list [dict exists [dict get $CLEAN kl_rules] capm.2a] \
         [expr {[dict exists [dict get $r kl_rules] capm.2a] && [dict get $r kl_rules capm.2a] > 0}] \
         [expr {[dict get $r magic_drc] > 0 && [string match *capm.2a* $t]}] [dict get $r lvs pass]
} -result {0 1 1 1}

# ---------------------------------------------------------------- re-simulation

# AC and operating point only: the extracted netlists' transients are the
# long part of a bench deck (make signoff runs them all)
set RS [tame::signoff::resim $CLEAN $spec -points {{tt 27}} -figures {gain_db gbw pm iq}]

# extracted against schematic at tt: the layout adds parasitics, it must not
# change what the amplifier is
foreach {fig tol kind} {gain_db 1.0 abs gbw 0.10 rel pm 5.0 abs iq 0.02 rel} {
    foreach v {pex_c pex_rc} {
        test layout-resim-$v-$fig "$v re-simulation: $fig within $tol ($kind) of the schematic at tt 27" -body {
            set s [dict get $RS figures schematic {tt 27} $fig]
            set x [dict get $RS figures $v {tt 27} $fig]
            set e [expr {$kind eq "rel" ? abs($x - $s) / abs($s) : abs($x - $s)}]
            expr {$e <= $tol ? "ok" : "$fig schematic $s $v $x"}
        } -result ok
    }
}

test layout-resim-rc "the R+C netlist carries resistors, the C netlist capacitors" -body {
    set c [slurp [dict get $CLEAN files pex_c]]
    set r [slurp [dict get $CLEAN files pex_rc]]
    list [expr {[regexp -all -line {^C\d+ } $c] > 20}] [expr {[regexp -all -line {^R\d+ } $r] > 20}]
} -result {1 1}

test layout-resim-table "resim.txt holds the schematic beside both extracted netlists" -body {
    set t [slurp [file join [dict get $CLEAN dir] resim.txt]]
    list [regexp {gain_db\s+tt/27\s+>40\s+[0-9.]+ PASS\s+[0-9.]+ PASS\s+[0-9.]+ PASS} $t] [string match "*RESULT PASS*" $t]
} -result {1 1}

# ---------------------------------------------------------------- views

set VD [tame::views::make $plan $spec -out [file join $out views] -signoff $CLEAN -resim $RS -mc 4 -seed 1]

test layout-views-lef "LEF: every block pin, with its direction and use" -body {
    set p [tame::views::lef_pins [file join $out views miller.lef]]
    lmap n {vdd vss inp inn out ibias} { list $n {*}[dict get $p $n] }
} -result {{vdd INOUT POWER} {vss INOUT GROUND} {inp INPUT SIGNAL} {inn INPUT SIGNAL} {out OUTPUT SIGNAL} {ibias INPUT SIGNAL}}

test layout-views-sym "the xschem symbol loads with the kit's xschemrc and netlists its pins in order" -body {
    dict get $VD symbol
} -result {x1 net_vdd net_vss net_inp net_inn net_out net_ibias miller}

test layout-views-va "the Verilog-A model compiles and holds gain, GBW, PM and slew (up, down) within their tolerances" -body {
    set va [dict get $VD va]
    list [file exists [file join $out miller sim]] [lsort [dict keys [dict get $va track]]] [dict get $va verdict] [dict get $va pass] \
         [string match "*module miller_va(vdd, vss, inp, inn, out, ibias)*" [slurp [file join $out views miller.va]]] \
         [regexp -line {parameter real srn\s+=} [slurp [file join $out views miller.va]]]
} -result {1 {gain gbw pm slew_dn slew_up} {} 1 1 1}

test layout-views-va-detects "the tracking check can fail: a model with half the GBW is 50 % off" -body {
    set net [dict get $VD va net]
    set m [dict get $VD va model]
    dict set m gbw [expr {[dict get $m gbw] / 2}]
    set tr [tame::views::va_tracking $net $m]
    list [expr {[dict get $tr gbw] > 0.10}] [tame::views::va_verdict $tr]
} -result {1 gbw}

# Planted faults on copies of the fitted model: the same compiled model with
# one parameter changed on the wrapper's .model line, measured with the same
# bench at the same point as the real one (which must pass).
proc va_fault {tag args} {
    set va [dict get $::VD va]
    set p [dict get $va params]
    foreach {k f} $args { dict set p $k [expr {[dict get $p $k] * $f}] }
    set bd [tame::views::va_block [file join $::out va_fault_$tag] miller [dict get $va osdi] $p]
    set m [tame::views::va_measure $bd [tame::spec::read $::spec] [dict get $va osdi] [dict get $va point] \
               $tame::views::va_figures]
    return [tame::views::va_tracking [dict get $va net] $m]
}

test layout-views-va-fault-fp2 "planted fault: the model's second pole halved -> its PM misses by more than 3 deg, the check fails (the real model passes)" -body {
    set tr [va_fault fp2 fp2 0.5]
    list [dict get $VD va verdict] [expr {[dict get $tr pm] > 3.0}] [expr {"pm" in [tame::views::va_verdict $tr]}] \
         [expr {[dict get $tr gain] <= 0.10}]
} -result {{} 1 1 1}

test layout-views-va-fault-slew "planted fault: the model's slew limits halved -> slew_up and slew_dn miss by more than 10 %, the check fails (the real model passes)" -body {
    set tr [va_fault slew srp 0.5 srn 0.5]
    set v [tame::views::va_verdict $tr]
    list [dict get $VD va verdict] [expr {"slew_up" in $v}] [expr {"slew_dn" in $v}] [expr {"pm" in $v || "gbw" in $v || "gain" in $v}]
} -result {{} 1 1 0}

test layout-views-va-fault-srn "planted fault: only the falling slew limit halved -> slew_dn fails and slew_up still passes (the edges are separate)" -body {
    set tr [va_fault srn srn 0.5]
    list [dict get $VD va verdict] [tame::views::va_verdict $tr]
} -result {{} slew_dn}

# The tolerance edges, on synthetic figures: PM 3 deg absolute, gain, GBW
# and slew 10 % relative (gain as V/V); just inside passes, just past fails.
proc va_edge {k v} {
    set net {gain_db 60.0 gbw 1e7 pm 70.0 slew_up 5e6 slew_dn 4e6 iq 1e-5}
    set m $net
    if {$v eq "-"} { dict unset m $k } else { dict set m $k $v }
    return [tame::views::va_verdict [tame::views::va_tracking $net $m]]
}

test layout-views-va-edge-pm "va_verdict: PM 2.9 deg off either way passes, 3.1 deg fails" -body {
    lmap v {72.9 67.1 73.1 66.9} { va_edge pm $v }
} -result {{} {} pm pm}

test layout-views-va-edge-slew "va_verdict: slew 9 % off passes, 11 % fails, each edge on its own" -body {
    list [va_edge slew_up 5.45e6] [va_edge slew_up 4.55e6] [va_edge slew_up 5.55e6] [va_edge slew_up 4.45e6] \
         [va_edge slew_dn 4.36e6] [va_edge slew_dn 3.64e6] [va_edge slew_dn 4.44e6] [va_edge slew_dn 3.56e6]
} -result {{} {} slew_up slew_up {} {} slew_dn slew_dn}

test layout-views-va-edge-gain "va_verdict: gain 9 % off (as V/V) passes, 11 % fails; GBW the same" -body {
    list [va_edge gain_db [expr {60 + 20 * log10(1.09)}]] [va_edge gain_db [expr {60 + 20 * log10(0.89)}]] \
         [va_edge gbw 1.09e7] [va_edge gbw 1.11e7]
} -result {{} gain {} gbw}

test layout-views-va-edge-missing "va_verdict: a figure the model was not measured on is not held" -body {
    list [va_edge slew_dn -] [va_edge pm -]
} -result {slew_dn pm}

test layout-views-png "the datasheet's plots are PNG files it links" -body {
    set md [slurp [file join $out views datasheet.md]]
    set bad {}
    foreach p {miller_bode.png miller_step.png miller_mc_pm.png miller_mc_gbw.png} {
        set f [file join $out views $p]
        set h [open $f rb]; set sig [read $h 8]; close $h
        if {$sig ne "\x89PNG\r\n\x1a\n" || [string first "($p)" $md] < 0} { lappend bad $p }
    }
    set bad
} -result {}

test layout-views-datasheet "the datasheet's figures are the re-simulated ones (generated, not typed)" -body {
    set md [slurp [file join $out views datasheet.md]]
    set g [tame::views::md_num [dict get $RS figures pex_rc {tt 27} gbw]]
    # \u00b0, not the sign itself: tclsh reads this file in the system
    # encoding, Latin-1 where no locale is set (.ci/run's env -i)
    list [string match "*| gbw | tt 27 \u00b0C |*$g*" $md] [string match "*LVS (Netgen: the kit setup with every finger, segment and MiM tile held at its size, tame/netgen/lvs_setup.tcl) | PASS*" $md]
} -result {1 1}

test layout-views-datasheet-conditions "the datasheet states the conditions of every figure, of the Monte Carlo and of the model's check" -body {
    set md [slurp [file join $out views datasheet.md]]
    set c [tame::bench::conditions $spec]
    set bad {}
    foreach f {gain_db gbw pm iq} {
        if {[string first "| $f | [dict get $c $f] |" $md] < 0} { lappend bad $f }
    }
    list $bad [string match "*`pex_c` and `pex_rc` are Magic's extractions of the drawn layout*re-simulated with the same bench decks*" $md] \
         [string match "*Monte Carlo*4 dies drawn from seed 1*die-to-die*mismatch*" $md] \
         [regexp {\| pm \| [0-9.]+\u00b0 \| [0-9.]+\u00b0 \| [0-9.]+\u00b0 \| 3\u00b0 \|[^\n]*\| PASS \|} $md] \
         [regexp {\| slew_dn \| \S+ \| \S+ \| [0-9.]+ % \| 10 % \|[^\n]*\| PASS \|} $md] \
         [string match "*Verilog-A check: \\*\\*PASS\\*\\**" $md]
} -result {{} 1 1 1 1 1}

cleanupTests
