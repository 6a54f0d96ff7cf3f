# The delay's sensitivities that set the DC figures of the amplifiers (line
# sensitivity row), at tt and -20/27/80 C:
#   S_VDD  = d ln(delay) / d VDD   with VPB = VDD (the LDO's output error)
#   S_VPB  = d ln(delay) / d VPB   at VDD 0.9 V (the well buffer's error)
#   S_I    = d ln(delay) / d ln(Iref), through the ideal compensator (scheme floor,
#            kn 0.55, pfet replica leading VDD): how Iref errors reach the delay
#   Iref's change when Mn0's drain moves by 0.36 V (VBAT 1.62 -> 1.98 V through
#   an uncascoded mirror), at L = 2 um, r = the formula's ratio.
#   tclsh analysis/sensitivity.tcl
source [file join [file dirname [info script]] common.tcl]

main sensitivity {
    set dir [analysis_dir sensitivity]
    set temps {-20 27 80}
    set dv 0.01
    set decks {}
    foreach {tag vdd vpb} [list nom 0.9 0.9 vddp [expr {0.9 + $dv}] [expr {0.9 + $dv}] \
                               vddm [expr {0.9 - $dv}] [expr {0.9 - $dv}] \
                               vpbp 0.9 [expr {0.9 + $dv}] vpbm 0.9 [expr {0.9 - $dv}]] {
        lappend decks [tame::chain::deck [file join $dir s_$tag.sp] -corner tt -temps $temps -vdd $vdd -vpb $vpb]
    }
    foreach {tag k} {inom 1.0 ip 1.01 im 0.99} {
        lappend decks [tame::chain::deck [file join $dir s_$tag.sp] -corner tt -temps $temps -mode ideal \
            -ideal [list scheme floor kn 0.55 ref const iref [expr {20.91e-6 * $k}] kp 0.1106]]
    }
    set f [tame::fits::device nfet_01v8 tt 2]
    set r [dict get $f r_ratio_mdata]
    foreach {tag vds} {r10 1.0 r136 1.36} {
        lappend decks [tame::chain::reference_deck [file join $dir s_$tag.sp] -corner tt -temps $temps \
            -lengths 2 -ratios [list $r] -vth0 [list 2 [dict get $f vth0]] -vds0 $vds]
    }
    tame::ngspice::run $decks -label sensitivity
    foreach tag {nom vddp vddm vpbp vpbm inom ip im} {
        set res($tag) [tame::chain::results [file join $dir s_$tag.sp]]
    }
    say "== delay sensitivities at tt (per V, or per unit ln Iref)"
    set ti 0
    foreach t $temps {
        set k [list $ti 0 0]
        set d0 [dict get $res(nom) dly $k]
        set svdd [expr {(log([dict get $res(vddp) dly $k]) - log([dict get $res(vddm) dly $k])) / (2 * $dv)}]
        set svpb [expr {(log([dict get $res(vpbp) dly $k]) - log([dict get $res(vpbm) dly $k])) / (2 * $dv)}]
        set si [expr {(log([dict get $res(ip) dly $k]) - log([dict get $res(im) dly $k])) / (log(1.01) - log(0.99))}]
        set vi [dict get $res(inom) vdd $k]
        set dvi [expr {([dict get $res(ip) vdd $k] - [dict get $res(im) vdd $k]) / (log(1.01) - log(0.99))}]
        say [format "  %4d C: delay %.1f ps; S_VDD %+.2f /V; S_VPB %+.2f /V; S_I %+.3f (VDD moves %.1f mV per 1 %% of Iref)" \
                 $t [expr {$d0 * 1e12}] $svdd $svpb $si [expr {$dvi * 10}]]
        set sv($t) $svdd; set sp($t) $svpb
        incr ti
    }
    set m10 [tame::chain::read_res [file join $dir s_r10.sp]]
    set m136 [tame::chain::read_res [file join $dir s_r136.sp]]
    set ti 0
    foreach t $temps {
        set a [dict get $m10 iref_l0_r0_t$ti]; set b [dict get $m136 iref_l0_r0_t$ti]
        say [format "  Mn0 (L = 2 um, r = %.4f) at %4d C: Iref %.3f uA/um at VDS 1.0 V, %+.2f %% at VDS 1.36 V" \
                 $r $t [expr {$a / 10 * 1e6}] [expr {100 * ($b / $a - 1)}]]
        incr ti
    }
    set worst [tcl::mathfunc::max {*}[lmap t $temps {expr {abs($sv($t))}}]]
    set worstp [tcl::mathfunc::max {*}[lmap t $temps {expr {abs($sp($t))}}]]
    say [format "  line row 2 %%/V: each error source may take about a third, 0.67 %%/V: VDD may move %.2f mV/V (|S_VDD| <= %.2f), VPB %.2f mV/V (|S_VPB| <= %.2f)" \
             [expr {6.7 / $worst}] $worst [expr {6.7 / $worstp}] $worstp]
}
