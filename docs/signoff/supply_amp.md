# supply_amp: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-17. Block blocks/supply_amp/supply_amp.spice, spec specs/supply_amp.spec (config open); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | fs/80 | 72.65 dB | 12.65 dB | 72.49 dB / 73.85 dB / 0.585 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | sf/-20 | 73.84 deg | 13.84 deg | 72.93 deg / 74.35 deg / 0.5511 deg (0 of 100 fail) | **PASS** |
| supply_gbw | gbw | &ge; 20 MHz | GBW >=20 MHz | ss/80 | 28.51 MHz | 8.505 MHz | 28.92 MHz / 31.41 MHz / 1.166 MHz (0 of 100 fail) | **PASS** |
| supply_gain | gain_db | &ge; 70 dB | >=60 dB DC gain | fs/80 | 72.65 dB | 2.65 dB | 72.49 dB / 73.85 dB / 0.585 dB (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 10 MV/s | (spec specs/supply_amp.spec:30) | fs/-20 | 14.76 MV/s | 4.763 MV/s | 13.1 MV/s / 15 MV/s / 731.9 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 450 mV | (spec specs/supply_amp.spec:37) | ff/80 | 450.7 mV | -718.6 uV | 462 mV / 421.9 mV / 19.83 mV (10 of 100 fail) | **FAIL** |
| spec:swing_hi | swing_hi | &ge; 1.1 V | (spec specs/supply_amp.spec:38) | fs/80 | 1.131 V | 31.24 mV | 1.138 V / 1.181 V / 19.35 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 750 mV | (spec specs/supply_amp.spec:32) | fs/-20 | 465 mV | 285 mV | 630 mV / 540.6 mV / 47 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1.25 V | (spec specs/supply_amp.spec:33) | ff/80 | 1.3 V | 50 mV | 1.295 V / 1.339 V / 18.34 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 100 uA | (spec specs/supply_amp.spec:41) | fs/80 | 52.02 uA | 47.98 uA | 57.32 uA / 50.66 uA / 2.808 uA (0 of 100 fail) | **PASS** |
| spec:settle_time | settle_time | &le; 200 ns | (spec specs/supply_amp.spec:46) | fs/80 | 41.14 ns | 158.9 ns | 43.26 ns / 38.79 ns / 1.472 ns (0 of 100 fail) | **PASS** |

Every point that fails:

- `spec:swing_lo` at ff/80: 450.7 mV

Result: **FAIL**.

Wall time of the whole check run: 3462.5 s; ngspice analysis time summed over its decks: 697.0 s.
