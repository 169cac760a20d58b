* inv_l05: long-channel inverter in three fingers
.subckt inv_l05 in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.45u l=0.5u ng=3 m=1
XMP out in vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=3 m=1
.ends
