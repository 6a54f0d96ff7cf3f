# Hand analysis: the compensator's architecture and the specification table

This note fixes the specification table at the first milestone (issue 5). Every
figure here comes from a script under `analysis/` that anyone can rerun. Each
script prints its numbers and also writes them to `build/analysis/NAME.out`.
The decks are written by `tame/bench_chain.tcl` and run through
`tame::ngspice::run`. The device constants α, κ, VTH0 and m come from
`tame::fits::device` (see `docs/device-fits.md`).

| script | what it settles | wall time (8 cores, idle) |
|---|---|---|
| `analysis/replica.tcl` | on-currents of the cells' devices; the VDD the nfet replica needs; the n-well offset the hvt pfet replica needs | 20 s |
| `analysis/junction.tcl` | the n-well forward-bias limit | 6 s |
| `analysis/reference.tcl` | Iref's TC against R1/R2 and Mn0's length; the formula against simulation | 7 s |
| `analysis/localfit.tcl` | the formula with α, κ, VTH0, m fitted at Mn0's operating point (tables only) | 1 s |
| `analysis/architecture.tcl` | the loop with ideal blocks on the chain: six schemes, five corners, five temperatures; `-ref mn0` puts the Mn0 reference in | 3 min per 4 schemes |
| `analysis/mc_chain.tcl` | σ/μ of the chain delay over 40 D2D dies plus mismatch, uncompensated against compensated | 3–4 min per 3 configurations |
| `analysis/sensitivity.tcl` | the delay's sensitivity to VDD, VPB and Iref, which sets the amplifiers' DC figures | 1 min |
| `analysis/corners.tcl` | the worst corner for each amplifier figure (tables only) | 1 s |

Times were longer under the shared machine's load (up to 14 min for an MC
run). The decks run in parallel through the runner, one per core, with the
dies and temperatures looped inside each deck.

The deck writers are `tame::chain::deck` (the chain bench, with modes fixed,
ideal and netlist), `startup_deck`/`startup_decks` (the start-up bench),
`replica_deck`, `junction_deck` and `reference_deck`. Every deck prints its
results to `DECK.res`, beside the deck, not to the log: in the logs, ngspice's
stderr warnings interleave with its buffered stdout and can cut a printed line
in two. This was seen on a 200-value reference deck.

Ideal elements appear only in these analysis decks. They are marked there
(`tame::chain::ideal_lines`, "analysis only") and never appear in a block
netlist.

## 1. The load at a fixed 0.9 V: the hvt pfet sets the delay

The chain bench (`tame::chain::deck -mode fixed`) reproduces the probe of the
kit exactly: 666 ps per stage at tt 27 °C, 2803 ps at −20 °C and 283 ps at
80 °C (`analysis/sensitivity.tcl`, and `tests/chain.test` at tt 27 °C, ss 27 °C and ff 80 °C).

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

In the scheme chosen in section 5 the pfet replica sets VDD, and the nfet
replica only guards a floor at 0.55·Iref. The compensated delay is still
fixed by the same two numbers: 666 ps at tt 27 °C with VDD 0.900 V and
VPB = VDD. Its VDD range is given in section 5 (0.800–1.082 V).

### The n-well bias the hvt pfet replica needs (paper's scheme)

The pfet replica is pfet_01v8_hvt, W = 1 µm, L = 0.15 µm, at VSG = VSD = VDD
(the VDD above). It needs this n-well offset VPB − VDD to carry kp·Iref
(negative means forward bias; `analysis/replica.tcl`, sweep −1.0..+1.5 V; the
crossing is taken from the reverse side, because beyond about 0.6 V of forward
bias the junction current adds to the drain current):

| corner | −20 | 0 | 27 | 55 | 80 °C |
|---|---|---|---|---|---|
| tt | −0.376 | −0.231 | 0.000 | +0.277 | +0.550 |
| ff | −0.225 | +0.003 | +0.357 | +0.761 | +1.133 |
| ss | −0.440 | −0.333 | −0.165 | +0.038 | +0.243 |
| sf | never (< −1.0) | never (< −1.0) | −0.667 | −0.526 | −0.377 |
| fs | +0.877 | +1.166 | > +1.5 | > +1.5 | > +1.5 |

The well's range is bounded on both sides. Below, the forward-bias limit is
VPB ≥ VDD − 0.40 V (section 3). Above, the buffer runs from the 1.8 V battery
rail, so VPB ≤ 1.8 V, which is VPB − VDD ≤ +0.81..+0.99 V depending on VDD.

- tt fits, needing −0.376..+0.550.
- ss is out at −20 °C: it needs −0.440, 40 mV beyond the limit.
- ff is out at 80 °C: it needs VPB = 1.96 V, 0.16 V above the rail.
- sf is out by 0.27 V at 27 °C (−0.667). At 0 °C and −20 °C no forward bias
  reaches the target at all.
