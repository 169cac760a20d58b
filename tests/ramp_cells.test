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
set core [build $clean ramp_core design/ramp/ramp_core.tcl]
set cut [build [variant cut tests/faults/guard_cut_core.patch] ramp_core design/ramp/ramp_core.tcl]
set unblocked [build [variant extblock tests/faults/extblock_core.patch] ramp_core design/ramp/ramp_core.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# The lengths in um of the rppd devices that Magic extracts from CELL of
# LAYOUT, shortest first. Magic's GDS reader, like the kit's LVS, takes a
# poly body for an rppd only under EXTBlock (layer 111/0). The generated
# rppd cells are flattened on reading into the cell that holds them, where
# the EXTBlock lies, as signoff flattens the layout for LVS.
proc rppd_lengths {layout cell} {
    set folder [file join $::work extract [file tail [file dirname [file dirname $layout]]]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder extract.tcl] w]
    puts $channel "gds flatglob rppd_*"
    puts $channel "gds read [file normalize $layout]"
    puts $channel "load $cell"
    puts $channel "extract no all"
    puts $channel "extract all"
    puts $channel "ext2spice lvs"
    puts $channel "ext2spice hierarchy off"
    puts $channel "ext2spice -o $cell.spice"
    puts $channel "quit -noprompt"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $::magicrc extract.tcl 2>@1} message]
    cd $here
    set netlist [file join $folder $cell.spice]
    if {$failed || ![file exists $netlist]} {
        error "extraction of $cell from $layout failed: $message"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set lengths {}
    foreach {line length} [regexp -all -inline -line {^\S+ .* rppd .*\ml=([0-9.]+)u.*$} $text] {
        lappend lengths [format %.3f $length]
    }
    return [lsort -real $lengths]
}

# The lengths in um of the rppd devices of .subckt ramp_core in the
# schematic, shortest first.
proc schematic_rppd {} {
    set channel [open [file join design ramp ramp.spice]]
    set text [read $channel]
    close $channel
    regexp {(?w)^\.subckt ramp_core .*?^\.ends} $text core
    set lengths {}
    foreach {line length} [regexp -all -inline -line {^X\S+ .* rppd .*\ml=([0-9.]+)u.*$} $core] {
        lappend lengths [format %.3f $length]
    }
    return [lsort -real $lengths]
}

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

# ---------------------------------------------------------------------------
# ramp_core
# ---------------------------------------------------------------------------

tcltest::test cells-core-guard {ramp_core lies inside a closed psub ring contacted on all sides} -body {
    lassign [run_check guard $core ramp_core] status lines
    list $status [verdicts $lines]
} -result {0 {{PASS guard ring closed} {PASS guard ring contacts}}}

tcltest::test cells-core-guard-cut {the planted copy without the right side of the ring fails as open} -body {
    lassign [run_check guard $cut ramp_core] status lines
    list $status [lindex [verdicts $lines] 0]
} -result {1 {FAIL guard ring open}}

tcltest::test cells-core-rppd {each rppd of ramp_core extracts from the GDS under its EXTBlock} -body {
    rppd_lengths $core ramp_core
} -result [schematic_rppd]

tcltest::test cells-core-rppd-unblocked {without EXTBlock no rppd extracts from the planted copy} -body {
    rppd_lengths $unblocked ramp_core
} -result {}

tcltest::test cells-missing-layout {a layout that does not exist fails} -body {
    lassign [run_check wells [file join $work none.gds] ramp_boot] status lines
    list $status [verdicts $lines]
} -result {1 {{FAIL check_layout}}}

tcltest::cleanupTests
