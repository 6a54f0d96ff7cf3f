# The process kit: the one definition of corners, temperatures, the model
# library and the devices the tool characterises. Nothing of the kit is copied.
namespace eval tame::pdk {
    variable corners {tt ff ss sf fs}
    variable temps   {-20 27 80}
    # The combined library loads about three times faster than libs.tech/ngspice's.
    variable lib_rel sky130A/libs.tech/combined/sky130.lib.spice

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

# The line every deck starts its models with.
proc tame::pdk::lib_line {corner} {
    return ".lib [lib] [check_corner $corner]"
}
