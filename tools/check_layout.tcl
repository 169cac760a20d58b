# ---------------------------------------------------------------------------
# check_layout.tcl  Layout checks of built cells in Magic
# ---------------------------------------------------------------------------

# Run from the project root as
#   CHECK=guard LAYOUT=build/gds/inv_guarded.gds CELL=inv_guarded \
#       magic -dnull -noconsole -rcfile MAGICRC tools/check_layout.tcl
# Prints one line per check, PASS or FAIL, and exits 1 on any failure.
# A missing layout, cell or layer fails.

namespace eval check {
    variable failed 0
    variable lines {}
    variable work ""

    # Layers as Magic saves them
    variable tap_layers     {psubdiff hvpsubdiff}
    variable contact_layers {psubdiffcont hvpsubdiffcont}
    variable gate_layers    {nmos pmos hvnmos hvpmos}
}

proc check::line {verdict what text} {
    variable failed
    variable lines
    if {$verdict ne "PASS"} {
        set failed 1
    }
    lappend lines "$verdict $what: $text"
    puts "$verdict $what: $text"
}

proc check::stop {what text} {
    line FAIL $what $text
    finish
}

proc check::finish {} {
    variable failed
    variable work
    if {$work ne ""} {
        file delete -force $work
    }
    exit [expr {$failed ? 1 : 0}]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

# Flatten CELL, save it and read it back as a dict of layer to rectangles
# in internal units, each {x0 y0 x1 y1}.
proc check::flat_rects {cell} {
    variable work
    set work [file join [pwd] build check_layout-[pid]]
    file mkdir $work
    set flat check_flat_[pid]
    load $cell
    flatten $flat
    load $flat
    set here [pwd]
    cd $work
    set failed [catch {save $flat} message]
    cd $here
    set path [file join $work $flat.mag]
    if {$failed || ![file exists $path]} {
        error "the flattened $cell could not be saved: $message"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set layer ""
    set rects [dict create]
    foreach row [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $row -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $row -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

# The rectangles of every layer in NAMES.
proc check::gather {rects names} {
    set found {}
    foreach name $names {
        if {[dict exists $rects $name]} {
            lappend found {*}[dict get $rects $name]
        }
    }
    return $found
}

# True where two rectangles overlap or share a length of edge. Rectangles
# that meet at a corner only are apart.
proc check::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set across [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
    set along [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 < $by1 && $by0 < $ay1}]
    return [expr {$across || $along}]
}

# Connected groups of RECTS, rectangles that overlap or share an edge.
proc check::groups {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set members [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend members [root parent $index] [lindex $rects $index]
    }
    return [dict values $members]
}

proc check::root {table index} {
    upvar 1 $table parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

# The rectangles of TARGETS that can be reached from outside WALLS without
# crossing them. The plane is cut at every edge into cells, the cells
# outside the walls are flooded from a frame around everything, and a
# target is reached when any cell that it covers is. The flood also steps
# diagonally, so walls that meet at a corner only leave a way through.
proc check::reached {walls targets} {
    set xs {}
    set ys {}
    foreach rect [concat $walls $targets] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set column_of [dict create]
    set row_of [dict create]
    for {set i 0} {$i < [llength $xs]} {incr i} {
        dict set column_of [lindex $xs $i] $i
    }
    for {set j 0} {$j < [llength $ys]} {incr j} {
        dict set row_of [lindex $ys $j] $j
    }

    # wall cells
    foreach rect $walls {
        lassign $rect x0 y0 x1 y1
        for {set i [dict get $column_of $x0]} {$i < [dict get $column_of $x1]} {incr i} {
            for {set j [dict get $row_of $y0]} {$j < [dict get $row_of $y1]} {incr j} {
                set wall($i,$j) 1
            }
        }
    }

    # flood from the frame
    set queue [list [list 0 0]]
    set open(0,0) 1
    while {[llength $queue] > 0} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} {
                    continue
                }
                if {[info exists open($a,$b)] || [info exists wall($a,$b)]} {
                    continue
                }
                set open($a,$b) 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }

    # targets by the cells that they cover
    set hits {}
    foreach rect $targets {
        lassign $rect x0 y0 x1 y1
        set hit 0
        for {set i [dict get $column_of $x0]} {$i < [dict get $column_of $x1] && !$hit} {incr i} {
            for {set j [dict get $row_of $y0]} {$j < [dict get $row_of $y1]} {incr j} {
                if {[info exists open($i,$j)]} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend hits $rect
        }
    }
    return $hits
}

# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

# A psub guard ring of CELL: p+ tap that no gate can be reached through
# from outside, contacted along each of its four sides. Thick-oxide gates
# and taps count as well.
proc check::guard {cell rects unit} {
    variable tap_layers
    variable contact_layers
    variable gate_layers
    set taps [gather $rects [concat $tap_layers $contact_layers]]
    set contacts [gather $rects $contact_layers]
    set devices [gather $rects $gate_layers]
    if {[llength $devices] == 0} {
        stop "guard ring" "$cell holds no transistor to guard"
    }
    if {[llength $taps] == 0} {
        line FAIL "guard ring open" "$cell has no p+ tap"
        line FAIL "guard ring contacts" "$cell has no ring to check"
        return
    }

    # The ring is the first group of tap, largest first, that alone keeps
    # every gate from the outside.
    set sorted [lsort -command check::by_size [groups $taps]]
    set ring ""
    foreach group $sorted {
        if {[llength [reached $group $devices]] == 0} {
            set ring $group
            break
        }
    }
    if {$ring eq ""} {
        set hits [reached [lindex $sorted 0] $devices]
        lassign [lindex $hits 0] x y
        line FAIL "guard ring open" "$cell: gates reached from outside the largest p+ tap:\
                  [llength $hits] of [llength $devices], the first at ([um $x $unit], [um $y $unit]) um"
        line FAIL "guard ring contacts" "$cell has no closed ring to check"
        return
    }
    lassign [extent $ring] x0 y0 x1 y1
    set count [llength $devices]
    line PASS "guard ring closed" "$cell: p+ ring of [um [expr {$x1 - $x0}] $unit] x\
              [um [expr {$y1 - $y0}] $unit] um, gates inside: $count of $count"

    # contacts of the ring, each given to the side that it lies nearest
    set counts [dict create bottom 0 top 0 left 0 right 0]
    foreach contact $contacts {
        if {$contact ni $ring} {
            continue
        }
        lassign $contact cx0 cy0 cx1 cy1
        set distances [dict create bottom [expr {$cy0 - $y0}] top [expr {$y1 - $cy1}] \
                           left [expr {$cx0 - $x0}] right [expr {$x1 - $cx1}]]
        set side [lindex [lsort -stride 2 -index 1 -integer $distances] 0]
        dict incr counts $side
    }
    set bare [dict keys [dict filter $counts value 0]]
    set summary [join [lmap {side count} $counts {list $side $count}] ", "]
    if {[llength $bare] > 0} {
        line FAIL "guard ring contacts" "$cell: no contact on the [join $bare {, }] side;\
                  contacts by side: $summary"
    } else {
        line PASS "guard ring contacts" "$cell: contacts by side: $summary"
    }
}

proc check::by_size {a b} {
    return [expr {[area [extent $b]] > [area [extent $a]] ? 1 : -1}]
}

proc check::area {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {($x1 - $x0) * double($y1 - $y0)}]
}

proc check::extent {rects} {
    set x0 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    return [list $x0 $y0 $x1 $y1]
}

proc check::um {value unit} {
    return [format %.3f [expr {$value * $unit / 1000.0}]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc check::main {} {
    foreach name {CHECK LAYOUT CELL} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            stop "check_layout" "$name is not set"
        }
    }
    set what $::env(CHECK)
    set layout $::env(LAYOUT)
    set cell $::env(CELL)
    if {$what ni {guard}} {
        stop "check_layout" "CHECK=$what is not a check; the checks are: guard"
    }
    if {![file isfile $layout]} {
        stop "check_layout" "layout $layout does not exist"
    }
    foreach layer [concat $check::tap_layers $check::contact_layers $check::gate_layers] {
        if {[catch {tech layers $layer} found] || $found eq ""} {
            stop "check_layout" "layer $layer is not in tech [tech name]"
        }
    }
    if {[catch {gds read $layout} message]} {
        stop "check_layout" "layout $layout could not be read: $message"
    }
    if {[cellname list exists $cell] eq "0"} {
        stop "check_layout" "cell $cell is not in $layout"
    }
    if {[catch {flat_rects $cell} rects]} {
        stop "check_layout" $rects
    }

    # Size of one internal unit in nm, from a box of one unit.
    units internal
    box values 0 0 1 1
    units microns
    set unit [expr {round([lindex [box values] 2] * 1000.0)}]
    if {$unit <= 0} {
        stop "check_layout" "the internal grid of tech [tech name] could not be read"
    }
    guard $cell $rects $unit
}

if {[catch {check::main} message]} {
    check::line FAIL "check_layout" "stopped: $message"
}
check::finish
