# ---------------------------------------------------------------------------
# check_layout.tcl  Layout checks of built cells in Magic
# ---------------------------------------------------------------------------

# Run from the project root as
#   CHECK=guard LAYOUT=build/gds/inv_guarded.gds CELL=inv_guarded \
#       magic -dnull -noconsole -rcfile MAGICRC tools/check_layout.tcl
# with CHECK=guard for the psub guard ring, CHECK=dummies for the dummy
# ring of a MIM capacitor array, CHECK=mim for MIM.i alone on any cell
# that holds a MIM, or CHECK=wells for the spacing of separate n-wells.
# Prints one line per check, PASS or FAIL, and exits 1 on any failure. A
# missing layout, cell or layer fails, and so does a cell without MIM under
# CHECK=mim.

namespace eval check {
    variable failed 0
    variable lines {}
    variable work ""

    # Layers as Magic saves them
    variable tap_layers     {psubdiff hvpsubdiff}
    variable contact_layers {psubdiffcont hvpsubdiffcont}
    variable gate_layers    {nmos pmos hvnmos hvpmos}
    variable mim_layers     {mimcap mimcapcontact}

    # Conductors of each plane. A via belongs to both of its planes. The
    # mimcapcontact sits on the MIM dielectric and so not on Metal5.
    variable planes {
        Metal5    {metal5 via5}
        TopMetal1 {metal6 mimcapcontact via5 via6}
        TopMetal2 {metal7 via6}
    }
    variable dummy_layers {mimcap mimcapcontact metal5 via5 metal6 via6 metal7 via4}

    # NW.b1, the kit's spacing of n-wells on different nets in nm, which
    # Magic's tech does not state
    variable well_spacing 1800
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
# in nm, each {x0 y0 x1 y1}.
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

    units lambda
    box values 0 0 1 1
    units microns
    set lambda [expr {round([lindex [box values] 2] * 1000.0)}]
    if {$lambda <= 0} {
        error "lambda of tech [tech name] could not be read"
    }
    return [mag_rects $text $lambda]
}

# The rectangles of a saved cell's TEXT in nm, LAMBDA being the tech's
# lambda in nm. Magic saves in lambda where every coordinate allows it and
# otherwise in a fraction of lambda that the magscale line gives.
proc check::mag_rects {text lambda} {
    set unit $lambda
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {$lambda * $numerator / double($denominator)}]
    }
    set layer ""
    set rects [dict create]
    foreach row [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $row -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $row -> x0 y0 x1 y1]} {
            dict lappend rects $layer [lmap value [list $x0 $y0 $x1 $y1] {
                expr {round($value * $unit)}
            }]
        } elseif {[regexp {^tri } $row]} {
            error "layer $layer holds non-Manhattan paint, which the checks do not read"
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
# Buckets and nets
# ---------------------------------------------------------------------------

# RECTS bucketed on a grid of about as many cells as rectangles, as
# {size buckets}, each bucket a list of the indices of the rectangles that
# reach into it. A rectangle is filed in every cell that it covers, edges
# included, so rectangles that share an edge share a cell.
proc check::bucketed {rects} {
    set size 1
    if {[llength $rects] > 0} {
        lassign [extent $rects] x0 y0 x1 y1
        set span [expr {max($x1 - $x0, $y1 - $y0, 1)}]
        set size [expr {max(1, int(ceil($span / sqrt([llength $rects]))))}]
    }
    set buckets [dict create]
    set index 0
    foreach rect $rects {
        foreach key [bucket_keys $rect $size] {
            dict lappend buckets $key $index
        }
        incr index
    }
    return [list $size $buckets]
}

proc check::bucket_keys {rect size} {
    lassign $rect x0 y0 x1 y1
    set keys {}
    set i1 [expr {int(floor(double($x1) / $size))}]
    set j0 [expr {int(floor(double($y0) / $size))}]
    set j1 [expr {int(floor(double($y1) / $size))}]
    for {set i [expr {int(floor(double($x0) / $size))}]} {$i <= $i1} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            lappend keys $i,$j
        }
    }
    return $keys
}

