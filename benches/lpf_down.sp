* lpf_down: precharge of a filter left at vdd, supply on, as after a short resetb pulse
.param tdischarge=46.7n
* dis is held for 8 reference edges from the release, at least 7 periods (46.7 ns)
vdd vdd 0 {vdd}
vpre pre 0 pwl(0 0 1n 0 1.1n {vdd})
vdis dis 0 pwl(0 0 1n 0 1.1n {vdd} {1n+tdischarge} {vdd} {1.1n+tdischarge} 0)
xdut vdd 0 vctrl pre dis lpf
.ic v(vctrl)={vdd} v(xdut.c1)={vdd}

.control
set num_threads=1
tran 0.2n 500n 0 1n

* last time either node is 5 mV or more away from the mid-rail source, counted from pre
meas tran vmid_v find v(xdut.mid) at=490n
let high = vmid_v + 5m
let low = vmid_v - 5m
let vctrl_ns = 0
let c1_ns = 0
let points = length(time)
let index = 0
while index < points
  if abs(v(vctrl)[index] - vmid_v) >= 5m
    let vctrl_ns = (time[index] - 1n) * 1e9
  end
  if abs(v(xdut.c1)[index] - vmid_v) >= 5m
    let c1_ns = (time[index] - 1n) * 1e9
  end
  let index = index + 1
end
let precharge = vctrl_ns
if c1_ns > precharge
  let precharge = c1_ns
end
echo "vctrl_ns = $&vctrl_ns"
echo "c1_ns = $&c1_ns"
echo "precharge_ns = $&precharge"
.endc
.end
