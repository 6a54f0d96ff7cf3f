# ref_amp: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-17. Block blocks/ref_amp/ref_amp.spice, spec specs/ref_amp.spec (config noninverting); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | ff/80 | 65.22 dB | 5.224 dB | 65.54 dB / 66 dB / 0.1158 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | sf/-20 | 81 deg | 21 deg | 79 deg / 83.15 deg / 1.834 deg (0 of 100 fail) | **PASS** |
| ref_gbw | gbw | &ge; 10 MHz | GBW >=10 MHz into 2 pF | ss/80 | 12.5 MHz | 2.505 MHz | 12.17 MHz / 15.27 MHz / 1.369 MHz (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 2 MV/s | (spec specs/ref_amp.spec:17) | ss/80 | 5.41 MV/s | 3.41 MV/s | 4.478 MV/s / 5.604 MV/s / 427.4 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 750 mV | (spec specs/ref_amp.spec:26) | ss/80 | 199.2 mV | 550.8 mV | 186.3 mV / 183.1 mV / 1.469 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.15 V | (spec specs/ref_amp.spec:27) | ss/80 | 1.6 V | 450.3 mV | 1.609 V / 1.612 V / 1.769 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 750 mV | (spec specs/ref_amp.spec:21) | fs/-20 | 515 mV | 235 mV | 475 mV / 435.9 mV / 43.32 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1 V | (spec specs/ref_amp.spec:22) | sf/-20 | 1.07 V | 70 mV | 1.155 V / 1.196 V / 16.79 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 60 uA | (spec specs/ref_amp.spec:37) | sf/80 | 25.09 uA | 34.91 uA | 26.14 uA / 24.98 uA / 549.1 nA (0 of 100 fail) | **PASS** |
| spec:settle_time | settle_time | &le; 1 us | (spec specs/ref_amp.spec:41) | fs/80 | 110.2 ns | 889.8 ns | 117.7 ns / 105.5 ns / 4.46 ns (0 of 100 fail) | **PASS** |

Result: **PASS**.

Wall time of the whole check run: 402.4 s; ngspice analysis time summed over its decks: 446.0 s.
