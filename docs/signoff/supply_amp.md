# supply_amp: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-16. Block blocks/supply_amp/supply_amp.spice, spec specs/supply_amp.spec (config open); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | ss/80 | 66.23 dB | 6.235 dB | 62.05 dB / 68.68 dB / 2.31 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | sf/-20 | 78.45 deg | 18.45 deg | 76.99 deg / 78.72 deg / 0.6666 deg (0 of 100 fail) | **PASS** |
| supply_gbw | gbw | &ge; 20 MHz | GBW >=20 MHz | ss/80 | 20.82 MHz | 821.2 kHz | 19.99 MHz / 23.01 MHz / 1.247 MHz (1 of 100 fail) | **FAIL** |
| spec:slew | slew | &ge; 10 MV/s | (spec specs/supply_amp.spec:26) | sf/-20 | 8.701 MV/s | -1.299 MV/s | 5.7 MV/s / 8.782 MV/s / 1.07 MV/s (88 of 100 fail) | **FAIL** |
| spec:swing_lo | swing_lo | &le; 450 mV | (spec specs/supply_amp.spec:33) | fs/80 | 275.9 mV | 174.1 mV | 294 mV / 247.4 mV / 20.36 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.1 V | (spec specs/supply_amp.spec:34) | fs/80 | 1.394 V | 294 mV | 1.385 V / 1.426 V / 13.57 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 750 mV | (spec specs/supply_amp.spec:28) | fs/-20 | 555 mV | 195 mV | 640 mV / 552.5 mV / 54.95 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1.25 V | (spec specs/supply_amp.spec:29) | fs/80 | 1.435 V | 185 mV | 1.42 V / 1.466 V / 15.79 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 100 uA | (spec specs/supply_amp.spec:37) | ff/80 | 33.63 uA | 66.37 uA | 38.28 uA / 33.14 uA / 2.095 uA (0 of 100 fail) | **PASS** |
| spec:settle_time | settle_time | &le; 200 ns | (spec specs/supply_amp.spec:42) | sf/-20 | 61.58 ns | 138.4 ns | 110.2 ns / 62.84 ns / 9.173 ns (0 of 100 fail) | **PASS** |

Result: **FAIL**.

Wall time of the whole check run: 3127.4 s; ngspice analysis time summed over its decks: 6407.4 s.
