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
            lappend decks [sweep_deck $corner $temp $builddir]
            lappend jobs $corner $temp
        }
    }
    tame::ngspice::run $decks -label "gm/ID sweeps"
    foreach {corner temp} $jobs { assemble $corner $temp $builddir }
    return [llength $decks]
}

# ---------------------------------------------------------------- loading

# Load one table into cache: key "l vsb vds" -> dict column -> list over VGS.
# A table that is truncated, has a wrong header or a short row is rejected.
proc tame::gmid::load {dev corner temp} {
    variable cache
    variable columns
    variable lengths
    variable vsb_grid
    variable vds_grid
    tame::pdk::device $dev
    tame::pdk::check_corner $corner
    tame::pdk::check_temp $temp
    set key $dev/$corner/$temp
    if {[info exists cache($key)]} { return $cache($key) }
    set file [table_file $dev $corner $temp]
    if {![file readable $file]} {
        tame::fail "gm/ID table missing: $file (run 'make tables')"
    }
    set f [open $file]; set text [read $f]; close $f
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
    set cache($key) $curves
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

# The curve (quantities over the VGS grid) at any L, VSB, VDS inside the grid,
# blended from the neighbouring swept curves.
proc tame::gmid::curve {dev corner temp l vsb vds} {
    variable lengths
    variable vsb_grid
    variable vds_grid
    variable logq
    variable columns
    tame::pdk::check_length $dev $l
    set curves [load $dev $corner $temp]
    set lmin [dict get [tame::pdk::device $dev] lmin]
    set lgrid [lmap x $lengths {expr {$x < $lmin ? [continue] : $x}}]
    set parts {}
    foreach {la wa} [bracket $lgrid $l L log] {
        foreach {ba wb} [bracket_cubic $vsb_grid $vsb VSB] {
            foreach {da wd} [bracket_cubic $vds_grid $vds VDS] {
                set w [expr {$wa * $wb * $wd}]
                if {$w != 0} { lappend parts $w [list [expr {double($la)}] [expr {double($ba)}] [expr {double($da)}]] }
            }
        }
    }
    set out [dict create]
    foreach name [lrange $columns 3 end] {
        set islog [expr {$name in $logq}]
        set acc {}
        foreach {w k} $parts {
            set vals [dict get $curves $k $name]
            if {$islog} {
                set vals [lmap v $vals {expr {log(max($v, 1e-30))}}]
            }
            if {![llength $acc]} {
                set acc [lmap v $vals {expr {$w * $v}}]
            } else {
                set acc [lmap a $acc v $vals {expr {$a + $w * $v}}]
            }
        }
        if {$islog} { set acc [lmap v $acc {expr {exp($v)}}] }
        dict set out $name $acc
    }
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

# Value of every quantity at VGS on a curve (log interpolation for the
# exponential ones).
proc tame::gmid::at_vgs {curve vgs} {
    variable vgs_step
    variable logq
    set grid [vgs_grid]
    set n [llength $grid]
    set x [expr {$vgs / $vgs_step}]
    set i [expr {min($n - 2, max(0, int(floor($x))))}]
    set t [expr {$x - $i}]
    set p [dict create]
    dict for {name vals} $curve {
        set a [lindex $vals $i]
        set b [lindex $vals $i+1]
        if {$name in $logq} {
            dict set p $name [expr {exp((1 - $t) * log(max($a, 1e-30)) + $t * log(max($b, 1e-30)))}]
        } else {
            dict set p $name [expr {(1 - $t) * $a + $t * $b}]
        }
    }
    return $p
}

# VGS at which the curve reaches a gm/ID, on the branch above the weak-
# inversion plateau where gm/ID falls monotonically with VGS.
proc tame::gmid::vgs_for_gmid {curve target what} {
    set grid [vgs_grid]
    set r [lmap g [dict get $curve gm] i [dict get $curve id] {expr {$g / max($i, 1e-30)}}]
    # Start at the plateau's peak; below it leakage, not the channel, sets gm/ID.
    set peak 0
    set n [llength $r]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $r $i] > [lindex $r $peak]} { set peak $i }
    }
    set top [lindex $r $peak]
    set bottom [lindex $r end]
    if {$target > $top || $target < $bottom} {
        tame::fail [format "gm/ID=%.3g is not reachable for %s (table holds %.3g..%.3g 1/V)" \
                        $target $what $bottom $top]
    }
    for {set i $peak} {$i < $n - 1} {incr i} {
        set a [lindex $r $i]
        set b [lindex $r $i+1]
        if {$target <= $a && $target >= $b} {
            set t [expr {$a == $b ? 0.0 : ($a - $target) / ($a - $b)}]
            return [expr {[lindex $grid $i] + $t * ([lindex $grid $i+1] - [lindex $grid $i])}]
        }
    }
    return [lindex $grid end]
}

# The lookup. Give -vgs or -gmid; -vds (default 0.9) and -vsb (default 0) are
# magnitudes. Returns a dict of ratios per unit width (W in um):
#   vgs gm_id id_w gm_gds gm_w gds_w ft vdsat vth cgg_w cgs_w cgd_w gmb_gm
proc tame::gmid::lookup {dev corner temp l args} {
    variable wref
    variable vgs_max
    set o [dict merge {-vds 0.9 -vsb 0} $args]
    foreach k [dict keys $o] {
        if {$k ni {-vgs -gmid -vds -vsb}} { tame::fail "lookup: unknown option '$k'" }
    }
    foreach k [dict keys $o] {
        if {![string is double -strict [dict get $o $k]]} {
            tame::fail "lookup: $k '[dict get $o $k]' is not a number"
        }
    }
    set what "$dev $corner ${temp}C L=$l"
    set c [curve $dev $corner $temp $l [dict get $o -vsb] [dict get $o -vds]]
    if {[dict exists $o -gmid]} {
        set vgs [vgs_for_gmid $c [dict get $o -gmid] $what]
    } elseif {[dict exists $o -vgs]} {
        set vgs [dict get $o -vgs]
        if {$vgs < 0 || $vgs > $vgs_max} {
            tame::fail "VGS=$vgs V is outside the table range 0..$vgs_max V ($what)"
        }
    } else {
        tame::fail "lookup: give -vgs or -gmid ($what)"
    }
    set p [at_vgs $c $vgs]
    dict with p {
        return [dict create vgs $vgs gm_id [expr {$gm / $id}] \
                    id_w [expr {$id / $wref}] gm_w [expr {$gm / $wref}] \
                    gds_w [expr {$gds / $wref}] gm_gds [expr {$gm / $gds}] \
                    ft [expr {$gm / (2 * acos(-1) * $cgg)}] vdsat $vdsat vth $vth \
                    cgg_w [expr {$cgg / $wref}] cgs_w [expr {$cgs / $wref}] \
                    cgd_w [expr {$cgd / $wref}] gmb_gm [expr {$gmb / $gm}]]
    }
}
