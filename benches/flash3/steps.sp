flash3 steps: staircase through the code centres at 10 MS/s, after a quasi-static ramp that finds the transitions

* the input is driven through 1 kOhm, and each output drives 20 fF
* tmax is the largest time step of the staircase
.param tmax=1n
.csparam tmax={tmax}
vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 dc 0 pwl(0 0 1 0)
rin src VIN 1k
xdut VDD VSS VIN D2 D1 D0 flash3
cd2 D2 0 20f
cd1 D1 0 20f
cd0 D0 0 20f

* KLU takes a run on the RC extraction from minutes to seconds
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* only the nodes that are written or measured are stored
save src VIN D2 D1 D0 VDD xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7

let supply = @vdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply

* ramp at 10 mV/us in steps of 10 mV, which runs on past its stop time so that no source
* corner falls on the last step. T_k is the threshold of quantizer k, where its output t_k
* equals the input. t_k moves smoothly with the input there, so a straight line between
* two points finds it closely, and the comparator switches close to it because its
* balancing stage has the same threshold.
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = low
let ramp[2] = 2 * (high - low) / 1e4
let ramp[3] = 2 * high - low
let stop = (high - low) / 1e4
alter @vsrc[pwl] = ramp
alter @vsrc[dc] = low
tran 1u $&stop 0 1u
foreach k 1 2 3 4 5 6 7
  meas tran t$k find v(src) when v(xdut.t$k)=v(VIN) cross=1
end

* code centres, with the end codes half an LSB outside T1 and T7
let lsb = (t7 - t1) / 6
let centre = vector(8)
let centre[0] = t1 - lsb / 2
let centre[1] = (t1 + t2) / 2
let centre[2] = (t2 + t3) / 2
let centre[3] = (t3 + t4) / 2
let centre[4] = (t4 + t5) / 2
let centre[5] = (t5 + t6) / 2
let centre[6] = (t6 + t7) / 2
let centre[7] = t7 + lsb / 2
echo lsb $&lsb V, code centres $&centre V

* staircase of 17 levels, 100 ns each with 1 ns edges, whose codes steps_figures.tcl expects
let codes = vector(17)
compose codes values 0 1 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0
let stairs = vector(68)
let level = 0
while level < 17
  let code = codes[level]
  let stairs[4 * level] = level * 100n + 1n
  let stairs[4 * level + 1] = centre[code]
  let stairs[4 * level + 2] = (level + 1) * 100n
  let stairs[4 * level + 3] = centre[code]
  let level = level + 1
end
let stairs[0] = 0
alter @vsrc[pwl] = stairs
alter @vsrc[dc] = centre[0]
tran 0.1n 1.7u 0 $&tmax
let vin = v(VIN)
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let vdd = v(VDD)
wrdata steps.dat src vin d2 d1 d0 vdd
.endc
.end
