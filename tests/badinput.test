# tests/badinput.test: bad input (issue 12, item 5). Each kind of bad input
# is refused with exactly one line on stderr that names the file, line and
# key (or the option, or the path), exit code 1, no Tcl trace, and nothing
# written; beside each, its nearest good neighbour is accepted. A good
# neighbour whose command would simulate is given to the command's parsing
# proc instead, so that every test here takes seconds.
source [file join [file dirname [info script]] common.tcl]
# Sourced, bin/tame only defines its procs (cli::check_options ...).
source [file join $::root bin tame]

set out [file join $::scratch badinput]
file delete -force $out
file mkdir $out
set cases [file join $::root tests cases]
set badspecs [file join $cases badspecs]
set ref_spec [file join $::root specs ref_amp.spec]

# "" when res ({code stdout stderr} of tame_cli) is a refusal as wanted: one
# line, exit 1, no trace, holding each text of args; else what is wrong.
proc refused {res args} {
    if {![one_line_error $res]} { return "not a one-line error: $res" }
    foreach w $args {
        if {[string first $w [lindex $res 2]] < 0} { return "'[string trim [lindex $res 2]]' lacks '$w'" }
    }
    return ""
}

# "" when res is an accepted run: exit 0, nothing on stderr.
proc accepted {res} {
    lassign $res code - err
    if {$code != 0 || $err ne ""} { return "refused: $res" }
    return ""
}

# The files directly in dir, hidden ones (a probe, a temporary) included.
proc files_in {dir} {
    lsort [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $dir * .*] {^\.\.?$}]
}

# ---------------------------------------------------------------- spec values

