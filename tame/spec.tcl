# Spec files: one per amplifier, written by hand by a designer, read here.
# Format: one "key value" per line, '#' starts a comment, values in SPICE units
# (2p, 10meg, 50u). Every error names file, line and key in one line, and
# nothing is written by a caller when reading fails.
namespace eval tame::spec {
    # key -> {kind description}. kind: num (> 0), num0 (>= 0), or a list of words.
    variable keys {
        name         {word  "block name (blocks/NAME/)"}
        topology     {{miller folded_cascode} "amplifier topology"}
        input_pair   {{nmos pmos} "input pair device type"}
        config       {{noninverting follower regulator open} "feedback configuration in the loop"}
        supply       {num   "supply voltage (V)"}
        cload        {num   "load capacitance (F)"}
        gain_db      {num   "minimum DC open-loop gain (dB)"}
        gbw          {num   "minimum gain-bandwidth product (Hz)"}
        pm           {num   "minimum phase margin (deg)"}
        slew         {num   "minimum slew rate (V/s)"}
        swing_lo     {num0  "lowest output voltage the amplifier must reach (V)"}
        swing_hi     {num   "highest output voltage the amplifier must reach (V)"}
        icmr_lo      {num0  "lowest input common mode (V)"}
        icmr_hi      {num   "highest input common mode (V)"}
        imax         {num   "maximum supply current (A)"}
        ibias        {num   "bias current delivered to the ibias pin (A)"}
        gain_cl      {num   "closed-loop gain in its configuration (V/V)"}
        rfb          {num   "total R1 + R2 of the feedback divider of a noninverting configuration, a load on out (ohm)"}
        settle_time  {num   "settling time to settle_tol for a step (s)"}
        settle_tol   {num   "settling tolerance, fraction of the step"}
        step         {num   "step size for slew/settling (V)"}
        vout_dc      {num   "output DC operating point in the loop (V)"}
    }
    # Keys every spec must carry; the rest are optional.
    variable required {
        name topology input_pair config supply cload gain_db gbw pm slew
        swing_lo swing_hi icmr_lo icmr_hi imax ibias vout_dc
    }
}

# Read a spec file into a dict key -> value (numbers in SI), with the line of
# each key under the special key _lines, and the file under _file.
proc tame::spec::read {file} {
    variable keys
    variable required
    set text [text $file]
    set spec [dict create _file $file _lines {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> key raw]} {
            tame::fail "$file:$n: expected 'key value', got '$line'"
        }
        if {![dict exists $keys $key]} {
            tame::fail "$file:$n: unknown key '$key' (known: [lsort [dict keys $keys]])"
        }
        if {[dict exists $spec _lines $key]} {
            tame::fail "$file:$n: key '$key' given twice (first on line [dict get $spec _lines $key])"
        }
        dict set spec $key [value $file $n $key $raw]
        dict set spec _lines $key $n
    }
    foreach key $required {
        if {![dict exists $spec $key]} {
            tame::fail "$file: missing key '$key' ([lindex [dict get $keys $key] 1])"
        }
    }
    # a non-inverting block states its divider: the benches load the output
    # with it and the sizer counts its current
    if {[dict get $spec config] eq "noninverting"} {
        foreach key {gain_cl rfb} {
            if {![dict exists $spec $key]} {
                tame::fail "$file:[dict get $spec _lines config]: key '$key' is needed by config noninverting ([lindex [dict get $keys $key] 1])"
            }
        }
    }
    return $spec
}

# The text of a spec file; a folder, a missing or an unreadable file is one
# line naming the file as a spec file.
proc tame::spec::text {file} {
    if {[catch {tame::slurp $file} text opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "TAME"} { return -options $opts $text }
        tame::fail "$file: cannot read spec file: [regsub {^cannot read .*?: } $text {}]"
    }
    return $text
}

# One value of a spec file in SI, checked against the kind of its key.
proc tame::spec::value {file n key raw} {
    variable keys
    lassign [dict get $keys $key] kind
    switch -- $kind {
        word {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $raw]} {
                tame::fail "$file:$n: key '$key': '$raw' is not a plain name"
            }
            return $raw
        }
        num - num0 {
            if {[catch {tame::units::parse $raw} v]} {
                tame::fail "$file:$n: key '$key': $v"
            }
            if {$v < 0 || ($kind eq "num" && $v == 0)} {
                set must [expr {$kind eq "num" ? "positive" : "zero or positive"}]
                tame::fail "$file:$n: key '$key': value $raw must be $must"
            }
            return $v
        }
        default {
            if {$raw ni $kind} { tame::fail "$file:$n: key '$key': '$raw' is not one of: $kind" }
            return $raw
        }
    }
}

# The line a key came from, for error messages of later stages (sizer, checks).
proc tame::spec::where {spec key} {
    set file [dict get $spec _file]
    if {[dict exists $spec _lines $key]} { return "$file:[dict get $spec _lines $key]" }
    return $file
}

# An error about a key of a read spec: file:line: key 'k': message.
proc tame::spec::fail {spec key msg} {
    tame::fail "[where $spec $key]: key '$key': $msg"
}

# The rows of a table file (specs/table.tcl, specs/unmet.tcl): one Tcl list
# per line, '#' lines and blank lines skipped, each row a dict of the names
# in fields (optional trailing names in optional), with file and line. A
# malformed row is one line naming the file and line.
proc tame::spec::table_rows {file fields {optional {}}} {
    set rows {}
    set n 0
    foreach line [split [tame::slurp $file] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {![info complete $t] || [catch {llength $t} len]} {
            tame::fail "$file:$n: row is not a well-formed list (unbalanced braces or quotes)"
        }
        set lo [llength $fields]
        set hi [expr {$lo + [llength $optional]}]
        if {$len < $lo || $len > $hi} {
            set want [expr {$lo == $hi ? $lo : "$lo to $hi"}]
            tame::fail "$file:$n: row has $len fields, expected $want ($fields[expr {[llength $optional] ? " ?$optional?" : ""}])"
        }
        set r [dict create file $file line $n]
        foreach k $optional { dict set r $k {} }
        foreach k [concat $fields $optional] v $t { if {$k ne ""} { dict set r $k $v } }
        lappend rows $r
    }
    return $rows
}
