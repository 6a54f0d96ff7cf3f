# The formula R1/R2 = (alpha/m - 1) kappa T / VTH0 with alpha, kappa, VTH0 and
# m fitted where Mn0 actually works (analysis only; tame::fits fits strong
# inversion from Vth + 0.15 V to 1.8 V at VDS 1.8 V by default). The fit is
# tame::fits::device with its -window option, on the same gm/ID tables
# (W = 2 um finger), at Mn0's drain voltage and over VGS windows around VREF;
# tame::fits::reference is the window the netlist uses. Compared with the
# simulated zero-TC ratio r0 of analysis/reference.tcl (build/analysis/reference.out).
#   tclsh analysis/localfit.tcl
source [file join [file dirname [info script]] common.tcl]

# tame::fits::device's own fit on a window {vds lo hi} (its -window option);
# returns the fields this table prints.
proc window_fit {dev corner l vds lo hi} {
    set f [tame::fits::device $dev $corner $l -window [list vds $vds lo $lo hi $hi]]
    return [dict create alpha [dict get $f alpha] kappa [dict get $f kappa] vth0 [dict get $f vth0] \
                m [dict get $f m_data] r_m15 [dict get $f r_ratio] r_mdata [dict get $f r_ratio_mdata]]
}

proc slurp_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }

main localfit {
    set r0 {}
    set ref [tame::path build analysis reference.out]
    if {[file readable $ref]} {
        foreach line [split [slurp_file $ref] \n] {
            if {[regexp {^(\S+)\s+(tt|ff|ss|sf|fs)\s+([-0-9.]+)\s} $line -> l c r]} { dict set r0 $l $c $r }
        }
    }
    say "== alpha-power fits at Mn0's operating point (VDS 1.0 V) over VGS windows, against the simulated zero-TC ratio r0"
    say [format "%-5s %-3s %-14s %6s %8s %7s %6s | %8s %8s | %7s" L corner "window (V>Vth)" alpha "kappa" VTH0 m "f(m1.5)" "f(mfit)" r0]
    foreach l {0.15 1 2 4} {
        foreach c {tt ff ss} {
            foreach {lo hi} {0.15 1.65 0.05 0.45 0.1 0.6 0.15 0.45} {
                if {[catch {window_fit nfet_01v8 $c $l 1.0 $lo $hi} f]} { say "  $l $c $lo..$hi: $f"; continue }
                set rr [expr {[dict exists $r0 $l $c] ? [dict get $r0 $l $c] : "?"}]
                say [format "%-5s %-3s %-14s %6.3f %6.3fmV %7.4f %6.3f | %8.4f %8.4f | %7s" $l $c "$lo..$hi" \
                         [dict get $f alpha] [expr {[dict get $f kappa] * 1e3}] [dict get $f vth0] [dict get $f m] \
                         [dict get $f r_m15] [dict get $f r_mdata] $rr]
            }
        }
    }
}


