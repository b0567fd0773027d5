strongarm input offset by bisection
.param cm=1.4
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 100p 0 150p {vdd})
vcm cm 0 {cm}
vinp INP cm dc 0
vinn cm INN dc 0
xdut VDD VSS CLK INP INN OUTP OUTN strongarm
cloadp OUTP 0 10f
cloadn OUTN 0 10f

.control
set numdgt=8
setplot const
let full = 0.9 * @vdd[dc]
* 7 ns after the clock edge, 2.2 ns past the slowest decision at 1 mV (settle bench)
let stop = 100p + 7n
let lo = -80m
let hi = 80m
let vd = 0
let decided = 1
let step = 0

* ends of the range first, then ten halvings
repeat 12
  setplot const
  if decided
    if step = 0
      let vd = lo
    else
      if step = 1
        let vd = hi
      else
        let vd = (lo + hi) / 2
      end
    end
    let half = vd / 2
    alter @vinp[dc] = half
    alter @vinn[dc] = half
    tran 20p $&stop 0 20p
    set run = $curplot
    let last = length(time) - 1
    let diff = v(OUTP)[last] - v(OUTN)[last]
    setplot const
    let diff = {$run}.diff
    destroy $run
    echo step $&step input $&vd V output $&diff V
    if step = 0
      if diff gt -full
        echo -80 mV does not set OUTN high at full swing
        let decided = 0
      end
    end
    if step = 1
      if diff lt full
        echo +80 mV does not set OUTP high at full swing
        let decided = 0
      end
    end
    if step gt 1
      if diff gt 0
        let hi = vd
      else
        let lo = vd
      end
    end
  end
  let step = step + 1
end

if decided
  let offset_mv = 1000 * (lo + hi) / 2
  let abs_offset_mv = abs(offset_mv)
  print offset_mv abs_offset_mv
end
.endc
.end
