* gate_dly: long-channel delay inverter
.subckt gate_dly in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
.ends
