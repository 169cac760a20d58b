* tgate: on-resistance of tgate_min, tgate_w1, tgate_w20 and tgate_w40 at mid-rail
* ---------------------------------------------------------------------------
* tgate.sp  On-resistance of the tgates at 0.6 V
* ---------------------------------------------------------------------------

* Each gate is closed (ctl at VDD, ctlb at 0) and sees 10 mV across it,
* centred on 0.6 V, the common mode of ramp.

.param vmid  = 0.6
.param vstep = 0.01

xmin amin bmin vdd vss vdd vss tgate_min
x1   a1  b1  vdd vss vdd vss tgate_w1
x20  a20 b20 vdd vss vdd vss tgate_w20
x40  a40 b40 vdd vss vdd vss tgate_w40
vdd  vdd 0 {vdd}
vss  vss 0 0
vamin amin 0 {vmid + vstep / 2}
vbmin bmin 0 {vmid - vstep / 2}
va1  a1  0 {vmid + vstep / 2}
vb1  b1  0 {vmid - vstep / 2}
va20 a20 0 {vmid + vstep / 2}
vb20 b20 0 {vmid - vstep / 2}
va40 a40 0 {vmid + vstep / 2}
vb40 b40 0 {vmid - vstep / 2}

.control
op
let ron_min_kohm = (v(amin) - v(bmin)) / abs(i(vamin)) / 1000
let ron_w1_kohm  = (v(a1) - v(b1)) / abs(i(va1)) / 1000
let ron_w20_kohm = (v(a20) - v(b20)) / abs(i(va20)) / 1000
let ron_w40_kohm = (v(a40) - v(b40)) / abs(i(va40)) / 1000
print ron_min_kohm ron_w1_kohm ron_w20_kohm ron_w40_kohm
.endc

.end
