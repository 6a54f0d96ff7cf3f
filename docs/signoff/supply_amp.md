# supply_amp: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-16. Block blocks/supply_amp/supply_amp.spice, spec specs/supply_amp.spec (config open); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | fs/80 | 72.45 dB | 12.45 dB | 71.47 dB / 73.55 dB / 0.7317 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | sf/-20 | 73.84 deg | 13.84 deg | 72.21 deg / 74.53 deg / 1.017 deg (0 of 100 fail) | **PASS** |
| supply_gbw | gbw | &ge; 20 MHz | GBW >=20 MHz | ss/80 | 28.51 MHz | 8.505 MHz | 27.41 MHz / 31.34 MHz / 1.65 MHz (0 of 100 fail) | **PASS** |
| supply_gain | gain_db | &ge; 70 dB | >=60 dB DC gain | fs/80 | 72.45 dB | 2.447 dB | 71.47 dB / 73.55 dB / 0.7317 dB (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 10 MV/s | (spec specs/supply_amp.spec:30) | fs/-20 | 14.76 MV/s | 4.763 MV/s | 11.38 MV/s / 14.52 MV/s / 1.179 MV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 450 mV | (spec specs/supply_amp.spec:37) | fs/80 | 335.5 mV | 114.5 mV | 373 mV / 308.7 mV / 22.3 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.1 V | (spec specs/supply_amp.spec:38) | fs/80 | 1.239 V | 139.3 mV | 1.221 V / 1.287 V / 20.1 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 750 mV | (spec specs/supply_amp.spec:32) | fs/-20 | 465 mV | 285 mV | 680 mV / 577.6 mV / 60.66 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1.25 V | (spec specs/supply_amp.spec:33) | ff/80 | 1.3 V | 50 mV | 1.275 V / 1.337 V / 25.06 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 100 uA | (spec specs/supply_amp.spec:41) | fs/80 | 52.02 uA | 47.98 uA | 60.22 uA / 50.97 uA / 3.35 uA (0 of 100 fail) | **PASS** |
| spec:settle_time | settle_time | &le; 200 ns | (spec specs/supply_amp.spec:46) | fs/80 | 41.14 ns | 158.9 ns | 53.58 ns / 40.02 ns / 3.758 ns (0 of 100 fail) | **PASS** |

Result: **PASS**.

Wall time of the whole check run: 2968.8 s; ngspice analysis time summed over its decks: 966.7 s.
