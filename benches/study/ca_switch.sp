* ca_switch: on-resistance of the bootstrapped C_A plate switch at 0.6 V
* ---------------------------------------------------------------------------
* ca_switch.sp  On-resistance of the C_A plate switch of ramp
* ---------------------------------------------------------------------------

* The bootstrap and switch of ramp, with the switch's width and length
* given by the runner as wsw and lsw. The switch is closed for 20 ns and
* sees 10 mV, centred on 0.6 V.

vdd  vdd 0 {vdd}
vss  vss 0 0
vcm  vcm 0 0.6
von  on  0 pulse(0 {vdd} 1n 0.1n 0.1n 100n 200n)
vonb onb 0 pulse({vdd} 0 1n 0.1n 0.1n 100n 200n)
xbt  on onb g vcm vdd vss ramp_boot
xsw  a  g vcm vss sg13_lv_nmos w={wsw} l={lsw} ng=1
va   a  0 0.61

.option rshunt=1e10
.tran 10p 21n

.control
run
meas tran current find i(va) at=21n
let ron_ohm = 0.01 / abs(current)
print ron_ohm
.endc

.end