- fs is out by 0.17 V at 0 °C (VPB = 1.97 V) and by more than 0.7 V from
  27 °C up.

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
   bias (section 2). Any lower limit breaks the tt row at −20 °C there. At
   −20 °C the junction current at 0.40 V is only 4 pA per cell. The scheme
   chosen in section 5 uses no forward bias in steady state at any corner or
   temperature (VPB − VDD = 0..+0.97 V). For it, the limit is only the clamp
   that the start-up bench and the fault test hold it to.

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
non-inverting amplifier with gain 1 + R1/R2, which drives Mn0 (nfet_01v8, one
2 µm finger, the unit the gm/ID tables and so the fits are made of, at
VDS = 1.0 V). `analysis/reference.tcl` sweeps R1/R2 from −0.10 to +0.30 in
steps of 0.01 at five lengths and five corners. It reports the ratio r0 that
zeroes Iref's TC, next to the formula R1/R2 = (α/m − 1)·κT/VTH0 at 300 K from
`tame::fits` (m = 1.5 as the documents give it, and the data's m).

| L (µm) | corner | r0 (sim) | formula, m = 1.5 | formula, m from data | TC at formula m = 1.5 | TC at formula m data | Iref/W at r0 (µA/µm) |
|---|---|---|---|---|---|---|---|
| 0.15 | tt | 0.133 | −0.047 | 0.118 | 0.211 | 0.010 | 95 |
| 0.15 | ff / ss / sf / fs | 0.144 / 0.110 / 0.143 / 0.125 | ≈ −0.046 | 0.130 / 0.101 / 0.129 / 0.108 | ≈ 0.21 | 0.007..0.012 | 91..97 |
| 0.5 | tt | 0.030 | 0.014 | 0.056 | 0.021 | 0.028 | 26 |
| 1 | tt | 0.031 | 0.021 | 0.043 | 0.014 | 0.015 | 12.4 |
| 1 | ff | 0.001 | 0.020 | 0.027 | 0.024 | 0.033 | 12.9 |
| **2** | **tt** | **0.155** | 0.050 | **0.109** | 0.133 | **0.051** | 7.6 |
| 2 | ff / ss / sf / fs | 0.142 / 0.152 / 0.164 / 0.152 | ≈ 0.05 | 0.102 / 0.107 / 0.113 / 0.107 | 0.11..0.14 | 0.044..0.055 | 7.5..8.0 |
| 4 | tt | 0.137 | 0.056 | 0.094 | 0.104 | 0.051 | 3.5 |

TCs are box TCs of Iref over −20..80 °C, in %/°C. At r0 the box TC is at most
0.005 %/°C at every length and corner, so a zero-TC reference exists with
ideal blocks. (A first run with a single W = 10 µm Mn0 had r0 = 0.109 at
L = 2 µm, equal to the formula. That agreement was a coincidence of width:
the narrow-width effect changes both the current and its TC. Mn0 must be
built from the fits' own 2 µm fingers.)

The findings:

- **With m = 1.5 imposed, the formula does not work at any length.** At
  L = 0.15 µm it gives −0.047, a negative ratio that a non-inverting amplifier
  (gain ≥ 1) cannot realise, and even the ideal value would leave
  0.21 %/°C. Velocity saturation holds α at 1.1 while the kit's data gives
  m = 0.67 there. At L = 2–4 µm it gives 0.050–0.056, a third of r0, which
  leaves 0.10–0.13 %/°C. That alone fails the TC row.
- **With the fitted m, the formula gets the sign and the order right, but
  misses by 12–30 %.** At L = 0.15 µm it gives 0.118 against 0.133 (Iref TC
  0.010 %/°C). At L = 2 µm it gives 0.109 against 0.155, with an Iref TC of
  0.051 %/°C, rising with temperature. The formula is the zero of a
  derivative, so small errors in the fitted constants move it a lot. The
  model's error is up to 7 % of ID across the fit range (VGS from
  Vth + 0.15 V to 1.8 V at VDS = 1.8 V). Mn0, though, works at
  Vth + 0.3 V and VDS = 1.0 V.
- **Fitting where Mn0 works brings the formula within 10 %.**
  `analysis/localfit.tcl` uses tame::fits' own method on the same tables, but
  at VDS = 1.0 V over VGS = Vth + 0.15..0.45 V. At L = 2 µm it gives
  α = 1.90, κ = 0.84 mV/K, VTH0 = 0.8125 V and m = 1.31, a value "near 1.5" in
  the brief's sense. The formula is then 0.139 (tt), 0.114 (ff) and 0.142
  (ss), against r0 = 0.155, 0.142 and 0.152. The result depends on the window:
  Vth + 0.1..0.6 V gives 0.129, and Vth + 0.05..0.45 V gives 0.003 because
  weak inversion enters the fit. The window must be the operating region, and
  it must be stated.
- L = 0.15 µm has the best formula agreement but is unusable for Mn0. It
  carries 95 µA/µm, so a 20 µA Mn0 is W ≈ 0.22 µm (below the bin), and its
  mismatch (≈ 30 mV σ at 0.42 × 0.15 µm) would be copied onto every die.
  L = 0.5–1 µm sits where α changes fastest with L, and r0 varies by corner
  from 0.001 to 0.032.

**Decision.**

- Mn0 is nfet_01v8 at **L = 2 µm**, made of 2 µm fingers (two fingers carry
  7.6 µA/µm × 4 µm ≈ 30 µA at tt 27 °C; a mirror ratio scales this to Iref).
- The invariant holds: the netlist's R1/R2 is the formula's value from the
  fits, computed by the tool and never typed.
- The fits for the reference device must be taken at its operating point.
  This needs a change in `tame/fits.tcl` (the lead's file; see the report):
  fit Mn0's length at VDS = 1.0 V over VGS = Vth + 0.15..0.45 V.
- With that fit, **R1/R2 = 0.139** and Iref's TC is about 0.02 %/°C. With
  today's fits (strong-inversion range, VDS = 1.8 V) it is **0.109**, with
  an Iref TC of 0.051 %/°C.
- Section 5 gives the chain's TC with both. The TC row is held in
  simulation, not by the formula.

The remaining miss of the window fit (0.139 against 0.155, −10 %) is quantified
here. It is not corrected by hand: the invariant forbids tuning the ratio
away from the formula.

R1/R2 of 0.11–0.14 is realisable with res_high_po unit segments, for example
R1 = 2 units and R2 = 14 units (0.1429) or 18 units (0.111). The sizer picks
the nearest ratio of small integers to the formula's value and reports the
error. Ratio sensitivity: dTC/dr ≈ 1.1 %/°C per unit of r at L = 2 µm
(0.051 %/°C over 0.109..0.155). **The fault "one R1 segment dropped"** with
R1 = 2 units halves r (0.139 → 0.07). That moves Iref's TC by about
+0.08 %/°C and, through S_I ≈ −0.9 (section 7), the chain's TC by about the
same. The TC row then fails visibly. R1 should be made of few, larger
segments so that the fault is seen.

## 5. The architecture, tested with ideal blocks

`analysis/architecture.tcl` builds the loop from ideal blocks (a perfect Iref,
ideal mirrors, an ideal LDO and well buffer). The replicas are real kit devices
at the cells' sizes. It drives the chain at five corners and five temperatures
(−20, 0, 27, 55, 80 °C), with Iref = 20.91 µA, kp = 0.1106 and the 0.40 V
forward-bias clamp. The schemes differ only in which replica forces what, and
in what gives way when the well reaches a bound.

| scheme | what forces VDD | what forces VPB |
|---|---|---|
| paper | nfet replica at Iref (Fig. 5) | pfet replica at kp·Iref, VSG = VDD, clamped |
| max | as paper; VDD rises when the well clamps (max of nfet replica and pfet replica at the limit) | as paper |
| swap | diode-connected pfet replica at kp·Iref, body on VPB | VPB moves until the nfet replica's VGS at Iref equals VDD (same fixed point as paper) |
| pfet | pfet replica, body = VDD | VPB = VDD (no well loop) |
| floor (kn) | pfet replica, body on VPB | one-sided: VPB = VDD unless VDD < max(VGS of nfet replica at kn·Iref, 0.8 V), then VPB rises (reverse bias) until VDD reaches that floor |
| vfloor | pfet replica, body on VPB | one-sided: reverse bias only to hold VDD ≥ 0.8 V |

The results: delay in ps per stage, box TC over −20..80 °C in %/°C.
(`build/analysis/architecture.out` for the first four schemes. The others come
from `analysis/architecture.tcl -schemes "floor vfloor" -tag _floors`,
`-schemes floor -kn 0.55 -tag _kn055`, and, for the Mn0 rows,
`-schemes floor -kn 0.55 -ref mn0 ?-r 0.139|0.155? -tag _kn055_mn0...`. The
Mn0 rows use an ideal monitor that puts out each corner's fitted VTH0 at
L = 2 µm, an ideal amplifier, and a kit Mn0 of two 2 µm × 2 µm fingers;
their tt 27 °C current (25.5 µA at 0.109) is mirrored to 20.91 µA.)

| scheme | tt −20/27/80 °C | TC tt | TC ff / ss / sf / fs | all corners × T (max/min) | VDD (V) | VPB − VDD (V) |
|---|---|---|---|---|---|---|
| uncompensated (0.9 V) | 2803 / 666 / 283 | 2.8 | — | 161..10417 (65) | 0.9 | 0 |
| paper | 709 / 666 / 621 | **0.132** | 0.34 / 0.26 / 2.35 / 1.16 | 231..6843 (29.7) | 0.806..0.994 | −0.40..+0.98 |
| max | 709 / 666 / 621 | 0.132 | 0.34 / 0.12 / 0.10 / 1.16 | 231..840 (3.6) | 0.806..0.998 | −0.40..+0.97 |
| swap | 712 / 666 / 622 | 0.135 | 0.17 / 0.12 / 0.10 / 0.07 | 572..840 (1.47) | 0.806..0.998 | −0.40..+0.98 |
| pfet | 694 / 666 / 681 | **0.042** | 0.08 / 0.04 / 0.10 / 0.91 | 558..2249 (4.0) | **0.695**..1.082 | 0 |
| floor, kn = 1 | 694 / 666 / 622 | 0.110 | 0.17 / 0.08 / 0.10 / 0.07 | 558..840 (1.51) | 0.816..1.082 | 0..+0.98 |
| vfloor | 694 / 666 / 680 | 0.042 | 0.16 / 0.04 / 0.10 / 0.28 | 558..1222 (2.19) | 0.800..1.082 | 0..+0.84 |
| **floor, kn = 0.55** | **694 / 666 / 660** | **0.051** | 0.16 / 0.04 / 0.10 / 0.07 | **558..840 (1.51)** | **0.800..1.082** | **0..+0.97** |
| floor kn = 0.55, Iref from Mn0, R1/R2 = 0.109 (today's fits) | 713 / 666 / 647 | 0.098 | 0.19 / 0.08 / 0.16 / 0.10 | 557..849 (1.52) | 0.800..1.078 | 0..+0.97 |
| floor kn = 0.55, Iref from Mn0, R1/R2 = 0.139 (operating-point fit) | 700 / 666 / 656 | 0.065 | 0.16 / 0.05 / 0.12 / 0.08 | 566..830 (1.47) | 0.800..1.080 | 0..+0.97 |
| floor kn = 0.55, Iref from Mn0, R1/R2 = 0.155 (simulated r0, for reference only) | 695 / 666 / 661 | 0.050 | 0.14 / 0.04 / 0.11 / 0.07 | 571..821 (1.44) | 0.800..1.080 | 0..+0.97 |

What this shows:

1. **Equal on-currents do not give an equal delay.** With ideal blocks and a
   perfect Iref, the paper's scheme holds both on-currents exactly at tt (the
   well never clamps there). Even so, the delay falls from 709 ps to 621 ps
   between −20 and 80 °C, a TC of 0.132 %/°C, which fails the 0.1 %/°C row.
   Two things cause this. VDD falls 30 mV (the nfet is above its zero-TC
   point), and the switching current at VGS < VDD rises with temperature even
   when the current at VGS = VDD is held, because the threshold falls. So the
   paper's scheme fails the TC row even with ideal blocks. swap and max have
   the same fixed point at tt and the same residual.
2. **The hvt pfet should lead the supply.** It is 9× weaker and sets about
   90 % of the delay. If its replica sets VDD and the nfet goes unregulated
   (scheme pfet), then VDD rises at cold (0.99 V) and falls at hot (0.80 V).
   That serves the nfet's share in the right direction, and the TC at tt drops
   to 0.042 %/°C. Alone, though, it lets VDD fall to 0.695 V at ff and fs,
   where the pfet is fast, and at fs the slow nfet then dominates (TC
   0.91 %/°C, up to 2249 ps).
3. **The well then guards the nfet.** The chosen scheme, floor with
   kn = 0.55, keeps the pfet leading. The well is used one-sidedly: it
   reverse-biases the pfet, and so raises VDD through the pfet replica,
   whenever the nfet replica at 0.55·Iref (11.5 µA) would need more VDD than
   the pfet gives, or VDD would drop below 0.8 V. At tt it barely acts
   (+0.11 V at 80 °C), so the TC stays at 0.051 %/°C. At fs and ff it takes
   over, so the spread over every corner and temperature is 558..840 ps
   (±20 %, against 161..10417 ps uncompensated), and VDD stays inside
   0.800–1.082 V. kn = 1 makes the well act at tt hot and costs TC (0.110).
   kn = 0.70 gives 0.080 (`-kn 0.7 -tag _kn070`). Any kn ≤ 0.55 keeps tt's
   TC near the pfet-only value.
4. **The n-well range needed is VDD..1.8 V.** In steady state the chosen
   scheme never forward-biases the well, so the buffer's output swing is from
   0.80 V to 1.80 V (rail). The 0.40 V forward clamp stays as a protection
   (start-up, faults).
5. **Residual TC with ideal amplifiers: 0.051 %/°C at tt** (perfect Iref).
   With the Mn0 reference it is 0.098 %/°C at today's formula ratio (0.109)
   and 0.065 %/°C at the operating-point ratio (0.139). Iref then rises 3 %
   (or 1.5 %) over the range, which S_I ≈ −0.9 turns into a falling delay.
   Each corner is reported: ff 0.163, ss 0.042, sf 0.098, fs 0.067. ff is the
   worst. There the pfet is held at its current, but VDD is pushed to the
   0.80 V floor at hot, and the chain is 18–26 % slower than at tt (the
   on-current-to-delay mapping differs by corner). The TC row applies at tt;
   ff's figure is reported beside it.

What is realisable: the LDO's error amplifier compares VDD with the pfet
replica's source voltage. The pfet replica is diode connected, fed with
kp·Iref by a cascoded mirror, and its body is on the well net. The well
amplifier is one-sided: a comparator-like amplifier whose output can only
raise VPB above VDD. It watches two inputs: the nfet replica's VGS (fed with
0.55·Iref) and a 0.80 V level from VREF through a resistive tap. The brief's
"replicas force the supply and the n-well bias so that the on-currents track
Iref" still holds. The pfet's on-current tracks Iref exactly. The nfet's
on-current is kept at or above 0.55·Iref.

## 6. σ/μ over D2D dies: the replicas' mismatch is the budget

`analysis/mc_chain.tcl` runs 40 fixed-seed dies at tt 27 °C (seed 1). Each die
takes its D2D process parameters from `tame::mc` (the kit's process-statistics
sigmas) and has mismatch on (the `_mm` section). The same dies go through
every configuration. Each replica is nrep separate kit devices in parallel,
so its mismatch averages as in silicon: a single W = 0.65 µm nfet at 0.9 V has
σ(I)/I = 25 %, and a single W = 1 µm hvt pfet has 15 % (measured on 200
devices, tt_mm).

| configuration | replicas n × p | mean (ps) | σ/μ | compensated/uncompensated |
|---|---|---|---|---|
| uncompensated, 0.9 V | — | 716 | **0.324** | — |
| paper, perfect Iref | 1 × 1 | 711 | 0.171 | 0.53 (fails) |
| paper, perfect Iref | 16 × 16 | 690 | 0.053 | 0.16 |
| swap, perfect Iref | 16 × 16 | 690 | 0.053 | 0.16 |
| vfloor, perfect Iref | 16 × 16 | 694 | 0.062 | 0.19 |
| vfloor, perfect Iref | 2 × 8 | 690 | 0.072 | 0.22 |
| floor kn = 1, perfect Iref | 16 × 16 | 686 | 0.056 | 0.17 |
| **floor kn = 0.55, perfect Iref** | **2 × 8** | 690 | **0.070** | **0.22** |
| floor kn = 0.55, perfect Iref | 1 × 4 | 698 | 0.092 | 0.29 |
| **floor kn = 0.55, Iref from Mn0** (ideal monitor following each die's threshold, ideal amplifier, R1/R2 = 0.109, kit Mn0: 2 fingers of 2 µm × 2 µm with their mismatch, ideal mirror × 0.819) | **2 × 8** | 687 | **0.066** | **0.20** |

(Output files: `build/analysis/mc_chain.out` for the first seven rows; the
rest come from `-tag _floor` and `-tag _mn0` runs with the `-configs` shown in
the script.)

- The uncompensated σ/μ with tame::mc's dies is 0.324 (40 dies). The notes'
  0.24 came from 20 dies with fewer process parameters drawn. **The row's
  target is one third of this, 0.108.**
- With single-device replicas the paper's loop copies the replicas' own
  mismatch onto every cell: 0.171, only halving the spread. **Replica
  matching is the first-order design constraint**, not amplifier gain.
- With the pfet leading, only the pfet replica count matters at tt (the nfet
  floor is inactive on most dies). 8 hvt pfet units (8 × 2.31 µA = 18.5 µA)
  give σ/μ = 0.070, 22 % of uncompensated, with ideal everything else. 4 units
  give 0.092 (29 %), too little margin for the real blocks' errors.
- What is left for the real blocks: √(0.108² − 0.066²) = 0.086 of
  delay σ. With the delay's sensitivity to VDD (−11.7 /V at tt 27 °C,
  section 7) that is a VDD-referred σ of 7.3 mV for everything not
  modelled here: the LDO error amplifier's offset, the kp·Iref mirror's
  mismatch (1 % of current moves VDD by 0.8 mV), and the VTH0 monitor's own
  error and the reference amplifier's offset (both × 1.109 onto VREF, 5.6 %
  of Iref per 10 mV).

