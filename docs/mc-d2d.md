# Die-to-die Monte Carlo in ngspice 45: how it works and how it compares with the corners

`tame/mc.tcl` runs the Monte Carlo of every bench: the amplifier benches (`tame::mc::run`, `tame mc`, the Monte Carlo rows of `tame check`) and, through the same two procedures, the chain-delay bench.

## Why not the kit's `mc` section

The kit's `mc` section does not give die-to-die variation in ngspice 45 (`../shared/notes/sky130-spice-facts.md`, Monte Carlo). A `.param` that holds `AGAUSS` is drawn again at every use, so a "global" parameter varies per instance. The core FET `vth0` `_mc` switches stay at 0. Several terms are a gaussian of nominal 0 multiplied by something, and do nothing.

## The scheme

- **Mismatch** comes from the corner's `_mm` section, e.g. the `tt_mm` section (MC_MM_SWITCH=1). Every `reset` draws it again. Each die sets `setseed` just before its `reset`.
- **Die-to-die**: the global process parameters are drawn once per die, in Tcl, from the sigmas the kit states. The kit states them in the commented `statistics{ process{ vary ... } }` block of `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice`, lines 122–174. `tame::mc::stats` parses that block at run time and keeps the file and line of every parameter. For example, `sw_vth0_sky130_fd_pr__nfet_01v8_mc` is line 139, std 0.006 V; `sw_polycd` line 126, 1.5 nm; `sw_activecd` line 127, 5 nm; `sw_cap_mim_ca` line 150, 2.7 %; `sw_sky130_fd_pr__res_high_po_rs` line 171, 3.5 %. `percent=yes` sigmas are relative to the nominal, which comes from the tt files (`models_global.spice`, `parameters_fet_tt.spice`, `parameters_res_nom.spice`, `parameters_cap_nom.spice`).
- **How a draw reaches the models: the derived library.** The kit defines most of these switches itself, inside its `.lib` sections: `sw_polycd` and `sw_activecd` in `parameters_fet_CORNER.spice` (line 19–20), the sheet resistances in `parameters_res_nom.spice`, the MiM area capacitance and edge in `parameters_cap_nom.spice`, the vth0 `_mc` switches in `models_global.spice`. A top-level `.param` of the same name, before or after the `.lib` line, or an `alterparam` of it, changes nothing: an nfet_01v8 W = 1 µm, L = 0.15 µm carried 32.889 µA at 0.9 V with `sw_polycd` 0 or 20 nm (issue 14). Until issue 14 the project's die-to-die variation was therefore vth0 alone. Now `tame::mc::derived_lib` writes `build/models/sky130_d2d_SEC.lib.spice` at run time from the kit's files, by path, never committed: the kit's sections tt ff ss sf fs and their `_mm` twins, a file each (ngspice reads every section of a file, whichever one a deck asks for: 2.9 s for the ten sections of one file, 0.3 s for one), including the kit's own files, except that each file defining a drawn switch is copied under `build/models/` with that one definition rewritten as `NAME = {(the kit's corner value) + d2d_NAME}`, and `.param d2d_NAME = 0` heads every section. The kit's own Monte Carlo tail on those lines is dropped; it is multiplied by `MC_PR_SWITCH`, which is 0 in every section used (the writer refuses a section that sets it). A die is a set of shifts `d2d_NAME`: at any corner it moves that corner's own value.
- **Applying a die**: `tame::mc::lib_line CORNER MM` is the deck's `.lib` line (the derived section, `_mm` when mismatch is on). In `.control`, each die runs `alterparam d2d_NAME = shift` for every drawn parameter (0 for one the die lacks: an `alterparam` holds until the next one), then `setseed`, then `reset`, then `option temp=`, then the analyses (`tame::mc::control_lines die seed`). One deck holds several dies, so the models load once per deck. The dies are spread over one deck per core.
- **Parameters**: 40 are drawn: oxide thickness (lv/hv), poly and active CD, the vth0 of every FET family, the junction capacitances, LDD, MiM capacitance and its edge, the poly, diffusion, well and metal sheet resistances, and the field-oxide capacitances. 9 are left at nominal: the `dist=lnorm` lines (vias, contacts, local interconnect, n-well sheet-resistance multiplier). None of them is a device parameter of these blocks. `tame::mc::skipped` lists them. Two drawn switches act on nothing in these models: `sw_tox_lv_mc` and `sw_tox_hv_mc` appear only in commented lines of `models_fet.spice`.
- **What each draw moves** (`tame::mc::probe`, held by `tests/mc.test` mc-9, tt 27 °C, no mismatch):

