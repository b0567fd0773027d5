strongarm bench with unequal loads
.param cm=1.4
xdut VDD VSS CLK INP INN OUTP OUTN strongarm
cloadp OUTP 0 10f
cloadn OUTN 0 12f
.end
