magic
tech sky130A
magscale 1 2
timestamp 0
<< ppolyres >>
rect 0 0 1146 494
<< mvpsubdiff >>
rect -500 -500 1646 -380
rect -500 874 540 994
rect 574 874 1646 994
rect -500 -380 -380 874
rect 1526 -380 1646 874
<< end >>
