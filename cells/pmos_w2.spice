* pmos_w2: PMOS switch of 2 um in two fingers
.subckt pmos_w2 a b ctl vdd
XMP a ctl b vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.ends
