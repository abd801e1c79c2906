magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -300 0 2000 200
rect -300 260 2000 460
rect -300 520 2000 720
<< via1 >>
rect 400 10 452 62
rect 400 74 452 126
rect 400 138 452 190
rect 1000 530 1052 582
rect 1000 594 1052 646
rect 1000 658 1052 710
rect 700 270 752 322
rect 700 334 752 386
rect 700 398 752 450
rect 1300 270 1352 322
rect 1300 334 1352 386
<< via2 >>
rect -190 9 -110 191
rect -190 529 -110 711
<< metal3 >>
rect -200 0 -100 720
<< labels >>
rlabel metal3 s -200 0 -100 720 4 DA
port 1 nsew
rlabel metal2 s -300 260 -250 460 4 DB
port 2 nsew
<< end >>
