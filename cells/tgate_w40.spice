* tgate_w40: transmission gate of 40 um in twenty fingers
.subckt tgate_w40 a b ctl ctlb vdd vss
XMN a ctl b vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1
XMP a ctlb b vdd sg13_lv_pmos w=40u l=0.13u ng=20 m=1
.ends
