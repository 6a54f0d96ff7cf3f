# gm/ID tables: ngspice sweeps of the kit's devices and the lookup the sizers
# use, in the manner of the gm/ID methodology (every sizing equation is a ratio
# from here; W falls out last from ID and ID/W).
namespace eval tame::gmid {
    # The grid. L covers the kit's minimum to long-channel mirrors; VDS from
    # triode edge (dense there: gds changes by decades) to full rail; VSB from 0.2 V forward (the n-well lever of the
    # well-bias loop) to 0.8 V reverse.
    variable lengths {0.15 0.5 1 2 4}
    variable vds_grid {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.75 0.9 1.2 1.5 1.8}
    variable vsb_grid {-0.2 0 0.4 0.8}
    variable vgs_step 0.02
    variable vgs_max 1.8
    # Unit finger width of the project: tables are per this width, layout tiles it.
    variable wref 2.0
    # Each quantity named once: table column -> BSIM4 instance parameter.
    variable quantities {
        id id gm gm gds gds gmb gmbs cgg cgg cgs cgs cgd cgd vth vth vdsat vdsat
    }
    variable columns {l vsb vds vgs id gm gds gmb cgg cgs cgd vth vdsat}
    # Quantities positive and exponential in VGS: interpolated in log.
    variable logq {id gm gds gmb}
    variable cache
    array set cache {}
    # Lookups made since the package loaded: the sizer's cost, which the
    # tests hold as a count (a wall-time limit breaks on a loaded machine).
    variable lookups 0
}

proc tame::gmid::table_root {} {
    if {[info exists ::env(TAME_TABLES)]} { return $::env(TAME_TABLES) }
    return [tame::path tests cases gmid]
}

proc tame::gmid::table_file {dev corner temp} {
    return [file join [table_root] $dev ${corner}_${temp}.tbl]
}

# ---------------------------------------------------------------- sweeps

proc tame::gmid::instance {dev l} {
    return x[string map {. p} ${dev}_L$l]
}

proc tame::gmid::param_vector {dev l q} {
    set model [dict get [tame::pdk::device $dev] model]
    return "@m.[instance $dev $l].m$model\[$q\]"
}

proc tame::gmid::vectors {kind} {
    variable lengths
    variable quantities
    set v {}
    foreach dev [tame::pdk::device_names] {
        if {[dict get [tame::pdk::device $dev] kind] ne $kind} continue
        foreach l $lengths {
            dict for {col q} $quantities { lappend v [param_vector $dev $l $q] }
        }
    }
    return $v
}

proc tame::gmid::data_file {dir corner kind temp ib id} {
    return [file join $dir ${corner}_${kind}_T${temp}_B${ib}_D${id}.dat]
}

# Each corner and temperature sweeps in a folder of its own (BUILD/CORNER_TEMP):
# make runs the 15 sweeps as separate processes, which must not share one.
proc tame::gmid::sweep_dir {builddir corner temp} {
    return [file join $builddir ${corner}_$temp]
}

# One deck per corner and temperature: the models load once and every device,
# length, VSB and VDS is swept inside it.
proc tame::gmid::sweep_deck {corner temp dir} {
    variable lengths
    variable vds_grid
    variable vsb_grid
    variable vgs_step
    variable vgs_max
    variable wref
    set d "* tame gm/ID sweep: corner $corner, $temp degC\n"
    append d "[tame::pdk::lib_line $corner]\n"
    # nfets: source at ground; pfets: source at ground, gate and drain negative.
    append d "vgn gn 0 0\nvdn dn 0 0.9\nvbn bn 0 0\n"
    append d "vgp gp 0 0\nvdp dp 0 -0.9\nvbp bp 0 0\n"
    foreach dev [tame::pdk::device_names] {
        set r [tame::pdk::device $dev]
        set k [dict get $r kind]
        foreach l $lengths {
            append d "[instance $dev $l] d$k g$k 0 b$k [dict get $r model] W=$wref L=$l\n"
        }
    }
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption temp=$temp\n"
    append d "save [vectors n] [vectors p]\n"
    set ib 0
    foreach vsb $vsb_grid {
        append d "alter vbn dc=[expr {-$vsb}]\nalter vbp dc=$vsb\n"
        set id 0
        foreach vds $vds_grid {
            append d "alter vdn dc=$vds\nalter vdp dc=[expr {-$vds}]\n"
            append d "dc vgn 0 $vgs_max $vgs_step\n"
            append d "wrdata [data_file $dir $corner n $temp $ib $id] [vectors n]\n"
            append d "dc vgp 0 -$vgs_max -$vgs_step\n"
            append d "wrdata [data_file $dir $corner p $temp $ib $id] [vectors p]\n"
            incr id
        }
        incr ib
    }
    append d [tame::ngspice::footer]
    append d ".endc\n.end\n"
    set deck [file join $dir sweep_${corner}_T$temp.sp]
    tame::write_atomic $deck $d
    return $deck
}

