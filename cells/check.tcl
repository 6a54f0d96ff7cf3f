# cells/check.tcl -- DRC / extraction checks of the leaf cells (tclsh 8.6).
#
#   tclsh cells/check.tcl [-celldir cells] [-out build/cells] [-jobs 2] [-sweep 1]
#
# For three sets of cells -- main: the committed cells/*.mag (default set),
# sweep: parameter variants drawn into <out>/sweep/mag, fault: MiM tiles
# with the margin cut below capm.2a drawn into <out>/fault/mag -- runs,
# in parallel where independent (at most -jobs processes):
#   1. Magic drc(full)                         (own Magic process: see trap)
#   2. Magic extract + ext2spice + gds write   (own Magic process)
#   3. KLayout sky130A_mr.drc (feol beol offgrid floating_met), one per GDS
# and writes <out>/summary.txt.  Exit status 1 if any check fails (a cell
# fails on any Magic or KLayout violation or an extraction that differs from
# tame::cells::expect; the fault set fails unless KLayout reports capm.2a).
# As a library (source it, call tame::cellcheck::run) it returns
#   {rc {..} main {cell {magic N klayout N kl_rules {rule n ..}
#                        devices {{model w l n role} ..} expect {..} ..}}
#    sweep {..} fault {..}}
# Everything is written under <out>; nothing under cells/.

set _here [file dirname [file normalize [info script]]]
source [file join $_here lib.tcl]

namespace eval tame::cellcheck {
    variable here $::_here
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    # Planted fault: two 4 µm tiles abutted with 0.3 µm margins -> capm
    # spacing 0.6 < 0.84 (capm.2a).
    variable fault {fault_mim_gap mim_array {w 4.0 m 0.3 nx 2 ny 1 strict 0}}
}

proc tame::cellcheck::magic_cmd {script} {
    variable pdk
    return [list magic -dnull -noconsole \
                -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] $script]
}

proc tame::cellcheck::klayout_cmd {gds lyrdb} {
    variable pdk
    return [list klayout -b -r [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc] \
                -rd input=$gds -rd report=$lyrdb \
                -rd feol=true -rd beol=true -rd offgrid=true -rd floating_met=true -rd thr=1]
}

# ---- tiny job runner: jobs {name {env-dict cmd log deps}}, at most n at once
proc tame::cellcheck::run_jobs {jobs n} {
    variable st
    array unset st
    set st(running) 0
    set pending [dict keys $jobs]
    set done {}
    while {[llength $pending] || $st(running)} {
        foreach j $pending {
            if {$st(running) >= $n} break
            lassign [dict get $jobs $j] envd cmd log deps
            set ready 1
            foreach d $deps { if {$d ni $done} { set ready 0 } }
            if {!$ready} continue
            set pending [lsearch -all -inline -not -exact $pending $j]
            set saved {}
            foreach {k v} $envd {
                if {[info exists ::env($k)]} { lappend saved $k $::env($k) }
                set ::env($k) $v
            }
            set fh [open |[concat $cmd [list 2>@1]] r]
            set st(log,$j) [open $log w]
            foreach {k v} $envd { unset ::env($k) }
            foreach {k v} $saved { set ::env($k) $v }
            fconfigure $fh -blocking 0
            fileevent $fh readable [list tame::cellcheck::job_event $j $fh]
            incr st(running)
        }
        if {$st(running) == 0 && [llength $pending]} {
            error "job dependencies cannot be met: $pending"
        }
        vwait tame::cellcheck::st(event)
        foreach j [array names st done,*] {
            lappend done [string range $j 5 end]
            unset st($j)
        }
    }
    return [array get st rc,*]
}

proc tame::cellcheck::job_event {j fh} {
    variable st
    puts -nonewline $st(log,$j) [read $fh]
    if {[eof $fh]} {
        close $st(log,$j)
        unset st(log,$j)
        fconfigure $fh -blocking 1
        set rc [catch {close $fh}]
        set st(rc,$j) $rc
        set st(done,$j) 1
        incr st(running) -1
        set st(event) $j
    }
}

# ---- parsers
proc tame::cellcheck::read_file {f} {
    set h [open $f r]; chan configure $h -encoding utf-8; set t [read $h]; close $h; return $t
}

# Magic: "count N" first line
proc tame::cellcheck::parse_magic {f} {
    if {![file exists $f]} { return -1 }
    set t [read_file $f]
    if {![regexp {count (\d+)} $t - n]} { return -1 }
    return $n
}

