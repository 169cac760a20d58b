# ---------------------------------------------------------------------------
# caparray.tcl  Common-centroid MIM capacitor array with a dummy ring
# ---------------------------------------------------------------------------

# betra::caparray -unit V -groups {NAME COUNT ...} ?-rows R? ?-centroid?
#                 ?-dummyring? ?-name CELL?
#
# Every unit is one cap_cmim from the kit's generator. The bottom plates of
# the active units lie on one Metal5 sheet, the pin bottom. Each top plate
# rises through TopVia2 to a TopMetal2 line of its group, one line for each
# group in each row, and the lines end on a TopMetal1 trunk per group beside
# the array, which carries the group's pin. A dummy unit has its top plate
# tied down through TopVia1 to its own Metal5, and the ring of dummies lies
# on a Metal5 ring of its own, the pin dummy, so the dummies add nothing to
# the groups or to the bottom plate.

namespace eval betra {
    variable cap_model ""
}

proc betra::caparray {args} {
    set command betra::caparray
    kit_check $command
    if {[info commands ::sg13g2::cap_cmim_draw] eq ""} {
        error "$command: the kit's generator sg13g2::cap_cmim is not loaded\
               (start Magic with the kit's magicrc)"
    }
    set option [options $command {unit required groups required rows "" centroid flag
                                  dummyring flag name ""} $args]

    # checks, all before anything is drawn
    set text [dict get $option unit]
    set value [femtofarads $command unit $text]
    set side [cap_side $command $text $value]
    set groups [cap_groups $command [dict get $option groups]]
    set total 0
    foreach {group count} $groups {
        incr total $count
    }
    set rows [dict get $option rows]
    if {$rows eq ""} {
        set rows 1
        for {set divisor 1} {$divisor * $divisor <= $total} {incr divisor} {
            if {$total % $divisor == 0} {
                set rows $divisor
            }
        }
    } else {
        set rows [count $command rows $rows]
        if {$total % $rows != 0} {
            error "$command: the -groups hold $total units, which do not fill $rows rows"
        }
    }
    set columns [expr {$total / $rows}]
    set centroid [dict get $option centroid]
    if {$centroid} {
        set odd {}
        foreach {group count} $groups {
            if {$count % 2 == 1} {
                lappend odd $group
            }
        }
        if {$total % 2 == 0 && [llength $odd] > 0} {
            error "$command: -centroid: [join $odd {, }] hold an odd count, and a $rows x $columns\
                   grid has no centre unit; every count must be even"
        }
        if {$total % 2 == 1 && [llength $odd] > 1} {
            error "$command: -centroid: [join $odd {, }] hold odd counts, and only one group can\
                   take the centre unit of a $rows x $columns grid"
        }
    }
    set name [dict get $option name]
    if {$name eq ""} {
        set name caparray_[string tolower [join $groups ""]]
    }
    set name [cell_name $command $name]
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }

    if {!$centroid} {
        set places [block_places $groups $rows $columns]
    } elseif {[stripes_fit $groups $rows $columns]} {
        set places [stripe_places $groups $rows $columns]
    } else {
        set places [centroid_places $groups $rows $columns]
    }
    set unit [cap_unit $side]
    cap_draw $name $unit $groups $places [dict get $option dummyring]
    set made [result $name]
    dict set made unit [um $side]
    return $made
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

