magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 860 -240 1640 480
<< mvnmos >>
rect 100 0 200 200
<< mvpmos >>
rect 1200 0 1300 200
<< mvndiff >>
rect 0 0 100 200
rect 200 0 300 200
<< mvpdiff >>
rect 1100 0 1200 200
rect 1300 0 1400 200
<< mvpsubdiff >>
rect -180 -180 420 -120
rect -180 360 420 420
rect -180 -120 -120 360
rect 420 -180 480 360
<< mvnsubdiff >>
rect 920 -180 1580 -120
rect 920 360 1580 420
rect 920 -120 980 360
rect 1520 -120 1580 360
<< poly >>
rect 100 -40 200 0
rect 100 200 200 240
rect 1200 -40 1300 0
rect 1200 200 1300 240
<< end >>
