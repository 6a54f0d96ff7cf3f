# Hand analysis: the compensator's architecture and the specification table

This note fixes the specification table at the first milestone (issue 5). Every
figure here comes from a script under `analysis/` that anyone can rerun. Each
script prints its numbers and also writes them to `build/analysis/NAME.out`.
The decks are written by `tame/bench_chain.tcl` and run through
`tame::ngspice::run`. The device constants α, κ, VTH0 and m come from
`tame::fits::device` (see `docs/device-fits.md`).

| script | what it settles | wall time, 8 cores |
|---|---|---|
| `analysis/replica.tcl` | on-currents of the cells' devices; the VDD the nfet replica needs; the n-well offset the hvt pfet replica needs | 4 s |
| `analysis/junction.tcl` | the n-well forward-bias limit | 6 s |
| `analysis/reference.tcl` | Iref's TC against R1/R2 and Mn0's length; the formula against simulation | 15 s |
| `analysis/architecture.tcl` | the loop with ideal blocks on the chain, six schemes, five corners, five temperatures | 4 min per 2 schemes |
| `analysis/mc_chain.tcl` | σ/μ of the chain delay over D2D dies plus mismatch, uncompensated against compensated | 10 min |
| `analysis/sensitivity.tcl` | the delay's sensitivity to VDD, VPB and Iref, which sets the amplifiers' DC figures | 1 min |

Ideal elements appear only in these analysis decks. They are marked there
(`tame::chain::ideal_lines`, "analysis only") and never appear in a block
netlist.

## 1. The load at a fixed 0.9 V: the hvt pfet sets the delay

The chain bench (`tame::chain::deck -mode fixed`) reproduces the probe of the
kit exactly: 666 ps per stage at tt 27 °C, 2803 ps at −20 °C and 283 ps at
80 °C (`analysis/junction.tcl` and `tests/chain.test`).

The inv_1 devices carry these on-currents at VGS = VDS = 0.9 V, with no body
bias (`analysis/replica.tcl`):

| corner | In −20/27/80 °C (µA) | Ip −20/27/80 °C (µA) | Ip spread over T |
|---|---|---|---|
| tt | 18.0 / 20.9 / 23.5 | 0.52 / 2.31 / 6.33 | 12.1× |
| ff | 30.8 / 33.3 / 35.3 | 2.64 / 7.15 / 13.6 | 5.1× |
| ss | 10.9 / 13.6 / 16.1 | 0.12 / 0.70 / 2.65 | 21.7× |
| sf | 34.9 / 37.1 / 39.0 | 0.095 / 0.63 / 2.67 | 28.0× |
| fs | 7.1 / 9.5 / 11.8 | 2.85 / 6.94 / 12.8 | 4.5× |

At tt 27 °C the hvt pfet (W = 1 µm) carries 9.0 times less current than the
nfet (W = 0.65 µm): Ip/In = 0.1106. The pfet sits just below its threshold at
0.9 V, so its current moves 12× over −20..80 °C. The nfet current moves only
1.3×, because at 0.9 V the nfet is close to its zero-TC point. The chain's
delay is therefore about 90 % pfet. This decides the architecture (section 5).

## 2. Iref, the compensated delay, and the VDD the nfet replica needs

The nfet replica is the cells' device (nfet_01v8, W = 0.65 µm, L = 0.15 µm),
diode connected and fed with Iref. It needs this VDD over all five corners and
five temperatures (−20, 0, 27, 55, 80 °C), from `analysis/replica.tcl`:

| Iref (µA) | VDD min..max (V) | against 0.8–1.2 V |
|---|---|---|
| 6.0 | 0.684..0.889 | below by 116 mV |
| 10.0 | 0.727..0.926 | below by 73 mV |
| 14.0 | 0.760..0.954 | below by 40 mV |
| 18.0 | 0.788..0.978 | below by 12 mV |
| **20.9** | **0.806..0.994** | **inside** |
| 28.0 | 0.846..1.028 | inside |

