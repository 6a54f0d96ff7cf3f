# Test the architecture with IDEAL blocks (analysis only): a perfect Iref,
# the kit's replicas at the cells' sizes, ideal LDO and well buffer, on the
# 100-stage chain, at every corner and five temperatures, for four ways of
# letting the replicas force VDD and VPB (tame::chain::ideal_lines):
#   paper  nfet replica leads VDD, pfet replica sets the well (Fig. 5)
#   max    as paper; the supply rises when the well clamps
#   swap   pfet replica leads VDD, the well moves until the nfet replica agrees
#   pfet   pfet replica leads VDD, well at VDD (no well loop)
#   floor  pfet replica leads VDD; the well reverse-biases only when the nfet
#          replica at Iref needs more VDD (one-sided)
#   vfloor pfet replica leads VDD; the well reverse-biases only to hold VDD >= 0.8 V
# Iref = In(tt, 27C, 0.9 V) and kp = Ip/In there, so tt 27C is the
# uncompensated chain's own point (VDD 0.9 V, VPB = VDD, 666 ps).
#   tclsh analysis/architecture.tcl ?-schemes {paper max swap pfet floor vfloor}? ?-corners {...}? ?-vfb 0.4?
source [file join [file dirname [info script]] common.tcl]

set o [dict create -schemes {paper max swap pfet floor vfloor} -corners [tame::pdk::corners] -vfb 0.4 \
           -iref 20.91e-6 -kp 0.1106 -kn 1.0 -vmin 0.8 -ref const -r {} -tag {}]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "analysis/architecture.tcl: unknown option '$k'"; exit 1 }
    dict set o $k $v
}

# The reference part of the ideal model at one corner.
proc refp {c} {
    upvar #0 o o m0 m0
    if {[dict get $o -ref] eq "const"} { return [list ref const iref [dict get $o -iref]] }
    return [list ref mn0 r [dict get $m0 r] l0 2 w0 2 nf0 2 kmir [dict get $m0 kmir] \
                vth0 [dict get [tame::fits::device nfet_01v8 $c 2] vth0]]
}

main architecture[dict get $o -tag] {
    set dir [analysis_dir architecture]
    set temps {-20 0 27 55 80}
    set decks {}
    dict with o {}
    set refp [list ref const iref ${-iref}]
    if {${-ref} eq "mn0"} {
        set m0 [mn0_calibrate $dir ${-iref} ${-r}]
        say [format "Iref from Mn0: L = 2 um, 2 fingers of W = 2 um (%.3f uA at tt 27 C), mirror gain %s, R1/R2 = %.4f (%s; one netlist ratio at every corner); the ideal monitor puts out each corner's fitted VTH0" \
                 [expr {[dict get $m0 i0] * 1e6}] [dict get $m0 kmir] [dict get $m0 r] \
                 [expr {${-r} eq "" ? "the formula from the tt fits" : "given by -r"}]]
    }
    foreach s ${-schemes} {
        foreach c ${-corners} {
            lappend decks [tame::chain::deck [file join $dir arch_${s}_$c${-tag}.sp] -corner $c -temps $temps \
                -mode ideal -title "scheme $s" \
                -ideal [list scheme $s kp ${-kp} vfb ${-vfb} kn ${-kn} vmin ${-vmin} {*}[refp $c]]]
        }
    }
    tame::ngspice::run $decks -label architecture
    say "== ideal blocks, Iref ${-ref} [format %.2f [expr {${-iref}*1e6}]] uA, kp = ${-kp}, forward-bias limit ${-vfb} V, floor: kn = ${-kn}, vmin = ${-vmin} V"
    say "   per corner: delay (ps) at [join $temps {/}] C, box TC (%/C), VDD range (V), VPB-VDD range (V)"
    foreach s ${-schemes} {
        say "-- scheme $s"
        set alld {}
        foreach c ${-corners} {
            set r [tame::chain::results [file join $dir arch_${s}_$c${-tag}.sp]]
            set ds {}; set vs {}; set os {}
            for {set i 0} {$i < [llength $temps]} {incr i} {
                lappend ds [dict get $r dly [list $i 0 0]]
                lappend vs [dict get $r vdd [list $i 0 0]]
                lappend os [expr {[dict get $r vpb [list $i 0 0]] - [dict get $r vdd [list $i 0 0]]}]
            }
            lappend alld {*}$ds
            say [format "  %-3s %s  TC %.3f  VDD %.3f..%.3f  VPB-VDD %+.3f..%+.3f" $c \
                     [join [lmap d $ds {format %6.1f [expr {$d * 1e12}]}] /] \
                     [tame::chain::tc_box $temps $ds] \
                     [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] \
                     [tcl::mathfunc::min {*}$os] [tcl::mathfunc::max {*}$os]]
        }
        say [format "  all corners and temperatures: %.1f .. %.1f ps (max/min %.2f)" \
                 [expr {[tcl::mathfunc::min {*}$alld] * 1e12}] [expr {[tcl::mathfunc::max {*}$alld] * 1e12}] \
                 [expr {[tcl::mathfunc::max {*}$alld] / [tcl::mathfunc::min {*}$alld]}]]
    }
}
