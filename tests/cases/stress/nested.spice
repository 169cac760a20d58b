* nested.spice  A bootstrap inside a core inside the block
.subckt boot on onb g vcm vdd vss
XMB b   onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT t   g   vdd t   sg13_lv_pmos w=1u l=0.13u ng=1
XCB t   b   cap_cmim w=5.72u l=5.72u
.ends

.subckt logic a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt core on ga VOUT VCM VDD VSS
XBA on onb ga VCM VDD VSS boot
XSA VOUT ga VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIN on onb VDD VSS logic
.ends

.subckt block VDD VSS EN
+ VOUT VCM
XC en ga VOUT VCM VDD VSS core
XMN VOUT EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
