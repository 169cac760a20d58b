* gate_drv: phase driver, PMOS in two fingers
.subckt gate_drv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.ends
