# Device fits for the reference: the alpha-power law (Sakurai-Newton) in
# strong inversion, the threshold's temperature slope kappa and its 0 K
# extrapolation VTH0, and the mobility temperature exponent m, so that
#   ID(T) = K0 (T/T0)^-m (VGS - VTH0 + kappa T)^alpha
# and the reference amplifier's ratio that zeroes dID/dT at VREF:
#   R1/R2 = (alpha/m - 1) kappa T / VTH0        (paper eq. 4-5, section IV)
namespace eval tame::fits {
    # The documents take m near 1.5 (Taur & Ning); the data's m is shown beside it.
    variable m_doc 1.5
    # Fits are at the standard cells' length, saturated, no body bias.
    variable l_fit 0.15
    variable vds_fit 1.8
    # Strong inversion: from this far above the model's Vth to the rail.
    variable overdrive_min 0.15
    variable t_ratio 300.0
    # The reference device Mn0 (nfet_01v8, L = 2 um, 2 um fingers) fitted where
    # it works: VDS 1.0 V, VGS = Vth + 0.15..0.45 V (docs/hand-analysis.md
    # section 4). Its R1/R2 with the data's m is the netlist's ratio.
    variable ref_device nfet_01v8
    variable ref_l 2
    variable ref_window {vds 1.0 lo 0.15 hi 0.45}
}

# The operating-point fit of Mn0 at one corner (tame::refcore takes its ratio).
proc tame::fits::reference {corner} {
    variable ref_device
    variable ref_l
    variable ref_window
    return [device $ref_device $corner $ref_l -window $ref_window]
}

proc tame::fits::kelvin {c} { return [expr {$c + 273.15}] }

# Least squares y = a + b x; returns {a b rms}.
proc tame::fits::linfit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} { tame::fail "fit: degenerate data (all x equal)" }
    set b [expr {($n * $sxy - $sx * $sy) / $den}]
    set a [expr {($sy - $b * $sx) / $n}]
    set ss 0.0
    foreach x $xs y $ys { set ss [expr {$ss + ($y - $a - $b * $x) ** 2}] }
    return [list $a $b [expr {sqrt($ss / $n)}]]
}

# Saturated strong-inversion points {vgs id} at one temperature. Without a
# window: VDS = vds_fit, VGS from the model's Vth + overdrive_min to the rail
# (the default fits). A window {vds V lo A hi B} fits where a device actually
# works instead: VDS = V, VGS from Vth + A to Vth + B (docs/hand-analysis.md
# section 4: the reference device Mn0 at VDS 1.0 V, Vth + 0.15..0.45 V).
proc tame::fits::points {dev corner temp {l {}} {window {}}} {
    variable l_fit
    variable vds_fit
    variable overdrive_min
    if {$l eq ""} { set l $l_fit }
    lassign [window_bounds $window] vds lo hi
    set c [tame::gmid::curve $dev $corner $temp $l 0 $vds]
    set vth [lindex [dict get $c vth] end]
    set pts {}
    foreach vgs [tame::gmid::vgs_grid] id [dict get $c id] {
        if {$vgs >= $vth + $lo && $vgs <= $vth + $hi + 1e-9} { lappend pts $vgs $id }
    }
    # A window spans fewer grid points (20 mV steps) than the full range.
    set need [expr {[llength $window] ? 8 : 20}]
    if {[llength $pts] < 2 * $need} {
        tame::fail "fit: too few strong-inversion points for $dev $corner ${temp}C"
    }
    return $pts
}

