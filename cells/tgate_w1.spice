* tgate_w1: transmission gate of 1 um, one finger
.subckt tgate_w1 a b ctl ctlb vdd vss
XMN a ctl b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP a ctlb b vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
