* pair_abba: NMOS pair, ABBA, one dummy at each end
* XMD stands for the two dummy fingers, gates on the body rail.
.subckt pair_abba ga gb da db s vss
XMA da ga s vss sg13_lv_nmos w=1u l=0.5u ng=4 m=1
XMB db gb s vss sg13_lv_nmos w=1u l=0.5u ng=4 m=1
XMD s vss s vss sg13_lv_nmos w=0.5u l=0.5u ng=2 m=1
.ends
