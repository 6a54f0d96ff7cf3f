# tame/netgen/lvs_setup.tcl -- the Netgen setup of tame's LVS (tame/signoff.tcl):
# the kit's own setup, sourced by path, then every MOS finger, res_high_po
# segment and MiM tile held at the schematic's size.
#
# The kit's setup merges parallel devices by adding their W (MOS and
# resistors; MiM by area) and series resistors by adding their L, then
# compares the totals at 1 %: one finger of ten drawn 2.08 um wide instead of
# 2.00, or one resistor segment of fifteen 8 % long, passed.  After it, for
# every MOS, res_high_po/res_xhigh_po and MiM class the two netlists use:
#   - series merging is off: each resistor segment is compared on its own;
#   - parallel devices merge only when their W and L are equal (critical,
#     not added) and count M: ten equal fingers are one device with M = 10,
#     as the schematic's m=10 is; a finger of another size stays apart, and
#     Netgen reports the device with M 9 against 10 (a property error);
#   - W and L are compared at a relative tolerance of 1e-6: one 5 nm grid
#     step is a property error on any dimension below 5 mm.
# The kit file comes from TAME_NETGEN_KIT_SETUP (tame::signoff::run sets it
# from tame::pdk::root), else from PDK_ROOT.
#
# Netgen runs a setup file command by command and carries on past an error
# (it prints "Error FILE:LINE (ignoring)"), which would leave the kit's loose
# comparison in force without a word.  So this file is one command: it prints
# "tame-lvs-setup: sizes held ..." only when the kit's setup and every
# tightening ran, and tame::signoff::parse_lvs fails LVS when netgen's log
# lacks that line.
if {[catch {
    if {[info exists ::env(TAME_NETGEN_KIT_SETUP)] && $::env(TAME_NETGEN_KIT_SETUP) ne ""} {
        set tame_kit $::env(TAME_NETGEN_KIT_SETUP)
    } else {
        set tame_kit [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    }
    if {![file readable $tame_kit]} { error "kit setup not readable: $tame_kit" }
    source $tame_kit
    set tame_tol 1e-6
    set tame_held {}
    foreach tame_c {1 2} {
        foreach tame_dev [cells list -all -circuit$tame_c] {
            if {[regexp {^sky130_fd_pr__(nfet|pfet|special_[np]fet)_} $tame_dev]} {
                set tame_kind mos
            } elseif {[regexp {^sky130_fd_pr__res_x?high_po} $tame_dev]} {
                set tame_kind res
            } elseif {[regexp {^sky130_fd_pr__cap_mim_m[34]_} $tame_dev]} {
                set tame_kind mim
            } else {
                continue
            }
            set tame_cl "-circuit$tame_c $tame_dev"
            if {$tame_kind eq "res"} { property $tame_cl series disable }
            property $tame_cl parallel enable
            property $tame_cl parallel {w critical}
            property $tame_cl parallel {l critical}
            if {$tame_kind eq "mim"} { property $tame_cl parallel {area critical} }
            property $tame_cl tolerance [list w $tame_tol] [list l $tame_tol]
            lappend tame_held $tame_dev
        }
    }
    puts stdout "tame-lvs-setup: sizes held per finger, segment and tile (W, L at $tame_tol, M exact) on: [lsort -unique $tame_held]"
} tame_msg]} {
    puts stdout "tame-lvs-setup FAILED: $tame_msg"
}
