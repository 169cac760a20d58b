* gate_nand2: two-input NAND of the phase logic
.subckt gate_nand2 a b out vdd vss
XMPA out a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPB out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA out a n1  vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNB n1  b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