## 7. Line sensitivity: the sensitivities that set the amplifiers' DC figures

With ideal blocks the battery does not appear in the loop at all, so the line
sensitivity is 0. The real blocks bring VBAT in through three paths. The
delay's sensitivities to each (`analysis/sensitivity.tcl`, tt, ±10 mV and ±1 %
about the operating point) are:

| T | S_VDD = d ln τ / dVDD (VPB = VDD) | S_VPB = d ln τ / dVPB | S_I = d ln τ / d ln Iref (through the loop) | VDD per 1 % of Iref |
|---|---|---|---|---|
| −20 °C | −16.7 /V | +2.9 /V | −0.92 | 0.7 mV |
| 27 °C | −11.7 /V | +1.9 /V | −0.91 | 0.8 mV |
| 80 °C | −7.3 /V | +1.0 /V | −0.91 | 1.0 mV |

Mn0 (L = 2 µm) raises Iref by +1.35 % when its drain moves from 1.0 to
1.36 V. That is what an uncascoded pMOS mirror on VBAT gives over
1.62–1.98 V: 3.75 %/V of Iref, or 3.4 %/V of delay. **On that path alone the
2 %/V row fails, so Mn0's drain and every mirror output must be cascoded.**

The 2 %/V budget, split in three equal shares of 0.67 %/V, at the worst
temperature (−20 °C). The sensitivities are taken at the uncompensated point
(VDD 0.9 V), which is conservative. Compensated, −20 °C runs at VDD ≈ 0.99 V
and 694 ps, where S_VDD is smaller.

- **LDO** (VDD error per volt of VBAT): ≤ 0.67 %/16.7 = 0.40 mV/V. The pass
  device's open-loop line gain is about 1 V/V, so the DC loop gain must be
  ≥ 2500 (68 dB). **The supply error amplifier must have ≥ 70 dB of DC gain**
  when the pass device's own gain is not counted on (at the chain's peak
  current it drops to a few V/V).
- **Iref** (reference amplifier and mirrors): ≤ 0.67 %/0.92 = 0.73 %/V of
  Iref. Mn0's current moves 5.6 % per 10 mV of VREF (α/(VREF − VTH0 + κT) =
  1.77/0.314 V), so with cascoded mirrors VREF may move ≤ 1.3 mV/V. That is a
  reference amplifier PSRR ≥ 58 dB: 60 dB of gain with a PSRR of the same
  order suffices.
- **Well buffer** (VPB error per volt): ≤ 0.67 %/2.9 = 2.3 mV/V, a PSRR of
  ≥ 53 dB: 60 dB of gain suffices.

The same sensitivities set the D2D budget (section 6). 1 mV of VDD offset is
1.2 % of delay at 27 °C, so **the LDO error amplifier's input offset
σ must stay within about 3 mV**. This calls for a common-centroid input
pair of a few hundred µm². The PSRR and offset are new requirements the table
does not yet carry. They are reported by the check beside the gain row, and
the amplifier spec files state them as comments.

## 8. Current and area budgets

Current from 1.8 V, per block, with Iref = 20.9 µA. The digital load's own
current is excluded.

| block | current | basis |
|---|---|---|
| hvt pfet replica, 8 units × kp·Iref | 18.5 µA | section 6 (σ/μ) |
| nfet floor replica, 2 units × 0.55·Iref | 23.0 µA | section 5 |
| Mn0 (2 fingers 2 µm × 2 µm at VREF) and its diode mirror | 29 µA | section 4 (25.5 µA at R1/R2 = 0.109, 29.1 µA at 0.139), mirrored to Iref |
| mirror and cascode bias branches | 15 µA | 3 branches × ≈ 5 µA |
| VTH0 monitor (subthreshold, Ueno) | 1 µA | |
| R1 + R2 (≈ 500 kΩ of res_high_po) | 1.8 µA | 0.891 V / 500 kΩ |
| reference amplifier (GBW 10 MHz into 2 pF, Miller) | 30 µA | gm1 = 2π·10 MHz·2 pF·(Cc/CL ≈ 0.5) ≈ 63 µS at gm/ID 15 → 2 × 4 µA, second stage ≈ 20 µA |
| supply error amplifier (GBW 20 MHz, drives the pass gate) | 60 µA | gm1 ≈ 125 µS → 2 × 8 µA, second stage ≈ 40 µA |
| well buffer (20 pF, 1 % in 200 ns) | 60 µA | τ ≤ 200 ns/4.6 = 43 ns → GBW ≥ 3.7 MHz; slew for a 0.2 V step in 100 ns into 20 pF: 40 µA |
| well floor amplifier (one-sided) | 10 µA | slow; start-up and temperature only |
| **total** | **≈ 250 µA** | against ≤ 300 µA: 17 % margin |

Area (device areas, MiM at 2 fF/µm², res_high_po 1.41 µm wide at about
230 Ω per µm of length, 2× spacing):

