# cells/draw.tcl -- draw leaf cells from tame::cells (cells/lib.tcl).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/draw.tcl
# draws tame::cells::default_set into cells/*.mag.  The checks reuse it with
#   env TAME_SET    {name kind params ...} to draw instead of the default set
#   env TAME_MAGDIR directory for the .mag files (default: cells/)
# Each .mag is deleted before it is redrawn (load paints on top of a file).
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set set [expr {[info exists ::env(TAME_SET)] ? $::env(TAME_SET) : [tame::cells::default_set]}]
set dir [expr {[info exists ::env(TAME_MAGDIR)] ? [file normalize $::env(TAME_MAGDIR)] : $here}]
file mkdir $dir
if {[catch {
    foreach {name kind params} $set {
        puts "draw: [tame::cells::make_cell $dir $name $kind $params]"
    }
} err]} {
    puts stderr "draw.tcl: $err"
    quit -noprompt
    exit 1
}
quit -noprompt
