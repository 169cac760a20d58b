# ---------------------------------------------------------------------------
# gate.tcl  Inverter, NAND and NOR gates with pins on Metal3
# ---------------------------------------------------------------------------

# betra::gate -kind inv|nand2|nand3|nor2 -wn W -wp W -l L ?-nfn N? ?-nfp N? ?-name CELL?
#
# Each input is one finger of the NMOS row and one of the PMOS row, in the
# order a, b, c from the left, so a series stack shares its diffusion with
# no contact between fingers of one net. -wn and -wp are the widths of each
# device. An inverter splits them over -nfn and -nfp fingers. Inputs and
# the output are brought up to Metal3 pads, so a row of gates is wired
# over the top in Metal3 and Metal4.

proc betra::gate {args} {
    set command betra::gate
    kit_check $command
    set option [options $command {kind required wn required wp required l required
                                  nfn 1 nfp 1 name ""} $args]

    # checks, all before anything is drawn
    set kind [dict get $option kind]
    if {$kind ni {inv nand2 nand3 nor2}} {
        error "$command: -kind \"$kind\" is not one of inv, nand2, nand3 or nor2"
    }
    set inputs [dict get {inv 1 nand2 2 nand3 3 nor2 2} $kind]
    set length [length_nm $command l [dict get $option l]]
    set wn [length_nm $command wn [dict get $option wn]]
    set wp [length_nm $command wp [dict get $option wp]]
    set nfn [count $command nfn [dict get $option nfn]]
    set nfp [count $command nfp [dict get $option nfp]]
    if {$kind ne "inv"} {
        foreach name {nfn nfp} {
            if {[set $name] != 1} {
                error "$command: -$name applies to -kind inv only, a $kind has one finger per input"
            }
        }
        set nfn $inputs
        set nfp $inputs
        set wn [expr {$wn * $inputs}]
        set wp [expr {$wp * $inputs}]
    }
    set nfinger [check_device $command sg13_lv_nmos wn $wn $nfn $length]
    set pfinger [check_device $command sg13_lv_pmos wp $wp $nfp $length]
    set name [dict get $option name]
    if {$name eq ""} {
        set name ${kind}_[gate_size [length_nm $command wn [dict get $option wn]]]
        append name _[gate_size [length_nm $command wp [dict get $option wp]]]
        set lmin [expr {round([dict get [::sg13g2::sg13_lv_nmos_defaults] lmin] * 1000.0)}]
        if {$length != $lmin} {
            append name _l[gate_size $length]
        }
    }
    set name [cell_name $command $name]
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }

    # Devices are generated before their fit can be judged, so a gate that
    # does not fit removes them again.
    set before [cellname list allcells]
    if {[catch {gate_devices $command $kind $nfinger $pfinger $length $nfn $nfp $wn $wp} plan]} {
        foreach cell [cellname list allcells] {
            if {$cell ni $before} {
                cellname delete $cell
            }
        }
        error $plan
    }
    dict with plan {}

    # rows
    new_cell $command $name
    set joined [expr {$kind eq "inv"}]
    set nrow [draw_row $nmos mn [list 0 $yn] $span rail "" 0 $joined]
    set prow [draw_row $pmos mp [list $dx $yp] $span rail "" 0 $joined]
    set well [row_well $prow]

    # inputs
    if {$joined} {
        set bar [union [dict get $nrow gate_bar] [dict get $prow gate_bar]]
        paint_nm metal1 $bar
        set columns [list [dict create x [lindex $input_x 0] rect $bar]]
    }
    set pads {}
    foreach column $columns {
        paint_nm metal1 [dict get $column rect]
        lappend pads [gate_access [dict get $column x] 0]
    }

    # output trunk joins both drain bars on the right
    set nbar [dict get $nrow drain_bar]
    set pbar [dict get $prow drain_bar]
    foreach bar [list $nbar $pbar] {
        paint_nm metal2 [list [lindex $bar 0] [lindex $bar 1] [expr {$xt + $half + $far2}] [lindex $bar 3]]
    }
    set trunk [list [expr {$xt - $half}] [lindex $nbar 1] [expr {$xt + $half}] [lindex $pbar 3]]
    paint_nm metal2 $trunk

    # The drain vias' pads stand past the bars, so a pad close to the trunk
    # would leave a notch under the Metal2 spacing. Such gaps are filled.
    foreach row [list $nrow $prow] {
        set y [dict get $row via_y]
        foreach x [dict get $row drain_x] {
            set gap [expr {abs($x - $xt) - $cut}]
            if {$gap > 0 && $gap < [rule spacing metal2 metal2]} {
                paint_nm metal2 [list [expr {min($x, $xt) - $half}] [expr {$y - $half - $far2}] \
                                      [expr {max($x, $xt) + $half}] [expr {$y + $half + $far2}]]
            }
        }
    }
    set yt [expr {([lindex $pbar 1] + [lindex $pbar 3]) / 2}]
    via_nm 2 $xt $yt x y
    set out [fill_area metal3 [pad_rect v2 m3 $xt $yt] y]
    paint_nm metal3 $out

    # ports
    set names [expr {$kind eq "inv" ? "in" : [lrange {a b c} 0 [expr {$inputs - 1}]]}]
    foreach net $names pad $pads {
        pin_nm $net metal3 $pad
    }
    pin_nm out metal3 $out
    pin_nm vdd metal1 [dict get $prow rail]
    pin_nm vss metal1 [dict get $nrow rail]
    return [dict replace [result $name] well [rect_um $well]]
}

