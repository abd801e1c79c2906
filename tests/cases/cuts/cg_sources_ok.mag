magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -300 0 2000 200
rect -300 260 2000 460
rect -300 520 2000 720
<< via1 >>
rect 400 6 452 194
rect 1000 526 1052 714
rect 700 266 752 454
rect 1300 266 1352 454
<< via2 >>
rect -190 9 -110 191
rect -190 529 -110 711
<< metal3 >>
rect -200 0 -100 720
<< labels >>
rlabel metal3 s -200 0 -100 720 4 SA
port 1 nsew
rlabel metal2 s -300 260 -250 460 4 SB
port 2 nsew
<< end >>
