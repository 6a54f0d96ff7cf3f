# well_buf: specification sign-off (long form)

Written by `tame check -long` (tame/check.tcl) on 2026-12-17. Block blocks/well_buf/well_buf.spice, spec specs/well_buf.spec (config open); 15 corner-temperatures, Monte Carlo 100 dies (D2D + mismatch, tt 27 C, seed 1). Limits from specs/table.tcl; spec rows from the spec file.

| row | figure | limit | brief | worst corner | worst value | margin | MC worst / mean / sigma | result |
|---|---|---|---|---|---|---|---|---|
| amp_gain | gain_db | &ge; 60 dB | >=60 dB DC gain | sf/-20 | 65.27 dB | 5.27 dB | 67.98 dB / 68.5 dB / 0.2156 dB (0 of 100 fail) | **PASS** |
| amp_pm | pm | &ge; 60 deg | >=60 deg phase margin | fs/-20 | 74.45 deg | 14.45 deg | 72.63 deg / 74.8 deg / 0.7366 deg (0 of 100 fail) | **PASS** |
| well_settle | settle_time | &le; 200 ns | settles to 1% within 200 ns into 20 pF of n-well | fs/80 | 166.8 ns | 33.24 ns | 170.5 ns / 158.6 ns / 4.004 ns (0 of 100 fail) | **PASS** |
| spec:gbw | gbw | &ge; 6 MHz | (spec specs/well_buf.spec:25) | ss/80 | 9.287 MHz | 3.287 MHz | 9.881 MHz / 11.12 MHz / 718.2 kHz (0 of 100 fail) | **PASS** |
| spec:slew | slew | &ge; 2 MV/s | (spec specs/well_buf.spec:21) | fs/-20 | 2.382 MV/s | 382.4 kV/s | 2.191 MV/s / 2.408 MV/s / 86.63 kV/s (0 of 100 fail) | **PASS** |
| spec:swing_lo | swing_lo | &le; 800 mV | (spec specs/well_buf.spec:62) | ss/80 | 256.7 mV | 543.3 mV | 239 mV / 235.1 mV / 1.741 mV (0 of 100 fail) | **PASS** |
| spec:swing_hi | swing_hi | &ge; 1.55 V | (spec specs/well_buf.spec:63) | ss/80 | 1.509 V | -41.32 mV | 1.52 V / 1.526 V / 2.726 mV (100 of 100 fail) | **FAIL** |
| spec:icmr_lo | icmr_lo | &le; 800 mV | (spec specs/well_buf.spec:60) | fs/-20 | 610 mV | 190 mV | 615 mV / 531.9 mV / 56 mV (0 of 100 fail) | **PASS** |
| spec:icmr_hi | icmr_hi | &ge; 1.05 V | (spec specs/well_buf.spec:61) | sf/-20 | 1.06 V | 10 mV | 1.155 V / 1.198 V / 20.94 mV (0 of 100 fail) | **PASS** |
| spec:imax | iq | &le; 120 uA | (spec specs/well_buf.spec:65) | sf/80 | 66.88 uA | 53.12 uA | 72.12 uA / 66.51 uA / 2.19 uA (0 of 100 fail) | **PASS** |

Every point that fails:

- `spec:swing_hi` at tt/-20: 1.539 V
- `spec:swing_hi` at tt/27: 1.526 V
- `spec:swing_hi` at tt/80: 1.512 V
- `spec:swing_hi` at ff/-20: 1.542 V
- `spec:swing_hi` at ff/27: 1.53 V
- `spec:swing_hi` at ff/80: 1.516 V
- `spec:swing_hi` at ss/-20: 1.536 V
- `spec:swing_hi` at ss/27: 1.523 V
- `spec:swing_hi` at ss/80: 1.509 V
- `spec:swing_hi` at sf/-20: 1.525 V
- `spec:swing_hi` at sf/27: 1.52 V
- `spec:swing_hi` at sf/80: 1.509 V
- `spec:swing_hi` at fs/-20: 1.541 V
- `spec:swing_hi` at fs/27: 1.528 V
- `spec:swing_hi` at fs/80: 1.514 V

Result: **FAIL**.

Wall time of the whole check run: 3462.5 s; ngspice analysis time summed over its decks: 697.0 s.
