# tests/edges_layout.tcl -- the layout check (tame/layoutcheck.tcl) at its
# edges (issue 13), sourced by tests/edges.test after tests/common.tcl.
#
#   - the block's own p+ ring (ref_amp): removed, cut by one grid step,
#     untied from vss, drawn around all rows but the top one: each fails
#     with a "block guard ring" message, the group rings still pass; the
#     clean layout passes with every extracted device inside it.
#   - a group ring cut by one grid step (5 nm) fails, naming the group.
#   - the shield of well_buf's out: the met3 cover over ONE met2 track
#     removed fails, for every track of out in turn, naming the net at a
#     place inside the removed cover; the clean layout passes.
#   - the tiler refuses faults that would plant nothing (a gap under one
#     grid step, a track the net does not have).
# Copies under build/tests/edges_layout; Magic draws and extracts each one
# (about 1 s for ref_amp, 2.5 s for well_buf).

set elc_out [file join $::scratch edges_layout]
file mkdir $elc_out
set elc_ref [file join $::root blocks ref_amp ref_amp.plan]
set elc_wb  [file join $::root blocks well_buf well_buf.plan]

# Tile PLAN with FAULT into build/tests/edges_layout/TAG and check it.
proc elc {plan tag {fault {}}} {
    file delete -force [file join $::elc_out $tag]
    tame::layoutcheck::run $plan -dir [file join $::elc_out $tag] -fault $fault
}

# The tiler's record of where the fault of TAG went (info fault_at).
proc elc_fault_at {tag name} {
    set t [slurp [file join $::elc_out $tag $name.tiling]]
    expr {[dict exists $t fault_at] ? [dict get $t fault_at] : {}}
}

# The first group of a plan whose model starts with n or p.
proc elc_group {plan kind} {
    set p [tame::tiler::read_plan $plan]
    dict for {gn g} [dict get $p groups] {
        if {[string index [dict get $p devices [lindex [dict get $g members] 0] model] 0] eq $kind} { return $gn }
    }
    error "no $kind group in $plan"
}

# Pass flags of every group ring of a result, as one sorted list.
proc elc_groups_pass {r} {
    lsort -unique [lmap {g x} [dict get $r groups] {dict get $x pass}]
}

# ---------------------------------------------------------------- block ring

test edges-lc-blockring-clean "ref_amp as tiled: the block's p+ ring is closed, tied to vss and encloses every extracted device (fingers, resistor segments, MiM caps)" -body {
    set r [elc $elc_ref ref_clean]
    set b [dict get $r blockring]
    list [dict get $r pass] [dict get $r messages] [dict get $b pass] \
         [expr {[dict get $b enclosed] == [dict get $b devices]}] \
         [expr {[dict get $b devices] > [dict get $r fingers]}]
} -result {1 {} 1 1 1}

test edges-lc-blockring-none "ref_amp: the block's p+ ring removed fails, naming the block ring; the group rings still pass" -body {
    set r [elc $elc_ref ref_blockring_none {blockring none}]
    list [dict get $r pass] [dict get $r blockring pass] [elc_groups_pass $r] \
         [string match "block guard ring: no p+ ring around the block: *encloses * of [dict get $r blockring devices] devices*" \
              [lindex [dict get $r messages] 0]] [llength [dict get $r messages]]
} -result {0 0 1 1 1}

test edges-lc-blockring-gap "ref_amp: a gap of one grid step (5 nm) in the block's p+ ring fails as not closed; the group rings still pass" -body {
    set r [elc $elc_ref ref_blockring_gap {blockring {gap 0.005}}]
    lassign [dict get [elc_fault_at ref_blockring_gap ref_amp] box] x1 y1 x2 y2
    list [dict get $r pass] [dict get $r blockring pass] [elc_groups_pass $r] \
         [string match "block guard ring: the outermost p+ tap, at * um, is not closed around the block*" \
              [lindex [dict get $r messages] 0]] [llength [dict get $r messages]] [format %.3f [expr {$y2 - $y1}]]
} -result {0 0 1 1 1 0.005}

test edges-lc-blockring-untied "ref_amp: the block's p+ ring with no contact onto it (closed, around everything) fails as not tied to vss" -body {
    set r [elc $elc_ref ref_blockring_untied {blockring untied}]
    set b [dict get $r blockring]
    list [dict get $r pass] [dict get $b pass] [expr {[dict get $b enclosed] == [dict get $b devices]}] \
         [dict get $r messages]
} -match glob -result {0 0 1 {{block guard ring: the outermost p+ tap, at * um, is not tied to vss}}}

