source [file join [file dirname [info script]] common.tcl]
# The fits that set R1/R2: they must reproduce the swept ID, and their ratio
# must follow from their own numbers.

foreach dev [tame::pdk::device_names] {
    foreach corner {tt ss ff} {
        set fit [tame::fits::device $dev $corner]
        test fits-$dev-$corner "$dev $corner: the model reproduces the swept ID" -body {
            # Stated error: rms under 5 %, worst point under 20 % across -20..80 degC
            # and VGS from Vth + 0.15 V to 1.8 V (measured: nfet 1 %/3.6 %, pfets 4 %/14 %,
            # lvt nfet 4.6 %/19 %).
            set worst 0.0
            foreach t [tame::pdk::temps] {
                foreach {vgs id} [tame::fits::points $dev $corner $t] {
                    set e [expr {abs([tame::fits::model_id $fit $vgs $t] / $id - 1)}]
                    set worst [expr {max($worst, $e)}]
                }
            }
            list [expr {[dict get $fit err_rms] < 0.05}] [expr {$worst < 0.20}] \
                [expr {abs($worst - [dict get $fit err_max]) < 1e-9}]
        } -result {1 1 1}
        test fits-phys-$dev-$corner "$dev $corner: alpha, kappa and VTH0 are physical" -body {
            dict with fit {
                list [expr {$alpha > 1.0 && $alpha < 2.2}] [expr {$kappa > 0 && $kappa < 0.005}] \
                    [expr {$vth0 > [lindex $vth_t 1]}] \
                    [expr {abs($r_ratio - ($alpha / 1.5 - 1) * $kappa * 300 / $vth0) < 1e-12}]
            }
        } -result {1 1 1 1}
    }
}

test fits-report "the report carries every device and corner and flags an unrealisable ratio" -body {
    set fits [lmap c {tt ss} {tame::fits::device nfet_01v8 $c}]
    set r [tame::fits::report $fits]
    set neg [expr {[dict get [lindex $fits 0] r_ratio] <= 0.05}]
    list [regexp -all {\| nfet_01v8 \| (tt|ss) \|} $r] \
        [expr {$neg == [string match "*cannot realise:*" $r]}]
} -result {2 1}

test fits-window "a window fit takes only the window's points and leaves the default fit alone" -body {
    set w {vds 1.0 lo 0.15 hi 0.45}
    set pts [tame::fits::points nfet_01v8 tt 27 2 $w]
    set vth [lindex [dict get [tame::gmid::curve nfet_01v8 tt 27 2 0 1.0] vth] end]
    set inside 1
    foreach {vgs id} $pts { if {$vgs < $vth + 0.15 - 1e-9 || $vgs > $vth + 0.45 + 1e-9} { set inside 0 } }
    set def [tame::fits::device nfet_01v8 tt 2]
    set win [tame::fits::device nfet_01v8 tt 2 -window $w]
    # The default fit is what docs/device-fits.md reports for L = 2 (0.1090);
    # the operating-point fit is hand-analysis section 4's (alpha 1.90, m 1.31, 0.139).
    list $inside [expr {abs([dict get $def r_ratio_mdata] - 0.1090) < 0.0005}] \
        [expr {abs([dict get $win r_ratio_mdata] - 0.139) < 0.001}] \
        [expr {abs([dict get $win alpha] - 1.90) < 0.01}] [expr {abs([dict get $win m_data] - 1.31) < 0.01}] \
        [expr {[dict get [tame::fits::reference tt] r_ratio_mdata] == [dict get $win r_ratio_mdata]}]
} -result {1 1 1 1 1 1}

test fits-window-bad "a bad window is a one-line user error" -body {
    list [catch {tame::fits::device nfet_01v8 tt 2 -window {vds 1.0 lo 0.45 hi 0.15}} e1] $e1 \
        [catch {tame::fits::device nfet_01v8 tt 2 -window {vgs 1}} e2] $e2 \
        [catch {tame::fits::device nfet_01v8 tt 2 -frame {}} e3] $e3
} -result {1 {fit: window lo 0.45 is not below hi 0.15} 1 {fit: unknown window key 'vgs' (vds lo hi)} 1 {fits::device: unknown option '-frame' (-window)}}

cleanupTests
