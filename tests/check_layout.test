# ---------------------------------------------------------------------------
# check_layout.test  Geometry of the layout checks, in tclsh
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

# ---------------------------------------------------------------------------
# Saved cells
# ---------------------------------------------------------------------------

tcltest::test layout-mag-lambda {a cell saved in lambda reads in nm} -body {
    check::mag_rects "magic\ntech ihp-sg13g2\n<< metal5 >>\nrect -3 0 3 4\n<< end >>\n" 10
} -result {metal5 {{-30 0 30 40}}}

tcltest::test layout-mag-half-lambda {a cell saved with magscale 1 2 reads in nm} -body {
    check::mag_rects "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal5 >>\nrect -3 0 3 4\n<< end >>\n" 10
} -result {metal5 {{-15 0 15 20}}}

tcltest::test layout-mag-triangle {non-Manhattan paint fails} -body {
    check::mag_rects "magic\n<< metal5 >>\ntri 0 0 4 4 se\n<< end >>\n" 10
} -returnCodes error -match glob -result {*non-Manhattan*}

# ---------------------------------------------------------------------------
# Dummy ring
# ---------------------------------------------------------------------------

# Run the dummy-ring checks on RECTS, drawn in nm, with a via4 spacing of
# 0.81 um. Returns the lines that they printed.
proc dummies {rects} {
    set check::failed 0
    set check::lines {}
    catch {check::dummies test $rects 1 810}
    return $check::lines
}

