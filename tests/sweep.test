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

tcltest::test sweep-names-project {the project's sweep holds 48 cells} -body {
    llength [sweep::names [case_text ../../signoff/sweep.toml]]
} -result 48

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

tcltest::cleanupTests
