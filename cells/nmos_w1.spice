* nmos_w1: NMOS switch of 1 um
.subckt nmos_w1 a b ctl vss
XMN a ctl b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
