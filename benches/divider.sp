* divider: the VCO's top frequency and the highest clock that the divider divides by 8
.param von=1 clkon=0 per=1n edge=40p release=4n
vdd vdd 0 {vdd*von}
vvdd vvdd 0 {vdd-0.025}
xvco vdd 0 vdd vdd vdd vdd vout voutb vco
coutb voutb 0 50f
xd1 vvdd 0 vout resetb out1 divider
vclk clk 0 pulse(0 {vdd*clkon} {release+per/2} {edge} {edge} {per/2-edge} {per})
xd2 vvdd 0 clk resetb out2 divider
vres resetb 0 pwl(0 0 {release} 0 {release+50p} {vdd})
cout1 out1 0 10f
cout2 out2 0 10f

* The VCO, top band at vctrl = vdd, drives the first divider straight; its ring starts from
* a small offset, as in the tune bench. Every later run has the VCO off and clocks the second
* divider from a source: at 700 MHz, where each output edge follows its clock edge within a
* period, at 1.2 GHz, and at steps of the VCO's top frequency. Each run starts from reset.
.options klu
.ic v(xvco.p0)={0.6*vdd} v(xvco.n0)={0.4*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p 32n 0 10p
wrdata vco v(vout) v(out1) v(resetb) i(vvdd)
let half = @vvdd[dc] / 2
meas tran vr1 when v(vout)=$&half rise=20
meas tran vr2 when v(vout)=$&half rise=30
let ftop = 10 / (vr2 - vr1)
setplot const
let top = tran1.ftop
let clkedge = 0.1 / top
destroy all

alterparam von = 0
alterparam clkon = 1
alterparam edge = $&clkedge
let index = 0
foreach f 0.7e9 1.2e9 1.0 1.1 1.2 1.35 1.5
  let freq = $f
  if freq < 100
    let freq = $f * top
  end
  let period = 1 / freq
  let stop = 4.5e-9 + 44 * period
  alterparam per = $&period
  reset
  let most = period / 40
  tran 2p $&stop 0 $&most
  wrdata sweep$&index v(clk) v(out2) v(resetb) i(vvdd)
  let index = index + 1
  destroy all
end
.endc
.end