proc square {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# An array of COLUMNS x ROWS active units of 1 um at a pitch of 1.5 um from
# (X, Y), on a Metal5 sheet, in a ring of dummies 1.9 um out from the outer
# units, whose Metal5 is a frame of four strips. PITCH_Y and RING_Y set the
# rows and the ring's rows further apart. Returns a dict of units, each
# {kind x y}, and metal5.
proc mim_array {columns rows {x 0} {y 0} {pitch_y 1500} {ring_y 1900}} {
    set xs {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend xs [expr {$x + 1500 * $column}]
    }
    set ys {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend ys [expr {$y + $pitch_y * $row}]
    }
    set left [expr {$x - 1900}]
    set right [expr {[lindex $xs end] + 1900}]
    set bottom [expr {$y - $ring_y}]
    set top [expr {[lindex $ys end] + $ring_y}]
    set units {}
    foreach unit_y [list $bottom {*}$ys $top] {
        foreach unit_x [list $left {*}$xs $right] {
            set inside [expr {$unit_x in $xs && $unit_y in $ys}]
            lappend units [list [expr {$inside ? "active" : "dummy"}] $unit_x $unit_y]
        }
    }
    set sheet [list [expr {$x - 750}] [expr {$y - 750}] \
                    [expr {[lindex $xs end] + 750}] [expr {[lindex $ys end] + 750}]]
    set frame [list \
        [list [expr {$left - 600}] [expr {$bottom - 600}] [expr {$right + 600}] [expr {$bottom + 600}]] \
        [list [expr {$left - 600}] [expr {$top - 600}] [expr {$right + 600}] [expr {$top + 600}]] \
        [list [expr {$left - 600}] [expr {$bottom + 600}] [expr {$left + 600}] [expr {$top - 600}]] \
        [list [expr {$right - 600}] [expr {$bottom + 600}] [expr {$right + 600}] [expr {$top - 600}]]]
    return [dict create units $units metal5 [list $sheet {*}$frame]]
}

# The rectangles of CELL. Every unit is a mimcap with a mimcapcontact and
# TopMetal1 over it. An active unit has a via6 on its top plate, a dummy a
# via5 from its top plate down to the Metal5 below, and an untied unit
# neither.
proc draw {cell} {
    set rects [dict create metal5 [dict get $cell metal5] via5 {} metal6 {} via6 {} metal7 {} \
                   mimcap {} mimcapcontact {} via4 {}]
    foreach unit [dict get $cell units] {
        lassign $unit kind x y
        dict lappend rects mimcap [square $x $y 500]
        dict lappend rects mimcapcontact [square $x $y 300]
        dict lappend rects metal6 [square $x $y 500]
        if {$kind eq "active"} {
            dict lappend rects via6 [square $x $y 50]
        } elseif {$kind eq "dummy"} {
            dict lappend rects via5 [square [expr {$x + 400}] $y 50]
        }
    }
    return $rects
}

# CELL with the unit at (X, Y) left out, or moved to (TO_X, TO_Y), or made
# of another KIND.
proc without {cell x y} {
    dict set cell units [lmap unit [dict get $cell units] {
        if {[lrange $unit 1 2] eq [list $x $y]} continue
        set unit
    }]
    return $cell
}

proc moved {cell x y to_x to_y} {
    dict set cell units [lmap unit [dict get $cell units] {
        expr {[lrange $unit 1 2] eq [list $x $y] ? [list [lindex $unit 0] $to_x $to_y] : $unit}
    }]
    return $cell
}

proc retyped {cell x y kind} {
    dict set cell units [lmap unit [dict get $cell units] {
        expr {[lrange $unit 1 2] eq [list $x $y] ? [list $kind $x $y] : $unit}
    }]
    return $cell
}

# RECTS with every layer's rectangles in reverse order.
proc reversed {rects} {
    dict map {layer list} $rects {lreverse $list}
}

tcltest::test layout-dummy-full {an active unit with its full ring passes} -body {
    set lines [dummies [draw [mim_array 1 1]]]
    list [verdicts $lines] [lindex $lines 0]
} -result {{{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} {PASS dummy ring complete: test array 1 of 1: 1 active units, 8 dummies around them, every active unit has a unit on all eight sides}}

tcltest::test layout-dummy-showcase-size {a 5 x 10 array with its ring passes} -body {
    set lines [dummies [draw [mim_array 10 5]]]
    list [verdicts $lines] [string match "*50 active units, 34 dummies around them*" [lindex $lines 0]] \
        [string match "*34 dummies, each shorted, all on one net" [lindex $lines 1]]
} -result {{{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} 1 1}

tcltest::test layout-dummy-no-side {a unit without its left neighbour fails} -body {
    set lines [dummies [draw [without [mim_array 1 1] -1900 0]]]
    list [verdicts $lines] [string match "*1 of 1 active units lack a neighbour, the first at\
                                          (0.000, 0.000) um on its left side" [lindex $lines 0]]
} -result {{{FAIL dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} 1}

tcltest::test layout-dummy-no-corner {a unit without its lower left neighbour fails} -body {
    set lines [dummies [draw [without [mim_array 1 1] -1900 -1900]]]
    list [verdicts $lines] [string match "*on its lower left corner" [lindex $lines 0]]
} -result {{{FAIL dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} 1}

tcltest::test layout-dummy-gap-limit {a neighbour one side length away passes} -body {
    lindex [verdicts [dummies [draw [moved [mim_array 1 1] 1900 0 2000 0]]]] 0
} -result {PASS dummy ring complete}

tcltest::test layout-dummy-gap-past {a neighbour one grid step beyond a side length fails} -body {
    set lines [dummies [draw [moved [mim_array 1 1] 1900 0 2005 0]]]
    list [lindex [verdicts $lines] 0] [string match "*on its right side" [lindex $lines 0]]
} -result {{FAIL dummy ring complete} 1}

tcltest::test layout-dummy-corner-limit {a corner neighbour one side length away each way passes} -body {
    lindex [verdicts [dummies [draw [moved [mim_array 1 1] 1900 1900 2000 2000]]]] 0
} -result {PASS dummy ring complete}

tcltest::test layout-dummy-corner-past {a corner neighbour one grid step further fails} -body {
    set lines [dummies [draw [moved [mim_array 1 1] 1900 1900 2005 2000]]]
    list [lindex [verdicts $lines] 0] [string match "*on its upper right corner" [lindex $lines 0]]
} -result {{FAIL dummy ring complete} 1}

tcltest::test layout-dummy-overlap-limit {a neighbour that overlaps by half a side passes} -body {
    lindex [verdicts [dummies [draw [moved [mim_array 1 1] 1900 0 1900 500]]]] 0
} -result {PASS dummy ring complete}

tcltest::test layout-dummy-overlap-past {a neighbour that overlaps by one grid step less fails} -body {
    set lines [dummies [draw [moved [mim_array 1 1] 1900 0 1900 505]]]
    list [lindex [verdicts $lines] 0] [string match "*on its right side" [lindex $lines 0]]
} -result {{FAIL dummy ring complete} 1}

tcltest::test layout-dummy-sparse-rows {rows 3 um apart, with the ring's rows 1.5 pitches out} -body {
    verdicts [dummies [draw [mim_array 2 2 0 0 3000 4500]]]
} -result {{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}}

tcltest::test layout-dummy-sparse-rows-past {the ring's rows one grid step past 1.5 pitches out} -body {
    set lines [dummies [draw [mim_array 2 2 0 0 3000 4505]]]
    list [lindex [verdicts $lines] 0] [string match "*on its lower side*" [lindex $lines 0]]
} -result {{FAIL dummy ring complete} 1}

tcltest::test layout-dummy-one-row {one row takes the pitch of its columns along as well} -body {
    lindex [verdicts [dummies [draw [mim_array 3 1 0 0 1500 2250]]]] 0
} -result {PASS dummy ring complete}

tcltest::test layout-dummy-one-row-past {one row with the ring one grid step past 1.5 column pitches} -body {
    lindex [verdicts [dummies [draw [mim_array 3 1 0 0 1500 2255]]]] 0
} -result {FAIL dummy ring complete}

tcltest::test layout-dummy-pitch-order {the pitch is the least one from either order} -body {
    set cell [moved [mim_array 3 1] 3000 0 3500 0]
    set units [check::mim_units [draw $cell]]
    set actives {}
    set index 0
    foreach unit $units {
        if {[dict get $unit kind] eq "active"} {
            lappend actives $index
        }
        incr index
    }
    list [check::pitches $units $actives] [check::pitches $units [lreverse $actives]]
} -result {{1500.0 0} {1500.0 0}}

tcltest::test layout-dummy-untied {an untied unit in the ring fails as untied} -body {
    set lines [dummies [draw [retyped [mim_array 1 1] 0 -1900 untied]]]
    list [verdicts $lines] [string match "*1 of 8 units around it untied, the first at\
                                          (0.000, -1.900) um" [lindex $lines 1]]
} -result {{{PASS dummy ring complete} {FAIL dummy ring tied} {PASS mim via4}} 1}

tcltest::test layout-dummy-two-nets {dummies on two Metal5 nets fail} -body {
    set cell [mim_array 1 1]
    set metal5 [dict get $cell metal5]
    foreach index {3 4} {
        lset metal5 $index 1 [expr {[lindex $metal5 $index 1] + 100}]
    }
    dict set cell metal5 $metal5
    set lines [dummies [draw $cell]]
    list [verdicts $lines] [string match "*its 8 dummies lie on 2 nets, the first of the second net at\
                                          (-1.900, 0.000) um" [lindex $lines 1]]
} -result {{{PASS dummy ring complete} {FAIL dummy ring tied} {PASS mim via4}} 1}

tcltest::test layout-dummy-two-arrays {of two arrays only the one without a ring fails} -body {
    set ringed [mim_array 1 1]
    set bare [dict create units {{active 20000 0}} metal5 [list [square 20000 0 750]]]
    set cell [dict create units [concat [dict get $ringed units] [dict get $bare units]] \
                  metal5 [concat [dict get $ringed metal5] [dict get $bare metal5]]]
    set lines [dummies [draw $cell]]
    list [verdicts $lines] [lmap line $lines {regexp -inline {array \d of \d} $line}] \
        [string match "*no unit around its 1 active units" [lindex $lines 3]]
} -result {{{PASS dummy ring complete} {PASS dummy ring tied} {FAIL dummy ring complete} {FAIL dummy ring tied} {PASS mim via4}} {{{array 1 of 2}} {{array 1 of 2}} {{array 2 of 2}} {{array 2 of 2}} {}} 1}

tcltest::test layout-dummy-no-mim {a cell without MIM fails} -body {
    dummies [dict create metal5 {{0 0 1000 1000}} via4 {}]
} -result {{FAIL dummy ring: test holds no MIM capacitor}}

tcltest::test layout-dummy-no-active {a cell of dummies alone fails} -body {
    set lines [dummies [draw [retyped [mim_array 1 1] 0 0 dummy]]]
    list [verdicts $lines] [string match "*9 dummies and 0 other units" [lindex $lines 0]]
} -result {{{FAIL dummy ring} {PASS mim via4}} 1}

tcltest::test layout-dummy-no-plate {a unit without Metal5 under it fails} -body {
    set cell [mim_array 1 1]
    dict set cell units [list {*}[dict get $cell units] {untied 10000 0}]
    set lines [dummies [draw $cell]]
    list [verdicts $lines] [string match "*1 of 10 units have no Metal5 under them, the first at\
                                          (10.000, 0.000) um" [lindex $lines 0]]
} -result {{{FAIL mim bottom plate} {PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} 1}

tcltest::test layout-dummy-first-order {the first unit that lacks a neighbour is the same from either order} -body {
    set rects [draw [without [mim_array 2 1] 1500 -1900]]
    set forward [dummies $rects]
    set backward [dummies [reversed $rects]]
    list [expr {$forward eq $backward}] [lindex $forward 0]
} -result {1 {FAIL dummy ring complete: test array 1 of 1: 2 active units, 9 dummies around them, 2 of 2 active units lack a neighbour, the first at (0.000, 0.000) um on its lower right corner}}

tcltest::test layout-dummy-arrays-order {arrays and dummy nets are numbered alike from either order} -body {
    set ringed [mim_array 1 1]
    set metal5 [dict get $ringed metal5]
    lset metal5 3 1 [expr {[lindex $metal5 3 1] + 100}]
    lset metal5 4 1 [expr {[lindex $metal5 4 1] + 100}]
    set cell [dict create units [concat [dict get $ringed units] {{active 20000 0}}] \
                  metal5 [concat $metal5 [list [square 20000 0 750]]]]
    set rects [draw $cell]
    expr {[dummies $rects] eq [dummies [reversed $rects]]}
} -result 1

tcltest::test layout-dummy-large {an array of 30 x 30 units, over 4000 rectangles, takes under 10 s} -body {
    set rects [draw [mim_array 30 30]]
    set count 0
    dict for {layer list} $rects {
        incr count [llength $list]
    }
    set started [clock milliseconds]
    set lines [dummies $rects]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    list [expr {$count > 4000}] [verdicts $lines] [expr {$seconds < 10}]
} -result {1 {{PASS dummy ring complete} {PASS dummy ring tied} {PASS mim via4}} 1}

# ---------------------------------------------------------------------------
# Via4 near the MIM
# ---------------------------------------------------------------------------

proc via4 {vias} {
    set check::failed 0
    set check::lines {}
    check::mim_via4 test [dict create mimcap {{-500 -500 500 500}} via4 $vias] 1 810
    return [verdicts $check::lines]
}

tcltest::test layout-via4-inside {a via4 one grid step inside the spacing fails} -body {
    via4 {{1305 -50 1405 50}}
} -result {{FAIL mim via4}}

tcltest::test layout-via4-outside {a via4 at the spacing passes} -body {
    via4 {{1310 -50 1410 50}}
} -result {{PASS mim via4}}

tcltest::test layout-via4-corner-inside {a via4 off a corner by 0.572 um each way fails} -body {
    via4 {{1072 1072 1172 1172}}
} -result {{FAIL mim via4}}

tcltest::test layout-via4-corner-outside {a via4 off a corner by 0.573 um each way passes} -body {
    via4 {{1073 1073 1173 1173}}
} -result {{PASS mim via4}}

tcltest::test layout-via4-first {the first via4 near the MIM is the same from either order} -body {
    set found {}
    foreach vias {{{1305 -50 1405 50} {-1405 -50 -1305 50}} {{-1405 -50 -1305 50} {1305 -50 1405 50}}} {
        set check::lines {}
        check::mim_via4 test [dict create mimcap {{-500 -500 500 500}} via4 $vias] 1 810
        lappend found [lindex $check::lines 0]
    }
    list [expr {[lindex $found 0] eq [lindex $found 1]}] [lindex $found 0]
} -result {1 {FAIL mim via4: test: 2 of 2 via4 lie within 0.810 um of a MIM, the first at (-1.355, 0.000) um}}

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

tcltest::test layout-nets-corner {conductors that meet at a corner only are two nets} -body {
    set nets [check::nets [dict create metal5 {{0 0 10 10} {10 10 20 20}}]]
    dict get $nets metal5
} -result {0 1}

tcltest::test layout-nets-edge {conductors that share an edge are one net} -body {
    set nets [check::nets [dict create metal5 {{0 0 10 10} {10 5 20 20}}]]
    lsort -unique [dict get $nets metal5]
} -result 0

tcltest::test layout-nets-via {a via joins its two planes} -body {
    set nets [check::nets [dict create metal5 {{0 0 100 100}} via5 {{40 40 60 60}} \
                               metal6 {{0 0 50 50}} via6 {{10 10 20 20}} metal7 {{0 0 15 15}}]]
    lsort -unique [concat {*}[dict values $nets]]
} -result 0

tcltest::test layout-nets-mimcapcontact {a mimcapcontact over Metal5 stays apart from it} -body {
    set nets [check::nets [dict create metal5 {{0 0 100 100}} mimcapcontact {{40 40 60 60}}]]
    expr {[dict get $nets metal5] == [dict get $nets mimcapcontact]}
} -result 0

tcltest::test layout-nets-planes {metal5 and metal6 over each other stay apart} -body {
    set nets [check::nets [dict create metal5 {{0 0 100 100}} metal6 {{0 0 100 100}}]]
    expr {[dict get $nets metal5] == [dict get $nets metal6]}
} -result 0

# ---------------------------------------------------------------------------
# Well spacing
# ---------------------------------------------------------------------------

# Run the well check on n-well RECTS in internal units of 5 nm, against the
# kit's 1.8 um (360 units). Returns the lines that it printed.
proc wells {rects} {
    set check::failed 0
    set check::lines {}
    catch {check::wells test [dict create nwell $rects] 5 360}
    return $check::lines
}

tcltest::test layout-wells-at-limit {two wells exactly 1.8 um apart pass} -body {
    wells {{0 0 100 100} {460 0 560 100}}
} -result {{PASS well spacing: test: 2 separate n-wells, the closest 1.800 um apart, at least 1.800 um}}

tcltest::test layout-wells-just-under {two wells one unit closer fail} -body {
    verdicts [wells {{0 0 100 100} {459 0 559 100}}]
} -result {{FAIL well spacing}}

tcltest::test layout-wells-corner {wells set diagonally are measured corner to corner} -body {
    wells {{0 0 100 100} {360 360 460 460}}
} -result {{PASS well spacing: test: 2 separate n-wells, the closest 1.838 um apart, at least 1.800 um}}

tcltest::test layout-wells-corner-close {a diagonal gap under the rule in its length fails} -body {
    verdicts [wells {{0 0 100 100} {350 350 400 400} {300 0 400 40}}]
} -result {{FAIL well spacing}}

tcltest::test layout-wells-joined {pieces that touch are one well} -body {
    wells {{0 0 100 100} {100 0 200 100} {200 50 260 300}}
} -result {{PASS well spacing: test: 1 n-well, no pair to space}}

tcltest::test layout-wells-least {the closest pair is reported in both orders} -body {
    set near {{0 0 100 100} {500 0 600 100} {0 700 100 800}}
    set far  {{0 700 100 800} {500 0 600 100} {0 0 100 100}}
    list [wells $near] [wells $far]
} -result {{{PASS well spacing: test: 3 separate n-wells, the closest 2.000 um apart, at least 1.800 um}} {{PASS well spacing: test: 3 separate n-wells, the closest 2.000 um apart, at least 1.800 um}}}

tcltest::test layout-wells-least-under {an under-spaced pair is found wherever it stands in the list} -body {
    list [verdicts [wells {{0 0 100 100} {1000 0 1100 100} {1400 0 1500 100}}]] \
         [verdicts [wells {{1400 0 1500 100} {0 0 100 100} {1000 0 1100 100}}]]
} -result {{{FAIL well spacing}} {{FAIL well spacing}}}

tcltest::test layout-wells-none {a cell without n-well has no pair to space} -body {
    wells {}
} -result {{PASS well spacing: test: 0 n-well, no pair to space}}

# ---------------------------------------------------------------------------
# MIM.i alone
# ---------------------------------------------------------------------------

# Run MIM.i on RECTS in internal units of 5 nm, against 0.81 um (162 units)
proc mim {rects} {
    set check::failed 0
    set check::lines {}
    catch {check::mim_via4 test $rects 5 162}
    return $check::lines
}

tcltest::test layout-mim-via4-at-limit {a via4 0.81 um beside a MIM passes} -body {
    verdicts [mim [dict create mimcap {{0 0 1000 1000}} via4 {{1162 0 1202 40}}]]
} -result {{PASS mim via4}}

tcltest::test layout-mim-via4-just-inside {a via4 one unit closer fails} -body {
    verdicts [mim [dict create mimcap {{0 0 1000 1000}} via4 {{1161 0 1201 40}}]]
} -result {{FAIL mim via4}}

tcltest::cleanupTests
tcl_exit 0
