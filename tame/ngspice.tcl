# The one ngspice runner: every deck the tool writes goes through here. Decks
# run as a pool of batch processes, one per core, each in a run folder of its
# own beside it; each leaves a .log beside it. Any error, non-convergence,
# missing model bin or failed measurement becomes a TAME error that names the
# deck, never a silently missing number.
namespace eval tame::ngspice {
    variable running 0
    variable failures {}
    # Counts the tests hold instead of wall time, which a loaded machine
    # breaks: decks started since the package loaded (the sizer starts none),
    # and the most decks alive at once in the last run (never above -jobs).
    variable started 0
    variable peak 0
    # Files the kit's models drop in the working directory (BSIM4 parameter
    # checks: bsim4v5.out). They stay in the deck's run folder; any other file
    # a deck writes there is a relative output and goes beside the deck.
    variable side_files {bsim*.out}
    # Every deck the tool writes ends its .control with this line, so a run that
    # died part-way (killed, crashed) is told from one that finished.
    variable sentinel "tame-deck-complete"
    # Lines that mean a figure cannot be trusted, with the reason reported,
    # most specific first.
    variable fatal_patterns {
        {could not find a valid modelname}  {device out of its model bins}
        {out of interval}                   {a measurement fell outside the data}
        { failed!}                          {a measurement failed}
        {Timestep too small}                {transient did not converge}
        {iteration limit reached}           {operating point did not converge}
        {simulation(s) aborted}             {analysis aborted}
        {singular matrix}                   {singular matrix}
        {^Error}                            {ngspice error}
        {^ERROR}                            {ngspice error}
        {Fatal error}                       {ngspice fatal error}
        {unknown subckt}                    {unknown subcircuit}
        {Unable to find definition}         {unknown model or subcircuit}
    }
    # A singular matrix met while ngspice is still stepping towards an
    # operating point (gmin or source stepping with the supplies scaled down,
    # where a bias leg is briefly unpowered) is not a result: ngspice goes on
    # to its next method. It is forgiven only when the very next outcome of
    # that same operating-point search, past nothing but its own Note/Warning
    # lines, is a success. Any other singular matrix stays fatal.
    variable op_success {{stepping completed} {op finished successfully}}
}

# 1 when the op-search warning at index i is followed, within the same search,
# by a success line.
proc tame::ngspice::op_recovered {lines i} {
    variable op_success
    foreach line [lrange $lines [expr {$i + 1}] end] {
        set t [string trim $line]
        foreach ok $op_success {
            if {[string first $ok $t] >= 0} { return 1 }
        }
        if {$t ne "" && ![regexp {^(Note|Warning):} $t]} { return 0 }
    }
    return 0
}

proc tame::ngspice::cores {} {
    if {[info exists ::env(TAME_JOBS)] && [string is integer -strict $::env(TAME_JOBS)]} {
        return [expr {max(1, $::env(TAME_JOBS))}]
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}

proc tame::ngspice::log_of {deck} { return [file rootname $deck].log }

# The .control footer every deck writer appends.
# rusage leaves ngspice's own times in the log, the floor the flow's wall
# time is held against (tests/bench-tables.sh).
proc tame::ngspice::footer {} {
    variable sentinel
    return "rusage everything\necho $sentinel\n"
}

# ngspice's own elapsed and analysis seconds from a finished log.
proc tame::ngspice::log_times {logfile} {
    set text [tame::slurp $logfile]
    set el 0.0; set an 0.0
    regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> el
    foreach {- a} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
        set an [expr {$an + $a}]
    }
    return [list $el $an]
}

# Return "" when a finished log is clean, else a one-line reason.
proc tame::ngspice::log_problem {logtext status} {
    variable fatal_patterns
    variable sentinel
    # Patterns in order, most specific first, so the reason names the cause.
    set lines [split $logtext \n]
    foreach {pat why} $fatal_patterns {
        set i -1
        foreach line $lines {
            incr i
            if {[string index $pat 0] eq "^"} {
                set hit [string match "[string range $pat 1 end]*" [string trimleft $line]]
            } else {
                set hit [expr {[string first $pat $line] >= 0}]
            }
            if {$hit && $pat eq "singular matrix" && [op_recovered $lines $i]} {
                continue
            }
            if {$hit} { return "$why: [string trim $line]" }
        }
    }
    if {$status != 0} { return "ngspice exited with status $status" }
    if {[string first $sentinel $logtext] < 0} {
        return "run ended before its last command"
    }
    return ""
}

# A deck's run folder: DECKDIR/run_NAME, its own even when decks share a
# folder (the compensator's 14), so that parallel decks never write the kit's
# side files over each other.
proc tame::ngspice::run_dir {deck} {
    return [file join [file dirname $deck] run_[file rootname [file tail $deck]]]
}

# ngspice's start-up file for every deck. ngspice runs its device loads on
# OpenMP threads, two by default, set from its own num_threads variable: it
# ignores OMP_NUM_THREADS (measured, ngspice 45: OMP_NUM_THREADS=1 still runs
# two threads). The pool already runs one deck per core, so a second thread
# per deck only oversubscribes the cores; one thread each. ngspice reads
# ./.spiceinit instead of ~/.spiceinit, so the user's own is sourced first.
proc tame::ngspice::spiceinit {} {
    set t "* written by tame/ngspice.tcl for this deck's run\n"
    if {[info exists ::env(HOME)] && [file readable [file join $::env(HOME) .spiceinit]]} {
        append t "source [file join $::env(HOME) .spiceinit]\n"
    }
    append t "set num_threads=1\n"
    return $t
}