# Turn one corner/temperature's sweep data into one table per device.
proc tame::gmid::assemble {corner temp dir} {
    variable lengths
    variable vds_grid
    variable vsb_grid
    variable wref
    variable quantities
    variable columns
    foreach dev [tame::pdk::device_names] {
        set r [tame::pdk::device $dev]
        set kind [dict get $r kind]
        set rows {}
        set ib 0
        foreach vsb $vsb_grid {
            set id 0
            foreach vds $vds_grid {
                set data [tame::ngspice::read_wrdata [data_file $dir $corner $kind $temp $ib $id]]
                set vgs [dict get $data v-sweep]
                foreach l $lengths {
                    set cols {}
                    dict for {col q} $quantities {
                        lappend cols [dict get $data [param_vector $dev $l $q]]
                    }
                    # Magnitudes by string: pfet values are negative, and a
                    # sign strip is exact and far cheaper than expr/format.
                    set i 0
                    foreach vg $vgs {
                        set row [list $l $vsb $vds [string trimleft $vg -]]
                        foreach c $cols { lappend row [string trimleft [lindex $c $i] -] }
                        lappend rows [join $row \t]
                        incr i
                    }
                }
                incr id
            }
            incr ib
        }
        set text "# tame gm/ID table\n"
        append text "# device $dev corner $corner temp $temp w $wref model [dict get $r model]\n"
        append text "# columns $columns\n"
        append text [join $rows \n]\n
        append text "# end rows [llength $rows]\n"
        tame::write_atomic [table_file $dev $corner $temp] $text
    }
}

# Sweep the given corners and temperatures in parallel (one deck each) and
# write their tables. Make calls this per corner/temperature so that tables
# rebuild only when their inputs change and assembly runs in parallel too.
proc tame::gmid::make_tables {builddir {corners {}} {temps {}}} {
    set builddir [file normalize $builddir]
    if {![llength $corners]} { set corners [tame::pdk::corners] }
    if {![llength $temps]} { set temps [tame::pdk::temps] }
    file mkdir $builddir
    set decks {}
    set jobs {}
    foreach corner $corners {
        tame::pdk::check_corner $corner
        foreach temp $temps {
            tame::pdk::check_temp $temp
            lappend decks [sweep_deck $corner $temp [sweep_dir $builddir $corner $temp]]
            lappend jobs $corner $temp
        }
    }
    tame::ngspice::run $decks -label "gm/ID sweeps"
    foreach {corner temp} $jobs { assemble $corner $temp [sweep_dir $builddir $corner $temp] }
    return [llength $decks]
}

# ---------------------------------------------------------------- loading

# Load one table into cache: key "l vsb vds" -> dict column -> list over VGS.
# A table that is truncated, has a wrong header or a short row is rejected.
# Parsing the text costs about 0.25 s, so a checked table is also kept as a
# binary digest under build/gmid-cache (read in ~15 ms), remade whenever the
# table is newer.
proc tame::gmid::load {dev corner temp} {
    variable cache
    tame::pdk::device $dev
    tame::pdk::check_corner $corner
    tame::pdk::check_temp $temp
    set key $dev/$corner/$temp
    if {[info exists cache($key)]} { return $cache($key) }
    set file [table_file $dev $corner $temp]
    if {![file readable $file]} {
        tame::fail "gm/ID table missing: $file (run 'make tables')"
    }
    set digest [digest_file $dev $corner $temp]
    if {[file exists $digest] && [file mtime $digest] >= [file mtime $file]
            && ![catch {read_digest $digest} curves]} {
        set cache($key) $curves
        return $curves
    }
    set curves [parse_table $file]
    catch {write_digest $digest $curves}
    set cache($key) $curves
    return $curves
}

proc tame::gmid::digest_file {dev corner temp} {
    # Beside the tables when they are redirected (tests), else under build/.
    if {[info exists ::env(TAME_TABLES)]} {
        return [file join $::env(TAME_TABLES) .cache $dev ${corner}_$temp.bin]
    }
    return [tame::path build gmid-cache $dev ${corner}_$temp.bin]
}

