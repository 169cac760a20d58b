* gate_resistor.spice  A bootstrap that drives its switch through a resistor
.subckt boot on onb g vcm vdd vss
XMB b onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt block VDD VSS EN VOUT VCM
XBA en enb ga VCM VDD VSS boot
XRA ga gs VSS rppd w=0.5u l=50u b=0 m=1
XRB gs gt VSS rhigh w=0.5u l=5u b=0 m=1
XSA VOUT gt VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
