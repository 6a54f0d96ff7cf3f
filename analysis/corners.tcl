# Which corner/temperature is worst for each amplifier figure, from the gm/ID
# tables (no simulation). The loop's amplifiers are biased from Iref, which
# holds across PVT, so each device runs at a fixed current density ID/W; at
# that density (the tt 27 C value at gm/ID = 15, L = 1 um, VDS 0.6 V) this
# prints gm/ID (GBW at fixed current), gm/gds (DC gain), fT (non-dominant
# poles, phase margin) and VGS (headroom, swing) at every corner/temperature.
#   tclsh analysis/corners.tcl
source [file join [file dirname [info script]] common.tcl]

main corners {
    set l 1
    foreach dev {nfet_01v8 pfet_01v8 nfet_01v8_lvt} {
        set ref [tame::gmid::lookup $dev tt 27 $l -gmid 15 -vds 0.6]
        set idw [dict get $ref id_w]
        say [format "== %s L = %s um at ID/W = %.3g A/um (gm/ID 15 at tt 27 C)" $dev $l $idw]
        set rows {}
        foreach c [tame::pdk::corners] {
            foreach t [tame::pdk::temps] {
                set p [tame::gmid::lookup $dev $c $t $l -id_w $idw -vds 0.6]
                lappend rows [list $c $t [dict get $p gm_id] [dict get $p gm_gds] [dict get $p ft] [dict get $p vgs]]
            }
        }
        foreach {col name better} {2 gm/ID high 3 gm/gds high 4 fT high 5 VGS low} {
            set s [lsort -real -index $col $rows]
            set lo [lindex $s 0]; set hi [lindex $s end]
            set worst [expr {$better eq "high" ? $lo : $hi}]
            set best [expr {$better eq "high" ? $hi : $lo}]
            say [format "   %-7s worst %s %4sC %8.4g   best %s %4sC %8.4g   (tt 27C %.4g)" $name \
                     [lindex $worst 0] [lindex $worst 1] [lindex $worst $col] \
                     [lindex $best 0] [lindex $best 1] [lindex $best $col] \
                     [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows tt] 27] $col]]
        }
    }
}