proc tame::gmid::parse_table {file} {
    variable columns
    variable lengths
    variable vsb_grid
    variable vds_grid
    set text [tame::slurp $file]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "# tame gm/ID table"
            || [lindex $lines 2] ne "# columns $columns"} {
        tame::fail "$file:1: not a tame gm/ID table (bad header)"
    }
    set last [lindex $lines end]
    if {![regexp {^# end rows (\d+)$} $last -> nrows]} {
        tame::fail "$file:[llength $lines]: table is truncated (no end marker)"
    }
    set body [lrange $lines 3 end-1]
    if {[llength $body] != $nrows} {
        tame::fail "$file: table has [llength $body] rows, end marker says $nrows"
    }
    set ncol [llength $columns]
    set curves [dict create]
    set lineno 3
    foreach line $body {
        incr lineno
        set row [split $line \t]
        if {[llength $row] != $ncol} {
            tame::fail "$file:$lineno: row has [llength $row] fields, expected $ncol"
        }
        foreach v $row {
            if {![string is double -strict $v]} {
                tame::fail "$file:$lineno: field '$v' is not a number"
            }
        }
        lassign $row l vsb vds
        set k [list [expr {double($l)}] [expr {double($vsb)}] [expr {double($vds)}]]
        set keys($k) 1
        set c 3
        foreach name [lrange $columns 3 end] {
            lappend col($k,$name) [lindex $row $c]
            incr c
        }
    }
    foreach k [array names keys] {
        foreach name [lrange $columns 3 end] {
            dict set curves $k $name $col($k,$name)
        }
    }
    set expect [expr {[llength $lengths] * [llength $vsb_grid] * [llength $vds_grid]}]
    if {[dict size $curves] != $expect} {
        tame::fail "$file: table holds [dict size $curves] curves, expected $expect"
    }
    return $curves
}

# Digest layout: one text line "tame-digest NCURVE NPOINT {names} {keys}",
# then for every key in order, every quantity as NPOINT doubles (binary).
proc tame::gmid::write_digest {file curves} {
    variable columns
    set names [lrange $columns 3 end]
    set keys [dict keys $curves]
    set npt [llength [dict get $curves [lindex $keys 0] [lindex $names 0]]]
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set f [open $tmp wb]
    puts $f [list tame-digest [llength $keys] $npt $names $keys]
    foreach k $keys {
        foreach q $names { puts -nonewline $f [binary format d$npt [dict get $curves $k $q]] }
    }
    close $f
    file rename -force $tmp $file
}

proc tame::gmid::read_digest {file} {
    variable columns
    set names [lrange $columns 3 end]
    set f [open $file rb]
    gets $f head
    set data [read $f]
    close $f
    lassign $head tag ncurve npt hnames keys
    if {$tag ne "tame-digest" || $hnames ne $names || [llength $keys] != $ncurve
            || [string length $data] != $ncurve * [llength $names] * $npt * 8} {
        error "stale digest"
    }
    set curves [dict create]
    set off 0
    set block [expr {$npt * 8}]
    foreach k $keys {
        set c [dict create]
        foreach q $names {
            binary scan $data @${off}d$npt vals
            dict set c $q $vals
            incr off $block
        }
        dict set curves $k $c
    }
    return $curves
}

proc tame::gmid::forget {} {
    variable cache
    array unset cache
}

# ---------------------------------------------------------------- lookup

# Bracket x in a sorted grid: list of {index weight} pairs. xform maps the
# axis (ln for L, where the physics is closer to linear).
proc tame::gmid::bracket {grid x what {xform {}}} {
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        tame::fail "$what=$x is outside the table range $lo..$hi"
    }
    set n [llength $grid]
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$x <= [lindex $grid $i+1] + 1e-12} break
    }
    if {$i >= $n - 1} { set i [expr {$n - 2}] }
    set a [lindex $grid $i]
    set b [lindex $grid $i+1]
    if {$xform eq "log"} {
        set t [expr {(log($x) - log($a)) / (log($b) - log($a))}]
    } else {
        set t [expr {($x - $a) / double($b - $a)}]
    }
    set t [expr {min(1.0, max(0.0, $t))}]
    return [list $a [expr {1.0 - $t}] $b $t]
}

