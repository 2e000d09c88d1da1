* cp_pulse: charge per PFD pulse into a held output, up pulses then dn pulses
.param width=1n upon=1 dnon=0
vdd vdd 0 {vdd}
vup up 0 pulse(0 {upon*vdd} 100n 50p 50p {width} 6.667n)
vdn dn 0 pulse(0 {dnon*vdd} 100n 50p 50p {width} 6.667n)
vout cp_out 0 0.6
xdut vdd 0 up dn cp_out cp

.control
set num_threads=1
* the bias settles in the first 100 ns; ten pulses follow
tran 10p 166.7n 0 20p
meas tran idle avg i(vout) from=60n to=99n
meas tran charge integ i(vout) from=99.9n to=166.6n
let qup = (charge - idle * 66.7e-9) / 10 * 1e15
set qup = "$&qup"
alterparam upon = 0
alterparam dnon = 1
reset
tran 10p 166.7n 0 20p
meas tran idle avg i(vout) from=60n to=99n
meas tran charge integ i(vout) from=99.9n to=166.6n
let qdn = (charge - idle * 66.7e-9) / 10 * 1e15
echo "qup_fc = $qup"
echo "qdn_fc = $&qdn"
.endc
.end
