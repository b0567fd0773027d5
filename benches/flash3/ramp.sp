flash3 ramp: transient from 0.1 VDD to 0.9 VDD at 1 mV/us, then over 2 mV around each transition at 0.01 mV/us

* the input is driven through 1 kOhm, and each output drives 20 fF
* rate is the coarse rate in V/s, and the fine passes run at a hundredth of it
.param rate=1e3
.param ramp_low=0 ramp_high=0 ramp_time=1
.csparam rate={rate}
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

* 12 digits keep src distinct across the shortest time steps of a fine pass
option numdgt=12
op
let supply = v(VDD)
let low = 0.1 * supply
let high = 0.9 * supply
let duration = (high - low) / rate
let fine_rate = rate / 100
let half = supply / 2
set half = $&half
set fine_rate = $&fine_rate

* coarse pass
alterparam ramp_low = $&low
alterparam ramp_high = $&high
alterparam ramp_time = $&duration
reset
tran 1u $&duration 0 1u
let vin = v(VIN)
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let vdd = v(VDD)
wrdata ramp_tran.dat src vin d2 d1 d0 vdd

* each fine pass is centred on the input at which r_k, the restoring inverter's
* output that starts word line k, crosses half the supply, because the code changes
* there. c_k crosses up to 0.7 mV past the transition at 5 V.
foreach k 1 2 3 4 5 6 7
  setplot tran1
  meas tran centre find v(src) when v(xdut.r$k)=$half cross=1
  let lo = centre - 1m
  let hi = centre + 1m
  let window_time = (hi - lo) / $fine_rate
  alterparam ramp_low = $&lo
  alterparam ramp_high = $&hi
  alterparam ramp_time = $&window_time
  reset
  tran 1u $&window_time 0 1u
  let vin = v(VIN)
  let d2 = v(D2)
  let d1 = v(D1)
  let d0 = v(D0)
  let vdd = v(VDD)
  wrdata ramp_tran_{$k}.dat src vin d2 d1 d0 vdd
end
.endc
.end
