# ref_amp: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-17. Block blocks/ref_amp/ref_amp.spice, spec specs/ref_amp.spec (config noninverting); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | ff/80 | 65.22 dB | 5.224 dB | 65.76 dB / 66 dB / 0.1027 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | sf/-20 | 81 deg | 21 deg | 75.07 deg / 83.12 deg / 2.364 deg (0 of 100 fail) | **PASS** |
| ref_gbw | gbw | &ge; 10 MHz | GBW >=10 MHz into 2 pF | ss/80 | 12.5 MHz | 2.505 MHz | 11.95 MHz / 15.15 MHz / 1.462 MHz (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 2 MV/s | (spec specs/ref_amp.spec:17) | ss/80 | 5.41 MV/s | 3.41 MV/s | 4.676 MV/s / 5.638 MV/s / 423.9 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 750 mV | (spec specs/ref_amp.spec:26) | ss/80 | 199.2 mV | 550.8 mV | 186.7 mV / 183.2 mV / 1.426 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.15 V | (spec specs/ref_amp.spec:27) | ss/80 | 1.6 V | 450.3 mV | 1.608 V / 1.612 V / 1.692 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 750 mV | (spec specs/ref_amp.spec:21) | fs/-20 | 515 mV | 235 mV | 470 mV / 423.8 mV / 49.68 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1 V | (spec specs/ref_amp.spec:22) | sf/-20 | 1.07 V | 70 mV | 1.16 V / 1.198 V / 17.44 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 60 uA | (spec specs/ref_amp.spec:37) | sf/80 | 25.09 uA | 34.91 uA | 26.14 uA / 24.94 uA / 481.2 nA (0 of 100 fail) | **PASS** |
| spec:settle_time | settle_time | &le; 1 us | (spec specs/ref_amp.spec:41) | fs/80 | 110.2 ns | 889.8 ns | 115.3 ns / 104.6 ns / 5.366 ns (0 of 100 fail) | **PASS** |

Result: **PASS**.

Wall time of the whole check run: 3462.5 s; ngspice analysis time summed over its decks: 697.0 s.
