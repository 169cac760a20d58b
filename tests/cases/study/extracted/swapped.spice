* inner with its ports in another order
.subckt inner b a vdd vss
X0 b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
