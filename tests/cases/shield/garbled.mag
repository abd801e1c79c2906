magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -640 -640 2640 452
rect -640 452 172 508
rect 228 452 2640 508
rect -640 508 2640 640
rect 1360 640 2640 2640
<< via2 >>
rect 172 452 228 508
<< metal3 >>
rect -80 400 1600 452
rect -80 452 1x72 508
rect 228 452 1600 508
rect -80 508 1600 560
rect 1440 560 1600 2080
rect -80 -240 2240 -80
rect 2080 -80 2240 2080
rect -80 80 1920 240
rect 1760 240 1920 2080
rect -80 -560 2560 -400
rect 2400 -400 2560 2080
<< end >>
