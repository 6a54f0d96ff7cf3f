magic
tech sky130A
timestamp 1797389377
<< checkpaint >>
rect -605 -630 796 2062
<< xpolycontact >>
rect 25 1216 166 1432
rect 25 0 166 216
<< ppolyres >>
rect 25 216 166 1216
<< viali >>
rect 33 1224 158 1424
rect 33 8 158 208
<< metal1 >>
rect 25 1424 166 1432
rect 25 1224 33 1424
rect 158 1224 166 1424
rect 25 1216 166 1224
rect 25 208 166 216
rect 25 8 33 208
rect 158 8 166 208
rect 25 0 166 8
<< labels >>
rlabel metal1 25 0 166 216 0 A
port 1 nsew signal bidirectional
rlabel metal1 25 1216 166 1432 0 B
port 2 nsew signal bidirectional
<< end >>
