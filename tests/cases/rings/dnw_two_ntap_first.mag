magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -1000 -1000 1100 2500
<< nwell >>
rect -1100 -1100 1200 -900
rect -1100 2400 1200 2600
rect -1100 -900 -900 2400
rect 1000 -900 1200 2400
<< mvnmos >>
rect 0 0 100 1500
<< mvpsubdiff >>
rect -500 -500 600 -380
rect -500 1880 600 2000
rect -500 -380 -380 1880
rect 480 -380 600 1880
rect -1500 -1500 1600 -1380
rect -1500 2880 1600 3000
rect -1500 -1380 -1380 2880
rect 1480 -1380 1600 2880
<< mvnsubdiff >>
rect -1050 -1050 1150 -950
rect -1050 2450 1150 2550
rect -1050 -950 -950 2450
<< dnwell >>
rect 4000 -1000 6100 2500
<< nwell >>
rect 3900 -1100 6200 -900
rect 3900 2400 6200 2600
rect 3900 -900 4100 2400
rect 6000 -900 6200 2400
<< mvnmos >>
rect 5000 0 5100 1500
<< mvpsubdiff >>
rect 4500 -500 5600 -380
rect 4500 1880 5600 2000
rect 4500 -380 4620 1880
rect 5480 -380 5600 1880
rect 3500 -1500 6600 -1380
rect 3500 2880 6600 3000
rect 3500 -1380 3620 2880
rect 6480 -1380 6600 2880
<< mvnsubdiff >>
rect 3950 -1050 6150 -950
rect 3950 2450 6150 2550
rect 3950 -950 4050 2450
rect 6050 -950 6150 2450
<< end >>
