* inner with a garbled capacitor value
.subckt inner a b vdd vss
X0 b a vss vss sg13_lv_nmos w=1u l=0.13u
C0 a vss 1.5x
.ends
