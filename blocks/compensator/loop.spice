* tame_loop: the supply and well-bias loop of the PVT compensator
* (docs/hand-analysis.md section 5, scheme "floor, kn = 0.55"; blocks/compensator/loop.md).
* Hand-written. Every device is a sky130_fd_pr device; the amplifiers are the
* sized blocks supply_amp and well_buf, referenced by name (include
* blocks/supply_amp/supply_amp.spice and blocks/well_buf/well_buf.spice).
*
* Fingers are written mult=N m=N: the kit scales mismatch by mult, not by m
* (tame/netlist.tcl).
*
* Pins:
*   vbat     1.8 V battery (1.62..1.98 V)
*   vss      ground
*   vdd      regulated digital supply VPWR (output)
*   vnw      n-well bias VPB of the digital block (output)
*   ip_rep   37.0 uA in: 16 x kp x Iref, feeds the hvt pfet replica; its node is the supply target
*   in_rep   11.5 uA in: 0.55 x Iref, feeds the nfet floor replica
*   vfl      0.833 V floor reference (gate load only)
*   ib_sup   5 uA in: bias of the supply error amplifier
*   ib_well  5 uA in: bias of the well amplifier
*   ib_aux   5 uA in: bias of this loop's own mirrors (bleed, level shifters, clamp
*            reference, n-well cap, floor keeper)
*
* The loop:
*   VDD  = VSG of the pfet replica at kp*Iref with its body on VPB (the LDO follows it).
*   VPB  = VDD while VDD >= max(VGS of the nfet replica at 0.55*Iref, vfl);
*          otherwise the well amplifier raises VPB (reverse bias weakens the pfet
*          replica, its VSG and so the LDO target rise) until VDD sits at that floor.
*   VPB <= a VBAT-independent cap (XFC/XFV/XVD/XVS, below well_buf's rail at
*          VBAT 1.62 V): where the floor would need more, the well loop holds
*          VPB at the cap instead of railing, and the floor keeper (XK*)
*          holds VDD at the floor (less its ~9 mV offset) instead of letting
*          it follow the too-strong pfet replica down. The keeper is held off
*          (XKCL clamps its integrator) unless the cap follower XFV carries
*          a share of fvdd, i.e. unless VPB is at its cap: below the cap the
*          well loop alone sets VDD, whatever the followers' mismatch.
*   VPB >= VDD at all times: the clamp group XCLAMP* (a native nfet follower,
*          cascoded from vbat, whose gate sits at VDD + its own VGS) sources
*          whatever the well amplifier's output sink pulls, so VPB cannot fall
*          below VDD by more than the follower's offset (a few 10 mV, far inside
*          the 0.40 V forward-bias limit).
.subckt tame_loop vbat vss vdd vnw ip_rep in_rep vfl ib_sup ib_well ib_aux

* ---- pfet replica: 16 separate devices (mismatch averages as in silicon,
* section 6), the standard cell's hvt pfet W=1 L=0.15, diode connected
* (gate = drain = vss), sources together at ip_rep (= the supply target, VSG =
* VSD = VDD), bodies on the n-well net so the well loop can weaken it.
* 16, not 8 (issue 14, hand analysis section 14): with every die-to-die draw
* acting, the 8 replicas' mismatch was the largest share of the compensated
* chain's sigma (0.052 of the 0.075 mismatch alone gives, tt 27 C); it falls
* as one over the root of the units, and each unit costs kp Iref = 2.31 uA.
XPREP1 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP2 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP3 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP4 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP5 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP6 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP7 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP8 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP9 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP10 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP11 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP12 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP13 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP14 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP15 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP16 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15

* ---- nfet floor replica: one cell nfet W=0.65 L=0.15, diode connected, fed
* with 0.55 x Iref: in_rep = the VDD the cells' nfet needs to carry 0.55*Iref.
* One unit, not two (issue 14): the 11.5 uA it gives back pays for most of
* the pfet replica's second eight units. The floor acts only at the fast,
* hot corners (and holds VDD >= 0.8 V), where one unit's mismatch (about
* 8 mV of VGS sigma, against 6 mV for two) is the price.
XNREP1 in_rep in_rep vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15