# Cubic (4-point Lagrange) weights for x in a grid: VDS and VSB curves bend
# too much between grid points for a straight line (gds near the triode edge).
proc tame::gmid::bracket_cubic {grid x what} {
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        tame::fail "$what=$x is outside the table range $lo..$hi"
    }
    set n [llength $grid]
    if {$n < 4} { return [bracket $grid $x $what] }
    set i 0
    while {$i < $n - 2 && $x > [lindex $grid $i+1]} { incr i }
    set s [expr {min($n - 4, max(0, $i - 1))}]
    set pts [lrange $grid $s [expr {$s + 3}]]
    set out {}
    foreach xj $pts {
        set w 1.0
        foreach xk $pts {
            if {$xk != $xj} { set w [expr {$w * ($x - $xk) / double($xj - $xk)}] }
        }
        lappend out $xj $w
    }
    return $out
}

# The swept curves around (L, VSB, VDS), each with its interpolation weight:
# linear in ln L, cubic in VSB and VDS. Returns a flat list weight curve ...
proc tame::gmid::parts {dev corner temp l vsb vds} {
    variable lengths
    variable vsb_grid
    variable vds_grid
    tame::pdk::check_length $dev $l
    set curves [load $dev $corner $temp]
    set lmin [dict get [tame::pdk::device $dev] lmin]
    set lgrid [lmap x $lengths {expr {$x < $lmin ? [continue] : $x}}]
    set what "$dev $corner ${temp}C L=$l"
    set parts {}
    foreach {la wa} [bracket $lgrid $l L log] {
        foreach {ba wb} [bracket_cubic $vsb_grid $vsb "VSB ($what)"] {
            foreach {da wd} [bracket_cubic $vds_grid $vds "VDS ($what)"] {
                set w [expr {$wa * $wb * $wd}]
                if {$w != 0} {
                    lappend parts $w [dict get $curves [list [expr {double($la)}] [expr {double($ba)}] [expr {double($da)}]]]
                }
            }
        }
    }
    return $parts
}

# One quantity blended over the whole VGS grid (log for the exponential ones).
proc tame::gmid::blend {parts name} {
    variable logq
    set islog [expr {$name in $logq}]
    set acc {}
    foreach {w c} $parts {
        set vals [dict get $c $name]
        if {$islog} { set vals [lmap v $vals {expr {log(max($v, 1e-30))}}] }
        if {![llength $acc]} {
            set acc [lmap v $vals {expr {$w * $v}}]
        } else {
            set acc [lmap a $acc v $vals {expr {$a + $w * $v}}]
        }
    }
    if {$islog} { set acc [lmap v $acc {expr {exp($v)}}] }
    return $acc
}

# The curve (every quantity over the VGS grid) at any L, VSB, VDS inside the grid.
proc tame::gmid::curve {dev corner temp l vsb vds} {
    variable columns
    set parts [parts $dev $corner $temp $l $vsb $vds]
    set out [dict create]
    foreach name [lrange $columns 3 end] { dict set out $name [blend $parts $name] }
    return $out
}

proc tame::gmid::vgs_grid {} {
    variable vgs_step
    variable vgs_max
    set n [expr {int(round($vgs_max / $vgs_step))}]
    set g {}
    for {set i 0} {$i <= $n} {incr i} { lappend g [expr {$i * $vgs_step}] }
    return $g
}

# log ID of the blended curves at one grid index (for bisection on ID/W).
proc tame::gmid::log_id_at {parts i} {
    set s 0.0
    foreach {w c} $parts { set s [expr {$s + $w * log(max([lindex [dict get $c id] $i], 1e-30))}] }
    return $s
}

# VGS where the current density id_w (A/um) is reached: ID rises monotonically
# with VGS, so bisect on the grid index, blending single points only.
proc tame::gmid::vgs_for_idw {parts id_w what} {
    variable wref
    variable vgs_step
    variable vgs_max
    set n [llength [vgs_grid]]
    set target [expr {log($id_w * $wref)}]
    set top [log_id_at $parts [expr {$n - 1}]]
    if {$target > $top} {
        tame::fail [format "current density %.3g A/um exceeds what %s carries at VGS=%.2f V (%.3g A/um)" \
            $id_w $what $vgs_max [expr {exp($top) / $wref}]]
    }
    set lo 0; set hi [expr {$n - 1}]
    set flo [log_id_at $parts $lo]; set fhi $top
    if {$target <= $flo} { return 0.0 }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set fm [log_id_at $parts $mid]
        if {$fm > $target} { set hi $mid; set fhi $fm } else { set lo $mid; set flo $fm }
    }
    set t [expr {$fhi == $flo ? 0.0 : ($target - $flo) / ($fhi - $flo)}]
    return [expr {($lo + $t) * $vgs_step}]
}

