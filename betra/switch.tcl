# ---------------------------------------------------------------------------
# switch.tcl  NMOS, PMOS and transmission-gate switches
# ---------------------------------------------------------------------------

# This proc hides Tcl's own switch command inside namespace betra, so code
# in the namespace must call it as ::switch.

# betra::switch -kind nmos|pmos|tgate -w W ?-l L? ?-nf N? ?-name CELL?
# -w is the total width of each device, split evenly over -nf fingers.
# The default name is KIND_wW, for example tgate_w1.
proc betra::switch {args} {
    set command betra::switch
    kit_check $command
    set lmin [dict get [::sg13g2::sg13_lv_nmos_defaults] lmin]
    set option [options $command [list kind required w required l $lmin nf 1 name ""] $args]

    # checks, all before anything is drawn
    set kind [dict get $option kind]
    if {$kind ni {nmos pmos tgate}} {
        error "$command: -kind \"$kind\" is not one of nmos, pmos or tgate"
    }
    set fingers [count $command nf [dict get $option nf]]
    set length [length_nm $command l [dict get $option l]]
    set width [length_nm $command w [dict get $option w]]
    set name [dict get $option name]
    if {$name eq ""} {
        set name ${kind}_w[string map {. p} [regsub {\.?0+$} [um $width] ""]]
    }
    set name [cell_name $command $name]
    set types [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos tgate {sg13_lv_nmos sg13_lv_pmos}} $kind]
    foreach type $types {
        set finger [check_device $command $type w $width $fingers $length]
    }
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }

    if {$kind eq "tgate"} {
        return [tgate $name $finger $length $fingers]
    }
    return [single $name [lindex $types 0] $finger $length $fingers]
}

# ---------------------------------------------------------------------------
# One device
# ---------------------------------------------------------------------------

proc betra::single {name type finger length fingers} {
    set device [row_device $type $finger $length $fingers]
    set poly [dict get $device geometry poly]
    set nmos [expr {$type eq "sg13_lv_nmos"}]
    set origin [expr {$nmos ? -[lindex $poly 3] : -[lindex $poly 1]}]

    new_cell betra::switch $name
    set row [draw_row $device m1 [list 0 $origin] [device_span [list $device]] bar "" 1]
    if {!$nmos} {
        row_well $row
    }

    pin_nm a   metal2 [dict get $row drain_bar]
    pin_nm b   metal1 [dict get $row source_bar]
    pin_nm ctl metal1 [dict get $row gate_bar]
    pin_nm [expr {$nmos ? "vss" : "vdd"}] metal1 [dict get $row rail]
    return [result $name]
}

# ---------------------------------------------------------------------------
# Transmission gate
# ---------------------------------------------------------------------------

proc betra::tgate {name finger length fingers} {
    set nmos [row_device sg13_lv_nmos $finger $length $fingers]
    set pmos [row_device sg13_lv_pmos $finger $length $fingers]
    lassign [row_origins $nmos $pmos] yn yp
    set dx [drain_offset $nmos $pmos]

    # b trunk to the right of both drain bars, clear in Metal2
    set via [contact_rule v1]
    set cut [dict get $via size]
    set half [expr {$cut / 2}]
    lassign [dict get $via m1] near1 far1
    lassign [dict get $via m2] near2 far2
    set reach 0
    foreach device [list $nmos $pmos] offset [list 0 $dx] {
        foreach stripe [dict get $device stripes] {
            if {[dict get $stripe role] eq "D"} {
                lassign [dict get $stripe metal] mx0 my0 mx1 my1
                set reach [expr {max($reach, ($mx0 + $mx1) / 2 + $offset + $half + $far2)}]
            }
        }
    }
    set grid [grid_nm]
    set xb [expr {$reach + [rule spacing metal2 metal2] + $half + $far2}]
    set xb [expr {int(ceil($xb / double($grid))) * $grid}]
    set bar_end [expr {$xb + $half + $far1}]
    lassign [device_span [list $nmos $pmos] [list 0 $dx]] xl xr
    set span [list $xl [expr {max($xr, $bar_end, $xb + $half + $far2)}]]

    # rows
    new_cell betra::switch $name
    set nrow [draw_row $nmos mn [list 0 $yn] $span bar $bar_end]
    set prow [draw_row $pmos mp [list $dx $yp] $span bar $bar_end]
    row_well $prow

    # a: drains joined over the first stripe of both rows
    set xa [lindex [dict get $nrow drain_x] 0]
    set trunk_a [list [expr {$xa - $half}] [lindex [dict get $nrow drain_bar] 1] \
                      [expr {$xa + $half}] [lindex [dict get $prow drain_bar] 3]]
    paint_nm metal2 $trunk_a

    # b: source bars joined on the right
    set nbar [dict get $nrow source_bar]
    set pbar [dict get $prow source_bar]
    set yb0 [expr {([lindex $nbar 1] + [lindex $nbar 3]) / 2}]
    set yb1 [expr {([lindex $pbar 1] + [lindex $pbar 3]) / 2}]
    via1_nm $xb $yb0 x
    via1_nm $xb $yb1 x
    set trunk_b [list [expr {$xb - $half}] [expr {$yb0 - $half}] [expr {$xb + $half}] [expr {$yb1 + $half}]]
    paint_nm metal2 $trunk_b

    # ports
    pin_nm a    metal2 $trunk_a
    pin_nm b    metal2 $trunk_b
    pin_nm ctl  metal1 [dict get $nrow gate_bar]
    pin_nm ctlb metal1 [dict get $prow gate_bar]
    pin_nm vdd  metal1 [dict get $prow rail]
    pin_nm vss  metal1 [dict get $nrow rail]
    return [result $name]
}
