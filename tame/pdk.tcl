# The process kit: the one definition of corners, temperatures, the model
# library and the devices the tool characterises. Nothing of the kit is copied.
namespace eval tame::pdk {
    variable corners {tt ff ss sf fs}
    variable temps   {-20 27 80}
    # The combined library loads about three times faster than libs.tech/ngspice's.
    variable lib_rel sky130A/libs.tech/combined/sky130.lib.spice
    # kit library -> section -> its one-section copy (tame::pdk::section_lib)
    variable section_cache {}

    # Devices of the tables. kind n/p sets the sweep polarity; the hvt pfet is
    # the standard cells' pfet, so the well-bias replica must be sized from it.
    variable devices {
        nfet_01v8     {kind n lmin 0.15 model sky130_fd_pr__nfet_01v8}
        pfet_01v8     {kind p lmin 0.15 model sky130_fd_pr__pfet_01v8}
        nfet_01v8_lvt {kind n lmin 0.15 model sky130_fd_pr__nfet_01v8_lvt}
        pfet_01v8_hvt {kind p lmin 0.15 model sky130_fd_pr__pfet_01v8_hvt}
    }
    # Bin limits of all four models (measured: W >= 0.42 um, L <= 20 um).
    variable wmin 0.42
    variable lmax 20.0
}

proc tame::pdk::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        tame::fail "PDK_ROOT is not set (expected the directory holding sky130A)"
    }
    return $::env(PDK_ROOT)
}

proc tame::pdk::lib {} {
    variable lib_rel
    set lib [file join [root] $lib_rel]
    if {![file readable $lib]} { tame::fail "model library not found: $lib" }
    return $lib
}

proc tame::pdk::corners {} { variable corners; return $corners }
proc tame::pdk::temps {} { variable temps; return $temps }
proc tame::pdk::device_names {} { variable devices; return [dict keys $devices] }

proc tame::pdk::check_corner {corner} {
    variable corners
    if {$corner ni $corners} { tame::fail "unknown corner '$corner' (one of: $corners)" }
    return $corner
}

proc tame::pdk::check_temp {temp} {
    variable temps
    if {![string is double -strict $temp] || [lsearch -real $temps $temp] < 0} {
        tame::fail "temperature '$temp' is not a table temperature (one of: $temps degC)"
    }
    return $temp
}

# A device's record: kind, lmin, model. Unknown names are a user error.
proc tame::pdk::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        tame::fail "unknown device '$name' (one of: [dict keys $devices])"
    }
    return [dict get $devices $name]
}

proc tame::pdk::check_length {name l} {
    variable lmax
    set lmin [dict get [device $name] lmin]
    if {![string is double -strict $l] || $l < $lmin - 1e-9 || $l > $lmax} {
        tame::fail "length L=$l um is out of the bin of $name ($lmin..$lmax um)"
    }
    return $l
}

# The line every deck starts its models with: the kit's section CORNER, or
# with mm CORNER_mm (the same with mismatch on), read from a copy of that one
# section (tame::pdk::section_lib).
proc tame::pdk::lib_line {corner {mm 0}} {
    set sec [check_corner $corner][expr {$mm ? "_mm" : ""}]
    return ".lib [section_lib $sec] $sec"
}

# A library file holding the kit's section sec alone, its includes by
# absolute path to the kit's own files: build/models/sky130_SEC.lib.spice,
# written at run time when its text differs from what is there (concurrent
# runs share it), never committed. Why: ngspice reads every section of a
# library file, with everything each includes, whichever one a deck asks for;
# the kit's file holds 19 sections, each including the 2 MB of FET models,
# and a deck took 8.0 s to load its models from it against 0.3 s from the one
# section, with the same currents to every digit (tests/ngspice.test).
# Returns its path.
proc tame::pdk::section_lib {sec} {
    variable section_cache
    set kitlib [lib]
    if {[dict exists $section_cache $kitlib $sec]} { return [dict get $section_cache $kitlib $sec] }
    set kitdir [file dirname $kitlib]
    set t "* Derived at run time by tame/pdk.tcl: section $sec of $kitlib, its\n"
    append t "* includes by absolute path. Generated: never edit, never commit.\n.lib $sec\n"
    foreach line [section_lines $kitlib $sec] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)(.*)$} $line -> pre rel post]} {
            set line "$pre[file join $kitdir $rel]$post"
        } elseif {[regexp -nocase {^\s*\.lib\M} $line]} {
            tame::fail "$kitlib: section $sec holds a .lib line ('$line'), which its copy cannot resolve"
        }
        append t "$line\n"
    }
    append t ".endl $sec\n"
    set f [tame::path build models sky130_$sec.lib.spice]
    tame::write_if_changed $f $t
    dict set section_cache $kitlib $sec $f
    return $f
}

# The lines of one .lib section of a library file (between `.lib sec` and
# its `.endl`).
proc tame::pdk::section_lines {libfile sec} {
    set in 0
    set out {}
    foreach line [split [tame::slurp $libfile] \n] {
        if {!$in && [regexp -nocase "^\\s*\\.lib\\s+$sec\\s*\$" $line]} { set in 1; continue }
        if {$in && [regexp -nocase "^\\s*\\.endl\\M" $line]} { return $out }
        if {$in} { lappend out $line }
    }
    tame::fail "$libfile: no section .lib $sec"
}
