# Chain delay over fixed-seed D2D dies plus mismatch (tame::mc), at tt 27 C:
# uncompensated (VPWR 0.9 V, VPB = VPWR) against the ideal-block compensator
# schemes of analysis/architecture.tcl with the replicas as nrep separate
# kit devices (their mismatch is real), and a perfect or Mn0-based Iref.
#   tclsh analysis/mc_chain.tcl ?-dies 40? ?-seed 1? ?-configs {...}? ?-tag T?
# A config is {name scheme nrep_n nrep_p ref ?kn?}; scheme "fixed" is
# uncompensated. ref const: a perfect Iref of 20.91 uA; ref mn0: the ideal
# monitor (VTH0 of the fits at L = 2 um, following each die's threshold shift)
# and amplifier driving a kit Mn0 (L = 2 um, W sized for 20.91 uA at tt 27 C)
# at R1/R2 = the formula's value from the fits (m from the data).
source [file join [file dirname [info script]] common.tcl]

set o [dict create -dies 40 -seed 1 -tag {} -temp 27 -configs {
    {uncomp fixed 0 0 const}
    {paper_1x1 paper 1 1 const}
    {paper_16x16 paper 16 16 const}
    {swap_16x16 swap 16 16 const}
    {vfloor_16x16 vfloor 16 16 const}
    {vfloor_2x8 vfloor 2 8 const}
    {floor_16x16 floor 16 16 const 1.0}
    {floor055_2x8 floor 2 8 const 0.55}
    {floor055_1x4 floor 1 4 const 0.55}
    {floor055_2x8_mn0 floor 2 8 mn0 0.55}
}]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "analysis/mc_chain.tcl: unknown option '$k'"; exit 1 }
    dict set o $k $v
}

main mc_chain[dict get $o -tag] {
    set dir [analysis_dir mc_chain]
    dict with o {}
    set dies [tame::mc::dies ${-dies} ${-seed}]
    set m0 [mn0_calibrate $dir]
    set r [dict get $m0 r]; set vth0 [dict get $m0 vth0]; set kmir [dict get $m0 kmir]
    say [format "Mn0: L = 2 um, 2 fingers of W = 2 um, %.3f uA at tt 27 C, mirror gain %s to 20.91 uA; VREF = (1 + %.4f) x %.4f V" [expr {[dict get $m0 i0] * 1e6}] $kmir $r $vth0]
    set chunks [expr {min(${-dies}, [tame::ngspice::cores])}]
    set decks {}
    foreach cfg ${-configs} {
        lassign $cfg name scheme nn np ref kn
        if {$kn eq ""} { set kn 1.0 }
        for {set c 0} {$c < $chunks} {incr c} {
            set mine {}
            for {set k $c} {$k < ${-dies}} {incr k $chunks} { lappend mine [lindex $dies $k] }
            set deck [file join $dir mc_${name}_c$c${-tag}.sp]
            set common [list -corner tt -mm 1 -temps ${-temp} -dies $mine -seed [expr {${-seed} * 1000 + $c * 100}] -title $name]
            if {$scheme eq "fixed"} {
                tame::chain::deck $deck {*}$common -mode fixed -vdd 0.9
            } else {
                tame::chain::deck $deck {*}$common -mode ideal \
                    -ideal [list scheme $scheme ref $ref iref 20.91e-6 kp 0.1106 nrep_n $nn nrep_p $np \
                                kn $kn r $r vth0 $vth0 l0 2 w0 2 nf0 2 kmir $kmir]
            }
            lappend decks $deck
        }
    }
    tame::ngspice::run $decks -label "mc chain"
    say "== chain delay over ${-dies} D2D dies + mismatch (tame::mc, seed ${-seed}), tt ${-temp} C"
    foreach cfg ${-configs} {
        lassign $cfg name scheme nn np ref
        set ds {}; set vs {}; set os {}
        for {set c 0} {$c < $chunks} {incr c} {
            set r [tame::chain::results [file join $dir mc_${name}_c$c${-tag}.sp]]
            dict for {key v} [dict get $r dly] {
                lappend ds $v
                lappend vs [dict get $r vdd $key]
                lappend os [expr {[dict get $r vpb $key] - [dict get $r vdd $key]}]
            }
        }
        set sm [tame::chain::sigma_over_mu $ds]
        set result($name) $sm
        say [format "  %-17s scheme %-7s replicas n%-2s p%-2s  mean %7.1f ps  sigma/mu %.4f  min %6.1f max %7.1f  VDD %.3f..%.3f  VPB-VDD %+.3f..%+.3f" \
                 $name $scheme $nn $np [expr {[tame::chain::mean $ds] * 1e12}] $sm \
                 [expr {[tcl::mathfunc::min {*}$ds] * 1e12}] [expr {[tcl::mathfunc::max {*}$ds] * 1e12}] \
                 [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] \
                 [tcl::mathfunc::min {*}$os] [tcl::mathfunc::max {*}$os]]
    }
    if {[info exists result(uncomp)]} {
        foreach cfg ${-configs} {
            set name [lindex $cfg 0]
            if {$name eq "uncomp"} continue
            say [format "  %-17s compensated / uncompensated = %.3f (row: <= 0.333)" $name \
                     [expr {$result($name) / $result(uncomp)}]]
        }
    }
}
