source [file join [file dirname [info script]] common.tcl]

test units-1 "SPICE suffixes read as SPICE reads them" -body {
    lmap t {2p 10meg 10MEG 50u 1.5 1e-3 3k 4n 7f 0.5m 1G 2t .5 2. +3 -4u 010} {
        format %.6g [tame::units::parse $t]
    }
} -result {2e-12 1e+07 1e+07 5e-05 1.5 0.001 3000 4e-09 7e-15 0.0005 1e+09 2e+12 0.5 2 3 -4e-06 10}

test units-2 "unreadable numbers and units are errors naming the text" -body {
    lmap t {2q abc 1..2 {} 5xyz} {
        catch {tame::units::parse $t} m; set m
    }
} -result {{cannot read unit in '2q': a number takes at most one scale suffix (t g meg k m u n p f) and no unit} {cannot read number 'abc'} {cannot read number '1..2'} {cannot read number ''} {cannot read unit in '5xyz': a number takes at most one scale suffix (t g meg k m u n p f) and no unit}}

# Strict (issue 12): 10MHz was read as ten millihertz and 1A as an
# attoampere. Any letters after the one suffix, a unit word, "a" and "%"
# are refused, each beside the spelling that is read.
test units-3 "a unit after the number is refused, its SPICE spelling read" -body {
    set out {}
    foreach {bad good} {10MHz 10meg 60dB 60 2pF 2p 1A 1 50uA 50u 0.5% 0.005 60deg 60 2pp 2p 1meg5 1.5meg} {
        lappend out [catch {tame::units::parse $bad}] [catch {tame::units::parse $good}]
    }
    lsort -unique $out
} -result {0 1}

test units-4 "mega and milli: the message says which is which" -body {
    catch {tame::units::parse 10MHz} m
    string match "*m is milli, mega is meg*" $m
} -result 1

test units-5 "a value that is not a finite double is refused; the largest finite ones are read" -body {
    set out {}
    foreach t {1e999 -1e999 1e305meg 1e-999} { lappend out [catch {tame::units::parse $t}] }
    foreach t {1e300 -1e300 1e302meg 1e-300} { lappend out [catch {tame::units::parse $t}] }
    set out
} -result {1 1 1 1 0 0 0 0}

test units-6 "format round-trips through parse" -body {
    lmap v {2e-12 1e7 5e-5 3300 0.9} {
        expr {abs([tame::units::parse [tame::units::format $v]] / $v - 1) < 1e-3}
    }
} -result {1 1 1 1 1}

# Every caller's inputs still read: the parameters of the project's
# netlists (W=2 L=0.5 m=4 ...) and the limits and conditions of the
# specification table (300u, 10meg, 0.05, 2p).
test units-7 "the project's netlists and the specification table still parse" -body {
    set bad {}
    foreach f [glob [file join $::root blocks * *.spice] [file join $::root tests cases * *.spice]] {
        foreach line [split [slurp $f] \n] {
            if {[string match {[*.]*} [string trim $line]]} continue
            foreach {- k v} [regexp -all -inline {\s(\w+)=(\S+)} $line] {
                if {[catch {tame::units::parse $v} m]} { lappend bad "[file tail $f]: $k=$v: $m" }
            }
        }
    }
    if {[catch {tame::check::table} m]} { lappend bad $m }
    join $bad \n
} -result {}

cleanupTests
