# tame: the tame-spread sizing tool. One file per concern; tame.tcl loads them in order.
package ifneeded tame 0.1 [list source [file join $dir tame.tcl]]
