# Interfaces between the concerns

This is the contract between the sizer, bench writer, tiler and sign-off. Change it only with a note saying why.

## Spec file (`specs/NAME.spec`, read by `tame::spec::read`)

A spec file holds one `key value` per line. `#` starts a comment, and the reasoning behind each figure belongs in those comments. Values take SPICE suffixes. The keys and their meanings are defined once, in `tame/spec.tcl`, in `tame::spec::keys`. `tame::spec::read` returns a dict of values in SI units. Errors take the form `file:line: key 'k': message`, on one line.

A `config noninverting` spec carries `gain_cl` and `rfb`, the total R1 + R2 of its feedback divider (added with issue 13: the benches load the output with it in every fixture and the sizer counts its current); the reader refuses one without them.

## Bench figures (`tame::bench::measure`, `tame::bench::conditions`)

Each figure's load, feedback, step and definition is stated once, in `tame::bench::conditions SPEC` (a dict figure -> one line), and every datasheet prints it. In short (issue 13): gain and GBW open loop through a 1 TΩ / 1 F servo around the real configuration; PM of the loop gain at unity feedback (for `noninverting` R1 = 0, R2 = `rfb`); slew the 20-80 % rate of a large step, up = rising output; settling the slower edge into `settle_tol`; swing where the open-loop DC gain is at least half its peak; input range where a follower's gain stays within 1 % of 1; iq from the supply with the bias (and, for `noninverting`, the divider's current).

## Block folder (`blocks/NAME/`)

| file | written by | what |
|---|---|---|
| `NAME.spice` | sizer | `.subckt NAME vdd vss inp inn out ibias`, containing only `sky130_fd_pr__*` devices. It is the schematic that both simulation and LVS use, and it carries the layout's dummy devices. |
| `NAME.plan` | sizer | a Tcl dict, the sizing result the tiler reads (see below) |
| `sizing.md` | sizer | the sizing report: roles, W/L/fingers, gm/ID, ID, predicted figures |
| `NAME.mag` / `layout.tcl` | tiler | the layout script (the .mag of a block is generated under build/) |
| `NAME.lef`, `NAME.sym`, `NAME.va`, `datasheet.md` | views / check | generated views |

Pins:
- `vdd` and `vss` are the supply.
- `inp` and `inn` are the non-inverting and inverting inputs.
- `out` is the output.
- `ibias` is the bias input. A current `ibias` (from the spec) flows into this pin from a source tied to `vdd`. The block mirrors it through its own diode-connected `nfet_01v8`. In the compensator, Iref's mirror drives this pin.

Device lines use the forms `XNAME d g s b sky130_fd_pr__nfet_01v8 W=<w per finger> L=<l> nf=1 m=<fingers>` and `XC a b sky130_fd_pr__cap_mim_m3_1 W=<side> L=<side> m=<tiles>`. `XR r0 r1 body sky130_fd_pr__res_high_po_1p41 L=<seg> m=1` stands for one resistor segment per line, written in series through named internal nodes. Dummy transistors are written as `XDUMn x b x b model W= L=` (gate on bulk, both diffusions on the net of their neighbour) and are named in the plan.

## Plan (`blocks/NAME/NAME.plan`: a Tcl dict)

```
block NAME topology miller|folded_cascode
devices {
  M1 {model nfet_01v8 role input_pair nets {d n1 g inp s tail b vss} wf 2.0 l 0.5 nf 8 group pair1}
  ...
}
groups {
  pair1 {style common_centroid members {M1 M2} dummies 2}
  mirror1 {style interdigitated members {M3 M4} dummies 2}
  bias1 {style array members {M5 M7 M8} dummies 2}
}
caps {
  CC {model cap_mim_m3_1 side 10 count 6 nets {a n2 b out}}
}
resistors {
  RZ {model res_high_po_1p41 w 1.41 lseg 5 nseg 4 nets {a n2 b nz} dummies 2}
}
```

The finger counts `nf` are even inside a `common_centroid` group. The tiler derives placement from this plan alone, so a new spec re-tiles the block without hand edits.

### Rules the tiler holds a plan to (added at sign-off, from the tiler's `read_plan` check)

- A group's `dummies N` gives the group's total number of dummy fingers. N is even, with N/2 at each end of every row of the group; a folded group has one row per part.
- Dummy records are devices with `role dummy`, or a top-level `dummies {DUMk {model group nets {d X g B s X b B} wf l nf}}` dict. Their nets are exactly what `tame::tiler::dummy_nets PLAN GROUP` returns: one net per finger, left end first, with gate and bulk on the row's bulk and both diffusions on the inner neighbour's net. The sizer takes them from that proc. A change to the tiler's placement rules therefore needs a `make size`.
- Members of a group share model, wf, l and bulk. Sources may differ, one diffusion each. nf may be odd, except in `common_centroid`.
- A resistor's `dummies` is the total and is even. The `body` net defaults to vss.
- A cap's `a` is the met4 top plate and `b` the met3 bottom plate, so the low-impedance node goes on `b`.
- Shielded nets (added with the layout check, brief part 6): a plan key `shield {NET ...}`, or, while the sizer does not write that key, a file `shield.tcl` beside the plan holding the same line. The tiler flanks each such net's met1 trunk with vss trunks and covers its met2 tracks with vss met3; `tame layoutcheck` holds the drawn shield to it (the well-bias net, well_buf's `out`). The plan key wins over the file.

