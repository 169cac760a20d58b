* extracted.spice  A flat cell as an extraction names its nets
.subckt ramp_phase p1x p1a VDD VSS
X0 d1 p1x VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X1 VDD p1x d1 VDD sg13_lv_pmos w=0.6u l=0.5u
X2 p1a d1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
X3 p1a d1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
C0 d1 VSS 0.84f
C1 d1 p1x 0.12f
C2 x1_n VSS 0.3f
.ends
