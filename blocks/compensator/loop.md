# tame_loop: the supply and well-bias loop at transistor level

Netlist: `blocks/compensator/loop.spice` (`.subckt tame_loop vbat vss vdd vnw ip_rep in_rep vfl ib_sup ib_well ib_aux`).
It holds only sky130_fd_pr devices and the two sized blocks `supply_amp` and `well_buf`, which it references by name.
Benches: `tame/loop.tcl` (namespace `tame::loop`, decks under `build/loop/`). Test: `tests/loop.test`.
The scheme is docs/hand-analysis.md section 5, "floor, kn = 0.55".

## What is in it

| part | devices | why |
|---|---|---|
| pfet replica | XPREP1..8: 8 separate pfet_01v8_hvt W=1 L=0.15, gate = drain = vss, sources at ip_rep (18.5 uA), bodies on vnw | Its VSG at kp·Iref is the supply target. 8 units for matching (section 6). |
| nfet floor replica | XNREP1..2: nfet_01v8 W=0.65 L=0.15, diode connected, in_rep (23 uA) | The VDD that the cells' nfet needs to carry 0.55·Iref |
| LDO | XEA = `supply_amp` (inp = VPWR, inn = ip_rep, on vbat); XPASS pfet_01v8_hvt 8 × 5/0.15 | Amplifier output range 0.45..1.1 V. A regular pfet of 100 µm put the gate at 1.22 V at no load, so its cascode went into triode (loop DC gain 18 dB). The hvt device puts the gate at 0.66..1.09 V. |
| LDO compensation | XCC 6 × MiM 25×25 (7.6 pF), in series with XRZ res_high_po_1p41 L=26 (≈6 kΩ), VPWR → pass gate | Miller pole splitting, with an LHP zero near the crossing |
| decoupling | XCDEC 3 × MiM 30×30 (5.5 pF) | With 10.9 pF the no-load PM was 39–43°; the chain's switching peak is only ~10 µA |
| bleed | XBLEED 25 µA from ib_aux | Gives the pass device 20 µA at no load, for its gm and the VPWR pole |
| floor max and level shift | XFN (in_rep), XFL (vfl): native nfet_03v3_nvt followers on one sink (wired max); XFD (VDD) on an equal sink | well_buf sees max(in_rep, vfl) − VDD at 0.8..1.05 V, inside its nmos pair's range. Units 2:2:3 split the weak-inversion wired-max error (−18..+13 mV instead of 0..+46 mV). |
| well amplifier | XWA = `well_buf` (inp = floor, inn = VDD, out = vnw, on vbat) | Its Miller output stage drives the 20 pF n-well directly |
| **clamp group** | XCLREF (native diode on VDD, 5 µA) and **XCLAMP** (12 native units, follower from vbat, source on vnw) | One-sided selection and forward-bias clamp: XCLAMP sources the amplifier's 65 µA sink when the floor is inactive, which holds VPB ≈ VDD. It turns off when the amplifier raises VPB. The fault test removes XCLAMP. |

### The well_buf redesign (issue 3, "Gap 1")

`specs/well_buf.spec` now has `config open`, ICMR 0.8..1.05 V and swing 0.8..1.55 V. The derivation is in the spec's comments.
- The amplifier no longer follows the well. It compares the floor with VDD, both level-shifted by native followers, and its output stage is the well driver.
- The sizer can deliver a linear swing of 0.8..1.59 V at most ("nearest feasible swing_hi 1.59", ss 80 °C), so the spec asks for 1.55 V.
- Above that, the output stage is railed. It still pulls VPB to 1.77–1.78 V (measured), but the floor is no longer held exactly. See ff 80 °C and fs 27/80 °C below.
- The block was re-sized with the current sizer: `tclsh bin/tame size specs/well_buf.spec -sim 1`. Predicted against simulated at tt 27 °C: gain 70.1/69.9 dB, GBW 9.76/9.58 MHz, PM 73.3/73.8°, 75 µA.

