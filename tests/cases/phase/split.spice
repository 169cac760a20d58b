* split.spice  A node split by a parasitic resistor
.subckt cell a b VSS
XMN b a VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 a a.1 12.5
C1 a.1 VSS 1f
.ends
