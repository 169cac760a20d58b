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

tcltest::test sweep-names-project {the project's sweep holds 60 cells} -body {
    llength [sweep::names [case_text ../../signoff/sweep.toml]]
} -result 60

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

tcltest::cleanupTests
