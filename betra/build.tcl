# ---------------------------------------------------------------------------
# build.tcl  Batch build of one Betra cell in Magic
# ---------------------------------------------------------------------------

# Run from the project root as
#   CELL=inv_a1 magic -dnull -noconsole -rcfile MAGICRC betra/build.tcl
# It draws cells/$CELL.tcl, or the script that CELL_SCRIPT names, and writes
# $CELL.gds into build/gds, or into the folder that GDS_DIR names. Generated
# device cells go to a folder of each cell's own under build/mag, so builds
# can run in parallel.

proc build_fail {message} {
    puts stderr "build: $message"
    exit 1
}

if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
    build_fail "CELL is not set"
}
set cell $::env(CELL)
set script [file join cells $cell.tcl]
if {[info exists ::env(CELL_SCRIPT)]} {
    set script $::env(CELL_SCRIPT)
}
set gds [file join build gds]
if {[info exists ::env(GDS_DIR)]} {
    set gds $::env(GDS_DIR)
}
if {![file exists $script]} {
    build_fail "$script does not exist"
}

random seed 1
if {[catch {
    source [file join betra betra.tcl]
    betra::celldir [file join build mag $cell]
    set made [source $script]
    if {[dict get $made name] ne $cell} {
        error "$script made [dict get $made name], not $cell"
    }
    load $cell
    select top cell
    file mkdir $gds
    gds write [file join $gds $cell.gds]
    save [file join build mag $cell $cell]
} message]} {
    build_fail $message
}
puts "build: $cell [dict get $made bbox]"
exit 0