# A malformed spec of tests/cases/badspecs that carries "# good: VALUE": the
# value of the key its "# expect:" line names is bad, VALUE is the nearest
# good one. Returns key, line (of the key), bad, good.
proc fixture {file} {
    set lines [split [slurp $file] \n]
    regexp {^# expect: key '(\w+)'} [lsearch -inline -regexp $lines {^# expect: }] -> key
    regexp {^# good: (\S+)} [lsearch -inline -regexp $lines {^# good: }] -> good
    set i [lsearch -regexp $lines "^$key\\s"]
    return [dict create key $key line [expr {$i + 1}] bad [lindex [lindex $lines $i] 1] good $good]
}

# The fixture with the good value in place of the bad one, under dir with
# the same file name (the spec's name key must match it).
proc good_copy {file dir} {
    set f [fixture $file]
    set lines [split [slurp $file] \n]
    lset lines [dict get $f line]-1 "[dict get $f key] [dict get $f good]"
    set copy [file join $dir [file tail $file]]
    tame::write_atomic $copy [join $lines \n]
    return $copy
}

set fixtures [lmap f [lsort [glob -directory $badspecs *.spec]] {
    expr {[regexp -line {^# good: } [slurp $f]] ? $f : [continue]}
}]

test badinput-spec-kinds {the fixtures cover every kind of bad spec value of issue 12} -body {
    set have [lmap f $fixtures {dict get [fixture $f] bad}]
    lmap v {10MHz 60dB 2pF 1A 0.5% 1e999 fast 2pp} { expr {$v in $have ? [continue] : $v} }
} -result {}

foreach file $fixtures {
    set name [file rootname [file tail $file]]
    test badinput-spec-$name "$name: refused in one line naming file:line: key, nothing written; the good value is read" -body {
        set f [fixture $file]
        set dir [file join $out $name]
        set where "[file tail $file]:[dict get $f line]: key '[dict get $f key]':"
        set spec [tame::spec::read [good_copy $file [file join $out good]]]
        list [refused [tame_cli size $file -o $dir] $where "'[dict get $f bad]'"] [file exists $dir] \
             [expr {[dict get $spec [dict get $f key]] == [tame::units::parse [dict get $f good]]}]
    } -result {{} 0 1}
}

# ---------------------------------------------------------------- spec files

test badinput-specfile {a spec file that is a folder, missing or unreadable: one line naming it, nothing written; a readable one sizes} -body {
    set folder [file join $out folder.spec]
    file mkdir $folder
    # a link to itself: nobody can open it, root included (chmod 000 would
    # not stop root)
    set loop [file join $out loop.spec]
    file delete $loop
    exec ln -s loop.spec $loop
    set res {}
    foreach {f why} [list $folder "it is a folder" [file join $out missing.spec] "no such file" \
                         $loop "too many levels of symbolic links"] {
        set dir [file join $out specfile_bad]
        lappend res [refused [tame_cli size $f -o $dir] "$f: cannot read spec file: $why"] [file exists $dir]
    }
    set dir [file join $out specfile_good]
    lappend res [accepted [tame_cli size $ref_spec -o $dir]] [files_in $dir]
} -result {{} 0 {} 0 {} 0 {} {ref_amp.plan ref_amp.spice sizing.md}}

# ---------------------------------------------------------------- output paths

test badinput-size-out {tame size: an output folder that cannot be written is one line naming the path, and no file of the set is written} -body {
    set res {}
    # a folder that cannot be made, and one that exists but takes no file
    lappend res [refused [tame_cli size $ref_spec -o /proc/nope] "cannot write /proc/nope/ref_amp.spice"]
    lappend res [refused [tame_cli size $ref_spec -o /proc] "cannot write /proc/ref_amp.spice"]
    # a folder where NAME.plan goes: NAME.spice, written before it, is not
    # written either
    set dir [file join $out plan_is_folder]
    file mkdir [file join $dir ref_amp.plan]
    lappend res [refused [tame_cli size $ref_spec -o $dir] "cannot write $dir/ref_amp.plan: it is a folder"] [files_in $dir]
    # a file where the folder goes
    set file [file join $out plain_file]
    tame::write_atomic $file x
    lappend res [refused [tame_cli size $ref_spec -o $file] "cannot write $file/ref_amp.spice"] [slurp $file]
    set dir [file join $out size_good]
    lappend res [accepted [tame_cli size $ref_spec -o $dir]] [files_in $dir]
} -result {{} {} {} ref_amp.plan {} x {} {ref_amp.plan ref_amp.spice sizing.md}}

test badinput-comp-out {tame comp: an output file that cannot be written is one line naming it; a writable one is written} -body {
    set dir [file join $out comp_folder]
    file mkdir $dir
    set good [file join $out comp_good compensator.spice]
    list [refused [tame_cli comp -o /proc/x] "cannot write /proc/x:"] \
         [refused [tame_cli comp -o $dir] "cannot write $dir: it is a folder"] [files_in $dir] \
         [accepted [tame_cli comp -o $good]] [file exists $good]
} -result {{} {} {} {} 1}

# ---------------------------------------------------------------- options

test badinput-check-blocks {tame check: an unknown block is one line naming -blocks and the name; known ones are taken} -body {
    set o [cli::check_options [list -blocks {amp_example compensator} -blockroot $cases -specroot $cases]]
    list [refused [tame_cli check -blocks nosuch] "-blocks: unknown block 'nosuch'"] \
         [refused [tame_cli check -blocks "ref_amp \{x"] "-blocks"] \
         [dict get $o -blocks] [dict get [cli::check_options {-blocks ref_amp}] -blocks]
} -result {{} {} {amp_example compensator} ref_amp}

test badinput-check-dies {tame check: zero or negative dies are one line naming -dies; one die is taken, and -mc 0 runs no Monte Carlo} -body {
    list [refused [tame_cli check -dies 0] "-dies '0'"] [refused [tame_cli check -dies -3] "-dies '-3'"] \
         [refused [tame_cli check -dies 1e3] "-dies '1e3'"] \
         [refused [tame_cli check -mc 0 -dies 3] "-dies 3 and -mc 0"] [refused [tame_cli check -mc 2] "-mc '2'"] \
         [dict get [cli::check_options {-dies 1}] -dies] [dict get [cli::check_options {-mc 0}] -dies]
} -result {{} {} {} {} {} 1 0}

test badinput-check-seed {tame check: a seed that is no whole number is one line naming -seed; a negative one is taken, 010 as ten} -body {
    list [refused [tame_cli check -seed x] "-seed 'x'"] [refused [tame_cli check -seed 1.5] "-seed '1.5'"] \
         [dict get [cli::check_options {-seed -7}] -seed] [dict get [cli::check_options {-seed 010}] -seed]
} -result {{} {} -7 10}

test badinput-comp-options {tame comp: -dies, -figures and -long out of range are one line naming the option, nothing written} -body {
    set f [file join $out comp_opts compensator.spice]
    set res {}
    foreach {opt bad} {-dies 0 -dies -2 -figures 2 -long yes} {
        lappend res [refused [tame_cli comp -o $f $opt $bad] "$opt '$bad'"]
    }
    lappend res [file exists $f]
    # the good neighbours; -figures 0 writes the netlist only, no simulation
    lappend res [accepted [tame_cli comp -o $f -dies 1 -long 1 -figures 0]] [file exists $f]
} -result {{} {} {} {} 0 {} 1}

test badinput-mc-options {tame mc: -dies, -seed, -d2d and -mm out of range are one line naming the option; good values are taken} -body {
    set bd [file join $::root blocks ref_amp]
    set res {}
    foreach {opt bad} {-dies 0 -dies -1 -seed 1.5 -d2d 3 -mm no} {
        lappend res [refused [tame_cli mc $bd $opt $bad] "$opt '$bad'"]
    }
    lappend res [refused [tame_cli mc -devices -dies 0] "-dies '0'"]
    set o [cli::mc_options [list $bd -dies 1 -seed -3 -d2d 0 -mm 1]]
    lappend res [dict get $o -dies] [dict get $o -seed] [dict get $o -d2d] \
        [dict get [cli::mc_options {-devices -dies 1}] -dies]
} -result {{} {} {} {} {} {} 1 -3 0 1}

test badinput-size-sim {tame size: -sim other than 0 or 1 is one line naming it, nothing written; -sim 0 sizes} -body {
    set dir [file join $out sim_opt]
    list [refused [tame_cli size $ref_spec -o $dir -sim 2] "-sim '2'"] [file exists $dir] \
         [accepted [tame_cli size $ref_spec -o $dir -sim 0]] [file exists $dir]
} -result {{} 0 {} 1}

test badinput-lookup {tame lookup: an unreadable, infinite or unit-bearing number is one line naming the option or L; SPICE numbers are read} -body {
    set res {}
    foreach {args name} {
        {1 -gmid 1e999} -gmid   {1 -vgs abc} -vgs   {1 -gmid 12 -vds 0.9V} -vds
        {1 -gmid 12 -vsb x} -vsb   {inf -gmid 12} L   {1e999 -gmid 12} L
    } {
        lappend res [refused [tame_cli lookup nfet_01v8 tt 27 {*}$args] "$name:"]
    }
    lappend res [accepted [tame_cli lookup nfet_01v8 tt 27 1 -gmid 12 -vds 900m -vsb 0]] \
        [cli::value L num 0.5] [cli::value -vds num 900m]
} -result {{} {} {} {} {} {} {} 0.5 0.9}

cleanupTests
