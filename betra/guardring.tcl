# ---------------------------------------------------------------------------
# guardring.tcl  Closed tap ring around a cell
# ---------------------------------------------------------------------------

# betra::guardring -cell NAME -tap psub|nwell ?-width W? ?-name CELL?
#
# The new cell holds NAME as an instance inside the ring, and its pins are
# labelled again there, because signoff reads ports from the top cell only.

proc betra::guardring {args} {
    set command betra::guardring
    kit_check $command
    set option [options $command {cell required tap required width "" name ""} $args]

    # checks, all before anything is drawn
    set tap [dict get $option tap]
    if {$tap ni {psub nwell}} {
        error "$command: -tap \"$tap\" is not one of psub or nwell"
    }
    set inner [dict get $option cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $inner] || [cellname list exists $inner] eq "0"} {
        error "$command: -cell \"$inner\" is no cell in memory"
    }
    set pins [cell_pins $inner]

    # The n-well of an nwell ring is a net of its own. Beside a well of the
    # cell it would need the kit's spacing for wells of different nets,
    # which the loaded tech does not state, and its vdd would be a second
    # vdd of the cell, so such a ring goes only around NMOS-only cells.
    if {$tap eq "nwell" && ([dict exists $pins vdd] || [holds_layer $inner nwell])} {
        error "$command: -tap nwell around $inner, which holds an n-well or a vdd pin;\
               an nwell ring goes only around a cell without either"
    }
    set diffusion [expr {$tap eq "psub" ? "psd" : "nsd"}]
    set least [tap_height $diffusion]
    set width $least
    if {[dict get $option width] ne ""} {
        set width [length_nm $command width [dict get $option width]]
        if {$width < $least} {
            error "$command: -width [um $width] is under the [um $least] um of one\
                   contact and its surround"
        }
    }
    set name [dict get $option name]
    if {$name eq ""} {
        set name ${inner}_guard
    }
    set name [cell_name $command $name]
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }

    # clearance from the inner extent, which holds its implants
    set clear [tcl::mathfunc::max [rule spacing metal1 metal1] [rule spacing psd ndiff] \
                   [rule spacing psd nmos] [rule spacing psd nwell]]
    if {$tap eq "nwell"} {
        set clear [expr {max([rule spacing nwell nwell], [rule spacing nwell ndiff]) \
                         + [rule surround nsd nwell]}]
    }
    set grid [grid_nm]
    set outline [lmap value [extent $inner] {expr {round($value * 1000.0)}}]
    lassign $outline ex0 ey0 ex1 ey1
    set ring_in [list [snap_down [expr {$ex0 - $clear}] $grid] [snap_down [expr {$ey0 - $clear}] $grid] \
                      [snap_up [expr {$ex1 + $clear}] $grid] [snap_up [expr {$ey1 + $clear}] $grid]]

    new_cell $command $name
    place_nm $inner core 0 0
    set ring [ring_nm $diffusion $ring_in $width]
    if {$tap eq "nwell"} {
        set enclosure [rule surround nsd nwell]
        paint_nm nwell [grow [lindex $ring 1] $enclosure]
        box_nm [grow [lindex $ring 0] [expr {-$enclosure}]]
        erase nwell
    }

    dict for {net pin} $pins {
        pin_nm $net [dict get $pin layer] [dict get $pin rect]
    }
    lassign [lindex $ring 0] -> iy0
    lassign [lindex $ring 1] ox0 oy0 ox1
    pin_nm [expr {$tap eq "psub" ? "vss" : "vdd"}] metal1 [list $ox0 $oy0 $ox1 $iy0]
    return [result $name]
}

# True when CELL or a cell inside it holds paint of LAYER. CELL is left
# loaded.
proc betra::holds_layer {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set found [expr {$layer in [lindex [what -list] 0]}]
    select clear
    return $found
}

proc betra::snap_down {value grid} {
    return [expr {int(floor($value / double($grid))) * $grid}]
}

proc betra::snap_up {value grid} {
    return [expr {int(ceil($value / double($grid))) * $grid}]
}

# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

# A ring of tap DIFFUSION (psd or nsd) of WIDTH whose inner edge is INSIDE,
# with Metal1 over it and contacts along all four sides. The contacts of the
# left and right sides stop a contact spacing short of those of the bottom
# and top. Returns the inner and the outer rectangle.
proc betra::ring_nm {diffusion inside width} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set rule [contact_rule $contact]
    lassign [dict get $rule $diffusion] near far
    set cut [dict get $rule size]
    lassign $inside ix0 iy0 ix1 iy1
    lassign [grow $inside $width] ox0 oy0 ox1 oy1

    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] \
        [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] \
        [list $ix1 $iy0 $ox1 $iy1]]
    foreach side $sides {
        paint_nm $diffusion $side
        paint_nm metal1 $side
    }

    # contacts: bottom and top along their length, left and right between
    set gap [expr {max($near, [rule spacing $contact $contact] - $near)}]
    foreach side [lrange $sides 0 1] {
        lassign $side x0 y0 x1 y1
        paint_nm $contact [list [expr {$x0 + $far}] [expr {$y0 + $near}] \
                                [expr {$x1 - $far}] [expr {$y1 - $near}]]
    }
    foreach side [lrange $sides 2 3] {
        lassign $side x0 y0 x1 y1
        paint_nm $contact [list [expr {$x0 + $near}] [expr {$y0 + $gap}] \
                                [expr {$x1 - $near}] [expr {$y1 - $gap}]]
    }
    return [list $inside [list $ox0 $oy0 $ox1 $oy1]]
}

# ---------------------------------------------------------------------------
# Pins of a cell
# ---------------------------------------------------------------------------

# The ports of CELL as NET {layer LAYER rect {x0 y0 x1 y1}} in nm, read
# from the cell saved into betra::celldir. A cell without ports is an error.
proc betra::cell_pins {cell} {
    set text [saved_text $cell]
    set unit [mag_unit $text]
    set pins [dict create]
    set label ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        ::switch -- [lindex $words 0] {
            flabel - rlabel {
                set label [list [lindex $words 1] [lmap value [lrange $words 2 5] {expr {round($value * $unit)}}] \
                               [lindex $words end]]
            }
            port {
                if {$label ne ""} {
                    lassign $label layer rect net
                    dict set pins $net [dict create layer $layer rect $rect]
                }
                set label ""
            }
            default {
                set label ""
            }
        }
    }
    if {[dict size $pins] == 0} {
        error "betra: cell $cell has no ports"
    }
    return $pins
}
