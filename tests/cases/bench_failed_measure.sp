* a crossing that never happens
vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
rs in 0 1k
.control
tran 10p 6n
meas tran never trig v(in) val=5 rise=1 targ v(in) val=0.5 fall=1
.endc
.end
