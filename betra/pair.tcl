# ---------------------------------------------------------------------------
# pair.tcl  Matched pair in one row of fingers
# ---------------------------------------------------------------------------

# betra::pair -type nmos|pmos -w W -l L -nf N -pattern P ?-dummies D? ?-name CELL?
#
# A and B are each W wide in N fingers. Every letter of P is a unit of two
# fingers around a drain stripe of its own, so units share only source
# stripes and any order of A and B can be drawn. P repeats until each device
# has its N fingers. The dummies' gates go to the body rail and their
# stripes to s.

proc betra::pair {args} {
    set command betra::pair
    kit_check $command
    set option [options $command {type required w required l required nf required
                                  pattern required dummies 1 name ""} $args]

    # checks, all before anything is drawn
    set type [dict get $option type]
    if {$type ni {nmos pmos}} {
        error "$command: -type \"$type\" is not one of nmos or pmos"
    }
    set pattern [dict get $option pattern]
    if {![regexp {^[AB]+$} $pattern]} {
        error "$command: -pattern \"$pattern\" may hold only the letters A and B"
    }
    set count_a [regexp -all A $pattern]
    set count_b [regexp -all B $pattern]
    if {$count_a != $count_b} {
        error "$command: -pattern $pattern holds $count_a A and $count_b B,\
               the counts must be equal"
    }
    set fingers [count $command nf [dict get $option nf]]
    set per_pattern [expr {2 * $count_a}]
    if {$fingers % $per_pattern != 0} {
        error "$command: -nf $fingers is not divided by pattern $pattern,\
               which gives each device $per_pattern fingers"
    }
    set dummies [dict get $option dummies]
    if {$dummies ne "0"} {
        set dummies [count $command dummies $dummies]
    }
    set length [length_nm $command l [dict get $option l]]
    set width [length_nm $command w [dict get $option w]]
    set generator sg13_lv_$type
    set finger [check_device $command $generator w $width $fingers $length]
    set name [dict get $option name]
    if {$name eq ""} {
        set name pair_[string tolower $pattern][expr {$type eq "pmos" ? "_p" : ""}]
    }
    set name [cell_name $command $name]
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }

    # finger order, dummies included
    set sequence [string repeat D $dummies]
    foreach letter [split [string repeat $pattern [expr {$fingers / $per_pattern}]] ""] {
        append sequence $letter$letter
    }
    append sequence [string repeat D $dummies]

    set device [pair_device $generator $finger $length [string length $sequence]]
    new_cell $command $name
    place_nm [dict get $device cell] m1 0 0
    set made [pair_wires $device $sequence [expr {$type eq "nmos"}]]
    set body [expr {$type eq "nmos" ? "vss" : "vdd"}]
    foreach net {ga gb da db s} layer {metal1 metal2 metal2 metal2 metal1} {
        pin_nm $net $layer [dict get $made $net]
    }
    pin_nm $body metal1 [dict get $made rail]
    return [result $name]
}

# ---------------------------------------------------------------------------
# Device
# ---------------------------------------------------------------------------

