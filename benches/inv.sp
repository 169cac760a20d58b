* inv: trip point and peak gain of inv_a1, inv_l05 and inv_min
* ---------------------------------------------------------------------------
* inv.sp  Trip point and peak gain of the inverters
* ---------------------------------------------------------------------------

* The trip point is the input at which the output equals the input. The gain
* is the largest magnitude of dVout/dVin over the sweep.

xa1  in out     vdd vss inv_a1
xl05 in out_l05 vdd vss inv_l05
xmin in out_min vdd vss inv_min
vdd  vdd 0 {vdd}
vss  vss 0 0
vin  in  0 0

.dc vin 0 {vdd} 0.5m

.control
run
meas dc trip_v when v(out)=v(in)
let slope = -deriv(v(out))
meas dc gain max slope
meas dc trip_l05_v when v(out_l05)=v(in)
let slope_l05 = -deriv(v(out_l05))
meas dc gain_l05 max slope_l05
meas dc trip_min_v when v(out_min)=v(in)
.endc

.end
