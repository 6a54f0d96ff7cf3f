# well_buf: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-16. Block blocks/well_buf/well_buf.spice, spec specs/well_buf.spec (config open); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | sf/-20 | 68.06 dB | 8.057 dB | 69.32 dB / 69.87 dB / 0.2054 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | ff/-20 | 73.16 deg | 13.16 deg | 71.3 deg / 73.79 deg / 0.8794 deg (0 of 100 fail) | **PASS** |
| well_settle | settle_time | &le; 200 ns | settles to 1% within 200 ns into 20 pF of n-well | ss/80 | 144 ns | 55.99 ns | 150.5 ns / 130.7 ns / 8.924 ns (0 of 100 fail) | **PASS** |
| spec:gbw | gbw | &ge; 6 MHz | (spec specs/well_buf.spec:25) | ss/80 | 8.012 MHz | 2.012 MHz | 7.039 MHz / 9.665 MHz / 787 kHz (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 2 MV/s | (spec specs/well_buf.spec:21) | fs/80 | 2.931 MV/s | 931.1 kV/s | 2.571 MV/s / 2.977 MV/s / 157.7 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 800 mV | (spec specs/well_buf.spec:62) | ff/80 | 200.4 mV | 599.6 mV | 242.3 mV / 202.1 mV / 15.55 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.55 V | (spec specs/well_buf.spec:63) | sf/80 | 1.649 V | 98.85 mV | 1.657 V / 1.665 V / 3.372 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 800 mV | (spec specs/well_buf.spec:60) | fs/-20 | 610 mV | 190 mV | 640 mV / 549 mV / 45.96 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1.05 V | (spec specs/well_buf.spec:61) | sf/-20 | 1.105 V | 55 mV | 1.185 V / 1.251 V / 35.2 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 120 uA | (spec specs/well_buf.spec:65) | sf/80 | 77.4 uA | 42.6 uA | 85.81 uA / 77.39 uA / 3.855 uA (0 of 100 fail) | **PASS** |

Result: **PASS**.

Wall time of the whole check run: 636.0 s; ngspice analysis time summed over its decks: 215.6 s.
