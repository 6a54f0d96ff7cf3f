# The formula R1/R2 = (alpha/m - 1) kappa T / VTH0 with alpha, kappa, VTH0 and
# m fitted where Mn0 actually works (analysis only; tame::fits fits strong
# inversion from Vth + 0.15 V to 1.8 V at VDS 1.8 V). Same model and method
# as tame::fits::device, on the same gm/ID tables (W = 2 um finger), but at
# Mn0's drain voltage and over a VGS window around VREF. Compared with the
# simulated zero-TC ratio r0 of analysis/reference.tcl (build/analysis/reference.out).
#   tclsh analysis/localfit.tcl
source [file join [file dirname [info script]] common.tcl]

# Saturated points {vgs id} between Vth + lo and Vth + hi at VDS vds.
proc window_points {dev corner temp l vds lo hi} {
    set c [tame::gmid::curve $dev $corner $temp $l 0 $vds]
    set vth [lindex [dict get $c vth] end]
    set pts {}
    foreach vgs [tame::gmid::vgs_grid] id [dict get $c id] {
        if {$vgs >= $vth + $lo && $vgs <= $vth + $hi} { lappend pts $vgs $id }
    }
    return $pts
}

# tame::fits::device's method on a window: alpha per temperature (mean),
# Vth(T) = VTH0 - kappa T, then m from K(T) = K0 T^-m with alpha common.
proc window_fit {dev corner l vds lo hi} {
    set temps [tame::pdk::temps]
    set alpha 0.0; set vths {}
    foreach t $temps {
        set pts($t) [window_points $dev $corner $t $l $vds $lo $hi]
        set f [tame::fits::alpha_power $pts($t)]
        set alpha [expr {$alpha + [dict get $f alpha] / [llength $temps]}]
        lappend vths [dict get $f vth]
    }
    lassign [tame::fits::linfit [lmap t $temps {tame::fits::kelvin $t}] $vths] vth0 slope
    set kappa [expr {-$slope}]
    set lnks {}
    foreach t $temps {
        set s 0.0; set n 0
        set vt [expr {$vth0 - $kappa * [tame::fits::kelvin $t]}]
        foreach {vgs id} $pts($t) {
            if {$vgs - $vt <= 0} continue
            set s [expr {$s + log($id) - $alpha * log($vgs - $vt)}]; incr n
        }
        lappend lnks [expr {$s / $n}]
    }
    lassign [tame::fits::linfit [lmap t $temps {expr {log([tame::fits::kelvin $t])}}] $lnks] lnk0 mslope
    set m [expr {-$mslope}]
    set kT [expr {$kappa * 300.0 / $vth0}]
    return [dict create alpha $alpha kappa $kappa vth0 $vth0 m $m \
                r_m15 [expr {($alpha / 1.5 - 1.0) * $kT}] r_mdata [expr {($alpha / $m - 1.0) * $kT}]]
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


