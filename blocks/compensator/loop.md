# tame_loop: the supply and well-bias loop at transistor level

Netlist: `blocks/compensator/loop.spice` (`.subckt tame_loop vbat vss vdd vnw ip_rep in_rep vfl ib_sup ib_well ib_aux`).
It holds only sky130_fd_pr devices and the two sized blocks `supply_amp` and `well_buf`, which it references by name.
Benches: `tame/loop.tcl` (namespace `tame::loop`, decks under `build/loop/`). Test: `tests/loop.test`.
The scheme is docs/hand-analysis.md section 5, "floor, kn = 0.55".

## What is in it

| part | devices | why |
|---|---|---|
| pfet replica | XPREP1..16: 16 separate pfet_01v8_hvt W=1 L=0.15, gate = drain = vss, sources at ip_rep (37 uA), bodies on vnw | Its VSG at kp·Iref is the supply target. 16 units for matching (section 6; 8 until issue 14, whose Monte Carlo with every die-to-die draw acting found the 8 units' mismatch the largest share of the compensated chain's σ: hand analysis section 14). |
| nfet floor replica | XNREP1: one nfet_01v8 W=0.65 L=0.15, diode connected, in_rep (11.5 uA) | The VDD that the cells' nfet needs to carry 0.55·Iref. One unit since issue 14 (two before): its 11.5 µA pays for most of the pfet replica's second eight units. |
| LDO | XEA = `supply_amp` (inp = VPWR, inn = ip_rep, on vbat); XPASS pfet_01v8_hvt 8 × 5/0.15 | Amplifier output range 0.45..1.1 V. A regular pfet of 100 µm put the gate at 1.22 V at no load, so its cascode went into triode (loop DC gain 18 dB). The hvt device puts the gate at 0.66..1.09 V. |
| LDO compensation | XCC 6 × MiM 25×25 (7.6 pF), in series with XRZ res_high_po_1p41 L=26 (≈6 kΩ), VPWR → pass gate | Miller pole splitting, with an LHP zero near the crossing |
| decoupling | XCDEC 3 × MiM 30×30 (5.5 pF) | With 10.9 pF the no-load PM was 39–43°; the chain's switching peak is only ~10 µA |
| bleed | XBLEED 20 µA from ib_aux (1.25 µA per mirror finger) | Gives the pass device 17.5 µA at no load (20 µA less the clamp reference's 2.5 µA), for its gm and the VPWR pole. It was 25 µA; the no-load phase margin sets the floor (see Current) |
| floor max and level shift | XFN (in_rep), XFL (vfl): native nfet_03v3_nvt followers on one 1.25 µA sink (wired max); XFD (VDD) on an equal sink | well_buf sees max(in_rep, vfl) − VDD at 0.8..1.05 V, inside its nmos pair's range. Units 2:2:3 split the weak-inversion wired-max error (−18..+13 mV instead of 0..+46 mV). |
| well amplifier | XWA = `well_buf` (inp = floor, inn = VDD, out = vnw, on vbat) | Its Miller output stage drives the 20 pF n-well directly |
| followers' cascode | XFC: native follower from vbat, gate on vcb, source fcas = the drains of XFN, XFL, XFD, XFV, XKFD | VBAT no longer moves the level shifters through their DIBL (fmax moved 24 mV over 1.62..1.98 V). Needed by the cap: without it VPB at the cap moved 8.5 mV and the ff 80 °C delay 2.2 %/V. No extra current. |
| **n-well cap** | XVD (hvt pfet W=0.42 L=0.15, body on vnw, diode) on XVS (1.25 µA): gv = VPB − VSG; XFV (2 native units) adds gv to the VDD side's wired maximum fvdd | Where the floor needs more VPB than well_buf can give at the low battery end, well_buf regulates VPB at floor + VSG(XVD) ≈ 1.45 V (ff 80 °C) / 1.50 V (fs 80 °C) instead of railing at VBAT − 0.05..0.14 V |
| **floor keeper** | XKFD/XKFS (VDD follower, copy of XFD), pair XKA/XKB (fmax vs fk, 1.25 µA tail), lvt pfet diode loads, mirrors to ks (I_A − 10/9·I_B), XKC 2.5 pF on ks, XKS pulls the pass gate vg through the 15 µA limiter XKL | Where VPB is capped, the replica target falls under the floor; the keeper overrides XEA and holds VDD about 9–10 mV (in fk − fmax) under the well loop's own threshold, i.e. at the floor. Integrating (ks high-impedance). Off where the well loop regulates VDD. Clamped off (XKCL sinks 2.5 µA from ks) unless XFV carries a share of fvdd, i.e. unless VPB is at its cap, so a mismatched copy of VDD cannot take the floor from the well loop (session 5). |
| **clamp group** | XCLREF (native diode on VDD, 2.5 µA from a 1:2 pfet mirror on vbat), XCLD (native diode L=0.6 stacked on it, same current: the cascode bias vcb ≈ VDD + 0.3 V), XCLC (24 native units, cascode from vbat, gate vcb) and **XCLAMP** (20 native units, follower from the cascode's source ncl, source on vnw) | One-sided selection and forward-bias clamp: XCLAMP sources the amplifier's 65 µA sink when the floor is inactive, which holds VPB ≈ VDD. It turns off when the amplifier raises VPB. XCLC holds XCLAMP's drain at a VDD-referred level, so VBAT no longer reaches VPB through XCLAMP's DIBL (Line). The fault test removes XCLAMP. |

### The well_buf redesign (issue 3, "Gap 1")

`specs/well_buf.spec` now has `config open`, ICMR 0.8..1.05 V and swing 0.8..1.55 V. The derivation is in the spec's comments.
- The amplifier no longer follows the well. It compares the floor with VDD, both level-shifted by native followers, and its output stage is the well driver.
- The sizer can deliver a linear swing of 0.8..1.59 V at most ("nearest feasible swing_hi 1.59", ss 80 °C), so the spec asks for 1.55 V.
- Above that, the output stage is railed. It still pulls VPB to 1.77–1.78 V (measured), but the floor is no longer held exactly. See ff 80 °C and fs 27/80 °C below.
- The block was re-sized with the current sizer: `tclsh bin/tame size specs/well_buf.spec -sim 1`. Predicted against simulated at tt 27 °C: gain 70.1/69.9 dB, GBW 9.76/9.58 MHz, PM 73.3/73.8°, 75 µA.

## Floor keeper and n-well cap (2026-12-16; every number in this section remeasured)

**The problem.** At ff and fs 80 °C the well loop needs VPB ≈ 1.9 V; well_buf's output rails at VBAT − 0.05..0.14 V. VDD then follows the hvt pfet replica's VSG under the floor max(in_rep, vfl). This bench, the netlist before this change (HEAD 1fdd002), VBAT 1.62 / 1.8 / 1.98 V:

| corner | VDD (V) | VPB (V) | delay (ps) | line (%/V, 1.62 vs 1.98 V) |
|---|---|---|---|---|
| ff 80 °C | 0.7915 / 0.8113 / 0.8231 | 1.548 / 1.752 / 1.878 | 738.9 / 732.0 / 730.1 | 3.3 |
| fs 80 °C | 0.8095 / 0.8294 / 0.8480 | 1.582 / 1.771 / 1.955 | 913.4 / 848.7 / 805.1 | 33 |
| fs 27 °C | 0.8912 / 0.9029 / 0.9037 | 1.575 / 1.689 / 1.697 | 821.5 / 804.8 / 804.5 | 5.7 |

**A keeper alone does not meet the line target: it makes it worse.** The first trial was the keeper as asked (no cap, followers' drains on vbat). It held VDD (ff 80 °C 0.8095 / 0.8120 / 0.8231 V, fs 80 °C 0.8721 / 0.8728 / 0.8734 V). But the delay moved far more: ff 80 °C 588.4 / 725.7 / 730.1 ps (67 %/V) and fs 80 °C 462.3 / 524.8 / 602.8 ps (84 %/V). VPB still follows VBAT (0.34 V over the range), and at these corners the delay depends on VPB and VDD almost exponentially (ff 80 °C: ~1 %/mV of VDD, ~0.5 ps/mV of VPB). Without a keeper the replica partly cancels the VPB swing (VPB up, VSG and VDD up), and that is why the baseline's ff figure is only 3.3 %/V. Holding VDD removes that cancellation. The line target therefore needs **both** VDD and VPB VBAT-independent. Hence three additions:

1. **n-well cap** (XFV, XVD, XVS): VPB stops at floor + VSG(hvt pfet) + follower offsets, below well_buf's rail at 1.62 V. The cap is 1.453 V at ff 80 °C and 1.495 V at fs 80 °C (rail 1.548 / 1.582 V), and 2–4 mV higher at 1.98 V. One pfet_01v8_lvt diode (W=2, 1.25 µA per unit ×2) gave a cap of 1.29 V and delays of 450 ps. With 2.5 µA in XVD (XVS ×2) the cap reached 1.511 V at 1.62 V, too near the rail: 1.511 / 1.528 V and a line of 5.1 %/V at ff 80 °C. The cap also acts at fs 27 °C (1.57–1.60 V), where it is railed at 1.62 V (below).
2. **cascode of the level shifters** (XFC): with the drains on vbat, the floor followers' DIBL moved fmax by 24 mV over the range, and XFV (another operating point) only 16 mV, so VPB at the cap moved 8.5 mV (ff 80 °C delay 500.0 / 503.0 / 504.0 ps, 2.2 %/V). On fcas: 2.2 mV, 0.70 %/V. As a side effect, the line at every other point is 0.03–0.61 %/V (table below).
3. **floor keeper** (XK*): the netlist's comments give the stage. Threshold: fmax − fk = 9.4 mV at ff 80 °C (c = 10/9: n·Ut·ln c ≈ 4.3 mV, the rest the stage's systematic offset). With c = 5/4 it was 14 mV and VDD 0.8079 V at ff 80 °C, 1.62 V. The keeper reads fk, a copy of XFD (3 units), so its threshold is a fixed step under the well loop's. That step, about 9–10 mV in VDD, is the margin against well_buf's offset where the well loop regulates VDD. There ks is 0.14–0.19 V (tt 80 °C, ff 27 °C) and XKS is off.

**Railed corners** (targets: VDD ≥ 0.81 V at 1.62 V, line ≤ 1.5 %/V; `tame::loop::chain_deck C {80} {1.62 1.8 1.98}`):

| corner | VDD (V) at 1.62 / 1.8 / 1.98 | VPB (V) | delay (ps) | line (%/V) | verdict |
|---|---|---|---|---|---|
| ff 80 °C | 0.8134 / 0.8135 / 0.8136 | 1.453 / 1.457 / 1.457 | 517.5 / 519.2 / 518.8 | 0.70 (largest spread, 1.7 ps: 0.91) | VDD PASS (3.4 mV margin), line PASS |
| fs 80 °C | 0.8751 / 0.8753 / 0.8754 | 1.495 / 1.499 / 1.500 | 427.8 / 428.4 / 428.4 | 0.39 | PASS |

Floor at fs 80 °C: in_rep ≈ 0.897 V. VDD sits 22 mV under it (the wired maximum's −18 mV plus the keeper's step).

**The cost: the railed corners are now fast.** VDD is held at the floor and VPB at the cap, so both the pfet and the nfet are stronger than the replica would make them. ff 80 °C falls from 732 to 519 ps, 7 % under the hand analysis' 558 ps (loop.test's window is ±5 %: **`loop-delay-ff80` FAILS**, 519 against 530 ps). fs 80 °C falls from 849 to 428 ps. The delay at these corners is set by the cap level, and the cap is bounded by well_buf's rail at 1.62 V. A cap 60 mV higher brings ff 80 °C to 547–557 ps but fails the line (5.1 %/V). No cap level inside the unchanged well_buf meets both the line and the ±5 % window at ff 80 °C: every 10 mV of cap is ~5 ps, and the window needs ~+25 mV, where the line is ~2–3 %/V (interpolated, not measured). That is left for the lead to decide: the hand analysis' delay window or the line target.

**Full table, VBAT 1.8 V** (remeasured, the whole netlist; loop current = the battery current less the bench's 56.5 µA and the chain):

| corner | T (C) | VDD (V) | VPB (V) | VPB - VDD (V) | delay (ps/stage) | loop current from VBAT (uA) |
|---|---|---|---|---|---|---|
| tt | -20 | 0.993 | 1.008 | +0.015 | 714.0 | 135.5 |
| tt | 0 | 0.955 | 0.974 | +0.019 | 699.0 | 135.7 |
| tt | 27 | 0.904 | 0.930 | +0.026 | 685.0 | 136.0 |
| tt | 55 | 0.853 | 0.890 | +0.037 | 680.7 | 136.4 |
| tt | 80 | 0.843 | 1.103 | +0.260 | 663.3 | 138.3 |
| ss | -20 | 1.072 | 1.079 | +0.007 | 683.4 | 135.4 |
| ss | 27 | 0.987 | 1.000 | +0.013 | 661.2 | 135.9 |
| ss | 80 | 0.893 | 0.917 | +0.024 | 655.4 | 136.4 |
| ff | -20 | 0.895 | 0.924 | +0.030 | 860.4 | 135.4 |
| ff | 27 | 0.829 | 1.062 | +0.233 | 795.9 | 137.5 |
| ff | 80 | 0.814 | 1.457 | +0.644 | 519.2 | 140.3 |
| sf | -20 | 1.088 | 1.121 | +0.033 | 636.6 | 136.1 |
| sf | 27 | 1.000 | 1.057 | +0.057 | 604.3 | 136.9 |
| sf | 80 | 0.904 | 0.993 | +0.090 | 576.3 | 137.7 |
| fs | -20 | 0.922 | 1.172 | +0.250 | 869.6 | 136.4 |
| fs | 27 | 0.894 | 1.600 | +0.706 | 816.6 | 139.5 |
| fs | 80 | 0.875 | 1.499 | +0.624 | 428.4 | 140.0 |

tt, against the netlist before this change in the same bench (VBAT 1.8 V): 714.0 / 699.0 / 685.0 / 680.7 / 663.3 ps against 713.9 / 699.0 / 685.0 / 680.6 / 664.4 ps at −20 / 0 / 27 / 55 / 80 °C. Every change is ≤ 0.17 % (tt 80 °C, −1.1 ps, from the cascoded followers: VDD +1.4 mV, VPB +11 mV there). The keeper is off at all five, and the TC box is unchanged (0.073 %/°C in this bench's numbers: (714.0 − 663.3)/688.6/100 °C). Loop current +4.5 µA (tt 27 °C: 136.0 against 131.5 µA in the same bench), inside the 15 µA allowed. At the railed corners the keeper's sink (≤ 15 µA) is XEA's own output current redirected: ff 80 °C 140.3 against 136.3 µA.

**Line, every corner** (remeasured, VBAT 1.62 / 1.8 / 1.98 V, delay line sensitivity 1.62 vs 1.98 V):

| point | delay (ps) | VDD (V) 1.62 / 1.98 | VPB (V) 1.62 / 1.98 | %/V |
|---|---|---|---|---|
| tt −20 | 714.1 / 714.0 / 713.8 | 0.9919 / 0.9933 | 1.002 / 1.012 | −0.12 |
| tt 0 | 699.5 / 699.0 / 698.9 | 0.9541 / 0.9555 | 0.968 / 0.978 | −0.25 |
| tt 27 | 685.4 / 685.0 / 684.7 | 0.9037 / 0.9052 | 0.925 / 0.935 | −0.28 |
| tt 55 | 681.2 / 680.7 / 680.2 | 0.8528 / 0.8539 | 0.887 / 0.894 | −0.41 |
| tt 80 | 663.4 / 663.3 / 663.2 | 0.8428 / 0.8430 | 1.102 / 1.103 | −0.10 |
| ss −20 | 683.7 / 683.4 / 683.2 | 1.0677 / 1.0725 | 1.055 / 1.085 | −0.17 |
| ss 27 | 661.5 / 661.2 / 661.0 | 0.9857 / 0.9878 | 0.993 / 1.005 | −0.24 |
| ss 80 | 656.1 / 655.4 / 654.7 | 0.8918 / 0.8937 | 0.911 / 0.922 | −0.61 |
| ff −20 | 860.9 / 860.4 / 860.0 | 0.8944 / 0.8954 | 0.920 / 0.928 | −0.29 |
| ff 27 | 796.1 / 795.9 / 795.7 | 0.8289 / 0.8291 | 1.061 / 1.062 | −0.13 |
| ff 80 | 517.5 / 519.2 / 518.8 | 0.8134 / 0.8136 | 1.453 / 1.457 | +0.70 |
| sf −20 | 636.7 / 636.6 / 636.5 | 1.0872 / 1.0887 | 1.116 / 1.125 | −0.06 |
| sf 27 | 604.3 / 604.3 / 604.2 | 0.9992 / 1.0007 | 1.051 / 1.061 | −0.03 |
| sf 80 | 576.5 / 576.3 / 576.0 | 0.9029 / 0.9045 | 0.988 / 0.998 | −0.21 |
| fs −20 | 869.8 / 869.6 / 869.4 | 0.9217 / 0.9219 | 1.171 / 1.173 | −0.12 |
| **fs 27** | 812.0 / 816.6 / 786.2 | 0.8917 / 0.8961 | 1.570 / 1.591 | **−8.8 (FAIL; 5.7 before)** |
| fs 80 | 427.8 / 428.4 / 428.4 | 0.8751 / 0.8754 | 1.495 / 1.500 | +0.39 |

(ff 80 °C: the largest spread is 1.62 against 1.8 V, 1.7 ps, 0.91 %/V if taken over the whole 0.36 V.)

**fs 27 °C fails the line, worse than before.** The cap there is 1.59–1.60 V (the floor, in_rep, and the hvt VSG are both higher at 27 °C than at 80 °C), so at 1.62 V well_buf is railed at 1.570 V again. The keeper is active at all three VBATs (ks 0.47–0.63 V). With both loops active at 1.98 V, the operating point settles slowly (ks 0.47 → 0.60 V, VPB 1.600 → 1.591 V over 20 µs after the op), and the 1.98 V chain delay (786 ps) was measured on that drift. A cap with a smaller temperature coefficient (a VSG with a PTAT part) would take fs 27 °C below the rail; it was not tried.

**Regulator phase margin** (remeasured, Tian probe at the pass-device drain. The keeper senses VPWR through XKFD on the sense side, so its loop is inside the probe), min over 0 / 20 / 200 µA:

| corner | VBAT 1.8 V: −20 / 27 / 80 °C, 0 / 20 / 200 µA | VBAT 1.62 V |
|---|---|---|
| tt | 96 / 123 / 100, 89 / 118 / 118, 63 / 98 / 134 | 98 / 123 / 100, 90 / 118 / 119, 64 / 98 / 134 |
| ss | 97 / 123 / 99, 90 / 119 / 116, 86 / 115 / 135 | 98 / 122 / 100, 90 / 119 / 117, 87 / 115 / 135 |
| ff | 90 / 116 / 127, 67 / 99 / 131, 63 / 94 / 129 | 89 / 115 / 128, 68 / 99 / 130, 65 / 95 / 129 |
| sf | 97 / 123 / 96, 91 / 119 / 113, 86 / 115 / 132 | 98 / 123 / 97, 91 / 119 / 114, 87 / 115 / 133 |
| fs | 75 / 108 / 108, 75 / 107 / 122, 68 / 93 / 116 | 76 / 108 / 108, 84 / 113 / 121, 71 / 94 / 116 |

Minimum 62.6° (ff 80 °C, no load, VBAT 1.8 V; the keeper is active there), ≥ 60° at all 15 points × 3 loads × both VBATs.

**n-well loop phase margin** (new probe: `tame::loop::pm_deck -loop well`, Tian probe at well_buf's output, variant `wprobe`; only where well_buf regulates), no load / 200 µA:

| point | VBAT 1.8 V | VBAT 1.62 V |
|---|---|---|
| ff 80 (capped) | 74.7 / 79.8°, fc 2.2 MHz, a0 48 dB | 81.9 / 85.2°, a0 23 dB |
| fs 80 (capped) | 73.0 / 78.2° | 85.2 / 87.9° |
| fs 27 (capped) | 76.7 / 80.5° | railed, no crossing |
| tt 80 (floor) | 70.5 / 73.8° | 71.1 / 74.3° |
| ff 27 (floor) | 74.5 / 76.6° | 75.7 / 77.5° |
| fs −20 (floor) | 72.0 / 75.0° | 72.2 / 75.1° |

At the cap at 1.62 V, well_buf has only 20–23 dB of loop gain left (its output is within 0.1 V of the rail). That is the reason the cap cannot go higher.

**Start-up** (remeasured, 1 µs ramp to 1.8 V, no chain, `startup_deck C T 1u plain`): final VDD / min(VPB − VDD) / peak VDD / tset / ripple:
tt 27 °C 0.9045 V / −0.012 V / 0.996 V / 1.17 µs / 6e-12;
ss −20 °C 1.0716 / −0.033 / 1.107 / 1.09 µs / 1e-11;
ff 80 °C 0.8136 / −0.000 / 0.860 / 5.72 µs / 6e-9;
fs 80 °C 0.8753 / −0.063 / 0.900 / 4.31 µs / 4e-9;
fs 27 °C 0.8956 / −0.079 / 0.966 / 1.49 µs / 2.8e-4 V;
ff 27 °C 0.8291 / −0.000 / 0.915 / 1.56 µs / 7e-11.
All are far inside the −0.40 V limit. Where the keeper acts, the settling is slower (ff 80 °C 5.7 µs, was 1.5 µs): ks charges XKC with ~1 µA. Clamp removed at tt 27 °C: min(VPB − VDD) −0.905 V (caught).

**tests/loop.test** (remeasured, TAME_JOBS=2, 2 min 14 s): 23 of 24 pass. New: `loop-keeper-ff80` (VDD ≥ 0.81 V at ff 80 °C, VBAT 1.62 V: 0.8134), `loop-fault-nokeeper` (XKS removed: VDD under 0.81 V, caught), `loop-line-ff80` (≤ 1.5 %/V: 0.70), `loop-wellpm-ff80` (n-well loop PM ≥ 60° at 1.62 V: 81.9). **Fails: `loop-delay-ff80`**, 519 ps against the hand window's 530 ps (see "The cost").

## Measured (ideal bench stimulus: Iref currents, vfl = 0.833 V, 20 pF on vnw; 100-stage inv_1 chain)

**Older (before the floor keeper and the n-well cap; the section above supersedes the chain, line, PM and start-up figures). Remeasured 2026-12-16 with the cascoded clamp and the current cut (commits 415952d, 2dec66b)**: this chain table, the phase-margin table, the line table, and the short-form start-up at tt 27, ss −20 and ff 80 °C with the clamp-removed fault at tt 27 °C. The 1 ms start-up runs further down are **older** (the netlist before these changes). The chain decks of this table ran while `tame/bench_chain.tcl` in the working tree carried another session's uncommitted `.nodeset` start guess; the line decks ran without it, and the two agree at tt 27 °C (686.0 against 686.4 ps, VBAT 1.8 against 1.62 V).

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

**Area** (device estimate): MiM 6 × 1 265 µm² (Cc) + 3 × 1 818 µm² (decoupling) = 13 000 µm², about 0.013 mm². Then well_buf 4 840 µm² (signed-off layout), supply_amp about 1 500 µm², and replicas, followers, the clamp group (now 1 + 1 + 24 + 20 native units: the cascode added 25, the clamp 8; the native device's own diffusion and implant spacing, not its W·L, sets their area, not estimated here) and bleed. The total is about 0.02 mm² before routing. The floor keeper adds XKC, 2 MiM tiles of 25 × 25 µm (2 530 µm², 2.5 pF), and 23 small FET units; the cap and the cascode add 12 native/hvt/nfet units.

## What fails or is marginal, by how much

- **Added with the floor keeper and the n-well cap** (section above):
  - `loop-delay-ff80` fails: ff 80 °C is 519 ps against the hand window's 530 ps (558 − 5 %); fs 80 °C is 428 ps (no test). The railed corners now run at VDD = floor and VPB = cap, and the cap is bounded by well_buf's rail at VBAT 1.62 V.
  - The line at fs 27 °C is −8.8 %/V (it was 5.7 %/V): the cap there (1.59–1.60 V) sits above the 1.62 V rail.
  - ff 80 °C VDD 0.8134 V at 1.62 V: 3.4 mV above the 0.81 V target. The margin is the keeper's step under the well loop's threshold (~9–10 mV), and that step is also the margin against well_buf's offset.

Older items (before the keeper; figures from the older tables):

- Delay at ff −20 °C (861 ps), fs −20 °C (867 ps) and fs 80 °C (846 ps) is 2–3 % over the hand analysis' 840 ps maximum with ideal blocks. The brief has no row on this spread; the table's rows are σ/μ, TC and line.
- VDD at ff 80 °C is 0.813 V and at fs 80 °C 0.830 V. Both are inside 0.8–1.2 V, but 20 mV and 67 mV below their floors (0.833 V and 0.897 V): the well amplifier is railed at 1.77–1.78 V there. The well_buf's linear swing ends at 1.55–1.59 V, and VBAT = 1.62 V would lower the rail by a further 0.18 V (not simulated at those corners).
- Line: fixed. The loop alone now uses 0.12–0.39 %/V at tt (it was up to 1.44 %/V).
- Current: cut by 11.4 µA, not the 20 µA asked for. The bleed's floor is the no-load phase margin (65° at 20 µA, 52–54° at 15 µA).
- The floor's wired maximum reads −18..+13 mV off the exact max(in_rep, vfl).

## Commands

- `tclsh tests/loop.test`: short form at tt 27 °C, ss −20 °C and ff 80 °C (VDD, delay, VPB − VDD, current, PM at no load and 20 µA, 1 µs start-up without the chain, clamp-removed fault), and the line at tt 27 °C (VBAT 1.62 and 1.98 V, ≤ 0.5 %/V). 20 tests, 1 min 55 s with TAME_JOBS=2 on the shared machine.
- Full figures: `tame::loop::chain_deck` (optional 5th argument: variant, e.g. `nokeeper`), `pm_deck` (`-loop reg` the regulator, `-loop well` the n-well loop), `startup_deck` and `chain_table` (see `tame/loop.tcl`), run through `tame::ngspice::run`.
- `tclsh tests/loop.test` now also runs ff 80 °C at VBAT 1.62 and 1.98 V (keeper, line), the keeper-removed fault, and the n-well loop's PM: 24 tests, 2 min 14 s with TAME_JOBS=2.

## Later change: the n-well cap at four units (lead, measured on the whole compensator)

The cap XFV/XVD held VPB at floor + one hvt VSG, 1.61 V at fs 27 °C. That is above the well amplifier's rail at VBAT 1.62 V (1.57 V), so at the low battery end the well railed instead of capping, the delay fell 4.3 % and the chain's line at fs 27 °C was 11.9 %/V (`tame comp`'s netlist, real reference core). XVD is now 4 units, which lowers the cap by ~0.08 V (1.51 V at fs 27 °C). Chain line on the whole compensator, VBAT 1.62/1.8/1.98 V:

| XVD units | fs 27 °C | ff 80 °C | fs 80 °C |
|---|---|---|---|
| 1 (before) | 11.9 %/V | – | – |
| **4 (now)** | **0.66 %/V** (614 ps) | **0.59 %/V** (465 ps, VDD 0.813 V) | **1.62 %/V** (350 ps) |
| 16 | 0.56 %/V | 0.80 %/V | 2.76 %/V |

`tests/loop.test` passes 24/24 with it. The delays at ff and fs 80 °C are now well under the hand analysis' range (the cap, not the replica, sets them there); no table row holds that spread.

## Keeper against well loop under mismatch (found in session 4, fixed in session 5)

On the long-form Monte Carlo's fastest die (die 81: 270 ps uncompensated, as fast as ff) the floor keeper, not the well loop, holds VDD (ks 0.81 V, VDD 0.873 V, 34 mV above the floor) and VPB stays at the clamp (0.886 V): 358 ps, where the ff corner gives 766 ps. The keeper's threshold sits 9–10 mV under the well loop's, but its copy of VDD (XKFD) and well_buf's (XFD) are separate native followers whose pair mismatch is 21 mV σ (3 × 0.42/0.5 µm, 60 draws; 10.4 mV at 12 units). The σ row passes on the sign-off dies (0.309 ≤ 1/3); without this die it would be 0.26. Fix at the circuit, next: one shared copy of VDD for both loops, or a keeper that acts only when VPB is at its cap. Details: `docs/hand-analysis.md` section 12.

Session 5 measured the weakness at the corners and tried five keepers (`docs/hand-analysis.md` section 12, "The keeper weakness, measured, and five keepers tried"). With XKFD at 1 unit (VDD read 37 mV low, a 1.8 σ draw) the session-4 keeper halved the delay wherever the well loop regulates VDD: ff 27 °C 795.9 → 359.9 ps, tt 80 °C 663.3 → 305.4 ps, fs −20 °C 869.6 → 398.3 ps.

**Adopted: the keeper's clamp** (XFVC, XKFB, XKPD, XKPG, XKGO, XKGD, XKEN, XKCR, XKCD, XKCL; the netlist's comments give the stage). The keeper's integrator ks is sunk by 2.5 µA unless the cap follower XFV carries a share of the fvdd sink, i.e. unless VPB is at its cap. Measured on the loop bench (ideal Iref):

| figure | session 4 | with the clamp |
|---|---|---|
| 37 mV step in XKFD, delay change at tt 80 / ff 27 / fs −20 °C | −54 / −55 / −54 % | +0.001 / +0.0006 / +0.0003 % |
| the same with XKCL removed (planted fault) | | −54 % at tt 80 °C (caught) |
| MC die 81 (whole compensator, tt 27 °C) | 358 ps, VPB 0.886 V | 704 ps, VPB 1.226 V |
| ff 80 °C, VBAT 1.62 / 1.98 V: VDD | 0.8128 / 0.8130 V | 0.8128 / 0.8130 V |
| ff 80 °C line (chain delay, loop bench) | 0.70 %/V | 0.15 %/V |
| regulator PM, ff 80 °C no load | 62.3° | 61.5° |
| n-well loop PM, ff 80 °C, VBAT 1.62 V | 81.9° | 75.3° |

`tests/loop.test`: 26 of 26 (new: `loop-keeperstep-tt80` and its fault `loop-fault-keeperclamp`).

Regulator phase margin with the clamp (Tian probe, min over −20/27/80 °C × 0/20/200 µA; every minimum is at 80 °C, no load):

| corner | VBAT 1.8 V | VBAT 1.62 V |
|---|---|---|
| tt | 63.3° | 64.0° |
| ff | 61.6° | 62.3° |
| ss | 86.6° | 87.0° |
| sf | 85.8° | 85.8° |
| fs | 70.0° | 70.5° |

n-well loop (well_buf regulating VPB at its cap, VBAT 1.62 V): ff 80 °C 75.3°, fs 80 °C 73.3°, fs 27 °C 88.2°. Whole compensator, long form: nine rows PASS, σ/μ ratio 0.251 over 100 dies (0.309 before the clamp).
