flash3 slow ramp: transient at 1 mV/us for the first and last transitions, then a 0.1 V/us ramp from one LSB below the first to one LSB above the last

* the input is driven through 1 kOhm, and each output drives 20 fF
.param ramp_low=0 ramp_high=0 ramp_time=1
vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 dc {ramp_low} pwl(0 {ramp_low} {ramp_time} {ramp_high})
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
op
let supply = v(VDD)
let low = 0.1 * supply
let high = 0.9 * supply
let duration = (high - low) / 1e3
let half = supply / 2
set half = $&half

* quasi-static pass at 1 mV/us
alterparam ramp_low = $&low
alterparam ramp_high = $&high
alterparam ramp_time = $&duration
reset
tran 1u $&duration 0 1u

* first and last transitions where c_1 and c_7 cross half the supply
meas tran crossing_1 find v(src) when v(xdut.c1)=$half cross=1
meas tran crossing_7 find v(src) when v(xdut.c7)=$half cross=1

* ramp
let lsb = (crossing_7 - crossing_1) / 6
let low = crossing_1 - lsb
let high = crossing_7 + lsb
let duration = (high - low) / 0.1e6
echo slow ramp from $&low V to $&high V in $&duration s
alterparam ramp_low = $&low
alterparam ramp_high = $&high
alterparam ramp_time = $&duration
reset
tran 1n $&duration 0 1n
let vin = v(VIN)
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let vdd = v(VDD)
wrdata slow_ramp.dat src vin d2 d1 d0 vdd
.endc
.end
