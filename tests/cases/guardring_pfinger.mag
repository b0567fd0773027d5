magic
tech sky130A
magscale 1 2
timestamp 1
<< mvpmos >>
rect 100 0 200 200
<< mvpdiff >>
rect 0 0 100 200
rect 200 0 300 200
<< mvnsubdiff >>
rect -120 260 420 300
<< poly >>
rect 100 -40 200 0
rect 100 200 200 240
<< end >>
