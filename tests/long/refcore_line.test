# The reference core's line sensitivity (docs/hand-analysis.md section 7:
# every output moves <= 0.73 %/V of itself over VBAT 1.62..1.98 V). It FAILS
# today (2.3-4.0 %/V, blocks/compensator/refcore.md): kept here, in the long
# form (make signoff), with the limit unchanged, until the core meets it.
source [file join [file dirname [file dirname [info script]]] common.tcl]
set line_max 0.73
set fig [tame::refcore::figures [tame::refcore::build] -long 0]

test refcore-line "every output moves <= 0.73 %/V of itself over VBAT 1.62..1.98 V (short-form corners)" -body {
    set worst 0.0
    dict for {c cf} [dict get $fig corner] { set worst [expr {max($worst, [dict get $cf line])}] }
    list [expr {$worst <= $line_max}] [format %.2f $worst]
} -match glob -result {1 *}

cleanupTests