# Indices of the rectangles of TABLE, from bucketed, that share a cell with
# RECT, in increasing order.
proc check::near {table rect} {
    lassign $table size buckets
    set found {}
    foreach key [bucket_keys $rect $size] {
        if {[dict exists $buckets $key]} {
            lappend found {*}[dict get $buckets $key]
        }
    }
    return [lsort -integer -unique $found]
}

# Index pairs {i j}, i < j, of the rectangles of RECTS that overlap or share
# a length of edge. Only rectangles in one bucket are compared.
proc check::touching {rects} {
    lassign [bucketed $rects] size buckets
    set pairs {}
    dict for {key members} $buckets {
        set length [llength $members]
        for {set a 0} {$a < $length} {incr a} {
            set i [lindex $members $a]
            set rect [lindex $rects $i]
            for {set b [expr {$a + 1}]} {$b < $length} {incr b} {
                set j [lindex $members $b]
                if {[info exists seen($i,$j)]} {
                    continue
                }
                set seen($i,$j) 1
                if {[touch $rect [lindex $rects $j]]} {
                    lappend pairs [list $i $j]
                }
            }
        }
    }
    return $pairs
}

# The root of each of COUNT members once the PAIRS are joined, as a list.
proc check::union_find {count pairs} {
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    foreach pair $pairs {
        lassign $pair i j
        set a [find parent $i]
        set b [find parent $j]
        if {$a != $b} {
            set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
        }
    }
    set roots {}
    for {set index 0} {$index < $count} {incr index} {
        lappend roots [find parent $index]
    }
    return $roots
}

