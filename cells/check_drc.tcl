# cells/check_drc.tcl -- Magic full DRC of leaf cells (run in its own Magic
# process: after drc(full) + drc check, extract drops res_high_po devices).
# env: TAME_CELLDIR (dir of the .mag files), TAME_CELLS (cell names),
#      TAME_OUT (output dir).  Writes <out>/<cell>.drc:
#   count N
#   error {rule text} {n boxes}
set dir  $::env(TAME_CELLDIR)
set out  $::env(TAME_OUT)
file mkdir $out
drc off
drc style drc(full)
foreach c $::env(TAME_CELLS) {
    load [file join $dir $c]
    select top cell
    drc check
    drc catchup
    set n 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        lappend lines [list error $why [llength $boxes]]
    }
    set f [open [file join $out $c.drc] w]
    puts $f "count $n"
    foreach l $lines { puts $f $l }
    close $f
    puts "drc $c $n"
}
quit -noprompt
