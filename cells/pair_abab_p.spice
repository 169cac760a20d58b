* pair_abab_p: PMOS pair, ABAB, two dummies at each end
* XMD stands for the four dummy fingers, gates on the body rail.
.subckt pair_abab_p ga gb da db s vdd
XMA da ga s vdd sg13_lv_pmos w=2u l=0.3u ng=4 m=1
XMB db gb s vdd sg13_lv_pmos w=2u l=0.3u ng=4 m=1
XMD s vdd s vdd sg13_lv_pmos w=2u l=0.3u ng=4 m=1
.ends