| block | area (µm²) |
|---|---|
| Miller capacitors: ref 1 pF, EA 2 pF, buffer 2 pF | 2 500 |
| LDO output decoupling, 10 pF on-chip (the rest is the digital block's own) | 5 000 |
| R1 + R2, 500 kΩ: 2 200 µm of 1.41 µm poly, at ×3 with spacing and dummies | 9 300 |
| transistors of the three amplifiers, incl. common-centroid pairs and dummies | 3 × 1 500 |
| replicas, Mn0, mirrors, monitor | 1 500 |
| pass device (pfet_01v8, about 200 µm/0.15 µm for 1 mA of block current) | 300 |
| guard rings, well spacing and routing (× 1.5 on the above) | 11 500 |
| **total** | **≈ 0.035 mm²** against ≤ 0.05 mm² |

Area is dominated by the divider resistor and the capacitors. On-chip
decoupling is the first thing to give if area grows. At 2 fF/µm² each 10 pF
costs 0.005 mm².

This budget is a plan, not a measurement. The drawn amplifiers came out at
1.8–2.6 × the same estimate of their own devices (issue 12), so the area row
is judged on the drawn block's boundary only: until the compensator is laid
out whole it is NOT RUN, the estimate printed as its note, and a row of
`specs/unmet.tcl`.

## 9. The specification table after the hand analysis

Each row of the brief's provisional table is confirmed or revised once, here.
The lead carries the result into `specs/`. After this no limit moves.

| row | brief (provisional) | fixed | reason | section |
|---|---|---|---|---|
| compensator current from 1.8 V (digital load excluded) | ≤ 300 µA | **≤ 300 µA, confirmed** | estimate 250 µA, of which the replicas take 42 µA (8 pfet units for matching, 2 nfet floor units). 17 % margin. | 6, 8 |
| area | ≤ 0.05 mm² | **≤ 0.05 mm², confirmed** | estimate 0.035 mm², mostly the 500 kΩ divider and MiM; on-chip decoupling is the reserve | 8 |
| regulated digital supply | 0.8–1.2 V | **0.8–1.2 V, confirmed** | with the pfet leading and a 0.8 V floor on the one-sided well loop, VDD spans 0.800–1.082 V over every corner and −20..80 °C (ideal blocks). The paper's nfet-led supply would also stay inside (0.806–0.994 V), but it fails TC (0.132 %/°C). Open point: the analysis used an exact 0.80 V floor. From VREF through a resistive tap, the floor moves with VTH0: −3.9/+3.5 % over the corners (VREF 0.879 V at sf to 0.947 V at fs at R1/R2 = 0.139). A tap set to 0.833 V at tt keeps ≥ 0.80 V at sf, but lifts tt 80 °C from 0.818 V to 0.833 V, which shortens the hot delay. Its TC cost is to be simulated with the netlist | 2, 5 |
| amplifiers: DC gain | ≥ 60 dB | **≥ 60 dB for the reference amplifier and the well buffer; ≥ 70 dB for the supply error amplifier (revised)** | line sensitivity: VDD may move only 0.40 mV per volt of VBAT (S_VDD = −16.7 /V at −20 °C), so the LDO needs ≥ 68 dB of DC loop gain without counting on the pass device. The reference amplifier needs a PSRR ≥ 58 dB and the buffer ≥ 53 dB, so 60 dB serves | 7 |
| amplifiers: phase margin | ≥ 60° | **≥ 60°, confirmed** | standard; the supply loop must hold it from no load to the chain's peak current | — |
| reference amplifier GBW into 2 pF | ≥ 10 MHz | **≥ 10 MHz, confirmed** | VREF is static; 10 MHz costs ≈ 30 µA and keeps start-up and VBAT ripple rejection fast | 8 |
| supply error amplifier GBW | ≥ 20 MHz | **≥ 20 MHz, confirmed** | the chain's switching current steps are ns-scale; the on-chip decoupling covers them, and the loop restores VDD within ~10 ns | 8 |
| well buffer: into 20 pF, 1 % within 200 ns | as given | **confirmed** | τ ≤ 43 ns → GBW ≥ 3.7 MHz; a 0.2 V step in 100 ns needs 40 µA of slew current. Output range VDD..1.8 V (reverse bias only, section 5) | 5, 8 |
| chain σ/μ compensated / uncompensated (D2D + mismatch) | ≤ 1/3 | **≤ 1/3, confirmed** | ideal blocks: 0.070/0.324 = 0.22 (perfect Iref), 0.066/0.324 = 0.20 with an ideal monitor and kit Mn0. Requires ≥ 8 hvt pfet replica units and an LDO offset σ ≲ 3 mV | 6, 7 |
| TC −20..80 °C at tt (box) | ≤ 0.1 %/°C | **≤ 0.1 %/°C, confirmed; AT RISK until the fits change** | ideal blocks give 0.051 %/°C with the pfet leading and a perfect Iref. With the Mn0 reference at the formula's R1/R2 it is 0.098 %/°C with today's fits (0.109), which leaves no margin, and 0.065 %/°C with the operating-point fit (0.139). The paper's scheme cannot meet it even with ideal blocks (0.132 %/°C): the scheme was changed, not the row. Reported at every corner (ff 0.16, ss 0.04, sf 0.10, fs 0.07 with ideal blocks) | 4, 5 |
| line sensitivity, VBAT 1.62–1.98 V | ≤ 2 %/V | **≤ 2 %/V, confirmed** | 0 with ideal blocks; met when the mirrors are cascoded (uncascoded: 3.4 %/V from Mn0 alone), the supply EA has ≥ 70 dB and the buffer and reference amplifier ≥ 60 dB | 7 |
| **n-well forward bias (new invariant)** | a limit set at this milestone | **VPWR − VPB ≤ 0.40 V at every time, corner and temperature** | 20 nA per inv_1 at ff 80 °C at the limit (a decade per 88 mV beyond); substrate injection far from latch-up | 3 |
| R1/R2 (invariant) | (α/m − 1)·κT/VTH0 | **the formula's value from the fits of Mn0 (nfet_01v8, L = 2 µm, 2 µm fingers), taken at its operating point (VDS 1.0 V, VGS = Vth + 0.15..0.45 V): 0.139 at tt** | with m = 1.5 imposed the formula gives −0.047 at L = 0.15 µm (not realisable) or 0.050 at L = 2 µm (Iref TC 0.13 %/°C). Today's fits (strong inversion, VDS 1.8 V) give 0.109: chain TC 0.098 %/°C with ideal blocks, no margin. The operating-point fit gives 0.139 (chain TC 0.065). The simulated zero-TC ratio is 0.155: the formula misses by −10 %, and this is reported, not tuned away | 4, 5 |

The paper's published figures stay beside ours for comparison only: σ/μ 9.4 %
against 35.7 %, TC 0.07 %/°C, line 1.3 %/V, 0.023 mm² (0.35 µm).

Requirements that follow from the analysis, which the netlist must carry and
the check reports although they are not table rows:

- Eight hvt pfet replica units in parallel, each a separate device.
- Mn0 nfet_01v8 at L = 2 µm.
- Cascoded mirrors.
- A one-sided well loop with a 0.40 V forward clamp.
- An LDO error amplifier offset σ ≲ 3 mV.
- A reference amplifier offset that is small against the monitor's own error.

## 10. Worst corners for each amplifier figure (for the check's short form)

The loop's amplifiers are biased from Iref, which holds across PVT, so each
device runs at a fixed current density. At that density (the tt 27 °C value at
gm/ID = 15, L = 1 µm), `analysis/corners.tcl` reads the gm/ID tables at every
corner and temperature:

| figure | governed by | worst | values (tt 27 °C → worst) |
|---|---|---|---|
| DC gain | gm/gds | **ss 80 °C** (nfet 123.8 → 116.4), **ff 80 °C** (pfet 357 → 314); lvt input: ss −20 °C (81.7 → 79.3) | |
| GBW | gm/ID at fixed current | **ss 80 °C** (15.0 → 13.5, all three devices) | |
| phase margin | non-dominant poles ∝ fT, against GBW | **ss 80 °C** (lowest fT: nfet 683 → 628 MHz, pfet 145 → 133 MHz); check **ff −20 °C** too, where GBW is highest (gm/ID 16.7) | |
| output swing, input common mode | VGS at the bias | **fs −20 °C** (nfet VGS 0.681 → 0.738 V), **sf −20 °C** (pfet 1.034 → 1.157 V) | |
| settling / slew | bias current (Iref: constant) and gm | **ss 80 °C** | |

The check's short form should therefore run **tt 27 °C, ss 80 °C and
ff −20 °C**, plus fs −20 °C and sf −20 °C for the swing figures. For the
chain figures it should run tt (TC and σ/μ) and ss and ff at −20 °C and 80 °C
(VDD range, with sf and fs reported).

## 11. Start-up: the stated time

Issue 5 asks that the digital supply reach its final value within a stated
time after VBAT ramps up (1 µs and 1 ms ramps, every corner and
temperature). The brief's table has no such row, so the time is stated here
and carried in the table as an added row (`comp_startup`, status `added`).

**Stated time: VPWR within 1 % of its final value no later than 100 µs after
the battery ramp ends.**

The reasons:

- What sets it is the slowest node of the loop. The reference core's
  monitor runs on sub-µA currents into a few hundred fF of gates, and the
  reference core alone settles about 21 µs after a 1 µs ramp
  (`blocks/compensator/refcore.md`). The well loop is slow on purpose: it
  follows temperature, and it charges 20 pF of n-well. The LDO follows the
  replica within its own bandwidth (µs). 100 µs leaves room for the
  well loop to settle after the reference does, five times the reference's
  own time.
- What it costs the user: the digital block is held in reset until the
  supply is good. A 100 µs power-on delay is short against the ms-scale
  ramps of a battery rail and against any power-on-reset a near-threshold
  block already carries.
- The start-up bench (`tame::chain::startup_deck`) measures the last time
  |VPWR − Vfinal| exceeds 1 % of Vfinal, from the ramp's start, and the
  check subtracts the ramp. A supply still moving in the last tenth of the
  run (peak-to-peak ripple above 1 %) counts as not settled at all. The
  same bench holds the forward-bias row over the whole ramp: min(VPB − VPWR)
  ≥ −0.40 V at every time step (section 3).

## 12. As built: what the transistor-level compensator changed in the plan

Issue 5's netlist (`blocks/compensator/compensator.spice`, put together by
`tame comp` from `refcore.spice`, `loop.spice` and the three sized
amplifiers) is measured by `tame check` on the chain benches of
`tame/compensator.tcl`. Five findings changed the plan of sections 4–8. None
moved a limit.

**Mismatch in the kit's models scales with `mult`, not with `m`.** The
sky130 FET subcircuits draw their mismatch as
`AGAUSS(0,1,1)/sqrt(l*w*mult)` with their own parameter `mult` (default 1);
ngspice's instance multiplier `m=` does not set it. A pair of 2/2 µm lvt
devices at `m=30` showed 4.1 mV σ of ΔVGS over 40 draws, one 60/2 µm device
0.58 mV, and `mult=30 m=30` 0.76 mV. Every multi-finger device of the
project therefore mismatched like a single finger. The supply error
amplifier's offset came out at 7.25 mV σ (30 dies) against the ≲ 3 mV of
section 7, and the chain's compensated σ/μ at 0.132 against 0.325
uncompensated (ratio 0.41, 30 dies, FAIL). The netlist writers now emit
`mult=N m=N` (`tame/netlist.tcl`, `tame/refcore.tcl`, `loop.spice`); nominal
currents are unchanged and Netgen's kit setup deletes `mult`, so LVS is
unchanged. Offset σ: 2.20 mV; chain ratio 0.257 (30 dies). The per-die
correlation that found it: ln(delay) against the LDO's error VDD − V(ip_rep),
−0.84 over 33 dies.

