* cp: output held and swept, up alone on, then dn alone on, then both idle
.param upon=0 dnon=0 vheld=0.6
vdd vdd 0 {vdd}
vup up 0 {upon*vdd}
vdn dn 0 {dnon*vdd}
vout cp_out 0 {vheld}
xdut vdd 0 up dn cp_out cp

.control
set num_threads=1
op
let top = v(vdd)
set top = "$&top"

* current delivered into cp_out, up then dn
alterparam upon = 1
alterparam dnon = 0
reset
dc vout 0 $top 0.01
let iout = i(vout)
wrdata cp_up.txt iout
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0 $top 0.01
let iout = i(vout)
wrdata cp_dn.txt iout

* idle leakage into cp_out
alterparam dnon = 0
foreach held 300 600 900
  let volts = $held / 1000
  alterparam vheld = $&volts
  reset
  op
  let leak = i(vout) * 1e9
  let supply = -i(vdd) * 1e6
  set supply = "$&supply"
  echo "idle_na_$held = $&leak"
end
echo "idle_supply_ua = $supply"
.endc
.end
