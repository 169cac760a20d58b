* tgate_w20: transmission gate of 20 um in ten fingers
.subckt tgate_w20 a b ctl ctlb vdd vss
XMN a ctl b vss sg13_lv_nmos w=20u l=0.13u ng=10 m=1
XMP a ctlb b vdd sg13_lv_pmos w=20u l=0.13u ng=10 m=1
.ends
