* vco_latch: escape from the common-mode latch state of the ring
vdd vdd 0 {vdd}
vctrl vctrl 0 0.6
vb0 band0 0 0
vb1 band1 0 {vdd}
vb2 band2 0 0
xdut vdd 0 vctrl band0 band1 band2 out outb vco
cout out 0 50f
coutb outb 0 50f

* Both sides of every stage start equal, alternating low and high.
.ic v(xdut.p0)=0 v(xdut.n0)=0 v(xdut.p1)={vdd} v(xdut.n1)={vdd}
.ic v(xdut.p2)=0 v(xdut.n2)=0 v(xdut.p3)={vdd} v(xdut.n3)={vdd}

.control
set num_threads=1
tran 5p 20n 0 10p uic
let split = v(xdut.p2) - v(xdut.n2)
meas tran split_max max split from=10n to=20n
meas tran split_min min split from=10n to=20n
let split_pp = split_max - split_min
print split_pp
.endc
.end
