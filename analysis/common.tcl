# Shared by the analysis scripts: load tame from this checkout, a build folder
# per script, and printing helpers. Each script prints the numbers that
# docs/hand-analysis.md cites, and writes them to build/analysis/NAME.out too.
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root tame]
package require tame
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

proc analysis_dir {name} {
    set d [tame::path build analysis $name]
    file mkdir $d
    return $d
}

# Print a line and keep it for the .out file.
set ::out_lines {}
proc say {args} {
    set line [join $args " "]
    puts $line
    lappend ::out_lines $line
}

proc save_out {name} {
    tame::write_atomic [tame::path build analysis $name.out] "[join $::out_lines \n]\n"
}

# Run a script body, turning TAME errors into one line and exit 1.
proc main {name body} {
    set t0 [clock milliseconds]
    if {[catch {uplevel #0 $body} err opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "TAME"} {
            puts stderr "analysis/$name.tcl: $err"
            exit 1
        }
        return -options $opts $err
    }
    say [format "(analysis/%s.tcl: %.1f s wall)" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    save_out $name
}

# Linear interpolation: x where ys (monotone along xs) crosses y; "" when out of range.
proc cross {xs ys y} {
    set n [llength $xs]
    for {set i 1} {$i < $n} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
        if {($y0 - $y) * ($y1 - $y) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
            return [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# As cross, but the crossing nearest the end of the list (search backwards):
# for curves that turn over at one end (a forward-biased well's junction
# current adds to the drain current far from the operating range).
proc cross_last {xs ys y} {
    set n [llength $xs]
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
        if {($y0 - $y) * ($y1 - $y) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
            return [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# Mn0 of the reference (ideal monitor + amplifier, analysis only): L = 2 um,
# R1/R2 = the formula's value from the tt fits at that length (m from the
# data), built of 2 fingers of W = 2 um (the fits' unit finger), and the
# mirror gain kmir that turns its tt 27 C current into iref.
# Returns dict r vth0 w0 nf0 l0 kmir i0.
proc mn0_calibrate {dir {iref 20.91e-6} {r {}}} {
    set fit [tame::fits::device nfet_01v8 tt 2]
    if {$r eq ""} { set r [dict get $fit r_ratio_mdata] }
    set vth0 [dict get $fit vth0]
    set cal [tame::chain::reference_deck [file join $dir cal_$r.sp] -corner tt -temps 27 -lengths 2 \
                 -ratios [list $r] -vth0 [list 2 $vth0] -w0 2 -nf0 2]
    tame::ngspice::run [list $cal] -quiet 1
    set i0 [dict get [tame::chain::read_res $cal] iref_l0_r0_t0]
    return [dict create r $r vth0 $vth0 w0 2 nf0 2 l0 2 kmir [format %.5f [expr {$iref / $i0}]] i0 $i0]
}
