strongarm decision time at a small input
.param cm=1.4
.param dv=1m
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 100p 0 150p {vdd})
vcm cm 0 {cm}
vinp INP cm dc {dv / 2}
vinn cm INN dc {dv / 2}
xdut VDD VSS CLK INP INN OUTP OUTN strongarm
cloadp OUTP 0 10f
cloadn OUTN 0 10f

.control
set numdgt=8
tran 20p 20n 0 20p
let swing = abs(v(OUTP) - v(OUTN))
let full = 0.9 * @vdd[dc]
meas tran settled when swing=$&full rise=1

* from the middle of the clock edge
let settle_ns = (settled - 125p) * 1e9
print settle_ns
.endc
.end
