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
| bleed | XBLEED 20 µA from ib_aux (1.25 µA per mirror finger) | Gives the pass device 17.5 µA at no load (20 µA less the clamp reference's 2.5 µA), for its gm and the VPWR pole. It was 25 µA; the no-load phase margin sets the floor (see Current) |
| floor max and level shift | XFN (in_rep), XFL (vfl): native nfet_03v3_nvt followers on one 1.25 µA sink (wired max); XFD (VDD) on an equal sink | well_buf sees max(in_rep, vfl) − VDD at 0.8..1.05 V, inside its nmos pair's range. Units 2:2:3 split the weak-inversion wired-max error (−18..+13 mV instead of 0..+46 mV). |
| well amplifier | XWA = `well_buf` (inp = floor, inn = VDD, out = vnw, on vbat) | Its Miller output stage drives the 20 pF n-well directly |
| **clamp group** | XCLREF (native diode on VDD, 2.5 µA from a 1:2 pfet mirror on vbat), XCLD (native diode L=0.6 stacked on it, same current: the cascode bias vcb ≈ VDD + 0.3 V), XCLC (24 native units, cascode from vbat, gate vcb) and **XCLAMP** (20 native units, follower from the cascode's source ncl, source on vnw) | One-sided selection and forward-bias clamp: XCLAMP sources the amplifier's 65 µA sink when the floor is inactive, which holds VPB ≈ VDD. It turns off when the amplifier raises VPB. XCLC holds XCLAMP's drain at a VDD-referred level, so VBAT no longer reaches VPB through XCLAMP's DIBL (Line). The fault test removes XCLAMP. |

### The well_buf redesign (issue 3, "Gap 1")

`specs/well_buf.spec` now has `config open`, ICMR 0.8..1.05 V and swing 0.8..1.55 V. The derivation is in the spec's comments.
- The amplifier no longer follows the well. It compares the floor with VDD, both level-shifted by native followers, and its output stage is the well driver.
- The sizer can deliver a linear swing of 0.8..1.59 V at most ("nearest feasible swing_hi 1.59", ss 80 °C), so the spec asks for 1.55 V.
- Above that, the output stage is railed. It still pulls VPB to 1.77–1.78 V (measured), but the floor is no longer held exactly. See ff 80 °C and fs 27/80 °C below.
- The block was re-sized with the current sizer: `tclsh bin/tame size specs/well_buf.spec -sim 1`. Predicted against simulated at tt 27 °C: gain 70.1/69.9 dB, GBW 9.76/9.58 MHz, PM 73.3/73.8°, 75 µA.

## Measured (ideal bench stimulus: Iref currents, vfl = 0.833 V, 20 pF on vnw; 100-stage inv_1 chain)

**Remeasured 2026-12-16 with the cascoded clamp and the current cut (commits 415952d, 2dec66b)**: this chain table, the phase-margin table, the line table, and the short-form start-up at tt 27, ss −20 and ff 80 °C with the clamp-removed fault at tt 27 °C. The 1 ms start-up runs further down are **older** (the netlist before these changes). The chain decks of this table ran while `tame/bench_chain.tcl` in the working tree carried another session's uncommitted `.nodeset` start guess; the line decks ran without it, and the two agree at tt 27 °C (686.0 against 686.4 ps, VBAT 1.8 against 1.62 V).

Decks: `tame::loop::chain_deck` (through `tame::chain::deck -mode netlist`). The loop's own current is the battery current less the bench's 56.5 µA and the chain's supply current. The 56.5 µA are the replica and bias currents that the core will feed from vbat.

| corner | T (C) | VDD (V) | VPB (V) | VPB - VDD (V) | delay (ps/stage) | loop current from VBAT (uA) |
|---|---|---|---|---|---|---|
| tt | -20 | 0.990 | 0.992 | +0.002 | 714 | 141.3 |
| tt | 0 | 0.953 | 0.957 | +0.005 | 700 | 141.5 |
| tt | 27 | 0.902 | 0.913 | +0.011 | 686 | 141.7 |
| tt | 55 | 0.851 | 0.872 | +0.021 | 683 | 142.0 |
| tt | 80 | 0.842 | 1.093 | +0.251 | 664 | 143.8 |
| ss | -20 | 1.069 | 1.062 | -0.007 | 684 | 141.5 |
| ss | 27 | 0.984 | 0.980 | -0.003 | 662 | 141.9 |
| ss | 80 | 0.889 | 0.894 | +0.005 | 658 | 142.2 |
| ff | -20 | 0.893 | 0.911 | +0.017 | 861 | 141.0 |
| ff | 27 | 0.828 | 1.054 | +0.225 | 796 | 143.0 |
| ff | 80 | 0.813 | 1.769 | +0.956 | 732 | 147.7 |
| sf | -20 | 1.086 | 1.105 | +0.020 | 637 | 142.2 |
| sf | 27 | 0.997 | 1.039 | +0.042 | 604 | 142.8 |
| sf | 80 | 0.901 | 0.973 | +0.072 | 577 | 143.3 |
| fs | -20 | 0.923 | 1.181 | +0.258 | 867 | 142.4 |
| fs | 27 | 0.903 | 1.692 | +0.789 | 804 | 146.2 |
| fs | 80 | 0.830 | 1.781 | +0.950 | 846 | 147.1 |

Against the previous netlist (uncascoded clamp of 12 units, 25 µA bleed): the loop current fell by 11.2–11.6 µA at every point (152.4–158.9 → 141.0–147.7 µA). The clamp's offset where the floor is inactive fell from −0.009..+0.059 V to −0.007..+0.042 V (tt 27 °C: +0.030 → +0.011 V), so the tt delays rose by 2–4 ps; the floor-limited points moved by at most 3 ps.

Against the hand analysis' "floor, kn = 0.55" row (ideal blocks):

| figure | hand analysis | this netlist | verdict |
|---|---|---|---|
| VDD range, 15 points | 0.800..1.082 V | 0.813..1.086 V | inside 0.8–1.2 V. The low end is ff 80 °C, where the well amplifier is railed (VPB 1.77 V) and VDD sits 20 mV under the 0.833 V floor. |
| delay range | 558..840 ps | 577..867 ps | **slightly over at the top**: ff −20 °C 861 ps, fs −20 °C 867 ps and fs 80 °C 846 ps, +2..+3 %. fs 80 °C is rail-limited (VPB 1.78 V, VDD 0.830 V against the nfet floor's 0.897 V). |
| VPB − VDD | 0..+0.97 V | −0.007..+0.956 V | In steady state never below −0.01 V. Where the floor is inactive, the clamp's offset is −0.007..+0.042 V (sf 27 °C; tt −20..55 °C +0.002..+0.021 V), and moves by ~10 mV over VBAT (Line). |
| tt TC, box over −20/0/27/55/80 °C | 0.051 %/°C | 0.073 %/°C | meets ≤ 0.1 %/°C (was 0.075). The residue over the ideal: the clamp's small positive offset (+2..+21 mV VPB) and the floor's +10 mV at 80 °C. |
| tt 27 °C delay | 666 ps | 686 ps | +3.0 %: VPB sits 11 mV above VDD (the clamp's offset) and VDD 0.902 V |

**Line** (VBAT 1.62 → 1.98 V, ideal Iref; remeasured, `tame::loop::chain_deck tt {...} {1.62 1.98}`):

| corner, T (°C) | delay at 1.62 / 1.98 V (ps) | VDD at 1.62 / 1.98 V (V) | VPB at 1.62 / 1.98 V (V) | delay line sensitivity (%/V) | before the cascode (%/V) |
|---|---|---|---|---|---|
| tt −20 | 714.5 / 714.2 | 0.9897 / 0.9911 | 0.9868 / 0.9965 | 0.14 | 0.47 |
| tt 0 | 700.2 / 699.6 | 0.9517 / 0.9532 | 0.9520 / 0.9617 | 0.24 | 0.72 |
| tt 27 | 686.4 / 685.7 | 0.9012 / 0.9026 | 0.9078 / 0.9174 | 0.29 | 0.90 |
| tt 55 | 683.0 / 682.1 | 0.8503 / 0.8512 | 0.8701 / 0.8755 | 0.39 | 1.44 |
| tt 80 | 663.8 / 664.1 | 0.8419 / 0.8413 | 1.0954 / 1.0899 | 0.12 | 0.21 |
| ss −20 | 684.3 / 683.8 | 1.0649 / 1.0698 | 1.0379 / 1.0672 | 0.20 | – |

Every tt point meets ≤ 0.5 %/V, the loop's share of the 2 %/V row (worst 0.39 %/V at 55 °C). The cause before was XCLAMP's drain on vbat: the native device's DIBL moved VPB by 37 mV over the VBAT range where the floor is inactive. The cascode XCLC now takes the VBAT swing. Its own DIBL moves XCLAMP's drain by ~45 mV, and that reaches VPB as ~10 mV (tt −20..27 °C: 9.6–9.7 mV; VDD moves 1.5 mV). The delay differences are 0.3–0.9 ps, so the last digit of these figures is at the chain bench's resolution.

The low battery end: at VBAT 1.62 V every point above works, and VPB stays within 30 mV of VDD (ss −20 °C: −0.027 V, the worst). At ss −20 °C the cascode bias vcb (VDD + 0.5 V ≈ 1.59 V at VBAT 1.8 V) runs out of headroom below ~1.8 V: XBPR leaves saturation, vcb and vgn sag, and VPB − VDD goes from −0.007 V (1.8 V) to −0.027 V (1.62 V). That is why ss −20 °C moves 29 mV in VPB over the range, but its delay still moves only 0.20 %/V. The regulator phase margin at VBAT 1.62 V is 89/118/119° (tt 27 °C, loads 0/20/200 µA) and 97/122/100° (ss −20 °C).

**Regulator phase margin** (remeasured; Tian probe at the pass-device drain, `tame::loop::pm_deck`; the loads are DC sinks on VPWR; the chain's switching peak is about 10 µA at 1.08 V):

| corner | −20 °C: 0 / 20 µA / 200 µA | 27 °C | 80 °C |
|---|---|---|---|
| tt | 96 / 123 / 100° | 89 / 118 / 119° | 65 / 99 / 134° |
| ss | 97 / 123 / 99° | 90 / 119 / 117° | 86 / 115 / 135° |
| ff | 90 / 116 / 128° | 68 / 100 / 131° | 75 / 105 / 135° |
| sf | 97 / 124 / 96° | 90 / 119 / 114° | 86 / 115 / 132° |
| fs | 77 / 109 / 107° | 77 / 109 / 122° | 80 / 110 / 135° |

Minimum: 65° (tt 80 °C, no load; it was 74° with the 25 µA bleed); ≥ 60° at every corner, temperature and load. The crossing is 3.1–4.5 MHz at no load (up to 49 MHz at 200 µA). The DC loop gain is 94–100 dB where the well is inactive. Where the well loop is active (tt 80, ff 27/80, fs), the probe's return ratio also carries the well path, and a0 reads 79–149 dB there. The lowest no-load margins are at those well-active points.

**Start-up** (older tables below, the netlist before the cascode and the current cut; remeasured short form after them) (`tame::loop::startup_deck`, through `tame::chain::startup_deck`: VBAT 0 → 1.8 V, the bench currents and vfl ramp with it). "gap" is the minimum over the run of VPB − VDD (the limit is −0.40 V). "tset" is the time to 1 % of the final VDD, counted from the start of the ramp.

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

**Start-up remeasured** with this netlist (`tests/loop.test`, 1 µs ramp, no chain): final VDD 0.902 / 1.069 / 0.813 V, min(VPB − VDD) −0.005 / −0.024 / −0.000 V, peak VDD 1.006 / 1.126 / 0.861 V, tset 1.23 / 1.12 / 1.49 µs, ripple < 1e-11 V at tt 27 / ss −20 / ff 80 °C. Clamp removed at tt 27 °C: min(VPB − VDD) −0.931 V (caught), final VDD 0.849 V. The 1 ms runs and the noclamp runs at ss −20 and ff 80 °C were not repeated.

Without XCLAMP, nothing sources the well amplifier's 65 µA sink while the floor is inactive, so the sink pulls VPB down far below VDD. The fault therefore shows in steady state, not only during start-up: at tt 27 °C the final VPB sits 0.66 V under VDD. At ss −20 °C the loop oscillates (642 mV of ripple). Both violate the 0.40 V limit, and the test catches it (tt 27 °C). **At ff 80 °C the fault is not caught:** the floor is active there, so the amplifier itself holds VPB high. The only dip is during the ramp (−0.25 V), inside the limit. The row catches the fault wherever the floor is inactive, which is most corners.

**well_buf sign-off** after the re-size (`tclsh bin/tame signoff well_buf -points ci`, exit 0):
- LVS matches uniquely; Magic and KLayout DRC are clean; the layout check passes.
- Every figure passes before and after C and R+C extraction at tt 27 °C, ss 80 °C, ff −20 °C, sf −20 °C and fs −20 °C. Worst cases: PM 68.1° (pex_rc, ff −20 °C); swing_hi 1.654 V (ss 80 °C); icmr_hi 1.105 V (sf −20 °C, against 1.05 V); settling 149 ns; 77 µA.
- `tests/layout.test`: 54/54 pass. `tests/signoff.test` as a whole was not run: it also signs off ref_amp, and I did not have the time or the ngspice slots. Its well_buf half is the command above.

**Current** (remeasured): the loop's own current is 141.0–147.7 µA from VBAT (it was 152.4–158.9 µA). Add the 56.5 µA that the core feeds into it (replicas and amplifier biases), and the loop takes 197.5–204.2 µA. That leaves 96–103 µA of the 300 µA for the reference core (section 8 estimates 77 µA).

Where the 11.4 µA came from (tt 27 °C, VBAT 1.8 V): the bleed 25 → 20 µA (−5 µA); the ib_aux mirror now has 4 input fingers (1.25 µA each), so the level-shifter sinks are 1.25 µA each (−2.5 µA) and the clamp reference runs from a 1.25 µA leg at 1:2 (−3.75 µA: 5 + 5 µA → 1.25 + 2.5 µA). The clamp reference's current returns through VDD and offsets the bleed, so the cascode, which shares it, adds nothing. The pass device carries 17.5 µA at no load (it was 20 µA).

**The brief's cut of ≥ 20 µA is not met (11.4 µA).** The rest of the loop's current is the well amplifier's 65 µA output sink (supplied by XCLAMP where the floor is inactive, by well_buf's own output device where it is active, so the same either way) and the two amplifiers' other branches, about 50 µA. Those are sized blocks and were not touched. The bleed is what remains, and its floor is the no-load phase margin. These are the minimum PMs over tt/ff/fs × −20/27/80 °C against the pass device's no-load current (trial netlists):

| pass current at no load | min PM | where |
|---|---|---|
| 17.5 µA (this netlist) | 65° | tt 80 °C |
| 12.5 µA | 52–54° | 54° tt 80 °C no load (Cdec 3.6 pF); 52° tt −20 °C at 200 µA (RZ L=34) |
| 10 µA | 32–49° | tt 80 / ff 27 °C no load, whether Cc is 7.6, 11 or 15 pF, Cdec 1.8–9 pF, RZ L=26–40 |
| 7.5 µA | 7° | tt 80 °C |

More RZ or less decoupling raises the no-load margin but lowers the 200 µA one, for example RZ L=40 at 10 µA: no load ≥ 56°, 200 µA 26°. The worst points are where the well loop is active. A way to go lower would be to take the well path's phase out of the regulator's crossing, but that changes the well loop's own dynamics and needs its start-up runs. It was not tried.

**Area** (device estimate): MiM 6 × 1 265 µm² (Cc) + 3 × 1 818 µm² (decoupling) = 13 000 µm², about 0.013 mm². Then well_buf 4 840 µm² (signed-off layout), supply_amp about 1 500 µm², and replicas, followers, the clamp group (now 1 + 1 + 24 + 20 native units: the cascode added 25, the clamp 8; the native device's own diffusion and implant spacing, not its W·L, sets their area, not estimated here) and bleed. The total is about 0.02 mm² before routing.

## What fails or is marginal, by how much

- Delay at ff −20 °C (861 ps), fs −20 °C (867 ps) and fs 80 °C (846 ps) is 2–3 % over the hand analysis' 840 ps maximum with ideal blocks. The brief has no row on this spread; the table's rows are σ/μ, TC and line.
- VDD at ff 80 °C is 0.813 V and at fs 80 °C 0.830 V. Both are inside 0.8–1.2 V, but 20 mV and 67 mV below their floors (0.833 V and 0.897 V): the well amplifier is railed at 1.77–1.78 V there. The well_buf's linear swing ends at 1.55–1.59 V, and VBAT = 1.62 V would lower the rail by a further 0.18 V (not simulated at those corners).
- Line: fixed. The loop alone now uses 0.12–0.39 %/V at tt (it was up to 1.44 %/V).
- Current: cut by 11.4 µA, not the 20 µA asked for. The bleed's floor is the no-load phase margin (65° at 20 µA, 52–54° at 15 µA).
- The floor's wired maximum reads −18..+13 mV off the exact max(in_rep, vfl).

## Commands

- `tclsh tests/loop.test`: short form at tt 27 °C, ss −20 °C and ff 80 °C (VDD, delay, VPB − VDD, current, PM at no load and 20 µA, 1 µs start-up without the chain, clamp-removed fault), and the line at tt 27 °C (VBAT 1.62 and 1.98 V, ≤ 0.5 %/V). 20 tests, 1 min 55 s with TAME_JOBS=2 on the shared machine.
- Full figures: `tame::loop::chain_deck`, `pm_deck`, `startup_deck` and `chain_table` (see `tame/loop.tcl`), run through `tame::ngspice::run`.
