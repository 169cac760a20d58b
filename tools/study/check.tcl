# ---------------------------------------------------------------------------
# check.tcl  Second reading of err_mv and iavg_ua
# ---------------------------------------------------------------------------

# Second reading of err_mv at one point, and the current terms of iavg
proc ramp_study::check_study {vin} {
    variable root
    variable netlist
    variable bench
    set extra {
meas tran m_th when v(xdut.xph.p1h)=0.6 fall=3
meas tran m_vx_r find v(xdut.vx) at=$&m_th
meas tran m_v1_r find v(xdut.a1in) at=$&m_th
meas tran m_vl_r find v(xdut.ca_l) at=$&m_th
meas tran m_vo_r find v(vout) at=$&m_th
meas tran m_vx_e find v(xdut.vx) at=149.95n
meas tran m_v1_e find v(xdut.a1in) at=149.95n
meas tran m_vl_e find v(xdut.ca_l) at=149.95n
meas tran m_icm_p1 avg i(vcm) from=100n to=125n
meas tran m_icm_p2 avg i(vcm) from=125n to=150n
let vx_r = m_vx_r
let v1_r = m_v1_r
let vl_r = m_vl_r
let vo_r = m_vo_r
let vx_e = m_vx_e
let v1_e = m_v1_e
let vl_e = m_vl_e
let ivcm_p1 = m_icm_p1
let ivcm_p2 = m_icm_p2
print vx_r v1_r vl_r vo_r vx_e v1_e vl_e ivcm_p1 ivcm_p2
}
    set text [spicerun::read_file [file join $root $bench]]
    set at [string last ".endc" $text]
    if {$at < 0} {
        error "$bench has no .endc"
    }
    set text [string replace $text $at $at+4 "$extra.endc"]
    set path [file join $root build study ramp check amp_check.sp]
    write_file $path $text
    set names {err_mv iavg_ua vx_r v1_r vl_r vo_r vx_e v1_e vl_e ivcm_p1 ivcm_p2}
    set results [amp_runs check [file join $root $netlist] [list [list point tt $vin {} ""]] $path $names]
    set values [dict get $results point]

    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]
    set ca [capacitance $text XCA]
    set cb [capacitance $text XCB]
    set c1 [capacitance $text XC1]
    dict with values {
        set dvx [expr {$vx_e - $vx_r}]
        set dv1 [expr {$v1_e - $v1_r}]
        set dvl [expr {$vl_e - $vl_r}]
        set vout_pred [expr {$vo_r + ($ca * ($dvx - $dvl) + $cb * $dvx + $c1 * ($dvx - $dv1)) / $cb}]
        set err2 [expr {abs($vout_pred - 0.6 - 1.5 * $vin) * 1000}]
        puts [format "err_mv at tt, vin %s: bench %s, from the charge at V_X %.4f" $vin $err_mv $err2]
        puts [format "  V_X %.5f -> %.5f V, A1 input %.5f -> %.5f V, C_A plate %.5f -> %.5f V,\
            VOUT at the reference %.5f V" $vx_r $vx_e $v1_r $v1_e $vl_r $vl_e $vo_r]
        puts [format "  C_A %.4f pF, C_B %.4f pF, C1 %.4f pF" [expr {$ca * 1e12}] \
            [expr {$cb * 1e12}] [expr {$c1 * 1e12}]]
        puts [format "iavg_ua at tt, vin %s: bench %s, mean I(VCM) in P1 %.2f uA and in P2 %.2f uA" \
            $vin $iavg_ua [expr {$ivcm_p1 * 1e6}] [expr {$ivcm_p2 * 1e6}]]
    }
    return $values
}
