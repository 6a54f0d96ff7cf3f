* A stand-in "compensator" for the start-up bench's own test: kit devices only.
* vdd: an nfet source follower from vbat, its gate on a res_high_po divider
* (vbat/2); vnw: a second divider tap (vbat * 2/3). It regulates nothing; it
* only gives the bench known waveforms: vdd settles to about vbat/2 - VGS,
* vnw - vdd stays positive and equal to about vbat/6 + VGS.
.subckt tame_follower vbat vss vdd vnw
xr1 vbat g vss sky130_fd_pr__res_high_po_1p41 L=20
xr2 g vss vss sky130_fd_pr__res_high_po_1p41 L=20
xr3 vbat vnw vss sky130_fd_pr__res_high_po_1p41 L=10
xr4 vnw vss vss sky130_fd_pr__res_high_po_1p41 L=20
xm1 vbat g vdd vss sky130_fd_pr__nfet_01v8 W=20 L=0.5
xr5 vdd vss vss sky130_fd_pr__res_high_po_1p41 L=40
.ends tame_follower
