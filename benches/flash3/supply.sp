flash3 supply: staircase at 10 MS/s from T1 - 1 LSB to T7 + 1 LSB in steps of LSB/8, and an operating point at each level

* the input is driven through 1 kOhm, and each output drives 20 fF
* tmax is the largest time step of the staircase
.param tmax=20n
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
save src VIN VDD vdd#branch xdut.t1 xdut.t7

let supply = @vdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply

* the ramp of the steps bench, for T1 and T7 only
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = low
let ramp[2] = 2 * (high - low) / 1e4
let ramp[3] = 2 * high - low
let stop = (high - low) / 1e4
alter @vsrc[pwl] = ramp
alter @vsrc[dc] = low
tran 1u $&stop 0 1u
meas tran t1 find v(src) when v(xdut.t1)=v(VIN) cross=1
meas tran t7 find v(src) when v(xdut.t7)=v(VIN) cross=1

* 65 levels of 100 ns with 1 ns edges
let lsb = (t7 - t1) / 6
let first = t1 - lsb
let step = lsb / 8
let stairs = vector(260)
let level = 0
while level < 65
  let stairs[4 * level] = level * 100n + 1n
  let stairs[4 * level + 1] = first + level * step
  let stairs[4 * level + 2] = (level + 1) * 100n
  let stairs[4 * level + 3] = first + level * step
  let level = level + 1
end
let stairs[0] = 0
let last = first + 64.5 * step
set first = $&first
set last = $&last
set step = $&step
echo lsb $&lsb V, staircase from $first V in steps of $step V
alter @vsrc[pwl] = stairs
alter @vsrc[dc] = first
tran 0.1n 6.5u 0 $&tmax
let src = v(src)
let vdd = v(VDD)
let idd = -i(vdd)
wrdata supply.dat src vdd idd

* the same levels as operating points, each solved afresh
dc vsrc $first $last $step
let vdd = v(VDD)
let idd = -i(vdd)
wrdata supply_op.dat vdd idd
.endc
.end
