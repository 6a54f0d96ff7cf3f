# The replicas alone: which VDD the nfet replica (nfet_01v8 W=0.65 L=0.15,
# diode connected) needs to carry Iref, and which n-well offset VNW - VDD the
# hvt pfet replica (pfet_01v8_hvt W=1 L=0.15 at VSG = VSD = VDD) needs to carry
# kp*Iref, at every corner and at five temperatures.
#   tclsh analysis/replica.tcl
source [file join [file dirname [info script]] common.tcl]

proc interp {xs ys x} { return [cross $ys $xs $x] }
proc fmt_ofs {x} { return [expr {abs($x) > 50 ? "out of sweep" : [format %+.3f $x]}] }

main replica {
    set dir [analysis_dir replica]
    set temps {-20 0 27 55 80}
    set irefs {6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 18e-6 20.9e-6 24e-6 28e-6}
    set decks {}
    foreach c [tame::pdk::corners] {
        lappend decks [tame::chain::replica_deck [file join $dir rep_$c.sp] -corner $c \
                           -temps $temps -irefs $irefs -ofs {-1.0 1.5 0.005}]
    }
    tame::ngspice::run $decks -label replica
    foreach c [tame::pdk::corners] {
        set m($c) [tame::chain::read_res [file join $dir rep_$c.sp]]
    }
    # ---- 1. the cells' on-currents at a fixed 0.9 V
    say "== on-currents of the cell's devices at VGS = VDS = 0.9 V, no body bias (uA)"
    say [format "%-4s %s" "" [join [lmap t $temps {format "%14s" "${t}C In/Ip"}] ""]]
    foreach c [tame::pdk::corners] {
        set row [format "%-4s" $c]
        for {set i 0} {$i < [llength $temps]} {incr i} {
            append row [format "  %5.2f/%5.3f" [expr {[dict get $m($c) in_nom_t$i] * 1e6}] \
                            [expr {[dict get $m($c) ip_nom_t$i] * 1e6}]]
        }
        say $row
    }
    set in_tt [dict get $m(tt) in_nom_t2]
    set ip_tt [dict get $m(tt) ip_nom_t2]
    say [format "tt 27C: In = %.2f uA, Ip = %.3f uA, Ip/In = %.4f (the hvt pfet is %.1fx weaker)" \
             [expr {$in_tt * 1e6}] [expr {$ip_tt * 1e6}] [expr {$ip_tt / $in_tt}] [expr {$in_tt / $ip_tt}]]
    foreach c [tame::pdk::corners] {
        set ins [lmap i {0 1 2 3 4} {dict get $m($c) in_nom_t$i}]
        set ips [lmap i {0 1 2 3 4} {dict get $m($c) ip_nom_t$i}]
        say [format "  %s: In spread over -20..80C %.2fx, Ip spread %.1fx" $c \
                 [expr {[tcl::mathfunc::max {*}$ins] / [tcl::mathfunc::min {*}$ins]}] \
                 [expr {[tcl::mathfunc::max {*}$ips] / [tcl::mathfunc::min {*}$ips]}]]
    }
    # ---- 2. VDD of the nfet replica at each Iref
    say "\n== VDD the nfet replica needs (V), corners x temperatures, per Iref"
    set k 0
    foreach ir $irefs {
        set all {}
        set worst {}
        foreach c [tame::pdk::corners] {
            for {set i 0} {$i < [llength $temps]} {incr i} {
                set v [dict get $m($c) vgs_t${i}_k$k]
                set vdd($k,$c,$i) $v
                lappend all $v
            }
        }
        set lo [tcl::mathfunc::min {*}$all]; set hi [tcl::mathfunc::max {*}$all]
        set out {}
        if {$lo < 0.8} { lappend out [format "below 0.8 V by %.0f mV" [expr {(0.8 - $lo) * 1e3}]] }
        if {$hi > 1.2} { lappend out [format "above 1.2 V by %.0f mV" [expr {($hi - 1.2) * 1e3}]] }
        say [format "Iref %5.1f uA: VDD %.3f .. %.3f V  tt27 %.3f  %s" [expr {$ir * 1e6}] $lo $hi \
                 $vdd($k,tt,2) [expr {[llength $out] ? "OUT: [join $out {, }]" : "inside 0.8..1.2"}]]
        incr k
    }
    say "\nfull table at Iref = In(tt, 27C, 0.9 V) = [format %.1f [expr {$in_tt*1e6}]] uA:"
    set k0 [lsearch $irefs 20.9e-6]
    foreach c [tame::pdk::corners] {
        say [format "  %-3s %s" $c [join [lmap i {0 1 2 3 4} {format %.3f $vdd($k0,$c,$i)}] "  "]]
    }
    # ---- 3. the well offset the pfet replica needs at that VDD, for the
    # pfet target kp*Iref with kp chosen so that tt 27C sits at offset vofs0.
    say "\n== n-well offset VNW - VDD (V) the hvt pfet replica needs to carry kp*Iref"
    say "   (negative = forward bias; kp set so that tt 27C sits at vofs0; '<<' = needs more forward bias than -1.0 V, '>>' = more reverse than +1.5 V)"
    foreach k [list $k0 [lsearch $irefs 12e-6] [lsearch $irefs 8e-6]] {
        set ir [lindex $irefs $k]
        foreach vofs0 {0.0 0.2 0.4} {
            # pfet current at tt 27C, this Iref, at vofs0
            set p [tame::ngspice::read_wrdata [file join $dir pwell_tt_t2_k$k.dat]]
            set xs [dict get $p v-sweep]; set ys [lmap y [dict get $p ip] {expr {log($y)}}]
            set ipt [expr {exp([interp $xs $ys $vofs0])}]
            set kp [expr {$ipt / $ir}]
            say [format "-- Iref %.1f uA, vofs0 %.1f V: kp = %.4f (pfet target %.3f uA)" [expr {$ir*1e6}] $vofs0 $kp [expr {$ipt*1e6}]]
            set need_lo 9; set need_hi -9
            foreach c [tame::pdk::corners] {
                set row [format "  %-3s" $c]
                for {set i 0} {$i < [llength $temps]} {incr i} {
                    set p [tame::ngspice::read_wrdata [file join $dir pwell_${c}_t${i}_k$k.dat]]
                    set xs [dict get $p v-sweep]; set ys [lmap y [dict get $p ip] {expr {log($y)}}]
                    set x [cross_last $xs $ys [expr {log($ipt)}]]
                    if {$x eq ""} {
                        set x [expr {[lindex $ys end] > log($ipt) ? ">>" : "<<"}]
                        append row [format "  %6s" $x]
                        if {$x eq "<<"} { set need_lo -99 } else { set need_hi 99 }
                    } else {
                        append row [format "  %+6.3f" $x]
                        set need_lo [expr {min($need_lo, $x)}]; set need_hi [expr {max($need_hi, $x)}]
                        set vofs($k,$vofs0,$c,$i) $x
                    }
                }
                say $row
            }
            say [format "   range needed %s .. %s V" [fmt_ofs $need_lo] [fmt_ofs $need_hi]]
        }
    }
}
