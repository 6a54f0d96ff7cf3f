# cells/check_ext.tcl -- extract leaf cells to SPICE and write their GDS.
# env: TAME_CELLDIR, TAME_CELLS, TAME_OUT.  Writes <out>/<cell>.spice,
# <out>/<cell>.gds and the .ext files (extract path: nothing lands in cells/).
set dir  $::env(TAME_CELLDIR)
set out  [file normalize $::env(TAME_OUT)]
file mkdir $out
drc off
foreach c $::env(TAME_CELLS) {
    load [file join $dir $c]
    select top cell
    extract path $out
    extract all
    # ext2spice reads the .ext files from the working directory
    cd $out
    ext2spice lvs
    ext2spice format ngspice
    ext2spice -o [file join $out $c.spice]
    gds write [file join $out $c.gds]
    puts "ext $c"
}
quit -noprompt
