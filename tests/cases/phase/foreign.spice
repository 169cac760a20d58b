* foreign.spice  A kit resistor on the node, whose load is not read
.subckt cell a b VSS
XMN b a VSS VSS sg13_lv_nmos w=1u l=0.13u
XR a b VSS rppd w=0.5u l=10u b=0 m=1
.ends
