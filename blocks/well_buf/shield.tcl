# blocks/well_buf/shield.tcl -- nets of well_buf that the tiler shields
# (tame/tiler.tcl: tame::tiler::shield_nets; checked by tame/layoutcheck.tcl).
# Data, not a script: one dict with the key 'shield'.
#
# Why: well_buf's 'out' drives the pfet n-well of the digital block (the
# well bias, brief part 6).  Charge coupled onto it from the amplifier's own
# fast nets moves every pfet threshold of the load at once, so its route in
# the block runs between grounded (vss) metal: flanking met1 trunks and a
# met3 cover over its met2 tracks.
#
# This file stands in for a 'shield {out}' line in the plan until the sizer
# writes one (the plan's key wins when both exist).
shield {out}
