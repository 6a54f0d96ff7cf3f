source [file join [file dirname [info script]] common.tcl]
# The gm/ID tables: complete, physical, and accurate against a direct .op.

set kB_q 8.617333e-5

# Walk every table once; collect problems as text so a failure names the table.
proc table_problems {dev corner temp} {
    set p {}
    set file [tame::gmid::table_file $dev $corner $temp]
    set curves [tame::gmid::load $dev $corner $temp]
    set nvgs [llength [tame::gmid::vgs_grid]]
    set ut [expr {$::kB_q * ($temp + 273.15)}]
    dict for {k c} $curves {
        if {[dict keys $c] ne [lrange $tame::gmid::columns 3 end]} { lappend p "$k: columns [dict keys $c]" }
        dict for {q vals} $c {
            if {[llength $vals] != $nvgs} { lappend p "$k $q: [llength $vals] points, expected $nvgs" }
        }
        set ids [dict get $c id]
        set gms [dict get $c gm]
        set gmid [lmap g $gms i $ids {expr {$g / $i}}]
        # Weak-inversion bound gm/ID <= 1/(n UT) with n >= 1: nothing may exceed 1/UT.
        foreach r $gmid i $ids vg [tame::gmid::vgs_grid] {
            if {$i > 1e-12 && $r > 1.0 / $ut} {
                lappend p "$k: gm/ID=[format %.1f $r] > 1/UT=[format %.1f [expr {1/$ut}]] at VGS=$vg"
                break
            }
        }
        # ID rises with VGS everywhere.
        for {set i 1} {$i < $nvgs} {incr i} {
            if {[lindex $ids $i] < [lindex $ids $i-1] * (1 - 1e-6)} {
                lappend p "$k: ID falls at VGS index $i"; break
            }
        }
        # Above its weak-inversion peak, gm/ID falls monotonically (1 % numerical
        # slack). The kit's pfet models carry the STI-edge parasitic transistor,
        # whose hump lifts gm/ID once in moderate inversion (measured up to 9 %
        # at L = 0.15 um): a pfet may rise once, by at most 15 %, and no more.
        set peak 0
        for {set i 1} {$i < $nvgs} {incr i} { if {[lindex $gmid $i] > [lindex $gmid $peak]} { set peak $i } }
        set hump [expr {[dict get [tame::pdk::device $dev] kind] eq "p" ? 0.15 : 0.01}]
        set low [lindex $gmid $peak]
        for {set i [expr {$peak + 1}]} {$i < $nvgs} {incr i} {
            set low [expr {min($low, [lindex $gmid $i])}]
            if {[lindex $gmid $i] > $low * (1 + $hump)} {
                lappend p "$k: gm/ID rises [format %.1f [expr {100 * ([lindex $gmid $i] / $low - 1)}]] % above its fall at VGS index $i"
                break
            }
        }
    }
    return [lrange $p 0 2]
}

foreach dev [tame::pdk::device_names] {
    foreach corner [tame::pdk::corners] {
        foreach temp [tame::pdk::temps] {
            test gmid-table-$dev-$corner-$temp "$dev $corner $temp: rows, columns and physics" -body {
                set file [tame::gmid::table_file $dev $corner $temp]
                set lines [split [string trim [slurp $file]] \n]
                set rows [expr {[llength $lines] - 4}]
                set want [expr {[llength $tame::gmid::lengths] * [llength $tame::gmid::vsb_grid]
                                * [llength $tame::gmid::vds_grid] * [llength [tame::gmid::vgs_grid]]}]
                set p [table_problems $dev $corner $temp]
                tame::gmid::forget
                list [expr {$rows == $want}] [llength [split [lindex $lines 3] \t]] $p
            } -result [list 1 13 {}]
        }
    }
}

