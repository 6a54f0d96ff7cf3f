# well_buf: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-16. Block blocks/well_buf/well_buf.spice, spec specs/well_buf.spec (config follower); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | sf/-20 | 68.06 dB | 8.057 dB | 69.42 dB / 69.88 dB / 0.1912 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | ff/-20 | 71.87 deg | 11.87 deg | 70.34 deg / 73.34 deg / 1 deg (0 of 100 fail) | **PASS** |
| well_settle | settle_time | &le; 200 ns | settles to 1% within 200 ns into 20 pF of n-well | sf/80 | 150 ns | 50.03 ns | 152.1 ns / 128.1 ns / 8.224 ns (0 of 100 fail) | **PASS** |
| spec:gbw | gbw | &ge; 6 MHz | (spec specs/well_buf.spec:26) | ss/80 | 8.172 MHz | 2.172 MHz | 8.147 MHz / 10.32 MHz / 787.1 kHz (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 2 MV/s | (spec specs/well_buf.spec:22) | sf/27 | 2.803 MV/s | 803.5 kV/s | 2.664 MV/s / 3.027 MV/s / 169.6 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 800 mV | (spec specs/well_buf.spec:39) | ff/80 | 200.4 mV | 599.6 mV | 242.9 mV / 197.1 mV / 18.36 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.15 V | (spec specs/well_buf.spec:40) | sf/80 | 1.649 V | 498.8 mV | 1.655 V / 1.665 V / 3.459 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 800 mV | (spec specs/well_buf.spec:37) | fs/-20 | 610 mV | 190 mV | 655 mV / 549 mV / 47.78 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1.15 V | (spec specs/well_buf.spec:38) | sf/-20 | 1.105 V | -45 mV | 1.17 V / 1.256 V / 40.45 mV (0 of 100 fail) | **FAIL** |
| spec:imax | iq | &le; 120 uA | (spec specs/well_buf.spec:42) | sf/80 | 77.41 uA | 42.59 uA | 86.7 uA / 77.69 uA / 3.6 uA (0 of 100 fail) | **PASS** |

Result: **FAIL**.

Wall time of the whole check run: 3127.4 s; ngspice analysis time summed over its decks: 6407.4 s.
