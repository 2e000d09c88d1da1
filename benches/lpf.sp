* lpf: precharge leakage into vctrl with pre low, and the filter's admittance
.param vheld=0.6
vdd vdd 0 {vdd}
vpre pre 0 0
vdis dis 0 0
vin vctrl 0 dc {vheld} ac 1
xdut vdd 0 vctrl pre dis lpf

.control
set num_threads=1

* off leakage of both T-switches, taken through R at DC
let worst = 0
foreach held 300 600 900
  let volts = $held / 1000
  alterparam vheld = $&volts
  reset
  op
  let leak = i(vin) * 1e9
  echo "leak_na_$held = $&leak"
  if abs(leak) > worst
    let worst = abs(leak)
  end
end
echo "leak_na = $&worst"

* admittance seen from vctrl, switches off
alterparam vheld = 0.6
reset
ac dec 5 10k 40meg
let yre = -real(i(vin))
let yim = -imag(i(vin))
wrdata lpf_ac.txt yre yim
.endc
.end
