# ---------------------------------------------------------------------------
# leakage.test  Parsing and worst pick of tools/leakage.tcl
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools leakage.tcl]

proc case {name} {
    set channel [open [file join $::here cases leakage_$name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

proc figures {name} {
    leakage::parse [case $name] $leakage::figures
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

tcltest::test leakage-parse-good {every figure is read as printed} -body {
    set values [figures good]
    list [dict get $values ioff_n_na_um] [dict get $values ioff_p_na_um] \
         [dict get $values id_n_100mv_a] [dict get $values id_n_200mv_a]
} -result {2.637511e-02 4.631309e-02 3.898445e-09 6.150981e-08}

tcltest::test leakage-parse-garbled {a value of 1.5x fails} -body {
    figures garbled
} -returnCodes error -result {ioff_p_na_um = 1.5x is not a finite number}

tcltest::test leakage-parse-missing {a missing value fails} -body {
    figures missing
} -returnCodes error -result {no value for ioff_p_na_um}

tcltest::test leakage-parse-nan {a NaN fails} -body {
    figures nan
} -returnCodes error -result {ioff_n_na_um = nan is not a finite number}

tcltest::test leakage-parse-inf {an overflowing value fails} -body {
    leakage::parse "ioff_n_na_um = 1e999" ioff_n_na_um
} -returnCodes error -result {ioff_n_na_um = 1e999 is not a finite number}

tcltest::test leakage-parse-twice {a figure printed twice fails} -body {
    leakage::parse "ioff_n_na_um = 1.0\nioff_n_na_um = 2.0" ioff_n_na_um
} -returnCodes error -result {ioff_n_na_um is printed twice}

# ---------------------------------------------------------------------------
# Worst condition
# ---------------------------------------------------------------------------

tcltest::test leakage-worst-cold-first {the larger PMOS figure wins, cool run first} -body {
    leakage::worst [dict create tt_27 [figures good] ff_85 [figures hot]] \
        ioff_p_na_um
} -result ff_85

tcltest::test leakage-worst-hot-first {the larger PMOS figure wins, hot run first} -body {
    leakage::worst [dict create ff_85 [figures hot] tt_27 [figures good]] \
        ioff_p_na_um
} -result ff_85

tcltest::test leakage-worst-empty {no runs fails} -body {
    leakage::worst {} ioff_p_na_um
} -returnCodes error -result {no runs to compare}

# ---------------------------------------------------------------------------
# Subthreshold cross-check
# ---------------------------------------------------------------------------

# One decade per 100 mV gives 100 mV/dec and a tenth of the lower current.
tcltest::test leakage-fit-decade {extrapolation by hand} -body {
    lassign [leakage::extrapolate 1e-9 1e-8] id_zero slope_mv
    list [format %.3g $id_zero] [format %.1f $slope_mv]
} -result {1e-10 100.0}

tcltest::test leakage-fit-flat {a sweep that does not rise fails} -body {
    leakage::extrapolate 1e-8 1e-9
} -returnCodes error -match glob -result {sweep currents *do not rise*}

tcltest::test leakage-agree-near {a ratio of 1.9 agrees within 2} -body {
    leakage::agree 1.9e-2 1e-2 2
} -result 1

tcltest::test leakage-agree-just-past {a ratio of 2.1 does not agree within 2} -body {
    leakage::agree 2.1e-2 1e-2 2
} -result 0

tcltest::test leakage-agree-unit {a factor of 1000 does not agree} -body {
    leakage::agree 2.6e-2 2.6e-5 2
} -result 0

tcltest::test leakage-agree-zero {a zero figure does not agree} -body {
    leakage::agree 0 2.6e-2 2
} -result 0

# Exit status follows the failures, so make test can count them.
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
