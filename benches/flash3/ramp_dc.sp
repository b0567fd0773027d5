flash3 ramp: DC sweep from 0.1 VDD to 0.9 VDD in 1 mV steps, then 0.01 mV over 2 mV around each transition

* the input is driven through 1 kOhm, and each output drives 20 fF
vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 0
rin src VIN 1k
xdut VDD VSS VIN D2 D1 D0 flash3
cd2 D2 0 20f
cd1 D1 0 20f
cd0 D0 0 20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let supply = v(VDD)
let start = 0.1 * supply
let stop = 0.9 * supply
set start = $&start
set supply = $&supply
dc vsrc $&start $&stop 1m
let half = $supply / 2
let vin = v(VIN)
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let vdd = v(VDD)
wrdata ramp.dat vin d2 d1 d0 vdd

* each fine sweep is centred on the 1 mV step in which r_k, the restoring inverter's
* output that starts word line k, crosses half the supply, because the code changes
* there; c_k crosses up to 0.7 mV past the transition at 5 V
foreach k 1 2 3 4 5 6 7
  setplot dc1
  let r = v(xdut.r$k)
  let n = length(r)
  let below = mean(r gt half) * n
  let i = below - (below gt n - 1) + (below lt 1)
  let x = $start + (i - 1) * 1m + 1m * (r[i - 1] - half) / (r[i - 1] - r[i])
  let lo = x - 1m
  let hi = x + 1m
  dc vsrc $&lo $&hi 10u
  let vin = v(VIN)
  let d2 = v(D2)
  let d1 = v(D1)
  let d0 = v(D0)
  let vdd = v(VDD)
  wrdata ramp_{$k}.dat vin d2 d1 d0 vdd
end
.endc
.end
