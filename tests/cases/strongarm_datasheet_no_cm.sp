strongarm bench without a common mode
vdd VDD 0 {vdd}
xdut VDD VSS CLK INP INN OUTP OUTN strongarm
cloadp OUTP 0 10f
cloadn OUTN 0 10f
.end