# Devices, rows, input columns and the trunk of a gate, as a dict, or an
# error where they do not fit
proc betra::gate_devices {command kind nfinger pfinger length nfn nfp wn wp} {
    set nmos [row_device sg13_lv_nmos $nfinger $length $nfn]
    set pmos [row_device sg13_lv_pmos $pfinger $length $nfp]
    ::switch -- $kind {
        nand2 - nand3 {
            set nmos [stack_roles $nmos D S]
        }
        nor2 {
            set pmos [stack_roles $pmos S D]
        }
    }
    lassign [row_origins $nmos $pmos] yn yp
    set dx [expr {$kind eq "inv" ? [drain_offset $nmos $pmos] : 0}]
    set columns [gate_columns $nmos $pmos $dx $yn $yp $kind]

    # access to the inputs and the output trunk
    set via [contact_rule v1]
    set cut [dict get $via size]
    set half [expr {$cut / 2}]
    set pitch [expr {$cut + [rule spacing metal3 metal3]}]
    set input_x [lmap column $columns {dict get $column x}]
    set xt [expr {[tcl::mathfunc::max {*}$input_x] + $pitch}]
    set far2 [lindex [dict get $via m2] 1]
    lassign [device_span [list $nmos $pmos] [list 0 $dx]] xl xr
    set span [list $xl [expr {max($xr, $xt + $half + $far2)}]]

    set nedge [expr {$yn + [lindex [dict get $nmos geometry diffusion] 1]}]
    set pedge [expr {$yp + [lindex [dict get $pmos geometry diffusion] 3]}]
    lassign [fill_area metal2 [pad_rect v1 m2 0 0] y] - low - high
    set space [rule spacing metal2 metal2]
    if {$low - $nedge - $far2 < $space || $pedge - $far2 - $high < $space} {
        error "$command: no room for the inputs' Metal2 between the drain bars of [um $wn] and [um $wp] um"
    }

    return [dict create nmos $nmos pmos $pmos yn $yn yp $yp dx $dx columns $columns \
                xt $xt span $span cut $cut half $half far2 $far2 input_x $input_x]
}

# A size in um for a cell name, 0.6 as 0p6
proc betra::gate_size {nm} {
    return [string map {. p} [regsub {\.?0+$} [um $nm] ""]]
}

# Roles of a series stack: FIRST on the leftmost stripe, LAST on the
# rightmost, and the nodes between unwired
proc betra::stack_roles {device first last} {
    set stripes [dict get $device stripes]
    set count [llength $stripes]
    set ordered {}
    for {set index 0} {$index < $count} {incr index} {
        set role [expr {$index == 0 ? $first : ($index == $count - 1 ? $last : "-")}]
        lappend ordered [dict replace [lindex $stripes $index] role $role]
    }
    dict set device stripes $ordered
    return $device
}

# One Metal1 column per input, from the NMOS gate contact across the
# midline to the PMOS gate contact above it. The PMOS row is placed at DX,
# and both rows at YN and YP. For an inverter, whose bars are joined by
# the caller, only the x of its access is returned.
proc betra::gate_columns {nmos pmos dx yn yp kind} {
    set ngates [dict get $nmos gates]
    set pgates [dict get $pmos gates]
    set nbar [shift [dict get $nmos gate_bar] 0 $yn]
    set pbar [shift [dict get $pmos gate_bar] $dx $yp]
    if {$kind eq "inv"} {
        lassign [dict get [lindex $ngates 0] metal] x0 - x1
        return [list [dict create x [expr {($x0 + $x1) / 2}]]]
    }
    set columns {}
    foreach ngate $ngates pgate $pgates {
        lassign [dict get $ngate metal] x0 - x1
        lassign [shift [dict get $pgate metal] $dx 0] p0 - p1
        if {$x0 != $p0 || $x1 != $p1} {
            error "betra::gate: -wn and -wp give fingers of different pitch, so the NMOS and\
                   PMOS gate contacts of one input do not line up"
        }
        set rect [list $x0 [lindex $nbar 1] $x1 [lindex $pbar 3]]
        lappend columns [dict create x [expr {($x0 + $x1) / 2}] rect $rect]
    }
    return $columns
}

# The pad rectangle of contact RULE on LAYER's key KEY around (X, Y),
# extended along y
proc betra::pad_rect {rule key x y} {
    set rule [contact_rule $rule]
    set half [expr {[dict get $rule size] / 2}]
    lassign [dict get $rule $key] near far
    return [list [expr {$x - $half - $near}] [expr {$y - $half - $far}] \
                 [expr {$x + $half + $near}] [expr {$y + $half + $far}]]
}

# Via1 and Via2 at (X, Y) on an input column, with Metal2 and Metal3 grown
# to their area. Returns the Metal3 pad.
proc betra::gate_access {x y} {
    via_nm 1 $x $y y
    paint_nm metal2 [fill_area metal2 [pad_rect v1 m2 $x $y] y]
    via_nm 2 $x $y y
    set pad [fill_area metal3 [pad_rect v2 m3 $x $y] y]
    paint_nm metal3 $pad
    return $pad
}