test edges-lc-blockring-small "ref_amp: the block's p+ ring drawn around every row but the top one fails: it encloses only some devices" -body {
    set r [elc $elc_ref ref_blockring_small {blockring small}]
    set b [dict get $r blockring]
    list [dict get $r pass] [dict get $b pass] \
         [expr {[dict get $b enclosed] > 0 && [dict get $b enclosed] < [dict get $b devices]}] [elc_groups_pass $r] \
         [string match "block guard ring: no p+ ring around the block: * encloses [dict get $b enclosed] of [dict get $b devices] devices*" \
              [lindex [dict get $r messages] 0]]
} -result {0 0 1 1 1}

# ---------------------------------------------------------------- group ring, one grid step

foreach e_kind {n p} {
    set e_g [elc_group $elc_ref $e_kind]
    test edges-lc-ringgap-step-$e_kind "ref_amp: a 5 nm gap in the ring of group $e_g fails, naming the group; the other rings and the block ring pass" -body {
        set r [elc $elc_ref ref_ringgap_$e_kind [list ringgap [list $e_g 0.005]]]
        set others [lmap {gn x} [dict get $r groups] {expr {$gn eq $e_g ? [continue] : [dict get $x pass]}}]
        list [dict get $r pass] [dict get $r groups $e_g pass] [lsort -unique $others] [dict get $r blockring pass] \
             [string match "guard ring of group $e_g *" [lindex [dict get $r messages] 0]] \
             [regexp {box values \S+ (\S+)um \S+ (\S+)um; erase} [slurp [file join $elc_out ref_ringgap_$e_kind ref_amp.tcl]] -> ya yb] \
             [format %.3f [expr {$yb - $ya}]]
    } -result {0 0 1 1 1 1 0.005}
}

test edges-lc-ringgap-refused "the tiler refuses a ring gap under one grid step (it would plant nothing), for a group and for the block ring" -body {
    set g [elc_group $elc_ref n]
    list [catch {tame::tiler::tile $elc_ref [list ringgap [list $g 0.004]]} m1] [string match "*ringgap width*0.005*" $m1] \
         [catch {tame::tiler::tile $elc_ref {blockring {gap 0}}} m2] [string match "*gap width*0.005*" $m2] \
         [catch {tame::tiler::tile $elc_ref {blockring loose}} m3] [string match "*blockring mode*" $m3]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- shield, one track

test edges-lc-well_buf-clean "well_buf as tiled: rings, block ring and the shield of out pass" -body {
    set r [elc $elc_wb wb_clean]
    list [dict get $r pass] [dict get $r blockring pass] [dict get $r shields out pass] [dict get $r messages]
} -result {1 1 1 {}}

# how many met2 tracks of out the tiler covers (plain Tcl, no Magic)
set elc_ntr [dict get [dict get [tame::tiler::tile $elc_wb {noshield {out 0}}] info] fault_at tracks]
set elc_m3 [llength [regexp -all -inline -line {^rect metal3 } [slurp [file join $elc_out wb_clean well_buf.tcl]]]]

test edges-lc-shield-tracks "well_buf: out runs on two or more met2 tracks, each with its own vss met3 cover" -body {
    expr {$elc_ntr >= 2}
} -result 1

for {set e_k 0} {$e_k < $elc_ntr} {incr e_k} {
    test edges-lc-shield-track-$e_k "well_buf: the met3 cover over track $e_k of out (of $elc_ntr) removed fails, naming out at a place under the removed cover; the rest of the shield and every ring stay" -body {
        set r [elc $elc_wb wb_track$e_k [list noshield [list out $e_k]]]
        set fa [elc_fault_at wb_track$e_k well_buf]
        lassign [dict get $fa box] x1 y1 x2 y2
        set msg [lindex [dict get $r messages] 0]
        set in [expr {[regexp {^shield of net out: .* exposed .* on metal2 at \(([-0-9.]+), ([-0-9.]+)\) um$} $msg -> x y]
                      && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
        set m3 [llength [regexp -all -inline -line {^rect metal3 } [slurp [file join $elc_out wb_track$e_k well_buf.tcl]]]]
        list [dict get $r pass] [dict get $r shields out pass] [llength [dict get $r messages]] $in \
             [elc_groups_pass $r] [dict get $r blockring pass] [expr {$elc_m3 - $m3}]
    } -result {0 0 1 1 1 1 1}
}

test edges-lc-shield-track-refused "the tiler refuses a track out does not have, and a net that is not shielded" -body {
    list [catch {tame::tiler::tile $elc_wb [list noshield [list out $elc_ntr]]} m1] \
         [string match "*net out has $elc_ntr shielded tracks*" $m1] \
         [catch {tame::tiler::tile $elc_wb {noshield {inp 0}}} m2] [string match "*'inp' is not shielded*" $m2]
} -result {1 1 1 1}
