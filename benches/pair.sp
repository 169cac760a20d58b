* pair: threshold difference of the matched pairs at a constant current
* ---------------------------------------------------------------------------
* pair.sp  Threshold difference of pair_abba and pair_abab_p
* ---------------------------------------------------------------------------

* Each device is diode-connected and carries 100 nA times its W/L, the
* constant-current definition of the threshold. The gate-voltage difference
* A minus B is then the threshold difference, to within the small share of
* the current-factor mismatch in moderate inversion.

.param icc_n = {100n * 1.0 / 0.5}
.param icc_p = {100n * 2.0 / 0.3}

xn   gan gbn gan gbn 0   0   pair_abba
xp   gap gbp gap gbp vdd vdd pair_abab_p
vdd  vdd 0 {vdd}
ian  0   gan {icc_n}
ibn  0   gbn {icc_n}
iap  gap 0   {icc_p}
ibp  gbp 0   {icc_p}

.control
op
let dvt_mv   = (v(gan) - v(gbn)) * 1000
let vt_n_v   = v(gan)
let dvt_p_mv = (v(gbp) - v(gap)) * 1000
let vt_p_v   = v(vdd) - v(gap)
print dvt_mv vt_n_v dvt_p_mv vt_p_v
.endc

.end
