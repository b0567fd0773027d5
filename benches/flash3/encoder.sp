encoder of flash3, settled outputs for every word of the seven comparator outputs

* the sweep value is the word: bit k-1 of it is c_k
vdd VDD 0 {vdd}
vss VSS 0 0
vword word 0 0
bc1 c1 0 v = {vdd} * (floor((v(word) + 0.5) / 1) - 2 * floor((v(word) + 0.5) / 2))
bc2 c2 0 v = {vdd} * (floor((v(word) + 0.5) / 2) - 2 * floor((v(word) + 0.5) / 4))
bc3 c3 0 v = {vdd} * (floor((v(word) + 0.5) / 4) - 2 * floor((v(word) + 0.5) / 8))
bc4 c4 0 v = {vdd} * (floor((v(word) + 0.5) / 8) - 2 * floor((v(word) + 0.5) / 16))
bc5 c5 0 v = {vdd} * (floor((v(word) + 0.5) / 16) - 2 * floor((v(word) + 0.5) / 32))
bc6 c6 0 v = {vdd} * (floor((v(word) + 0.5) / 32) - 2 * floor((v(word) + 0.5) / 64))
bc7 c7 0 v = {vdd} * (floor((v(word) + 0.5) / 64) - 2 * floor((v(word) + 0.5) / 128))
xdut c1 c2 c3 c4 c5 c6 c7 D2 D1 D0 VDD VSS flash3_encoder
cd2 D2 0 20f
cd1 D1 0 20f
cd0 D0 0 20f

.control
dc vword 0 127 1
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let b2 = v(xdut.b2)
let b1 = v(xdut.b1)
let b0 = v(xdut.b0)
let idd = -i(vdd)
let supply = v(VDD)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata encoder.dat d2 d1 d0 b2 b1 b0 idd supply
.endc
.end
