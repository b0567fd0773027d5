magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 860 -240 1640 480
<< mvpsubdiff >>
rect -180 -180 480 -120
rect -180 360 120 420
rect 154 360 480 420
rect -180 -120 -120 360
rect 420 -120 480 360
<< mvnsubdiff >>
rect 920 -180 1580 -120
rect 920 360 1200 420
rect 1234 360 1580 420
rect 920 -120 980 360
rect 1520 -120 1580 360
<< mvpsubdiffcont >>
rect 120 360 154 420
<< mvnsubdiffcont >>
rect 1200 360 1234 420
use guardring_nfinger  guardring_nfinger_0
timestamp 1
transform 1 0 0 0 1 0
box -120 -100 420 240
use guardring_pfinger  guardring_pfinger_0
timestamp 1
transform 1 0 1100 0 1 0
box -120 -40 420 300
<< end >>