proc check::find {table index} {
    upvar 1 $table parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# The net of every conductor of RECTS, as a dict of layer to a list of net
# numbers in the order of that layer's rectangles. Two conductors join
# where they share a plane and overlap or share a length of edge.
proc check::nets {rects} {
    variable planes
    set layers {}
    foreach {plane names} $planes {
        foreach name $names {
            if {$name ni $layers} {
                lappend layers $name
            }
        }
    }
    set shapes {}
    set first [dict create]
    foreach name $layers {
        dict set first $name [llength $shapes]
        if {[dict exists $rects $name]} {
            lappend shapes {*}[dict get $rects $name]
        }
    }

    set pairs {}
    foreach {plane names} $planes {
        set members {}
        set found {}
        foreach name $names {
            if {![dict exists $rects $name]} {
                continue
            }
            set start [dict get $first $name]
            set count [llength [dict get $rects $name]]
            for {set index 0} {$index < $count} {incr index} {
                lappend members [expr {$start + $index}]
            }
            lappend found {*}[dict get $rects $name]
        }
        foreach pair [touching $found] {
            lassign $pair i j
            lappend pairs [list [lindex $members $i] [lindex $members $j]]
        }
    }
    set roots [union_find [llength $shapes] $pairs]

    set nets [dict create]
    foreach name $layers {
        set start [dict get $first $name]
        set count [expr {[dict exists $rects $name] ? [llength [dict get $rects $name]] : 0}]
        dict set nets $name [lrange $roots $start [expr {$start + $count - 1}]]
    }
    return $nets
}

# ---------------------------------------------------------------------------
# MIM units
# ---------------------------------------------------------------------------

# The MIM units of RECTS, mimcap and mimcapcontact that touch, sorted by
# place from the bottom row up and from the left. Each unit is a dict of
# its extent, its top net ("" without a mimcapcontact), its bottom net
# ("" without Metal5 under it, "split" over Metal5 of several nets) and its
# kind: active, dummy (top and bottom shorted), untied (its top joins no
# via and no other unit), unplated (no Metal5 under it) or split.
proc check::mim_units {rects} {
    variable mim_layers
    set nets [nets $rects]

    # units
    set shapes {}
    set contact {}
    foreach name $mim_layers {
        if {[dict exists $rects $name]} {
            set index 0
            foreach rect [dict get $rects $name] {
                lappend shapes $rect
                lappend contact [expr {$name eq "mimcapcontact" ? $index : -1}]
                incr index
            }
        }
    }
    set members [dict create]
    set index 0
    foreach root [union_find [llength $shapes] [touching $shapes]] {
        dict lappend members $root $index
        incr index
    }
    set units {}
    foreach group [dict values $members] {
        set extent [extent [lmap index $group {lindex $shapes $index}]]
        set contacts [lsort -command check::by_place [lmap index $group {
            if {[lindex $contact $index] < 0} {
                continue
            }
            list {*}[lindex $shapes $index] [lindex $contact $index]
        }]]
        set top ""
        if {[llength $contacts] > 0} {
            set top [lindex [dict get $nets mimcapcontact] [lindex $contacts 0 4]]
        }
        lappend units [dict create extent $extent top $top]
    }
    set units [lsort -command check::by_unit_place $units]

    # bottom plates
    set plates [gather $rects {metal5 via5}]
    set plate_nets [concat [dict get $nets metal5] [dict get $nets via5]]
    set table [bucketed $plates]
    set tops [dict create]
    foreach unit $units {
        dict incr tops [dict get $unit top]
    }
    set vias [dict create]
    foreach net [concat [dict get $nets via5] [dict get $nets via6]] {
        dict set vias $net 1
    }

    set result {}
    foreach unit $units {
        set extent [dict get $unit extent]
        set below {}
        foreach index [near $table $extent] {
            if {[overlap $extent [lindex $plates $index]] > 0} {
                lappend below [lindex $plate_nets $index]
            }
        }
        set below [lsort -integer -unique $below]
        set top [dict get $unit top]
        if {[llength $below] == 0} {
            set bottom ""
            set kind unplated
        } elseif {[llength $below] > 1} {
            set bottom split
            set kind split
        } else {
            set bottom [lindex $below 0]
            if {$top eq $bottom} {
                set kind dummy
            } elseif {$top eq "" || (![dict exists $vias $top] && [dict get $tops $top] == 1)} {
                set kind untied
            } else {
                set kind active
            }
        }
        lappend result [dict create extent $extent top $top bottom $bottom kind $kind]
    }
    return $result
}

# Place order of rectangles: bottom edge, then left edge, then the others.
proc check::by_place {a b} {
    foreach index {1 0 3 2} {
        set difference [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

proc check::by_unit_place {a b} {
    return [by_place [dict get $a extent] [dict get $b extent]]
}

# The area that two rectangles share, 0 where they do not overlap.
proc check::overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set width [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set height [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$width > 0 && $height > 0 ? $width * double($height) : 0}]
}

# The edge gaps that a neighbour of unit extent A may leave, across and
# along, as a list. Where the array has a pitch, a neighbour may lie up to
# one and a half pitches away, centre to centre, because routing can set
# rows further apart than a unit's side. Without a pitch of its own an axis
# takes the other axis's, and with neither the gap is one side of A.
proc check::reach {a pitch_x pitch_y} {
    lassign $a x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set across [expr {$pitch_x > 0 ? $pitch_x : $pitch_y}]
    set along [expr {$pitch_y > 0 ? $pitch_y : $pitch_x}]
    return [list [expr {$across > 0 ? max($width, 1.5 * $across - $width) : $width}] \
                 [expr {$along > 0 ? max($height, 1.5 * $along - $height) : $height}]]
}

# The side of unit extent A on which unit extent B lies beside it, or "".
# B lies to the right where its edge gap is at most the reach of A across
# and it overlaps A vertically by at least half A's height, and likewise
# for the other sides. At a corner B lies beyond both edges, each gap
# within the reach.
proc check::beside {a b {pitch_x 0} {pitch_y 0}} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    lassign [reach $a $pitch_x $pitch_y] gap_x gap_y
    set across ""
    if {$u0 >= $x1 && $u0 - $x1 <= $gap_x} {
        set across right
    } elseif {$u1 <= $x0 && $x0 - $u1 <= $gap_x} {
        set across left
    }
    set along ""
    if {$v0 >= $y1 && $v0 - $y1 <= $gap_y} {
        set along upper
    } elseif {$v1 <= $y0 && $y0 - $v1 <= $gap_y} {
        set along lower
    }
    if {$across ne "" && $along ne ""} {
        return "$along $across"
    }
    if {$across ne "" && 2 * (min($y1, $v1) - max($y0, $v0)) >= $height} {
        return $across
    }
    if {$along ne "" && 2 * (min($x1, $u1) - max($x0, $u0)) >= $width} {
        return $along
    }
    return ""
}

# The sides of unit INDEX of UNITS, from bucketed TABLE of their extents,
# as a dict of side to the indices of the units beside it there.
proc check::neighbours {units table index {pitch_x 0} {pitch_y 0}} {
    set extent [dict get [lindex $units $index] extent]
    lassign $extent x0 y0 x1 y1
    lassign [reach $extent $pitch_x $pitch_y] gap_x gap_y
    set reach [list [expr {$x0 - $gap_x}] [expr {$y0 - $gap_y}] \
                    [expr {$x1 + $gap_x}] [expr {$y1 + $gap_y}]]
    set sides [dict create]
    foreach other [near $table $reach] {
        if {$other == $index} {
            continue
        }
        set side [beside $extent [dict get [lindex $units $other] extent] $pitch_x $pitch_y]
        if {$side ne ""} {
            dict lappend sides $side $other
        }
    }
    return $sides
}

# The pitch of the active units INDICES of UNITS across (x) and along (y):
# the least distance, centre to centre, from a unit to the next one to its
# right that overlaps it by half its height, or above it likewise. 0 where
# no unit has such a neighbour.
proc check::pitches {units indices} {
    set found {}
    foreach axis {0 1} {
        set other [expr {1 - $axis}]
        set points {}
        foreach index $indices {
            lassign [dict get [lindex $units $index] extent] x0 y0 x1 y1
            set box [list $x0 $y0 $x1 $y1]
            lappend points [list [expr {([lindex $box $axis] + [lindex $box [expr {$axis + 2}]]) / 2.0}] $box]
        }
        set points [lsort -real -index 0 $points]
        set best 0
        set count [llength $points]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $points $i] centre box
            set low [lindex $box $other]
            set high [lindex $box [expr {$other + 2}]]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $points $j] next next_box
                set distance [expr {$next - $centre}]
                if {$best > 0 && $distance >= $best} {
                    break
                }
                if {$next_box eq $box || [lindex $next_box $axis] < [lindex $box [expr {$axis + 2}]]} {
                    continue
                }
                set shared [expr {min($high, [lindex $next_box [expr {$other + 2}]]) \
                                  - max($low, [lindex $next_box $other])}]
                if {2 * $shared >= $high - $low} {
                    set best $distance
                    break
                }
            }
        }
        lappend found $best
    }
    return $found
}

