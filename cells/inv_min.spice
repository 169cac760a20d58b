* inv_min: inverter of minimum width and length
.subckt inv_min in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
