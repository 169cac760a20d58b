* trips: self-biased trip points of A1, A2T and A2B of ramp
* ---------------------------------------------------------------------------
* trips.sp  Trip points and currents of the ramp inverters
* ---------------------------------------------------------------------------

* The runner writes the device lines of A1, A2T and A2B from ramp.spice,
* each inverter with its input tied to its output (t1, t2t, t2b) and fed
* from a supply of its own. The series devices of A2 are held on.

vdd   vdd   0 {vdd}
vss   vss   0 0
vdd1  vdd1  0 {vdd}
vdd2t vdd2t 0 {vdd}
vdd2b vdd2b 0 {vdd}

.control
op
let trip1_v  = v(t1)
let trip2t_v = v(t2t)
let trip2b_v = v(t2b)
let i1_a  = -i(vdd1)
let i2t_a = -i(vdd2t)
let i2b_a = -i(vdd2b)
print trip1_v trip2t_v trip2b_v i1_a i2t_a i2b_a
.endc

.end