# ---------------------------------------------------------------------------
# Dummy ring
# ---------------------------------------------------------------------------

# The dummy ring of every MIM array of CELL. RECTS are in units of UNIT nm
# and SPACING is the least distance of via4 to the MIM in the same units.
proc check::dummies {cell rects unit spacing} {
    set units [mim_units $rects]
    if {[llength $units] == 0} {
        stop "dummy ring" "$cell holds no MIM capacitor"
    }
    set table [bucketed [lmap entry $units {dict get $entry extent}]]
    set total [llength $units]

    # units without one bottom plate
    foreach {kind text} {unplated "have no Metal5 under them"
                         split "lie over Metal5 of two or more nets"} {
        set found [of_kind $units [range $total] $kind]
        if {[llength $found] > 0} {
            line FAIL "mim bottom plate" "$cell: [llength $found] of $total units $text,\
                      the first at [centre [lindex $units [lindex $found 0]] $unit] um"
        }
    }

    # arrays by bottom net, in the order of their first unit
    set arrays [dict create]
    set index 0
    foreach entry $units {
        if {[dict get $entry kind] eq "active"} {
            dict lappend arrays [dict get $entry bottom] $index
        }
        incr index
    }
    set count [dict size $arrays]
    if {$count == 0} {
        set dummy_count [llength [of_kind $units [range $total] dummy]]
        line FAIL "dummy ring" "$cell holds no active MIM unit: $dummy_count dummies and\
                  [expr {$total - $dummy_count}] other units"
    }

    set number 0
    dict for {bottom actives} $arrays {
        incr number
        set name "$cell array $number of $count"
        set lacking {}
        set around_units [dict create]
        lassign [pitches $units $actives] pitch_x pitch_y
        foreach index $actives {
            set sides [neighbours $units $table $index $pitch_x $pitch_y]
            set missing {}
            foreach side {left right lower upper {lower left} {lower right} {upper left} {upper right}} {
                if {![dict exists $sides $side]} {
                    lappend missing [expr {[llength $side] == 1 ? "$side side" : "$side corner"}]
                }
            }
            if {[llength $missing] > 0} {
                lappend lacking [list $index $missing]
            }
            foreach other [concat {*}[dict values $sides]] {
                if {[dict get [lindex $units $other] kind] ne "active"} {
                    dict set around_units $other 1
                }
            }
        }
        set ring [lsort -integer [dict keys $around_units]]
        set dummies [of_kind $units $ring dummy]
        set around [expr {[llength $ring] == [llength $dummies]
                          ? "[llength $ring] dummies around them"
                          : "[llength $ring] units around them, [llength $dummies] of them dummies"}]

        # complete
        set active_count [llength $actives]
        if {[llength $lacking] == 0} {
            line PASS "dummy ring complete" "$name: $active_count active units, $around,\
                      every active unit has a unit on all eight sides"
        } else {
            lassign [lindex $lacking 0] first missing
            line FAIL "dummy ring complete" "$name: $active_count active units, $around,\
                      [llength $lacking] of $active_count active units lack a neighbour, the first at\
                      [centre [lindex $units $first] $unit] um on its [phrase $missing]"
        }

        # tied
        set faults {}
        if {[llength $ring] == 0} {
            lappend faults "no unit around its $active_count active units"
        }
        foreach kind {untied unplated split} {
            set found [of_kind $units $ring $kind]
            if {[llength $found] > 0} {
                lappend faults "[llength $found] of [llength $ring] units around it $kind,\
                                the first at [centre [lindex $units [lindex $found 0]] $unit] um"
            }
        }
        set by_net [dict create]
        foreach index $dummies {
            dict lappend by_net [dict get [lindex $units $index] top] $index
        }
        if {[dict size $by_net] > 1} {
            set second [lindex [dict values $by_net] 1 0]
            lappend faults "its [llength $dummies] dummies lie on [dict size $by_net] nets,\
                            the first of the second net at [centre [lindex $units $second] $unit] um"
        }
        if {[llength $faults] == 0} {
            line PASS "dummy ring tied" "$name: [llength $dummies] dummies, each shorted, all on one net"
        } else {
            line FAIL "dummy ring tied" "$name: [join $faults {, and }]"
        }
    }

    mim_via4 $cell $rects $unit $spacing
}

