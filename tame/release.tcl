# The IP release: what the bundle holds per block, which of it exists, and
# the bundle itself (build/release/). The brief's deliverables are the
# compensator and its amplifiers, each laid out and signed off, with "LEF, a
# symbol, a Verilog-A model and a datasheet per block". A view that does not
# exist yet is a row of the list of figures not yet met (specs/unmet.tcl,
# tame/unmet.tcl), and `tame release` refuses while that list holds a row.
namespace eval tame::release {
    # The blocks of the IP: the sized amplifiers and the whole compensator.
    variable blocks {ref_amp supply_amp well_buf compensator}
    # Every view of a block: name -> {file brief}, the file relative to the
    # repository (%B is the block's name), or "ci" for the sign-off in CI.
    variable views {
        signoff   {ci
                   {layout with zero errors on the kit's full DRC deck, LVS with pins and device sizes, figures met after parasitic extraction}}
        lef       {blocks/%B/%B.lef       {LEF, a symbol, a Verilog-A model and a datasheet per block}}
        sym       {blocks/%B/%B.sym       {LEF, a symbol, a Verilog-A model and a datasheet per block}}
        va        {blocks/%B/%B.va        {LEF, a symbol, a Verilog-A model and a datasheet per block}}
        datasheet {blocks/%B/datasheet.md {LEF, a symbol, a Verilog-A model and a datasheet per block}}
        report    {docs/signoff/%B.md     {every figure held at all corners (the long form's report)}}
    }
    # Blocks whose layout is signed off in CI (tests/signoff.test runs them).
    variable signed_off {ref_amp well_buf}
}

proc tame::release::blocks {} { variable blocks; return $blocks }
proc tame::release::view_names {} { variable views; return [dict keys $views] }
proc tame::release::signed_off {} { variable signed_off; return $signed_off }

# The brief's words a view answers.
proc tame::release::view_brief {view} {
    variable views
    return [lindex [dict get $views $view] 1]
}

# The file of a block's view, or "" for the sign-off in CI.
proc tame::release::view_file {block view} {
    variable views
    set pat [lindex [dict get $views $view] 0]
    if {$pat eq "ci"} { return "" }
    return [tame::path {*}[file split [string map [list %B $block] $pat]]]
}

# 1 when a block's view exists.
proc tame::release::has_view {block view} {
    set f [view_file $block $view]
    if {$f eq ""} { return [expr {$block in [signed_off]}] }
    return [file exists $f]
}

# Every missing view: list of {block view}.
proc tame::release::missing_views {{which {}}} {
    if {![llength $which]} { set which [blocks] }
    set out {}
    foreach b $which {
        foreach v [view_names] {
            if {![has_view $b $v]} { lappend out [list $b $v] }
        }
    }
    return $out
}

# Build the bundle in DIR: per block its netlist, GDS (from the sign-off's
# build folder), LEF, symbol, Verilog-A, datasheet and sign-off report, and an
# index. Refuses, with one line and nothing written, while the list of
# figures not yet met holds a row or a view is missing. Options: -unmet FILE
# (default specs/unmet.tcl), -blocks (default every block of the release),
# -layout DIR (where the GDS are, DIR/NAME/NAME.gds; default build/layout).
# Returns the index.
proc tame::release::build {dir args} {
    set o [dict merge [dict create -unmet {} -blocks [blocks] -layout [tame::path build layout]] $args]
    set unmetfile [dict get $o -unmet]
    set rows [tame::unmet::read $unmetfile]
    if {[llength $rows]} {
        set names [lmap r $rows {tame::unmet::label $r}]
        tame::fail "release refused: [tame::netlist::relpath [tame::unmet::file_of $unmetfile]] holds [llength $rows] figures not yet met: [join $names {, }]"
    }
    set miss [missing_views [dict get $o -blocks]]
    if {[llength $miss]} {
        tame::fail "release refused: views missing and not listed in the unmet list: [join [lmap m $miss {join $m :}] {, }]"
    }
    # collect every file first: a missing GDS refuses before anything is copied
    set files {}
    foreach b [dict get $o -blocks] {
        set netlist [expr {$b eq "compensator" ? [tame::comp::netlist_file] : [tame::path blocks $b $b.spice]}]
        set gds [file join [dict get $o -layout] $b $b.gds]
        if {![file exists $gds]} { tame::fail "release refused: $gds not found (run make signoff)" }
        lappend files $b $netlist $b $gds
        foreach v [view_names] {
            set f [view_file $b $v]
            if {$f ne ""} { lappend files $b $f }
        }
    }
    set tmp $dir.tmp[pid]
    file delete -force $tmp
    set index "# tame-spread IP release\n\n| block | file |\n|---|---|\n"
    foreach {b f} $files {
        file mkdir [file join $tmp $b]
        file copy -force $f [file join $tmp $b [file tail $f]]
        append index "| $b | $b/[file tail $f] |\n"
    }
    tame::write_atomic [file join $tmp README.md] $index
    file delete -force $dir
    file rename $tmp $dir
    return $index
}
