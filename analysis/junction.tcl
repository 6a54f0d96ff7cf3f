# The n-well forward-bias limit: currents of the junctions a forward-biased
# n-well opens, from the kit's models, per inv_1 cell, against the forward
# bias VF = VPWR - VPB, at ff/tt/ss and -20/27/80 degC; the vertical pnp's
# substrate share; and the chain's own supply current at fixed VF.
#   tclsh analysis/junction.tcl
source [file join [file dirname [info script]] common.tcl]

main junction {
    set dir [analysis_dir junction]
    set temps {-20 27 80}
    set decks {}
    foreach c {ff tt ss} {
        lappend decks [tame::chain::junction_deck [file join $dir junc_$c.sp] -corner $c \
                           -temps $temps -vf {0 0.7 0.01}]
    }
    # the chain itself at VDD = 0.9 V with VPB = 0.9 - VF: delay and the
    # supply current it draws at rest (input low) at ff
    foreach vf {0 0.2 0.3 0.4 0.5} {
        lappend decks [tame::chain::deck [file join $dir chain_ff_vf$vf.sp] -corner ff \
                           -temps $temps -vdd 0.9 -vpb [expr {0.9 - $vf}] -title "VF $vf"]
    }
    tame::ngspice::run $decks -label junction
    say "== forward p+/n-well current per inv_1 cell (source and drain both at VPWR,"
    say "   0.26 um^2 and 2.52 um each; BSIM4 junction of pfet_01v8_hvt), nA; below ~1 pA the figure is the solver's gmin (1e-12 S x VF)"
    set vfs {0.2 0.25 0.3 0.35 0.4 0.45 0.5}
    say [format "%-10s%s" "corner/T" [join [lmap v $vfs {format "%9s" "${v}V"}] ""]]
    foreach c {ff tt ss} {
        set ti 0
        foreach t $temps {
            set data [tame::ngspice::read_wrdata [file join $dir junction_${c}_t$ti.dat]]
            set xs [dict get $data v-sweep]
            set row [format "%-10s" "$c ${t}C"]
            foreach v $vfs {
                set i [lsearch -real -sorted -increasing $xs $v]
                if {$i < 0} { set i [expr {int(round($v / 0.01))}] }
                set ic [lindex [dict get $data ijc] $i]
                set jc($c,$t,$v) $ic
                append row [format "%9.3g" [expr {$ic * 1e9}]]
            }
            say $row
            if {$c eq "tt"} {
                set i [expr {int(round(0.4 / 0.01))}]
                say [format "   tt %dC at 0.4 V, the same pfet with no AS/PS (as the cells' netlist): %.3g nA" \
                         $t [expr {[lindex [dict get $data ijz] $i] * 1e9}]]
            }
            if {$c eq "ff" && $t == 80} {
                set i [expr {int(round(0.4 / 0.01))}]
                set ie [lindex [dict get $data ie] $i]; set icol [lindex [dict get $data ic] $i]
                set ia [lindex [dict get $data ija] $i]; set ip [lindex [dict get $data ijp] $i]
                say [format "   ff 80C at 0.4 V: area %.3g A/um^2, perimeter %.3g A/um (gate edge included);" \
                         [expr {$ia / 100}] [expr {$ip / 10}]]
                say [format "   vertical pnp W0p68L0p68 at VEB 0.4 V: Ie %.3g A, Ic (substrate) %.3g A, Ic/Ie %.2f" \
                         $ie $icol [expr {$icol / $ie}]]
            }
            incr ti
        }
    }
    say "\n== the 100-stage chain at VDD 0.9 V, ff, VPB = 0.9 - VF: delay (ps) and rest current from VPWR (A)"
    foreach vf {0 0.2 0.3 0.4 0.5} {
        set r [tame::chain::results [file join $dir chain_ff_vf$vf.sp]]
        set row [format "VF %.1f:" $vf]
        set ti 0
        foreach t $temps {
            append row [format "  %4dC %6.1f ps %9.3g A" $t [expr {[dict get $r dly [list $ti 0 0]] * 1e12}] \
                            [dict get $r idd [list $ti 0 0]]]
            incr ti
        }
        say $row
    }
}
