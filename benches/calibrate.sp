* calibrate: frequency and supply current of the VCO at listed band codes and vctrl
.param vc=0.6 b0=0 b1=0 b2=0
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
xdut vdd 0 vctrl band0 band1 band2 out outb vco
cout out 0 50f
coutb outb 0 50f

* As in the tune bench, every point starts from its own operating point with a small
* differential offset on the ring, and is timed over two periods after 3 ns.
.ic v(xdut.p0)={0.6*vdd} v(xdut.n0)={0.4*vdd}

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let settle = 3n
let chunk = 0.5n

* points, written in by kaitune.calibrate
compose codes values CODES
compose volts values VOLTS
let count = length(codes)
let index = 0
while index < count
  * compose makes a lone value a scalar, which cannot be indexed
  if count > 1
    let code = codes[index]
    let vc = volts[index]
  else
    let code = codes
    let vc = volts
  end
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4)
  alterparam vc = $&vc
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  reset

  * The transient is paused every 0.5 ns and resumed until three rising and three
  * falling edges follow the settling time, so a slow band costs no time in a fast one.
  let until = settle + chunk
  stop when time > $&until
  tran 5p 40n 0 10p
  let edges = 0
  let chunks = 1
  while edges < 3
    let above = v(out) gt half
    let late = time gt settle
    let last = length(above) - 1
    let toggle = above[1,$&last] - above[0,$&last - 1]
    let window = late[0,$&last - 1]
    let rises = mean((toggle gt 0.5) * window) * last
    let falls = mean((toggle lt -0.5) * window) * last
    let edges = rises
    if falls < rises
      let edges = falls
    end
    if edges < 3
      if chunks >= 70
        break
      end
      let until = until + chunk
      let chunks = chunks + 1
      delete all
      stop when time > $&until
      resume
    end
  end
  delete all

  * Two whole periods are timed from rising and from falling edges. The output slicers'
  * bias is still recovering and moves the two in opposite directions, so their mean is used.
  let mid = v(out) - half
  meas tran rise1 when mid=0 rise=1 td=$&settle
  meas tran rise2 when mid=0 rise=2 td=$&settle
  meas tran rise3 when mid=0 rise=3 td=$&settle
  meas tran fall1 when mid=0 fall=1 td=$&settle
  meas tran fall2 when mid=0 fall=2 td=$&settle
  meas tran fall3 when mid=0 fall=3 td=$&settle
  meas tran current avg i(vdd) from=$&rise1 to=$&rise3
  meas tran top max v(out) from=$&rise1 to=$&rise3
  meas tran bottom min v(out) from=$&rise1 to=$&rise3

  * figures
  let first = (rise2 - rise1 + fall2 - fall1) / 2
  let second = (rise3 - rise2 + fall3 - fall2) / 2
  let ghz = 2 / (first + second) / 1e9
  let pct = 100 * (first - second) / second
  let ma = -current * 1e3
  let span = 100 * (top - bottom) / supply
  echo "ghz$&index = $&ghz"
  echo "drift$&index = $&pct"
  echo "idd$&index = $&ma"
  echo "swing$&index = $&span"
  destroy all
  let index = index + 1
end
.endc
.end
