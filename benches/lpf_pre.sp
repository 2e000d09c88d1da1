* lpf_pre: precharge from a 10 ns supply ramp, then release
.param tramp=10n tdischarge=53n trelease=500n
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpre pre 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+100p} 0)
vdis dis 0 pwl(0 0 {tramp} {vdd} {tramp+tdischarge} {vdd} {tramp+tdischarge+100p} 0)
xdut vdd 0 vctrl pre dis lpf

.control
set num_threads=1
tran 0.2n 700n 0 1n

* settling to within 5 mV of the mid-rail source, counted from the end of the ramp
meas tran vmid_v find v(xdut.mid) at=490n
let low = vmid_v - 5m
meas tran tv when v(vctrl)=low rise=1
meas tran tc when v(xdut.c1)=low rise=1
let vctrl_ns = (tv - 10n) * 1e9
let c1_ns = (tc - 10n) * 1e9
let precharge = vctrl_ns
if c1_ns > precharge
  let precharge = c1_ns
end
echo "vctrl_ns = $&vctrl_ns"
echo "c1_ns = $&c1_ns"
echo "precharge_ns = $&precharge"

* step of vctrl at release, and the divider's current while it runs
meas tran vbefore find v(vctrl) at=495n
meas tran vafter find v(vctrl) at=690n
let release = (vafter - vbefore) * 1000
echo "release_mv = $&release"
meas tran ipre avg i(vdd) from=400n to=490n
let supply = -ipre * 1e6
echo "precharge_ua = $&supply"
.endc
.end
