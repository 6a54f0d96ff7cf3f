# tests/env.test -- the tool in a bare environment, as .ci/run, cron or a
# fresh login give it: `env -i` with PATH, PDK_ROOT and an empty HOME only, no
# LANG or LC_* (Tcl's system encoding is then Latin-1):
#   - the short check prints the brief's sentence, "0.35 µm" and "%/°C",
#     as UTF-8 bytes;
#   - the long form's reports are UTF-8;
#   - the files tclsh reads before that is set to UTF-8 are ASCII;
#   - PDK_ROOT pointing at a folder without the kit (build/tests/nokit) gives
#     one clean line and a non-zero exit, from make deps' check (mk/deps.sh)
#     and from the tool.
# Everything is written under build/tests/env.
source [file join [file dirname [info script]] common.tcl]

set out [file join $::scratch env]
file delete -force $out
file mkdir $out
set nokit [file join $::scratch nokit]
file delete -force $nokit
file mkdir $nokit

# Run a command under env -i with PDK_ROOT=pdk and an empty HOME of its own
# (TAME_JOBS, the core budget, passes through); stdout and stderr go to
# build/tests/env/NAME.out and .err.  Returns {exitcode stdout stderr}, the
# texts read as UTF-8 (common.tcl's tame_cli, in the bare environment).
proc bare {name pdk args} {
    set home [file join $::out home_$name]
    file mkdir $home
    set vars [list PATH=$::env(PATH) PDK_ROOT=$pdk HOME=$home]
    if {[info exists ::env(TAME_JOBS)]} { lappend vars TAME_JOBS=$::env(TAME_JOBS) }
    set o [file join $::out $name.out]
    set e [file join $::out $name.err]
    set code 0
    if {[catch {exec env -i {*}$vars {*}$args >$o 2>$e} msg opts]} {
        lassign [dict get $opts -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
    }
    return [list $code [slurp $o] [slurp $e]]
}

# The raw bytes of a file.  tame::slurp cannot tell UTF-8 from Latin-1 here:
# Tcl 8.6 decodes a stray Latin-1 byte such as \xb5 as the same character.
proc bytes {file} {
    set f [open $file rb]
    set b [read $f]
    close $f
    return $b
}

# Whether a file is UTF-8 throughout and holds each text as UTF-8 bytes.
proc utf8_with {file args} {
    set b [bytes $file]
    if {[encoding convertto utf-8 [encoding convertfrom utf-8 $b]] ne $b} { return "not UTF-8: $file" }
    foreach t $args {
        if {[string first [encoding convertto utf-8 $t] $b] < 0} { return "'$t' not in $file as UTF-8" }
    }
    return ok
}

# the brief's sentence, and the two signs it and the reports carry
set sentence "The published 0.35 \u00b5m results ("
set signs [list "0.35 \u00b5m" "%/\u00b0C"]
set check [list tclsh [file join $::root bin tame] check -blockroot [file join $::root tests cases] \
    -specroot [file join $::root tests cases] -blocks amp_example -mc 0 -points tt/27]

test env-short "short check under env -i: exit 0, the brief's sentence with 0.35 \u00b5m and \u00b0 as UTF-8 bytes" -body {
    lassign [bare short $::env(PDK_ROOT) {*}$check] code o
    list $code [string match "*for comparison only, from docs/refs/brief.md: $sentence*" $o] \
        [utf8_with [file join $out short.out] $sentence {*}$signs]
} -result {0 1 ok}

test env-long "long form under env -i: its reports are UTF-8, the compensator's with 0.35 \u00b5m and %/\u00b0C" -body {
    set rep [file join $out report]
    file delete -force $rep
    lassign [bare long $::env(PDK_ROOT) {*}$check -long -report $rep] code o e
    # a long form of amp_example alone does not measure the compensator, so
    # it leaves the compensator's report alone (tests/check.test check-7);
    # that report's writer runs under env -i on its own, with the rows a
    # check gives when nothing measured them (the text is the same)
    set script [file join $out comp_report.tcl]
    tame::write_atomic $script [join [list \
        "lappend auto_path [list [file join $::root tame]]" "package require tame" \
        "set res \[tame::check::report \[tame::check::table\] {} {} {} {} {not measured here} {{tt 27}} 0 1 1\]" \
        "dict set res wall 0.0" "dict set res analysis 0.0" \
        "tame::check::write_comp_report [list $rep] \$res"] \n]\n
    lassign [bare comp_report $::env(PDK_ROOT) tclsh $script] ccode co ce
    # exit 1 is the long form counting the compensator's NOT RUN rows
    list [expr {$code in {0 1} && [string first "internal error" $e] < 0}] \
        [utf8_with [file join $rep amp_example.md]] $ccode [utf8_with [file join $rep compensator.md] {*}$signs] \
        [string match "*reports: $rep/NAME.md*" $o]
} -result {1 ok 0 ok 1}

# tclsh reads the script it is given, and what that script sources before
# tame has set the system encoding to UTF-8, in the system encoding: Latin-1
# under env -i, where a "\u00b0" written as the sign itself no longer matches.
# Those files are the test files, bin/tame, tame/tame.tcl, tame/pkgIndex.tcl
# and the scripts run on their own (cells/, analysis/).
test env-ascii "files read before UTF-8 is set hold no non-ASCII character outside comments (write \\u00b0)" -body {
    set files [list [file join $::root bin tame] [file join $::root tame tame.tcl] [file join $::root tame pkgIndex.tcl]]
    foreach {dir pat} {tests *.test tests *.tcl cells *.tcl analysis *.tcl} {
        lappend files {*}[glob -nocomplain -directory [file join $::root $dir] $pat]
    }
    set bad {}
    foreach f [lsort $files] {
        set n 0
        foreach line [split [slurp $f] \n] {
            incr n
            if {![regexp {^\s*#} $line] && [regexp {[^\x00-\x7f]} $line]} {
                lappend bad [string range $f [string length $::root/] end]:$n
            }
        }
    }
    set bad
} -result {}

test env-nokit-deps "make deps' check with PDK_ROOT at a folder without the kit: one line naming it, exit 1" -body {
    set r [bare nokit_deps $nokit bash [file join $::root mk deps.sh]]
    list [one_line_error $r] [lindex $r 1] [string match "make deps: missing: the kit: *$nokit/sky130A*" [lindex $r 2]]
} -result {1 {} 1}

test env-nokit-tool "tame info lib with PDK_ROOT at a folder without the kit: one line naming it, exit 1" -body {
    set r [bare nokit_tool $nokit tclsh [file join $::root bin tame] info lib]
    list [one_line_error $r] [lindex $r 1] [string match "*$nokit/sky130A*" [lindex $r 2]]
} -result {1 {} 1}

cleanupTests
