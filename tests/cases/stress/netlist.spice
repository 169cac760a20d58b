* netlist.spice  Two bootstraps, one through a resistor
.subckt boot on onb g vcm vdd vss
XMB b   onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT t   g   vdd t   sg13_lv_pmos w=1u l=0.13u ng=1
XCB t   b   cap_cmim w=5.72u l=5.72u
.ends

.subckt block VDD VSS EN
+ VOUT VCM
XBA en enb ga VCM VDD VSS boot
XSA VOUT ga VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBB en enb gb vcmb VDD VSS boot
XRB vcmb VCM VSS rppd w=0.5u l=34u b=0 m=1
XSB vx   gb VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPL VOUT EN VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
