* lock_mock: a pll top made of sources, for the lock bench's script and post step
* Parameters, set by the test: tpre (pre falls), tinside (window flags fall), tlock (lock
* rises), vend (vctrl at the end of its ramp), tend (end of that ramp), ring (amplitude of
* a 3 MHz swing from 1 us), ripple (amplitude of a 1.2 GHz ripple), glitch (lock's level
* from 5 ns to 7 ns, during the ramp), fout (output frequency), lead (divider edge ahead of
* the reference edge).

.subckt pfd_mock vss
vfup fup vss pwl(0 1.2 {tinside} 1.2 {tinside+50p} 0)
vfdn fdn vss 0
.ends

.subckt pll vdd vss vdd_logic ref resetb band0 band1 band2 wake resynch out lock sleep
vpre pre vss pwl(0 1.2 {tpre} 1.2 {tpre+50p} 0)
vout out vss pulse(0 1.2 {13.3333n-lead+0.5/fout} 20p 20p {0.5/fout-20p} {1/fout})
vfb fb vss pulse(0 1.2 {13.3333n-lead} 50p 50p {4/fout-50p} {8/fout})
vramp vbase vss pwl(0 0 {tpre} 0.6 {tend} {vend})
vring vmid vbase sin(0 {ring} 3meg 1u)
vripple vctrl vmid sin(0 {ripple} 1.2g 0)
vlock lock vss pwl(0 0 5n 0 5.05n {glitch} 7n {glitch} 7.05n 0 {tlock} 0 {tlock+50p} 1.2)
vld ld vss pwl(0 0 {tlock-6.6n} 0 {tlock-6.6n+50p} 1.2)
vsleep sleep vss 0
xpfd vss pfd_mock
.ends
