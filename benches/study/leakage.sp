* leakage: off-current per um of one lv NMOS and one lv PMOS
* ---------------------------------------------------------------------------
* leakage.sp  Off-current of single lv NMOS and PMOS
* ---------------------------------------------------------------------------

* Each device is 10 um wide in 10 fingers of 1 um, gate at its off level and
* body on source. The corner, the temperature and .param vdd come from the
* runner. The NMOS gate sweep feeds the subthreshold cross-check, so its two
* currents are printed in amperes, unscaled.

vdn  dn  0  {vdd}
vgn  gn  0  0
xmn  dn  gn  0  0  sg13_lv_nmos w=10u l=0.13u ng=10

vsp  sp  0  {vdd}
vdp  dp  0  0
xmp  dp  sp  sp  sp  sg13_lv_pmos w=10u l=0.13u ng=10

.control
set num_threads=1

* off-current
op
let width_um     = 10
let ioff_n_na_um = abs(i(vdn)) / width_um * 1e9
let ioff_p_na_um = abs(i(vdp)) / width_um * 1e9
print ioff_n_na_um ioff_p_na_um

* NMOS gate sweep
dc vgn 0 0.3 0.01
let idn = abs(i(vdn))
meas dc id_n_100mv_a find idn at=0.1
meas dc id_n_200mv_a find idn at=0.2
.endc

.end
