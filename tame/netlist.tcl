# The sizer's outputs for a block folder (docs/interfaces.md):
#   NAME.spice  the .subckt with only sky130_fd_pr devices, dummies included
#   NAME.plan   the Tcl dict the tiler reads
#   sizing.md   the sizing report: roles, sizes, gm/ID, ID, predicted figures
# All three are composed in memory first and then written whole, so an error
# leaves no half-written block.
namespace eval tame::netlist {
    variable prefix sky130_fd_pr__
}

# Source net of a device (for its group's dummies).
proc tame::netlist::net {dev term} { return [dict get [dict get $dev nets] $term] }

# Dummies of each group: dummies/2 at each end of the group's row, gate on
# bulk, both diffusions on the net of the inner neighbour. Where a row ends
# is the tiler's to say (tame::tiler::dummy_nets: odd fingers sit at island
# ends, drain outward), so the nets come from it; without the tiler, the
# end members' source nets. Returns dict name -> record.
proc tame::netlist::dummies {d} {
    set out [dict create]
    set k 0
    set plan [dict create devices [dict map {m r} [dict get $d devices] {
        dict create model [dict get $r dev] nets [dict get $r nets] wf $tame::size::wf \
            l [dict get $r l] nf [dict get $r nf] role [dict get $r role]
    }] groups [dict get $d groups]]
    dict for {g rec} [dict get $d groups] {
        set members [dict get $rec members]
        set n [dict get $rec dummies]
        set nets {}
        if {[info commands ::tame::tiler::dummy_nets] ne ""} {
            set nets [tame::tiler::dummy_nets $plan $g]
        } else {
            for {set i 0} {$i < $n} {incr i} {
                lappend nets [net [dict get $d devices [lindex $members [expr {$i < $n / 2 ? 0 : "end"}]]] s]
            }
        }
        set m0 [dict get $d devices [lindex $members 0]]
        set b [net $m0 b]
        foreach x $nets {
            incr k
            dict set out DUM$k [dict create model [dict get $m0 dev] group $g \
                nets [list d $x g $b s $x b $b] wf $tame::size::wf l [dict get $m0 l] nf 1]
        }
    }
    return $out
}

proc tame::netlist::num {v} { return [string trimright [string trimright [format %.3f $v] 0] .] }

proc tame::netlist::spice {d} {
    variable prefix
    set name [dict get $d block]
    set spec [dict get $d spec]
    set t "* $name: [dict get $d title], sized by `tame size` from [file tail [dict get $spec _file]]\n"
    append t "* Generated: do not edit; the sizing report is sizing.md beside this file.\n"
    append t "* Pins (docs/interfaces.md): vdd vss inp inn out ibias; ibias sinks\n"
    append t "* [tame::size::fmt [dict get $spec ibias]]A from a source tied to vdd.\n"
    append t ".subckt $name vdd vss inp inn out ibias\n"
    # mult= beside m=: the kit scales a FET's mismatch by 1/sqrt(l w mult)
    # with its own subcircuit parameter mult (default 1), which ngspice's m=
    # does not set. Without it m fingers mismatch like one finger: a 2/2 um
    # lvt pair at m=30 gave 4.1 mV sigma of VGS difference against 0.76 mV
    # with mult=30 and 0.58 mV for one 60/2 um device. Netgen's kit setup
    # deletes mult, so LVS is unchanged; nominal currents are identical.
    dict for {m r} [dict get $d devices] {
        set nets [dict get $r nets]
        append t [format "X%s %s %s %s %s %s%s W=%s L=%s nf=1 mult=%d m=%d\n" $m \
            [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] \
            $prefix [dict get $r dev] [num $tame::size::wf] [num [dict get $r l]] [dict get $r nf] [dict get $r nf]]
    }
    dict for {c r} [dict get $d caps] {
        set s [num [dict get $r side]]
        append t [format "X%s %s %s %s%s W=%s L=%s m=%d\n" $c [dict get $r nets a] [dict get $r nets b] \
            $prefix [dict get $r model] $s $s [dict get $r count]]
    }
    dict for {rn r} [dict get $d resistors] {
        set n [dict get $r nseg]
        set a [dict get $r nets a]
        for {set i 1} {$i <= $n} {incr i} {
            set b [expr {$i == $n ? [dict get $r nets b] : "[string tolower $rn]_$i"}]
            append t [format "X%s_%d %s %s vss %s%s L=%s m=1\n" $rn $i $a $b $prefix [dict get $r model] [num [dict get $r lseg]]]
            set a $b
        }
        for {set i 1} {$i <= [dict get $r dummies]} {incr i} {
            append t [format "X%sD%d vss vss vss %s%s L=%s m=1\n" $rn $i $prefix [dict get $r model] [num [dict get $r lseg]]]
        }
    }
    dict for {m r} [dummies $d] {
        set nets [dict get $r nets]
        append t [format "X%s %s %s %s %s %s%s W=%s L=%s nf=1 m=1\n" $m \
            [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] \
            $prefix [dict get $r model] [num [dict get $r wf]] [num [dict get $r l]]]
    }
    append t ".ends $name\n"
    return $t
}