## Compensator figures (`tame::chain::table_figures`, read by `tame::check::run`)

A dict figure -> `{value V note N ?points {WHERE V ...}?}`, one figure per compensator row of `specs/table.tcl`. `value` is the row's figure, the worst where the row is measured at several points; `points` (added with issue 12: the TC row at every corner) gives each point's figure, and the check judges every point and records each result, so a row can fail at one corner and be listed there in `specs/unmet.tcl`. A `value` of "" means the row is NOT RUN, its `note` saying why (the area row until the compensator is drawn).

The sigma row (issue 14) also carries `detail`: a dict seed -> `{n ratio comp fixed lo hi mean_fixed mean_comp delays_fixed delays_comp ?regression?}` (`tame::comp::mc_seed_figures`): per seed the two chains' σ/μ, their ratio with its paired-bootstrap 90 % interval, the delays die by die, and, with at least three dies per coefficient, `regression` `{params {...} fixed {slopes r2 resid total} comp {...}}` (ln delay against each draw in units of its σ). The check keeps it in its compensator rows; the long form's report prints it and writes the delays to `docs/signoff/compensator_mc.txt`.

## Monte Carlo decks (`tame::mc`)

Every other deck takes its models from `tame::pdk::lib_line CORNER ?MM?`: the kit's section CORNER (or CORNER_mm) copied alone into `build/models/sky130_SEC.lib.spice`, its includes by absolute path to the kit's files (ngspice reads every section of a library file, with everything each includes, whichever one a deck asks for: 8.0 s of loading from the kit's file of 19 sections against 0.3 s, the same currents to every digit, `tests/ngspice.test`). A Monte Carlo deck takes its models from `tame::mc::lib_line CORNER MM` (the derived library, a file per section `build/models/sky130_d2d_SEC.lib.spice`, written from the kit's files at run time) and per die `tame::mc::control_lines DIE SEED` (`alterparam d2d_NAME` for every drawn parameter, `setseed`, `reset`). A die is a dict parameter -> shift from the corner's value (`tame::mc::dies N SEED`).

## Figures not yet met (`specs/unmet.tcl`, read by `tame::unmet::read`)

One Tcl list per line: `id block where measured limit brief why issue`. `id` is a table row, `spec:KEY` (a figure the block's spec file asks for, as `tame::check::rows_for` names it; its limit and brief are the spec row's) or `view:NAME` of `tame::release::views`; `where` is a check point (`corner/temp`, a corner, `mc`) or `-` for the row as a whole; `limit` and `brief` must be the table's (or the view's) in force. `tame::unmet::stale RESULT ?FILE? ?REPORTS?` holds the list to a check result (`tame::check::run`, whose `covered` key names the blocks it judged), to the committed long-form reports of the blocks it judged (`docs/signoff/NAME.md`: a row failing there must be listed at its worst point, and at `mc` when dies fail) and to the views as they stand. `tame::unmet::listed BLOCK FIGURE WHERE` finds the row that holds a bench figure at a point (the sign-off's re-simulation accepts only those FAILs).
