flash3 ramp: transient from 0.1 VDD to 0.9 VDD at 10 mV/us, then three passes around each transition at 1, 0.1 and 0.01 mV/us, and on request a settled staircase across it

* the input is driven through 1 kOhm, and each output drives 20 fF
* rate is the coarse rate in V/s, and each pass around a transition runs at a tenth of the pass before
* staircase = 1 adds the settled staircase after pass 3 of each transition, which holds each level for hold
.param rate=1e4
.param staircase=0
.param hold=200n
.csparam rate={rate}
.csparam staircase={staircase}
.csparam hold={hold}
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

* staircase: widest level step and edge
let spacing = 10u
let edge = 10n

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
*
* Every pass of a transition, and its staircase, starts from an operating point at the
* foot of pass 1's window and approaches its own foot at pass 1's rate. An operating
* point inside a hysteresis band can lie on either branch or on the unstable state, and
* pass 1's foot lies 6 mV below the coarse crossing, outside any such band. Only the
* points from a pass's own foot on are written. The approach ends on a whole
* microsecond, because $& gives tran and linearize only six digits of its times.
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
  let approach = rate / 10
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
      if $pass = 1
        let anchor = w_lo
      end
      let base = anchor
      if w_lo < base
        let base = w_lo
      end
      let lead = ceil((w_lo - base) / approach / 1u) * 1u
      let ramp = vector(6)
      let ramp[0] = 0
      let ramp[1] = base
      let ramp[2] = lead
      let ramp[3] = w_lo
      let ramp[4] = lead + 2 * (w_hi - w_lo) / pass_rate
      let ramp[5] = 2 * w_hi - w_lo
      if lead eq 0
        let ramp = ramp[2,5]
      end
      let stop = lead + (w_hi - w_lo) / pass_rate
      echo transition $k pass $pass from $&w_lo V to $&w_hi V
      alter @vsrc[pwl] = ramp
      alter @vsrc[dc] = base
      tran 1u $&stop $&lead 1u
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

      * The staircase spans pass 3 from its first point off code k - 1 to its last point
      * off code k, with one level more on each side. On a clean transition these are
      * the two points around the change. A held level can read otherwise than pass 3 at
      * the same input. On the RC extraction held levels read code 1 more than 40 uV
      * below the change of pass 3 at T1, and at T7 code 0 above the input at which
      * pass 3 went from 6 to 7 at once. A staircase that does not start at code k - 1
      * therefore runs again with four times as many levels below the span, and one that
      * does not end at k with four times as many above it, up to three times.
      setplot const
      if staircase < 0.5
        continue
      end
      setplot $window
      let left = code ne ($k - 1)
      let away = code ne $k
      let leaves = vecmax(left)
      let strays = vecmax(away)
      let first_off = vecmin(v(src) + 10 * (1 - left))
      let last_off = vecmax(v(src) - 10 * (1 - away))
      setplot const
      let leaves = {$window}.leaves
      let strays = {$window}.strays
      if (leaves lt 0.5) or (strays lt 0.5)
        echo transition $k has no staircase, because pass 3 holds one code throughout
      else
        let s_lo = {$window}.first_off
        let s_hi = {$window}.last_off
        if s_hi < s_lo
          let s_lo = {$window}.last_off
          let s_hi = {$window}.first_off
        end
        let span = s_hi - s_lo
        let inner = ceil(span / spacing)
        let single = 0
        if inner < 0.5
          let inner = 1
          let single = 1
        end
        let under = 1
        let over = 1
        foreach attempt 1 2 3 4
          setplot const
          let count = under + inner + 1 - single + over
          let levels = vector(count)
          let level = 0
          while level < under
            let levels[level] = s_lo - (under - level) * spacing
            let level = level + 1
          end
          let index = 0
          while index < inner + 1 - single
            let levels[level] = s_lo + index * span / inner
            let level = level + 1
            let index = index + 1
          end
          let index = 1
          while index < over + 1
            let levels[level] = s_hi + index * spacing
            let level = level + 1
            let index = index + 1
          end

          * level 0 is reached by the approach, each later one by its edge; the code is
          * read at the end of each level only, where linearize samples it
          let base = anchor
          if levels[0] < base
            let base = levels[0]
          end
          let lead = ceil((levels[0] - base) / approach / 1u) * 1u
          let period = edge + hold
          let stairs = vector(4 * count + 2)
          let n = 0
          if lead > 0
            let stairs[0] = 0
            let stairs[1] = base
            let n = 2
          end
          let stairs[n] = lead
          let stairs[n + 1] = levels[0]
          let n = n + 2
          let level = 1
          while level < count
            let stairs[n] = lead + level * period
            let stairs[n + 1] = levels[level - 1]
            let stairs[n + 2] = lead + level * period + edge
            let stairs[n + 3] = levels[level]
            let n = n + 4
            let level = level + 1
          end
          let stairs[n] = lead + (count + 1) * period
          let stairs[n + 1] = levels[count - 1]
          let stairs = stairs[0, n + 1]
          let start = lead + period
          let stop = lead + count * period
          let bottom = levels[0]
          let top = levels[count - 1]
          echo transition $k staircase of $&count levels from $&bottom V to $&top V
          alter @vsrc[pwl] = stairs
          alter @vsrc[dc] = base
          tran $&period $&stop $&start 1u
          linearize
          let vin = v(VIN)
          let d2 = v(D2)
          let d1 = v(D1)
          let d0 = v(D0)
          let vdd = v(VDD)
          let code = 4 * (d2 gt half) + 2 * (d1 gt half) + (d0 gt half)
          let starts = code[0] eq ($k - 1)
          let ends = code[length(code) - 1] eq $k
          if (starts * ends) > 0.5
            break
          end
          echo transition $k staircase does not run from the code below $k to code $k
          set stair = $curplot
          setplot const
          let started = {$stair}.starts
          let ended = {$stair}.ends
          if started < 0.5
            let under = 4 * under
          end
          if ended < 0.5
            let over = 4 * over
          end
          setplot $stair
        end
        wrdata ramp_levels_{$k}.dat src vin d2 d1 d0 vdd
      end
    else
      wrdata ramp_tran_{$k}_{$pass}.dat src vin d2 d1 d0 vdd
      if edges < 0.5
        echo transition $k has no finer pass, so its pass files stay incomplete
        break
      end

      * where the code left k - 1, or first reached k where k - 1 never came, midway between
      * the points around the change as a meas on the 0/1 vector finds it; meas itself found
      * nothing in a change between the first two points of a pass, which voids the run
      let left = code ne ($k - 1)
      let reached = code ge $k
      let away = code ne $k
      let below = code lt $k
      let count = length(code)
      let index = vector(count - 1)
      let source = v(src)
      let first = -1
      if left[0] < 0.5
        let rises = (1 - left[0,count-2]) * left[1,count-1]
      else
        let rises = (1 - reached[0,count-2]) * reached[1,count-1]
      end
      if vecmax(rises) > 0.5
        let point = vecmin(index + count * (1 - rises))
        let first = (source[point] + source[point + 1]) / 2
      end

      * where the code last arrived at k, or last rose from below k where k never came
      let last = -1
      let falls = away[0,count-2] * (1 - away[1,count-1])
      if vecmax(falls) < 0.5
        let falls = below[0,count-2] * (1 - below[1,count-1])
      end
      if vecmax(falls) > 0.5
        let point = vecmax((index + 1) * falls) - 1
        let last = (source[point] + source[point + 1]) / 2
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
