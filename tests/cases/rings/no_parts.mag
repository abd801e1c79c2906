magic
tech sky130A
magscale 1 2
timestamp 0
<< mvpsubdiff >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
<< end >>
