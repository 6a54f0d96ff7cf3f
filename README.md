# tame-spread

An on-chip PVT compensator for near-threshold SKY130 logic, and the Tcl tool that sizes its amplifiers.

Digital blocks that run at 0.9 V on SKY130 have gate delays that spread badly with process and temperature. The compensator works like this. A threshold-tracking reference and a non-inverting amplifier (R1/R2 = (α/m − 1)·κT/VTH0) set a current Iref that holds across process and temperature. Replicas of the standard cells' nfet and hvt pfet then drive the digital supply and the pfet n-well bias so that the on-currents track Iref. This follows Tsugita et al.; the brief and the paper are in `docs/refs/`, copied there by `make refs`.

`tame` is the tool beside the compensator. It builds its own gm/ID tables with ngspice and fits the device constants that set R1/R2. It then sizes every amplifier in the loop from a spec file, writes their benches, tiles their layout in Magic from hand-drawn leaf cells, and signs them off.

## Two commands on a fresh machine

```
make          # the main job: gm/ID tables, fits, sizing of every block, the spec check
make test     # the tests; CI runs this through .ci/run
```

Other targets: `make tables`, `make fits`, `make size`, `make comp` (the compensator's netlist from its parts), `make check` (the short form of every bench against the specification table, the compensator's rows included), `make layout`, `make layoutcheck` (group and block guard rings and the well-bias shield, from the drawn layout), `make views`, `make signoff` (the long form: every corner and temperature, ≥ 100 dies, LVS, both DRC decks, extraction and re-simulation; reports in `docs/signoff/`), and `make release` (the IP bundle under `build/release/`: GDS, LEF, netlists, symbols, Verilog-A, datasheets, sign-off reports; it refuses, naming the rows, while the list of figures not yet met holds any).

Both commands first run `make deps` (`mk/deps.sh`): it checks every program the targets call (bash, make, tclsh with tcltest, nproc, env, mktemp, awk, ngspice, magic, netgen, klayout, xschem, openvaf) and the kit (`tame info lib`), installs from Debian with apt-get, after `apt-get update`, whatever is missing and packaged there under the same name (tcl, coreutils, mawk, make, ngspice, xschem), and names on one line what is still missing. Magic, KLayout and OpenVAF are not in Debian, and Debian's netgen-lvs gives no `netgen` command, so those four come with the machine. `PDK_ROOT` defaults to `/opt/pdk`; a wrong one (say `nokit`) is one line and exit 1. Every package the brief names is served here, so nothing is substituted.

Every text file is read and written as UTF-8 (`tame::slurp`, `tame::open_text`, `tame::write_atomic`), whatever the locale: with none set, Tcl would read the brief's "µm" and "°C" as Latin-1. Spec values are SPICE numbers: a number and at most one scale suffix (`t g meg k m u n p f`; `meg` is mega, `m` milli). Unit words (`10MHz`, `60dB`, `2pF`), `A` and `%` are refused with one line naming the file, line and key, as is every other bad input.

## Figures not yet met

