# tests/layoutcheck.test -- the layout check of brief part 6
# (tame/layoutcheck.tcl): guard rings around every transistor group and the
# vss shield of the well-bias net, read back from the drawn layout.
#   - the ring finder on hand-made rectangles (a closed ring encloses, a ring
#     with a gap does not);
#   - ref_amp and well_buf as tiled from blocks/NAME/NAME.plan pass, with
#     every group of the plan found and ringed, and well_buf's out shielded;
#   - planted faults on copies under build/tests/layoutcheck (the tiler's
#     noring / ringgap / noshield faults; the real build/layout is untouched)
#     fail with a message naming the group or the net, also through the
#     command line (exit 1, one line).
# The groups are taken from whatever plan is there (the sizer may resize).
source [file join [file dirname [info script]] common.tcl]

set out [file join $::scratch layoutcheck]
file mkdir $out
# Magic and the kit are required (make deps checks them): a missing tool fails
# these tests loudly instead of skipping them.

# Tile PLAN with a planted fault into build/tests/layoutcheck/TAG and check it.
proc lc {plan tag {fault {}}} {
    tame::layoutcheck::run $plan -dir [file join $::out $tag] -fault $fault
}

# The first group of a plan whose model starts with n or p.
proc group_of {plan kind} {
    set p [tame::tiler::read_plan $plan]
    dict for {gn g} [dict get $p groups] {
        if {[string index [dict get $p devices [lindex [dict get $g members] 0] model] 0] eq $kind} { return $gn }
    }
    error "no $kind group in $plan"
}

# ---------------------------------------------------------------- geometry (no tools)

test lc-ring-closed "a closed tap ring encloses its inside, not its outside" -body {
    set r [tame::layoutcheck::ring_of {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}]
    list [tame::layoutcheck::encloses $r 50 50] [tame::layoutcheck::encloses $r 150 50] \
         [tame::layoutcheck::encloses $r 5 50]
} -result {1 0 0}

test lc-ring-gap "a ring with a gap in one side encloses nothing" -body {
    tame::layoutcheck::ring_of {{0 0 100 10} {0 90 100 100} {0 10 10 40} {0 60 10 90} {90 10 100 90}}
} -result {}

test lc-ring-pieces "a ring drawn in abutting pieces (as Magic stores it) is one closed ring" -body {
    set c [tame::layoutcheck::components {{0 0 50 10} {50 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90} {300 300 310 310}}]
    set r [tame::layoutcheck::ring_of [lindex $c 0]]
    list [llength $c] [tame::layoutcheck::encloses $r 50 50]
} -result {2 1}

# ---------------------------------------------------------------- the blocks as tiled

foreach b {ref_amp well_buf} {
    set plan [file join $::root blocks $b $b.plan]
    test lc-$b-pass "$b as tiled: every group of its plan in a ring of its own, shields in place" -body {
        set r [lc $plan $b]
        set p [tame::tiler::read_plan $plan]
        list [dict get $r pass] [dict get $r messages] \
             [expr {[lsort [dict keys [dict get $r groups]]] eq [lsort [dict keys [dict get $p groups]]]}] \
             [expr {[dict get $r fingers] > 0}] \
             [lsort -unique [lmap {g x} [dict get $r groups] {dict get $x pass}]] \
             [lsort [dict keys [dict get $r shields]]] \
             [lsort [tame::tiler::shield_nets $p $plan]]
    } -match glob -result [list 1 {} 1 1 1 * *]

    test lc-$b-noring "$b: the guard ring of one nfet group removed fails, naming the group" -body {
        set g [group_of $plan n]
        set r [lc $plan ${b}_noring [list noring $g]]
        list [dict get $r pass] [dict get $r groups $g pass] \
             [string match "*guard ring of group $g *no guard ring of its own*" [lindex [dict get $r messages] 0]]
    } -result {0 0 1}
}

set wplan [file join $::root blocks well_buf well_buf.plan]

test lc-well_buf-shielded "well_buf: out, the n-well bias, is a shielded net with its route covered" -body {
    set r [lc $wplan well_buf]
    set s [dict get $r shields out]
    list [dict get $s pass] [expr {[dict get $s route] > 20.0}] \
         [expr {[dict get $s exposed] <= 0.05 * [dict get $s route]}] [expr {[dict get $s worst] <= 1.0}]
} -result {1 1 1 1}

test lc-well_buf-noring-p "well_buf: the n+ ring of the pfet group removed fails, naming the group" -body {
    set g [group_of $wplan p]
    set r [lc $wplan well_buf_noring_p [list noring $g]]
    list [dict get $r pass] [dict get $r groups $g pass] \
         [llength [lsearch -all -glob [dict get $r messages] "guard ring of group $g *"]] \
         [llength [lsearch -all -inline -glob [dict get $r messages] "guard ring of group *"]]
} -match glob -result {0 0 [1-9]*}

test lc-well_buf-ringgap "well_buf: a 1 um gap cut in one ring (not closed) fails, naming the group" -body {
    set g [group_of $wplan n]
    set r [lc $wplan well_buf_ringgap [list ringgap $g]]
    set others [lmap {gn x} [dict get $r groups] {expr {$gn eq $g ? [continue] : [dict get $x pass]}}]
    list [dict get $r pass] [dict get $r groups $g pass] [lsort -unique $others] \
         [string match "*group $g *no guard ring of its own*" [join [dict get $r messages]]]
} -result {0 0 1 1}

test lc-well_buf-noshield "well_buf: the shield of out removed fails, naming the net; the rings still pass" -body {
    set r [lc $wplan well_buf_noshield {noshield {}}]
    list [dict get $r pass] [dict get $r shields out pass] \
         [lsort -unique [lmap {g x} [dict get $r groups] {dict get $x pass}]] \
         [string match "shield of net out: *exposed*" [lindex [dict get $r messages] 0]]
} -result {0 0 1 1}

test lc-cli "tame layoutcheck: PASS on the tiled layout, exit 1 with one line naming the group on a planted copy" -body {
    set ok [tame_cli layoutcheck well_buf -dir [file join $out cli]]
    set g [group_of $wplan n]
    lc $wplan well_buf_cli_noring [list noring $g]
    set bad [tame_cli layoutcheck well_buf -mag [file join $out well_buf_cli_noring well_buf.mag]]
    list [lindex $ok 0] [regexp {RESULT PASS} [lindex $ok 1]] [one_line_error $bad] \
         [string match "*layout check of well_buf FAILED: guard ring of group $g *" [lindex $bad 2]]
} -result {0 1 1 1}

test lc-shield-any-block "a shield.tcl beside a copied plan shields that block's net too (no edits for a new block)" -body {
    set d [file join $out ref_amp_shielded]
    file mkdir $d
    file copy -force [file join $::root blocks ref_amp ref_amp.plan] $d
    tame::write_atomic [file join $d shield.tcl] "shield {out}\n"
    set r [tame::layoutcheck::run [file join $d ref_amp.plan] -dir $d]
    set n [tame::layoutcheck::run [file join $d ref_amp.plan] -dir [file join $d noshield] -fault {noshield {}}]
    list [dict get $r pass] [dict keys [dict get $r shields]] [dict get $n pass]
} -result {1 out 0}

cleanupTests
