* inner, extracted by Magic
.subckt inner a b vdd
+ vss
X0 b a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
C0 a vss 1.5f
C1 b vss 2.5e-15
Cw2 a b 0.25fF
C3 vss a
+ 0.5f
.ends inner