At Iref = 20.9 µA the VDD per corner is (−20/0/27/55/80 °C):

| corner | VDD (V) |
|---|---|
| tt | 0.915 0.909 0.900 0.892 0.885 |
| ff | 0.858 0.852 0.844 0.836 0.831 |
| ss | 0.964 0.958 0.949 0.941 0.934 |
| sf | 0.837 0.831 0.822 0.813 0.806 |
| fs | 0.994 0.987 0.979 0.971 0.964 |

The lowest VDD always falls at sf 80 °C, where the nfet is fastest. Any Iref
below about 20 µA per replica unit puts sf and ff below 0.8 V. **Iref =
In(tt, 27 °C, 0.9 V) = 20.9 µA per unit nfet replica** is therefore the
lowest Iref that keeps every corner inside. With this choice the compensated
chain at tt 27 °C sits exactly at the uncompensated point: VDD = 0.900 V,
VPB = VDD, **666 ps per stage**. The pfet target is kp·Iref, with kp = Ip/In at
that point (0.1106, 2.31 µA per unit pfet replica).

### The n-well bias the hvt pfet replica needs (paper's scheme)

The pfet replica is pfet_01v8_hvt, W = 1 µm, L = 0.15 µm, at VSG = VSD = VDD
(the VDD above). It needs this n-well offset VPB − VDD to carry kp·Iref
(negative means forward bias; `analysis/replica.tcl`, sweep −0.6..+1.0 V):

| corner | −20 | 0 | 27 | 55 | 80 °C |
|---|---|---|---|---|---|
| tt | −0.376 | −0.231 | 0.000 | +0.277 | +0.550 |
| ff | −0.225 | +0.003 | +0.357 | +0.761 | > +1.0 |
| ss | −0.440 | −0.333 | −0.165 | +0.038 | +0.243 |
| sf | < −0.6 | < −0.6 | < −0.6 | −0.526 | −0.377 |
| fs | +0.877 | > +1.0 | > +1.0 | > +1.0 | > +1.0 |

The well's range is bounded on both sides. Below, the forward-bias limit is
VPB ≥ VDD − 0.40 V (section 3). Above, the buffer runs from the 1.8 V battery
rail, so VPB ≤ 1.8 V, which is VPB − VDD ≤ +0.81..+0.99 V depending on VDD.

- tt fits, needing −0.376..+0.550.
- ss clamps at −20 °C (needs −0.44).
- ff clamps at 80 °C (needs VPB > 1.83 V).
- sf needs more than 0.6 V of forward bias below 27 °C, which is out by more than 0.2 V.
- fs needs VPB > 1.98 V from 0 °C up, which is out by more than 0.18 V.

Changing kp moves the whole table up or down. With kp = 0.071 (tt 27 °C at
+0.2 V), ff and fs go further out. The spread that the well must cover, from
sf (forward) to fs (reverse), exceeds the 1.2–1.4 V window at every kp and
every Iref tried (8, 12 and 20.9 µA). **No Iref keeps every corner inside
with the paper's scheme:** sf falls out on the forward side and fs on the
reverse side. The cause is that the nfet replica leads VDD. At sf the nfet is
fast, so VDD is low (0.82 V) exactly where the pfet is weak. At fs it is the
other way round. Section 5 changes which replica leads.

## 3. The n-well forward-bias limit: 0.40 V

When VPB goes below VPWR, the p+ source and drain of every pfet in the block
forward-bias into the n-well. The vertical pnp (p+ emitter, n-well base,
substrate collector) then injects part of that current into the substrate.
`analysis/junction.tcl` takes the p+/n-well junction from the hvt pfet's own
BSIM4 junction model (jss, jsws, njs 1.2556, xtis 2). It uses the inv_1
layout's diffusions: 0.26 µm² and 2.52 µm per side, with source and drain both
at VPWR, the output-high worst case.