| draw | shift | measured | expected |
|---|---|---|---|
| `sw_polycd` | +5 nm | nfet_01v8 W 1 L 0.15 at 0.9 V: 32.889 → 31.421 µA | the nominal device at L = 0.16 µm: 31.421 µA (Leff grows by twice the shift) |
| `sw_activecd` | +15 nm | 32.889 → 31.995 µA | the nominal device at W = 0.97 µm: 31.958 µA (Weff shrinks by twice the shift) |
| `sw_sky130_fd_pr__res_high_po_rs` | +3.5 % | body of a res_high_po_1p41 (R(20 µm) − R(10 µm)): × 1.0350 | × 1.035 |
| `sw_cap_mim_ca` | +2.7 % | a 25 × 25 µm tile: 1.2650 → 1.2992 pF, × 1.0270 | × 1.027 |
| `sw_vth0_*_mc` | +20 mV | threshold: nfet_01v8 +47 mV, nfet_01v8_lvt +57 mV, nfet_03v3_nvt +43 mV, pfet_01v8 −61 mV, pfet_01v8_lvt −45 mV, pfet_01v8_hvt −61 mV (magnitudes for the pfets) | the kit adds the switch into each model's threshold with a gain of 2–3 (e.g. `sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc*3`, models_fet.spice line 2449); mc-9 holds 1–3.5 × and symmetry |

- **Fixed seed**: `tame::mc::dies n seed` uses Tcl's seeded generator with Box–Muller. Die k is the same whatever n is, and ngspice's `setseed` fixes the mismatch, so two runs give bit-identical figures. `tests/mc.test` runs the amplifier bench twice (mc-5) and the probe with mismatch twice (mc-10) and compares the results as strings. Another seed gives other figures.

## API for other benches

```
set dies [tame::mc::dies 100 1]          ;# list of dicts param -> shift from the corner's value
# deck:      [tame::mc::lib_line tt 1]     (the derived tt_mm section; 0: tt without mismatch)
# .control:  [tame::mc::control_lines $die $seed]  (alterparam d2d_..., setseed, reset)
#            option temp=...  then the analyses of that die
```

`control_lines {} $seed` gives the corner itself with mismatch only. `tame::mc::dies n seed 0` gives nominal dies (every shift 0).

## Does a 3σ die land near a corner?

The check is made at the device level, where the corners are defined. For each characterised model at W = 1 µm, L = 0.15 µm, the on-current is taken at |VGS| = |VDS| = 0.9 V, the brief's logic supply. It is compared over 200 D2D dies at tt, 27 °C, without mismatch, against the five corners. `tame mc -devices -dies 200 -seed 1` (tame::mc::device_spread, device_table) produced this table on 2026-12-17, with every draw acting (the vth0-only draws of 2026-12-16 gave σ/mean 0.124, 0.156, 0.082, 0.314: the CD draws add most to the pfet_01v8's spread):

| device | tt | ff | ss | sf | fs | D2D mean | σ/mean | ss, ff in σ | ss, ff in σ of ln I |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 32.9 uA | 47.3 uA | 22.1 uA | 52.5 uA | 17.9 uA | 33 uA (200 dies) | 0.126 | −2.6, +3.4 | −3.2, +2.9 |
| pfet_01v8 | 11.6 uA | 19 uA | 6.43 uA | 5.42 uA | 19.5 uA | 11.6 uA (200 dies) | 0.180 | −2.5, +3.6 | −3.1, +2.7 |
| nfet_01v8_lvt | 74.3 uA | 109 uA | 48.3 uA | 105 uA | 46.1 uA | 73.9 uA (200 dies) | 0.083 | −4.2, +5.6 | −5.0, +4.6 |
| pfet_01v8_hvt | 2.31 uA | 7.15 uA | 0.704 uA | 0.633 uA | 6.94 uA | 2.34 uA (200 dies) | 0.324 | −2.2, +6.4 | −3.6, +3.7 |

Reading:

- **Core devices** (nfet_01v8, pfet_01v8, the devices of the amplifiers): the D2D mean lands on tt within 0.5 %, so the nominals are right. ss and ff sit 2.7 to 3.2 σ out in ln I. A 3σ die lands near a corner, as it should, because the kit's corners are close to 3σ process points. The linear-scale figures are asymmetric (−2.6/+3.4 σ) because the current near threshold is roughly log-normal, so ln I is the fair scale.
- **hvt pfet** (the standard cells' pfet): at 0.9 V it is deep in weak inversion, with σ/mean 0.32. Its ss and ff are 3.6–3.7 σ out in ln I, somewhat beyond 3σ.
- **lvt nfet**: its corners are 4.6 to 5.0 σ out. The kit's corner shifts for the lvt device are wider than its stated Monte Carlo sigma (vth0 σ 6 mV, the same as the core nfet). So for circuits built on the lvt nfet, the D2D Monte Carlo is milder than the corners, and the corners stay the harder test. Two blocks use the lvt nfet as their input pair (blocks/ref_amp, blocks/supply_amp). For them, the sign-off rests on the 15 corner-temperatures, and the Monte Carlo adds mismatch (offset) more than process spread.
- **sf and fs**: these corners are skewed n/p. The D2D draws of the n and p vth0 are independent, so a die near sf or fs is a 2-D 3σ event. The table shows that each device alone reaches the sf/fs values at about the same σ as ss/ff.

The chain delay tells the same story. Over the long form's 200 dies (tt 27 °C, 0.9 V, every draw acting, mismatch on) the uncompensated chain's σ of ln delay is 0.29–0.30, while ln(ss/tt) = 1.05 and ln(tt/ff) = 0.89 of the 666 ps tt delay: ss and ff sit at 3.0–3.6 σ of ln delay (`docs/signoff/compensator.md`).
