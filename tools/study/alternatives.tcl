# ---------------------------------------------------------------------------
# alternatives.tcl  Sizing alternatives as netlist lines replaced
# ---------------------------------------------------------------------------

# Sizing alternatives, each a set of netlist lines replaced
proc ramp_study::alternatives {} {
    return [dict create \
        a1_plain {
            XRA1N {RA1N a1ns VSS 1m}
            XRA1P {RA1P VDD a1ps 1m}
        } \
        a1_narrow {
            XA1N {XA1N va a1in a1ns VSS sg13_lv_nmos w=2u l=0.2u ng=2}
            XA1P {XA1P va a1in a1ps VDD sg13_lv_pmos w=8u l=0.2u ng=4}
        } \
        a2_small {
            XA2TP {XA2TP vbp a2t VDD VDD sg13_lv_pmos w=2u l=0.2u ng=2}
            XA2TN {XA2TN vbp a2t a2ts VSS sg13_lv_nmos w=0.6u l=0.2u ng=1}
            XA2BN {XA2BN vbn a2b VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1}
            XA2BP {XA2BP vbn a2b a2bs VDD sg13_lv_pmos w=2u l=0.2u ng=2}
        } \
        out_weak {
            XMCP {XMCP VOUT vbp VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=2}
            XMCN {XMCN VOUT vbn VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1}
        } \
        out_probe {
            XMCP {XMCP VOUT vbp VDD VDD sg13_lv_pmos w=3.2u l=0.3u ng=2}
            XMCN {XMCN VOUT vbn VSS VSS sg13_lv_nmos w=0.8u l=0.3u ng=1}
        } \
        holds_with_az {
            XHTN {XHTN a2t p1a  va VSS sg13_lv_nmos w=1u l=0.13u ng=1}
            XHTP {XHTP a2t p1ab va VDD sg13_lv_pmos w=1u l=0.13u ng=1}
            XHBN {XHBN a2b p1a  va VSS sg13_lv_nmos w=1u l=0.13u ng=1}
            XHBP {XHBP a2b p1ab va VDD sg13_lv_pmos w=1u l=0.13u ng=1}
        } \
        no_az_dummy {
            XAZDN {}
            XAZDP {}
        } \
        offset_one_unit {
            XOST1 {XOST1 a2t ost cap_cmim w=1.14u l=1.14u}
            XOST2 {}
            XOSB1 {XOSB1 a2b osb cap_cmim w=1.14u l=1.14u}
            XOSB2 {}
        } \
        no_vx_dummy {
            XSXD {}
        } \
        vx_dummy_wide {
            XSXD {XSXD vx xonb vx VSS sg13_lv_nmos w=4u l=0.13u ng=2}
        }]
}

# Smaller P1 switches, for the wake at the slow and cold crossing
proc ramp_study::wake_alternatives {} {
    return [dict create \
        vin_20 {
            XSIN {XSIN ca_l p1vd VIN VSS sg13_lv_nmos w=20u l=0.13u ng=10}
            XSIP {XSIP ca_l p1vb VIN VDD sg13_lv_pmos w=20u l=0.13u ng=10}
        } \
        vin_10 {
            XSIN {XSIN ca_l p1vd VIN VSS sg13_lv_nmos w=10u l=0.13u ng=5}
            XSIP {XSIP ca_l p1vb VIN VDD sg13_lv_pmos w=10u l=0.13u ng=5}
        } \
        vx_1 {
            XSX  {XSX  vx gx VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1}
            XSXD {XSXD vx xonb vx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1}
        }]
}
