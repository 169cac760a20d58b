* gate_nor2: two-input NOR of the phase logic
.subckt gate_nor2 a b out vdd vss
XMPA n1  a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPB out b n1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNA out a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNB out b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
