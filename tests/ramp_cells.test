# ---------------------------------------------------------------------------
# ramp_cells.test  Layout checks of the drawn cells of ramp
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join build test ramp_cells]
source [file join tests copies.tcl]

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

file delete -force $work
set clean [variant clean]
set boot [build $clean ramp_boot design/ramp/ramp_boot.tcl]
set phase [build $clean ramp_phase design/ramp/ramp_phase.tcl]
set via4 [build [variant via4 tests/faults/mim_via4_boot.patch] ramp_boot design/ramp/ramp_boot.tcl]
set wells [build [variant wells tests/faults/wells_boot.patch] ramp_boot design/ramp/ramp_boot.tcl]

# ---------------------------------------------------------------------------
# MIM.i
# ---------------------------------------------------------------------------

tcltest::test cells-boot-mim {ramp_boot keeps every Via4 0.81 um from its MIMs} -body {
    lassign [run_check mim $boot ramp_boot] status lines
    list $status $lines
} -result {0 {{PASS mim via4: ramp_boot: no via4 within 0.810 um of a MIM, of 2 via4 in the cell}}}

tcltest::test cells-boot-via4 {the planted copy with a Via4 under a unit fails} -body {
    lassign [run_check mim $via4 ramp_boot] status lines
    list $status [verdicts $lines]
} -result {1 {{FAIL mim via4}}}

tcltest::test cells-phase-no-mim {a cell without MIM fails the MIM check} -body {
    lassign [run_check mim $phase ramp_phase] status lines
    list $status $lines
} -result {1 {{FAIL mim via4: ramp_phase: the cell holds no MIM}}}

# ---------------------------------------------------------------------------
# Well spacing
# ---------------------------------------------------------------------------

tcltest::test cells-boot-wells {the t well of ramp_boot stands 1.8 um from the vdd well} -body {
    lassign [run_check wells $boot ramp_boot] status lines
    list $status $lines
} -result {0 {{PASS well spacing: ramp_boot: 2 separate n-wells, the closest 1.800 um apart, at least 1.800 um}}}

tcltest::test cells-boot-wells-close {the planted copy with the wells 1.63 um apart fails} -body {
    lassign [run_check wells $wells ramp_boot] status lines
    list $status [verdicts $lines] [string match "*closest 1.630 um apart*" [lindex $lines 0]]
} -result {1 {{FAIL well spacing}} 1}

tcltest::test cells-phase-wells {the gates of ramp_phase share one n-well} -body {
    lassign [run_check wells $phase ramp_phase] status lines
    list $status $lines
} -result {0 {{PASS well spacing: ramp_phase: 1 n-well, no pair to space}}}

tcltest::test cells-missing-layout {a layout that does not exist fails} -body {
    lassign [run_check wells [file join $work none.gds] ramp_boot] status lines
    list $status [verdicts $lines]
} -result {1 {{FAIL check_layout}}}

tcltest::cleanupTests