# A capacitance with a SPICE scale factor, in fF. Nothing may follow the
# factor, so 50x and 50ff are refused.
proc betra::femtofarads {command option text} {
    set number {([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?}
    if {![regexp -nocase "^${number}(meg|\[tgkmunpf\])?\$" $text -> mantissa exponent suffix]} {
        error "$command: -$option \"$text\" is not a capacitance such as 50f"
    }
    set scale [dict get {t 1e27 g 1e24 meg 1e21 k 1e18 "" 1e15 m 1e12 u 1e9 n 1e6 p 1e3 f 1.0} \
                   [string tolower $suffix]]
    if {$exponent eq ""} {
        set exponent 0
    }
    set value [expr {$mantissa * pow(10.0, $exponent) * $scale}]
    if {!($value > 0) || $value > 1e30} {
        error "$command: -$option \"$text\" must be a capacitance greater than zero"
    }
    return $value
}

# The area and perimeter capacitance of cap_cmim at the typical corner, in
# fF/um2 and fF/um, from the kit's ngspice models beside the loaded tech.
# The model takes w and l as numbers of um, so its F/m2 and F/m read as
# F/um2 and F/um.
proc betra::cmim_model {} {
    variable cap_model
    if {$cap_model ne ""} {
        return $cap_model
    }
    set folder [file join [file dirname [file dirname [tech file]]] ngspice models]
    set corners [file join $folder cornerCAP.lib]
    set devices [file join $folder capacitors_mod.lib]
    foreach path [list $corners $devices] {
        if {![file readable $path]} {
            error "betra: the kit's capacitor model $path could not be read"
        }
    }

    set area ""
    set inside 0
    foreach line [split [read_file $corners] "\n"] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            set inside [expr {[string tolower $section] eq "cap_typ"}]
        } elseif {$inside && [regexp -nocase {^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$} $line -> area]} {
            break
        }
    }
    set perimeter ""
    foreach line [split [read_file $devices] "\n"] {
        if {[regexp -nocase {^\s*\.model\s+cmim_core\s.*\mCJSW\s*=\s*([0-9.eE+-]+)} $line -> perimeter]} {
            break
        }
    }
    foreach {what found path} [list cap_carea $area $corners CJSW $perimeter $devices] {
        if {![string is double -strict $found] || !($found > 0) || $found > 1e-9} {
            error "betra: $what of cap_cmim could not be read from $path"
        }
    }
    set cap_model [list [expr {$area * 1e15}] [expr {$perimeter * 1e15}]]
    return $cap_model
}

proc betra::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The side in nm of a square unit of VALUE fF, on twice the grid so that
# the generator's centred unit stays on the grid.
proc betra::cap_side {command text value} {
    lassign [cmim_model] area perimeter
    set grid [grid_nm]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $value)) \
                    / (2.0 * $area)}]
    set side [expr {round($side * 1000.0 / (2 * $grid)) * 2 * $grid}]
    set defaults [::sg13g2::cap_cmim_defaults]
    set least [expr {round(max([dict get $defaults wmin], [dict get $defaults lmin]) * 1000.0)}]
    set most [expr {round(min([dict get $defaults wmax], [dict get $defaults lmax]) * 1000.0)}]
    if {$side < $least} {
        error "$command: -unit $text needs a unit of [um $side] um square, under the kit's\
               minimum of [um $least] um"
    }
    if {$side > $most} {
        error "$command: -unit $text needs a unit of [um $side] um square, over the kit's\
               maximum of [um $most] um"
    }
    return $side
}

# The -groups list as NAME COUNT pairs, checked.
proc betra::cap_groups {command text} {
    if {[catch {llength $text} length] || $length == 0 || $length % 2 == 1} {
        error "$command: -groups \"$text\" must be pairs of a name and a count"
    }
    set seen {}
    set groups {}
    foreach {group count} $text {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $group]} {
            error "$command: -groups name \"$group\" must be a letter followed by letters, digits or _"
        }
        if {[string tolower $group] in {bottom dummy}} {
            error "$command: -groups name $group is taken by the pin of the bottom plates\
                   or of the dummy ring"
        }
        if {[string tolower $group] in $seen} {
            error "$command: -groups name $group is given twice"
        }
        lappend seen [string tolower $group]
        if {![regexp {^[0-9]+$} $count] || [scan $count %d] < 1} {
            error "$command: -groups count \"$count\" of $group is not a whole number of at least 1"
        }
        lappend groups $group [scan $count %d]
    }
    return $groups
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Group index of every place of a ROWS x COLUMNS grid, row by row from the
# bottom, as a list of lists.

