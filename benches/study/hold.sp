* hold: levels that ramp holds in a power-down of unlimited length
* ---------------------------------------------------------------------------
* hold.sp  Operating point of ramp with EN, P1 and P2 low
* ---------------------------------------------------------------------------

* The operating point is the state that a long power-down settles to, with
* every bootstrap precharged and off. The shunts are those of the benches.

.param vcm = 0.6

xdut vdd vss en p1 p2 vin vcm vout ramp
vdd  vdd 0 {vdd}
vss  vss 0 0
vcm  vcm 0 {vcm}
vin  vin 0 {vcm + vin}
ven  en  0 0
vp1  p1  0 0
vp2  p2  0 0

.option reltol=1e-4 rshunt=1e10

.control
op
let vx_mv   = (v(xdut.vx) - v(vcm)) * 1000
let vout_mv = (v(vout) - v(vcm)) * 1000
let ca_mv   = (v(xdut.ca_l) - v(vcm)) * 1000
let gate_v  = v(xdut.xcore.gx)
print vx_mv vout_mv ca_mv gate_v
.endc

.end
