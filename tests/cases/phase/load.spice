* load.spice  A node with capacitors in every notation and a stage on it
.subckt dly in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
.ends

.subckt chain a q VDD VSS
X1 a n VDD VSS dly
X2 n q VDD VSS dly
C1 n VSS 1f
C2 n a 2.5fF
C3 n
+ VDD 0.001p
C4 VSS N 500a
C5 q VSS 3e-15
C6 n n 9f
.ends
