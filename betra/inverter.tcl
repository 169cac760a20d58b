# ---------------------------------------------------------------------------
# inverter.tcl  CMOS inverter with taps
# ---------------------------------------------------------------------------

# betra::inverter -wn W -wp W -l L ?-nf N? -name CELL
# -wn and -wp are the total widths, split evenly over -nf fingers.
proc betra::inverter {args} {
    set command betra::inverter
    kit_check $command
    set option [options $command {wn required wp required l required nf 1 name required} $args]

    # checks, all before anything is drawn
    set fingers [count $command nf [dict get $option nf]]
    set length [length_nm $command l [dict get $option l]]
    set wn [length_nm $command wn [dict get $option wn]]
    set wp [length_nm $command wp [dict get $option wp]]
    set name [cell_name $command [dict get $option name]]
    set nfinger [check_device $command sg13_lv_nmos wn $wn $fingers $length]
    set pfinger [check_device $command sg13_lv_pmos wp $wp $fingers $length]
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }

    # devices
    set nmos [row_device sg13_lv_nmos $nfinger $length $fingers]
    set pmos [row_device sg13_lv_pmos $pfinger $length $fingers]
    lassign [row_origins $nmos $pmos] yn yp
    set dx [drain_offset $nmos $pmos]
    set span [device_span [list $nmos $pmos] [list 0 $dx]]

    # rows
    new_cell $command $name
    set nrow [draw_row $nmos mn [list 0 $yn] $span rail]
    set prow [draw_row $pmos mp [list $dx $yp] $span rail]
    row_well $prow

    # gates joined across the midline
    set gate [union [dict get $nrow gate_bar] [dict get $prow gate_bar]]
    paint_nm metal1 $gate

    # drains joined by a Metal2 trunk over the first stripe of both rows
    set x [lindex [dict get $nrow drain_x] 0]
    set width [dict get [contact_rule v1] size]
    set trunk [list [expr {$x - $width / 2}] [lindex [dict get $nrow drain_bar] 1] \
                    [expr {$x + $width / 2}] [lindex [dict get $prow drain_bar] 3]]
    paint_nm metal2 $trunk

    # ports
    pin_nm in  metal1 $gate
    pin_nm out metal2 $trunk
    pin_nm vdd metal1 [dict get $prow rail]
    pin_nm vss metal1 [dict get $nrow rail]
    return [result $name]
}
