# The list of figures not yet met: every table row (specs/table.tcl) and
# spec-file figure that FAILs or is NOT RUN in the check, at every point
# where it does (the short form's, and the failing points the committed
# long-form reports docs/signoff/NAME.md name), and every view of the IP
# (tame/release.tcl) that does not exist yet. Read by
# tame::unmet::read (tame/unmet.tcl), never sourced; `tame unmet` prints it,
# CI prints it on every run, and `tame release` refuses while it holds a row.
# tests/rows.test runs the check and fails when a FAIL or NOT RUN is missing
# here, when a row here passes now, or when a measured figure here is more
# than 10 % off the one measured now: the list cannot go stale.
#
# Each row is one line, a Tcl list of exactly these fields:
#   id        a row of specs/table.tcl, spec:KEY (a figure the block's spec
#             file asks for, as the check names it), or view:NAME (signoff
#             lef sym va datasheet report)
#   block     the block it is held on
#   where     corner/temp, corner (a row measured per corner, as the TC),
#             mc (the Monte Carlo), or - (the row as a whole)
#   measured  the figure measured now, SI units (SPICE suffixes allowed), or
#             NOT RUN; "missing" for a view
#   limit     the limit in force (the table's, or the spec file's for
#             spec:KEY); "present" for a view
#   brief     the brief's figure, as the table (or tame/release.tcl) gives
#             it; for spec:KEY the check's "(spec FILE:LINE)"
#   why       why it is not met, with what was measured
#   issue     the issue that mends it
#
# id        block        where measured    limit   brief   why   issue
chain_tc    compensator  ff    0.493       0.1     {TC ≤0.1 %/°C from -20 to 80 °C} {the n-well rails hot: from 55 °C VPB stops at the n-well cap (sized to keep the line at VBAT 1.62 V) and the floor, not the pfet replica, sets VDD, so the delay drops at 80 °C; the pfet would need VPB ≈ 1.96 V, above what a well driver on VBAT gives at 1.62 V, and even ideal blocks with VPB up to 1.8 V left 0.16 %/°C because the floor holds VDD ≥ 0.8 V: not within this architecture and the table's ranges (docs/hand-analysis.md sections 5, 12 and 14)} 14
chain_tc    compensator  fs    0.775       0.1     {TC ≤0.1 %/°C from -20 to 80 °C} {as at ff, from 0 °C on: VPB at its cap and VDD set by the floor, the delay falling by more than half over -20..80 °C; the pfet would need VPB above 2.3 V, beyond the battery and beyond what the cells' 1.8 V hvt pfets' gate oxide takes between a grounded gate and the well (docs/hand-analysis.md sections 12 and 14)} 14
chain_tc    compensator  sf    0.105       0.1     {TC ≤0.1 %/°C from -20 to 80 °C} {the well stays in range (VPB under 0.1 V above VDD) but the loop under-corrects: VDD falls with temperature and the delay still falls, 5 % past the limit; the same scheme with ideal blocks gave 0.10 %/°C (docs/hand-analysis.md sections 5, 12 and 14)} 14
comp_area   compensator  -     {NOT RUN}   0.05    {<=0.05 mm^2} {no drawn layout of the compensator: its estimate from device areas x 1.5 is not a measurement, and the drawn amplifiers came out 1.8-2.6 x their own estimates (issue 16), so as they are tiled today the block would exceed 0.05 mm²} 19
view:signoff   supply_amp   - missing present {layout with zero errors on the kit's full DRC deck, LVS with pins and device sizes, figures met after parasitic extraction} {drawn but not signed off: the tiler lays out amplifiers one flat cell at a time and supply_amp's regulator configuration has no re-simulation yet} 16
view:lef       supply_amp   - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {the views follow the sign-off (tame views), which supply_amp has not passed} 16
view:sym       supply_amp   - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {as view:lef} 16
view:va        supply_amp   - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {as view:lef} 16
view:datasheet supply_amp   - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {as view:lef} 16
view:signoff   compensator  - missing present {layout with zero errors on the kit's full DRC deck, LVS with pins and device sizes, figures met after parasitic extraction} {the reference core, the loop and the whole block have no layout yet (issues 17 and 18 lay out the parts)} 19
view:lef       compensator  - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {no layout yet, so no LEF; symbol, model and datasheet follow the sign-off} 19
view:sym       compensator  - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {as view:lef} 19
view:va        compensator  - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {as view:lef} 19
view:datasheet compensator  - missing present {LEF, a symbol, a Verilog-A model and a datasheet per block} {as view:lef} 19

spec:swing_hi well_buf   tt/27  1.526   1.55    {(spec specs/well_buf.spec:63)} {the output stage keeps half its peak open-loop gain only to 1.51-1.54 V (issue 13: swing is now where the gain is at least half its peak, measured from the virtual-ground error; the old 1 %-of-closed-loop-gain rule said 1.64 V). M6 at gm/ID 12 (vdsat 0.12-0.14 V) loses half its gain at VSD ~0.27 V, twice its vdsat, where the sizer reserves vdsat + 50 mV; a wider M6 (lower vdsat) moves the second pole and needs the sizer and the loop redone (blocks/well_buf/sizing.md)} 16
spec:swing_hi well_buf   ss/80  1.509   1.55    {(spec specs/well_buf.spec:63)} {as at tt/27} 16
spec:swing_hi well_buf   ff/-20 1.542   1.55    {(spec specs/well_buf.spec:63)} {as at tt/27} 16
spec:swing_hi well_buf   sf/-20 1.525   1.55    {(spec specs/well_buf.spec:63)} {as at tt/27} 16
spec:swing_hi well_buf   fs/-20 1.541   1.55    {(spec specs/well_buf.spec:63)} {as at tt/27} 16
spec:swing_hi well_buf   mc     1.523   1.55    {(spec specs/well_buf.spec:63)} {worst of 10 dies at tt 27 (all 10 under 1.55 V): as at tt/27} 16
spec:swing_hi well_buf   tt/-20 1.539   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   tt/80  1.512   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   ff/27  1.53    1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   ff/80  1.516   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   ss/-20 1.536   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   ss/27  1.523   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   sf/27  1.52    1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   sf/80  1.509   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   fs/27  1.528   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_hi well_buf   fs/80  1.514   1.55    {(spec specs/well_buf.spec:63)} {the long form (docs/signoff/well_buf.md): as at tt/27} 16
spec:swing_lo supply_amp mc     0.4547  0.45    {(spec specs/supply_amp.spec:37)} {one die of 10 at tt 27 reaches only 455 mV (mean 418 mV, sigma 18 mV, every die-to-die draw acting since issue 14; the long form: 10 of 100 dies, worst 462 mV) under the half-peak-gain swing of issue 13; at ss 80 C the margin is 1.5 mV: the output nfet M8 and its cascode need more room, which the sizer and tiler rework of issue 16 gives} 16
spec:swing_lo supply_amp ff/80  0.4507  0.45    {(spec specs/supply_amp.spec:37)} {the long form's worst point (docs/signoff/supply_amp.md): 0.7 mV past the limit at ff 80 C, as the Monte Carlo row} 16
