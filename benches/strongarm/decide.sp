strongarm decisions at 10 MHz with an input of alternating sign
.param cm=1.4
.param dv=30m
vdd VDD 0 {vdd}
vss VSS 0 0
* rising edges from 50 ns and falling edges from 100 ns, every 100 ns
vclk CLK 0 pulse(0 {vdd} 50n 50p 50p 49.95n 100n)
* a corner every 0.2 ns for 12 ns from each rising edge, which no step may pass
vgrid grid 0 pwl(0 0 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0
+ 2n 0 2.2n 0 2.4n 0 2.6n 0 2.8n 0 3n 0 3.2n 0 3.4n 0 3.6n 0 3.8n 0
+ 4n 0 4.2n 0 4.4n 0 4.6n 0 4.8n 0 5n 0 5.2n 0 5.4n 0 5.6n 0 5.8n 0
+ 6n 0 6.2n 0 6.4n 0 6.6n 0 6.8n 0 7n 0 7.2n 0 7.4n 0 7.6n 0 7.8n 0
+ 8n 0 8.2n 0 8.4n 0 8.6n 0 8.8n 0 9n 0 9.2n 0 9.4n 0 9.6n 0 9.8n 0
+ 10n 0 10.2n 0 10.4n 0 10.6n 0 10.8n 0 11n 0 11.2n 0 11.4n 0 11.6n 0 11.8n 0
+ 12n 0 100n 0) td=50n r=0
vcm cm 0 {cm}
* +dv for the first clock, the sign changed in the middle of each reset
vinp INP cm pulse({dv / 2} {-dv / 2} 125n 1n 1n 99n 200n)
vinn cm INN pulse({dv / 2} {-dv / 2} 125n 1n 1n 99n 200n)
xdut VDD VSS CLK INP INN OUTP OUTN strongarm
cloadp OUTP 0 10f
cloadn OUTN 0 10f

.control
set numdgt=8
let full = 0.9 * @vdd[dc]
let half = 0.5 * @vdd[dc]
let period = 100n
let first = 50n
* CLK crosses half the supply in the middle of its 50 ps edge
let centre = 25p
* each decision is read 1 ns before CLK falls
let before = 1n
let slow = 1m
let complete = 1

* dv over 20 clocks, then 1 mV over two
let pass = 0
repeat 2
  setplot const
  if pass = 0
    let clocks = 20
  else
    let clocks = 2
    let amp = slow / 2
    alter @vinp[pulse] = [ $&amp -$&amp 125n 1n 1n 99n 200n ]
    alter @vinn[pulse] = [ $&amp -$&amp 125n 1n 1n 99n 200n ]
  end
  * every evaluation and the reset after it
  let stop = first + clocks * period
  tran 20p $&stop 0 1n
  set run = $curplot
  let reached = time[length(time) - 1]
  setplot const
  let reached = {$run}.reached
  if reached lt stop - 1p
    echo the transient ended at $&reached s before $&stop s
    let complete = 0
  end
  if pass = 0
    setplot $run
    meas tran supply integ i(vdd) from=$&const.first to=$&const.stop
    let charge = -1e15 * supply / const.clocks
    setplot const
    let charge_fc = {$run}.charge
  end
  let k = 0
  let wrong = 0
  let slowest = 0
  while k < clocks
    setplot const
    let edge = first + k * period
    let read = edge + period / 2 - before
    let sign = 1 - 2 * (k % 2)
    setplot $run
    meas tran read_outp find v(OUTP) at=$&const.read
    meas tran read_outn find v(OUTN) at=$&const.read
    let swing = const.sign * (read_outp - read_outn)
    setplot const
    let swing = {$run}.swing
    if swing ge full
      * the output that rose first crossed half the supply after this edge
      setplot $run
      if const.sign gt 0
        meas tran out_rise when v(OUTP)=$&const.half rise=1 td=$&const.edge
      else
        meas tran out_rise when v(OUTN)=$&const.half rise=1 td=$&const.edge
      end
      let delay = out_rise - const.edge - const.centre
      setplot const
      let delay = {$run}.delay
      if delay gt slowest
        let slowest = delay
      end
    else
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  if pass = 0
    let wrong_decisions = wrong
    let delay_30mv_ns = 1e9 * slowest
  else
    let wrong_1mv = wrong
    let delay_1mv_ns = 1e9 * slowest
  end
  destroy $run
  let pass = pass + 1
end

* no figure from a transient that stopped short, and no delay where every decision was wrong
if complete
  print wrong_decisions charge_fc wrong_1mv
  if wrong_decisions lt 20
    print delay_30mv_ns
  end
  if wrong_1mv lt 2
    print delay_1mv_ns
  end
end
.endc
.end