**The budget of section 8 was short by the sizer's margins.** The assembled
compensator first drew 326 µA at ff 80 °C. Three cuts brought it to 252 µA:
Mn0 as one 2/2 µm finger instead of two (−14 µA; its mismatch, ~1.7 % of
Iref, is small beside the replicas' share); the loop's bleed 25 → 20 µA and
its level-shifter and clamp-reference legs at 1.25 µA (−11 µA; the no-load
phase margin sets the bleed: 17.5 µA through the pass device gives 65°,
12.5 µA only 52°); and the Miller sizer now spends the least current that
meets every target instead of taking the least Miller capacitor (ref_amp
47.5 → 20 µA, well_buf 75 → 65 µA, `blocks/*/sizing.md`).

**The line budget, re-split from measurement.** Section 7 split 2 %/V in
three shares of 0.67 %/V. Measured with ideal Iref, the loop uses 0.14–0.39
%/V at tt (0.20 at ss −20 °C) after its clamp was cascoded
(`blocks/compensator/loop.md`). The reference core uses 1.1–1.7 %/V of Iref
(`refcore.md`): its VTH0 monitor had to be re-centred for VBAT = 1.62 V (the
PTAT stage's node sat at 1.34 V with 0.28 V left for a cascoded source) and
its mirrors lengthened to L = 2/4 µm, which took it from 2.3–4.0 to 1.1–1.7
%/V; what remains is the pMOS mirrors' headroom at 1.62 V, worst at fs. With
S_I = −0.91, 1.5 %/V of Iref is 1.37 %/V of delay; with the loop's 0.4 %/V
the total stays under 2 %/V. The reference core's share is therefore 1.5 %/V
of Iref at the short-form points (tests/refcore.test), and the row itself is
held on the chain at tt −20/27 °C, fs −20 °C and ff 80 °C.

**Operating points.** ngspice's gmin and source stepping fail on the
100-stage chain hung on a supply that is itself a loop's output, and its
transient op can land on an unsettled state (683 ps measured as 643 ps at tt
27 °C). The chain benches give Newton a start at the chain's logic state (a
`.nodeset`, `tame::chain::nodeset`); the solution is still the circuit's.
The digital block's 20 pF n-well, a load the brief names, is on VPB in every
compensator bench: without it VPB was a few fF, and the well amplifier's sink
slewed it faster than the clamp's bias nodes could follow (a 0.46 V dip at
ss −20 °C in the 1 µs start-up, 0.14 V with the well).

**The railed well at ff and fs hot.** Where the pfet is fastest the well
loop asks for VPB ≈ 1.9 V, above what a 1.8 V battery gives. VDD then
followed the too-strong replica under its floor: 0.795 / 0.815 / 0.824 V at
VBAT 1.62 / 1.8 / 1.98 V at ff 80 °C, and the delay moved 3.8 %/V. The loop
now has a floor keeper (a second, slow loop on the pass gate that holds VDD
at the floor when the replica would take it lower) and an n-well cap at
floor + one hvt VSG, under the well amplifier's rail at VBAT 1.62 V, so that
neither VDD nor VPB follows the battery there (`blocks/compensator/loop.md`).
ff 80 °C: VDD 0.813 V, line 0.59 %/V. The price is the delay at those
corners: 465 ps at ff 80 °C and 350 ps at fs 80 °C, under section 5's
558–840 ps, because the cap and the floor, not the replica, set them. No row
holds that spread; it is reported.

**Operating points, second trap.** ngspice falls back to a transient
operating point when gmin and source stepping fail, which they do at most
points of the assembled compensator. That transient runs 10 µs by default
and returns whatever state it reached. The reference core's monitor and its
amplifier's Miller node need tens of µs, so the "operating point" at tt
−20 °C, VBAT 1.98 V had VREF at 0.840 V instead of 0.914 V (a DC current
through the Miller resistor gave it away), and a line figure of 4.8–15 %/V
was the bench's, not the circuit's. The chain benches now run it 150 µs in
200 ns steps (`tame::chain::optran_line`): the same VREF and VDD as a
physical 1 µs start-up, to 0.1 mV.

**The long form (`make signoff`, `docs/signoff/compensator.md`).** Every
corner at −20/27/80 °C and VBAT 1.62/1.8/1.98 V, 100 dies, both ramps at
every corner-temperature: all nine rows pass. Two figures there are thinner
than the short form showed, and one spread is larger than section 5's:

- σ/μ ratio: 0.309 over 100 dies (0.093 / 0.303) against ≤ 1/3, where the
  10 CI dies gave 0.16. Ten dies are too few to pin a ratio of σ's (its own
  spread at n = 10 is about ±25 %); the long form's figure is the one to
  trust, and it leaves 7 % margin. The replicas' mismatch (section 6) is
  what remains: eight hvt replicas at 2/2 µm lead the supply.
- Forward bias: 233 mV worst (fs −20 °C, 1 µs ramp) against 400 mV; the
  short form's three start-up corners saw 140 mV.
- TC reported at every corner: ff 0.49, ss 0.054, sf 0.11, fs 0.78 %/°C
  (tt 0.082, the row). Section 5 had ff 0.16 and fs 0.07 with ideal blocks.
  The difference is the railed well above: at ff and fs 80 °C the floor and
  the n-well cap set VDD and VPB, so the delay stops tracking: at fs
  818/796/614/430/350 ps at −20/0/27/55/80 °C (the well already rails at
  27 °C there), at ff 816/795/766/718/465 ps. At ff and fs the hot end is
  traded for the floor's VDD ≥ 0.8 V. A wider well range (VPB above 1.8 V)
  would need a charge pump, outside this milestone.
