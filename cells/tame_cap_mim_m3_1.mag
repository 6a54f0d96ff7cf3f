magic
tech sky130A
timestamp 1797389377
<< checkpaint >>
rect -630 -630 1750 1750
<< metal3 >>
rect 0 0 1120 1120
<< mimcap >>
rect 60 1050 1060 1060
rect 60 70 70 1050
rect 1050 70 1060 1050
rect 60 60 1060 70
<< mimcapcontact >>
rect 70 70 1050 1050
<< metal4 >>
rect 65 1050 1055 1055
rect 65 610 70 1050
rect 0 510 70 610
rect 65 70 70 510
rect 1050 610 1055 1050
rect 1050 510 1120 610
rect 1050 70 1055 510
rect 65 65 1055 70
<< labels >>
rlabel metal4 0 510 60 610 0 TOP
port 1 nsew signal bidirectional
rlabel metal3 0 0 60 60 0 BOT
port 2 nsew signal bidirectional
<< end >>
