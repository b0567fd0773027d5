magic
tech sky130A
magscale 1 2
timestamp 1
<< mvnmos >>
rect 100 0 200 200
<< mvndiff >>
rect 0 0 100 200
rect 200 0 300 200
<< mvpsubdiff >>
rect -120 -100 420 -60
<< poly >>
rect 100 -40 200 0
rect 100 200 200 240
<< end >>