# One generated device of COUNT fingers with every gate contact on top.
proc betra::pair_device {generator finger length count} {
    set parameters [list w [um $finger] l [um $length] nf $count topc 1 botc 0]
    set device [device $generator $parameters]
    lassign [finger_contacts $device $count] gates stripes
    dict set device gates [lmap gate $gates {dict get $gate metal}]
    dict set device stripes [lmap stripe $stripes {dict get $stripe metal}]
    return $device
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# Wire the placed device whose fingers carry SEQUENCE, a string of A, B and
# D (dummy), two letters per unit. Returns the rectangles of the nets.
proc betra::pair_wires {device sequence nmos} {
    set via [contact_rule v1]
    set cut [dict get $via size]
    set half [expr {$cut / 2}]
    lassign [dict get $via m1] near1 far1
    lassign [dict get $via m2] near2 far2
    set space1 [rule spacing metal1 metal1]
    set space2 [rule spacing metal2 metal2]
    set wide1 [rule width metal1]
    set gates [dict get $device gates]
    set stripes [dict get $device stripes]
    lassign [dict get $device geometry diffusion] -> dy0 -> dy1
    lassign [dict get $device geometry poly] -> -> -> py1

    # Roles of the stripes. A stripe between the two fingers of a unit is
    # that unit's drain, and every other stripe is s. Stripe I lies between
    # fingers I-1 and I.
    regexp {^D*} $sequence leading
    set first [string length $leading]
    set roles {}
    for {set index 0} {$index <= [string length $sequence]} {incr index} {
        set letter [string index $sequence [expr {$index - 1}]]
        set unit [expr {$index - $first}]
        if {$letter in {A B} && $unit % 2 == 1} {
            lappend roles $letter
        } else {
            lappend roles S
        }
    }

    # gate side: Via1 row and the gb bar
    set pad_top [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]]
    set via_y [expr {$pad_top + $half + $far1}]
    set gb_x {}
    set ga_x {}
    set dummy_gates {}
    foreach gate $gates letter [split $sequence ""] {
        lassign $gate gx0 gy0 gx1 gy1
        set x [expr {($gx0 + $gx1) / 2}]
        ::switch $letter {
            A {lappend ga_x $gx0 $gx1}
            B {
                paint_nm metal1 [list $gx0 $gy0 $gx1 $pad_top]
                via1_nm $x $via_y y
                lappend gb_x $x
            }
            D {lappend dummy_gates $gate}
        }
    }
    set gb [fill_area metal2 [list [expr {[tcl::mathfunc::min {*}$gb_x] - $half - $far2}] \
                                   [expr {$via_y - $half}] \
                                   [expr {[tcl::mathfunc::max {*}$gb_x] + $half + $far2}] \
                                   [expr {$via_y + $half}]] x]
    paint_nm metal2 $gb

    # ga bar above the Via1 row, with each A gate run up to it
    set ga_low [expr {$via_y + $half + $far1 + $space1}]
    set ga [fill_area metal1 [list [tcl::mathfunc::min {*}$ga_x] $ga_low \
                                   [tcl::mathfunc::max {*}$ga_x] [expr {$ga_low + $wide1}]] x]
    paint_nm metal1 $ga
    foreach gate $gates letter [split $sequence ""] {
        if {$letter eq "A"} {
            lassign $gate gx0 gy0 gx1 gy1
            paint_nm metal1 [list $gx0 $gy0 $gx1 $ga_low]
        }
    }

    # body rail over everything, clear of the gate metal, poly and diffusion
    set tap [expr {$nmos ? "psd" : "nsd"}]
    set diffusion [expr {$nmos ? "ndiff" : "pdiff"}]
    set gatetype [expr {$nmos ? "nmos" : "pmos"}]
    lassign [device_span [list $device]] xl xr
    set low [expr {[lindex $ga 3] + $space1}]
    set low [expr {max($low, $py1 + [rule spacing poly $tap])}]
    set low [expr {max($low, $dy1 + max([rule spacing $tap $diffusion], [rule spacing $tap $gatetype]))}]
    set grid [grid_nm]
    set low [expr {int(ceil($low / double($grid))) * $grid}]
    set rail [tap_nm $tap [list $xl $low $xr [expr {$low + [tap_height $tap]}]]]
    foreach gate $dummy_gates {
        lassign $gate gx0 gy0 gx1 gy1
        paint_nm metal1 [list $gx0 $gy0 $gx1 $low]
    }

    # drain side: da row at the diffusion edge, db row below it
    set da_y [expr {$dy0 - $half}]
    set db_y [expr {$da_y - $half - $far2 - $space2 - $far2 - $half}]
    set drains [dict create A {} B {}]
    foreach stripe $stripes role $roles {
        if {$role eq "S"} {
            continue
        }
        lassign $stripe mx0 my0 mx1 my1
        set x [expr {($mx0 + $mx1) / 2}]
        set y [expr {$role eq "A" ? $da_y : $db_y}]
        paint_nm metal1 [list $mx0 $my0 $mx1 [expr {$y - $half - $far1}]]
        via1_nm $x $y y
        dict lappend drains $role $x
    }
    foreach role {A B} y [list $da_y $db_y] {
        set xs [dict get $drains $role]
        set bar [list [expr {[tcl::mathfunc::min {*}$xs] - $half - $far2}] [expr {$y - $half}] \
                      [expr {[tcl::mathfunc::max {*}$xs] + $half + $far2}] [expr {$y + $half}]]
        set bar [fill_area metal2 $bar x]
        paint_nm metal2 $bar
        dict set drains $role $bar
    }

    # s bar below both drain rows, every S stripe run down to it
    set s_top [expr {$db_y - $half - $far1 - $space1}]
    set s_x {}
    foreach stripe $stripes role $roles {
        if {$role eq "S"} {
            lassign $stripe mx0 my0 mx1 my1
            paint_nm metal1 [list $mx0 $my0 $mx1 $s_top]
            lappend s_x $mx0 $mx1
        }
    }
    set s [fill_area metal1 [list [tcl::mathfunc::min {*}$s_x] [expr {$s_top - $cut - 2 * $near1}] \
                                  [tcl::mathfunc::max {*}$s_x] $s_top] x]
    paint_nm metal1 $s

    # n-well over the PMOS row and its rail
    if {!$nmos} {
        set well [union [grow $rail [rule surround nsd nwell]] [dict get $device geometry well]]
        paint_nm nwell $well
    }

    return [dict create ga $ga gb $gb da [dict get $drains A] db [dict get $drains B] s $s rail $rail]
}