The current per inv_1 cell is the same at ff, tt and ss, since the junction
has no FET corner. It is, in nA:

| T | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|---|---|---|---|
| −20 °C | < 0.001 | < 0.001 | < 0.001 | 0.001 | 0.004 | 0.021 | 0.12 |
| 27 °C | 0.001 | 0.004 | 0.018 | 0.083 | 0.38 | 1.8 | 8.3 |
| 80 °C | 0.11 | 0.40 | 1.5 | 5.4 | **20** | 74 | 274 |

The kit's vertical pnp (`sky130_fd_pr__pnp_05v5_W0p68L0p68`) at VEB = 0.4 V,
ff 80 °C, collects Ic/Ie = 0.92 of its emitter current in the substrate. Its
β is about 12.

The limit is **VPWR − VPB ≤ 0.40 V**, held by a clamp in the well-bias path at
every corner and temperature, during start-up too. It is fixed from here on.
The reasons:

1. **Leakage at the worst case, ff 80 °C.** At 0.40 V a cell leaks 20 nA
   through its junctions, so the 100-stage chain leaks 2.0 µA. That is 0.7 %
   of the 300 µA budget, and the well buffer sinks it easily. It is also
   0.15 % of the cell's pfet on-current at ff 80 °C (13.6 µA), so the delay
   does not see it. The current grows a decade every 88 mV (n = 1.26 at
   353 K). At 0.50 V it would be 274 nA per cell, 27 µA per chain and 9 % of
   the budget, and per-cell standby current would be dominated by the
   junction.
2. **Latch-up.** At most 0.92 × 20 nA per cell goes into the substrate. A
   tap region of the hd library holds a few tens of cells, with a tap every
   ≤ 15 µm and a substrate spreading resistance of a few kΩ. That gives
   roughly 1 µA × 10 kΩ = 10 mV of substrate lift, far below the ≈ 0.6 V that
   would turn on a parasitic npn. The margin is more than an order of
   magnitude even at the limit, at ff 80 °C.
3. **Need.** With the paper's scheme, tt at −20 °C needs 0.376 V of forward
   bias (section 2). Any lower limit breaks the tt row at −20 °C. At −20 °C
   the junction current at 0.40 V is only 4 pA per cell.

The forward bias is needed only where the pfet is weak, in the cold and slow
corners, and there the junction current is tiny. At ff 80 °C every scheme
below drives the well in reverse. The limit therefore matters mainly as a
safety clamp: during start-up, in a fault, and at sf.

**A trap found on the way: the chain bench carries no real junction current.**
The hd cells' SPICE netlist gives no AS/AD/PS/PD. With zero areas, BSIM4
still produces a junction-like current under forward bias, but it *rises*
towards cold. With VPB 0.4 V below VPWR it is 44 nA per pfet at −20 °C,
4.5 nA at 27 °C and 0.7 nA at 80 °C. With the real diffusion areas the same
device gives 0.004, 0.38 and 20 nA (`analysis/junction.tcl` prints both). The chain's standby current under forward bias
(3.3 µA at −20 °C, 0.4 V) is therefore this artefact, not a leakage figure.
The figures above are the ones to use. The artefact current (at most 44 nA
against the µA on-currents) changes the delay by less than 0.1 %.

## 4. The reference: R1/R2, Mn0's length, and what the formula misses