# VGS at which the curves reach a gm/ID, on the branch above the weak-
# inversion plateau where gm/ID falls with VGS. The pfets' STI-edge hump can
# make a value appear twice: the first (lower VGS) crossing is taken.
proc tame::gmid::vgs_for_gmid {parts target what} {
    variable vgs_step
    variable vgs_max
    set r [lmap g [blend $parts gm] i [blend $parts id] {expr {$g / max($i, 1e-30)}}]
    set n [llength $r]
    set peak 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $r $i] > [lindex $r $peak]} { set peak $i }
    }
    if {$target > [lindex $r $peak] || $target < [lindex $r end]} {
        tame::fail [format "gm/ID=%.3g is not reachable for %s (table holds %.3g..%.3g 1/V)" \
                        $target $what [lindex $r end] [lindex $r $peak]]
    }
    for {set i $peak} {$i < $n - 1} {incr i} {
        set a [lindex $r $i]
        set b [lindex $r $i+1]
        if {$target <= $a && $target >= $b} {
            set t [expr {$a == $b ? 0.0 : ($a - $target) / ($a - $b)}]
            return [expr {($i + $t) * $vgs_step}]
        }
    }
    return $vgs_max
}

# Every quantity at one VGS, from the two grid points around it.
proc tame::gmid::at_vgs {parts vgs} {
    variable vgs_step
    variable logq
    variable columns
    set n [llength [vgs_grid]]
    set i [expr {min($n - 2, max(0, int(floor($vgs / $vgs_step))))}]
    set t [expr {$vgs / $vgs_step - $i}]
    set p [dict create]
    foreach name [lrange $columns 4 end] {
        set islog [expr {$name in $logq}]
        set va 0.0; set vb 0.0
        foreach {w c} $parts {
            set vals [dict get $c $name]
            set a [lindex $vals $i]; set b [lindex $vals $i+1]
            if {$islog} { set a [expr {log(max($a, 1e-30))}]; set b [expr {log(max($b, 1e-30))}] }
            set va [expr {$va + $w * $a}]; set vb [expr {$vb + $w * $b}]
        }
        set v [expr {(1 - $t) * $va + $t * $vb}]
        if {$islog} { set v [expr {exp($v)}] }
        dict set p $name $v
    }
    return $p
}

# The lookup. Give one of -vgs V, -gmid 1/V or -id_w A/um; -vds (default 0.9)
# and -vsb (default 0) are magnitudes. Returns a dict of ratios per um of width:
#   vgs gm_id id_w gm_gds gm_w gds_w ft vdsat vth cgg_w cgs_w cgd_w gmb_gm
proc tame::gmid::lookup {dev corner temp l args} {
    variable wref
    variable vgs_max
    variable lookups
    incr lookups
    set o [dict merge {-vds 0.9 -vsb 0} $args]
    dict for {k v} $o {
        if {$k ni {-vgs -gmid -id_w -vds -vsb}} { tame::fail "lookup: unknown option '$k'" }
        if {![string is double -strict $v]} { tame::fail "lookup: $k '$v' is not a number" }
    }
    set what "$dev $corner ${temp}C L=$l"
    set parts [parts $dev $corner $temp $l [dict get $o -vsb] [dict get $o -vds]]
    set modes [lmap m {-vgs -gmid -id_w} {expr {[dict exists $o $m] ? $m : [continue]}}]
    if {[llength $modes] != 1} { tame::fail "lookup: give one of -vgs, -gmid or -id_w ($what)" }
    set x [dict get $o $modes]
    switch -- $modes {
        -vgs {
            if {$x < 0 || $x > $vgs_max} {
                tame::fail "VGS=$x V is outside the table range 0..$vgs_max V ($what)"
            }
            set vgs $x
        }
        -gmid { set vgs [vgs_for_gmid $parts $x $what] }
        -id_w { set vgs [vgs_for_idw $parts $x $what] }
    }
    set p [at_vgs $parts $vgs]
    dict with p {
        return [dict create vgs $vgs gm_id [expr {$gm / $id}] \
                    id_w [expr {$id / $wref}] gm_w [expr {$gm / $wref}] \
                    gds_w [expr {$gds / $wref}] gm_gds [expr {$gm / $gds}] \
                    ft [expr {$gm / (2 * acos(-1) * $cgg)}] vdsat $vdsat vth $vth \
                    cgg_w [expr {$cgg / $wref}] cgs_w [expr {$cgs / $wref}] \
                    cgd_w [expr {$cgd / $wref}] gmb_gm [expr {$gmb / $gm}]]
    }
}