- The TC row is now held at every corner, as the brief holds each figure at
  typical and at least two extreme corners (issue 12): the check judges
  each corner's box TC and reports the worst, tt beside it. Until then it
  was judged at tt alone and passed. No limit moved; the three corners that
  fail (ff 0.494, fs 0.778, sf 0.106 %/°C in the short form, the same
  decks as the long form's) are rows of `specs/unmet.tcl`. At sf the well
  does not rail (VPB 0.03–0.09 V above VDD): the loop under-corrects, VDD
  falling 1.086 → 0.902 V from −20 to 80 °C while the delay still falls
  653 → 587 ps.
  An independent bench (`tests/indep_tc.tcl`, run by `tests/rows.test`:
  physical start-up over 300 µs instead of the operating-point search, the
  chain timed on fixed supplies on the falling edge of stages 11 to 81) gives
  tt 0.090, ff 0.509, ss 0.056, sf 0.111, fs 0.799 %/°C: the same verdict
  at every corner, within 10 %; its supplies match the chain bench's to
  2 mV, its delays are 3–4 % shorter (the other edge and window).

A singular-matrix warning stopped the first long run at `chain_8_sf`:
ngspice met it during source stepping (node xloop.pbias, whose bias leg is
unpowered while the supplies are scaled down), then found the operating
point by its transient op. The runner now forgives a singular matrix only
when that same operating-point search then succeeds (`tame/ngspice.tcl`,
`tests/ngspice.test`); anywhere else it stays fatal.

**A machine trap: ngspice's OpenMP threads.** This ngspice is built with
OpenMP and runs each deck's device loads on two threads that spin while they
wait (libgomp's default). The flow runs one deck per core, so every core
held two spinning threads of other decks: two gm/ID sweeps sharing two cores
took 122 s each, against 13 s with `OMP_WAIT_POLICY=PASSIVE` and 15 s each
pinned to a core of its own; a compensator chain deck took 89 s in CI
against 31 s. The runner now sets passive waiting for every deck it starts
(`tame/ngspice.tcl`, `tests/ngspice.test`). Every wall time recorded before
this (the CI table in the README, the long-form reports' run times) carries
that loss; the figures themselves do not change.

`OMP_NUM_THREADS=1` does not bring it to one thread: ngspice 45 takes its
thread count from its own `num_threads` variable (2 by default), and a deck
still showed `Threads: 2` with it exported. Each deck now runs in a run
folder of its own (`run_DECKNAME/` beside the deck, also where the models
drop `bsim4v5.out`), whose `.spiceinit` sets `num_threads=1`; the runner sets
`OMP_NUM_THREADS=1` as well. `tests/ngspice.test` counts the threads of a
running deck (`/proc/PID/status`): 1 through the runner, 2 without it.

**Weakness (fixed below, "five keepers"): the floor keeper could override
the well loop on a fast die.** The long-form Monte Carlo's one outlier, die 81 (chunk 4, die 15,
mismatch seed 1081), is a die as fast as the ff corner: 270 ps uncompensated
at tt 27 °C (ff: 273 ps). Compensated it gives 358 ps, where the ff corner
itself gives 766 ps; without that die σ/μ would be 0.080, not 0.093 (ratio
0.26, not 0.31). Probed on that die (the same deck, operating point settled:
600 µs of transient op give the same figures to 1 µV):

| node | die 81 | die 82 (typical) |
|---|---|---|
| ip_rep (pfet replica target) | 0.808 V | 0.913 V |
| floor max(in_rep, vfl) | 0.839 V | 0.859 V |
| VDD | 0.873 V | 0.915 V |
| VPB | 0.886 V | 0.943 V |
| keeper ks | 0.81 V (on) | 0.01 V (off) |
| fmax − fk (keeper's input) | +2 mV | −62 mV |
| fmax − fvdd (well_buf's input) | −26 mV | −34 mV |

The replica wants VDD under the floor, so the well loop should raise VPB.
Instead the keeper regulates VDD 34 mV above the floor, and well_buf, whose
own copy of VDD (XFD) reads 28 mV higher than the keeper's (XKFD), sees VDD
above the floor and leaves VPB at the clamp. The keeper's threshold sits
only 9–10 mV under the well loop's by design (loop.spice, XK*), but the two
copies of VDD are native followers of 3 × 0.42/0.5 µm: σ(ΔVGS) of such a pair
is 21 mV (60 draws, tt_mm, 1.25 µA each; 10.4 mV at 12 units). On a fast
die the keeper therefore often takes the floor away from the well loop, and
the n-well is not reverse-biased. The row passes on the sign-off dies, but
this is the σ budget's largest single loss and it should be fixed at the
circuit: the keeper must sense the same copy of VDD as well_buf, or act only
when VPB is at its cap, rather than rely on a step smaller than the
followers' mismatch.

**The keeper weakness, measured, and five keepers tried (session 5; the
fifth adopted).** A deterministic stand-in for die 81's draw makes the
weakness testable at the corners: the keeper's copy of VDD, XKFD, at 1 unit
instead of 3 reads VDD n·Ut·ln 3 ≈ 37 mV low, a 1.8 σ draw of the
followers' pair mismatch. On the committed loop (ideal-Iref loop bench,
`tame::loop::chain_deck`, VBAT 1.8 V) that step takes the floor away from
the well loop wherever the well loop regulates VDD:

| point | delay, as built | with the 37 mV step | VPB, as built → with the step |
|---|---|---|---|
| ff 27 °C | 795.9 ps | 359.9 ps | 1.062 → 0.928 V |
| tt 80 °C | 663.3 ps | 305.4 ps | 1.103 → 0.943 V |
| fs −20 °C | 869.6 ps | 398.3 ps | 1.172 → 0.972 V |

Five keepers were simulated against it (the first four kept out of the
block):

1. *The keeper senses the cap follower's share of the fvdd sink* (XFV's
   drain on its own native cascode and an lvt pfet diode, mirrored into ks
   against a reference): one threshold only, so the followers' mismatch
   cannot split two loops. Die 81: 696 ps (VDD 0.848 V, VPB 1.225 V; as
   built 358 ps). But with a 1:8 mirror (a 12.5 % share) the regulator's
   phase margin at ff 80 °C fell to 15° (no load) and the n-well loop's to
   10°: the share's slope, 32 µS into ks, and the diode's pole near 4.5 MHz
   sit on the regulator's 3–4 MHz crossing. With a 1:1 mirror against
   0.16 µA the margins came back (loop.test 23 of 24) and the line failed:
   5.8 %/V at ff 80 °C (limit 1.5 for the loop). A current-ratio threshold
   follows VBAT through the output pfet's VSD and the cascode's DIBL
   (−13.5 mV of VPB over 1.62–1.98 V; +6.4 mV with the mirror on a fixed
   supply in an experiment).
2. *The committed keeper, its output switched by a comparator on XFV's
   share.* Die 81: 711 ps; ff 80 °C as built to 0.1 mV. With the 37 mV step
   at fs 27 °C (capped there) it has no DC equilibrium: a comparator inside
   two integrating loops relaxes (VDD 0.88–0.93 V, VPB 1.29–1.47 V from one
   operating point to the next). Rejected. It also showed that a node left
   without current (XFV's cascode when the cap is off) stalls ngspice's
   transient operating point (tt 27 °C, VBAT 1.98 V: not done in 3 min,
   18 s as built); a 30 nA standing current cured it.
3. *The same keeper, its authority proportional to XFV's share*
   (30 × I(XFV) less a dead zone): stable, die 81 fixed, the step harmless;
   but at the cap the gate then sets VPB, and VPB fell 4.7–9.7 mV over the
   battery range at ff/fs 80 °C (about 2.4 %/V of delay at ff 80 °C).
4. *The committed keeper in series with a proportional gate that does not
   bind at the nominal caps.* XFV's drain: native cascode XFVC (gate vcb)
   and an lvt pfet diode of 4 units (its drain then tracks fcas: 1.1638
   against 1.1634 V at ff 80 °C, 1.62 V; with 1 unit of L = 4 µm it sat
   140 mV lower and XFV, at VDS 60 mV, followed VBAT); a 30 nA standing
   current (nfet 0.42/16 µm from ib_aux); a mirror into a diode with a dead
   zone of twice that standing current, and a 96-unit gate device between
   XKS and the 15 µA limiter XKL. Measured: die 81 707 ps (VDD 0.848 V,
   VPB 1.226 V); the 37 mV step moves the delay by ≤ 0.04 % at ff 27,
   tt 80 and fs −20 °C (with the three XKC tiles below); at ff 80 °C VDD
   0.8121 V at 1.62 V and the line 0.67 %/V (472.7 → 471.6 ps); loop.test
   23 of 24. **It fails the
   regulator's phase margin at no load**: 59.3° at ff 80 °C (as built
   62.3°; moving XFV's drain alone costs 0.8°, the 96-unit gate's
   capacitance on XKS's source 2.2°). Three tiles in XKC instead of two:
   ff 80 °C 61.8°, but fs 80 °C 59.7°. A 24-unit gate of L = 0.5 µm bound
   at the cap and gave 48°.

5. **Adopted: the committed keeper, its integrator clamped unless the cap
   is on** (`loop.spice`, XFVC..XKCL). XFV's share is sensed as in 4 (own
   cascode, 4-unit diode, 30 nA standing current, dead zone), but the
   enable current it gives steers XKCR's 1.25 µA away from XKCL, which
   otherwise sinks 2.5 µA from ks: more than the keeper's pair can source,
   so below the cap the keeper is held off whatever its threshold, and at
   the cap nothing is added to its signal path. Where the keeper's
   threshold sits above the well loop's at the cap (a mismatched die at a
   railed corner) the clamp is linear and the two loops share the cap
   (ff 80 °C with the 37 mV step: VDD 0.8104 V, VPB 1.279 V, delay −3.7 %;
   fs 27 °C: −7.4 %). Measured on the loop bench: the 37 mV step moves the
   delay by 0.001 % at tt 80 °C, 0.0006 % at ff 27 °C and 0.0003 % at
   fs −20 °C (as built before: −54 %); with XKCL removed it is −54 % again
   (the planted fault in `tests/loop.test`). Die 81: 704 ps (VDD 0.848 V,
   VPB 1.226 V; was 358 ps). ff 80 °C: VDD 0.8128 V at VBAT 1.62 V, line
   0.15 %/V on the loop bench (was 0.70); regulator PM 61.5° at ff 80 °C no load (was 62.3°),
   fs 80 °C 70.1°, n-well loop 75.3° (73.3–88.2° at the capped points);
   the regulator's minimum over 15 corner-temperatures × 0/20/200 µA ×
   VBAT 1.8/1.62 V is 61.55° (ff 80 °C, no load). loop.test 26 of 26.
   Whole compensator, long form (`docs/signoff/compensator.md`): all nine
   rows pass; σ/μ ratio 0.251 over the same 100 dies (0.076 / 0.303; it
   was 0.309), 258.4 µA, line 1.669 %/V (sf −20 °C), forward bias
   234 mV. Cost: XKCR's
   1.25 µA and XKFB's 30 nA from VBAT (the current row at ff 80 °C:
   256.2 → 258.4 µA), 30 small FET units and one native unit.

Kit trap met on the way: `sky130_fd_pr__nfet_01v8` W = 0.42 µm, L = 20 µm
stops ngspice at the ss corner ("Pclm = −0.0043 is not positive",
nshort_model.41), at −20 and 80 °C; L = 16 µm and W = 1 µm, L = 20 µm load.


## 13. The amplifier figures' definitions, held against an independent bench (issue 13)

An independent bench (`tests/indep_amp.tcl`: Middlebrook loop gain, an
open-loop DC sweep, peak slope) re-measured the datasheets' figures and found
three places where the tool's bench measured something other than what the
spec files and datasheets said. No limit moved; the bench now measures what
the spec asks, and every datasheet states the conditions of each figure
(`tame::bench::conditions`).

1. **Phase margin at unity feedback.** `specs/ref_amp.spec` asks for the
   margin "at unity feedback, the worst case of β", but the bench held it in
   the loop of gain 1.13 (β = 0.885), with a 200 kΩ divider that neither the
   spec nor the datasheet stated. The divider is now the spec's `rfb` (a
   key every non-inverting spec must carry), it loads the output in every
   fixture (the swing and input-range fixtures too), and the loop-gain probe
   runs at β = 1 (R1 = 0, R2 = rfb). The sizer's prediction follows (its
   `loop1` mode). ref_amp at tt 27 °C: PM 83.2° at β = 1 with the divider
   (83.0° at β = 0.885 before). The divider is the reason the issue's
   unloaded follower saw less: without it the output pole sits lower
   (77.6°) and the gain is higher (73.5 against 66.0 dB). 200 kΩ is heavier
   than the reference core's divider (16 segments of 23.3 kΩ, 373 kΩ), so
   the figures are conservative for the core.
