* amp: output error, ripple and supply current of ramp at 20 MS/s
* ---------------------------------------------------------------------------
* amp.sp  Steady-state error, ripple and current of ramp
* ---------------------------------------------------------------------------

* P1 is high from 0.5 ns to 24.5 ns and P2 from 25 ns to 50 ns of each
* 50 ns period, at the 50 % points. The third amplify phase is measured. It
* ends at 149.95 ns, where P2 starts to fall.

.param vcm  = 0.6
.param tper = 50n

xdut  vdd vss en p1 p2 vin vcm vout ramp
vdd   vdd 0 {vdd}
vss   vss 0 0
vcm   vcm 0 {vcm}
vin   vin 0 {vcm + vin}
ven   en  0 {vdd}
vp1   p1  0 pulse(0 {vdd} 0.45n  0.1n 0.1n 23.9n {tper})
vp2   p2  0 pulse(0 {vdd} 24.95n 0.1n 0.1n 24.9n {tper})
cload vout 0 0.2p

* The series offset capacitors leave nodes with no DC path, and the sampled
* nodes have none while every switch is open at t = 0. The shunt gives each
* node 10 Gohm to ground, so the operating point exists. It draws about
* 60 pA at 0.6 V, far below every figure here. The direct Newton start is
* skipped for gmin stepping, because it failed on mismatch samples at slow
* MOS and -40 C.
.option reltol=1e-4 rshunt=1e10 noopiter
.nodeset v(xdut.vx)=0.6 v(vout)=0.6 v(xdut.ca_l)={vcm + vin}
+ v(xdut.xcore.ostm1)=0 v(xdut.xcore.ostm2)=0 v(xdut.xcore.ostm3)=0 v(xdut.xcore.ostm4)=0
+ v(xdut.xcore.ostm5)=0 v(xdut.xcore.osbm1)=0 v(xdut.xcore.osbm2)=0 v(xdut.xcore.osbm3)=0
+ v(xdut.xcore.osbm4)=0 v(xdut.xcore.osbm5)=0

.tran 10p 150n 0 50p

.control
run
meas tran vout_end find v(vout) at=149.95n
meas tran vin_end  find v(vin)  at=149.95n
meas tran vcm_end  find v(vcm)  at=149.95n
meas tran vout_max max  v(vout) from=144.95n to=149.95n
meas tran vout_min min  v(vout) from=144.95n to=149.95n
meas tran idd avg i(vdd) from=100n to=150n
meas tran icm avg i(vcm) from=100n to=150n
let err_mv    = abs(vout_end - vcm_end - 1.5 * (vin_end - vcm_end)) * 1000
let ripple_mv = (vout_max - vout_min) * 1000
let iavg_ua   = (-idd + abs(icm)) * 1e6
print err_mv ripple_mv iavg_ua
.endc

.end