# The sweep decks, read without running them. make runs the 15 sweeps as
# separate processes: each writes into a folder of its own, and runs in a run
# folder of its own. The models load once per deck: one .lib line, and every
# device, length, VSB and VDS swept inside it with nothing that reloads them.
test gmid-sweep-folders "each corner and temperature sweeps in its own folder" -body {
    set build [file join $::scratch sweeps]
    file delete -force $build
    set dirs {}
    set outside {}
    foreach c [tame::pdk::corners] {
        foreach t [tame::pdk::temps] {
            set dir [tame::gmid::sweep_dir $build $c $t]
            set deck [tame::gmid::sweep_deck $c $t $dir]
            lappend dirs [file dirname $deck] [tame::ngspice::run_dir $deck]
            foreach {- f} [regexp -all -inline -line {^wrdata (\S+)} [slurp $deck]] {
                if {[file dirname $f] ne $dir} { lappend outside $f }
            }
        }
    }
    list [llength [lsort -unique $dirs]] [lrange $outside 0 2]
} -result {30 {}}

test gmid-sweep-one-load "a sweep deck loads the models once and sweeps everything inside" -body {
    set deck [tame::gmid::sweep_deck tt 27 [file join $::scratch sweeps one]]
    set text [slurp $deck]
    set nvsb [llength $tame::gmid::vsb_grid]
    set nvds [llength $tame::gmid::vds_grid]
    list [regexp -all -line {^\.lib } $text] \
        [regexp -all -line {^(reset|source|load|destroy|\.include)\M} $text] \
        [expr {[regexp -all -line {^dc } $text] == 2 * $nvsb * $nvds}] \
        [expr {[regexp -all -line {^x} $text] == [llength [tame::pdk::device_names]] * [llength $tame::gmid::lengths]}]
} -result {1 0 1 1}

# Off-grid points in VGS, VDS and VSB (and gm/ID), against a direct .op of the
# same device at the table's unit width.
set cases {
    {nfet_01v8     tt 27  0.5  -vgs 0.737 -vds 0.75 -vsb 0.1}
    {pfet_01v8     ss -20 1    -vgs 0.913 -vds 1.05 -vsb 0.25}
    {nfet_01v8_lvt ff 80  2    -vgs 0.455 -vds 0.45 -vsb 0}
    {pfet_01v8_hvt tt 27  0.15 -vgs 0.883 -vds 0.55 -vsb -0.13}
    {nfet_01v8     sf 80  4    -gmid 17.3 -vds 1.5 -vsb 0.6}
    {pfet_01v8     fs -20 0.5  -gmid 9.7  -vds 0.37 -vsb 0}
    {nfet_01v8     ss 27  1    -vgs 0.81  -vds 0.27 -vsb 0.3}
}

proc op_deck {i case look} {
    lassign $case dev corner temp l
    set o [lrange $case 4 end]
    set r [tame::pdk::device $dev]
    set s [expr {[dict get $r kind] eq "n" ? 1 : -1}]
    set vgs [dict get $look vgs]
    set inst "m.xd.m[dict get $r model]"
    set d "* op check $i\n[tame::pdk::lib_line $corner]\n"
    append d "vg g 0 [expr {$s * $vgs}]\nvd d 0 [expr {$s * [dict get $o -vds]}]\nvb b 0 [expr {-$s * [dict get $o -vsb]}]\n"
    append d "xd d g 0 b [dict get $r model] W=$tame::gmid::wref L=$l\n"
    append d ".control\noption temp=$temp\nsave @$inst\[id\] @$inst\[gm\] @$inst\[gds\]\nop\n"
    append d "print abs(@$inst\[id\]) abs(@$inst\[gm\]) abs(@$inst\[gds\])\n"
    append d "[tame::ngspice::footer].endc\n.end\n"
    set f [file join $::scratch gmid op$i.sp]
    tame::write_atomic $f $d
    return $f
}

set decks {}
set looks {}
set i 0
foreach case $cases {
    lassign $case dev corner temp l
    set look [tame::gmid::lookup $dev $corner $temp $l {*}[lrange $case 4 end]]
    lappend looks $look
    lappend decks [op_deck $i $case $look]
    incr i
}
tame::ngspice::run $decks -quiet 1