# Groups one after another, row by row.
proc betra::block_places {groups rows columns} {
    set order {}
    set index 0
    foreach {group count} $groups {
        lappend order {*}[lrepeat $count $index]
        incr index
    }
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend places [lrange $order [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $places
}

# Whole rows of one group, symmetric about the centre row, where every
# count fills whole rows and the rows can be mirrored. Each row then carries
# one line that passes over its own units alone, so every unit of every
# group sees the same wiring and the ratio of the groups is kept.
proc betra::stripes_fit {groups rows columns} {
    set odd 0
    foreach {group count} $groups {
        if {$count % $columns != 0} {
            return 0
        }
        incr odd [expr {($count / $columns) % 2}]
    }
    return [expr {$odd == $rows % 2}]
}

proc betra::stripe_places {groups rows columns} {
    set row_groups {}
    foreach {group count} $groups {
        lappend row_groups $group [expr {$count / $columns}]
    }
    return [lmap row [centroid_places $row_groups $rows 1] {lrepeat $columns [lindex $row 0]}]
}

# Every group symmetric about the centre, so all centroids coincide with
# it. The lower half is filled place by place with the group furthest
# behind its share of the places still open, and the error is diffused to
# the places not yet filled so that the groups interleave. Each place is
# then mirrored through the centre, and a group of odd count takes the
# centre unit.
proc betra::centroid_places {groups rows columns} {
    set total [expr {$rows * $columns}]
    set left {}
    set centre ""
    set index 0
    foreach {group count} $groups {
        lappend left [expr {$count / 2}]
        if {$count % 2 == 1} {
            set centre $index
        }
        incr index
    }
    set groups_count [llength $left]
    set pairs [expr {$total / 2}]
    set grid [lrepeat $rows [lrepeat $columns ""]]

    for {set step 0} {$step < $pairs} {incr step} {
        set row [expr {$step / $columns}]
        set column [expr {$step % $columns}]
        set open [expr {$pairs - $step}]
        set best -1
        set best_value 0
        set wants {}
        for {set group 0} {$group < $groups_count} {incr group} {
            set carried [expr {[info exists carry($row,$column,$group)] ? $carry($row,$column,$group) : 0.0}]
            set want [expr {double([lindex $left $group]) / $open + $carried}]
            lappend wants $want
            if {[lindex $left $group] > 0 && ($best < 0 || $want > $best_value)} {
                set best $group
                set best_value $want
            }
        }
        lset grid $row $column $best
        lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $best
        lset left $best [expr {[lindex $left $best] - 1}]

        # Floyd-Steinberg weights onto the places still open
        for {set group 0} {$group < $groups_count} {incr group} {
            set error [expr {[lindex $wants $group] - ($group == $best ? 1.0 : 0.0)}]
            foreach {down across weight} {0 1 0.4375 1 -1 0.1875 1 0 0.3125 1 1 0.0625} {
                set key [expr {$row + $down}],[expr {$column + $across}],$group
                if {![info exists carry($key)]} {
                    set carry($key) 0.0
                }
                set carry($key) [expr {$carry($key) + $weight * $error}]
            }
        }
    }
    if {$total % 2 == 1} {
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] $centre
    }
    return $grid
}

# ---------------------------------------------------------------------------
# Unit
# ---------------------------------------------------------------------------

# One cap_cmim of SIDE nm square, centred on its origin. Returns the cell
# and its plates as nm rectangles: mim, top (the TopMetal1 over Vmim) and
# bottom (the Metal5 plate).
proc betra::cap_unit {side} {
    set parameters [dict merge [::sg13g2::cap_cmim_defaults] \
                        [list w [um $side] l [um $side] nx 1 ny 1 doports 0 guard 0]]
    box values 0 0 0 0
    set cell [magic::gencell_makecell ::sg13g2::cap_cmim {*}$parameters]
    set rects [mag_rects [saved_text $cell]]
    foreach layer {metal5 mimcap mimcapcontact} {
        if {![dict exists $rects $layer]} {
            error "betra: generated cell $cell has no $layer"
        }
    }
    set mim [union {*}[dict get $rects mimcap] {*}[dict get $rects mimcapcontact]]
    lassign $mim x0 y0 x1 y1
    if {$x1 - $x0 != $side || $y1 - $y0 != $side || $x0 + $x1 != 0 || $y0 + $y1 != 0} {
        error "betra: generated cell $cell is not a [um $side] um unit centred on its origin"
    }
    return [dict create cell $cell side $side mim $mim \
                top [union {*}[dict get $rects mimcapcontact]] \
                bottom [union {*}[dict get $rects metal5]]]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Draw cell NAME from UNIT with the group indices of PLACES. With RING the
# active grid is surrounded by dummy units on a Metal5 ring of their own.
proc betra::cap_draw {name unit groups places ring} {
    set grid [grid_nm]
    set side [dict get $unit side]
    lassign [dict get $unit top] -> -> top_half
    lassign [dict get $unit bottom] -> -> bottom_half
    set rows [llength $places]
    set columns [llength [lindex $places 0]]
    set offset [expr {$ring ? 1 : 0}]
    set all_rows [expr {$rows + 2 * $offset}]
    set all_columns [expr {$columns + 2 * $offset}]

    set metal6_width [rule width metal6]
    set metal6_space [rule spacing metal6 metal6]
    set metal7_width [rule width metal7]
    set metal7_space [rule spacing metal7 metal7]
    set mim_space [rule spacing mimcap mimcap]
    set via6 [dict get [contact_rule v6] size]
    set via5 [dict get [contact_rule v5] size]
    set via5_metal6 [lindex [dict get [contact_rule v5] m6] 0]
    set via5_clear [rule spacing mimcc via5]
    set stem_half [expr {max($via6, $metal6_width) / 2}]

    # Groups of each row, each on a line slot of its own. The order turns
    # from row to row, so the lines that face each other across a row
    # boundary mostly belong to one group.
    set slots 1
    set row_groups {}
    set index 0
    foreach row $places {
        set present [lsort -integer -unique $row]
        if {$index % 2 == 1} {
            set present [lreverse $present]
        }
        lappend row_groups $present
        set slots [expr {max($slots, [llength $present])}]
        incr index
    }

    # pitches
    set least [expr {$side + $mim_space}]
    set pitch_x [expr {max($least, 2 * max($top_half, $stem_half) + $metal6_space)}]
    set pitch_x [snap_up $pitch_x [expr {2 * $grid}]]
    set step [expr {2 * $slots * $grid}]
    set pitch_y [snap_up [expr {max($least, $slots * ($metal7_width + $metal7_space))}] $step]
    while 1 {
        set low [expr {min(-$top_half, [slot_y $pitch_y $slots 0] - $via6 / 2)}]
        set high [expr {max($top_half, [slot_y $pitch_y $slots [expr {$slots - 1}]] + $via6 / 2)}]
        set short [expr {$metal6_space - ($pitch_y - ($high - $low))}]
        if {$short <= 0} {
            break
        }
        set pitch_y [snap_up [expr {$pitch_y + $short}] $step]
    }

    # The active sheet reaches as far beyond the outer units as it lies
    # between two inner ones, so the edges of every top plate see as much
    # bottom plate below them and the groups keep their ratio. The dummy
    # ring's own Metal5 lies a wide-metal spacing beyond it, so the ring
    # sits further out than the pitch by that spacing and its own margin.
    set margin [expr {$bottom_half - $side / 2}]
    set ring_x [snap_up [expr {$pitch_x + [wide_space metal5] + $margin}] [expr {2 * $grid}]]
    set ring_y [snap_up [expr {$pitch_y + [wide_space metal5] + $margin}] [expr {2 * $grid}]]
    set xs {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend xs [expr {$column * $pitch_x}]
    }
    set ys {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend ys [expr {$row * $pitch_y}]
    }
    set sheet [list [expr {-$pitch_x + $side / 2}] [expr {-$pitch_y + $side / 2}] \
                    [expr {[lindex $xs end] + $pitch_x - $side / 2}] \
                    [expr {[lindex $ys end] + $pitch_y - $side / 2}]]
    if {$ring} {
        set xs [list -$ring_x {*}$xs [expr {[lindex $xs end] + $ring_x}]]
        set ys [list -$ring_y {*}$ys [expr {[lindex $ys end] + $ring_y}]]
    }

    new_cell betra::caparray $name
    set strips [dict create bottom {} top {} left {} right {}]
    set metal6 {}
    set lines [dict create]

    # units
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x [lindex $xs $column]
            set y [lindex $ys $row]
            place_nm [dict get $unit cell] unit_${row}_$column $x $y
            set bottom [shift [dict get $unit bottom] $x $y]
            set active_row [expr {$row - $offset}]
            set active_column [expr {$column - $offset}]
            if {$active_row < 0 || $active_row >= $rows || $active_column < 0 || $active_column >= $columns} {
                # dummy: top plate tied down to its own Metal5, outwards
                set edge [ring_side $row $column $all_rows $all_columns]
                lassign [dummy_tie $edge $top_half [expr {$via5_clear + $via5 / 2}] $via5 $via5_metal6 \
                             [expr {max($metal6_width, $via5 + 2 * $via5_metal6)}]] tab cut
                set tab [shift $tab $x $y]
                set cut [shift $cut $x $y]
                paint_nm metal6 $tab
                paint_nm via5 $cut
                lappend metal6 $tab
                dict lappend strips $edge $bottom $cut
                if {$edge in {bottom top} && $column in [list 0 [expr {$all_columns - 1}]]} {
                    dict lappend strips [expr {$column == 0 ? "left" : "right"}] $bottom
                }
                continue
            }

            # active: stem up to the line slot of its group
            set group [lindex $places $active_row $active_column]
            set slot [lsearch [lindex $row_groups $active_row] $group]
            set slot_y [expr {$y + [slot_y $pitch_y $slots $slot]}]
            set cut [list [expr {$x - $via6 / 2}] [expr {$slot_y - $via6 / 2}] \
                          [expr {$x + $via6 / 2}] [expr {$slot_y + $via6 / 2}]]
            set stem [list [expr {$x - $stem_half}] [expr {min($y, $slot_y - $via6 / 2)}] \
                           [expr {$x + $stem_half}] [expr {max($y, $slot_y + $via6 / 2)}]]
            paint_nm metal6 $stem
            paint_nm via6 $cut
            lappend metal6 [shift [dict get $unit top] $x $y] $stem
            dict lappend lines $group [list $slot_y $x]
        }
    }

    # the active sheet, and the dummy ring's Metal5 as four strips
    paint_nm metal5 $sheet
    set outline [list $sheet]
    dict for {edge pieces} $strips {
        if {[llength $pieces] > 0} {
            set strip [union {*}$pieces]
            paint_nm metal5 $strip
            dict set strips $edge $strip
            lappend outline $strip
        }
    }

    # trunks beside the array, even groups on the left and odd on the right
    lassign [union {*}$metal6 {*}$outline] edge_left -> edge_right
    set trunk_width [expr {max($metal6_width, $via6)}]
    set placed [dict create left 0 right 0]
    set trunks [dict create]
    set index 0
    foreach {group count} $groups {
        set side_name [expr {$index % 2 == 0 ? "left" : "right"}]
        set order [dict get $placed $side_name]
        dict incr placed $side_name
        set reach [expr {$metal6_space + $order * ($trunk_width + $metal6_space)}]
        if {$side_name eq "left"} {
            set trunk_x [expr {$edge_left - $reach - $trunk_width / 2}]
        } else {
            set trunk_x [expr {$edge_right + $reach + $trunk_width / 2}]
        }

        # lines of the group, one per row, from its far unit to the trunk
        set by_row [dict create]
        foreach point [dict get $lines $index] {
            lassign $point line_y x
            dict lappend by_row $line_y $x
        }
        set low ""
        set high ""
        dict for {line_y xs} $by_row {
            if {$side_name eq "left"} {
                set far [expr {[tcl::mathfunc::max {*}$xs] + $metal7_width / 2}]
                set near [expr {$trunk_x - $metal7_width / 2}]
            } else {
                set far [expr {[tcl::mathfunc::min {*}$xs] - $metal7_width / 2}]
                set near [expr {$trunk_x + $metal7_width / 2}]
            }
            paint_nm metal7 [list $far [expr {$line_y - $metal7_width / 2}] \
                                  $near [expr {$line_y + $metal7_width / 2}]]
            paint_nm via6 [list [expr {$trunk_x - $via6 / 2}] [expr {$line_y - $via6 / 2}] \
                                [expr {$trunk_x + $via6 / 2}] [expr {$line_y + $via6 / 2}]]
            set low [expr {$low eq "" ? $line_y : min($low, $line_y)}]
            set high [expr {$high eq "" ? $line_y : max($high, $line_y)}]
        }
        # Each end reaches a via's width past its last via, so the pin label
        # always lies on TopMetal1 and not on the via alone.
        set trunk [list [expr {$trunk_x - $trunk_width / 2}] [expr {$low - $via6}] \
                        [expr {$trunk_x + $trunk_width / 2}] [expr {$high + $via6}]]
        paint_nm metal6 $trunk
        dict set trunks $group $trunk
        incr index
    }

    # pins
    dict for {group trunk} $trunks {
        pin_nm $group metal6 $trunk
    }
    pin_nm bottom metal5 $sheet
    if {$ring} {
        pin_nm dummy metal5 [dict get $strips bottom]
    }
}

