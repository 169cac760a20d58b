* flat.spice  The core of nested.spice flattened, as an extraction writes it
.subckt core on ga VOUT VCM VDD VSS
X0 VSS onb xba_b VSS sg13_lv_nmos w=1u l=0.13u
X1 xba_t ga VDD xba_t sg13_lv_pmos w=1u l=0.13u
X2 xba_t xba_b cap_cmim w=5.72u l=5.72u
X3 VCM ga VOUT VSS sg13_lv_nmos w=1u l=0.13u
X4 VCM ga VOUT VSS sg13_lv_nmos w=1u l=0.13u
X5 onb on VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 ga VSS 1f
.ends

.subckt block VDD VSS EN
+ VOUT VCM
XC en ga VOUT VCM VDD VSS core
XMN VOUT EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