# {vds lo hi} of a fit window; the empty window is the default fit.
proc tame::fits::window_bounds {window} {
    variable vds_fit
    variable overdrive_min
    if {![llength $window]} { return [list $vds_fit $overdrive_min 1e9] }
    if {[llength $window] % 2} { tame::fail "fit: window '$window' is not a list of key value pairs" }
    foreach k [dict keys $window] {
        if {$k ni {vds lo hi}} { tame::fail "fit: unknown window key '$k' (vds lo hi)" }
    }
    set w [dict merge [dict create vds $vds_fit lo $overdrive_min hi 1e9] $window]
    dict with w {
        foreach v [list $vds $lo $hi] {
            if {![string is double -strict $v]} { tame::fail "fit: window value '$v' is not a number" }
        }
        if {$lo >= $hi} { tame::fail "fit: window lo $lo is not below hi $hi" }
        # Between the table's VDS points the curve is interpolated (tame::gmid::curve).
        if {$vds < [lindex $tame::gmid::vds_grid 0] || $vds > [lindex $tame::gmid::vds_grid end]} {
            tame::fail "fit: window vds $vds is outside the tables' VDS range"
        }
        return [list $vds $lo $hi]
    }
}

# Alpha-power fit at one temperature: for a trial Vth, ln ID against
# ln(VGS - Vth) is a line of slope alpha; the Vth with the least residual wins
# (golden-section search, the residual is unimodal in Vth).
# Returns dict vth alpha lnk rms.
proc tame::fits::alpha_power {pts} {
    set lo [expr {[lindex $pts 0] - 0.6}]
    set hi [expr {[lindex $pts 0] - 0.005}]
    set g [expr {(sqrt(5.0) - 1) / 2}]
    while {$hi - $lo > 1e-5} {
        set a [expr {$hi - $g * ($hi - $lo)}]
        set b [expr {$lo + $g * ($hi - $lo)}]
        if {[lindex [loglog $pts $a] 2] < [lindex [loglog $pts $b] 2]} { set hi $b } else { set lo $a }
    }
    set v [expr {($lo + $hi) / 2}]
    lassign [loglog $pts $v] lnk alpha rms
    return [dict create vth $v alpha $alpha lnk $lnk rms $rms]
}

proc tame::fits::loglog {pts vth} {
    set xs {}; set ys {}
    foreach {vgs id} $pts { lappend xs [expr {log($vgs - $vth)}]; lappend ys [expr {log($id)}] }
    return [linfit $xs $ys]
}

# The full fit of one device at one corner over the table temperatures.
#   tame::fits::device DEV CORNER ?L? ?-window {vds V lo A hi B}?
proc tame::fits::device {dev corner {l {}} args} {
    variable l_fit
    if {$l eq ""} { set l $l_fit }
    set window {}
    foreach {k v} $args {
        if {$k ne "-window"} { tame::fail "fits::device: unknown option '$k' (-window)" }
        set window $v
    }
    if {[llength $args] % 2} { tame::fail "fits::device: option '[lindex $args end]' needs a value" }
    lassign [window_bounds $window] vds_w lo_w hi_w
    variable m_doc
    variable t_ratio
    set temps [tame::pdk::temps]
    set per {}
    foreach t $temps {
        set pts [points $dev $corner $t $l $window]
        dict set per $t [dict merge [alpha_power $pts] [dict create pts $pts]]
    }
    set alpha 0.0
    foreach t $temps { set alpha [expr {$alpha + [dict get $per $t alpha] / [llength $temps]}] }
    # Vth(T) = VTH0 - kappa T
    lassign [linfit [lmap t $temps {kelvin $t}] [lmap t $temps {dict get $per $t vth}]] vth0 slope vrms
    set kappa [expr {-$slope}]
    # With alpha common, K(T) = K0 T^-m gives the data's mobility exponent.
    set lnks {}
    foreach t $temps {
        set s 0.0; set n 0
        set vt [expr {$vth0 - $kappa * [kelvin $t]}]
        foreach {vgs id} [dict get $per $t pts] {
            if {$vgs - $vt <= 0} continue
            set s [expr {$s + log($id) - $alpha * log($vgs - $vt)}]; incr n
        }
        lappend lnks [expr {$s / $n}]
    }
    lassign [linfit [lmap t $temps {expr {log([kelvin $t])}}] $lnks] lnk0 mslope
    set m_data [expr {-$mslope}]
    # How well the whole model reproduces the swept ID.
    set emax 0.0; set ss 0.0; set n 0
    foreach t $temps {
        set tk [kelvin $t]
        foreach {vgs id} [dict get $per $t pts] {
            set model [expr {exp($lnk0 - $m_data * log($tk)) * ($vgs - $vth0 + $kappa * $tk) ** $alpha}]
            set e [expr {$model / $id - 1.0}]
            set emax [expr {max($emax, abs($e))}]
            set ss [expr {$ss + $e * $e}]; incr n
        }
    }
    set kT [expr {$kappa * $t_ratio / $vth0}]
    return [dict create device $dev corner $corner l $l alpha $alpha \
                alpha_t [lmap t $temps {dict get $per $t alpha}] \
                vth_t [lmap t $temps {dict get $per $t vth}] \
                kappa $kappa vth0 $vth0 vth_rms $vrms m_doc $m_doc m_data $m_data \
                err_max $emax err_rms [expr {sqrt($ss / $n)}] \
                r_ratio [expr {($alpha / $m_doc - 1.0) * $kT}] \
                r_ratio_mdata [expr {($alpha / $m_data - 1.0) * $kT}] \
                lnk0 $lnk0 window $window vds $vds_w \
                vgs_range [list [lindex [dict get $per 27 pts] 0] [lindex [dict get $per 27 pts] end-1]]]
}

