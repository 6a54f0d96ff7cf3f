# tests/cells.test -- hand-drawn leaf cells (cells/): Magic drc(full) and
# KLayout sky130A_mr (feol beol offgrid floating_met) clean, extraction gives
# the drawn devices, a planted capm.2a fault is caught, the committed .mag
# files are what cells/lib.tcl draws, and bad parameters are refused.
#   tclsh tests/cells.test          (from the repo root; writes build/cells/test)
# env TAME_JOBS: parallel tool processes (default 2).
package require tcltest
namespace import -force tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root cells check.tcl]

set out  [file join $root build cells test]
set jobs [expr {[info exists ::env(TAME_JOBS)] ? $::env(TAME_JOBS) : 2}]
file mkdir $out

# One run of every tool on every cell (about 30 s on 2 cores), shared by the
# tests below; plus a redraw of the default set to compare with cells/*.mag.
# Magic, KLayout and the kit are required (make deps checks them): without
# them this fails, it is not skipped.
set redraw [file join $out redraw]
file delete -force $redraw
set ::env(TAME_MAGDIR) $redraw
set ::env(TAME_SET) [tame::cells::default_set]
catch {exec {*}[tame::cellcheck::magic_cmd [file join $root cells draw.tcl]] \
           > [file join $out redraw.log] 2>@1}
unset ::env(TAME_MAGDIR) ::env(TAME_SET)
set RES [tame::cellcheck::run [file join $root cells] $out $jobs 1]

# .mag text without the timestamp line
proc mag_body {f} {
    set t [tame::cellcheck::read_file $f]
    return [regsub -all -line {^timestamp .*$} $t {}]
}

# MOS terminal check: real fingers d/s on {D S}, gate G, bulk B; dummies
# have gate and bulk on B.
proc mos_terms_ok {raw} {
    foreach d $raw {
        lassign [lindex $d 4] dn g sn b
        if {$b ne "B"} { return "bulk $b in $d" }
        if {[lindex $d 3] eq "real"} {
            if {$g ne "G" || [lsort [list $dn $sn]] ne {D S}} { return "real finger $d" }
        } elseif {$g ne "B" || $dn ne $sn} { return "dummy $d" }
    }
    return ok
}

foreach part {main sweep} {
    foreach {name kind params} [expr {$part eq "main" ? [tame::cells::default_set]
                                                       : [tame::cellcheck::sweep_set]}] {
        test cells-$name-magic "$part $name: Magic drc(full) count is 0" -body {
            dict get $RES $part $name magic
        } -result 0

        test cells-$name-klayout "$part $name: KLayout sky130A_mr violations are 0" -body {
            set r [dict get $RES $part $name]
            list [dict get $r klayout] [dict get $r kl_rules]
        } -result {0 {}}

        test cells-$name-extract "$part $name: extracted model, w, l, count = drawn" -body {
            set r [dict get $RES $part $name]
            expr {[dict get $r devices] eq [dict get $r expect] ? "ok"
                  : "got [dict get $r devices] expected [dict get $r expect]"}
        } -result ok

        if {$kind eq "mos"} {
            test cells-$name-terminals "$part $name: fingers on D/G/S/B, dummies off" -body {
                mos_terms_ok [dict get $RES $part $name raw]
            } -result ok
        }
    }
}

test cells-fault-klayout "planted fault: MiM tiles 0.6 apart, KLayout reports capm.2a" -body {
    set r [dict get $RES fault fault_mim_gap]
    expr {[dict exists [dict get $r kl_rules] capm.2a] && [dict get $r kl_rules capm.2a] > 0
          && [dict get $r klayout] > 0}
} -result 1

test cells-fault-magic "planted fault: Magic drc(full) reports capm.2a too" -body {
    set t [tame::cellcheck::read_file [file join $out fault fault_mim_gap.drc]]
    expr {[dict get $RES fault fault_mim_gap magic] > 0 && [string match *capm.2a* $t]}
} -result 1

test cells-fault-extract "planted fault: still two MiM caps (the fault is spacing only)" -body {
    dict get $RES fault fault_mim_gap devices
} -result {{sky130_fd_pr__cap_mim_m3_1 4.0 4.0 2 real}}

test cells-tools-exit "every tool process exited 0" -body {
    set bad {}
    dict for {k rc} [dict get $RES rc] { if {$rc} { lappend bad $k } }
    set bad
} -result {}

foreach {name kind params} [tame::cells::default_set] {
    test cells-$name-committed "cells/$name.mag is what cells/lib.tcl draws" -body {
        expr {[mag_body [file join $root cells $name.mag]] eq
              [mag_body [file join $out redraw $name.mag]]}
    } -result 1
}

# ---- parameter checks (plain Tcl)
test cells-check-mos-w "mos refuses w below diff/tap.2" -body {
    tame::cells::mos_check {w 0.3}
} -returnCodes error -match glob -result {*diff/tap.2*}

test cells-check-mos-type "mos refuses an unknown device" -body {
    tame::cells::mos_check {type nfet_05v0}
} -returnCodes error -match glob -result {*not one of*}

test cells-check-mos-param "an unknown parameter is an error" -body {
    tame::cells::mos_check {width 1}
} -returnCodes error -match glob -result {unknown parameter 'width'*}

test cells-check-mim-margin "mim refuses a tile margin under capm.2a/2" -body {
    tame::cells::mim_check {m 0.3}
} -returnCodes error -match glob -result {*capm.2a*}

test cells-check-res-w "res refuses a width with no res_high_po model" -body {
    tame::cells::res_check {w 1.0}
} -returnCodes error -match glob -result {*must be one of*}

test cells-check-ring-ntap "ntap ring well refuses a hole under nwell.2a" -body {
    tame::cells::ring_check {box {0 0 1 1} type ntap well ring}
} -returnCodes error -match glob -result {*nwell.2a*}

test cells-expect-res "res expectation: l is drawn + 0.16, model from w" -body {
    tame::cells::expect res {w 0.69 l 2.0}
} -result {{sky130_fd_pr__res_high_po_0p69 0.69 2.16 1 real}}

cleanupTests