## Measured (ideal bench stimulus: Iref currents, vfl = 0.833 V, 20 pF on vnw; 100-stage inv_1 chain)

Decks: `tame::loop::chain_deck` (through `tame::chain::deck -mode netlist`). The loop's own current is the battery current less the bench's 56.5 µA and the chain's supply current. The 56.5 µA are the replica and bias currents that the core will feed from vbat.

| corner | T (C) | VDD (V) | VPB (V) | VPB - VDD (V) | delay (ps/stage) | loop current from VBAT (uA) |
|---|---|---|---|---|---|---|
| tt | -20 | 0.992 | 1.006 | +0.014 | 711 | 152.6 |
| tt | 0 | 0.955 | 0.975 | +0.020 | 696 | 152.8 |
| tt | 27 | 0.905 | 0.935 | +0.030 | 682 | 153.1 |
| tt | 55 | 0.854 | 0.898 | +0.043 | 677 | 153.4 |
| tt | 80 | 0.843 | 1.106 | +0.263 | 660 | 155.1 |
| ss | -20 | 1.068 | 1.059 | -0.009 | 681 | 152.6 |
| ss | 27 | 0.984 | 0.984 | -0.000 | 659 | 153.1 |
| ss | 80 | 0.891 | 0.907 | +0.016 | 654 | 153.5 |
| ff | -20 | 0.897 | 0.942 | +0.045 | 858 | 152.4 |
| ff | 27 | 0.829 | 1.061 | +0.232 | 793 | 154.2 |
| ff | 80 | 0.813 | 1.771 | +0.958 | 729 | 158.9 |
| sf | -20 | 1.088 | 1.118 | +0.031 | 634 | 153.4 |
| sf | 27 | 1.000 | 1.060 | +0.059 | 602 | 154.1 |
| sf | 80 | 0.905 | 1.001 | +0.097 | 574 | 154.8 |
| fs | -20 | 0.922 | 1.169 | +0.248 | 867 | 153.4 |
| fs | 27 | 0.903 | 1.688 | +0.785 | 802 | 157.3 |
| fs | 80 | 0.830 | 1.782 | +0.951 | 843 | 158.3 |

Against the hand analysis' "floor, kn = 0.55" row (ideal blocks):

