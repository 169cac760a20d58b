# ---------------------------------------------------------------------------
# dummies.test  Dummy-ring check on capacitor arrays and planted copies
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join build test dummies]
source [file join tests copies.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc check {layout cell {tech kit} {keep 0}} {
    run_check dummies $layout $cell $tech $keep
}

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

file delete -force $work
set clean [variant clean]
script $clean caparray_block \
    "betra::caparray -unit 50f -groups {A 4 B 4} -dummyring -name caparray_block"
script $clean caparray_noring \
    "betra::caparray -unit 50f -groups {A 6 B 4} -centroid -name caparray_noring"
set showcase [build $clean caparray_ca30cb20]
set small [build $clean caparray_a1b4c4]
set block [build $clean caparray_block]
set noring [build $clean caparray_noring]
set missing [build [variant missing tests/faults/dummies_missing.patch] caparray_ca30cb20]
set untied [build [variant untied tests/faults/dummies_untied.patch] caparray_ca30cb20]

# The cell without MIM is built apart, so that the gds folders above hold
# capacitor arrays alone.
set inverter [build [variant plain] inv_a1]

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

tcltest::test dummies-showcase {the 5 x 10 showcase has a complete ring of tied dummies} -body {
    lassign [check $showcase caparray_ca30cb20 kit 1] status lines
    list $status [verdicts $lines]
} -result {0 {{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}}}

tcltest::test dummies-showcase-counts {the showcase ring holds 34 dummies around 50 active units} -body {
    lassign [check $showcase caparray_ca30cb20] status lines
    list [string match "*array 1 of 1: 50 active units, 34 dummies around them,*" [lindex $lines 0]] \
        [string match "*array 1 of 1: 34 dummies, each shorted, all on one net" [lindex $lines 1]]
} -result {1 1}

tcltest::test dummies-three-groups {the 3 x 3 showcase of three groups has a complete tied ring} -body {
    lassign [check $small caparray_a1b4c4 kit 1] status lines
    list $status [verdicts $lines]
} -result {0 {{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}}}

tcltest::test dummies-block {an array of two blocks with a ring passes} -body {
    lassign [check $block caparray_block kit 1] status lines
    list $status [verdicts $lines]
} -result {0 {{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}}}

tcltest::test dummies-no-ring {an array without a ring fails} -body {
    lassign [check $noring caparray_noring kit 1] status lines
    list $status [verdicts $lines]
} -result {1 {{FAIL dummy ring complete} {FAIL dummy ring tied} {PASS mim via4}}}

tcltest::test dummies-missing {the planted copy without one dummy fails as incomplete} -body {
    lassign [check $missing caparray_ca30cb20 kit 1] status lines
    list $status [verdicts $lines] \
        [string match "*2 of 50 active units lack a neighbour, the first at (0.000, 0.000) um on its\
                       lower side" [lindex $lines 0]]
} -result {1 {{FAIL dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} 1}

tcltest::test dummies-untied {the planted copy with one dummy's via5 left out fails as untied} -body {
    lassign [check $untied caparray_ca30cb20 kit 1] status lines
    list $status [verdicts $lines] [string match "*1 of 34 units around it untied,*" [lindex $lines 1]]
} -result {1 {{PASS dummy ring complete} {FAIL dummy ring tied} {PASS mim via4}} 1}

tcltest::test dummies-no-mim {a cell without MIM fails} -body {
    lassign [check $inverter inv_a1] status lines
    list $status $lines
} -result {1 {{FAIL dummy ring: inv_a1 holds no MIM capacitor}}}

tcltest::test dummies-missing-layout {a missing layout fails} -body {
    lassign [check [file join $work none.gds] caparray_ca30cb20] status lines
    list $status [string match "*does not exist*" $lines]
} -result {1 1}

tcltest::test dummies-missing-cell {a cell that the layout does not hold fails} -body {
    lassign [check $showcase no_such_cell] status lines
    list $status [string match "*no_such_cell is not in*" $lines]
} -result {1 1}

tcltest::test dummies-garbled-layout {a file that is no GDS fails} -body {
    lassign [check [file join $root tests cases garbled.pins] caparray_ca30cb20] status lines
    list $status [lindex [verdicts $lines] 0]
} -result {1 {FAIL check_layout}}

tcltest::test dummies-unreadable-layer {a tech without the MIM layers fails} -body {
    lassign [check $showcase caparray_ca30cb20 nokit] status lines
    list $status [string match "*layer mimcap is not in tech nokit*" $lines]
} -result {1 1}

tcltest::test dummies-check-unknown {an unknown check fails} -body {
    lassign [run_check ring $showcase caparray_ca30cb20] status lines
    list $status [string match "*CHECK=ring is not a check*" $lines]
} -result {1 1}

tcltest::cleanupTests
exit 0
