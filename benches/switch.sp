* switch: on-resistance of nmos_w1 and pmos_w2 at mid-rail
* ---------------------------------------------------------------------------
* switch.sp  On-resistance of the single-device switches at 0.6 V
* ---------------------------------------------------------------------------

* Each switch is closed (ctl at VDD for the NMOS, at 0 for the PMOS) and
* sees 10 mV across it, centred on 0.6 V, the common mode of ramp.

.param vmid  = 0.6
.param vstep = 0.01

xn   an bn vdd vss nmos_w1
xp   ap bp vss vdd pmos_w2
vdd  vdd 0 {vdd}
vss  vss 0 0
van  an  0 {vmid + vstep / 2}
vbn  bn  0 {vmid - vstep / 2}
vap  ap  0 {vmid + vstep / 2}
vbp  bp  0 {vmid - vstep / 2}

.control
op
let ron_n_kohm = (v(an) - v(bn)) / abs(i(van)) / 1000
let ron_p_kohm = (v(ap) - v(bp)) / abs(i(vap)) / 1000
print ron_n_kohm ron_p_kohm
.endc

.end
