# tame refcore: the reference core's netlist from the fits, and its figures.
cli::command refcore "tame refcore ?-long 0|1? ?-sim 0|1? ?-report 0|1?" \
"Write blocks/compensator/refcore.spice (tame_refcore: VTH0 monitor, ref_amp
as a non-inverting amplifier with R1/R2 from res_high_po unit segments, Mn0,
cascoded pMOS mirrors to ip_rep in_rep ib_sup ib_well ib_aux, the vfl tap).
R1/R2 is the formula (alpha/m - 1) kappa T / VTH0 from Mn0's operating-point
fit (tame::fits::reference); Mn0's current measured at tt 27 C sets the mirror
ratio to Iref. Prints realised against formula. With -sim 1 (default) the
benches run (DC over corners with line, pin ranges, start-up, the dropped-R1
fault) and blocks/compensator/refcore.md is written; -long 1 runs all 15
corner-temperatures and start-up with 1 us and 1 ms ramps everywhere;
-report 1 rewrites refcore.md from the last run's saved figures." {
    set o [cli::options refcore $argv [dict create -long 0 -sim 1 -report 0]]
    foreach k {-long -sim -report} { if {[dict get $o $k] ni {0 1}} { tame::fail "refcore: $k takes 0 or 1" } }
    # The last run's design and figures are kept under build/, so that the
    # report can be regenerated without simulating again (-report 1).
    set saved [file join [tame::refcore::bench_dir] figures.dict]
    if {[dict get $o -report]} {
        if {![file readable $saved]} { tame::fail "refcore: no saved figures ($saved): run tame refcore first" }
        lassign [tame::slurp $saved] d f
        tame::write_atomic [tame::refcore::report_file] [tame::refcore::report $d $f]
        puts "  wrote [tame::netlist::relpath [tame::refcore::report_file]] from $saved"
        return
    }
    set d [tame::refcore::build]
    puts [format "tame refcore: R1/R2 formula %.4f, netlist %d/%d = %.4f (%+.2f %%); master %d units, Mn0 %.2f uA" \
              [dict get $d r_formula] [dict get $d n1] [dict get $d n2] [dict get $d r_real] \
              [expr {100 * ([dict get $d r_real] / [dict get $d r_formula] - 1)}] [dict get $d nd] [expr {[dict get $d i_mn0] * 1e6}]]
    puts "  wrote [tame::netlist::relpath [tame::refcore::netlist_file]]"
    if {![dict get $o -sim]} { return }
    set f [tame::refcore::figures $d -long [dict get $o -long]]
    tame::write_atomic $saved [list $d $f]
    tame::write_atomic [tame::refcore::report_file] [tame::refcore::report $d $f]
    set tt [dict get $f tt_tc]
    puts [format "  Iref TC tt %.4f %%/C; fault (one R1 segment dropped) %.4f %%/C" [dict get $tt tc] [dict get $f fault tc]]
    puts "  wrote [tame::netlist::relpath [tame::refcore::report_file]]"
}
