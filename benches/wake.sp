* wake: error of the first amplify phase after power-down
* ---------------------------------------------------------------------------
* wake.sp  First amplify phase of ramp after power-down
* ---------------------------------------------------------------------------

* The clocks are those of amp. EN is high for two periods and falls 3 ns
* into the third P2, at 128 ns, while VOUT moves at every corner. It rises
* with P2 at 325 ns, the P2 edge 197 ns later. The amplify phase that starts
* 50 ns after that is measured where P2 starts to fall, at 399.95 ns.
* move_mv is how far VOUT moves in the nanosecond around the fall of EN.

.param vcm  = 0.6
.param tper = 50n

xdut  vdd vss en p1 p2 vin vcm vout ramp
vdd   vdd 0 {vdd}
vss   vss 0 0
vcm   vcm 0 {vcm}
vin   vin 0 {vcm + vin}
ven   en  0 pwl(0 {vdd} 127.95n {vdd} 128.05n 0 324.95n 0 325.05n {vdd})
vp1   p1  0 pulse(0 {vdd} 0.45n  0.1n 0.1n 23.9n {tper})
vp2   p2  0 pulse(0 {vdd} 24.95n 0.1n 0.1n 24.9n {tper})
cload vout 0 0.2p

* Shunt and nodeset as in amp
.option reltol=1e-4 rshunt=1e10 noopiter
.nodeset v(xdut.vx)=0.6 v(vout)=0.6 v(xdut.ca_l)={vcm + vin}
+ v(xdut.xcore.ostm1)=0 v(xdut.xcore.ostm2)=0 v(xdut.xcore.ostm3)=0 v(xdut.xcore.ostm4)=0
+ v(xdut.xcore.ostm5)=0 v(xdut.xcore.osbm1)=0 v(xdut.xcore.osbm2)=0 v(xdut.xcore.osbm3)=0
+ v(xdut.xcore.osbm4)=0 v(xdut.xcore.osbm5)=0

.tran 10p 400n 0 50p

.control
run
meas tran vout_early find v(vout) at=127.5n
meas tran vout_late  find v(vout) at=128.5n
meas tran vout_end   find v(vout) at=399.95n
meas tran vin_end    find v(vin)  at=399.95n
meas tran vcm_end    find v(vcm)  at=399.95n
let err_mv  = abs(vout_end - vcm_end - 1.5 * (vin_end - vcm_end)) * 1000
let move_mv = abs(vout_late - vout_early) * 1000
print err_mv move_mv
.endc

.end
