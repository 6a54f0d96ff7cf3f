# The one list of figures not yet met: specs/unmet.tcl. A row for every table
# row and every spec-file figure (spec:KEY, tame::check::rows_for) (at a
# point: corner/temp, corner, mc, or - for the whole row) that FAILs
# or is NOT RUN in the check, and for every view of the IP that does not exist
# yet (tame/release.tcl). The designer writes it; it is read here, never
# sourced. `tame unmet` prints it, CI prints it on every run, `tame release`
# refuses while it holds a row, and tame::unmet::stale holds it against a
# check's results so that it cannot go stale either way.
namespace eval tame::unmet {
    variable fields {id block where measured limit brief why issue}
    # A listed measured figure may drift this far (relative) from the one the
    # check measures now before the list counts as stale.
    variable drift 0.10
}

proc tame::unmet::file_of {{file {}}} {
    if {$file eq ""} { return [tame::path specs unmet.tcl] }
    return $file
}

# "id/block/where": how a row is named in messages.
proc tame::unmet::label {r} {
    return "[dict get $r id]/[dict get $r block]/[dict get $r where]"
}

# Read the list: a list of row dicts (fields above, plus file and line). Every
# fault is one line naming the file, line and field.
proc tame::unmet::read {{file {}}} {
    variable fields
    set file [file_of $file]
    set table [tame::check::table]
    set rows {}
    set seen {}
    foreach r [tame::spec::table_rows $file $fields] {
        set n [dict get $r line]
        check_row $r $table
        if {[label $r] in $seen} { tame::fail "$file:$n: row [label $r] given twice" }
        lappend seen [label $r]
        lappend rows $r
    }
    return $rows
}

# One row against the table (or the views): its id, block, limit and brief
# must be those in force, its measured figure a number or NOT RUN, its why
# and issue given.
proc tame::unmet::check_row {r table} {
    set at "[dict get $r file]:[dict get $r line]"
    set id [dict get $r id]
    if {[string match view:* $id]} {
        set v [string range $id 5 end]
        if {$v ni [tame::release::view_names]} {
            tame::fail "$at: id '$id': no such view (view:[join [tame::release::view_names] {, view:}])"
        }
        if {[dict get $r block] ni [tame::release::blocks]} {
            tame::fail "$at: block '[dict get $r block]': not a block of the release ([tame::release::blocks])"
        }
        if {[dict get $r measured] ne "missing"} { tame::fail "$at: measured '[dict get $r measured]': a view's is 'missing'" }
        set want [list present [tame::release::view_brief $v]]
    } else {
        set tr [held_row $r $table]
        if {$tr eq ""} {
            tame::fail "$at: id '$id': not a row of specs/table.tcl, a figure of specs/[dict get $r block].spec (spec:KEY) nor view:NAME"
        }
        set b [dict get $tr block]
        if {$b ne [dict get $r block] && !($b eq "amps" && [dict get $r block] in $tame::comp::amps)} {
            tame::fail "$at: block '[dict get $r block]': row $id is held on '$b'"
        }
        set m [dict get $r measured]
        if {$m ne "NOT RUN" && [catch {tame::units::parse $m}]} {
            tame::fail "$at: measured '$m': a number (SPICE suffixes allowed) or NOT RUN"
        }
        set want [list [dict get $tr limit] [dict get $tr brief]]
    }
    foreach k {limit brief} w $want {
        set got [dict get $r $k]
        set same [expr {$k eq "limit" && [string is double -strict $w]
            ? ![catch {tame::units::parse $got} x] && $x == $w : $got eq $w}]
        if {!$same} { tame::fail "$at: $k '$got': the one in force is '$w'" }
    }
    if {[string trim [dict get $r why]] eq ""} { tame::fail "$at: why: say why the figure is not met" }
    if {![string is integer -strict [dict get $r issue]] || [dict get $r issue] <= 0} {
        tame::fail "$at: issue '[dict get $r issue]': the number of the issue that mends it"
    }
}

proc tame::unmet::table_row {table id} {
    foreach tr $table { if {[dict get $tr id] eq $id} { return $tr } }
    return ""
}

# The row a listed figure is held against: a table row, or for spec:KEY the
# spec file's own row of the block (tame::check::rows_for, as the check
# builds it: limit from specs/BLOCK.spec); "" when there is none.
proc tame::unmet::held_row {r table} {
    set id [dict get $r id]
    if {![string match spec:* $id]} { return [table_row $table $id] }
    set sf [tame::path specs [dict get $r block].spec]
    if {![file exists $sf]} { return "" }
    foreach x [tame::check::rows_for [dict get $r block] [tame::spec::read $sf] $table] {
        if {[dict get $x id] eq $id} { return $x }
    }
    return ""
}

