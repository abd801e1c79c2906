magic
tech sky130A
magscale 1 2
timestamp 0
<< uhrpoly >>
rect 0 0 1146 452
<< mimcap >>
rect 3000 0 9000 6000
<< mvpsubdiff >>
rect -500 -500 1600 -380
rect -500 832 1600 952
rect -500 -380 -380 832
rect 1480 -380 1600 832
<< end >>
