* supply_amp: folded-cascode OTA, nmos input, sized by `tame size` from supply_amp.spec
* Generated: do not edit; the sizing report is sizing.md beside this file.
* Pins (docs/interfaces.md): vdd vss inp inn out ibias; ibias sinks
* 5uA from a source tied to vdd.
.subckt supply_amp vdd vss inp inn out ibias
XM1 f1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 mult=30 m=30
XM2 f2 inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 mult=30 m=30
XM3 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=9 m=9
XM4 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=9 m=9
XM13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XM16 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XM5 c1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 mult=16 m=16
XM6 out vbpc f2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 mult=16 m=16
XM7 c1 vbnc x1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 mult=9 m=9
XM8 out vbnc x2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 mult=9 m=9
XM9 x1 c1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=8 m=8
XM10 x2 c1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=8 m=8
XM17 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XM0 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=8 m=8
XM11 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
XM12 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XRP_1 vbp rp_1 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_2 rp_1 rp_2 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_3 rp_2 rp_3 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_4 rp_3 rp_4 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_5 rp_4 rp_5 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_6 rp_5 rp_6 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_7 rp_6 rp_7 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_8 rp_7 rp_8 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_9 rp_8 rp_9 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_10 rp_9 rp_10 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_11 rp_10 rp_11 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_12 rp_11 rp_12 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_13 rp_12 rp_13 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_14 rp_13 rp_14 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_15 rp_14 rp_15 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_16 rp_15 rp_16 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_17 rp_16 rp_17 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_18 rp_17 rp_18 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_19 rp_18 rp_19 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_20 rp_19 rp_20 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_21 rp_20 rp_21 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_22 rp_21 rp_22 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_23 rp_22 rp_23 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_24 rp_23 rp_24 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_25 rp_24 rp_25 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_26 rp_25 rp_26 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_27 rp_26 rp_27 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_28 rp_27 rp_28 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_29 rp_28 rp_29 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_30 rp_29 rp_30 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_31 rp_30 rp_31 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_32 rp_31 rp_32 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_33 rp_32 rp_33 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRP_34 rp_33 vbpc vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRPD1 vss vss vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRPD2 vss vss vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_1 vbnc rn_1 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_2 rn_1 rn_2 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_3 rn_2 rn_3 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_4 rn_3 rn_4 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_5 rn_4 rn_5 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_6 rn_5 rn_6 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_7 rn_6 rn_7 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_8 rn_7 rn_8 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_9 rn_8 rn_9 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_10 rn_9 rn_10 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_11 rn_10 rn_11 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_12 rn_11 rn_12 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_13 rn_12 rn_13 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_14 rn_13 rn_14 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_15 rn_14 rn_15 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_16 rn_15 rn_16 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_17 rn_16 rn_17 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_18 rn_17 rn_18 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_19 rn_18 rn_19 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_20 rn_19 rn_20 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_21 rn_20 rn_21 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_22 rn_21 rn_22 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_23 rn_22 rn_23 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_24 rn_23 rn_24 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_25 rn_24 rn_25 vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRN_26 rn_25 vbn vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRND1 vss vss vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XRND2 vss vss vss sky130_fd_pr__res_high_po_1p41 L=20 m=1
XDUM1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM5 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM6 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM7 vbp vdd vbp vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=1
XDUM8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=1
XDUM9 f1 vdd f1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM10 f2 vdd f2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM11 x1 vss x1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM12 x2 vss x2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM13 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XDUM14 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XDUM15 vbpc vss vbpc vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XDUM16 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XDUM17 vbn vss vbn vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XDUM18 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
.ends supply_amp
