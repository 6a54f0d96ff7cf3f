* amp_example: a throwaway two-stage Miller amplifier, written by hand as a
* test input for the bench writer and the check (tests/bench.test, check.test,
* faults.test) until the sizer's blocks exist. It follows docs/interfaces.md:
* pins vdd vss inp inn out ibias; ibias flows in from a source tied to vdd.
* nmos input pair, pmos mirror load, pmos common-source second stage,
* Miller MiM array CC (6 tiles of 10x10 um, ~1.25 pF) with a high-po nulling
* resistor. Bias: ibias 10 uA into diode M8; tail 5/4 of it, second stage 10x.
* The mirror load is 4 fingers (was 2, and M6 32): at sf -20 C the pfet load's
* VSG left icmr_hi at 1.125 V against the spec's 1.15 V; 4 fingers give 1.21 V,
* and M6 doubles with it to keep W6/W4 = 2 W7/W5 (no systematic offset).
.subckt amp_example vdd vss inp inn out ibias
* bias mirror (unit finger W=2 L=1)
XM8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=4
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=5
XM7 out ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=40
* input pair
XM1 n1 inn tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4
XM2 n2 inp tail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4
* mirror load
XM3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=4
XM4 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=4
* second stage
XM6 out n2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=64
* Miller compensation: nulling resistor then the MiM array
XR1 n2 nz vss sky130_fd_pr__res_high_po_1p41 L=5 m=1
XCC nz out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6
.ends amp_example