* ---- LDO: error amplifier (sized block, supply on vbat). The pass stage
* inverts, so VPWR goes to inp and the target (the pfet replica) to inn.
XEA vbat vss vdd ip_rep vg ib_sup supply_amp
* pass device: pfet_01v8_hvt from vbat, 8 x 5 um / 0.15 um. Its load is small:
* the bleed (17.5 uA net), the chain's switching peaks (~10 uA, 1.08 V, ff) and
* its leakage. The hvt device puts the pass gate inside the error amplifier's
* output range (0.45..1.1 V, specs/supply_amp.spec) at every corner: VSG
* 0.71..0.99 V at 20 uA and 0.94..1.14 V at 200 uA (ff 80 C .. ss -20 C), so
* the gate sits at 0.66..1.09 V at VBAT 1.8 V. A regular pfet_01v8 of 100 um
* needed only 0.58 V at 15 uA: its gate at 1.22 V put the amplifier's output
* cascode in triode and the loop's DC gain fell to 18 dB.
XPASS vdd vg vbat vbat sky130_fd_pr__pfet_01v8_hvt W=5 L=0.15 nf=1 mult=8 m=8
* Miller compensation of the regulator loop, VPWR to the pass gate (pole
* splitting: the pass gate becomes the dominant pole, the VPWR pole moves to
* gm_pass/C_out ~ 0.6 mS / 11 pF = 8.8 MHz at no load). Unity gain at
* gm1/(2 pi Cc) = 0.13 mS / (2 pi 5 pF) ~ 4 MHz. RZ (~2 kOhm, about
* 1/gm_pass at no load) moves the right-half-plane zero gm_pass/Cc into the
* left half plane. Cc: 4 tiles of 25 x 25 um, 5.1 pF.
XCC vg ncc sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=6
XRZ ncc vdd vss sky130_fd_pr__res_high_po_1p41 L=26 m=1
* on-chip decoupling of VPWR: 6 tiles of 30 x 30 um, 10.9 pF, 5 500 um2
* (section 8 budgets 10 pF; the digital block's own decoupling adds to it).
XCDEC vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3

* ---- bias mirrors from ib_aux (5 uA in): nfet_01v8 W=2 L=1, 1.25 uA per
* finger (4 input fingers; 2.5 uA per finger before the current cut).
XBAUX ib_aux ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=4 m=4
* minimum load of the LDO (20 uA): keeps the pass device's gm, and so the
* VPWR pole, up at no load, and absorbs the clamp reference's 2.5 uA (the
* pass device then carries 17.5 uA at no load). It is the LDO's cost in
* battery current (the clamp reference's current returns through VDD). It
* was 25 uA; the no-load phase margin sets its floor. Minimum PM over tt/ff/fs
* x -20/27/80 C against the pass device's no-load current: 17.5 uA 65 deg
* (tt 80 C, this netlist), 12.5 uA 52..54 deg, 10 uA 32..49 deg, 7.5 uA 7 deg
* (tt/ff/fs x -20/27/80 C x 0/20/200 uA).
* More Cc, RZ or less decoupling lift the no-load margin only at the cost of
* the 200 uA one (e.g. RZ L=40 at 10 uA: no load >= 56, 200 uA 26 deg).
XBLEED vdd ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=16 m=16
* sinks of the level shifters (1.25 uA each; the wired maximum's error is a
* ratio of units and stays)
XBSFM fmax ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XBSFD fvdd ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
* pfet mirror on vbat for the clamp reference: 1.25 uA reference leg, 1:2,
* 2.5 uA out
XBPN pbias ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XBPD pbias pbias vbat vbat sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XBPR vcb pbias vbat vbat sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2

* ---- floor selection max(VGS of nfet replica, vfl) and its comparison with VDD.
* Native nfets (nfet_03v3_nvt W=0.42 L=0.5, VGS ~ 0 V at 1-2 uA) as source
* followers keep the levels where the well amplifier's nmos pair works
* (0.75..1.05 V). The two floor followers share one sink and form a wired
* maximum; VDD goes through a follower on an equal sink, so the level shift
* cancels and well_buf sees max(in_rep, vfl) - VDD. A wired maximum in weak
* inversion carries an error: when both floors are equal, each follower
* takes half the current and the maximum reads n*Ut*ln2 (~40 mV) high. With 2
* units per floor follower and 3 for VDD the error is split: -18 mV (one
* floor alone) to +13 mV (both equal), against 0..+46 mV with equal units
* (measured at tt 80 C, where in_rep and vfl sit 15 mV apart).
XFN fcas in_rep fmax vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=2 m=2
XFL fcas vfl fmax vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=2 m=2
XFD fcas vdd fvdd vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=3 m=3

* ---- well amplifier (sized block well_buf, Miller, supply on vbat): floor
* above VDD raises its output; its Miller output stage drives the n-well
* directly (20 pF), 0.8..1.75 V.
XWA vbat vss fmax fvdd vnw ib_well well_buf

* ---- XCLAMP: the one-sided selection and the forward-bias clamp (the fault
* test removes XCLAMP). XCLREF is a native nfet diode on VDD fed by XBPR
* (2.5 uA into one unit: the density of the former 5 uA into two), so
* vgn = VDD + VGS(native), about VDD + 0.1 V. XCLAMP, a follower of the same
* device whose source is the n-well, sources the well amplifier's sink current
* (65 uA) when the amplifier is low, and so holds VPB = VDD; it turns off as
* soon as the amplifier lifts VPB above VDD.
* Cascode (line sensitivity): with XCLAMP's drain on vbat, the native
* device's DIBL moved VPB by 37 mV over VBAT 1.62..1.98 V (0.9..1.44 %/V of
* chain delay at tt). XCLC now holds XCLAMP's drain at ncl = vcb - VGS(XCLC)
* ~ VDD + 0.25..0.3 V, a level set by the loop's own VDD, not by VBAT: vcb is
* one more native diode (XCLD, L = 0.6 um: VGS ~0.2 V) stacked on vgn in the
* same current. The VBAT swing then lands on XCLC (native too, DIBL ~0.13:
* ncl moves ~45 mV) and reaches VPB as ~10 mV. XCLC and XCLD share XBPR's
* current with XCLREF, so the cascode costs no current. Headroom: vcb is
* highest at ss -20 C (~1.59 V at VBAT 1.8 V); at VBAT 1.62 V XBPR runs out of
* headroom there, vgn sags and VPB sits ~30 mV under VDD, inside the limit.
* The drain now sits ~0.3 V above the source instead of ~0.9 V, so XCLAMP has
* less DIBL help against the diode: 20 units (not 12) put the offset at
* VPB - VDD = -0.01..+0.04 V where the floor is inactive (VBAT 1.8 V).
XCLD vcb vcb vgn vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.6 nf=1 mult=1 m=1
XCLREF vgn vgn vdd vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=1 m=1
XCLC vbat vcb ncl vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=24 m=24
XCLAMP ncl vgn vnw vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=20 m=20

