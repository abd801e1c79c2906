magic
tech sky130A
magscale 1 2
timestamp 0
<< mvnmos >>
rect 0 0 100 1500
<< mvpsubdiff >>
rect -500 -500 6x0 -380
<< end >>
