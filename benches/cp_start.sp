* cp_start: up current after a 10 ns supply ramp, output held at 0.6 V
vdd vdd 0 pwl(0 0 10n {vdd})
vup up 0 pwl(0 0 10n {vdd})
vdn dn 0 0
vout cp_out 0 0.6
xdut vdd 0 up dn cp_out cp

.control
set num_threads=1
tran 50p 500n 0 1n
meas tran current avg i(vout) from=400n to=500n
let iup_start_ua = current * 1e6
print iup_start_ua
.endc
.end
