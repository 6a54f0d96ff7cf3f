v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=""
description="well_buf: tame-spread amplifier (blocks/well_buf/well_buf.spice)"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -40 {}
L 4 0 80 0 40 {}
L 4 -100 -20 -60 -20 {}
L 4 -100 20 -60 20 {}
L 4 60 0 100 0 {}
L 4 -40 80 -40 27 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=ibias dir=in}
T {+} -55 -31 0 0 0.3 0.3 {}
T {-} -55 9 0 0 0.3 0.3 {}
T {inp} -95 -35 0 0 0.15 0.15 {}
T {inn} -95 5 0 0 0.15 0.15 {}
T {out} 70 -15 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {ibias} -35 65 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 20 -45 0 0 0.2 0.2 {}