`specs/unmet.tcl` is the one list of what does not meet the specification yet: a row for each table row or spec-file figure (`spec:KEY`) that FAILs or is NOT RUN in the check, at every point where it does (the short form's, and every failing point the long-form reports in `docs/signoff/` name), and for each view of the IP that does not exist, with the measured figure, the limit in force, the brief's figure, why, and the issue that mends it. `tame unmet` prints it; CI prints it on every run, just before its last line; `make release` refuses while it holds a row. `tests/rows.test` runs the short form of every row and fails when a FAIL or NOT RUN is missing from the list (in the short form or in a committed long-form report), when a listed row passes now, or when a listed figure is more than 10 % off the one measured now.

## Where things are

| path | what |
|---|---|
| `tame/` | the Tcl package (`package require tame`), one file per concern: `units` (SPICE numbers), `pdk` (corners, temperatures, model library, devices: their one definition), `ngspice` (the one runner: parallel job pool, logs, errors), `gmid` (sweeps, tables, lookup), `fits` (α, κ, VTH0, m, R1/R2), `spec` (spec files), `size`/`size_miller`/`size_fc`/`netlist` (the sizer), `bench`/`bench_chain`/`mc`/`check` (benches, Monte Carlo, the specification check), `tiler`/`signoff`/`views` (layout, sign-off, views), `unmet`/`release` (the list of figures not yet met, the IP bundle). `docs/interfaces.md` is the contract between them. |
| `bin/tame` | the command line: `tables`, `lookup`, `fits`, `size`, `bench`, `mc`, `check`, `layout`, `signoff`, `views`, `unmet`, `release`, `info`; `tame CMD --help`; subcommands beside their concern in `bin/cmd/` |
| `specs/` | one spec file per amplifier (`ref_amp`, `supply_amp`, `well_buf`), the reasoning in its comments; `table.tcl`, the specification table; `unmet.tcl`, the figures not yet met |
| `blocks/NAME/` | per block: schematic netlist, layout plan, sizing report; for the signed-off blocks also LEF, symbol, Verilog-A and datasheet |
| `analysis/` | the scripts behind every number of `docs/hand-analysis.md` |
| `cells/` | hand-drawn leaf cells (Magic Tcl): unit MOS fingers with dummies, the MiM tile, the poly resistor segment, guard rings |
| `docs/` | `device-fits.md` (generated), `refs/` (copied), hand analysis |
| `tests/` | tcltest files (`tests/all.tcl`, CI); `tests/cases/gmid/` holds the gm/ID tables that `make tables` writes |
| `build/` | everything generated: decks, logs, sweep data, GDS, extraction (ignored by git) |

## The amplifiers: what each figure means, and the gates at their edges

`tame::bench::conditions` states each bench figure's load, feedback, step and definition, and every datasheet prints them. Every fixture loads the output with the spec's `cload` and, for a non-inverting block, its feedback divider `rfb` (R1 + R2; ref_amp 200 kΩ, heavier than the reference core's 373 kΩ). Gain and GBW are open loop through a DC servo. The phase margin is taken at unity feedback (β = 1, the worst of every divider ratio). Slew is the 20–80 % rate of a large step in the real configuration, and settling is the slower edge into a 1 % band. The output swing is where the open-loop DC gain stays at least half its peak, from an inverting fixture's virtual-ground error. The input range is where a follower's gain stays within 1 % of 1. Under that swing definition (issue 13; the old 1 %-of-closed-loop-gain rule reached 1.64 V), well_buf's swing_hi is 1.51–1.54 V against 1.55 V at every corner, and supply_amp misses swing_lo on one die in ten and at ff 80 °C (450.7 mV against 450 mV). All of these are in the list of figures not yet met (issue 16 re-sizes the blocks).

LVS holds every device at the schematic's size. `tame/netgen/lvs_setup.tcl` sources the kit's Netgen setup by path. It then lets parallel devices merge only when their W and L are equal (fingers counted as M, like the schematic's `m=`), turns off series merging of resistors, and compares W and L to a relative 1e-6. One MOS finger, res_high_po segment or MiM tile a single 5 nm step off, or one finger missing, is then a property error naming the device. The kit's setup alone compares merged totals at 1 % and passes such faults. The layout check finds each group's guard ring, the block's outer p+ ring (closed, around every device, tied to vss) and the vss shield of the well-bias net along its route.

`tests/edges.test` holds every gate at its edge, one case just inside that passes and one just past that fails:
- every table row and spec figure at limit × (1 ± 1e-3), at each point and on one die of the Monte Carlo, through the check's own judgement;
- the forward-bias and start-up decisions inside the compensator's benches;
- the lookup's and sizer's bad-input limits (L 0.1499, VSB 0.8001);
- MiM, met1, poly and diffusion spacing at the rule and 5 nm under it, on Magic's and KLayout's full decks;
- LVS with one finger's W or L, a resistor segment or a MiM side one grid step off, and one finger missing;
- the layout check with a 5 nm ring gap, the outer ring removed, and the shield missing over one track.

`tests/brief.test` holds the table's limits, the corners and temperatures, the loads, the settling tolerance, VBAT, the chain and the Monte Carlo sizes against `docs/refs/brief.md`. Independent benches, written apart from `tame/bench.tcl` and `tame/compensator.tcl` (`tests/indep_amp.tcl`, `tests/indep_tc.tcl`), re-measure the figures the datasheets, the sign-off reports and this README publish.

## The compensator

`blocks/compensator/` holds the whole loop at transistor level, as three parts and their sum:

- `refcore.spice`, written by `tame refcore` from the fits: a subthreshold VTH0 monitor with start-up, the sized `ref_amp` with R1/R2 = 2/14 res_high_po segments (0.1429 against the formula's 0.1390 from Mn0's operating-point fit), Mn0 (nfet_01v8, one 2/2 µm finger) and cascoded mirrors that hand Iref on (`refcore.md`: Iref TC 0.012 %/°C at tt, line 0.62–0.76 %/V of Iref at every corner since issue 14's cascodes, 1.35–1.70 before);
- `loop.spice`, by hand: sixteen hvt pfet replicas leading the LDO (`supply_amp` and an hvt pass device; eight until issue 14 found their mismatch the largest share of the compensated σ), one nfet floor replica, the one-sided well loop that drives the n-well through `well_buf`, the forward-bias clamp `XCLAMP` (cascoded), and where the well rails (ff/fs hot) a floor keeper, clamped off unless VPB is at its cap, and an n-well cap (`loop.md`);
- `compensator.spice`, written by `tame comp`: the amplifiers, both parts and the top `tame_compensator vbat vss vdd vnw`. It holds no ideal element (`tests/compensator.test`).

The specification table (`specs/table.tcl`) is fixed by `docs/hand-analysis.md` (section 9); section 12 records what the transistor-level design changed in the plan (no limit moved). `tame check` measures the compensator rows on the chain benches of `tame/compensator.tcl`: the delay of a 100-stage inv_1 chain over temperature and corners, the line over VBAT 1.62–1.98 V, a fixed-seed Monte Carlo against the uncompensated chain on the same dies (every die-to-die draw acting: vth0 of each FET family, poly and active CD, sheet resistance, MiM, through a model library derived from the kit's files at run time, `docs/mc-d2d.md`; the chain carries the same mismatch in both decks of a die), and start-up with 1 µs and 1 ms ramps. `tests/rows.test` holds the short form in CI (every amplifier row too, and the list of figures not yet met against it), with three planted faults (one R1 segment dropped: the TC row fails; the clamp removed: the forward-bias row fails; one pfet replica instead of sixteen: the σ row fails). The long form's report is `docs/signoff/compensator.md`, with the published 0.35 µm figures beside ours (read from the brief, for comparison only).

Short form, measured (10 dies): VDD 0.813–1.087 V, 266.9 µA from 1.8 V, TC 0.775 %/°C at its worst corner (fs; tt 0.081, ff 0.493, ss 0.052, sf 0.106 %/°C): the row fails at ff, fs and sf, line 0.81 %/V (ss −20 °C), σ/μ ratio 0.195, forward bias ≤ 0.142 V during start-up, settled 10.8 µs after the ramp. An independent bench (`tests/indep_tc.tcl`: physical start-ups with no operating-point search, the chain timed on its own on the other edge) re-measures every one of these figures in `tests/rows.test`: TC within 10 % at every corner with the same verdicts, VDD to 1 µV, the current to 1e-6, line within 5 % (at ss and sf −20 °C too, the long form's worst points before issue 14), forward bias and start-up time within 0.1 %, and the σ/μ ratio on the same ten dies and draws within 7 % (`indep::sigma`: its chain runs on the compensator's supplies held still, while the tool's is driven by the compensator and sees the regulator's droop, 2.4–5.1 % of delay depending on the die); it holds this paragraph and `docs/signoff/compensator.md` to them. The area row is NOT RUN until the compensator is drawn: the estimate from device areas (0.045 mm²) is no measurement, and the drawn amplifiers came out 1.8–2.6 × their own estimates.

Long form (`make signoff`, `docs/signoff/compensator.md`; every corner at −20/27/80 °C, VBAT 1.62/1.8/1.98 V, 100 dies at each of two seeds, both ramps everywhere; 33.9 min wall on 6 cores, the line decks at a 25 ps step): seven rows PASS, the TC row FAILs (the same five corner figures as the short form; at ff and fs hot the well rails and the floor sets VDD, at sf the loop under-corrects: not within this architecture and the table's ranges, `docs/hand-analysis.md` section 14) and the area row is NOT RUN; all three are in `specs/unmet.tcl`. VDD 0.813–1.087 V, 266.9 µA (ff 80 °C), line 1.25 %/V (fs 80 °C), σ/μ ratio 0.240 and 0.255 at seeds 1 and 2 (100 dies each: 0.073 / 0.306 and 0.078 / 0.305, 90 % intervals 0.204–0.282 and 0.205–0.322; with eight replicas and every draw acting it was 0.290 and 0.332), forward bias ≤ 0.234 V (fs −20 °C, 1 µs ramp), settled 11.0 µs after the ramp. The report also gives the regression of ln(delay) on the draws: the compensator removes the hvt pfet's vth0 (−26 % per σ uncompensated, +0.4 compensated), leaves the nfet's (+3.0 → +2.2) and over-corrects poly CD (+7.4 → −4.4); mismatch, mostly the chain's own and the replicas', is 0.061 of the compensated 0.073. `docs/signoff/compensator_mc.txt` holds the delays die by die; `tests/rows.test` recomputes the report's ratios from them and holds their first ten dies to the short form's, which the independent bench re-measures.

The floor keeper is clamped off unless VPB is at its cap (session 5). Before that, on a die as fast as the ff corner it could take the floor away from the well loop: the two loops read VDD through separate native followers whose mismatch (21 mV σ) exceeds the 9–10 mV step between their thresholds. That was the long-form Monte Carlo's one outlier (die 81: 358 ps compensated, where ff gives 766 ps; 704 ps with the clamp), and a 37 mV step planted in the keeper's follower halved the delay at ff 27, tt 80 and fs −20 °C (now ≤ 0.001 %; `tests/loop.test` holds it, with the clamp removed as its fault). Five keepers were tried (`docs/hand-analysis.md` section 12, `blocks/compensator/loop.md`).

Two kit traps found on the way, both in `docs/hand-analysis.md` section 12: the FET models scale mismatch by their own `mult` parameter, not by ngspice's `m` (every netlist writes `mult=N m=N`); and ngspice's transient operating point runs 10 µs by default and returns unsettled states of this slow loop (the benches run it 150 µs).

## gm/ID tables

`make tables` sweeps four devices: sky130_fd_pr__nfet_01v8, pfet_01v8 and nfet_01v8_lvt (the brief's three), plus pfet_01v8_hvt. The hvt pfet is included because it is the standard cells' pfet, and the well-bias replica must match it. The sweep covers:

- L = 0.15, 0.5, 1, 2 and 4 µm, at a unit finger width W = 2 µm;
- all 5 corners at −20, 27 and 80 °C;
- VGS 0 to 1.8 V in 20 mV steps;
- 16 VDS values from 0.05 to 1.8 V, dense below 0.6 V where gds changes by decades;
- VSB of −0.2, 0, 0.4 and 0.8 V.

Each point saves id, gm, gds, gmb, cgg, cgs, cgd, vth and vdsat, stored as magnitudes, so the pfet tables read like the nfet ones.

There is one deck per corner and temperature. The models load once per deck, and that deck loops over every device, length, VSB and VDS. The 15 decks run in parallel, with one make job per table. Each table is rebuilt only when the sweep code (`tame/gmid.tcl`, `pdk.tcl`, `ngspice.tcl`) changes. A table is written whole or not at all: it is written to a temporary file and renamed, and an end marker records its row count.

The tables are built, not committed. They total about 270 MB, far above what a repository should carry, and they take under a minute on 8 cores (about 2.5 minutes on 2). CI builds them on every clean clone, which also proves that the characteriser works.

Lookup works in the gm/ID manner. `tame lookup nfet_01v8 tt 27 0.5 -gmid 15 -vds 0.75 -vsb 0.1` returns VGS, ID/W, gm/gds, fT, vdsat, Vth and cgg/W, and the same is available from Tcl as `tame::gmid::lookup`. Interpolation works as follows:

- VGS: log-linear for the exponential quantities;
- VDS and VSB: cubic;
- L: linear in ln L.

The tests compare lookups at off-grid points with a direct ngspice `.op` and require ID/W and gm/gds to agree within 2 %. Measured errors are at most 0.5 %.

The kit's pfet models carry the STI-edge parasitic device. Its hump lifts gm/ID once in moderate inversion, by up to 9 % at L = 0.15 µm. The physics check allows for that hump and no more. When a gm/ID value appears twice on such a curve, the lookup takes the lower VGS.

## Device fits

`make fits` writes `docs/device-fits.md` from the tables. For each device and corner it gives:

- α (alpha-power law, strong inversion, L = 0.15 µm);
- κ and VTH0 (from the linear fit Vth(T) = VTH0 − κT);
- m = 1.5 as the documents give it, with the m the data suggests beside it;
- the fit residuals;
- R1/R2 at 300 K.

It also tabulates R1/R2 against the length of the reference transistor. At L = 0.15 µm the nfets give α ≈ 1.1, so with m = 1.5 the formula gives a *negative* ratio, about −0.047, which a non-inverting amplifier cannot realise. The report says so with its numbers. `docs/hand-analysis.md` takes this up.

## Benchmark (this machine)

`bash tests/bench-tables.sh` rebuilds the tables from clean and compares the wall time with the sum of ngspice's own times from the deck logs (`rusage`).

| date | machine | wall | ngspice elapsed sum | floor on these cores |
|---|---|---|---|---|
| 2026-12-16 | 8 cores | 41.2 s | 288.2 s (analysis 212.8 s) | 36.0 s |

Whole CI (`bash .ci/run`, clean clone):

| date | machine | tests | wall | CPU (user) |
|---|---|---|---|---|
| 2026-12-16 (session 1) | 8 cores shared (load ≈ 40) | 324 | 19 min 51 s | 69 min |
| 2026-12-16 (session 2: five short-form points, layout check, loop, reference core) | 8 cores, one other job | 372 | 22 min 44 s | 90 min |
| 2026-12-16 (session 4: passive OpenMP waiting, compensator rows in CI) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 396 | 35 min 8 s | 55 min |
| 2026-12-16 (session 5, clean clone of b33c5aa) | 4 cores (`taskset -c 4-7`, `TAME_JOBS=4`), simulations of this session on the other 4 | 396 | 15 min 9 s | not recorded |
| 2026-12-16 (session 5, clean clone of bee053d: the keeper's clamp, its two loop tests) | 2 cores (`taskset -c 6,7`, `TAME_JOBS=2`), the compensator's long form on the other 6 for half of it | 398 | 20 min 36 s | 33 min |
| 2026-12-16 (session 6, clean clone of dd1420e: `env -i`, no locale; every test file, `layout`, `layoutcheck` and `loop` included; every amplifier row in `rows.test`) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 456 | 19 min 50 s | 33 min |
| 2026-12-16 (session 6, clean clone of 6bf234b: as above, with the independent TC bench and the release gate's inside) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 465 | 21 min 57 s | 36 min |
| 2026-12-17 (session 7, clean clone of 95bbce0: every gate at its edge (`edges.test`), the brief held (`brief.test`), the independent amplifier bench (`indep_amp.test`: the datasheets' schematic and Verilog-A columns; their extracted columns in `signoff.test`), every compensator figure against its independent bench, start-up decks 120 µs past the ramp, the unmet list against every failing point of the long form) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 681 | 31 min 10 s | not recorded |
| 2026-12-17 (session 9, clean clone of 723aad0: every deck's models from a copy of the kit's one section (8.0 s of loading to 0.3 s), two test lanes, the chain benches starting from the compensator's own operating point; the project's CI had taken 105 min on 1262787) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 700 | 35 min 12 s | not recorded |
| 2026-12-17 (session 9, clean clone of 21af23b: as above, the loop's chain benches starting from the loop's own operating point too) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 700 | 25 min 41 s | not recorded |
| 2026-12-17 (session 9, clean clone of b9a987c: the review's commit, op deck and chain deck from one option list, two more tests) | 2 cores (`taskset -c 0,1`, `TAME_JOBS=2`), the other 6 idle | 702 | 21 min 59 s | not recorded |

The earlier rows, and a 92-minute run on 2 cores earlier in session 4, lost most of their time to ngspice's OpenMP threads spinning on each other's cores (`docs/hand-analysis.md` section 12): each gm/ID sweep took about 125 s instead of 13 s. The runner now sets `OMP_WAIT_POLICY=PASSIVE`, and one thread per deck. The project's CI took 105 min on 2 cores for 1262787 (issue 14's first try), 75 min here: every deck spent 8 s loading its models from the kit's library of 19 sections, and every temperature, battery voltage and die of the chain benches spent 25-30 s finding its operating point with the chain attached. Both are gone (a copy of the one section; the op found on the compensator alone, Newton from there with the chain: `docs/hand-analysis.md` section 14), and the tests run in two lanes. In session 9's run of 723aad0, `tests/rows.test` (every row of the table in its short form, the list of figures not yet met against it, the independent compensator bench, and the three compensator faults) took its lane 35 min, every other file the other lane 34 min (25 min 41 s for the whole run of 21af23b), the largest of them `signoff.test`, `indep_amp.test` and `loop.test`.

## CI

`.ci/run` runs `make test` on a clean clone with `../shared` beside it, under `env -i` with only PATH, PDK_ROOT, an empty temporary HOME (and TAME_JOBS and CI when set): no locale, as a fresh machine or cron gives. It then prints the list of figures not yet met (`tame unmet`), and its last line is `N passed, N failed`, counted from tcltest's results. A skipped test, a test file that dies, and a test file that was not sourced count as failures (tcltest's default skips every `l*.test`: `layout.test`, `layoutcheck.test` and `loop.test` went unrun that way until issue 12); make failing outside the tests (deps, tables, cells) counts as one failure, said on a line of its own. No test depends on a tool being present: a missing one fails. `bash .ci/run --count LOG RC` counts a saved log of `make test` alone. `tests/all.tcl` runs two lanes at once: `rows.test` (about half the suite's ngspice time, mostly in batches that keep every core busy) in the checkout, and every other file in a copy of it (`build/lanes/main`, the gm/ID tables and `../shared` linked), so that they share no build folder and each fills the cores the other leaves idle; each lane's lines come out tagged `[rows]` or `[rest]`, and the summary is tcltest's, summed. `TAME_TEST_LANES=1`, or any tcltest option (`-file X.test`), runs one lane as before.

Every ngspice run goes through one runner (`tame/ngspice.tcl`) that runs each deck in a fresh run folder of its own (`run_DECKNAME/` beside the deck, where the models also drop `bsim4v5.out`) on one thread (ngspice's own `num_threads=1` from that folder's `.spiceinit`: ngspice 45 ignores `OMP_NUM_THREADS`, which is set too), with passive OpenMP waiting; the gm/ID sweeps each have `build/gmid/CORNER_TEMP/`. Its models come from a copy of the kit's one section the deck asks for (`build/models/sky130_SEC.lib.spice`, written at run time by `tame::pdk::section_lib`, includes by absolute path, never committed): ngspice reads every section of a library file with all it includes, and the kit's `combined/sky130.lib.spice` holds 19, so a deck spent 8.0 s loading its models from it against 0.3 s from the copy (the derived Monte Carlo library, ten sections, 2.9 s; a `reset` does not re-read it) (`tests/ngspice.test` holds the copy to the kit's section and the currents to every digit). No test holds a limit in seconds: the sizer is held to no ngspice deck and at most 700 table lookups, the pool to its peak of parallel decks.
