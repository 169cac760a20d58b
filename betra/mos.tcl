# ---------------------------------------------------------------------------
# mos.tcl  Transistor rows shared by the inverter and the switch
# ---------------------------------------------------------------------------

# A row is one multi-finger device facing a midline at y = 0. The NMOS row
# lies below it and the PMOS row above. Gate contacts face the midline and
# are joined by a Metal1 bar. Drains drop through Via1 onto a Metal2 bar on
# the outer side, and sources run out on Metal1 to a source bar or straight
# into the tap rail, which lies outermost.

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

proc betra::row_device {type finger length fingers} {
    set facing [expr {$type eq "sg13_lv_nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set parameters [dict merge $facing [list w [um $finger] l [um $length] nf $fingers]]
    set device [device $type $parameters]

    lassign [finger_contacts $device $fingers] gates stripes

    # Stripes alternate from the left as drain, source, drain. The
    # generator's own labels are not used, because it leaves some out.
    set ordered {}
    set index 0
    foreach stripe $stripes {
        dict set stripe role [expr {$index % 2 == 0 ? "D" : "S"}]
        lappend ordered $stripe
        incr index
    }
    dict set device gates $gates
    dict set device stripes $ordered
    dict set device gate_bar [gate_bar $device [expr {$type eq "sg13_lv_nmos"}]]
    return $device
}

proc betra::by_x {a b} {
    return [expr {[lindex [dict get $a cut] 0] - [lindex [dict get $b cut] 0]}]
}

# The Metal1 bar that joins the gate contacts. Narrow fingers bring the
# diffusion contacts close to the gate contacts, closer than the Metal1
# spacing, so the bar is kept a spacing away from every stripe and meets
# the gate contacts from the midline side.
proc betra::gate_bar {device nmos} {
    lassign [union {*}[lmap gate [dict get $device gates] {dict get $gate metal}]] x0 y0 x1 y1
    set space [rule spacing metal1 metal1]
    set height [rule width metal1]
    set edges [lmap stripe [dict get $device stripes] {
        lindex [dict get $stripe metal] [expr {$nmos ? 3 : 1}]
    }]
    if {$nmos} {
        set low [expr {max($y0, [tcl::mathfunc::max {*}$edges] + $space)}]
        set high [expr {max($low + $height, $y1)}]
        set touching [expr {$low < $y1}]
    } else {
        set high [expr {min($y1, [tcl::mathfunc::min {*}$edges] - $space)}]
        set low [expr {min($high - $height, $y0)}]
        set touching [expr {$high > $y0}]
    }
    if {!$touching} {
        error "betra: the gate contacts of the generated device lie too close to its diffusion contacts"
    }
    return [list $x0 $low $x1 $high]
}

# ---------------------------------------------------------------------------
# Midline spacing
# ---------------------------------------------------------------------------

# Origins (y, nm) of the NMOS and PMOS rows so that poly, gate Metal1 and
# the n-well clear each other across the midline.
proc betra::row_origins {nmos pmos} {
    set grid [grid_nm]
    set poly_space [rule spacing poly poly]
    set metal_space [rule spacing metal1 metal1]
    set well_space [rule spacing nwell ndiff]

    set npoly [dict get $nmos geometry poly]
    set ppoly [dict get $pmos geometry poly]
    set ngate [dict get $nmos gate_bar]
    set pgate [dict get $pmos gate_bar]
    set ndiff [dict get $nmos geometry diffusion]
    set pwell [dict get $pmos geometry well]

    # Each term is a lower bound on the poly-to-poly gap across the midline.
    set gap $poly_space
    set gap [expr {max($gap, $metal_space - ([lindex $pgate 1] - [lindex $ppoly 1]) \
                                           - ([lindex $npoly 3] - [lindex $ngate 3]))}]
    set gap [expr {max($gap, $well_space - ([lindex $pwell 1] - [lindex $ppoly 1]) \
                                          - ([lindex $npoly 3] - [lindex $ndiff 3]))}]
    set half [expr {int(ceil($gap / 2.0 / $grid)) * $grid}]

    return [list [expr {-$half - [lindex $npoly 3]}] [expr {$half - [lindex $ppoly 1]}]]
}

# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------

# Draw a row. ORIGIN {x y} places the device and SPAN {x0 x1} is the cell's
# width. SOURCE is "rail" (sources into the tap rail) or "bar" (a Metal1
# source bar of its own between the drain bar and the rail), and BAR_END is
# the x to which a source bar must reach. ALONE marks a drain bar that no
# trunk joins, which must then meet the Metal2 area rule by itself. Returns
# the rectangles that the caller wires up. A stripe whose role is "-" is a
# node inside a series stack and stays unwired. With JOINED 0 the gate
# contacts are left for the caller, one input each.
proc betra::draw_row {device instance origin span source {bar_end ""} {alone 0} {joined 1}} {
    set nmos [expr {[string match *nmos* [dict get $device cell]]}]
    set dir [expr {$nmos ? -1 : 1}]
    set tap [expr {$nmos ? "psd" : "nsd"}]
    set diffusion [expr {$nmos ? "ndiff" : "pdiff"}]
    set gatetype [expr {$nmos ? "nmos" : "pmos"}]
    lassign $span xl xr

    set via [contact_rule v1]
    set cut [dict get $via size]
    lassign [dict get $via m1] near1 far1
    lassign [dict get $via m2] near2 far2
    set metal_space [rule spacing metal1 metal1]

    lassign $origin dx dy
    place_nm [dict get $device cell] $instance $dx $dy
    set diff [shift [dict get $device geometry diffusion] $dx $dy]
    set poly [shift [dict get $device geometry poly] $dx $dy]
    set edge [expr {$nmos ? [lindex $diff 1] : [lindex $diff 3]}]
    set poly_edge [expr {$nmos ? [lindex $poly 1] : [lindex $poly 3]}]

    # gate bar
    set gate_bar [fill_area metal1 [shift [dict get $device gate_bar] $dx $dy] x]
    if {$joined} {
        paint_nm metal1 $gate_bar
    }

    # drains onto the Metal2 bar
    set via_y [expr {$edge + $dir * $cut / 2}]
    set drain_end [expr {$edge + $dir * ($cut + $far1)}]
    set drain_x {}
    set source_stripes {}
    foreach stripe [dict get $device stripes] {
        set metal [shift [dict get $stripe metal] $dx $dy]
        lassign $metal mx0 my0 mx1 my1
        set inner [expr {$nmos ? $my0 : $my1}]
        if {[dict get $stripe role] eq "D"} {
            set x [expr {($mx0 + $mx1) / 2}]
            paint_nm metal1 [list $mx0 $inner $mx1 $drain_end]
            via1_nm $x $via_y y
            lappend drain_x $x
        } elseif {[dict get $stripe role] eq "S"} {
            lappend source_stripes [list $mx0 $inner $mx1]
        } else {
            paint_nm metal1 [list $mx0 $inner $mx1 $drain_end]
        }
    }
    set half [expr {$cut / 2}]
    set drain_bar [list [expr {[tcl::mathfunc::min {*}$drain_x] - $half - $far2}] $edge \
                        [expr {[tcl::mathfunc::max {*}$drain_x] + $half + $far2}] \
                        [expr {$edge + $dir * $cut}]]
    if {$alone} {
        set drain_bar [fill_area metal2 $drain_bar x]
    }
    paint_nm metal2 $drain_bar

    # source bar, when the sources are not the rail
    set outer [expr {$drain_end + $dir * $metal_space}]
    set source_bar ""
    if {$source eq "bar"} {
        set height [expr {$cut + 2 * $near1}]
        set x0 [tcl::mathfunc::min {*}[lmap s $source_stripes {lindex $s 0}]]
        set x1 [tcl::mathfunc::max {*}[lmap s $source_stripes {lindex $s 2}]]
        if {$bar_end ne ""} {
            set x1 [expr {max($x1, $bar_end)}]
        }
        set source_bar [fill_area metal1 [list $x0 $outer $x1 [expr {$outer + $dir * $height}]] x]
        paint_nm metal1 $source_bar
        set outer [expr {$outer + $dir * ($height + $metal_space)}]
    }

    # tap rail, clear of the diffusion, the gate and the poly
    set clear [expr {max([rule spacing $tap $diffusion], [rule spacing $tap $gatetype])}]
    set rail_inner [expr {$dir > 0 ? max($outer, $edge + $clear) : min($outer, $edge - $clear)}]
    set poly_clear [expr {$poly_edge + $dir * [rule spacing poly $tap]}]
    set rail_inner [expr {$dir > 0 ? max($rail_inner, $poly_clear) : min($rail_inner, $poly_clear)}]
    set rail [normal [list $xl $rail_inner $xr [expr {$rail_inner + $dir * [tap_height $tap]}]]]
    tap_nm $tap $rail

    # sources out to their bar or the rail
    set target [expr {$source eq "bar" ? $source_bar : $rail}]
    set reach [expr {$nmos ? [lindex $target 1] : [lindex $target 3]}]
    foreach stripe $source_stripes {
        lassign $stripe mx0 inner mx1
        paint_nm metal1 [list $mx0 $inner $mx1 $reach]
    }

    return [dict create gate_bar $gate_bar drain_bar $drain_bar drain_x $drain_x \
                via_y $via_y source_bar $source_bar rail $rail diffusion $diff \
                well [expr {$nmos ? "" : [shift [dict get $device geometry well] $dx $dy]}]]
}

# ---------------------------------------------------------------------------
# Width of a pair of rows
# ---------------------------------------------------------------------------

# The x span that covers every device of the list, wells included, each
# shifted by its entry of OFFSETS.
proc betra::device_span {devices {offsets {}}} {
    set rects {}
    foreach device $devices offset $offsets {
        if {$device eq ""} {
            break
        }
        set dx [expr {$offset eq "" ? 0 : $offset}]
        foreach kind {diffusion poly well} {
            if {[dict exists $device geometry $kind]} {
                lappend rects [shift [dict get $device geometry $kind] $dx 0]
            }
        }
        foreach contact [dict get $device geometry contacts] {
            lappend rects [shift [dict get $contact metal] $dx 0]
        }
    }
    lassign [union {*}$rects] x0 y0 x1 y1
    return [list $x0 $x1]
}

# The x offset of PMOS that puts its first drain stripe over that of NMOS,
# so one straight trunk joins the drains. Narrow fingers get wider
# diffusion at their contacts, so the two finger pitches can differ.
proc betra::drain_offset {nmos pmos} {
    set centres {}
    foreach device [list $nmos $pmos] {
        lassign [dict get [lindex [dict get $device stripes] 0] metal] x0 y0 x1 y1
        lappend centres [expr {($x0 + $x1) / 2}]
    }
    return [expr {[lindex $centres 0] - [lindex $centres 1]}]
}

# Cover the PMOS row and its rail with one n-well.
proc betra::row_well {row} {
    set enclosure [rule surround nsd nwell]
    set rail [dict get $row rail]
    set well [dict get $row well]
    set rect [union [grow $rail $enclosure] $well]
    paint_nm nwell $rect
    return $rect
}
