# Benches of the supply and well-bias loop (blocks/compensator/loop.spice,
# subckt tame_loop): DC and chain delay per corner, the regulator's loop gain,
# line, and start-up. Decks go under build/loop/ and run through
# tame::ngspice::run; every deck prints its results to DECK.res beside it
# (tame::chain::res_of), as the chain benches do.
#
# The loop has ten pins; the chain benches of tame/bench_chain.tcl take a
# four-pin compensator (vbat vss vdd vnw). So each bench wraps tame_loop in a
# generated subckt `tame_loop_bench vbat vss vdd vnw` that holds the BENCH
# STIMULUS the reference core will later provide: ideal current sources into
# ip_rep, in_rep and the three bias pins, the ideal 0.833 V floor reference
# vfl, and 20 pF on the n-well (the digital block's well; the chain's own
# wells are a few fF). None of these is part of the block netlist.
namespace eval tame::loop {
    variable vfl  0.833
    variable cnw  20p
    # The hand analysis' "floor, kn = 0.55" row with ideal blocks (section 5).
    variable hand {vdd_lo 0.800 vdd_hi 1.082 dly_lo 558e-12 dly_hi 840e-12 tc_tt 0.051}
    # Forward-bias limit (section 3): VPB >= VDD - 0.40 V at every time.
    variable fwd_limit 0.40
}

proc tame::loop::netlist {} { return [tame::path blocks compensator loop.spice] }

# Bench stimulus: the reference core's outputs at tt 27 C, from their one
# definition (tame/refcore.tcl: Iref, kp, the pfet replica's units and the
# nfet floor's kn; docs/hand-analysis.md sections 5, 6, 8 and 14), and the
# amplifiers' 5 uA biases.
proc tame::loop::stim {} {
    set r ::tame::refcore
    return [dict create \
        ip_rep [tame::units::format [expr {[set ${r}::n_prep] * [set ${r}::kp] * [set ${r}::iref]}]] \
        in_rep [tame::units::format [expr {[set ${r}::kn_rep] * [set ${r}::iref]}]] \
        ib_sup 5u ib_well 5u ib_aux 5u]
}
proc tame::loop::dir {} { return [tame::path build loop] }

