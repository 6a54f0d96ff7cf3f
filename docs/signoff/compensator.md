# compensator: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl, benches tame/compensator.tcl) on 2026-12-17. Netlist blocks/compensator/compensator.spice; chain delay of the 100-stage sky130_fd_sc_hd__inv_1 chain at every corner over -20..80 C, line at VBAT 1.62/1.8/1.98 V, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1), start-up with 1 us and 1 ms ramps at every corner-temperature. Limits from specs/table.tcl.

| row | figure | limit | brief | measured | where | published 0.35 µm (comparison only) | result |
|---|---|---|---|---|---|---|---|
| comp_current | iq | <= 300 uA | <=300 uA from 1.8 V | 258.4 uA | at ff/80, chain excluded | - | **PASS** |
| comp_area | area | <= 0.05 mm2 | <=0.05 mm^2 | - | no drawn layout of the compensator yet; estimate 0.0416 mm² from device areas x 1.5, not a measurement | 0.023 mm² | **NOT RUN** |
| comp_vdd_lo | vdd_dig_min | >= 800 mV | regulated supply 0.8-1.2 V | 813.2 mV | at ff/80 | - | **PASS** |
| comp_vdd_hi | vdd_dig_max | <= 1.2 V | regulated supply 0.8-1.2 V | 1.087 V | at sf/-20 | - | **PASS** |
| chain_sigma | sigma_ratio | <= 0.3333 | sigma/mu <= 1/3 of uncompensated (fixed-seed D2D + mismatch MC) | 0.2514 | 100 dies: 0.076 / 0.303 | 9.4 % / 35.7 % = 0.263 | **PASS** |
| chain_tc | tc_pct_per_c | <= 0.1 %/°C | TC ≤0.1 %/°C from -20 to 80 °C | 0.7783 %/°C | worst at fs; tt 0.082 %/°C; 5 temps; tt 0.082, ff 0.494, ss 0.054, sf 0.106, fs 0.778 | 0.07 %/°C | **FAIL** |
| chain_line | line_pct_per_v | <= 2 %/V | line sensitivity <=2 %/V over 1.62-1.98 V | 1.669 %/V | at sf/-20 | 1.3 %/V | **PASS** |
| well_fwd_bias | nwell_fwd_bias | <= 400 mV | n-well never forward-biased by more than a limit set at the first milestone | 234.1 mV | worst VPWR - VPB at fs/-20 ramp 1u | - | **PASS** |
| comp_startup | startup_time | <= 100 us | (none: issue 5, start-up within a stated time) | 10.87 us | after the ramp, at tt/80 ramp 1u | - | **PASS** |

Result: **FAIL**.

Wall time of the whole check run: 1238.3 s; ngspice analysis time summed over its decks: 1507.2 s.
