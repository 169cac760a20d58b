# ---------------------------------------------------------------------------
# copies.tcl  Patched project copies and layout-check runs for tests
# ---------------------------------------------------------------------------

# Sourced by tests/guard.test and tests/dummies.test from the project root,
# after they set ::work, the folder of their copies.

set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# A copy of the library and the cell scripts in WORK/NAME, with PATCH
# applied where given. Returns the copy's folder.
proc variant {name {patch ""}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    file copy betra cells design [file join $folder]
    if {$patch ne ""} {
        exec patch -p1 --batch --forward --quiet -d $folder -i [file join [pwd] $patch]
    }
    return $folder
}

# Build CELL in FOLDER, from SCRIPT where given. Returns its GDS.
proc build {folder cell {script ""}} {
    set here [pwd]
    cd $folder
    set scripted [expr {$script eq "" ? {} : [list CELL_SCRIPT=$script]}]
    set failed [catch {
        exec env CELL=$cell {*}$scripted GDS_DIR=gds magic -dnull -noconsole -rcfile $::magicrc \
            betra/build.tcl 2>@1
    } message]
    cd $here
    if {$failed && ![file exists [file join $folder gds $cell.gds]]} {
        error "build of $cell in $folder failed: $message"
    }
    return [file join $folder gds $cell.gds]
}

# A cell script of one line in the cells folder of FOLDER.
proc script {folder cell line} {
    set channel [open [file join $folder cells $cell.tcl] w]
    puts $channel $line
    close $channel
}

# Run check WHAT of tools/check_layout.tcl on CELL of LAYOUT. Returns
# {status lines}, the lines being those that start with PASS or FAIL. With
# KEEP the lines are also written beside the layout, as CELL.check.txt, for
# the GDS cross-checks.
proc run_check {what layout cell {tech kit} {keep 0}} {
    set magic [expr {$tech eq "kit" ? [list magic -dnull -noconsole -rcfile $::magicrc]
                     : [list magic -dnull -noconsole -norcfile -T tests/cases/nokit.tech]}]
    set status [catch {
        exec env CHECK=$what LAYOUT=$layout CELL=$cell {*}$magic tools/check_layout.tcl 2>@1
    } output]
    set lines [lsearch -all -inline -regexp [split $output "\n"] {^(PASS|FAIL) }]
    if {$keep} {
        set channel [open [file join [file dirname $layout] $cell.check.txt] w]
        puts $channel [join $lines "\n"]
        close $channel
    }
    return [list $status $lines]
}

proc verdicts {lines} {
    return [lmap line $lines {regsub {:.*} $line ""}]
}
