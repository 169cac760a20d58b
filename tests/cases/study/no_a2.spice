* a netlist without A2, for the trip deck test
.subckt ramp VDD VSS EN P1 P2 VIN VCM VOUT
XA1N va a1in a1ns VSS sg13_lv_nmos w=3u l=0.2u ng=2
XA1P va a1in a1ps VDD sg13_lv_pmos w=12u l=0.2u ng=4
XRA1N a1ns VSS VSS rppd w=0.5u l=1.7u b=0 m=1
XRA1P VDD a1ps VSS rppd w=0.5u l=1.7u b=0 m=1
.ends
