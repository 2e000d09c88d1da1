* nmos drain current and an RC delay
vdd vdd 0 {vdd}
xm d vdd 0 0 sg13_lv_nmos w=1u l=0.13u
vd vdd d 0
vin in 0 pulse(0 {vdd} 1n 10p 10p 5n 10n)
rs in n 1k
cs n 0 1p
.control
set num_threads=1
op
let id_ua = i(vd) * 1e6
print id_ua
tran 10p 6n
meas tran delay trig v(in) val=0.6 rise=1 targ v(n) val=0.6 rise=1
.endc
.end