# Centre of line slot SLOT of SLOTS in a row of PITCH, from the row's
# centre.
proc betra::slot_y {pitch slots slot} {
    return [expr {-$pitch / 2 + (2 * $slot + 1) * $pitch / (2 * $slots)}]
}

# The side of the ring that the dummy at ROW, COLUMN of a grid of ROWS x
# COLUMNS lies on. Corner dummies belong to the bottom and top rows.
proc betra::ring_side {row column rows columns} {
    if {$row == 0} {
        return bottom
    }
    if {$row == $rows - 1} {
        return top
    }
    return [expr {$column == 0 ? "left" : "right"}]
}

# The tie of a dummy on EDGE of the ring, relative to its centre: a
# TopMetal1 tab of WIDTH from the top plate outwards and the TopVia1 CUT at
# its end, whose centre lies CLEAR beyond the plate's Vmim edge at PLATE.
proc betra::dummy_tie {edge plate clear cut surround width} {
    lassign [dict get {bottom {0 -1} top {0 1} left {-1 0} right {1 0}} $edge] dx dy
    set centre [expr {$plate + $clear}]
    set reach [expr {$centre + $cut / 2 + $surround}]
    set half_tab [expr {$width / 2}]
    set half_cut [expr {$cut / 2}]
    if {$dx != 0} {
        set tab [normal [list 0 -$half_tab [expr {$dx * $reach}] $half_tab]]
        set via [list [expr {$dx * $centre - $half_cut}] -$half_cut \
                      [expr {$dx * $centre + $half_cut}] $half_cut]
    } else {
        set tab [normal [list -$half_tab 0 $half_tab [expr {$dy * $reach}]]]
        set via [list -$half_cut [expr {$dy * $centre - $half_cut}] \
                      $half_cut [expr {$dy * $centre + $half_cut}]]
    }
    return [list $tab $via]
}
