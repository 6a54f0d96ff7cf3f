magic
tech sky130A
timestamp 1797389377
<< checkpaint >>
rect -706 -731 1852 2163
<< psubdiff >>
rect -76 1521 1222 1533
rect -76 1504 -29 1521
rect 1175 1504 1222 1521
rect -76 1492 1222 1504
rect -76 1486 -35 1492
rect -76 -54 -64 1486
rect -47 -54 -35 1486
rect 1181 1486 1222 1492
rect -76 -60 -35 -54
rect 1181 -54 1193 1486
rect 1210 -54 1222 1486
rect 1181 -60 1222 -54
rect -76 -72 1222 -60
rect -76 -89 -29 -72
rect 1175 -89 1222 -72
rect -76 -101 1222 -89
<< psubdiffcont >>
rect -29 1504 1175 1521
rect -64 -54 -47 1486
rect 1193 -54 1210 1486
rect -29 -89 1175 -72
<< xpolycontact >>
rect 25 1216 166 1432
rect 25 0 166 216
rect 216 1216 357 1432
rect 216 0 357 216
rect 407 1216 548 1432
rect 407 0 548 216
rect 598 1216 739 1432
rect 598 0 739 216
rect 789 1216 930 1432
rect 789 0 930 216
rect 980 1216 1121 1432
rect 980 0 1121 216
<< ppolyres >>
rect 25 216 166 1216
rect 216 216 357 1216
rect 407 216 548 1216
rect 598 216 739 1216
rect 789 216 930 1216
rect 980 216 1121 1216
<< locali >>
rect -76 1521 1222 1533
rect -76 1504 -29 1521
rect 1175 1504 1222 1521
rect -76 1492 1222 1504
rect -76 1486 -35 1492
rect -76 -54 -64 1486
rect -47 -54 -35 1486
rect 25 1432 166 1492
rect 980 1432 1121 1492
rect 1181 1486 1222 1492
rect -76 -60 -35 -54
rect 25 -60 166 0
rect 980 -60 1121 0
rect 1181 -54 1193 1486
rect 1210 -54 1222 1486
rect 1181 -60 1222 -54
rect -76 -72 1222 -60
rect -76 -89 -29 -72
rect 1175 -89 1222 -72
rect -76 -101 1222 -89
<< viali >>
rect 224 1224 349 1424
rect 415 1224 540 1424
rect 606 1224 731 1424
rect 797 1224 922 1424
rect 224 8 349 208
rect 415 8 540 208
rect 606 8 731 208
rect 797 8 922 208
<< metal1 >>
rect 216 1424 548 1432
rect 216 1224 224 1424
rect 349 1224 415 1424
rect 540 1224 548 1424
rect 216 1216 548 1224
rect 598 1424 930 1432
rect 598 1224 606 1424
rect 731 1224 797 1424
rect 922 1224 930 1424
rect 598 1216 930 1224
rect 216 208 357 216
rect 216 8 224 208
rect 349 8 357 208
rect 216 0 357 8
rect 407 208 739 216
rect 407 8 415 208
rect 540 8 606 208
rect 731 8 739 208
rect 407 0 739 8
rect 789 208 930 216
rect 789 8 797 208
rect 922 8 930 208
rect 789 0 930 8
<< labels >>
rlabel metal1 216 0 357 216 0 A
port 1 nsew signal bidirectional
rlabel metal1 789 0 930 216 0 B
port 2 nsew signal bidirectional
rlabel locali -35 -101 1181 -60 0 SUB
port 3 nsew ground bidirectional
<< end >>