| figure | hand analysis | this netlist | verdict |
|---|---|---|---|
| VDD range, 15 points | 0.800..1.082 V | 0.813..1.088 V | inside 0.8–1.2 V. The low end is ff 80 °C, where the well amplifier is railed (VPB 1.77 V) and VDD sits 20 mV under the 0.833 V floor. |
| delay range | 558..840 ps | 574..867 ps | **slightly over at the top**: ff −20 °C 858 ps, fs −20 °C 867 ps and fs 80 °C 843 ps, +2..+3 %. fs 80 °C is rail-limited (VPB 1.78 V, VDD 0.830 V against the nfet floor's 0.897 V). |
| VPB − VDD | 0..+0.97 V | −0.009..+0.958 V | In steady state never below −0.01 V. Where the floor is inactive, the clamp's offset is −0.01..+0.06 V, plus the VBAT dependence below. |
| tt TC, box over −20/0/27/55/80 °C | 0.051 %/°C | 0.075 %/°C | meets ≤ 0.1 %/°C. The residue over the ideal: the clamp's positive offset at cold (+14..+43 mV VPB) and the floor's +10 mV at 80 °C. |
| tt 27 °C delay | 666 ps | 682 ps | +2.4 %: VPB sits 30 mV above VDD (the clamp's offset) |

**Line** (tt, VBAT 1.62 → 1.98 V, ideal Iref):

| T (°C) | delay at 1.62 / 1.98 V (ps) | VDD at 1.62 / 1.98 V (V) | VPB at 1.62 / 1.98 V (V) | delay line sensitivity (%/V) |
|---|---|---|---|---|
| -20 | 711.9 / 710.7 | 0.9897 / 0.9949 | 0.9871 / 1.0232 | 0.47 |
| 0 | 697.6 / 695.8 | 0.9522 / 0.9576 | 0.9555 / 0.9921 | 0.72 |
| 27 | 683.3 / 681.1 | 0.9023 / 0.9078 | 0.9157 / 0.9528 | 0.90 |
| 55 | 679.2 / 675.7 | 0.8522 / 0.8570 | 0.8828 / 0.9155 | 1.44 |
| 80 | 659.7 / 660.2 | 0.8439 / 0.8429 | 1.1104 / 1.1025 | 0.21 |


The cause of the line sensitivity is XCLAMP's drain: it sits on vbat, and the native device's DIBL moves VPB by about 37 mV over the VBAT range where the floor is inactive. The loop uses part of the 2 %/V budget here, with a perfect Iref. A cascode on XCLAMP's drain would remove this; it was not done here.

**Regulator phase margin** (Tian probe at the pass-device drain, `tame::loop::pm_deck`; the loads are DC sinks on VPWR; the chain's switching peak is about 10 µA at 1.08 V):

| corner | −20 °C: 0 / 20 µA / 200 µA | 27 °C | 80 °C |
|---|---|---|---|
| tt | 102 / 124 / 100° | 95 / 120 / 118° | 74 / 103 / 134° |
| ss | 102 / 124 / 99° | 96 / 120 / 117° | 79 / 107 / 135° |
| ff | 95 / 117 / 127° | 76 / 103 / 131° | 82 / 107 / 135° |
| sf | 103 / 124 / 96° | 96 / 121 / 113° | 91 / 116 / 132° |
| fs | 86 / 113 / 105° | 91 / 116 / 119° | 86 / 112 / 135° |

Minimum: 74° (tt 80 °C, no load); ≥ 60° at every corner, temperature and load. The DC loop gain is 96–98 dB where the well is inactive, and the crossing is 3.6–7.6 MHz (up to 47 MHz at 200 µA).

**Start-up** (`tame::loop::startup_deck`, through `tame::chain::startup_deck`: VBAT 0 → 1.8 V, the bench currents and vfl ramp with it). "gap" is the minimum over the run of VPB − VDD (the limit is −0.40 V). "tset" is the time to 1 % of the final VDD, counted from the start of the ramp.

These runs **do not include the chain** (`chain 0`): the load is the 20 pF n-well and the loop's own 5.5 pF of decoupling. With the chain attached, a 1 µs start-up took more than 8 minutes per deck on the shared machine, and those runs were stopped unfinished. The chain's own wells and its standby current are small against these loads, but the runs with the chain attached are still open. The runs cover tt 27 °C, ss −20 °C and ff 80 °C, not all 15 points.

| deck | corner | T | ramp | chain | final VDD (V) | min(VPB − VDD) (V) | peak VDD (V) | tset (µs from 0) | ripple (mV) |
|---|---|---|---|---|---|---|---|---|---|
| startup_nc_plain_ff_1m | ff | 80 | 1m | no | 0.813 | +0.000 | 0.813 | 973.18 | 1.73e-09 |
| startup_nc_plain_ss_1m | ss | -20 | 1m | no | 1.068 | -0.045 | 1.068 | 889.64 | 2.36e-09 |
| startup_nc_plain_tt_1m | tt | 27 | 1m | no | 0.905 | -0.001 | 0.905 | 908.93 | 1.8e-09 |
| startup_short_plain_ff_1u | ff | 80 | 1u | no | 0.813 | -0.000 | 0.842 | 1.41 | 2.63e-10 |
| startup_short_plain_ss_1u | ss | -20 | 1u | no | 1.068 | -0.009 | 1.125 | 1.14 | 4.6e-10 |
| startup_short_plain_tt_1u | tt | 27 | 1u | no | 0.905 | -0.000 | 1.003 | 1.10 | 6.82e-10 |

**Clamp removed** (XCLAMP deleted, variant `noclamp`):

| deck | corner | T | ramp | chain | final VDD (V) | min(VPB − VDD) (V) | peak VDD (V) | tset (µs from 0) | ripple (mV) |
|---|---|---|---|---|---|---|---|---|---|
| startup_nc_noclamp_ss_1u | ss | -20 | 1u | no | 1.068 | -0.824 | 1.115 | 20.88 | 642 |
| startup_short_noclamp_tt_1u | tt | 27 | 1u | no | 0.851 | -0.661 | 0.979 | 1.65 | 2.68e-10 |
| startup_nc_noclamp_ff_1u | ff | 80 | 1u | no | 0.813 | -0.249 | 0.813 | 1.39 | 3.85e-10 |

Without XCLAMP, nothing sources the well amplifier's 65 µA sink while the floor is inactive, so the sink pulls VPB down far below VDD. The fault therefore shows in steady state, not only during start-up: at tt 27 °C the final VPB sits 0.66 V under VDD. At ss −20 °C the loop oscillates (642 mV of ripple). Both violate the 0.40 V limit, and the test catches it (tt 27 °C). **At ff 80 °C the fault is not caught:** the floor is active there, so the amplifier itself holds VPB high. The only dip is during the ramp (−0.25 V), inside the limit. The row catches the fault wherever the floor is inactive, which is most corners.

**well_buf sign-off** after the re-size (`tclsh bin/tame signoff well_buf -points ci`, exit 0):
- LVS matches uniquely; Magic and KLayout DRC are clean; the layout check passes.
- Every figure passes before and after C and R+C extraction at tt 27 °C, ss 80 °C, ff −20 °C, sf −20 °C and fs −20 °C. Worst cases: PM 68.1° (pex_rc, ff −20 °C); swing_hi 1.654 V (ss 80 °C); icmr_hi 1.105 V (sf −20 °C, against 1.05 V); settling 149 ns; 77 µA.
- `tests/layout.test`: 54/54 pass. `tests/signoff.test` as a whole was not run: it also signs off ref_amp, and I did not have the time or the ngspice slots. Its well_buf half is the command above.

**Current**: the loop's own current is 152–159 µA from VBAT. Add the 56.5 µA that the core feeds into it (replicas and amplifier biases), and the loop takes 209–215 µA. That leaves 85–91 µA of the 300 µA for the reference core (section 8 estimates 77 µA).

**Area** (device estimate): MiM 6 × 1 265 µm² (Cc) + 3 × 1 818 µm² (decoupling) = 13 000 µm², about 0.013 mm². Then well_buf 4 840 µm² (signed-off layout), supply_amp about 1 500 µm², and replicas, followers and bleed < 200 µm². The total is about 0.02 mm² before routing.

## What fails or is marginal, by how much

- Delay at ff −20 °C (858 ps), fs −20 °C (867 ps) and fs 80 °C (843 ps) is 2–3 % over the hand analysis' 840 ps maximum with ideal blocks. The brief has no row on this spread; the table's rows are σ/μ, TC and line.
- VDD at ff 80 °C is 0.813 V and at fs 80 °C 0.830 V. Both are inside 0.8–1.2 V, but 20 mV and 67 mV below their floors (0.833 V and 0.897 V): the well amplifier is railed at 1.77–1.78 V there. The well_buf's linear swing ends at 1.55–1.59 V, and VBAT = 1.62 V would lower the rail by a further 0.18 V (not simulated at those corners).
- Line: the loop alone uses up to 1.44 %/V (at 55 °C) of the 2 %/V row at tt (XCLAMP's DIBL).
- The floor's wired maximum reads −18..+13 mV off the exact max(in_rep, vfl).

## Commands

- `tclsh tests/loop.test`: short form at tt 27 °C, ss −20 °C and ff 80 °C (VDD, delay, VPB − VDD, current, PM at no load and 20 µA, 1 µs start-up without the chain, clamp-removed fault). 19 tests, 2 min 16 s with TAME_JOBS=2 on the shared machine (3 min 31 s on the first run under heavier load).
- Full figures: `tame::loop::chain_deck`, `pm_deck`, `startup_deck` and `chain_table` (see `tame/loop.tcl`), run through `tame::ngspice::run`.