# KLayout lyrdb: total <item> count and per-category counts
proc tame::cellcheck::parse_lyrdb {f} {
    if {![file exists $f]} { return [list -1 {}] }
    set t [read_file $f]
    set n 0
    set rules [dict create]
    set items [string range $t [string first <items> $t] end]
    foreach {- cat} [regexp -all -inline {<item>.*?<category>'?([^<']*?)'?</category>} $items] {
        dict incr rules $cat
    }
    set n [regexp -all {<item>} $t]
    return [list $n $rules]
}

# ext2spice: list of {model w l role terms}.  role: real (mos gate on G,
# res/cap terminals distinct) or dummy.  res w comes from the model name.
proc tame::cellcheck::parse_spice {f} {
    if {![file exists $f]} { return {} }
    set devs {}
    foreach line [split [read_file $f] \n] {
        if {![string match {X*} $line]} continue
        set toks [lrange $line 1 end]
        set i [lsearch -glob $toks sky130_fd_pr__*]
        if {$i < 0} continue
        set model [lindex $toks $i]
        set terms [lrange $toks 0 [expr {$i - 1}]]
        set w {}; set l {}
        foreach kv [lrange $toks [expr {$i + 1}] end] {
            lassign [split $kv =] k v
            if {$k eq "w"} { set w $v }
            if {$k eq "l"} { set l $v }
        }
        if {[regexp {res_high_po_(\d)p(\d+)$} $model - a b]} { set w $a.$b }
        if {[string match *fet* $model]} {
            # terminals d g s b
            set role [expr {[lindex $terms 1] eq "G" ? "real" : "dummy"}]
        } else {
            set role [expr {[lindex $terms 0] ne [lindex $terms 1] ? "real" : "dummy"}]
        }
        lappend devs [list $model $w $l $role $terms]
    }
    return $devs
}

# Group devices into {model w l count role}, sorted, for comparison with
# tame::cells::expect.
proc tame::cellcheck::summarize {devs} {
    set g [dict create]
    foreach d $devs {
        lassign $d model w l role
        dict incr g [list $model [expr {double($w)}] [expr {double($l)}] $role]
    }
    set r {}
    dict for {k n} $g {
        lassign $k model w l role
        lappend r [list $model $w $l $n $role]
    }
    return [lsort $r]
}

proc tame::cellcheck::normalize_expect {exp} {
    set r {}
    foreach e $exp {
        lassign $e model w l n role
        lappend r [list $model [expr {double($w)}] [expr {double($l)}] $n $role]
    }
    return [lsort $r]
}

# ---- the run
# Jobs for one set of cells: {name kind params ...}.  With draw 1 the set is
# first drawn into <out>/mag; otherwise the .mag files are read from celldir.
proc tame::cellcheck::set_jobs {tag set celldir out draw} {
    variable here
    file mkdir $out
    set cells {}
    foreach {name kind params} $set { lappend cells $name }
    # stale results must not pass
    foreach c $cells {
        file delete -force {*}[glob -nocomplain -directory $out $c.*]
    }
    set deps {}
    set J [dict create]
    if {$draw} {
        set celldir [file join $out mag]
        file delete -force $celldir
        dict set J ${tag}draw [list [dict create TAME_SET $set TAME_MAGDIR $celldir] \
                                    [magic_cmd [file join $here draw.tcl]] \
                                    [file join $out draw.log] {}]
        set deps [list ${tag}draw]
    }
    set env [dict create TAME_CELLDIR [file normalize $celldir] TAME_CELLS $cells TAME_OUT $out]
    dict set J ${tag}magic_drc [list $env [magic_cmd [file join $here check_drc.tcl]] \
                                    [file join $out magic_drc.log] $deps]
    dict set J ${tag}magic_ext [list $env [magic_cmd [file join $here check_ext.tcl]] \
                                    [file join $out magic_ext.log] $deps]
    foreach c $cells {
        dict set J ${tag}kl_$c [list {} [klayout_cmd [file join $out $c.gds] [file join $out $c.lyrdb]] \
                                    [file join $out $c.kl.log] ${tag}magic_ext]
    }
    return $J
}

proc tame::cellcheck::set_results {set out} {
    set res [dict create]
    foreach {c kind params} $set {
        lassign [parse_lyrdb [file join $out $c.lyrdb]] kn krules
        set devs [parse_spice [file join $out $c.spice]]
        if {[catch {normalize_expect [tame::cells::expect $kind $params]} exp]} {
            set exp [list error $exp]
        }
        dict set res $c [dict create \
            kind $kind params $params \
            magic [parse_magic [file join $out $c.drc]] \
            klayout $kn kl_rules $krules \
            devices [summarize $devs] raw $devs expect $exp]
    }
    return $res
}

