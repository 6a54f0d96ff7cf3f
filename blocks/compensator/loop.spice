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
*   ip_rep   18.5 uA in: 8 x kp x Iref, feeds the hvt pfet replica; its node is the supply target
*   in_rep   23.0 uA in: 2 x 0.55 x Iref, feeds the nfet floor replica
*   vfl      0.833 V floor reference (gate load only)
*   ib_sup   5 uA in: bias of the supply error amplifier
*   ib_well  5 uA in: bias of the well amplifier
*   ib_aux   5 uA in: bias of this loop's own mirrors (bleed, level shifters, clamp reference)
*
* The loop:
*   VDD  = VSG of the pfet replica at kp*Iref with its body on VPB (the LDO follows it).
*   VPB  = VDD while VDD >= max(VGS of the nfet replica at 0.55*Iref, vfl);
*          otherwise the well amplifier raises VPB (reverse bias weakens the pfet
*          replica, its VSG and so the LDO target rise) until VDD sits at that floor.
*   VPB >= VDD at all times: the clamp group XCLAMP* (a native nfet follower,
*          cascoded from vbat, whose gate sits at VDD + its own VGS) sources
*          whatever the well amplifier's output sink pulls, so VPB cannot fall
*          below VDD by more than the follower's offset (a few 10 mV, far inside
*          the 0.40 V forward-bias limit).
.subckt tame_loop vbat vss vdd vnw ip_rep in_rep vfl ib_sup ib_well ib_aux

* ---- pfet replica: 8 separate devices (mismatch averages as in silicon,
* section 6), the standard cell's hvt pfet W=1 L=0.15, diode connected
* (gate = drain = vss), sources together at ip_rep (= the supply target, VSG =
* VSD = VDD), bodies on the n-well net so the well loop can weaken it.
XPREP1 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP2 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP3 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP4 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP5 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP6 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP7 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
XPREP8 vss vss ip_rep vnw sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15

* ---- nfet floor replica: 2 separate cell nfets W=0.65 L=0.15, diode connected,
* fed with 2 x 0.55 x Iref: in_rep = the VDD the cells' nfet needs to carry 0.55*Iref.
XNREP1 in_rep in_rep vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNREP2 in_rep in_rep vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15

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
XFN vbat in_rep fmax vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=2 m=2
XFL vbat vfl fmax vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=2 m=2
XFD vbat vdd fvdd vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 mult=3 m=3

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
.ends tame_loop
