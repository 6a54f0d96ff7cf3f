* ref_amp: Miller two-stage op-amp, nmos input, sized by `tame size` from ref_amp.spec
* Generated: do not edit; the sizing report is sizing.md beside this file.
* Pins (docs/interfaces.md): vdd vss inp inn out ibias; ibias sinks
* 5uA from a source tied to vdd.
.subckt ref_amp vdd vss inp inn out ibias
XM1 n2 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 mult=4 m=4
XM2 n1 inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 mult=4 m=4
XM3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 mult=1 m=1
XM4 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 mult=1 m=1
XM6 out n2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 mult=10 m=10
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=5 m=5
XM8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
XCC nz out sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
XRZ_1 n2 rz_1 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_3 rz_2 rz_3 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_4 rz_3 rz_4 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_5 rz_4 rz_5 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_6 rz_5 rz_6 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_7 rz_6 rz_7 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_8 rz_7 rz_8 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_9 rz_8 rz_9 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_10 rz_9 rz_10 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_11 rz_10 rz_11 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_12 rz_11 rz_12 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_13 rz_12 rz_13 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_14 rz_13 rz_14 vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZ_15 rz_14 nz vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZD1 vss vss vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XRZD2 vss vss vss sky130_fd_pr__res_high_po_1p41 L=12 m=1
XDUM1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 m=1
XDUM3 n1 vdd n1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM5 tail vss tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
XDUM6 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=1
.ends ref_amp
