magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -300 0 2000 200
rect -300 260 2000 460
rect -300 1000 2000 1200
<< via1 >>
rect 400 6 452 194
rect 1000 6 1052 194
rect 700 266 752 454
rect 400 1006 452 1194
rect 1000 1006 1052 1194
<< via2 >>
rect -190 269 -110 451
rect -190 1009 -110 1191
<< metal3 >>
rect -200 260 -100 1200
<< labels >>
rlabel metal2 s -300 0 -250 200 4 DO
port 1 nsew
rlabel metal3 s -200 260 -100 1200 4 G
port 2 nsew
<< end >>