# Model current of a fit at VGS and temperature (degC): for tests and checks.
proc tame::fits::model_id {fit vgs temp {m {}}} {
    if {$m eq ""} { set m [dict get $fit m_data] }
    set tk [kelvin $temp]
    dict with fit {
        return [expr {exp($lnk0 - $m * log($tk)) * ($vgs - $vth0 + $kappa * $tk) ** $alpha}]
    }
}

proc tame::fits::all {} {
    set out {}
    foreach dev [tame::pdk::device_names] {
        foreach corner [tame::pdk::corners] { lappend out [device $dev $corner] }
    }
    return $out
}

# The committed report docs/device-fits.md, generated, never typed.
proc tame::fits::report {fits} {
    variable l_fit
    variable vds_fit
    variable overdrive_min
    variable t_ratio
    set r "# Device fits (generated by `bin/tame fits`; do not edit)\n\n"
    append r "Alpha-power law in strong inversion, fitted to the gm/ID sweeps at L = $l_fit um, "
    append r "VDS = $vds_fit V, VSB = 0, VGS from the model's Vth + $overdrive_min V to 1.8 V, at "
    append r "[join [tame::pdk::temps] {, }] degC; magnitudes for the pfets.\n\n"
    append r "Model: ID = K0 (T/1K)^-m (VGS - VTH0 + kappa T)^alpha. "
    append r "Ratio: R1/R2 = (alpha/m - 1) kappa T / VTH0 at T = $t_ratio K, with m = 1.5 "
    append r "as the documents give it, and with the m the data suggests beside it.\n\n"
    append r "| device | corner | alpha | alpha at T | kappa (mV/K) | VTH0 (V) | Vth fit rms (mV) | m doc | m data | ID err max | ID err rms | R1/R2 (m=1.5) | R1/R2 (m data) |\n"
    append r "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set findings {}
    foreach f $fits {
        dict with f {
            append r [format "| %s | %s | %.3f | %s | %.3f | %.4f | %.2f | %.2f | %.3f | %.1f %% | %.1f %% | %.4f | %.4f |\n" \
                $device $corner $alpha [join [lmap a $alpha_t {format %.3f $a}] /] \
                [expr {$kappa * 1e3}] $vth0 [expr {$vth_rms * 1e3}] $m_doc $m_data \
                [expr {$err_max * 100}] [expr {$err_rms * 100}] $r_ratio $r_ratio_mdata]
            if {$r_ratio <= 0.05} {
                lappend findings [format "%s %s: alpha = %.3f against m = %.2f gives R1/R2 = %.4f" \
                                      $device $corner $alpha $m_doc $r_ratio]
            }
        }
    }
    append r "\n## The ratio against the reference device's length (nfet_01v8, every corner)\n\n"
    append r "Mn0, which turns VREF into Iref, need not be minimum length: alpha rises towards 2 "
    append r "as velocity saturation fades, and with it the ratio.\n\n"
    append r "| L (um) | corner | alpha | kappa (mV/K) | VTH0 (V) | m data | ID err max | R1/R2 (m=1.5) | R1/R2 (m data) |\n"
    append r "|---|---|---|---|---|---|---|---|---|\n"
    foreach l $tame::gmid::lengths {
        foreach corner [tame::pdk::corners] {
            set f [device nfet_01v8 $corner $l]
            dict with f {
                append r [format "| %s | %s | %.3f | %.3f | %.4f | %.3f | %.1f %% | %.4f | %.4f |\n" \
                    $l $corner $alpha [expr {$kappa * 1e3}] $vth0 $m_data \
                    [expr {$err_max * 100}] $r_ratio $r_ratio_mdata]
            }
        }
    }
    append r [reference_report]
    append r "\n## Finding: can a non-inverting amplifier realise the ratio?\n\n"
    if {[llength $findings]} {
        append r "A non-inverting amplifier has gain 1 + R1/R2 >= 1: it needs R1/R2 > 0, and a ratio "
        append r "below about 0.05 is set by a resistor far smaller than its neighbour, where "
        append r "res_high_po heads (about 300 ohm each) and contact spread dominate. "
        append r "These fits give a ratio it cannot realise:\n\n"
        foreach x $findings { append r "- $x\n" }
        append r "\nAt L = $l_fit um the kit's devices are velocity saturated (alpha well below 2), so "
        append r "alpha/m < 1: the formula asks VREF to sit *below* VTH0, which a gain >= 1 cannot do. "
        append r "This is taken up in docs/hand-analysis.md (the reference device's length, or "
        append r "the m the data gives, sets a realisable ratio); it is not hidden here.\n"
    } else {
        append r "Every device and corner gives a positive ratio above 0.05: realisable.\n"
    }
    return $r
}

