# ---------------------------------------------------------------------------
# guard.test  Guard-ring check on the showcase and its planted copies
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join build test guard]
source [file join tests copies.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc check {layout cell {tech kit} {keep 0}} {
    run_check guard $layout $cell $tech $keep
}

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

file delete -force $work
set clean [build [variant clean] inv_guarded]
set bare [build [file join $work clean] inv_a1]
set channel [open [file join $work clean cells ring_wide.tcl] w]
puts $channel "betra::switch -kind tgate -w 2 -nf 2 -name ring_wide_core"
puts $channel "betra::guardring -cell ring_wide_core -tap psub -width 1 -name ring_wide"
close $channel
set channel [open [file join $work clean cells ring_nwell.tcl] w]
puts $channel "betra::switch -kind nmos -w 1 -name ring_nwell_core"
puts $channel "betra::guardring -cell ring_nwell_core -tap nwell -name ring_nwell"
close $channel
set wide [build [file join $work clean] ring_wide]
set nwell [build [file join $work clean] ring_nwell]
set cut [build [variant cut tests/faults/guard_cut_showcase.patch] inv_guarded]
set uncontacted [build [variant contacts tests/faults/guard_contacts_showcase.patch] inv_guarded]

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

tcltest::test guard-clean {the showcase ring is closed and contacted on all four sides} -body {
    lassign [check $clean inv_guarded kit 1] status lines
    list $status [verdicts $lines]
} -result {0 {{PASS guard ring closed} {PASS guard ring contacts}}}

tcltest::test guard-clean-counts {every side of the showcase ring carries contacts} -body {
    lassign [check $clean inv_guarded] status lines
    regexp {bottom (\d+), top (\d+), left (\d+), right (\d+)} [lindex $lines 1] -> bottom top left right
    expr {$bottom > 0 && $top > 0 && $left > 0 && $right > 0}
} -result 1

tcltest::test guard-wide {a ring of 1 um, several contacts wide, passes} -body {
    lassign [check $wide ring_wide] status lines
    list $status [verdicts $lines]
} -result {0 {{PASS guard ring closed} {PASS guard ring contacts}}}

tcltest::test guard-nwell {an n-well ring is no psub ring} -body {
    lassign [check $nwell ring_nwell] status lines
    list $status [lindex [verdicts $lines] 0]
} -result {1 {FAIL guard ring open}}

tcltest::test guard-cut {the planted copy without its right side fails as open} -body {
    lassign [check $cut inv_guarded kit 1] status lines
    list $status [lindex [verdicts $lines] 0]
} -result {1 {FAIL guard ring open}}

tcltest::test guard-contacts {the planted copy without contacts on one side fails} -body {
    lassign [check $uncontacted inv_guarded kit 1] status lines
    list $status [verdicts $lines] [string match "*no contact on the right side*" [lindex $lines 1]]
} -result {1 {{PASS guard ring closed} {FAIL guard ring contacts}} 1}

tcltest::test guard-no-ring {a cell without a ring fails as open} -body {
    lassign [check $bare inv_a1] status lines
    list $status [lindex [verdicts $lines] 0]
} -result {1 {FAIL guard ring open}}

tcltest::test guard-missing-layout {a missing layout fails} -body {
    lassign [check [file join $work none.gds] inv_guarded] status lines
    list $status [string match "*does not exist*" $lines]
} -result {1 1}

tcltest::test guard-missing-cell {a cell that the layout does not hold fails} -body {
    lassign [check $clean no_such_cell] status lines
    list $status [string match "*no_such_cell is not in*" $lines]
} -result {1 1}

tcltest::test guard-garbled-layout {a file that is no GDS fails} -body {
    lassign [check [file join $root tests cases garbled.pins] inv_guarded] status lines
    list $status [lindex [verdicts $lines] 0]
} -result {1 {FAIL check_layout}}

tcltest::test guard-unreadable-layer {a tech without the tap layers fails} -body {
    lassign [check $clean inv_guarded nokit] status lines
    list $status [string match "*layer psubdiff is not in tech nokit*" $lines]
} -result {1 1}

tcltest::test guard-check-unknown {an unknown check fails} -body {
    set status [catch {
        exec env CHECK=rings LAYOUT=$clean CELL=inv_guarded magic -dnull -noconsole \
            -rcfile $magicrc tools/check_layout.tcl 2>@1
    } output]
    list $status [string match "*CHECK=rings is not a check*" $output]
} -result {1 1}

tcltest::cleanupTests
exit 0
