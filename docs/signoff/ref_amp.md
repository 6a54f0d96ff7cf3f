# ref_amp: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-16. Block blocks/ref_amp/ref_amp.spice, spec specs/ref_amp.spec (config noninverting); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | ff/80 | 69.37 dB | 9.37 dB | 69.65 dB / 70.13 dB / 0.1273 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | ss/80 | 70.48 deg | 10.48 deg | 67.16 deg / 70.97 deg / 1.625 deg (0 of 100 fail) | **PASS** |
| ref_gbw | gbw | &ge; 10 MHz | GBW >=10 MHz into 2 pF | ss/80 | 14.87 MHz | 4.874 MHz | 12.33 MHz / 17.04 MHz / 1.394 MHz (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 2 MV/s | (spec specs/ref_amp.spec:17) | fs/80 | 7.941 MV/s | 5.941 MV/s | 6.148 MV/s / 7.941 MV/s / 772.6 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 750 mV | (spec specs/ref_amp.spec:26) | sf/80 | 97.02 mV | 653 mV | 87.66 mV / 83.63 mV / 1.906 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.15 V | (spec specs/ref_amp.spec:27) | sf/80 | 1.681 V | 530.7 mV | 1.651 V / 1.681 V / 10.79 mV (0 of 100 fail) | **PASS** |
| spec:icmr_lo | icmr_lo | &le; 750 mV | (spec specs/ref_amp.spec:21) | fs/-20 | 520 mV | 230 mV | 510 mV / 433.6 mV / 46.87 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1 V | (spec specs/ref_amp.spec:22) | sf/-20 | 1.125 V | 125 mV | 1.205 V / 1.266 V / 40.73 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 60 uA | (spec specs/ref_amp.spec:31) | sf/80 | 53.52 uA | 6.482 uA | 58.63 uA / 53.5 uA / 2.346 uA (0 of 100 fail) | **PASS** |
| spec:settle_time | settle_time | &le; 1 us | (spec specs/ref_amp.spec:35) | fs/80 | 57.39 ns | 942.6 ns | 72.68 ns / 56.54 ns / 4.912 ns (0 of 100 fail) | **PASS** |

Result: **PASS**.

Wall time of the whole check run: 2968.8 s; ngspice analysis time summed over its decks: 966.7 s.