2. **Output swing: where the open-loop gain is at least half its peak.** The
   bench called the swing the range where an inverting −1 loop kept its
   gain within 1 % (loop gain ≥ 100, i.e. A ≥ 46 dB), an absolute threshold
   20 dB under the amplifiers' peak gain: ref_amp 0.082–1.681 V, well_buf up
   to 1.639 V. The swing is now the stretch around vout_dc where
   A ≥ A_peak/2, with A = −dvout/dv(inn) from the same fixture's virtual-ground
   error (inp at the common mode, so v(inn) moves by vout/A: microvolts a
   5 mV step, solved at reltol 1e-6; 1e-9 failed to converge on some Monte
   Carlo dies), the ends interpolated. tt 27 °C: ref_amp 0.183–1.612 V,
   supply_amp 0.423–1.179 V, well_buf 0.235–1.526 V. **well_buf misses its
   swing_hi of 1.55 V at every short-form point (1.509–1.542 V) and on all
   ten dies**: M6 at gm/ID 12 (vdsat 0.12–0.14 V) has lost half its gain
   at VSD ≈ 0.27 V, about twice its vdsat, where the sizer reserves vdsat +
   50 mV. supply_amp keeps 1.5 mV of margin on swing_lo at ss 80 °C, one
   die of ten misses it (457 mV against 450 mV) and the long form's worst
   point is ff 80 °C (450.7 mV; 10 of 100 dies miss). All are in
   `specs/unmet.tcl` (issue 16 resizes and re-tiles every block). The
   loop still works where the well buffer's gain has halved: it drives the
   n-well up to ~1.78 V railed (`blocks/compensator/loop.md`); the spec asks
   for its full gain to 1.55 V, and that is not met.
3. **Slew is the 20–80 % rate.** The bench always measured the average slope
   between 20 % and 80 % of the large step; the sizer and the sizing reports
   called it 10–90 %, and the sizer's linear-edge limit used the 10–90 %
   rise time. Both now say 20–80 % (a first-order edge takes
   ln 4/(2π f3db) from 20 to 80 %). The sizer's large-signal falling rate
   counted the divider's current against the sink; on a falling edge M6 is
   off and the divider helps. The prediction now adds it (ref_amp 7.2 V/µs
   predicted against 5.7–6.6 V/µs measured, the step partly linear); the
   search keeps the old, conservative bound, because the corrected one lets
   it pick a smaller sink whose design then misses its gain at sf −20 °C
   (the search is reworked with the resizing of issue 16).

4. **The open-loop servo's resistor, 1 TΩ.** At AC the servo's 1 F
   grounds the inverting input, so its resistor loads the output: 1 GΩ
   against supply_amp's folded-cascode output (about 25 MΩ) took 0.21 dB
   off its gain (73.58 against 73.79 dB); 1 TΩ takes nothing measurable.
   ref_amp and well_buf (Miller outputs, and ref_amp's divider) did not move
   in the fourth digit.
5. **Input range: the follower's gain within 1 % of 1**, both ways. A pair
   whose offset moves with the common mode shows as a gain above 1 as well as
   below; ref_amp's follower reaches 1.01-1.3 under 0.46 V, so "at least
   0.99" alone would call 0.05 V its lowest input. With mismatch the window
   is left earlier: supply_amp's icmr_lo is 0.41 V nominal but 0.52 V on the
   mean die (0.44-0.61 V), still under its 0.75 V limit; the Monte Carlo
   rows hold it. Mismatch can also take the window the other way: ref_amp's
   follower sits at a gain of 1.009 from 0.47 V up (its offset moves about
   9 mV per volt of common mode), so a die whose mismatch tilts that slope
   down stays in the window 90 mV lower (0.32-0.37 V on 7 of 30 dies, the
   rest 0.44-0.47 V): the long form's mean, 0.424 V, lies under the nominal
   0.455 V. No rule on the nominal holds such a mean; `tests/indep_amp.test`
   holds the input range's Monte Carlo means against ten dies of the
   independent bench's own (the report's seed and die-to-die draws, its own
   mismatch): 0.432 V there.

Independent benches agree (`tests/indep_amp.test`, at the five short-form
points, the datasheets' schematic columns, the long-form reports' worst
points and Monte Carlo means): gain within 0.22 dB, GBW 0.6 %, PM 0.06°,
swing 1.3 mV, input range 4.2 mV, settling 0.03 %, current 1e-6, slew
(mid-transition slope against the tool's 20-80 % average) 0.95-1.17. The
Verilog-A models now hold PM (3°) and each slew (10 %) as well as gain and
GBW: well_buf's model had 67.4° against 74.9° (the 100 Ω output resistance
into 20 pF is an 80 MHz pole the fit ignored) and no slew limit at all.

The start-up window: a supply settling after the 100 µs limit was judged
against a final value taken 50 µs after a 1 µs ramp (`tests/edges.test`
found it: a supply settling 200 µs after the ramp passed). The start-up
decks now run 1.2 × the limit (120 µs) past the ramp, or a tenth of the
ramp if longer.

## 14. Die-to-die draws that act, and the margin to pass (issue 14)

An independent re-measurement (issue 14) found three of the compensator's
published figures weaker than reported. This section records what was
measured, what changed in the circuit, and which rows cannot reach a 10 %
margin within this architecture and the table's ranges. No limit moved.

### The draws, and what they showed

Only the `sw_vth0_*_mc` switches of the project's die-to-die scheme acted:
the kit defines poly and active CD, the sheet resistances and the MiM
capacitance inside its `.lib` sections, and a top-level `.param` or
`alterparam` of those names changes nothing (an nfet_01v8 at 32.889 µA with
`sw_polycd` 0 or 20 nm). `tame::mc` now draws every parameter through a
model library derived at run time from the kit's files (`build/models/`,
never committed; `docs/mc-d2d.md`), in which each drawn switch reads its kit
value plus a shift `d2d_NAME`. `tests/mc.test` holds what each draw moves:
+5 nm of poly CD gives the nfet exactly the current of the nominal device
10 nm longer; +15 nm of active CD that of the device 30 nm narrower (to
0.1 %); +3.5 % of sheet resistance scales a res_high_po body by 1.0350;
+2.7 % of MiM capacitance a tile by 1.0270; each family's vth0 switch moves
its threshold by 2.2–3.1 times the draw (the kit's own gain). A fixed seed
gives bit-identical dies. One die of 200 (seed 2, die 67) then stopped the
chain bench's transient operating point ("timestep too small"); its sources
now ramp over the first 10 µs of it, a physical start-up, which settles that
die and gives the others the same VDD to 0.1 µV.

With every draw acting, on the circuit as it stood (8 pfet replicas, two
floor units, the reference core of section 12), 100 dies at each of two
seeds gave the ratio 0.290 (0.088 / 0.304; 90 % bootstrap interval
0.236–0.353) and 0.332 (0.096 / 0.290; 0.270–0.416): the issue's 0.323
lies between them, and seed 2 left no margin. The regression of ln(delay)
on the draws (σ units; % of delay per σ):

| draw | uncompensated, seeds 1 / 2 | compensated, seeds 1 / 2 | corrected |
|---|---|---|---|
| hvt pfet vth0 | −25.7 / −25.1 | +0.7 / +0.3 | yes |
| poly CD | +7.8 / +7.2 | −5.3 / −4.6 | over (sign flipped) |
| nfet_01v8 vth0 | +3.2 / +3.2 | +2.4 / +4.1 | no |
| active CD | +0.6 / +0.9 | +1.0 / +2.3 | no |
| MiM, sheet, lvt/native/pfet vth0 | ≤ 0.7 | ≤ 1.6 | (noise at 100 dies) |
| share of variance the draws explain | 98 % | 33 / 44 % | |
| residual σ of ln(delay) | 0.042 / 0.040 | 0.073 / 0.074 | |

The compensator holds the hvt pfet exactly, as designed (section 5: the
pfet leads). What it leaves are the nfet's own draws: its vth0, and poly CD,
which the loop over-corrects, because a longer gate weakens the hvt pfet
replica (the loop raises VDD to restore its current) while the cells' nfet,
stronger at the higher VDD and through its reverse short-channel effect,
then speeds the chain. Both are the "pfet leads" architecture's: a loop that
also tracked the nfet (the blend of both replicas, or a replica of a whole
gate) would trade the TC at tt for them (section 5: the nfet-led scheme's TC
at tt was 0.132 %/°C). The larger share, though, is the residual: mismatch.

**The mismatch budget.** The kit's FET and resistor models use their `mult`
parameter only to scale mismatch, so a copy of the netlist with `mult=1e9`
on one group of devices removes that group's mismatch and nothing else.
Sixteen dies with mismatch only (no die-to-die draw, tt 27 °C, the same
draws otherwise):

| mismatch removed from | σ/μ compensated | that group's share |
|---|---|---|
| nothing | 0.066 | — |
| the 8 pfet replicas | 0.043 | 0.050 |
| the supply error amplifier | 0.065 | 0.015 |
| the reference core (with ref_amp) | 0.066 | 0.010 |
| ref_amp alone | 0.066 | 0.007 |
| well_buf; the nfet floor; the rest of the loop | 0.066 | ≈ 0 |

What remains with the replicas' mismatch removed (0.043) is the chain's own
mismatch (about 0.039), which no compensator can remove and which the
uncompensated chain carries too. The replicas' share falls as one over the
root of their number, and each unit costs kp·Iref = 2.31 µA. Sixteen units
(on seed 2's first 60 dies, with the old reference core) took the ratio
from 0.338 to 0.299. They cost 18.5 µA, which would leave the current row
7.6 % of margin; one nfet floor unit instead of two gives 11.5 µA back (the
floor acts only at the fast, hot corners, where one unit's mismatch, about
8 mV of VGS σ against 6 mV, is the price). **Adopted: 16 pfet replica units
and one floor unit**, +7.3 µA (ff 80 °C: 266.9 µA, 11 % margin).

### The line: the bench's step, then the reference core

The issue's 1.96 %/V at ss −20 °C came from delays printed as multiples of
1.25 ps (711.25 / 708.75 / 706.25 ps). The chain bench's own 100 ps step
was not fine enough for a difference of delays 0.6 % apart either: at
ss −20 °C it gave 1.653 %/V, 25 ps gives 1.744, and the independent bench
(`tests/indep_tc.tcl`, its own 25 ps) 1.728; sf −20 °C 1.668 against the
independent 1.644. The line decks now run at 25 ps (`tame::comp::line_tstep`;
the TC decks stay at 100 ps, where a delay is right to 0.15 %), and the
short form holds the line at ss and sf −20 °C too, where CI cross-checks it
against the independent bench.

The line's largest share was the reference core: 1.35–1.70 %/V of Iref
against section 7's 0.73 %/V. Split at −20 °C, VBAT 1.62 → 1.98 V, into
its paths (each computed from Mn0's gm/ID and gds/ID; they add to the total
within 0.01 %/V):

| corner | total | VMON | ref_amp's own (VREF − G·VMON) | Mn0's drain | mirror |
|---|---|---|---|---|---|
| fs | 1.70 → 0.76 | 0.91 → 0.39 | 0.16 → 0.16 | 0.11 → 0.10 | 0.52 → 0.10 |
| ss | 1.43 → 0.66 | 0.81 → 0.28 | 0.22 → 0.21 | 0.09 → 0.09 | 0.32 → 0.08 |
| sf | 1.37 → 0.65 | 0.77 → 0.23 | 0.27 → 0.27 | 0.09 → 0.08 | 0.24 → 0.07 |
| tt | 1.35 → 0.60 | 0.73 → 0.25 | 0.20 → 0.20 | 0.08 → 0.08 | 0.35 → 0.08 |

(%/V of Iref, before → after.) The VMON path was the monitor's XPA branch:
its cascode XPAC had 5–157 mV above VDSAT at 1.62 V and handed VBAT's swing
onto XPA's soft knee, its gate bias vcq lagged VBAT by 12 mV/V (XNQ
uncascoded), and the monitor's own loop (MR) multiplied the error by about
1.5. The mirror path was the output mirrors' 26–88 mV above VDSAT at 1.62 V.
Changes (`tame/refcore.tcl`): XPAC 8 fingers of 16/8 µm (was one 8/1 µm);
XNQ under an lvt cascode XNQC gated by the core's node `a` (gated by VMON
it held vcq high while VMON was 0, and the core never started); mirror
fingers 8 µm wide (were 4). Iref's TC at tt 0.0121 %/°C (was 0.0125),
start-up 30 of 30, the core's current unchanged, its area estimate
0.0192 → 0.0224 mm². What is left is ref_amp's own supply rejection at the
low battery end (0.16–0.27 %/V), a block this issue does not resize.
`tests/refcore.test` now holds the core's line at 0.8 %/V (was 1.5).
The compensator's line at ss −20 °C fell from 1.74 to 0.82 %/V; over all
15 corner-temperatures the worst is now fs 80 °C, 1.25 %/V, where VPB sits
at the n-well cap (section 12).

