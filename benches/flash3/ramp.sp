flash3 ramp: transient from 0.1 VDD to 0.9 VDD at 10 mV/us, then three passes around each transition at 1, 0.1 and 0.01 mV/us

* the input is driven through 1 kOhm, and each output drives 20 fF
* rate is the coarse rate in V/s, and each pass around a transition runs at a tenth of the pass before
.param rate=1e4
.csparam rate={rate}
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

* 12 digits keep src distinct across the shortest time steps of a fine pass
option numdgt=12

* storing every node of the RC extraction at every step costs a fifth of the run
save src VIN D2 D1 D0 VDD xdut.r1 xdut.r2 xdut.r3 xdut.r4 xdut.r5 xdut.r6 xdut.r7

* values that pass from one analysis to the next live in the const plot, because a
* shell variable keeps only six digits
setplot const
let supply = @vdd[dc]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* every ramp runs on past its stop time, so that no source corner falls on the last step
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = low
let ramp[2] = 2 * (high - low) / rate
let ramp[3] = 2 * high - low
let stop = (high - low) / rate
alter @vsrc[pwl] = ramp
alter @vsrc[dc] = low
tran 1u $&stop 0 1u
set coarse = $curplot
let vin = v(VIN)
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let vdd = v(VDD)
wrdata ramp_tran.dat src vin d2 d1 d0 vdd

* Each transition is found where r_k, the restoring inverter's output that starts word
* line k, falls through half the supply on the coarse pass. It falls within one coarse
* step, so its crossing as a 0/1 vector lies midway between the two points around it.
* Half the coarse step and 1 mV for the lag and settling of the coarse pass give the
* window of pass 1. Each later window spans the input over which the pass before left
* code k - 1 and last arrived at k, widened by half that pass's step and 0.05 mV.
* Every pass starts from its own operating point at the foot of its window.
*
* Near T1 and T7 at 5 V a pass at 0.1 mV/us can switch 0.2 mV away from the slower
* ramp, and an operating point just below a transition can lie on the branch above it.
* A pass that does not start below code k and end at k or above is therefore run again
* over three times its window. Where that run misses the change too, the finer passes of
* the transition are left out, and the figure script fails on their missing files.
foreach k 1 2 3 4 5 6 7
  setplot $coarse
  let fallen = v(xdut.r$k) lt half
  let found = -1
  if (fallen[0] lt 0.5) and (vecmax(fallen) gt 0.5)
    meas tran found find v(src) when fallen=0.5 rise=1
  end
  setplot const
  let lo = {$coarse}.found
  if lo < 0
    echo r$k does not fall through half the supply on the coarse pass
    continue
  end
  let hi = lo
  let margin = rate * 1u / 2 + 1m
  let pass_rate = rate
  foreach pass 1 2 3
    setplot const
    let pass_rate = pass_rate / 10
    let w_lo = lo - margin
    let w_hi = hi + margin
    foreach attempt 1 2
      setplot const
      if $attempt = 2
        let spread = w_hi - w_lo
        let w_lo = w_lo - spread
        let w_hi = w_hi + spread
      end
      let ramp = vector(4)
      let ramp[0] = 0
      let ramp[1] = w_lo
      let ramp[2] = 2 * (w_hi - w_lo) / pass_rate
      let ramp[3] = 2 * w_hi - w_lo
      let stop = (w_hi - w_lo) / pass_rate
      echo transition $k pass $pass from $&w_lo V to $&w_hi V
      alter @vsrc[pwl] = ramp
      alter @vsrc[dc] = w_lo
      tran 1u $&stop 0 1u
      set window = $curplot
      let vin = v(VIN)
      let d2 = v(D2)
      let d1 = v(D1)
      let d0 = v(D0)
      let vdd = v(VDD)
      let code = 4 * (d2 gt half) + 2 * (d1 gt half) + (d0 gt half)
      let edges = (code[0] lt $k) * (code[length(code) - 1] ge $k)
      if edges > 0.5
        break
      end
      echo transition $k pass $pass does not hold the change to code $k
    end
    if $pass = 3
      wrdata ramp_tran_{$k}.dat src vin d2 d1 d0 vdd
    else
      wrdata ramp_tran_{$k}_{$pass}.dat src vin d2 d1 d0 vdd
      if edges < 0.5
        echo transition $k has no finer pass, so its pass files stay incomplete
        break
      end

      * where the code left k - 1, or first reached k where k - 1 never came; every
      * measure is first shown to have a crossing, because a failed one voids the run
      let left = code ne ($k - 1)
      let reached = code ge $k
      let away = code ne $k
      let below = code lt $k
      let first = -1
      if left[0] < 0.5
        if vecmax(left) > 0.5
          meas tran first find v(src) when left=0.5 rise=1
        end
      else
        if (reached[0] lt 0.5) and (vecmax(reached) gt 0.5)
          meas tran first find v(src) when reached=0.5 rise=1
        end
      end

      * where the code last arrived at k, or last rose from below k where k never came
      let last = -1
      let count = length(code)
      let falls = away[0,count-2] * (1 - away[1,count-1])
      if vecmax(falls) > 0.5
        meas tran last find v(src) when away=0.5 fall=last
      else
        let falls = below[0,count-2] * (1 - below[1,count-1])
        if vecmax(falls) > 0.5
          meas tran last find v(src) when below=0.5 fall=last
        end
      end

      setplot const
      let lo = {$window}.first
      let hi = {$window}.last
      if lo < 0
        let lo = w_lo
      end
      if hi < 0
        let hi = w_hi
      end
      let margin = pass_rate * 1u / 2 + 0.05m
    end
  end
end
.endc
.end
