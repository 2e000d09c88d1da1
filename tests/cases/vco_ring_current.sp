* vco ring: frequency and the current of the ring sink mn4
vdd vdd 0 pwl(0 0 1n {vdd})
vctrl vctrl 0 {vc}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
xdut vdd 0 vctrl band0 band1 band2 out outb vco
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
save v(out) v(vdd) @n.xdut.xmn4.nsg13_lv_nmos[ids]
tran 5p 35n 0 10p
let half = v(vdd)[length(v(vdd)) - 1] / 2
let mid = v(out) - half
meas tran period trig mid val=0 rise=1 td=15n targ mid val=0 rise=6 td=15n
meas tran sink avg @n.xdut.xmn4.nsg13_lv_nmos[ids] from=15n to=35n
let freq_ghz = 5 / period / 1e9
let ring_ma = sink * 1e3
print freq_ghz ring_ma
.endc
.end
