encoder of flash3, settled code across each transition: quasi-static ramp of c_k, then a staircase over the wrong-code region

* below the swept input every c_j is at VDD and above it at 0; each output drives 20 fF
* hold is the time that each staircase level is held after its 1 ns edge. An encoder whose
* restoring stages latch can take several hundred ns to leave its fold on the level just
* past it, and a level that ends inside the edge that follows reads a transit code.
.param hold=1u
.csparam hold={hold}
vdd VDD 0 {vdd}
vss VSS 0 0
vc1 c1 0 dc 0 pwl(0 0 1 0)
vc2 c2 0 dc 0 pwl(0 0 1 0)
vc3 c3 0 dc 0 pwl(0 0 1 0)
vc4 c4 0 dc 0 pwl(0 0 1 0)
vc5 c5 0 dc 0 pwl(0 0 1 0)
vc6 c6 0 dc 0 pwl(0 0 1 0)
vc7 c7 0 dc 0 pwl(0 0 1 0)
xdut c1 c2 c3 c4 c5 c6 c7 D2 D1 D0 VDD VSS flash3_encoder
cd2 D2 0 20f
cd1 D1 0 20f
cd0 D0 0 20f

.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save c1 c2 c3 c4 c5 c6 c7 D2 D1 D0 VDD

* Near a transition the encoder answers a 0.2 mV step of c_k in 30 to 40 ns, and its code
* trails a ramp by about 40 ns at tt and 100 ns at ss_cold_low, about 1 uV of c_k at 10 V/s.
* The first wrong point of the ramp thus lies less than a ramp step of 0.09 mV and that
* 1 uV above the settled edge, and the foot of the staircase, one 0.1 mV level lower, below it.
let supply = @vdd[dc]
let level_step = 0.1m
let ramp_rate = 10
let ramp_time = supply / ramp_rate
let ramp_step = 0.9 * level_step / ramp_rate
let approach_rate = 1e4
let edge = 1n
let period = edge + hold

* held and swept inputs
compose high values 0 $&supply 1 $&supply
compose low values 0 0 1 0
compose ramp values 0 0 $&ramp_time $&supply

foreach k 1 2 3 4 5 6 7
  * the operating point of a transient takes the dc value of each source, not its value at 0
  foreach j 1 2 3 4 5 6 7
    if $j lt $k
      alter @vc{$j}[dc] = supply
      alter @vc{$j}[pwl] = high
    else
      alter @vc{$j}[dc] = 0
      alter @vc{$j}[pwl] = low
    end
  end
  alter @vc{$k}[pwl] = ramp

  * ramp over 0 .. VDD
  tran $&ramp_step $&ramp_time 0 $&ramp_step
  let ck = v(c{$k})
  let d2 = v(D2)
  let d1 = v(D1)
  let d0 = v(D0)
  let vdd = v(VDD)
  wrdata encoder_sweep_ramp_{$k}.dat ck d2 d1 d0 vdd

  * region from the first point whose code is not k - 1 to the last whose code is not k,
  * or the two points around the change where none is wrong
  let half = vdd / 2
  let code = 4 * (d2 gt half) + 2 * (d1 gt half) + (d0 gt half)
  let points = length(code)
  let index = vector(points)
  let early = code ne ($k - 1)
  let late = code ne $k
  let first = vecmin(index + points * (1 - early))
  let last = vecmax(index * late - (1 - late))
  let bottom = max(min(first, last), 0)
  let top = min(max(first, last), points - 1)
  let foot = ck[bottom] - level_step
  let levels = ceil((ck[top] + level_step - foot) / level_step - 1e-6) + 1
  let start_code = code[0]
  let end_code = code[points - 1]
  echo transition $k: code $&start_code to $&end_code on the ramp, $&levels levels from $&foot V

  * staircase from the operating point at c_k = 0, after an approach at 10 mV/us to the foot.
  * Each edge starts 1 ns after a point of the grid of linearize, so every level is read
  * 1 ns before its end and no read falls on an edge.
  let approach = max(ceil(foot / approach_rate / period), 1)
  let stairs = 0 * vector(4 * levels)
  let stairs[2] = approach * period
  let stairs[3] = foot
  let level = 1
  while level < levels
    let start = (approach + level) * period + edge
    let stairs[4 * level] = start
    let stairs[4 * level + 1] = foot + (level - 1) * level_step
    let stairs[4 * level + 2] = start + edge
    let stairs[4 * level + 3] = foot + level * level_step
    let level = level + 1
  end
  alter @vc{$k}[pwl] = stairs
  let stop = (approach + levels + 0.5) * period
  set first_end = $&approach
  let last_end = approach + levels - 1
  set last_end = $&last_end
  tran $&period $&stop 0 $&period

  * each level read at its end only
  linearize v(c{$k}) v(D2) v(D1) v(D0) v(VDD)
  let level_end = time[$first_end + 1, $last_end + 1]
  let ck = v(c{$k})[$first_end + 1, $last_end + 1]
  let d2 = v(D2)[$first_end + 1, $last_end + 1]
  let d1 = v(D1)[$first_end + 1, $last_end + 1]
  let d0 = v(D0)[$first_end + 1, $last_end + 1]
  let vdd = v(VDD)[$first_end + 1, $last_end + 1]
  setscale level_end
  wrdata encoder_sweep_levels_{$k}.dat ck d2 d1 d0 vdd
  destroy all
end
.endc
.end