# The plan: a Tcl dict, one key per line for a reader's eye.
proc tame::netlist::plan {d} {
    # No comment lines: the whole file is one Tcl dict (docs/interfaces.md).
    set t "block [dict get $d block] topology [dict get $d topology]\n"
    append t "generated [list "tame size [relpath [dict get $d spec _file]]: sizing result for the tiler, do not edit"]\n"
    append t "devices {\n"
    dict for {m r} [dict get $d devices] {
        append t "  $m [list [dict create model [dict get $r dev] role [dict get $r role] \
            nets [dict get $r nets] wf $tame::size::wf l [num [dict get $r l]] nf [dict get $r nf] group [dict get $r group]]]\n"
    }
    append t "}\ngroups {\n"
    dict for {g r} [dict get $d groups] { append t "  $g [list $r]\n" }
    append t "}\ndummies {\n"
    dict for {m r} [dummies $d] { append t "  $m [list $r]\n" }
    append t "}\ncaps {\n"
    dict for {c r} [dict get $d caps] { append t "  $c [list $r]\n" }
    append t "}\nresistors {\n"
    dict for {c r} [dict get $d resistors] {
        set n [dict get $r dummies]
        dict set r dummy_names [lmap i [lrange {1 2 3 4 5 6 7 8} 0 [expr {$n - 1}]] {string cat $c D $i}]
        append t "  $c [list $r]\n"
    }
    append t "}\n"
    return $t
}

# ---------------------------------------------------------------- report

proc tame::netlist::row {args} { return "| [join $args { | }] |\n" }

