# Die-to-die Monte Carlo in ngspice 45: how it works and how it compares with the corners

`tame/mc.tcl` runs the Monte Carlo of every bench: the amplifier benches (`tame::mc::run`, `tame mc`, the Monte Carlo rows of `tame check`) and, through the same two procedures, the chain-delay bench.

## Why not the kit's `mc` section

The kit's `mc` section does not give die-to-die variation in ngspice 45 (`../shared/notes/sky130-spice-facts.md`, Monte Carlo). A `.param` that holds `AGAUSS` is drawn again at every use, so a "global" parameter varies per instance. The core FET `vth0` `_mc` switches stay at 0. Several terms are a gaussian of nominal 0 multiplied by something, and do nothing.

## The scheme

- **Mismatch** comes from the corner's `_mm` section, e.g. `.lib .../sky130.lib.spice tt_mm` (MC_MM_SWITCH=1). Every `reset` draws it again. Each die sets `setseed` (seed·100003 + die) just before its `reset`.
- **Die-to-die**: the global process parameters are drawn once per die, in Tcl, from the sigmas the kit states. The kit states them in the commented `statistics{ process{ vary ... } }` block of `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice`, lines 122–174. `tame::mc::stats` parses that block at run time and keeps the file and line of every parameter. For example, `sw_vth0_sky130_fd_pr__nfet_01v8_mc` is line 139, std 0.006 V. `percent=yes` sigmas are relative to the nominal. The nominals come from the same kit files: `models_global.spice` for the `*_mc` parameters (0) and the tt parameter files (`parameters_fet_tt.spice`, `parameters_res_nom.spice`, `parameters_cap_nom.spice`, `{nominal+corner_factor*...}`).
- **Applying a die**: every drawn parameter is declared at top level after the `.lib` line, at its nominal (`tame::mc::param_lines`). In `.control`, each die runs `alterparam` for every parameter, then `setseed`, then `reset`, then `option temp=`, then the analyses (`tame::mc::control_lines die seed`). One deck holds several dies, so the models load once per deck. The dies are spread over one deck per core.
- **Parameters**: 40 are drawn. They cover oxide thickness (lv/hv), poly and active CD, the vth0 of every FET family, the junction capacitances, LDD, MiM capacitance and its edge, the poly, diffusion, well and metal sheet resistances, and the field-oxide capacitances. 9 are left at nominal: the `dist=lnorm` lines (vias, contacts, local interconnect, n-well sheet-resistance multiplier). None of them is a device parameter of these blocks. `tame::mc::skipped` lists them.
- **Fixed seed**: `tame::mc::dies n seed` uses Tcl's seeded generator with Box–Muller. Die k is the same whatever n is, and ngspice's `setseed` fixes the mismatch, so two runs give bit-identical figures. `tests/mc.test` (mc-5) runs the bench twice and compares the result dicts as strings. Another seed gives other figures.

## API for other benches

```
set dies [tame::mc::dies 100 1]          ;# list of dicts param -> value (absolute values)
# deck:      .lib <lib> tt_mm              (or tt without mismatch)
#            [tame::mc::param_lines]       (top-level .param NAME = nominal, after .lib)
# .control:  [tame::mc::control_lines $die $seed]  (alterparam ..., setseed, reset)
#            option temp=...  then the analyses of that die
```

`control_lines {} $seed` gives a nominal die with mismatch only. `tame::mc::dies n seed 0` gives nominal dies. Every value in a die is absolute, not a shift. A deck that declares the parameters as 0 instead of calling `param_lines` still works, because every die sets every parameter before its first `reset`. `param_lines` is still the safe form.

## Does a 3σ die land near a corner?

The check is made at the device level, where the corners are defined. For each characterised model at W = 1 µm, L = 0.15 µm, the on-current is taken at |VGS| = |VDS| = 0.9 V, the brief's logic supply. It is compared over 200 D2D dies at tt, 27 °C, without mismatch, against the five corners. `tame mc -devices -dies 200 -seed 1` (tame::mc::device_spread, device_table) produced this table on 2026-12-16:

| device | tt | ff | ss | sf | fs | D2D mean | σ/mean | ss, ff in σ | ss, ff in σ of ln I |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 32.9 uA | 47.3 uA | 22.1 uA | 52.5 uA | 17.9 uA | 33 uA (200 dies) | 0.124 | −2.7, +3.5 | −3.2, +3.0 |
| pfet_01v8 | 11.6 uA | 19 uA | 6.43 uA | 5.42 uA | 19.5 uA | 11.7 uA (200 dies) | 0.156 | −2.9, +4.0 | −3.7, +3.2 |
| nfet_01v8_lvt | 74.3 uA | 109 uA | 48.3 uA | 105 uA | 46.1 uA | 74.1 uA (200 dies) | 0.082 | −4.2, +5.7 | −5.1, +4.7 |
| pfet_01v8_hvt | 2.31 uA | 7.15 uA | 0.704 uA | 0.633 uA | 6.94 uA | 2.35 uA (200 dies) | 0.314 | −2.2, +6.5 | −3.9, +3.9 |

Reading:

- **Core devices** (nfet_01v8, pfet_01v8, the devices of the amplifiers): the D2D mean lands on tt within 0.5 %, so the nominals are right. ss and ff sit 3.0 to 3.7 σ out in ln I. A 3σ die lands near a corner, as it should, because the kit's corners are close to 3σ process points. The linear-scale figures are asymmetric (−2.7/+3.5 σ) because the current near threshold is roughly log-normal, so ln I is the fair scale.
- **hvt pfet** (the standard cells' pfet): at 0.9 V it is deep in weak inversion, with σ/mean 0.31. Its ss and ff are 3.9 σ out in ln I, somewhat beyond 3σ.
- **lvt nfet**: its corners are 4.7 to 5.1 σ out. The kit's corner shifts for the lvt device are wider than its stated Monte Carlo sigma (vth0 σ 6 mV, the same as the core nfet). So for circuits built on the lvt nfet, the D2D Monte Carlo is milder than the corners, and the corners stay the harder test. Two blocks use the lvt nfet as their input pair (blocks/ref_amp, blocks/supply_amp). For them, the sign-off rests on the 15 corner-temperatures, and the Monte Carlo adds mismatch (offset) more than process spread.
- **sf and fs**: these corners are skewed n/p. The D2D draws of the n and p vth0 are independent, so a die near sf or fs is a 2-D 3σ event. The table shows that each device alone reaches the sf/fs values at about the same σ as ss/ff.

The chain delay tells the same story. Per `../shared/notes/sky130-spice-facts.md`, 20 dies at tt 27 °C and 0.9 V gave σ/μ ≈ 0.24 for D2D, while ln(ss/tt) = 1.05 and ln(tt/ff) = 0.89 of the 666 ps tt delay. That puts ss and ff at about 4 σ of ln delay. That figure came from a different parameter subset (vth0, tox, CDs) and is only an order-of-magnitude cross-check.
