* ca_branch: on-resistance of the C_A branch of ramp_core at 0.6 V
* ---------------------------------------------------------------------------
* ca_branch.sp  On-resistance of the C_A branch inside ramp_core
* ---------------------------------------------------------------------------

* The core alone, held in power-up with every switch but the C_A branch
* open: V_X and VOUT resets off, VIN switch off, holds off, clamps on. The
* C_A bootstrap turns on at 1 ns and the branch sees 10 mV, centred on
* 0.6 V, for 20 ns. The core may be the schematic's or an extracted one,
* so the switch is reached by its nets only.

xcore vin vcm vout vx ca_l a1in en enb p1a p1ab p1vb p1vd p2i p2b ser serb
+ xon xonb oon oonb con conb hon honb vdd vss ramp_core
vdd  vdd  0 {vdd}
vss  vss  0 0
vcm  vcm  0 0.6
vin  vin  0 0.6
ven  en   0 {vdd}
venb enb  0 0
vp1a p1a  0 0
vp1b p1ab 0 {vdd}
vp1v p1vb 0 {vdd}
vp1d p1vd 0 0
vp2i p2i  0 0
vp2b p2b  0 {vdd}
vser ser  0 0
vsrb serb 0 {vdd}
vxon xon  0 0
vxnb xonb 0 {vdd}
voon oon  0 0
vonb oonb 0 {vdd}
vhon hon  0 0
vhnb honb 0 {vdd}
vcon con  0 pulse(0 {vdd} 1n 0.1n 0.1n 100n 200n)
vcnb conb 0 pulse({vdd} 0 1n 0.1n 0.1n 100n 200n)
va   ca_l 0 0.61

.option rshunt=1e10
.tran 10p 21n

.control
run
meas tran current find i(va) at=21n
let ron_ohm = 0.01 / abs(current)
print ron_ohm
.endc

.end
