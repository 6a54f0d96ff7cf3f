magic
tech sky130A
magscale 1 2
timestamp 1797389377
<< checkpaint >>
rect -1452 -1532 2556 1842
<< nwell >>
rect -192 -272 1296 582
<< pmoshvt >>
rect 72 0 172 200
rect 244 0 344 200
rect 416 0 516 200
rect 588 0 688 200
rect 760 0 860 200
rect 932 0 1032 200
<< pdiff >>
rect 0 188 72 200
rect 0 12 19 188
rect 53 12 72 188
rect 0 0 72 12
rect 172 188 244 200
rect 172 12 191 188
rect 225 12 244 188
rect 172 0 244 12
rect 344 188 416 200
rect 344 12 363 188
rect 397 12 416 188
rect 344 0 416 12
rect 516 188 588 200
rect 516 12 535 188
rect 569 12 588 188
rect 516 0 588 12
rect 688 188 760 200
rect 688 12 707 188
rect 741 12 760 188
rect 688 0 760 12
rect 860 188 932 200
rect 860 12 879 188
rect 913 12 932 188
rect 860 0 932 12
rect 1032 188 1104 200
rect 1032 12 1051 188
rect 1085 12 1104 188
rect 1032 0 1104 12
<< pdiffc >>
rect 19 12 53 188
rect 191 12 225 188
rect 363 12 397 188
rect 535 12 569 188
rect 707 12 741 188
rect 879 12 913 188
rect 1051 12 1085 188
<< nsubdiff >>
rect -142 508 1246 532
rect -142 474 -48 508
rect 1152 474 1246 508
rect -142 450 1246 474
rect -142 438 -60 450
rect -142 -128 -118 438
rect -84 -128 -60 438
rect 1164 438 1246 450
rect -142 -140 -60 -128
rect 1164 -128 1188 438
rect 1222 -128 1246 438
rect 1164 -140 1246 -128
rect -142 -164 1246 -140
rect -142 -198 -48 -164
rect 1152 -198 1246 -164
rect -142 -222 1246 -198
<< nsubdiffcont >>
rect -48 474 1152 508
rect -118 -128 -84 438
rect 1188 -128 1222 438
rect -48 -198 1152 -164
<< poly >>
rect 95 300 149 316
rect 95 266 105 300
rect 139 266 149 300
rect 95 250 149 266
rect 244 300 860 316
rect 244 266 254 300
rect 850 266 860 300
rect 244 250 860 266
rect 955 300 1009 316
rect 955 266 965 300
rect 999 266 1009 300
rect 955 250 1009 266
rect 72 200 172 250
rect 244 200 344 250
rect 416 200 516 250
rect 588 200 688 250
rect 760 200 860 250
rect 932 200 1032 250
rect 72 -26 172 0
rect 244 -26 344 0
rect 416 -26 516 0
rect 588 -26 688 0
rect 760 -26 860 0
rect 932 -26 1032 0
<< polycont >>
rect 105 266 139 300
rect 254 266 850 300
rect 965 266 999 300
<< locali >>
rect -142 508 1246 532
rect -142 474 -48 508
rect 1152 474 1246 508
rect -142 450 1246 474
rect -142 438 -60 450
rect -142 -128 -118 438
rect -84 -128 -60 438
rect 105 300 139 450
rect 105 250 139 266
rect 254 300 850 316
rect 254 250 850 266
rect 965 300 999 450
rect 965 250 999 266
rect 1164 438 1246 450
rect 19 188 53 204
rect 19 -40 53 12
rect 191 188 225 204
rect 191 -40 225 12
rect 363 188 397 204
rect 363 -4 397 12
rect 535 188 569 204
rect 535 -40 569 12
rect 707 188 741 204
rect 707 -4 741 12
rect 879 188 913 204
rect 879 -40 913 12
rect 1051 188 1085 204
rect 1051 -40 1085 12
rect 19 -100 1085 -40
rect -142 -140 -60 -128
rect 1164 -128 1188 438
rect 1222 -128 1246 438
rect 1164 -140 1246 -128
rect -142 -164 1246 -140
rect -142 -198 -48 -164
rect 1152 -198 1246 -164
rect -142 -222 1246 -198
<< viali >>
rect 363 12 397 188
rect 707 12 741 188
<< metal1 >>
rect 357 350 747 410
rect 357 188 403 350
rect 357 12 363 188
rect 397 12 403 188
rect 357 0 403 12
rect 701 188 747 350
rect 701 12 707 188
rect 741 12 747 188
rect 701 0 747 12
<< labels >>
rlabel locali 254 250 850 316 0 G
port 1 nsew signal input
rlabel locali 19 -100 1085 -40 0 S
port 2 nsew signal bidirectional
rlabel metal1 357 350 747 410 0 D
port 3 nsew signal bidirectional
rlabel locali -60 -222 1164 -140 0 B
port 4 nsew power bidirectional
<< end >>