# MIM.i: no via4 closer to the MIM than SPACING. Corners are measured by
# Euclidean distance.
proc check::mim_via4 {cell rects unit spacing} {
    variable mim_layers
    set mims [gather $rects $mim_layers]
    set vias [lsort -command check::by_place [gather $rects via4]]
    set table [bucketed $mims]
    set close {}
    foreach via $vias {
        lassign $via x0 y0 x1 y1
        foreach index [near $table [list [expr {$x0 - $spacing}] [expr {$y0 - $spacing}] \
                                        [expr {$x1 + $spacing}] [expr {$y1 + $spacing}]]] {
            lassign [lindex $mims $index] u0 v0 u1 v1
            set dx [expr {max(0, $u0 - $x1, $x0 - $u1)}]
            set dy [expr {max(0, $v0 - $y1, $y0 - $v1)}]
            if {$dx * double($dx) + $dy * double($dy) < $spacing * double($spacing)} {
                lappend close $via
                break
            }
        }
    }
    set limit [um $spacing $unit]
    if {[llength $close] == 0} {
        line PASS "mim via4" "$cell: no via4 within $limit um of a MIM, of [llength $vias] via4 in the cell"
    } else {
        line FAIL "mim via4" "$cell: [llength $close] of [llength $vias] via4 lie within $limit um of a\
                  MIM, the first at [centre [dict create extent [lindex $close 0]] $unit] um"
    }
}

