* design: two subcircuits and a top
.subckt inner a b vdd vss
XM1 b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt top in out vdd vss
X1 in mid vdd vss inner
X2 mid out vdd vss inner
.ends
