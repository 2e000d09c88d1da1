* pfd: phase error to up and dn width on the extracted pfd driving the extracted cp
.param err=0 per={1/150meg} base=8n release=6n edge=50p
vdd vdd 0 {vdd}
vvdd vvdd 0 {vdd-0.025}
vref ref 0 pulse(0 {vdd} {base} {edge} {edge} {per/2-edge} {per})
vdiv div 0 pulse(0 {vdd} {base+err} {edge} {edge} {per/2-edge} {per})
vres resetb 0 pwl(0 0 {release} 0 {release+edge} {vdd})
xdut vvdd 0 ref div resetb up dn ld pfd
xcp vdd 0 up dn cpo cp
vcpo cpo 0 0.6

* One comparison per error, from reset. A positive error delays the divider edge, so it
* gives an up pulse. resetb rises 2 ns before the earlier edge, so that edge opens the pulse
* even where the error is close to a whole period. The tight tolerances hold the widths to a
* fraction of a picosecond, which the gain at 10 ps needs; relaxed for the errors of 0.5 ns
* and more alone, they moved the gain at -10 ps at fast_hot from 1.03 to 1.15. KLU gave the
* same widths as the default solver to 1 fs at slow_hot, 3.9 times faster on the extracted
* cells.
.options reltol=1e-4 trtol=1 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let index = 0
foreach e -6n -3.3333n -1n -100p -10p 0 10p 100p 1n 3.3333n 6n
  let error = $e
  let early = 0
  let late = error
  if error < 0
    let early = error
    let late = 0
  end
  let release = 8e-9 + early - 2e-9
  let stop = 8e-9 + late + 2e-9
  alterparam err = $e
  alterparam release = $&release
  reset
  tran 5p $&stop 0 20p
  wrdata transfer$&index v(ref) v(div) v(up) v(dn) i(vcpo) v(xdut.upi)
  let index = index + 1
  destroy all
end
.endc
.end
