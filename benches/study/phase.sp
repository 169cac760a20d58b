* phase: delays of the P1 copies and of P2 inside in ramp's phase logic
* ---------------------------------------------------------------------------
* phase.sp  Phase order of ramp_phase in steady operation
* ---------------------------------------------------------------------------

* Stimulus of amp at one input. Delays are taken at the 50 % points on the
* third fall of P1 (124.5 ns): from P1 to each copy, and from p1v to the
* rise of p2i. d1_ns is the fall of d1, the first long-channel stage, after
* p1x rises on the third rise of P1 (100.5 ns). p1a and p2i are pins of
* ramp_phase, so their vectors take ramp's names (xdut.p1a, xdut.p2i).

.param vcm  = 0.6
.param vin  = 0.02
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

* Shunt, nodeset and start as in amp
.option reltol=1e-4 rshunt=1e10 noopiter
.nodeset v(xdut.vx)=0.6 v(vout)=0.6 v(xdut.ca_l)={vcm + vin}
+ v(xdut.xcore.ostm1)=0 v(xdut.xcore.ostm2)=0 v(xdut.xcore.ostm3)=0 v(xdut.xcore.ostm4)=0
+ v(xdut.xcore.ostm5)=0 v(xdut.xcore.osbm1)=0 v(xdut.xcore.osbm2)=0 v(xdut.xcore.osbm3)=0
+ v(xdut.xcore.osbm4)=0 v(xdut.xcore.osbm5)=0

.tran 10p 135n 0 50p

.control
run
let half = v(vdd)[0] / 2

* Third fall of P1 and the copies after it
meas tran t_p1  when v(p1)=$&half fall=3
meas tran t_p1x when v(xdut.xph.p1x)=$&half fall=1 td=$&t_p1
meas tran t_p1a when v(xdut.p1a)=$&half fall=1 td=$&t_p1
meas tran t_p1h when v(xdut.xph.p1h)=$&half fall=1 td=$&t_p1
meas tran t_p1v when v(xdut.xph.p1v)=$&half fall=1 td=$&t_p1
meas tran t_p2i when v(xdut.p2i)=$&half rise=1 td=$&t_p1v

* First delay stage on the third rise of P1
meas tran t_p1r when v(p1)=$&half rise=3
meas tran t_xr  when v(xdut.xph.p1x)=$&half rise=1 td=$&t_p1r
meas tran t_d1  when v(xdut.xph.d1)=$&half fall=1 td=$&t_xr

let p1x_ns = (t_p1x - t_p1) * 1e9
let p1a_ns = (t_p1a - t_p1) * 1e9
let p1h_ns = (t_p1h - t_p1) * 1e9
let p1v_ns = (t_p1v - t_p1) * 1e9
let p2i_ns = (t_p2i - t_p1v) * 1e9
let d1_ns  = (t_d1 - t_xr) * 1e9
print p1x_ns p1a_ns p1h_ns p1v_ns p2i_ns d1_ns
.endc

.end
