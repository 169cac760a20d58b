# ---------------------------------------------------------------------------
# phase.test  Phase order and stage delay of ramp_phase
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ramp_study.tcl]
set cases [file join $here cases phase]

proc case_figures {name} {
    phase::figures [spicerun::read_file [file join $::cases $name]]
}

proc case_path {name} {
    file join $::cases $name
}

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

tcltest::test phase-figures {the six figures are read from a log} -body {
    case_figures good.txt
} -result {p1x_ns 1.418000e-01 p1a_ns 5.105000e-01 p1h_ns 9.383000e-01 p1v_ns 1.299200e+00 p2i_ns 3.748000e-01 d1_ns 8.910000e-02}

tcltest::test phase-figures-missing {a missing figure fails and is named} -body {
    case_figures missing.txt
} -returnCodes error -result {no value for p1h_ns}

tcltest::test phase-figures-failed-meas {a run whose meas failed prints no figure, which fails} -body {
    case_figures failed.txt
} -returnCodes error -result {no value for p1a_ns}

tcltest::test phase-figures-garbled {a garbled figure fails and is named} -body {
    case_figures garbled.txt
} -returnCodes error -result {p1v_ns = 1.29x9200e+00 is not a finite number}

tcltest::test phase-figures-nan {a NaN fails and is named} -body {
    case_figures nan.txt
} -returnCodes error -result {p2i_ns = nan is not a finite number}

tcltest::test phase-figures-empty {an empty log fails} -body {
    case_figures empty.txt
} -returnCodes error -result {the log is empty}

# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

tcltest::test phase-margins {the order margins and the delay of p2i} -body {
    rounded [dict values [phase::margins [case_figures good.txt]]]
} -result {0.3687 0.4278 0.3609 0.3748}

tcltest::test phase-just-inside {a margin of +0.001 ns passes} -body {
    phase::broken [dict create tt [case_figures just_inside.txt]]
} -result {}

tcltest::test phase-just-past {a margin of -0.001 ns fails} -body {
    set found [phase::broken [dict create tt [case_figures just_past.txt]]]
    list [llength $found] [lrange [lindex $found 0] 0 1] [format %.4f [lindex $found 0 2]]
} -result {1 {tt p1a-p1x} -0.0010}

tcltest::test phase-p2i-zero {a p2i delay of zero fails} -body {
    phase::broken [dict create ss [case_figures p2i_zero.txt]]
} -result {{ss p2i-p1v 0.000000e+00}}

tcltest::test phase-least-orders {the least margin and its condition are found in either order} -body {
    set good   [case_figures good.txt]
    set narrow [case_figures narrow_hold.txt]
    lmap results [list [dict create tt $good ss $narrow] [dict create tt $narrow ss $good]] {
        lassign [phase::least $results] value margin condition
        list [format %.3f $value] $margin $condition
    }
} -result {{0.200 p1h-p1a ss} {0.200 p1h-p1a tt}}

tcltest::test phase-least-empty {no conditions to compare fails} -body {
    phase::least {}
} -returnCodes error -result {no conditions to compare}

tcltest::test phase-table {a row per condition, the least margin and every broken order} -body {
    phase::table [dict create tt [case_figures good.txt] ss [case_figures just_past.txt]]
} -result {{  condition     p1x     p1a     p1h     p1v     p2i   p1a-p1x p1h-p1a p1v-p1h} {  tt          0.142   0.510   0.938   1.299   0.375     0.369   0.428   0.361} {  ss          0.142   0.141   0.938   1.299   0.375    -0.001   0.797   0.361} {  least margin -0.001 ns, p1a-p1x at ss} {  order broken: p1a-p1x is -0.001 ns at ss}}

# ---------------------------------------------------------------------------
# Load of a node
# ---------------------------------------------------------------------------

tcltest::test phase-value-suffixes {SPICE scale suffixes, with units after them} -body {
    rounded [lmap text {1f 2.5fF 0.001p 500a 3e-15 1.5FF 2m 1meg 1MEG 4k 0.3u 7} {phase::value $text}]
} -result {1e-15 2.5e-15 1e-15 5e-16 3e-15 1.5e-15 0.002 1e+06 1e+06 4000 3e-07 7}

tcltest::test phase-value-garbled {a value that is not a number fails} -body {
    phase::value 1.2x
} -returnCodes error -result {1.2x is not a number}

tcltest::test phase-load-capacitors {capacitors on the node are summed, with suffixes and continuation lines} -body {
    rounded [dict get [phase::load [case_path load.spice] chain n] capacitors]
} -result 5e-15

tcltest::test phase-load-gates {the next stage's gates are found through its subcircuit} -body {
    set load [phase::load [case_path load.spice] chain n]
    rounded [list [dict get $load nmos] [dict get $load pmos] [dict get $load gate] [dict get $load total]]
} -result {1.5e-13 3e-13 7.569e-15 1.257e-14}

tcltest::test phase-load-driver {the NMOS that drives the node, with its size} -body {
    rounded [phase::driver [phase::load [case_path load.spice] chain n] nmos]
} -result {3e-07 5e-07 1}

