# SPICE numbers: the one parser and formatter for every caller (spec files,
# CLI arguments, netlists).
namespace eval tame::units {
    # SPICE scale suffixes, longest first so "meg" wins over "m".
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    # Unit words a designer may append after the suffix (2pF, 10MegHz, 50uA).
    variable words {hz ohm v a f s deg db % }
}

# Parse a SPICE number such as 2p, 10meg, 50uA, 1.5e-3, 60deg; raise a TAME
# error naming the text when it cannot be read.
proc tame::units::parse {text} {
    variable suffixes
    variable words
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z%]*)$} $t -> num rest]} {
        tame::fail "cannot read number '$text'"
    }
    set scale 1.0
    foreach {suf val} $suffixes {
        if {[string match $suf* $rest]} {
            # "f" alone could be femto or farad: SPICE reads it as femto; so do we.
            set scale $val
            set rest [string range $rest [string length $suf] end]
            break
        }
    }
    if {$rest ne "" && $rest ni $words} {
        tame::fail "cannot read unit in '$text'"
    }
    return [expr {$num * $scale}]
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