# The listed row that holds a block's figure (a bench figure name: swing_hi,
# pm, ...) at a point (corner/temp), or "" when none does: how the sign-off
# tells a figure known to fail from a new failure.
proc tame::unmet::listed {block figure where {file {}}} {
    set table [tame::check::table]
    foreach r [read $file] {
        if {[dict get $r block] ne $block || [dict get $r where] ne $where} continue
        if {[string match view:* [dict get $r id]]} continue
        set h [held_row $r $table]
        if {$h eq ""} continue
        set f [dict get $h figure]
        # the slew row holds both edges
        if {$f eq $figure || ($f eq "slew" && $figure in {slew_up slew_dn})} { return $r }
    }
    return ""
}

# ---------------------------------------------------------------- staleness

# Every result a check run gives, per row and point: list of dicts id block
# where result value. A row with no per-point result (NOT RUN, or a FAIL
# before any bench: a spec looser than the table) is one result at "-".
proc tame::unmet::results {res} {
    set out {}
    dict for {name b} [dict get $res blocks] {
        foreach r [dict get $b rows] {
            set pts [dict get $r results]
            if {![dict size $pts]} {
                lappend out [dict create id [dict get $r id] block $name where - result [dict get $r result] value ""]
                continue
            }
            dict for {p x} $pts {
                lassign $x v m ok
                lappend out [dict create id [dict get $r id] block $name where $p result $ok value $v]
            }
        }
    }
    foreach r [expr {"compensator" in [dict get $res covered] ? [dict get $res comp] : {}}] {
        lappend out [dict create id [dict get $r id] block compensator where - result [dict get $r result] value [dict get $r value]]
        dict for {p x} [dict get $r points] {
            lassign $x v ok
            lappend out [dict create id [dict get $r id] block compensator where $p result $ok value $v]
        }
    }
    return $out
}

# What makes the list stale against a check run and the views as they stand:
# a result that FAILs or is NOT RUN with no row, a row whose figure now passes,
# a row whose measured figure has drifted from the one measured now. Only
# blocks the run covered are judged for table rows; their long-form reports
# (in reports, default docs/signoff) too. Returns one line each.
proc tame::unmet::stale {res {file {}} {reports {}}} {
    if {$reports eq ""} { set reports [tame::path docs signoff] }
    variable drift
    set rows [read $file]
    set listed [dict create]
    foreach r $rows { dict set listed [label $r] $r }
    set out {}
    set judged {}
    foreach x [results $res] {
        set l [label $x]
        set listed_here [dict exists $listed $l]
        # the compensator's per-point rows: the row as a whole is "-", whose
        # result is the worst point's, so a listed point covers it
        set covered [expr {$listed_here || ([dict get $x where] eq "-" && [covered_by_points $listed $x])}]
        if {[dict get $x result] ne "PASS" && !$covered} {
            lappend out "$l [dict get $x result] (measured [show [dict get $x value]]) and is not in the list"
        }
        if {!$listed_here} continue
        lappend judged $l
        set r [dict get $listed $l]
        if {[dict get $x result] eq "PASS"} {
            lappend out "$l is listed but PASSes now (measured [show [dict get $x value]]): take it off the list"
            continue
        }
        set was [dict get $r measured]
        set now [dict get $x value]
        if {($was eq "NOT RUN") != ($now eq "")} {
            lappend out "$l is listed as measured '$was' but the check gives [show $now]"
        } elseif {$now ne "" && abs([tame::units::parse $was] - $now) > $drift * abs($now)} {
            lappend out "$l is listed as measured $was but the check measures [show $now] now: update the list"
        }
    }
    # The amplifiers' committed long-form reports (docs/signoff/NAME.md,
    # every corner-temperature and 100 dies): each row failing there must be
    # listed at its worst point (and at mc when dies fail); a listed row at a
    # point only the long form runs is judged by its report.
    foreach name [dict keys [dict get $res blocks]] {
        set rep [file join $reports $name.md]
        if {![file exists $rep]} continue
        foreach f [report_fails $rep] {
            set l "[dict get $f id]/$name/[dict get $f where]"
            if {![dict exists $listed $l]} {
                lappend out "$l FAILs in [tame::netlist::relpath $rep] (measured [show [dict get $f value]]) and is not in the list"
                continue
            }
            if {$l in $judged} continue
            lappend judged $l
            set was [dict get $listed $l measured]
            set now [dict get $f value]
            if {$now ne "" && abs([tame::units::parse $was] - $now) > $drift * abs($now)} {
                lappend out "$l is listed as measured $was but [tame::netlist::relpath $rep] gives [show $now]: update the list"
            }
        }
    }
    foreach r $rows {
        if {![string match view:* [dict get $r id]]} continue
        lappend judged [label $r]
        if {[tame::release::has_view [dict get $r block] [string range [dict get $r id] 5 end]]} {
            lappend out "[label $r] is listed but the view exists now: take it off the list"
        }
    }
    foreach m [tame::release::missing_views] {
        lassign $m b v
        if {![dict exists $listed view:$v/$b/-]} { lappend out "view:$v/$b/- is missing and not in the list" }
    }
    return [dict create problems $out judged $judged]
}

