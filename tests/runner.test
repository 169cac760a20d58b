# ---------------------------------------------------------------------------
# runner.test  Reading and judging of suite output by run.tcl
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

source [file join tests run.tcl]

proc case_text {name} {
    set channel [open [file join tests cases runner $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# tcltest output
# ---------------------------------------------------------------------------

tcltest::test runner-tcltest-one-fail {a pass and a failure are both read} -body {
    testrun::tcltest_cases [case_text one_fail.txt]
} -result {{alpha pass} {beta fail}}

tcltest::test runner-tcltest-no-summary {output without a summary is an error} -body {
    catch {testrun::tcltest_cases [case_text no_summary.txt]} message
    set message
} -result {no tcltest summary}

tcltest::test runner-tcltest-short-count {a summary counting more cases than printed is an error} -body {
    catch {testrun::tcltest_cases [case_text short_count.txt]}
} -result 1

tcltest::test runner-tcltest-skip-fails {a skipped case counts as failed} -body {
    testrun::tcltest_cases [case_text skipped.txt]
} -result {{alpha pass} {beta fail}}

tcltest::test runner-tcltest-empty {empty output is an error} -body {
    catch {testrun::tcltest_cases ""}
} -result 1

# ---------------------------------------------------------------------------
# Cross-check output
# ---------------------------------------------------------------------------

tcltest::test runner-xcheck-read {passes and failures of a closed run} -body {
    testrun::xcheck_cases [case_text xcheck_ok.txt]
} -result {{gamma pass} {delta fail}}

tcltest::test runner-xcheck-open {a run without its closing line is an error} -body {
    catch {testrun::xcheck_cases [case_text xcheck_open.txt]} message
    set message
} -result {no closing line}

tcltest::test runner-xcheck-count {a closing count that disagrees is an error} -body {
    catch {testrun::xcheck_cases [case_text xcheck_count.txt]}
} -result 1

# ---------------------------------------------------------------------------
# Judging against listed misses
# ---------------------------------------------------------------------------

tcltest::test runner-listed-rows {only tests rows with a case name are read} -body {
    testrun::listed [case_text pending.txt]
} -result beta

tcltest::test runner-judge-listed-miss {a listed failure does not fail the run} -body {
    dict get [testrun::judge {{alpha pass} {beta fail}} beta] problems
} -result {}

tcltest::test runner-judge-unlisted {an unlisted failure fails the run} -body {
    llength [dict get [testrun::judge {{alpha pass} {beta fail}} {}] problems]
} -result 1

tcltest::test runner-judge-stale-row {a listed case that passes fails the run} -body {
    llength [dict get [testrun::judge {{alpha pass} {beta pass}} beta] problems]
} -result 1

tcltest::test runner-judge-unknown-row {a row naming no case fails the run} -body {
    llength [dict get [testrun::judge {{alpha pass}} gamma] problems]
} -result 1

tcltest::test runner-judge-twice {a case reported twice fails the run} -body {
    llength [dict get [testrun::judge {{alpha pass} {alpha pass}} {}] problems]
} -result 1

tcltest::test runner-judge-counts {passes and failures are counted} -body {
    set verdict [testrun::judge {{alpha pass} {beta fail} {gamma pass}} beta]
    list [dict get $verdict passed] [dict get $verdict failed]
} -result {2 1}

tcltest::cleanupTests