An ideal VTH0 source (the fitted VTH0 at Mn0's length) feeds an ideal
non-inverting amplifier with gain 1 + R1/R2, which drives Mn0 (nfet_01v8,
VDS = 1.0 V). `analysis/reference.tcl` sweeps R1/R2 from −0.10 to +0.30 in
steps of 0.01 at five lengths and five corners. It reports the ratio r0 that
zeroes Iref's TC, next to the formula R1/R2 = (α/m − 1)·κT/VTH0 at T = 300 K.

| L (µm) | corner | r0 (sim) | formula, m = 1.5 | formula, m from data | box TC at r0 | TC at formula m = 1.5 | TC at formula m data | Iref/W at r0 (µA/µm) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | tt | +0.118 | −0.047 | +0.118 | 0.011 | 0.228 | 0.011 | 103 |
| 0.5 | tt | −0.008 | +0.014 | +0.056 | 0.007 | 0.026 | 0.069 | 24.4 |
| 1 | tt | +0.033 | +0.021 | +0.043 | 0.005 | 0.015 | 0.011 | 13.4 |
| **2** | **tt** | **+0.109** | +0.050 | **+0.109** | 0.003 | 0.079 | **0.004** | 7.35 |
| 2 | ff / ss / sf / fs | 0.099 / 0.105 / 0.119 / 0.106 | ≈ 0.05 | 0.102 / 0.107 / 0.113 / 0.107 | ≤ 0.006 | 0.058..0.086 | ≤ 0.008 | 7.4 |
| 4 | tt | +0.098 | +0.056 | +0.094 | 0.005 | 0.055 | 0.007 | 3.31 |

TCs are box TCs of Iref over −20..80 °C, in %/°C.

The findings:

- **At L = 0.15 µm with m = 1.5 the formula gives −0.047.** A non-inverting
  amplifier cannot realise a negative ratio (gain 1 + R1/R2 ≥ 1), and even
  the ideal value would leave a TC of 0.23 %/°C. Velocity saturation holds α
  at 1.1, so α/m < 1. The documents' m = 1.5 is the long-channel textbook
  exponent, and at L = 0.15 µm the kit's data gives m = 0.67.
- **The formula is right when α and m come from the same data at Mn0's own
  length.** With the data's m, the formula lands on the simulated zero-TC
  ratio within 0.0003 at L = 2 µm (tt) and within 0.006 at every corner at
  L = 2 µm. That leaves TC ≤ 0.008 %/°C. The brief's "m near 1.5" holds
  there: at L = 2 µm the data gives m = 1.27–1.31.
- The same formula with m = 1.5 at L = 2 µm gives 0.050. That is 54 % short,
  and it leaves Iref with a TC of 0.079 %/°C, most of the 0.1 %/°C budget.
  The simple model misses by that much when m is imposed rather than fitted.
- L = 0.5–1 µm is a poor choice. α changes fastest with L there, and the fit
  error is 6–9 %, so r0 and the formula disagree in sign at 0.5 µm.

**Decision.** Mn0 is nfet_01v8 at L = 2 µm (α = 1.767, κ = 0.753 mV/K,
VTH0 = 0.8033 V, m = 1.273 at tt), so **R1/R2 = (α/m − 1)·κT/VTH0 = 0.109**,
computed by `tame::fits::device nfet_01v8 tt 2` (key `r_ratio_mdata`). The
netlist's R1/R2 must equal this value: the sizer reads it from the fits, never
from a typed number. VREF = 1.109 × 0.803 = 0.891 V, and Mn0 carries
7.35 µA/µm, so W = 2.85 µm gives 20.9 µA.

R1/R2 = 0.109 is realisable with res_high_po unit segments. For example,
R2 = 46 units and R1 = 5 units give 0.1087 (−0.3 %), a TC change of
0.0004 %/°C. With a 1.41 µm × 5 µm segment (about 1.4 kΩ), R1 + R2 ≈ 71 kΩ,
which takes 12 µA at 0.89 V. Larger segments cut that current. The ratio
sensitivity is dTC/dr ≈ 1.3 %/°C per unit of r. **The fault "one R1 segment
dropped"** (5 → 4 units, r = 0.087) moves Iref's TC by about 0.03 %/°C. Add
the chain's own residual (section 5) and the TC row fails. R1 is therefore
best made of few, larger segments (2 units: dropping one halves r and costs
0.07 %/°C), so that the fault shows up clearly.