# Variants of every drawn thing, drawn fresh into <out>/sweep: the
# parameterisation must hold beyond the defaults.
proc tame::cellcheck::sweep_set {} {
    return {
        sw_nfet_min      mos {type nfet_01v8     w 0.42 l 0.15 nf 1 nd 1}
        sw_nfet_lvt_nod  mos {type nfet_01v8_lvt w 0.5  l 1.0  nf 2 nd 0}
        sw_pfet_wide     mos {type pfet_01v8     w 5.0  l 0.15 nf 6 nd 1}
        sw_pfet_hvt_odd  mos {type pfet_01v8_hvt w 2.0  l 0.35 nf 3 nd 2}
        sw_mim_min       mim {w 2.0}
        sw_mim_arr       mim_array {w 5.0 nx 2 ny 2}
        sw_res_0p35      res {w 0.35 l 0.5}
        sw_res_5p73      res {w 5.73 l 2.0}
        sw_res_arr_open  res_array {w 0.69 l 4.0 n 3 nd 2 guard 0}
        sw_res_arr_one   res_array {w 2.85 l 3.0 n 1 nd 0}
        sw_ring_ptap_min ring {box {0 0 0.29 0.29} type ptap}
        sw_ring_ntap_min ring {box {0 0 1.63 1.63} type ntap well ring}
        sw_ring_ntap_fil ring {box {0 0 2 1} type ntap well fill}
    }
}

# run: default set from celldir (the committed .mag files), optionally the
# sweep, and the planted fault; returns {main {...} sweep {...} fault {...}}.
proc tame::cellcheck::run {{celldir ""} {out ""} {jobs 2} {sweep 1}} {
    variable here
    variable fault
    if {$celldir eq ""} { set celldir $here }
    if {$out eq ""} { set out [file join [file dirname $here] build cells] }
    set out [file normalize $out]
    set main [tame::cells::default_set]
    set J [set_jobs main: $main $celldir $out 0]
    set J [dict merge $J [set_jobs fault: $fault {} [file join $out fault] 1]]
    if {$sweep} {
        set J [dict merge $J [set_jobs sweep: [sweep_set] {} [file join $out sweep] 1]]
    }
    set rcs [run_jobs $J $jobs]
    set res [dict create rc $rcs]
    dict set res main [set_results $main $out]
    dict set res fault [set_results $fault [file join $out fault]]
    if {$sweep} { dict set res sweep [set_results [sweep_set] [file join $out sweep]] }
    write_summary [file join $out summary.txt] $res
    return $res
}

proc tame::cellcheck::cell_ok {r} {
    return [expr {[dict get $r magic] == 0 && [dict get $r klayout] == 0 &&
                  [dict get $r devices] eq [dict get $r expect]}]
}

proc tame::cellcheck::write_summary {f res} {
    set h [open $f w]
    set ok 1
    foreach part {main sweep} {
        if {![dict exists $res $part]} continue
        puts $h "== $part"
        dict for {c r} [dict get $res $part] {
            set pass [cell_ok $r]
            if {!$pass} { set ok 0 }
            puts $h [format "%-22s %-4s magic_drc=%s klayout=%s  %s" $c \
                         [expr {$pass ? "PASS" : "FAIL"}] [dict get $r magic] \
                         [dict get $r klayout] [dict get $r params]]
            if {[dict size [dict get $r kl_rules]]} { puts $h "    klayout rules: [dict get $r kl_rules]" }
            foreach d [dict get $r devices] { puts $h "    extracted: $d" }
            if {[dict get $r devices] ne [dict get $r expect]} {
                foreach d [dict get $r expect] { puts $h "    expected:  $d" }
            }
        }
    }
    puts $h "== planted fault (KLayout must report capm.2a)"
    dict for {c r} [dict get $res fault] {
        set fpass [dict exists [dict get $r kl_rules] capm.2a]
        if {!$fpass} { set ok 0 }
        puts $h [format "%-22s %-4s klayout=%s rules: %s" $c \
                     [expr {$fpass ? "PASS" : "FAIL"}] [dict get $r klayout] [dict get $r kl_rules]]
    }
    puts $h "RESULT [expr {$ok ? "PASS" : "FAIL"}]"
    close $h
    return $ok
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opts [dict merge {-celldir "" -out "" -jobs 2 -sweep 1} $::argv]
    set res [tame::cellcheck::run [dict get $opts -celldir] [dict get $opts -out] \
                 [dict get $opts -jobs] [dict get $opts -sweep]]
    set out [expr {[dict get $opts -out] eq "" ? [file join [file dirname $tame::cellcheck::here] build cells] : [dict get $opts -out]}]
    set t [tame::cellcheck::read_file [file join $out summary.txt]]
    puts -nonewline $t
    exit [expr {[string match "*RESULT PASS*" $t] ? 0 : 1}]
}