# The loop netlist as a bench sees it. Variants (bench-only copies under
# build/loop/, never the block):
#   plain     the netlist itself
#   noclamp   XCLAMP removed (the fault the start-up/well-limit row must catch)
#   nokeeper  XKS removed: the floor keeper cannot pull the pass gate (the
#             fault the railed-corner VDD test must catch)
#   keeperstep  the keeper's copy of VDD (XKFD) at 1 unit instead of 3: it
#             reads VDD n Ut ln 3 ~ 37 mV low, a 1.8 sigma draw of the two
#             followers' mismatch (21 mV), so the keeper's threshold sits
#             above the well loop's, as on MC die 81 (docs/hand-analysis.md
#             section 12). Below the cap the clamp XKCL must keep it off.
#   keeperstep_noclamp  the same with XKCL removed (the fault the keeper-step
#             test must catch)
#   probe_v, probe_i   the regulator loop broken for a Tian probe (the
#             method of tame/bench.tcl): the pass device's drain and the
#             Miller capacitor stay on the driven side vdd_p; every element
#             that senses VPWR (the error amplifier, the well comparison's
#             follower, the clamp reference, the bleed, the decoupling, the
#             pins) stays on vdd. VPRB runs from the sense side vdd to vdd_p,
#             IPRB injects into vdd; _v carries the AC voltage, _i the AC
#             current. Every feedback path from VPWR passes this one wire.
#             The floor keeper (XK*) senses VPWR through its own follower
#             XKFD on vdd (and its clamp through XFD's share of fvdd) and
#             acts on vg, so its loop is inside this probe.
#   wprobe_v, wprobe_i   the n-well loop broken for a Tian probe at well_buf's
#             output: the amplifier (with its internal Miller capacitor)
#             drives vnw_p; everything on the n-well (replica bodies,
#             XCLAMP, the cap divider XVD, the 20 pF) stays on vnw. Every
#             path from VPB back to well_buf (through the cap divider XVD/XFV,
#             and through the replica, the LDO and XFD) passes this wire.
# Returns {file subckt}.
proc tame::loop::variant {name} {
    set src [netlist]
    if {$name eq "plain"} { return [list $src tame_loop] }
    set t [tame::slurp $src]
    set sub tame_loop_$name
    switch -- $name {
        noclamp {
            set n [regsub -all -line {^XCLAMP .*$} $t "* XCLAMP removed (planted fault)" t]
        }
        nokeeper {
            set n [regsub -all -line {^XKS .*$} $t "* XKS removed (planted fault: no floor keeper)" t]
        }
        keeperstep - keeperstep_noclamp {
            set n [regsub -all -line {^(XKFD .*) mult=3 m=3$} $t "\\1 mult=1 m=1" t]
            if {$name eq "keeperstep_noclamp"} {
                incr n [regsub -all -line {^XKCL .*$} $t "* XKCL removed (planted fault: keeper not clamped)" t]
                incr n -1
            }
        }
        probe_v - probe_i {
            lassign [expr {$name eq "probe_v" ? {1 0} : {0 1}}] va ia
            set n [regsub -all -line {^XPASS vdd } $t "XPASS vdd_p " t]
            incr n [regsub -all -line {^XRZ ncc vdd } $t "XRZ ncc vdd_p " t]
            incr n -1
            set t [regsub -line {^\.ends tame_loop} $t \
                "* bench probe\nVPRB vdd vdd_p dc 0 ac $va\nIPRB 0 vdd dc 0 ac $ia\n.ends tame_loop"]
        }
        wprobe_v - wprobe_i {
            lassign [expr {$name eq "wprobe_v" ? {1 0} : {0 1}}] va ia
            set n [regsub -all -line {^(XWA vbat vss fmax fvdd) vnw } $t "\\1 vnw_p " t]
            set t [regsub -line {^\.ends tame_loop} $t \
                "* bench probe\nVPRB vnw vnw_p dc 0 ac $va\nIPRB 0 vnw dc 0 ac $ia\n.ends tame_loop"]
        }
        default { tame::fail "tame::loop::variant: unknown variant '$name'" }
    }
    if {$n != 1} { tame::fail "tame::loop::variant $name: the pattern did not match exactly one line of $src" }
    set t [regsub -all -line {^(\.subckt|\.ends) tame_loop\M} $t "\\1 $sub"]
    set out [file join [dir] loop_$name.spice]
    tame::write_atomic $out $t
    return [list $out $sub]
}

# Write the bench wrapper: .subckt NAME vbat vss vdd vnw (NAME defaults to
# tame_loop_bench). Options:
#   -variant plain|noclamp|probe_v|probe_i
#   -ramp {}    bench currents and vfl rise with VBAT's ramp when given
#   -iload {}   DC load on vdd (A)
#   -include 1  include the blocks (0 when another wrapper in the deck did)
proc tame::loop::wrapper {file args} {
    set stim [stim]
    variable vfl
    variable cnw
    set o [tame::chain::opts tame::loop::wrapper {-variant plain -ramp {} -iload {} -name tame_loop_bench -include 1} $args]
    dict with o {}
    lassign [variant $variant] lf sub
    set lf [file normalize $lf]
    set t "* tame_loop bench wrapper ($variant): BENCH STIMULUS around the block, not a block netlist\n"
    if {$include} {
        append t ".include [tame::path blocks supply_amp supply_amp.spice]\n"
        append t ".include [tame::path blocks well_buf well_buf.spice]\n"
        # Solver aid (bench only): without it ngspice 45 accepted, at tt 27 C
        # with the chain attached, an operating point that broke KCL by 80 uA.
        # A 1 TOhm shunt per node (1 pA at 1 V) is far below every current
        # in the loop.
        # noopiter: straight to gmin stepping; the direct Newton start failed
        # to converge at ff 27 C and ss 80 C with the chain attached.
        append t ".option rshunt=1e12 noopiter\n"
    }
    append t ".include $lf\n"
    append t ".subckt $name vbat vss vdd vnw\n"
    # bench stimulus: the reference core's cascoded mirrors, idealised
    append t "* bench stimulus: ideal currents and the floor reference\n"
    foreach {pin i} $stim {
        if {$ramp eq ""} {
            append t "I_$pin vbat $pin dc $i\n"
        } else {
            append t "I_$pin vbat $pin pwl(0 0 $ramp $i)\n"
        }
    }
    if {$ramp eq ""} {
        append t "V_vfl vfl vss dc $vfl\n"
    } else {
        append t "V_vfl vfl vss pwl(0 0 $ramp $vfl)\n"
    }
    append t "* bench stimulus: n-well load of the digital block\nC_nw vnw vss $cnw\n"
    if {$iload ne "" && $iload != 0} { append t "* bench stimulus: DC load\nI_load vdd vss dc $iload\n" }
    append t "xloop vbat vss vdd vnw ip_rep in_rep vfl ib_sup ib_well ib_aux $sub\n"
    append t ".ends $name\n"
    tame::write_atomic $file $t
    return $file
}