proc tame::netlist::report {d {sim {}}} {
    set spec [dict get $d spec]
    set name [dict get $d block]
    set t "# $name: sizing report\n\n"
    append t "Generated by `tame size [tame::netlist::relpath [dict get $spec _file]]` ([dict get $d title]). "
    append t "Do not edit: change the spec and resize. The netlist is `$name.spice`, the layout plan `$name.plan`.\n\n"
    append t "## Spec\n\n"
    append t [row key value]
    append t [row --- ---]
    foreach k [dict keys $tame::spec::keys] {
        if {[dict exists $spec $k]} {
            set v [dict get $spec $k]
            if {[string is double -strict $v]} { set v [tame::size::fmt $v] }
            append t [row $k $v]
        }
    }
    append t "\n## Choices\n\n"
    foreach line [dict get $d notes] { append t "- $line\n" }
    append t "\n## Devices\n\n"
    append t [row device role model "W/finger (um)" "L (um)" fingers "W (um)" "ID (uA)" gm/ID "VGS (V)" "vdsat (V)" group]
    append t [row --- --- --- --- --- --- --- --- --- --- --- ---]
    set ops [dict get $d corners "tt 27" ops]
    dict for {m r} [dict get $d devices] {
        set o [dict get $ops $m]
        append t [row $m [dict get $r role] [dict get $r dev] [num $tame::size::wf] [num [dict get $r l]] \
            [dict get $r nf] [num [expr {$tame::size::wf * [dict get $r nf]}]] \
            [format %.2f [expr {[dict get $r id] * 1e6}]] [format %.1f [dict get $o gm_id]] \
            [format %.3f [dict get $o vgs]] [format %.3f [dict get $o vdsat]] [dict get $r group]]
    }
    append t "\nPassives:\n\n"
    dict for {c r} [dict get $d caps] {
        set cu [tame::size::mim_unit [dict get $r side]]
        append t "- $c: [dict get $r count] tiles of cap_mim_m3_1 [num [dict get $r side]] x [num [dict get $r side]] um ([tame::size::fmt $cu]F each), [tame::size::fmt [expr {$cu * [dict get $r count]}]]F, nets [dict get $r nets]\n"
    }
    dict for {rn r} [dict get $d resistors] {
        append t "- $rn: [dict get $r nseg] segments of res_high_po_1p41 L = [num [dict get $r lseg]] um in series, [tame::size::fmt [expr {[dict get $r nseg] * [tame::size::rseg [dict get $r lseg]]}]]Ohm at tt 27 C, nets [dict get $r nets]\n"
    }
    append t "\n## Predicted figures (small-signal model from the gm/ID tables)\n\n"
    append t "The prediction is a nodal small-signal model of the whole amplifier: every device's gm, gmb, gds and capacitances "
    append t "(intrinsic from the tables, overlap and junction per um added), the MiM and the resistors, at the DC point the "
    append t "spec's vout_dc sets. Design margins: gain +1.5 dB, GBW +6 %, PM +3 deg (plus the $tame::size::layout_pm deg the layout takes), slew +10 % over the spec at every corner checked.\n\n"
    append t [row corner "gain (dB)" "GBW (Hz)" "PM (deg)" "slew (V/us)" "ICMR reach (V)*" "swing reach (V)*" "current (uA)"]
    append t [row --- --- --- --- --- --- --- ---]
    dict for {c f} [dict get $d corners] {
        append t [row $c [format %.1f [dict get $f gain_db]] [tame::size::fmt [dict get $f gbw]] [format %.1f [dict get $f pm]] \
            [format %.2f [expr {[dict get $f slew] * 1e-6}]] \
            [format "%.2f..%.2f" [dict get $f icmr_lo] [dict get $f icmr_hi]] \
            [format "%.2f..%.2f" [dict get $f swing_lo] [dict get $f swing_hi]] \
            [format %.1f [expr {[dict get $f current] * 1e6}]]]
    }
    append t "\n\\* Reach: the input and output range over which every device keeps [expr {int($tame::size::vmargin * 1000)}] mV above its vdsat (a design bound: the bench's swing is where the open-loop gain stays above half its peak, its input range where a follower's gain stays within 1 % of 1). "
    append t "Slew: the bench's figure, the 20-80 % rate of the spec's step, from the large-signal slew and the closed loop's bandwidth.\n"
    append t "\nSpec: gain >= [dict get $spec gain_db] dB, GBW >= [tame::size::fmt [dict get $spec gbw]]Hz, PM >= [dict get $spec pm] deg, "
    append t "slew >= [format %.2f [expr {[dict get $spec slew] * 1e-6}]] V/us, ICMR [dict get $spec icmr_lo]..[dict get $spec icmr_hi] V, "
    append t "swing [dict get $spec swing_lo]..[dict get $spec swing_hi] V, current <= [tame::size::fmt [dict get $spec imax]]A.\n\n"
    if {[dict exists $d extra_report]} { append t [dict get $d extra_report] }
    append t "## Sizing rounds\n\n"
    foreach r [dict get $d rounds] {
        set tg [dict get $r targets]
        append t [format "- round %d: lengths %s; targets GBW %sHz, PM %.1f deg, slew %.2f V/us; short: %s\n" \
            [dict get $r round] [dict get $r lengths] [tame::size::fmt [dict get $tg gbw]] [dict get $tg pm] \
            [expr {[dict get $tg slew] * 1e-6}] [expr {[llength [dict get $r short]] ? [dict get $r short] : "none"}]]
    }
    append t "\n## Predicted against simulated (tt, 27 C)\n\n"
    if {![llength $sim]} {
        append t "Not simulated in this run (`tame size SPEC -sim 1` runs the bench, tame::bench::measure).\n"
    } else {
        set p [dict get $d corners "tt 27"]
        append t [row figure predicted simulated difference limit verdict]
        append t [row --- --- --- --- --- ---]
        foreach {k lim kind} {gain_db 3 db gbw 0.10 rel pm 5 deg} {
            set pv [dict get $p $k]; set sv [dict get $sim $k]
            if {$kind eq "rel"} {
                set diff [expr {($pv - $sv) / $sv}]
                set ok [expr {abs($diff) <= $lim}]
                append t [row $k [tame::size::fmt $pv] [tame::size::fmt $sv] [format "%+.1f %%" [expr {100 * $diff}]] "10 %" [expr {$ok ? "ok" : "FAIL"}]]
            } else {
                set diff [expr {$pv - $sv}]
                set ok [expr {abs($diff) <= $lim}]
                append t [row $k [format %.2f $pv] [format %.2f $sv] [format %+.2f $diff] $lim [expr {$ok ? "ok" : "FAIL"}]]
            }
        }
        append t "\nThe simulation is the bench's (tame::bench::measure): open-loop gain and GBW through a DC servo, PM from the loop gain at unity feedback"
        append t [expr {[dict get $spec config] in {noninverting} ? " (the divider's R2 = rfb as the load, the worst phase margin of every divider ratio)" : ""}]
        append t "; conditions as tame::bench::conditions states them.\n"
    }
    return $t
}

proc tame::netlist::relpath {file} {
    set root [tame::path]
    set f [file normalize $file]
    if {[string first $root/ $f] == 0} { return [string range $f [string length $root/] end] }
    return $file
}

# The files of a block folder, in the order they are written.
proc tame::netlist::files {d dir} {
    set name [dict get $d block]
    return [list [file join $dir $name.spice] [file join $dir $name.plan] [file join $dir sizing.md]]
}

# Write the block folder: all three texts are composed, and the folder is
# known to take them, before the first write; so an error leaves no file of
# the set written.
proc tame::netlist::write {d dir {sim {}}} {
    set texts [list [spice $d] [plan $d] [report $d $sim]]
    set files [files $d $dir]
    tame::writable $files
    foreach f $files t $texts { tame::write_atomic $f $t }
    return $files
}