# The report section of Mn0's operating-point fit, the one the netlist uses.
proc tame::fits::reference_report {} {
    variable ref_device
    variable ref_l
    variable ref_window
    variable t_ratio
    set r "\n## The reference device Mn0 at its operating point (the netlist's R1/R2)\n\n"
    append r "$ref_device at L = $ref_l um (2 um fingers), fitted where Mn0 works: VDS = [dict get $ref_window vds] V, "
    append r "VGS from Vth + [dict get $ref_window lo] V to Vth + [dict get $ref_window hi] V "
    append r "(`tame::fits::device $ref_device CORNER $ref_l -window {$ref_window}`). "
    append r "The refcore's R1/R2 is the m-data column at tt (`tame refcore`, blocks/compensator/refcore.md); "
    append r "the window must be stated, since a fit reaching into weak inversion changes the ratio "
    append r "(docs/hand-analysis.md section 4).\n\n"
    append r "| corner | alpha | kappa (mV/K) | VTH0 (V) | m data | ID err max | ID err rms | R1/R2 (m=1.5) | R1/R2 (m data) |\n"
    append r "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner [tame::pdk::corners] {
        set f [reference $corner]
        dict with f {
            append r [format "| %s | %.3f | %.3f | %.4f | %.3f | %.1f %% | %.1f %% | %.4f | %.4f |\n" \
                $corner $alpha [expr {$kappa * 1e3}] $vth0 $m_data \
                [expr {$err_max * 100}] [expr {$err_rms * 100}] $r_ratio $r_ratio_mdata]
        }
    }
    return $r
}