### What the long form gives now

`make signoff` on the adopted circuit (`docs/signoff/compensator.md`;
100 dies at each of seeds 1 and 2, every draw acting, the chains of a die
on the same mismatch draws):

| row | figure | limit | margin | where |
|---|---|---|---|---|
| comp_current | 266.9 µA | ≤ 300 µA | 11 % | ff 80 °C (258.4 with 8 replicas and two floor units) |
| comp_vdd_lo | 813.3 mV | ≥ 0.8 V | 1.7 % | ff 80 °C |
| comp_vdd_hi | 1.087 V | ≤ 1.2 V | 9.4 % | sf −20 °C |
| chain_sigma | 0.240 / 0.255 | ≤ 1/3 | 28 / 23 % | seeds 1 / 2; 90 % intervals 0.204–0.282, 0.205–0.322 |
| chain_tc | 0.775 %/°C | ≤ 0.1 | fails | fs; ff 0.493, sf 0.105, tt 0.081, ss 0.052 |
| chain_line | 1.25 %/V | ≤ 2 | 37 % | fs 80 °C, at the n-well cap (all 15 corner-temperatures) |
| well_fwd_bias | 234 mV | ≤ 400 mV | 41 % | fs −20 °C, 1 µs ramp |
| comp_startup | 11.0 µs | ≤ 100 µs | 89 % | tt 80 °C, 1 µs ramp |

The regression now (seeds 1 / 2): hvt pfet vth0 −26.0 / −25.4 → +0.4 / +1.1 %
per σ (corrected), nfet vth0 +3.0 / +3.8 → +2.2 / +2.7 (partly), poly CD
+7.4 / +6.8 → −4.4 / −3.6 (over-corrected); the residual σ of ln(delay),
mismatch and the draws not regressed, fell from 0.073 to 0.061 / 0.064 with
the sixteen replicas and the reference core's wider mirrors. Of the
compensated 0.073, the draws explain 38 %; the rest is mismatch, of which
the chain's own (about 0.039, no compensator removes it) is now the
largest share. The next steps for σ, should the row need more: the nfet's
own draws (a loop that also reads the nfet), then more replica units,
2.31 µA each.

The independent benches hold these figures in CI (`tests/rows.test`): the
line at ss and sf −20 °C (where the issue found 1.96 and the long form had
1.67), and the σ/μ ratio on the short form's ten dies (`indep::sigma`:
physical start-ups, the chain timed on the other edge on the compensator's
supplies held still, the uncompensated chain on the same chain's draws),
which agrees with the tool's to 7 % (0.182 against 0.195): its compensated
delays are 2.4–5.1 % shorter, as the tool's chain is driven by the
compensator, whose VDD droops 2.5–3 mV while the edge runs, by a little more
on some dies than on others; the uncompensated delays agree to 2 %. The long form's first ten dies of seed 1 are the short form's to
1e-4 (`docs/signoff/compensator_mc.txt`), so the long form is tied to that
bench die by die. A planted fault, one pfet replica (fed one unit) instead of
sixteen, fails the σ row (0.36 on the ten dies).

One finding on the way: the tool's two chains of a die were not the same
chain. Mismatch is drawn instance by instance in netlist order, and the
uncompensated deck held the chain alone, so its chain drew other values
than the chain behind the compensator (seed 1, die 5: 7.5 % slower at
0.9 V). The uncompensated deck now lists an unpowered copy of the
compensator ahead of the chain (`tame::chain::deck -mode fixed -comp`), and
both decks of a die carry the same chain.

### The chain bench's operating point, found without the chain

The chain benches found the compensator's operating point with the chain
attached, by ngspice's transient op (150 µs, steps of at most 200 ns, the
battery ramped over 10 µs: `tame::chain::optran_line`), since Newton, gmin
and source stepping all fail there. That search was most of the CI's time:
25-30 s of the 30-35 s each temperature, battery voltage or die cost, about
60 searches in the short form. The compensator alone converges under Newton
(2 s, VDD 0.9933847 V at tt −20 °C), and Newton from that point converges
with the chain attached in 3.9 s (0.9933847 V, where the transient op gave
0.9933848 V; at 27 °C from the −20 °C point, 0.9046184 against
0.9046185 V). So every netlist-mode deck now has an op deck
(`tame::chain::op_deck`: the compensator alone at the deck's first
temperature, battery voltage and die, its node voltages written by
`wrnodev`), and the deck starts from that point (`-start`, nodesets; the
transient op stays as the fallback where Newton would fail). The short
form's compensator benches ran in 105 s on 6 cores. The figures moved by
rounding only: delays by at most 3.5e-4 (sf −20 °C; the transient op ends
before VDD has settled to the last 20 µV at some points: tt 0 °C, 20 µV),
the ten Monte Carlo dies by at most 2.1e-5, the TC at sf from 0.105 to
0.106 %/°C, the line at ss −20 °C from 0.821 to 0.811 %/V (a difference of
delays 0.6 % apart: 1e-4 of a delay is 1.7 % of it). The long-form report
(`docs/signoff/compensator.md`) was run before the change; its Monte Carlo
dies agree with the short form's to 1e-4 (`tests/rows.test`).
The loop's chain benches (`tame::loop::chain_deck`, `tests/loop.test`) start
the same way: the loop test's CPU time fell from 230 to 136 s.

### Rows that cannot reach a 10 % margin here, and what would

- **TC (`chain_tc`), ff, fs and sf.** ff 0.493, fs 0.775 and sf 0.105 %/°C
  against 0.1 (tt 0.081: 19 % margin; ss 0.052). At ff and fs hot the
  well would have to reach VPB ≈ 1.96 V (ff 80 °C) and more than 2.3 V
  (fs from 27 °C; section 2's table), while the well amplifier runs from
  VBAT and rails at 1.55–1.58 V at VBAT 1.62 V; the n-well cap holds VPB at
  1.35–1.51 V so that the line holds there (section 12). Even with ideal
  blocks and VPB up to 1.8 V the scheme left ff at 0.16 %/°C (section 5),
  because the floor keeps VDD ≥ 0.80 V (the table's range) where the
  pfet-led loop would take it to 0.70 V. At sf the well is in range and
  the ideal-block scheme itself gave 0.10 %/°C; R1/R2 of 0.155 instead of
  0.143 lowers every corner by 10–20 % (section 5) but not sf below 0.09.
  What would: an n-well pumped above the battery (a charge pump; but
  beyond about 1.95 V the cells' hvt pfets would see more than their
  1.8 V oxide's rating between a grounded gate and the well, so fs would
  still not be reached), a VDD range below 0.8 V at the fast corners (the
  table's range), or a loop that locks the delay itself (a replica ring
  oscillator against a reference) instead of the on-currents. These rows
  stay in `specs/unmet.tcl`.
- **VDD range (`comp_vdd_lo`, `comp_vdd_hi`).** 813 mV against ≥ 0.8 V
  (1.7 % margin, ff 80 °C) and 1.087 V against ≤ 1.2 V (9.4 %, sf −20 °C).
  Both PASS. The low end is the floor (vfl) at the fast, hot corner: a
  floor at 0.88 V would give that margin and make ff and fs hot faster
  still, i.e. worsen the TC row there. The high end is what the slowest
  pfet (sf −20 °C) needs at its target current: lowering it slows sf cold.
  Within the architecture the VDD range is the replicas' own span over the
  corners (section 2), and its margins trade one for one against the TC.
