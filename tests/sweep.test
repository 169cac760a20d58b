# ---------------------------------------------------------------------------
# sweep.test  Names, scripts and schematics of the size sweep
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

source [file join tools sweep.tcl]

proc case_text {name} {
    set channel [open [file join tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# ---------------------------------------------------------------------------
# Names of a configuration
# ---------------------------------------------------------------------------

tcltest::test sweep-names-read {the cells array over several lines is read} -body {
    sweep::names [case_text sweep_two.toml]
} -result {inv_n0p15_p0p3_l0p13_nf1 tgate_w2_l0p5_nf4}

tcltest::test sweep-names-none {a configuration without cells fails} -body {
    fails {sweep::names [case_text sweep_none.toml]}
} -result 1

tcltest::test sweep-names-empty {an empty cells array fails} -body {
    fails {sweep::names [case_text sweep_empty.toml]}
} -result 1

tcltest::test sweep-names-project {the project's sweep holds 77 cells} -body {
    llength [sweep::names [case_text ../../signoff/sweep.toml]]
} -result 77

# ---------------------------------------------------------------------------
# Names of cells
# ---------------------------------------------------------------------------

tcltest::test sweep-parse-inverter {an inverter name gives both widths} -body {
    sweep::parse inv_n0p45_p0p9_l0p2_nf3
} -result {kind inv wn 0.45 wp 0.9 l 0.2 nf 3}

tcltest::test sweep-parse-whole {a whole-number size has no point} -body {
    sweep::parse nmos_w3_l1_nf2
} -result {kind nmos w 3 l 1 nf 2}

tcltest::test sweep-parse-point {a size written with a point fails} -body {
    fails {sweep::parse tgate_w1.5_l0p13_nf1}
} -result 1

tcltest::test sweep-parse-garbled-size {a garbled size such as 1p5x fails} -body {
    fails {sweep::parse tgate_w1p5x_l0p13_nf1}
} -result 1

tcltest::test sweep-parse-nf-zero {nf of zero fails} -body {
    fails {sweep::parse tgate_w0p15_l0p13_nf0}
} -result 1

tcltest::test sweep-parse-kind {an unknown kind fails} -body {
    fails {sweep::parse cmos_w1_l0p13_nf1}
} -result 1

tcltest::test sweep-parse-inverter-short {an inverter name without its PMOS width fails} -body {
    fails {sweep::parse inv_n0p15_l0p13_nf1}
} -result 1

tcltest::test sweep-parse-gate {a gate name gives kind, widths of each device and length} -body {
    sweep::parse nand3_n0p6_p0p6_l0p13
} -result {kind gate gate nand3 wn 0.6 wp 0.6 l 0.13 nfn 1 nfp 1}

tcltest::test sweep-parse-gate-inverter {a gate inverter name gives its own finger counts} -body {
    sweep::parse ginv_n1_p4_l0p13_nfn1_nfp4
} -result {kind gate gate inv wn 1 wp 4 l 0.13 nfn 1 nfp 4}

tcltest::test sweep-parse-gate-nfn-zero {a gate inverter with nfn of zero fails} -body {
    fails {sweep::parse ginv_n1_p4_l0p13_nfn0_nfp4}
} -result 1

tcltest::test sweep-parse-gate-kind {a gate the library does not draw fails} -body {
    fails {sweep::parse nand4_n0p6_p0p6_l0p13}
} -result 1

tcltest::test sweep-schematic-nand3 {a NAND3's NMOS stack runs from out through a, b and c to vss} -body {
    lrange [split [sweep::schematic nand3_n0p6_p0p6_l0p13] "\n"] 1 4
} -result {{.subckt nand3_n0p6_p0p6_l0p13 a b c out vdd vss} {XSa out a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1} {XSb n1 b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1} {XSc n2 c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1}}

tcltest::test sweep-schematic-nor2 {a NOR2's PMOS stack runs from vdd through a and b to out} -body {
    lrange [split [sweep::schematic nor2_n0p3_p1p2_l0p13] "\n"] 2 3
} -result {{XSa vdd a n1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1} {XSb n1 b out vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1}}

tcltest::test sweep-script-gate-inverter {a gate inverter's script passes its finger counts} -body {
    sweep::script ginv_n2_p2_l0p13_nfn2_nfp1
} -result {betra::gate -kind inv -wn 2 -wp 2 -l 0.13 -nfn 2 -nfp 1 -name ginv_n2_p2_l0p13_nfn2_nfp1}

tcltest::test sweep-parse-pair {a pair name gives type, pattern and dummies} -body {
    sweep::parse pairp_w1p2_l0p15_nf4_abab_d2
} -result {kind pair type pmos w 1.2 pattern ABAB dummies 2 l 0.15 nf 4}

tcltest::test sweep-parse-pair-letter {a pair pattern with another letter fails} -body {
    fails {sweep::parse pairn_w1_l0p13_nf2_ac_d1}
} -result 1

tcltest::test sweep-parse-pair-type {a pair type other than n and p fails} -body {
    fails {sweep::parse pairx_w1_l0p13_nf2_ab_d1}
} -result 1

tcltest::test sweep-parse-ring {a ring name gives the tap, its width and the switch inside} -body {
    sweep::parse ringn_w0p6_nmos_w2_l0p5_nf2
} -result {kind nmos w 2 l 0.5 nf 2 ring nwell ring_width 0.6 core nmos_w2_l0p5_nf2}

tcltest::test sweep-parse-ring-inner {a ring around an unknown cell fails} -body {
    fails {sweep::parse ringp_w0p3_cmos_w1_l0p13_nf1}
} -result 1

tcltest::test sweep-parse-cap {a capacitor array name gives unit, side, groups and flags} -body {
    sweep::parse cap_u6p32f_w2_a2b2_r2_c_d
} -result {kind cap unit 6.32f side 2 groups {A 2 B 2} rows 2 centroid 1 dummyring 1}

tcltest::test sweep-parse-cap-bare {a capacitor array name without flags leaves rows to the library} -body {
    sweep::parse cap_u1p_w25p77_ca30cb20
} -result {kind cap unit 1p side 25.77 groups {CA 30 CB 20} rows {} centroid 0 dummyring 0}

tcltest::test sweep-parse-cap-side {a garbled unit side fails} -body {
    failure {sweep::parse cap_u20f_w3p6x_a1b4c4_c_d}
} -result {cap_u20f_w3p6x_a1b4c4_c_d: size "3p6x" is not a number with p for the point}

tcltest::test sweep-parse-cap-value {a garbled unit value fails} -body {
    failure {sweep::parse cap_u2x0f_w3p6_a1b4c4_c_d}
} -result {cap_u2x0f_w3p6_a1b4c4_c_d: unit value "2x0f" is not a number with p for the point followed by f or p}

tcltest::test sweep-parse-cap-factor {a unit value without its factor fails} -body {
    failure {sweep::parse cap_u20_w3p6_a1b4c4_c_d}
} -result {cap_u20_w3p6_a1b4c4_c_d: unit value "20" is not a number with p for the point followed by f or p}

tcltest::test sweep-parse-cap-count {a group count of 0 fails} -body {
    failure {sweep::parse cap_u20f_w3p6_a1b0c4_c_d}
} -result {cap_u20f_w3p6_a1b0c4_c_d: count of group b "0" is not a whole number of at least 1}

tcltest::test sweep-parse-cap-twice {a group given twice fails} -body {
    failure {sweep::parse cap_u20f_w3p6_a1b4a4_c_d}
} -result {cap_u20f_w3p6_a1b4a4_c_d: group a is given twice}

tcltest::test sweep-parse-cap-taken {a group named like the dummy pin fails} -body {
    failure {sweep::parse cap_u20f_w3p6_a2dummy2_d}
} -result {cap_u20f_w3p6_a2dummy2_d: group dummy is taken by the pin of the bottom plates or of the dummy ring}

tcltest::test sweep-parse-cap-flag {an unknown flag fails} -body {
    failure {sweep::parse cap_u20f_w3p6_a1b4c4_c_x}
} -result {cap_u20f_w3p6_a1b4c4_c_x: unknown flag "x", a capacitor array takes _rROWS, _c and _d}

tcltest::test sweep-parse-cap-order {flags out of order fail} -body {
    failure {sweep::parse cap_u20f_w3p6_a1b4c4_d_c}
} -result {cap_u20f_w3p6_a1b4c4_d_c: the flags must come at most once each, in the order _rROWS, _c, _d}

tcltest::test sweep-parse-cap-rows {zero rows fail} -body {
    failure {sweep::parse cap_u50f_w5p72_a7_r0}
} -result {cap_u50f_w5p72_a7_r0: rows "0" is not a whole number of at least 1}

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

tcltest::test sweep-script-tgate {a tgate name gives its switch call} -body {
    sweep::script tgate_w2_l0p5_nf4
} -result {betra::switch -kind tgate -w 2 -l 0.5 -nf 4 -name tgate_w2_l0p5_nf4}

tcltest::test sweep-schematic-inverter {an inverter schematic has both devices on the right nets} -body {
    lrange [split [sweep::schematic inv_n0p15_p0p3_l0p13_nf1] "\n"] 1 3
} -result {{.subckt inv_n0p15_p0p3_l0p13_nf1 in out vdd vss} {XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1} {XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1}}

tcltest::test sweep-schematic-pmos {a PMOS switch ties its body to vdd} -body {
    lindex [split [sweep::schematic pmos_w3_l1_nf2] "\n"] 2
} -result {XMP a ctl b vdd sg13_lv_pmos w=3u l=1u ng=2 m=1}

tcltest::test sweep-schematic-pair {a pair schematic carries its dummies on s and the body} -body {
    lrange [split [sweep::schematic pairn_w2_l0p5_nf8_abba_d2] "\n"] 1 4
} -result {{.subckt pairn_w2_l0p5_nf8_abba_d2 ga gb da db s vss} {XMA da ga s vss sg13_lv_nmos w=2u l=0.5u ng=8 m=1} {XMB db gb s vss sg13_lv_nmos w=2u l=0.5u ng=8 m=1} {XMD s vss s vss sg13_lv_nmos w=1u l=0.5u ng=4 m=1}}

tcltest::test sweep-schematic-pair-bare {a pair without dummies has two devices} -body {
    llength [lsearch -all [split [sweep::schematic pairp_w0p6_l0p2_nf2_ab_d0] "\n"] X*]
} -result 2

tcltest::test sweep-schematic-ring {an n-well ring adds vdd to the ports of an NMOS switch} -body {
    lindex [split [sweep::schematic ringn_w0p3_nmos_w1_l0p13_nf1] "\n"] 1
} -result {.subckt ringn_w0p3_nmos_w1_l0p13_nf1 a b ctl vss vdd}

tcltest::test sweep-script-ring {a ring name draws the switch, then the ring around it} -body {
    split [sweep::script ringp_w1_tgate_w2_l0p13_nf2] "\n"
} -result {{betra::switch -kind tgate -w 2 -l 0.13 -nf 2 -name tgate_w2_l0p13_nf2} {betra::guardring -cell tgate_w2_l0p13_nf2 -tap psub -width 1 -name ringp_w1_tgate_w2_l0p13_nf2}}

tcltest::test sweep-script-cap-ring {a centroid array with a ring gives both flags} -body {
    sweep::script cap_u20f_w3p6_a1b4c4_c_d
} -result {betra::caparray -unit 20f -groups {A 1 B 4 C 4} -centroid -dummyring -name cap_u20f_w3p6_a1b4c4_c_d}

tcltest::test sweep-schematic-cap-ring {a ring adds the port dummy and no device} -body {
    sweep::schematic cap_u20f_w3p6_a1b4c4_c_d
} -result {* cap_u20f_w3p6_a1b4c4_c_d: generated by tools/sweep.tcl from its name
.subckt cap_u20f_w3p6_a1b4c4_c_d A B C bottom dummy
* The dummies have both plates on dummy, so they are shorted and carry no device.
XA A bottom cap_cmim w=3.6u l=3.6u m=1
XB B bottom cap_cmim w=3.6u l=3.6u m=4
XC C bottom cap_cmim w=3.6u l=3.6u m=4
.ends
}

tcltest::test sweep-script-cap-row {one group in one row gives the rows alone} -body {
    sweep::script cap_u50f_w5p72_a7_r1
} -result {betra::caparray -unit 50f -groups {A 7} -rows 1 -name cap_u50f_w5p72_a7_r1}

tcltest::test sweep-schematic-cap-row {an array without a ring has no port dummy} -body {
    sweep::schematic cap_u50f_w5p72_a7_r1
} -result {* cap_u50f_w5p72_a7_r1: generated by tools/sweep.tcl from its name
.subckt cap_u50f_w5p72_a7_r1 A bottom
XA A bottom cap_cmim w=5.72u l=5.72u m=7
.ends
}

tcltest::cleanupTests