* ---- the followers' drains: XFC, a native follower from vbat with its gate
* on the clamp group's cascode bias vcb (~VDD + 0.3..0.5 V), holds fcas at a
* VDD-referred level, so VBAT no longer moves the followers' levels through
* their DIBL (fmax moved 24 mV over VBAT 1.62..1.98 V with the drains on
* vbat, and the cap follower XFV only 16 mV: VPB moved 8.5 mV at the cap and
* the ff 80 C delay 2.2 %/V; with fcas: 2.2 mV, 0.70 %/V). It carries the
* followers' sinks (fmax, fk and XFD's share of fvdd; XFV's share goes
* through its own cascode XFVC), no extra current.
XFC vbat vcb fcas vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=8 m=8

* ---- the n-well cap (XFV, XVD, XVS). At ff and fs 80 C the well loop needs
* VPB ~1.9 V; well_buf's output rails at VBAT - 0.05..0.14 V, so VPB (and
* with it the pfet replica's VSG and the chain delay) followed VBAT. XVD, one
* hvt pfet W=0.42 L=0.15 (the cells' device, body on the n-well) on a
* 1.25 uA sink, puts gv = VPB - VSG(XVD) ~ VPB - 0.7 V, and XFV adds gv to
* the VDD side's wired maximum (fvdd). When gv reaches the floor's level,
* well_buf regulates VPB there: cap = floor + VSG(XVD) + (follower
* offsets), measured 1.453 V at ff 80 C and 1.495 V at fs 80 C (VBAT
* 1.62 V; the rail is 1.548 / 1.582 V), 2-4 mV higher at 1.98 V. Where the
* floor is inactive gv sits 0.5..0.9 V under the other inputs and XFV is
* off. The loop vnw -> XVD -> XFV -> well_buf -> vnw has its own probe
* (tame::loop::pm_deck -loop well): 70-85 deg.
* XFV's drain: its own cascode XFVC (the keeper's clamp senses its current)
XFV kfv gv fvdd vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=2 m=2
* XVD at 4 units (not 1): its VSG is ~0.08 V lower, so the cap sits at
* ~1.51 V at fs 27 C, under the well amplifier's rail at VBAT 1.62 V (1.57 V).
* With 1 unit the cap (1.61 V) was above that rail: at 1.62 V the well railed
* instead, the delay fell 4.3 % and the line was 11.9 %/V at fs 27 C (whole
* compensator). 4 units: fs 27 / ff 80 / fs 80 C line 0.66 / 0.59 / 1.62 %/V;
* 16 units went too low (fs 80 C 2.76 %/V).
XVD gv gv vnw vnw sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 mult=4 m=4
XVS gv ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1

