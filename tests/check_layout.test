# ---------------------------------------------------------------------------
# check_layout.test  Ring geometry of the guard-ring check, in tclsh
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

# The tool runs its main when sourced. Without CHECK it fails and exits, so
# exit is turned into an error here and its procs are left to test.
unset -nocomplain ::env(CHECK)
rename exit tcl_exit
proc exit {{status 0}} {
    return -code error "exit $status"
}
catch {source [file join tools check_layout.tcl]}

# Run the guard check on RECTS, a dict of layer to rectangles in internal
# units of 5 nm. Returns the lines that it printed.
proc guard {rects} {
    set check::failed 0
    set check::lines {}
    catch {check::guard test $rects 5}
    return $check::lines
}

proc verdicts {lines} {
    return [lmap line $lines {regsub {:.*} $line ""}]
}

# A square ring 100 units wide inside, 10 thick, one contact per side, and
# one gate in the middle. GAP cuts the right side short of the top.
proc ring {{gap 0} {contacts {bottom left right top}}} {
    set taps [list {0 0 120 10} {0 110 120 120} {0 10 10 110} [list 110 10 120 [expr {110 - $gap}]]]
    set cuts [dict create bottom {58 3 62 7} top {58 113 62 117} left {3 58 7 62} right {113 58 117 62}]
    set found {}
    foreach side $contacts {
        lappend found [dict get $cuts $side]
    }
    return [dict create psubdiff $taps psubdiffcont $found nmos {{55 55 65 65}}]
}

# ---------------------------------------------------------------------------
# Closed and open
# ---------------------------------------------------------------------------

tcltest::test layout-ring-closed {a closed ring with a contact on each side passes} -body {
    verdicts [guard [ring]]
} -result {{PASS guard ring closed} {PASS guard ring contacts}}

tcltest::test layout-ring-gap-one-unit {a gap of one unit opens the ring} -body {
    lindex [verdicts [guard [ring 1]]] 0
} -result {FAIL guard ring open}

tcltest::test layout-ring-corner {sides that meet at a corner only leave the ring open} -body {
    set rects [dict create psubdiff {{0 0 110 10} {110 10 120 120} {10 110 110 120} {0 10 10 110}} \
                   psubdiffcont {} nmos {{55 55 65 65}}]
    lindex [verdicts [guard $rects]] 0
} -result {FAIL guard ring open}

tcltest::test layout-gate-across {a gate that reaches out through the ring's gap is found} -body {
    set rects [ring]
    dict set rects psubdiff [lreplace [dict get $rects psubdiff] 3 3 {110 10 120 50} {110 70 120 110}]
    dict set rects nmos {{55 55 130 65}}
    lindex [verdicts [guard $rects]] 0
} -result {FAIL guard ring open}

tcltest::test layout-no-gate {a cell without a gate fails} -body {
    set rects [ring]
    dict set rects nmos {}
    string match "*holds no transistor*" [guard $rects]
} -result 1

tcltest::test layout-no-tap {a cell without tap fails as open} -body {
    verdicts [guard [dict create nmos {{55 55 65 65}}]]
} -result {{FAIL guard ring open} {FAIL guard ring contacts}}

# ---------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------

tcltest::test layout-contact-one-side-bare {no contact on the left side fails and names it} -body {
    set lines [guard [ring 0 {bottom right top}]]
    list [verdicts $lines] [string match "*no contact on the left side*" [lindex $lines 1]]
} -result {{{PASS guard ring closed} {FAIL guard ring contacts}} 1}

tcltest::test layout-contact-counts {each contact goes to its own side} -body {
    regexp {contacts by side: (.*)} [lindex [guard [ring]] 1] -> counts
    set counts
} -result {bottom 1, top 1, left 1, right 1}

# ---------------------------------------------------------------------------
# Largest ring
# ---------------------------------------------------------------------------

tcltest::test layout-size-order {the larger group sorts first from either order} -body {
    set small {{0 0 10 10}}
    set large {{0 0 40 40}}
    list [expr {[lindex [lsort -command check::by_size [list $small $large]] 0] eq $large}] \
         [expr {[lindex [lsort -command check::by_size [list $large $small]] 0] eq $large}]
} -result {1 1}

tcltest::test layout-nested-rings {of two closed rings the outer one is reported, either order} -body {
    set inner [dict get [ring] psubdiff]
    set outer {{-30 -30 150 -20} {-30 140 150 150} {-30 -20 -20 140} {140 -20 150 140}}
    set sizes {}
    foreach taps [list [concat $inner $outer] [concat $outer $inner]] {
        set lines [guard [dict create psubdiff $taps psubdiffcont {} nmos {{55 55 65 65}}]]
        regexp {ring of (\S+) x (\S+) um} [lindex $lines 0] -> width height
        lappend sizes $width $height
    }
    set sizes
} -result {0.900 0.900 0.900 0.900}

tcltest::test layout-groups-corner {rectangles that meet at a corner are two groups} -body {
    llength [check::groups {{0 0 10 10} {10 10 20 20}}]
} -result 2

tcltest::test layout-groups-edge {rectangles that share an edge are one group} -body {
    llength [check::groups {{0 0 10 10} {10 5 20 20}}]
} -result 1

tcltest::cleanupTests
tcl_exit 0
