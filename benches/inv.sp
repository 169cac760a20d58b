* inv: trip point and peak gain of inv_a1
* ---------------------------------------------------------------------------
* inv.sp  Trip point and peak gain of inv_a1
* ---------------------------------------------------------------------------

* The trip point is the input at which the output equals the input. The gain
* is the largest magnitude of dVout/dVin over the sweep.

xdut in out vdd vss inv_a1
vdd  vdd 0 {vdd}
vss  vss 0 0
vin  in  0 0

.dc vin 0 {vdd} 0.5m

.control
run
meas dc trip_v when v(out)=v(in)
let slope = -deriv(v(out))
meas dc gain max slope
.endc

.end
