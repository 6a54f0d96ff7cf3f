# tame comp: the whole compensator, put together from its parts.
cli::command comp "tame comp ?-o FILE? ?-figures 0|1? ?-long 0|1? ?-dies N?" \
"Write the compensator's netlist (default blocks/compensator/compensator.spice):
the sized amplifiers (blocks/ref_amp, supply_amp, well_buf), the reference
core (blocks/compensator/refcore.spice, written by `tame refcore`) and the
loop (blocks/compensator/loop.spice), under the top subcircuit
tame_compensator vbat vss vdd vnw. A part holding anything but .subckt
definitions, or an ideal element, is an error and nothing is written.
With -figures 1 the compensator rows' figures are then measured on that
netlist (chain delay over temperature and corners, line, Monte Carlo of
-dies dies, start-up) and printed; -long 1 takes every corner. The pass or
fail against the table is `tame check`'s." {
    set o [cli::options comp $argv [dict create -o {} -figures 0 -long 0 -dies {}] \
        {-figures flag -long flag -dies count}]
    set file [dict get $o -o]
    if {$file eq ""} { set file [tame::comp::netlist_file] }
    # Refused in one line naming the path, before the parts are read.
    tame::writable [list $file]
    set file [tame::comp::write $file]
    puts "wrote [tame::netlist::relpath $file]"
    if {[dict get $o -figures]} {
        set f [tame::comp::figures [dict get $o -long] -file $file -dies [dict get $o -dies]]
        dict for {k v} $f {
            puts [format "  %-16s %-12.5g %s" $k [dict get $v value] [dict get $v note]]
        }
    }
}