tcltest::test phase-load-extracted {a flat extracted cell: capacitors and gates on d1, its driver on either terminal} -body {
    set load [phase::load [case_path extracted.spice] ramp_phase d1]
    rounded [list [dict get $load capacitors] [dict get $load total] \
        {*}[phase::driver $load nmos] {*}[phase::driver $load pmos]]
} -result {9.6e-16 8.529e-15 3e-07 5e-07 1 6e-07 5e-07 1}

tcltest::test phase-load-schematic {d1 of the schematic has no capacitors, and the gates of XD2} -body {
    set load [phase::load [file join $ramp_study::root $ramp_study::netlist] ramp_phase d1]
    rounded [list [dict get $load capacitors] [dict get $load nmos] [dict get $load pmos] \
        {*}[phase::driver $load nmos]]
} -result {0 1.5e-13 3e-13 3e-07 5e-07 1}

tcltest::test phase-load-missing-node {a node that no line of the cell names fails} -body {
    phase::load [case_path load.spice] chain d1
} -returnCodes error -result {chain has no node d1}

tcltest::test phase-load-missing-cell {a cell that the netlist lacks fails} -body {
    phase::load [case_path load.spice] ramp_phase d1
} -returnCodes error -result {the netlist has no .subckt ramp_phase ... .ends}

tcltest::test phase-load-missing-file {a netlist that cannot be read fails} -body {
    phase::load [case_path nosuch.spice] ramp_phase d1
} -returnCodes error -match glob -result {*nosuch.spice cannot be read}

tcltest::test phase-load-garbled {a capacitor value that is not a number fails} -body {
    phase::load [case_path garbled_cap.spice] cell a
} -returnCodes error -result {capacitor C1 has the value 1.2x}

tcltest::test phase-load-split {a node split by a resistor fails} -body {
    phase::load [case_path split.spice] cell a
} -returnCodes error -result {resistor R1 splits a, and only lumped capacitance is read}

tcltest::test phase-load-foreign {a kit device on the node other than a MOS fails} -body {
    phase::load [case_path foreign.spice] cell a
} -returnCodes error -result {XR on a is a rppd, whose load is not modelled}

tcltest::test phase-driver-two {a node with two NMOS drivers fails} -body {
    phase::driver {drivers {{nmos 1e-6 1e-7 1} {nmos 1e-6 1e-7 1}}} nmos
} -returnCodes error -result {the node is driven by 2 NMOS devices, not one}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

# By hand: 7.569 fF through 0.6 V at 67.51 uA is 67.27 ps
tcltest::test phase-hand {C * VDD/2 / I} -body {
    format %.4g [expr {[phase::hand 7.569e-15 1.2 67.51e-6] * 1e12}]
} -result 67.27

tcltest::test phase-hand-current {a current of zero fails} -body {
    phase::hand 7.569e-15 1.2 0
} -returnCodes error -result {current = 0 is not a positive number}

tcltest::test phase-agrees-band {ratios of 0.5 and 1.25 pass, just outside them fail} -body {
    lmap hand {0.49 0.5 1.25 1.26} {lindex [phase::agrees $hand 1.0] 1}
} -result {0 1 1 0}

tcltest::test phase-device-deck {the device deck holds the driver at its size} -body {
    set lines [split [phase::device_deck nmos 3e-7 5e-7 1] \n]
    list [lindex $lines 0] [lsearch -inline $lines XM*] [lsearch -inline $lines print*]
} -result {{* phase_device: saturation current of the NMOS of a delay stage} {XM d g 0 0 sg13_lv_nmos w=0.3u l=0.5u m=1} {print idsat_a}}

# Runs as phase_runs returns them, with the figures of a case at tt and
# the load and current of the schematic's d1
proc report_case {name {current 67.51e-6}} {
    set load [dict create capacitors 0.0 nmos 1.5e-13 pmos 3e-13 gate 7.569e-15 total 7.569e-15]
    ramp_study::phase_report [dict create results [dict create tt [case_figures $name]] \
        load $load driver {3e-7 5e-7 1} current $current seconds 1.0]
}

tcltest::test phase-report-good {a report of good figures passes} -body {
    report_case good.txt
} -result 1 -match glob -output {*least margin 0.361 ns, p1v-p1h at tt*ratio*0.755, inside*}

tcltest::test phase-report-broken {a report with a broken order fails} -body {
    report_case just_past.txt
} -result 0 -match glob -output {*order broken: p1a-p1x is -0.001 ns at tt*inside*}

tcltest::test phase-report-hand {a report whose hand figure lies outside the band fails} -body {
    report_case good.txt 20e-6
} -result 0 -match glob -output {*ratio*outside 0.5 to 1.25*}

tcltest::test phase-report-no-tt {a report without the run at tt fails} -body {
    ramp_study::phase_report [dict create results [dict create ss [case_figures good.txt]]]
} -returnCodes error -result {the hand check needs the run at tt} -match glob -output *

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

# The study itself at tt, in a run folder of its own, about 13 s
tcltest::test phase-study-tt {the schematic keeps the phase order at tt and its hand check lies within its band} -setup {
    set saved $ramp_study::build
    set ramp_study::build build/test/ramp_study
} -body {
    ramp_study::phase_report [ramp_study::phase_runs \
        [file join $ramp_study::root $ramp_study::netlist] tt]
} -cleanup {
    set ramp_study::build $saved
} -result 1 -match glob -output {*least margin*ratio*inside 0.5 to 1.25*}

tcltest::cleanupTests
