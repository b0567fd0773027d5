magic
tech sky130A
magscale 1 2
timestamp 1
<< mvpsubdiff >>
rect -180 -180 480 -120
rect -180 360 480 420
rect -180 -120 -120 360
rect 420 -120 480 360
<< mvnsubdiff >>
rect 920 -180 1580 -120
rect 920 360 1580 420
rect 920 -120 980 360
rect 1520 -120 1580 360
<< end >>