* ---- XK*: the floor keeper, a second, floor-keeping loop on the LDO. With
* VPB capped, the replica target (ip_rep) falls under the floor; the keeper
* then pulls the pass gate vg down beside XEA and overrides it, so VPWR sits
* at the floor less the keeper's offset: the pass gate takes the minimum of
* the two drives, i.e. the maximum of the two targets.
* Sense: fmax (the floor; gate load only) against fk, VDD through XKFD, a
* copy of XFD (3 native units on a 1.25 uA sink). It cannot share fvdd, which
* carries the cap's maximum. Its level shift equals XFD's, so the keeper's
* threshold sits a fixed step (9-10 mV) under the well loop's.
* Stage: nfet pair XKA/XKB on a 1.25 uA tail, pfet diode loads on vbat
* (lvt: headroom at VBAT 1.62 V). ks receives I(XKA) through XKPM (1:1) and
* loses c x I(XKB) through XKPN and the nfet mirror XKNB:XKNM (c = 10/9).
* The net current is negative, and ks sits near 0 V, until fmax - fk
* exceeds n Ut ln c plus the stage's systematic offset (9-10 mV measured).
* ks is a high-impedance node with XKC (2.5 pF MiM) to vss: the keeper is an
* integrator, the integral action beside XEA's proportional one; its zero
* lies below the regulator's crossing (PM min 61.5 deg, ff 80 C no load).
* XKS pulls vg through XKL, which limits the sink to 12 x 1.25 = 15 uA,
* under XEA's full 20 uA output, so XEA still wins if ks has wound up
* (start-up).
* The keeper's clamp (XFVC..XKCL): the step between the two thresholds is
* smaller than the mismatch of the two native followers that read VDD (XFD,
* XKFD: 21 mV sigma), so on a fast die the keeper alone could hold VDD above
* the floor and leave VPB at VDD (MC die 81: 358 ps where ff gives 766;
* a 37 mV step in XKFD halved the delay at ff 27, tt 80, fs -20 C). The
* keeper is only needed where VPB is at its cap, and that is where the cap
* follower XFV takes a share of the fvdd sink (0.19-0.29 uA of 1.25 uA at
* the nominal caps; pA elsewhere). So XFV's drain leaves fcas for its own
* native cascode XFVC (gate vcb, as XFC; the 4-unit lvt diode XKPD keeps
* XFVC out of triode so kfv tracks fcas within 1 mV, else XFV, at a VDS of
* 60 mV, moved VPB with VBAT), XKPG mirrors 2 x I(XFV) into the diode XKGD
* less a dead zone (XKGO, twice the 30 nA standing current XKFB that keeps
* kfv and kpd defined when XFV is off: a node left without current stalled
* ngspice's transient operating point), and XKEN (8x) takes that enable
* current from XKCR's 1.25 uA (pbias mirror). What XKEN does not take flows
* in XKCD and, doubled by XKCL, sinks from ks: 2.5 uA, more than the pair
* can source, whenever the cap is off, and nothing once XFV carries ~0.1 uA.
* The clamp acts on the integrator's node, not in series with XKS, so it
* adds no capacitance to XKS's source (a series gate of 96 units cost the
* regulator 2.2 deg of margin). Where both thresholds meet at the cap with
* the keeper's above the well loop's, the clamp is linear (no comparator:
* a comparator there relaxed between the two loops at fs 27 C).
* Current: the tail, the XKB-side mirror branch and the follower sink, about
* 3.75 uA, plus XVS 1.25 uA, plus XKCR's 1.25 uA and XKFB's 30 nA: about
* +6 uA from VBAT at tt 27 C. The clamp's own share, measured on the
* compensator's current row (worst, ff 80 C): 256.2 -> 258.4 uA. XKS's
* current is XEA's own output current redirected, not extra battery current.
XKFD fcas vdd fk vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=3 m=3
XKFS fk ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XKT ktail ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XKA ka fmax ktail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
XKB kb fk ktail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
XKPA ka ka vbat vbat sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XKPM ks ka vbat vbat sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XKPB kb kb vbat vbat sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XKPN kn kb vbat vbat sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=1 m=1
XKNB kn kn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=9 m=9
XKNM ks kn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=10 m=10
XKC ks vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
XKS vg ks ksrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 mult=2 m=2
XKL ksrc ib_aux vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=12 m=12
XFVC kpd vcb kfv vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=1 m=1
XKFB kfv ib_aux vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 mult=1 m=1
XKPD kpd kpd vbat vbat sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=4 m=4
XKPG kg kpd vbat vbat sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 mult=8 m=8
XKGO kg ib_aux vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 mult=4 m=4
XKGD kg kg vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XKEN kc kg vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=8 m=8
XKCR kc pbias vbat vbat sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XKCD kc kc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XKCL ks kc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
.ends tame_loop
