* amp40: output error and ripple of ramp at 40 MS/s
* ---------------------------------------------------------------------------
* amp40.sp  Steady-state error and ripple of ramp at 40 MS/s
* ---------------------------------------------------------------------------

* P1 is high from 0.5 ns to 12 ns and P2 from 12.5 ns to 25 ns of each
* 25 ns period, at the 50 % points. The third amplify phase is measured. It
* ends at 74.95 ns, where P2 starts to fall.

.param vcm  = 0.6
.param tper = 25n

xdut  vdd vss en p1 p2 vin vcm vout ramp
vdd   vdd 0 {vdd}
vss   vss 0 0
vcm   vcm 0 {vcm}
vin   vin 0 {vcm + vin}
ven   en  0 {vdd}
vp1   p1  0 pulse(0 {vdd} 0.45n  0.1n 0.1n 11.4n {tper})
vp2   p2  0 pulse(0 {vdd} 12.45n 0.1n 0.1n 12.4n {tper})
cload vout 0 0.2p

* Shunt and nodeset as in amp
.option reltol=1e-4 rshunt=1e10 noopiter
.nodeset v(xdut.vx)=0.6 v(vout)=0.6 v(xdut.ca_l)={vcm + vin}
+ v(xdut.xcore.ostm1)=0 v(xdut.xcore.ostm2)=0 v(xdut.xcore.ostm3)=0 v(xdut.xcore.ostm4)=0
+ v(xdut.xcore.ostm5)=0 v(xdut.xcore.osbm1)=0 v(xdut.xcore.osbm2)=0 v(xdut.xcore.osbm3)=0
+ v(xdut.xcore.osbm4)=0 v(xdut.xcore.osbm5)=0

.tran 10p 75n 0 50p

.control
run
meas tran vout_end find v(vout) at=74.95n
meas tran vin_end  find v(vin)  at=74.95n
meas tran vcm_end  find v(vcm)  at=74.95n
meas tran vout_max max  v(vout) from=69.95n to=74.95n
meas tran vout_min min  v(vout) from=69.95n to=74.95n
let err_mv    = abs(vout_end - vcm_end - 1.5 * (vin_end - vcm_end)) * 1000
let ripple_mv = (vout_max - vout_min) * 1000
print err_mv ripple_mv
.endc

.end
