* inv_guarded: inverter core inside a psub guard ring
* The ring taps the substrate, which is vss.
.subckt inv_guarded in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
.ends
