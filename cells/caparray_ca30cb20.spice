* caparray_ca30cb20: C_A and C_B of ramp in common centroid, with a dummy ring
* The 34 dummies have both plates on dummy, so they are shorted and carry no device.
.subckt caparray_ca30cb20 CA CB bottom dummy
XCA CA bottom cap_cmim w=5.72u l=5.72u m=30
XCB CB bottom cap_cmim w=5.72u l=5.72u m=20
.ends
