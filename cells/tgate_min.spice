* tgate_min: transmission gate of minimum width
.subckt tgate_min a b ctl ctlb vdd vss
XMN a ctl b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP a ctlb b vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
