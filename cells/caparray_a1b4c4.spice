* caparray_a1b4c4: three groups of 20 fF units in common centroid, with a dummy ring
* The 16 dummies have both plates on dummy, so they are shorted and carry no device.
.subckt caparray_a1b4c4 A B C bottom dummy
XA A bottom cap_cmim w=3.6u l=3.6u m=1
XB B bottom cap_cmim w=3.6u l=3.6u m=4
XC C bottom cap_cmim w=3.6u l=3.6u m=4
.ends