set i 0
foreach case $cases look $looks deck $decks {
    test gmid-lookup-$i "lookup within 2 % of a direct .op: $case" -body {
        set text [slurp [tame::ngspice::log_of $deck]]
        regexp {abs\(@[^)]*\[id\]\) = ([-+0-9.e]+)} $text -> id
        regexp {abs\(@[^)]*\[gm\]\) = ([-+0-9.e]+)} $text -> gm
        regexp {abs\(@[^)]*\[gds\]\) = ([-+0-9.e]+)} $text -> gds
        set e_id [expr {abs([dict get $look id_w] * $tame::gmid::wref / $id - 1)}]
        set e_gg [expr {abs([dict get $look gm_gds] / ($gm / $gds) - 1)}]
        set e_gi [expr {abs([dict get $look gm_id] / ($gm / $id) - 1)}]
        puts [format "case %s: id %.2f%% gm/gds %.2f%% gm/id %.2f%%" $case [expr {100*$e_id}] [expr {100*$e_gg}] [expr {100*$e_gi}]]
        list [expr {$e_id < 0.02}] [expr {$e_gg < 0.02}] [expr {$e_gi < 0.02}]
    } -result {1 1 1}
    incr i
}

# Bad input: one clear line each, non-zero exit, no trace.
set bad {
    {lookup nfet_01v9 tt 27 1 -gmid 12}
    {lookup nfet_01v8 xx 27 1 -gmid 12}
    {lookup nfet_01v8 tt 30 1 -gmid 12}
    {lookup nfet_01v8 tt 27 0.1 -gmid 12}
    {lookup nfet_01v8 tt 27 1 -vgs 2.5}
    {lookup nfet_01v8 tt 27 1 -gmid 40}
    {lookup nfet_01v8 tt 27 1 -vgs 0.5 -vds 3}
    {lookup nfet_01v8 tt 27 1}
}
set i 0
foreach args $bad {
    test gmid-bad-$i "bad input gives one line: $args" -body {
        one_line_error [tame_cli {*}$args]
    } -result 1
    incr i
}

# A corrupt table is refused with the file and line, whichever way it is broken.
proc corrupt_copy {how} {
    set dir [file join $::scratch corrupt $how]
    file delete -force $dir
    file mkdir [file join $dir nfet_01v8]
    set text [slurp [tame::gmid::table_file nfet_01v8 tt 27]]
    set lines [split [string trimright $text \n] \n]
    switch $how {
        truncated { set lines [lrange $lines 0 1000] }
        badfield  { lset lines 500 [string map {e- x-} [lindex $lines 500]] }
        shortrow  { lset lines 700 [join [lrange [split [lindex $lines 700] \t] 0 5] \t] }
        header    { lset lines 2 "# columns l vgs id" }
    }
    tame::write_atomic [file join $dir nfet_01v8 tt_27.tbl] [join $lines \n]\n
    return $dir
}
foreach how {truncated badfield shortrow header} {
    test gmid-corrupt-$how "a $how table is refused in one line" -body {
        set ::env(TAME_TABLES) [corrupt_copy $how]
        set res [tame_cli lookup nfet_01v8 tt 27 1 -gmid 12]
        unset ::env(TAME_TABLES)
        list [one_line_error $res] [string match "*tt_27.tbl*" [lindex $res 2]]
    } -result {1 1}
}

test gmid-no-partial "a failed sweep leaves no table behind" -body {
    # A kit whose library lacks the devices: ngspice fails, nothing is written.
    set fake [file join $::scratch fakepdk]
    file delete -force $fake
    file mkdir [file join $fake sky130A libs.tech combined]
    tame::write_atomic [file join $fake sky130A libs.tech combined sky130.lib.spice] ".lib tt\n.endl tt\n"
    set out [file join $::scratch fake_tables]
    file delete -force $out
    set ::env(TAME_TABLES) $out
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
    set res [tame_cli tables -corner tt -temp 27 -build [file join $::scratch fake_build]]
    set ::env(PDK_ROOT) $keep
    unset ::env(TAME_TABLES)
    list [one_line_error $res] [llength [glob -nocomplain -directory $out */*.tbl]]
} -result {1 0}

cleanupTests
