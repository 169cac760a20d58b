* powerup: wake of ramp after a power-up with EN low
* ---------------------------------------------------------------------------
* powerup.sp  First amplify phase after a power-up with EN low
* ---------------------------------------------------------------------------

* VDD, VCM and VIN ramp together from ground over 200 ns with EN low, so no
* bootstrap capacitor starts with charge. The clocks start at 200 ns and EN
* rises with P2 at 325 ns, as in wake, whose measurement is repeated here.
* fwd_v is the largest forward bias of a bootstrap's precharge PMOS into
* its n-well, VDD minus the boosted plate, over the whole run. The levels
* of power-down are read 5 ns before EN rises.

.param vcm  = 0.6
.param tper = 50n

xdut  vdd vss en p1 p2 vin vcm vout ramp
vdd   vdd 0 pwl(0 0 200n {vdd})
vss   vss 0 0
vcm   vcm 0 pwl(0 0 200n {vcm})
vin   vin 0 pwl(0 0 200n {vcm + vin})
ven   en  0 pwl(0 0 324.95n 0 325.05n {vdd})
vp1   p1  0 pulse(0 {vdd} 200.45n 0.1n 0.1n 23.9n {tper})
vp2   p2  0 pulse(0 {vdd} 224.95n 0.1n 0.1n 24.9n {tper})
cload vout 0 0.2p

* Shunt as in amp. Every node starts at ground, so no nodeset is needed.
.option reltol=1e-4 rshunt=1e10 noopiter

.tran 10p 400n 0 50p

.control
run
let fwd_ca = v(vdd) - v(xdut.xcore.xbca.t)
let fwd_x  = v(vdd) - v(xdut.xcore.xbx.t)
let fwd_o  = v(vdd) - v(xdut.xcore.xbo.t)
meas tran fwd_ca_max max fwd_ca from=0 to=400n
meas tran fwd_x_max  max fwd_x  from=0 to=400n
meas tran fwd_o_max  max fwd_o  from=0 to=400n
meas tran vout_end find v(vout)                 at=399.95n
meas tran vin_end  find v(vin)                  at=399.95n
meas tran vcm_end  find v(vcm)                  at=399.95n
let err_mv = abs(vout_end - vcm_end - 1.5 * (vin_end - vcm_end)) * 1000
let fwd_v  = max(max(fwd_ca_max, fwd_x_max), fwd_o_max)
print err_mv fwd_v

* Power-down levels
meas tran off_vx   find v(xdut.vx)              at=320n
meas tran off_vout find v(vout)                 at=320n
meas tran off_ca   find v(xdut.ca_l)            at=320n
meas tran off_vcm  find v(vcm)                  at=320n
meas tran off_a1in find v(xdut.a1in)            at=320n
meas tran off_va   find v(xdut.xcore.va)        at=320n
meas tran off_a2t  find v(xdut.xcore.a2t)       at=320n
meas tran off_a2b  find v(xdut.xcore.a2b)       at=320n
meas tran off_vbp  find v(xdut.xcore.vbp)       at=320n
meas tran off_vbn  find v(xdut.xcore.vbn)       at=320n
meas tran off_tca  find v(xdut.xcore.xbca.t)    at=320n
meas tran off_tx   find v(xdut.xcore.xbx.t)     at=320n
meas tran off_to   find v(xdut.xcore.xbo.t)     at=320n
meas tran off_gca  find v(xdut.xcore.gca)       at=320n
meas tran off_gx   find v(xdut.xcore.gx)        at=320n
meas tran off_go   find v(xdut.xcore.go)        at=320n
let level_vx_mv   = (off_vx - off_vcm) * 1000
let level_vout_mv = (off_vout - off_vcm) * 1000
let level_ca_mv   = (off_ca - off_vcm) * 1000
let level_a1in_v  = off_a1in
let level_va_v    = off_va
let level_a2_v    = min(off_a2t, off_a2b)
let level_vbp_v   = off_vbp
let level_vbn_v   = off_vbn
let level_plate_v = min(min(off_tca, off_tx), off_to)
let level_gate_v  = max(max(off_gca, off_gx), off_go)
print level_vx_mv level_vout_mv level_ca_mv level_a1in_v level_va_v level_a2_v
print level_vbp_v level_vbn_v level_plate_v level_gate_v
.endc

.end
