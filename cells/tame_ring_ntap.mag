magic
tech sky130A
timestamp 1797389377
<< checkpaint >>
rect -696 -696 1196 1196
<< nwell >>
rect -66 482 566 566
rect -66 18 18 482
rect 482 18 566 482
rect -66 -66 566 18
<< nsubdiff >>
rect -41 529 541 541
rect -41 512 6 529
rect 494 512 541 529
rect -41 500 541 512
rect -41 494 0 500
rect -41 6 -29 494
rect -12 6 0 494
rect -41 0 0 6
rect 500 494 541 500
rect 500 6 512 494
rect 529 6 541 494
rect 500 0 541 6
rect -41 -12 541 0
rect -41 -29 6 -12
rect 494 -29 541 -12
rect -41 -41 541 -29
<< nsubdiffcont >>
rect 6 512 494 529
rect -29 6 -12 494
rect 512 6 529 494
rect 6 -29 494 -12
<< locali >>
rect -41 529 541 541
rect -41 512 6 529
rect 494 512 541 529
rect -41 500 541 512
rect -41 494 0 500
rect -41 6 -29 494
rect -12 6 0 494
rect -41 0 0 6
rect 500 494 541 500
rect 500 6 512 494
rect 529 6 541 494
rect 500 0 541 6
rect -41 -12 541 0
rect -41 -29 6 -12
rect 494 -29 541 -12
rect -41 -41 541 -29
<< labels >>
rlabel locali 0 -41 500 0 0 B
port 1 nsew power bidirectional
<< end >>
