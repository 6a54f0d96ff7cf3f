* miller: hand-written schematic matching tests/cases/plans/miller.plan
* (a Miller two-stage op-amp for the tiler's tests; dummies included).
.subckt miller vdd vss inp inn out ibias
XM1 n1 inn tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4
XM2 n2 inp tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4
XDUM1 tail vss tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2
XM3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XM4 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM2 n1 vdd n1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XDUM5 n2 vdd n2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=1
XM6 out n2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=8
XDUM3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 m=2
XM8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=2
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=4
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=8
XDUM4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=2
XCC nz out sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=4
XRZ1 n2 rz_1 vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
XRZ2 rz_1 rz_2 vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
XRZ3 rz_2 rz_3 vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
XRZ4 rz_3 nz vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
XRZDUM1 vss vss vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
XRZDUM2 vss vss vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
.ends miller
