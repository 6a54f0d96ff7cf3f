source [file join [file dirname [info script]] common.tcl]

test units-1 "SPICE suffixes read as SPICE reads them" -body {
    lmap t {2p 10meg 50u 1.5 1e-3 2pF 10MegHz 60deg 3k 4n 7f 0.5m 1G} {
        format %.6g [tame::units::parse $t]
    }
} -result {2e-12 1e+07 5e-05 1.5 0.001 2e-12 1e+07 60 3000 4e-09 7e-15 0.0005 1e+09}

test units-2 "unreadable numbers and units are errors naming the text" -body {
    lmap t {2q abc 1..2 {} 5xyz} {
        catch {tame::units::parse $t} m; set m
    }
} -result {{cannot read unit in '2q'} {cannot read number 'abc'} {cannot read number '1..2'} {cannot read number ''} {cannot read unit in '5xyz'}}

test units-3 "format round-trips through parse" -body {
    lmap v {2e-12 1e7 5e-5 3300 0.9} {
        expr {abs([tame::units::parse [tame::units::format $v]] / $v - 1) < 1e-3}
    }
} -result {1 1 1 1 1}

cleanupTests
