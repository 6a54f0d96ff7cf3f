# compensator: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl, benches tame/compensator.tcl) on 2026-12-17. Netlist blocks/compensator/compensator.spice; chain delay of the 100-stage sky130_fd_sc_hd__inv_1 chain at every corner over -20..80 C, line at VBAT 1.62/1.8/1.98 V, Monte Carlo 100 dies at each of seeds 1 and 2 (D2D with every draw acting + mismatch, tt 27 C), start-up with 1 us and 1 ms ramps at every corner-temperature. Limits from specs/table.tcl.

| row | figure | limit | brief | measured | where | published 0.35 µm (comparison only) | result |
|---|---|---|---|---|---|---|---|
| comp_current | iq | <= 300 uA | <=300 uA from 1.8 V | 266.9 uA | at ff/80, chain excluded | - | **PASS** |
| comp_area | area | <= 0.05 mm2 | <=0.05 mm^2 | - | no drawn layout of the compensator yet; estimate 0.0451 mm² from device areas x 1.5, not a measurement | 0.023 mm² | **NOT RUN** |
| comp_vdd_lo | vdd_dig_min | >= 800 mV | regulated supply 0.8-1.2 V | 813.3 mV | at ff/80 | - | **PASS** |
| comp_vdd_hi | vdd_dig_max | <= 1.2 V | regulated supply 0.8-1.2 V | 1.087 V | at sf/-20 | - | **PASS** |
| chain_sigma | sigma_ratio | <= 0.3333 | sigma/mu <= 1/3 of uncompensated (fixed-seed D2D + mismatch MC) | 0.255 | seed 1, 100 dies: 0.240 (0.073 / 0.306; 90 % 0.204..0.282); seed 2, 100 dies: 0.255 (0.078 / 0.305; 90 % 0.205..0.322); worst seed 2 | 9.4 % / 35.7 % = 0.263 | **PASS** |
| chain_tc | tc_pct_per_c | <= 0.1 %/°C | TC ≤0.1 %/°C from -20 to 80 °C | 0.7745 %/°C | worst at fs; tt 0.081 %/°C; 5 temps; tt 0.081, ff 0.493, ss 0.052, sf 0.105, fs 0.775 | 0.07 %/°C | **FAIL** |
| chain_line | line_pct_per_v | <= 2 %/V | line sensitivity <=2 %/V over 1.62-1.98 V | 1.252 %/V | at fs/80 | 1.3 %/V | **PASS** |
| well_fwd_bias | nwell_fwd_bias | <= 400 mV | n-well never forward-biased by more than a limit set at the first milestone | 234 mV | worst VPWR - VPB at fs/-20 ramp 1u | - | **PASS** |
| comp_startup | startup_time | <= 100 us | (none: issue 5, start-up within a stated time) | 11.02 us | after the ramp, at tt/80 ramp 1u | - | **PASS** |

## The sigma row: seeds, interval, and what the compensator corrects

Paired bootstrap (2000 resamples of the dies, generator seed 7) for the 90 % interval of the ratio. Die-to-die draws from the derived library in which every draw acts (tame/mc.tcl, docs/mc-d2d.md), mismatch from the `_mm` section.

| seed | dies | mean delay uncompensated / compensated | sigma/mu uncompensated | sigma/mu compensated | ratio | 90 % interval |
|---|---|---|---|---|---|---|
| 1 | 100 | 736.6 / 705.4 ps | 0.306 | 0.073 | 0.240 | 0.204..0.282 |
| 2 | 100 | 673.1 / 723.3 ps | 0.305 | 0.078 | 0.255 | 0.205..0.322 |

Regression of ln(delay) on the draws, seed 1 (100 dies): % of delay per sigma of each draw; a slope under 1.2 % (two standard errors) is not told from 0.

| draw | sigma | uncompensated | compensated | corrected |
|---|---|---|---|---|
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | 0.006 | +2.95 | +2.15 | partly |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | 0.009 | -25.99 | +0.41 | yes |
| sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc | 0.006 | +0.43 | -0.42 | - |
| sw_vth0_sky130_fd_pr__pfet_01v8_mc | 0.009 | -0.22 | +0.16 | - |
| sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc | 0.023 | +0.46 | +1.12 | - |
| sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc | 0.006 | -0.12 | -1.30 | added |
| sw_polycd | 1.5e-09 | +7.39 | -4.38 | over (sign flipped) |
| sw_activecd | 5e-09 | +1.32 | +0.90 | yes |
| sw_sky130_fd_pr__res_high_po_rs | 11.4 | -0.20 | +0.05 | - |
| sw_cap_mim_ca | 5.4e-17 | -0.07 | +0.66 | - |

uncompensated: the draws explain 98 % of the variance of ln(delay); sigma of ln(delay) 0.304, residual 0.042 (mismatch and the other draws).
compensated: the draws explain 38 % of the variance of ln(delay); sigma of ln(delay) 0.073, residual 0.061 (mismatch and the other draws).

Regression of ln(delay) on the draws, seed 2 (100 dies): % of delay per sigma of each draw; a slope under 1.3 % (two standard errors) is not told from 0.

| draw | sigma | uncompensated | compensated | corrected |
|---|---|---|---|---|
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | 0.006 | +3.79 | +2.74 | partly |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | 0.009 | -25.39 | +1.12 | yes |
| sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc | 0.006 | -0.06 | -0.07 | - |
| sw_vth0_sky130_fd_pr__pfet_01v8_mc | 0.009 | +0.34 | -0.79 | - |
| sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc | 0.023 | +0.20 | -0.84 | - |
| sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc | 0.006 | +0.16 | -0.06 | - |
| sw_polycd | 1.5e-09 | +6.77 | -3.64 | over (sign flipped) |
| sw_activecd | 5e-09 | +1.14 | -0.04 | - |
| sw_sky130_fd_pr__res_high_po_rs | 11.4 | +0.04 | -0.09 | - |
| sw_cap_mim_ca | 5.4e-17 | -0.54 | +0.34 | - |

uncompensated: the draws explain 98 % of the variance of ln(delay); sigma of ln(delay) 0.286, residual 0.037 (mismatch and the other draws).
compensated: the draws explain 39 % of the variance of ln(delay); sigma of ln(delay) 0.077, residual 0.064 (mismatch and the other draws).

Result: **FAIL**.

Wall time of the whole check run: 2032.9 s; ngspice analysis time summed over its decks: 4646.3 s.