# ------------------------------------------------------------ loop gain deck
# The regulator's loop gain by Middlebrook voltage injection at the error
# amplifier's VPWR input (variant probe), one AC run per temperature and load.
# Loads: DC currents on vdd (0 = no load: the loop's own bleed only, 17.5 uA net
# through the pass device).
# -loop well: the n-well loop instead (variant wprobe, at well_buf's output).
# Results: pm_t<i>_l<k> (deg), fc_t<i>_l<k> (Hz, unity loop gain),
# a0_t<i>_l<k> (dB at 10 Hz). Where the well loop is active it stays
# closed around the amplifier's other input, so a0 there is the return ratio
# of the VPWR-sense path alone (low at DC by design); PM and fc are the
# regulator's.
proc tame::loop::pm_deck {file args} {
    set o [tame::chain::opts tame::loop::pm_deck {-corner tt -temps {27} -loads {0} -vbat 1.8 -loop reg} $args]
    dict with o {}
    switch -- $loop {
        reg { set pv probe; set node vdd }
        well { set pv wprobe; set node vnw }
        default { tame::fail "tame::loop::pm_deck: -loop '$loop' is not reg or well" }
    }
    tame::pdk::check_corner $corner
    set res [tame::chain::res_of $file]
    set d "* tame_loop regulator loop gain (Tian probe), corner $corner\n"
    append d "[tame::pdk::lib_line $corner]\n"
    set k 0
    set inc 1
    foreach il $loads {
        foreach m {v i} {
            set w [wrapper [file rootname $file]_l$k$m.spice -variant ${pv}_$m -iload $il \
                -name bench_l$k$m -include $inc]
            set inc 0
            append d ".include [file normalize $w]\n"
            append d "vbat_l$k$m vbat_l$k$m 0 $vbat\nx_l$k$m vbat_l$k$m 0 vdd_l$k$m vnw_l$k$m bench_l$k$m\n"
        }
        incr k
    }
    append d [tame::chain::control_head $file]
    set ti 0
    foreach t $temps {
        append d "option temp=$t\nac dec 40 10 1g\n"
        for {set k 0} {$k < [llength $loads]} {incr k} {
            set tag t${ti}_l$k
            # Tian: A1 = v(x), B1 = i(Vi) under voltage injection; C2 = v(x),
            # D2 = i(Vi) under current injection (tame/bench.tcl)
            append d "let a1 = v(${node}_l${k}v)\nlet b1 = i(v.x_l${k}v.xloop.vprb)\n"
            append d "let c2 = v(${node}_l${k}i)\nlet d2 = i(v.x_l${k}i.xloop.vprb)\n"
            append d "let tl = -1/(1 - 1/(2*(b1*c2 - a1*d2) + a1 + d2))\n"
            append d "let tdb = db(tl)\nlet tph = 180/pi*cph(tl)\n"
            append d "meas ac a0 find tdb at=10\n"
            append d "meas ac fc when tdb=0 fall=1\n"
            append d "meas ac phc find tph at=fc\n"
            # PM = 180 - |phase of T at fc|, the phase wrapped to (-180, 180]
            # (T's DC phase is 0 for a negative-feedback loop)
            append d "let phw = phc - 360 * floor((phc + 180) / 360)\n"
            append d "let pm_$tag = 180 - abs(phw)\nlet fc_$tag = fc\nlet a0_$tag = a0\n"
            append d "print pm_$tag fc_$tag a0_$tag >> $res\n"
        }
        append d "destroy all\n"
        incr ti
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    tame::write_atomic $file $d
    return $file
}

# ------------------------------------------------------------ chain decks
# The 100-stage chain on the loop (tame::chain::deck, netlist mode, through
# the bench wrapper), one deck per corner with its temperatures and VBAT
# values looped inside; variant as for tame::loop::variant. Returns the deck.
proc tame::loop::chain_deck {corner temps {vbat {1.8}} {tag {}} {variant plain}} {
    set w [wrapper [file join [dir] wrap_${variant}$tag.spice] -variant $variant]
    set deck [file join [dir] chain${tag}_${corner}.sp]
    # -cnw 0: the wrapper carries the n-well load (C_nw) itself
    return [tame::chain::netlist_deck $deck -corner $corner -temps $temps -mode netlist \
        -comp [list file $w subckt tame_loop_bench] -vbat $vbat -title "tame_loop" -cnw 0]
}

# ------------------------------------------------------------ start-up decks
# VBAT 0 -> 1.8 V in `ramp`, the chain as load (input low), through
# tame::chain::startup_deck; the bench currents and vfl rise with VBAT.
# variant plain or noclamp; chain 0 drops the chain (its wells and supply
# load are small against the 20 pF and 5 pF here) for a shorter run.
proc tame::loop::startup_deck {corner temps ramp {variant plain} {tag {}} {chain 1}} {
    set w [wrapper [file join [dir] wrap_${variant}_$ramp$tag.spice] -variant $variant -ramp $ramp]
    set deck [file join [dir] startup${tag}_${variant}_${corner}_$ramp.sp]
    set rs [tame::units::parse $ramp]
    set settle [tame::units::format [expr {max(20e-6, 0.1 * $rs)}]]
    return [tame::chain::startup_deck $deck -corner $corner -temps $temps \
        -comp [list file $w subckt tame_loop_bench] -ramp $ramp -settle $settle -chain $chain -title "tame_loop $variant" -cnw 0]
}

# ------------------------------------------------------------ figures
# Delay, VDD, VPB and battery current per temperature of a chain deck:
# list of dicts {temp dly vdd vpb gap ibat iloop} (iloop = the loop's own
# current from VBAT: the battery current less the bench's injected currents
# and the chain's own supply current).
proc tame::loop::chain_rows {deck temps {b 0}} {
    set stim [stim]
    set inj 0.0
    foreach {pin i} $stim { set inj [expr {$inj + [tame::units::parse $i]}] }
    set r [tame::chain::results $deck]
    set rows {}
    set ti 0
    foreach t $temps {
        set key [list $ti 0 $b]
        set vdd [dict get $r vdd $key]
        set vpb [dict get $r vpb $key]
        set row [dict create temp $t dly [dict get $r dly $key] vdd $vdd vpb $vpb gap [expr {$vpb - $vdd}]]
        if {[dict exists $r ibat $key]} {
            set ib [dict get $r ibat $key]
            dict set row ibat $ib
            dict set row iloop [expr {$ib - $inj - [dict get $r idd $key]}]
        }
        lappend rows $row
        incr ti
    }
    return $rows
}

# ------------------------------------------------------------ report
# Markdown rows of the chain decks (per corner: deck and temperatures) for
# blocks/compensator/loop.md: corner, T, VDD, VPB, VPB - VDD, delay, the
# loop's own current (battery less the bench's 56.5 uA and the chain).
proc tame::loop::chain_table {items} {
    set t "| corner | T (C) | VDD (V) | VPB (V) | VPB - VDD (V) | delay (ps/stage) | loop current from VBAT (uA) |\n"
    append t "|---|---|---|---|---|---|---|\n"
    foreach {c deck temps} $items {
        foreach row [chain_rows $deck $temps] {
            dict with row {}
            append t [format "| %s | %s | %.3f | %.3f | %+.3f | %.0f | %.1f |\n" $c $temp $vdd $vpb $gap \
                [expr {$dly * 1e12}] [expr {$iloop * 1e6}]]
        }
    }
    return $t
}
