* off: power-down current of ramp at both ends of the input range
* ---------------------------------------------------------------------------
* off.sp  Power-down current of ramp
* ---------------------------------------------------------------------------

* EN enters power-down as in wake, falling at 128 ns while VOUT moves, and
* the clocks keep running. The current is averaged over the ten periods
* from 328 ns to 828 ns. The deck runs twice, at vin = -0.25 V and
* +0.25 V, and prints ioff_ua after each run. Nothing inside switches in
* power-down, so the step is held under 0.2 ns rather than the 50 ps of
* amp.

.param vcm  = 0.6
.param tper = 50n
.param vin  = -0.25

xdut  vdd vss en p1 p2 vin vcm vout ramp
vdd   vdd 0 {vdd}
vss   vss 0 0
vcm   vcm 0 {vcm}
vin   vin 0 {vcm + vin}
ven   en  0 pwl(0 {vdd} 127.95n {vdd} 128.05n 0)
vp1   p1  0 pulse(0 {vdd} 0.45n  0.1n 0.1n 23.9n {tper})
vp2   p2  0 pulse(0 {vdd} 24.95n 0.1n 0.1n 24.9n {tper})
cload vout 0 0.2p

* Shunt and nodeset as in amp
.option reltol=1e-4 rshunt=1e10 noopiter
.nodeset v(xdut.vx)=0.6 v(vout)=0.6 v(xdut.ca_l)={vcm + vin}
+ v(xdut.xcore.ostm1)=0 v(xdut.xcore.ostm2)=0 v(xdut.xcore.ostm3)=0 v(xdut.xcore.ostm4)=0
+ v(xdut.xcore.ostm5)=0 v(xdut.xcore.osbm1)=0 v(xdut.xcore.osbm2)=0 v(xdut.xcore.osbm3)=0
+ v(xdut.xcore.osbm4)=0 v(xdut.xcore.osbm5)=0

.tran 10p 828n 0 0.2n

.control
run
meas tran idd avg i(vdd) from=328n to=828n
meas tran icm avg i(vcm) from=328n to=828n
let ioff_ua = (-idd + abs(icm)) * 1e6
print ioff_ua

alterparam vin = 0.25
reset
run
meas tran idd avg i(vdd) from=328n to=828n
meas tran icm avg i(vcm) from=328n to=828n
let ioff_ua = (-idd + abs(icm)) * 1e6
print ioff_ua
.endc

.end