# The failing rows of a long-form report (tame::check::write_reports): list
# of dicts id where value, one at every failing point ("- `ID` at POINT:
# VALUE" lines, and the table's worst corner), one at mc (value "") when
# dies fail.
proc tame::unmet::report_fails {file} {
    set out {}
    set seen {}
    set cols {}
    foreach line [split [tame::slurp $file] \n] {
        if {[regexp {^- `(\S+)` at (\S+): (.*)$} $line -> id where v]} {
            if {[list $id $where] ni $seen} {
                lappend seen [list $id $where]
                lappend out [dict create id $id where $where value [report_value $v]]
            }
            continue
        }
        if {![string match |* $line]} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[lindex $cells 0] eq "row"} { set cols $cells; continue }
        if {![llength $cols] || [string match ---* [lindex $cells 0]]} continue
        set row [dict create]
        foreach k $cols v $cells { dict set row $k $v }
        if {![dict exists $row result] || ![string match *FAIL* [dict get $row result]]} continue
        set id [dict get $row row]
        set m [dict get $row margin]
        set w [dict get $row {worst corner}]
        if {[string match -* $m] && [list $id $w] ni $seen} {
            lappend seen [list $id $w]
            lappend out [dict create id $id where $w value [report_value [dict get $row {worst value}]]]
        }
        if {[regexp {\(([0-9]+) of [0-9]+ fail\)} [dict get $row {MC worst / mean / sigma}] -> n] && $n > 0} {
            lappend out [dict create id $id where mc value ""]
        }
    }
    return $out
}

# A report's "450.7 mV", "72.45 dB", "1.509 V" in SI ("" when not a number).
proc tame::unmet::report_value {text} {
    set k {p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}
    if {![regexp {^(-?[0-9.eE+-]+)\s*(\S*)$} $text -> x unit]} { return "" }
    set p [string index $unit 0]
    if {[string length $unit] > 1 && [dict exists $k $p] && $unit ni {mm2}} { set x [expr {$x * [dict get $k $p]}] }
    return $x
}

proc tame::unmet::covered_by_points {listed x} {
    set pre "[dict get $x id]/[dict get $x block]/"
    foreach l [dict keys $listed] { if {[string first $pre $l] == 0} { return 1 } }
    return 0
}

proc tame::unmet::show {v} {
    if {$v eq ""} { return "nothing" }
    return [format %.4g $v]
}

# ---------------------------------------------------------------- printing

# The list as text: a header line, then per row its fields (figures with the
# table's unit and sense), the why indented.
proc tame::unmet::text {{file {}}} {
    set rows [read $file]
    set table [tame::check::table]
    set s "figures not yet met ([tame::netlist::relpath [file_of $file]]): [llength $rows] rows\n"
    set fmt "  %-15s %-12s %-6s %-13s %-14s %-6s %s\n"
    append s [format $fmt row block where measured limit issue brief]
    foreach r $rows {
        lassign [list [dict get $r measured] [dict get $r limit]] m l
        set tr [expr {[string match view:* [dict get $r id]] ? "" : [held_row $r $table]}]
        if {$tr ne ""} {
            set u [dict get $tr unit]
            if {$m ne "NOT RUN"} { set m [tame::check::fmtv [tame::units::parse $m] $u] }
            set l "[expr {[dict get $tr sense] eq "min" ? ">=" : "<="}] [tame::check::fmtv [dict get $tr limit] $u]"
        }
        append s [format $fmt [dict get $r id] [dict get $r block] [dict get $r where] $m $l \
            #[dict get $r issue] [dict get $r brief]]
        append s "      why: [dict get $r why]\n"
    }
    return $s
}