# Make a deck's run folder afresh (nothing left from an earlier run) with its
# start-up file; returns the folder.
proc tame::ngspice::fresh_run_dir {deck} {
    set dir [run_dir $deck]
    file delete -force $dir
    file mkdir $dir
    tame::write_atomic [file join $dir .spiceinit] [spiceinit]
    return $dir
}

# Move what a finished deck wrote by a relative path (wrdata x.dat, print
# ... >> x.res) from its run folder to the deck's folder, where it landed
# before decks had run folders and where its reader looks. .include and .lib
# paths need nothing: ngspice resolves them against the deck's own folder.
proc tame::ngspice::hand_over {deck} {
    variable side_files
    foreach f [glob -nocomplain -types f -directory [run_dir $deck] *] {
        set name [file tail $f]
        set side 0
        foreach p $side_files { if {[string match $p $name]} { set side 1 } }
        if {!$side} { file rename -force $f [file join [file dirname $deck] $name] }
    }
}

proc tame::ngspice::start {deck} {
    variable running
    variable started
    variable peak
    set log [log_of $deck]
    set deck [file normalize $deck]
    # ngspice runs its device loads on OpenMP threads that spin while they
    # wait. With one deck per core, the spinning threads of one deck steal
    # the core of another: two gm/ID sweeps sharing two cores took 122 s
    # each against 13 s with passive waiting (measured, this machine;
    # docs/hand-analysis.md section 12). One thread per deck (spiceinit)
    # leaves no worker to spin; passive waiting stays for a deck that sets
    # num_threads in its own .control. A caller's own setting wins.
    if {![info exists ::env(OMP_WAIT_POLICY)]} { set ::env(OMP_WAIT_POLICY) PASSIVE }
    # OMP_NUM_THREADS alone does not do it: ngspice 45 takes its thread count
    # from its own num_threads variable (2), which the run folder's
    # .spiceinit sets to 1 (tests/ngspice.test ngspice-12 counts the
    # threads). It is set all the same, for any OpenMP code the models load.
    set ::env(OMP_NUM_THREADS) 1
    set cmd [list ngspice -b $deck 2>@1]
    # Run in the deck's own run folder: the models drop side files
    # (bsim4v5.out) in the working directory; they belong in build/, not in
    # the repository, and not in a folder that parallel decks share.
    set here [pwd]
    cd [fresh_run_dir $deck]
    set failed [catch {open |$cmd r} chan]
    cd $here
    if {$failed} { tame::fail "cannot start ngspice on $deck: $chan" }
    chan configure $chan -blocking 0 -translation auto
    set out [tame::open_text $log w]
    chan event $chan readable [list [namespace current]::drain $chan $out $deck]
    incr running
    incr started
    set peak [expr {max($peak, $running)}]
}

proc tame::ngspice::drain {chan out deck} {
    variable running
    variable failures
    variable done
    puts -nonewline $out [read $chan]
    if {![eof $chan]} { return }
    chan configure $chan -blocking 1
    set status 0
    if {[catch {close $chan} err opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    close $out
    hand_over $deck
    set text [tame::slurp [log_of $deck]]
    set why [log_problem $text $status]
    if {$why ne ""} { lappend failures $deck $why }
    incr running -1
    incr done
}

# Run decks in parallel (one per core) and wait for all. Raises one TAME error
# naming the first failing deck and its log; returns the list of logs.
# Progress (done/total) goes to stderr when there is more than one deck.
proc tame::ngspice::run {decks args} {
    variable running
    variable failures
    variable done
    variable peak
    set opts [dict merge [dict create -jobs [cores] -label ngspice -quiet 0] $args]
    set jobs [dict get $opts -jobs]
    set total [llength $decks]
    set failures {}
    set done 0
    set peak 0
    set queue $decks
    set shown 0
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait [namespace current]::done
        # TAME_QUIET silences progress where stderr is read as failure
        # (tcltest's runAllTests treats a test file's stderr as an error).
        if {$total > 1 && ![dict get $opts -quiet] && ![info exists ::env(TAME_QUIET)]
                && $done != $shown} {
            set shown $done
            puts -nonewline stderr "\r[dict get $opts -label]: $done/$total decks"
            if {$done == $total} { puts stderr "" }
            flush stderr
        }
    }
    if {[llength $failures]} {
        set n [expr {[llength $failures] / 2}]
        lassign $failures deck why
        set more [expr {$n > 1 ? " (and [expr {$n - 1}] more failing decks)" : ""}]
        tame::fail "ngspice failed on $deck: $why; see [log_of $deck]$more"
    }
    return [lmap d $decks {log_of $d}]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames into a dict
# name -> list of values. The scale column is kept under its own name.
proc tame::ngspice::read_wrdata {file} {
    if {![file readable $file]} { tame::fail "missing simulation output $file" }
    set text [tame::slurp $file]
    set lines [split [string trim $text] \n]
    set names [lindex $lines 0]
    set i 0
    foreach n $names { set idx($i) $n; incr i }
    set data [dict create]
    foreach n $names { set col($n) {} }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            tame::fail "$file: malformed data row '[string range $line 0 60]'"
        }
        set i 0
        foreach v $line { lappend col($idx($i)) $v; incr i }
    }
    foreach n $names { dict set data $n $col($n) }
    return $data
}

# Measurements printed by `meas`/`print` as "name = value" lines of a log.
proc tame::ngspice::read_measures {logfile} {
    set text [tame::slurp $logfile]
    set m [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> k v]
                && [string is double -strict $v]} {
            dict set m [string tolower $k] $v
        }
    }
    return $m
}
