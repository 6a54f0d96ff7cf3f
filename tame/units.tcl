# SPICE numbers: the one parser and formatter for every caller (spec files,
# the specification table, CLI arguments, netlists).
namespace eval tame::units {
    # SPICE scale suffixes, as ngspice reads them. "meg" is mega and "m" is
    # milli, so 10MHz would be ten millihertz: unit words after a suffix are
    # refused rather than guessed at. No atto: "a" reads as amperes to a
    # designer (1A would be 1e-18).
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Parse a SPICE number: a plain decimal number with at most one scale suffix
# (2p, 10meg, 50u, 1.5e-3, 60). Anything after the number but a suffix (a
# unit word, %, a second suffix), and a value that is not a finite double
# (1e999), raise a TAME error naming the text.
proc tame::units::parse {text} {
    variable suffixes
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z%]*)$} $t -> num suf]} {
        tame::fail "cannot read number '$text'"
    }
    set scale 1.0
    if {$suf ne ""} {
        if {![dict exists $suffixes $suf]} { tame::fail "cannot read unit in '$text': [suffix_hint $suf]" }
        set scale [dict get $suffixes $suf]
    }
    # scan, not expr: expr reads a leading zero as octal (010 -> 8).
    set v [expr {[scan $num %g] * $scale}]
    if {abs($v) > 1.7976931348623157e308} { tame::fail "'$text' is too large to represent (not a finite number)" }
    if {$v == 0 && [regexp {[1-9]} [lindex [split $num e] 0]]} { tame::fail "'$text' is too small to represent (reads as 0)" }
    return $v
}

# What to say about letters after a number that are not one scale suffix.
proc tame::units::suffix_hint {suf} {
    variable suffixes
    set hint "a number takes at most one scale suffix ([join [dict keys $suffixes] { }]) and no unit"
    # 10MHz, 2mA: the suffix SPICE reads is milli, which is rarely what was meant
    if {[string match m* $suf] && ![string match meg* $suf]} { append hint "; m is milli, mega is meg" }
    return $hint
}

# Format a value with an engineering suffix for netlists and reports.
proc tame::units::format {value {digits 4}} {
    if {$value == 0} { return 0 }
    set a [expr {abs($value)}]
    foreach {suf val} {meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$a >= $val * 0.9999999} {
            return [::format %.${digits}g%s [expr {$value / $val}] $suf]
        }
    }
    return [::format %.${digits}g $value]
}
