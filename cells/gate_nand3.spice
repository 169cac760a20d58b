* gate_nand3: three-input NAND of the phase logic
.subckt gate_nand3 a b c out vdd vss
XMPA out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPC out c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNA out a n1  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB n1  b n2  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC n2  c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends
