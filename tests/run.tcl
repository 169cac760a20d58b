# ---------------------------------------------------------------------------
# run.tcl  Runs every test suite and tallies the cases
# ---------------------------------------------------------------------------

# Run from the project root with tclsh. The last line is "N passed, N failed".
# A failed case listed as tests:CASE in signoff/pending is a listed miss and
# does not fail the run. An unlisted failure, a listed case that passes, a
# listed case that does not exist, or a suite that cannot be read does.

namespace eval testrun {
    variable suites {
        tests/betra_test.tcl      magic
        tests/nokit_test.tcl      nokit
        tests/runner.test         tclsh
        tests/sweep.test          tclsh
        tests/leakage.test        tclsh
        tests/ramp_study.test     tclsh
        tests/stress.test         tclsh
        tests/phase.test          tclsh
        tests/check_layout.test   tclsh
        tests/guard.test          tclsh
        tests/dummies.test        tclsh
        tests/ramp_cells.test     tclsh
        tests/gate_bench.test     tclsh
        tests/xcheck/pins.py      python
        tests/xcheck/guard.py     python
        tests/xcheck/caparray.py  python
    }
}

# ---------------------------------------------------------------------------
# Reading suite output
# ---------------------------------------------------------------------------

# Cases of a tcltest run as a list of {name status}. A run without its
# summary, or whose summary disagrees with the cases printed, is an error.
proc testrun::tcltest_cases {text} {
    set cases {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend cases [list $name pass]
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend cases [list $name fail]
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend cases [list $name fail]
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $text -> total passed skipped failed]} {
        error "no tcltest summary"
    }
    set counted [llength $cases]
    set good [llength [lsearch -all -index 1 $cases pass]]
    if {$counted != $total || $good != $passed || $counted - $good != $skipped + $failed} {
        error "summary of $total cases disagrees with the $counted printed"
    }
    return $cases
}

# Cases of a cross-check script: "PASS name" and "FAIL name: why", closed by
# "cases: N". A run that does not close, or closes on another count, is an
# error.
proc testrun::xcheck_cases {text} {
    set cases {}
    set closed ""
    foreach line [split $text "\n"] {
        if {[regexp {^PASS (\S+)$} $line -> name]} {
            lappend cases [list $name pass]
        } elseif {[regexp {^FAIL (\S+?):? } $line -> name] || [regexp {^FAIL (\S+)$} $line -> name]} {
            lappend cases [list $name fail]
        } elseif {[regexp {^cases: (\d+)$} $line -> count]} {
            set closed $count
        }
    }
    if {$closed eq ""} {
        error "no closing line"
    }
    if {$closed != [llength $cases]} {
        error "closing count $closed disagrees with the [llength $cases] printed"
    }
    return $cases
}

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

# Case names of the tests:CASE rows of a pending list's text.
proc testrun::listed {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp {^tests:(\S+)\s+\S} $line -> name] && $name ne "*"} {
            lappend names $name
        }
    }
    return $names
}

# Judge the cases against the listed misses. Returns a dict of passed,
# failed, and problems that fail the run.
proc testrun::judge {cases listed} {
    set passed 0
    set failed 0
    set problems {}
    set seen {}
    foreach case $cases {
        lassign $case name status
        if {$name in $seen} {
            lappend problems "case $name is reported twice"
        }
        lappend seen $name
        if {$status eq "pass"} {
            incr passed
            if {$name in $listed} {
                lappend problems "case $name passes: remove the row tests:$name"
            }
        } else {
            incr failed
            if {$name ni $listed} {
                lappend problems "case $name failed and is not listed in signoff/pending"
            }
        }
    }
    foreach name $listed {
        if {$name ni $seen} {
            lappend problems "row tests:$name names no case"
        }
    }
    return [dict create passed $passed failed $failed problems $problems]
}

# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

proc testrun::command {path kind} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    return [dict get [list \
        magic  [list magic -dnull -noconsole -rcfile $kit $path] \
        nokit  [list magic -dnull -noconsole -norcfile -T tests/cases/nokit.tech $path] \
        tclsh  [list tclsh $path] \
        python [list $python $path]] $kind]
}

proc testrun::main {} {
    variable suites
    set cases {}
    set problems {}

    foreach {path kind} $suites {
        puts "---- $path"
        if {![file exists $path]} {
            lappend problems "suite $path does not exist"
            lappend cases [list [file tail $path] fail]
            continue
        }
        # The exit status is not used: the printed cases and their summary
        # decide, and a suite that stops early has no summary.
        catch {exec {*}[command $path $kind] 2>@1} output
        set found {}
        if {[catch {
            set found [expr {$kind eq "python" ? [xcheck_cases $output] : [tcltest_cases $output]}]
        } why]} {
            puts $output
            lappend problems "suite $path: $why"
            lappend found [list [file tail $path] fail]
        }
        foreach case $found {
            lassign $case name status
            if {$status ne "pass"} {
                puts "FAIL $name"
            }
        }
        lappend cases {*}$found
    }

    set pending signoff/pending
    set listed {}
    if {[file exists $pending]} {
        set channel [open $pending]
        set listed [listed [read $channel]]
        close $channel
    }
    set verdict [judge $cases $listed]
    foreach line [concat $problems [dict get $verdict problems]] {
        puts "problem: $line"
    }
    foreach name $listed {
        puts "listed miss: tests:$name"
    }
    puts "[dict get $verdict passed] passed, [dict get $verdict failed] failed"
    if {[llength $problems] > 0 || [llength [dict get $verdict problems]] > 0} {
        exit 1
    }
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    testrun::main
}