# NW.b1: separate n-wells at least SPACING apart. Wells on one net are
# expected joined, so every pair of separate wells is held to the rule for
# different nets. Corners are measured by Euclidean distance.
proc check::wells {cell rects unit spacing} {
    set pieces [gather $rects nwell]
    set roots [union_find [llength $pieces] [touching $pieces]]
    set wells [dict create]
    foreach rect $pieces root $roots {
        dict lappend wells $root $rect
    }
    set groups [dict values $wells]
    set count [llength $groups]
    set limit [um $spacing $unit]
    if {$count < 2} {
        line PASS "well spacing" "$cell: $count n-well, no pair to space"
        return
    }
    set least ""
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            foreach first [lindex $groups $a] {
                lassign $first x0 y0 x1 y1
                foreach second [lindex $groups $b] {
                    lassign $second u0 v0 u1 v1
                    set dx [expr {max(0, $u0 - $x1, $x0 - $u1)}]
                    set dy [expr {max(0, $v0 - $y1, $y0 - $v1)}]
                    set distance [expr {sqrt($dx * double($dx) + $dy * double($dy))}]
                    if {$least eq "" || $distance < $least} {
                        set least $distance
                        set place [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}]]
                    }
                }
            }
        }
    }
    set text "$cell: $count separate n-wells, the closest [um $least $unit] um apart"
    if {$least >= $spacing} {
        line PASS "well spacing" "$text, at least $limit um"
    } else {
        line FAIL "well spacing" "$text near ([um [lindex $place 0] $unit],\
                  [um [lindex $place 1] $unit]) um, under $limit um"
    }
}

# Those of the unit INDICES whose kind is KIND.
proc check::of_kind {units indices kind} {
    set found {}
    foreach index $indices {
        if {[dict get [lindex $units $index] kind] eq $kind} {
            lappend found $index
        }
    }
    return $found
}

proc check::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# The centre of a unit as "(x, y)" in um.
proc check::centre {entry unit} {
    lassign [dict get $entry extent] x0 y0 x1 y1
    return "([um [expr {($x0 + $x1) / 2.0}] $unit], [um [expr {($y0 + $y1) / 2.0}] $unit])"
}

# ITEMS as "a", "a and b" or "a, b and c".
proc check::phrase {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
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
    set layers [dict create guard [concat $check::tap_layers $check::contact_layers $check::gate_layers] \
                    dummies $check::dummy_layers mim [concat $check::mim_layers via4] wells nwell]
    if {![dict exists $layers $what]} {
        stop "check_layout" "CHECK=$what is not a check; the checks are: [join [dict keys $layers] {, }]"
    }
    if {![file isfile $layout]} {
        stop "check_layout" "layout $layout does not exist"
    }
    foreach layer [dict get $layers $what] {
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

    if {$what eq "guard"} {
        guard $cell $rects 1
        return
    }
    if {$what eq "wells"} {
        wells $cell $rects 1 $check::well_spacing
        return
    }
    set spacing [tech drc spacing mimcap via4]
    if {![string is double -strict $spacing] || $spacing <= 0} {
        stop "check_layout" "the spacing of via4 to mimcap could not be read from tech [tech name]"
    }
    set spacing [expr {round($spacing * 1000.0)}]
    if {$what eq "mim"} {
        if {[llength [gather $rects $check::mim_layers]] == 0} {
            line FAIL "mim via4" "$cell: the cell holds no MIM"
            return
        }
        mim_via4 $cell $rects 1 $spacing
        return
    }
    dummies $cell $rects 1 $spacing
}

if {[catch {check::main} message]} {
    check::line FAIL "check_layout" "stopped: $message"
}
check::finish
