* garbled_cap.spice  A capacitor value that is not a number
.subckt cell a VSS
XMN a a VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 a VSS 1.2x
.ends
