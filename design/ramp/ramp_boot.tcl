# ---------------------------------------------------------------------------
# ramp_boot.tcl  Gate bootstrap of the ramp switches
# ---------------------------------------------------------------------------

# The two MIM units lie over the transistors. The bottom plate b comes down
# at the left edge of its Metal5 sheet, and the top plate t through a Metal5
# island left of the sheet. The signal ports leave on the left edge.

namespace eval ramp_boot {
    variable name        ramp_boot
    variable unit_side   5720
    variable length      130
    variable row_top     4600
    variable rail_width  300
    variable line_width  200
    variable stack_side  800

    # Magic's rules lack the kit's NW.b1, 1.8 um between n-wells of
    # different nets, and the KLayout deck joins the nets of the t well and
    # the vdd well through MT1's channel, so neither checks this gap. The
    # project's CHECK=wells of tools/check_layout.tcl does.
    variable well_gap    1800
}

# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------

proc ramp_boot::via_stack {low high x y axis} {
    for {set level $low} {$level <= $high} {incr level} {
        betra::via_nm $level $x $y $axis
    }
}

# A via area of LEVEL (1 to 4) over RECT, each pad grown by its larger
# surround. Returns the outline of both pads.
proc ramp_boot::via_area {level rect} {
    set rule [betra::contact_rule v$level]
    set outline $rect
    foreach layer [list metal$level metal[expr {$level + 1}]] key [list m$level m[expr {$level + 1}]] {
        set pad [betra::grow $rect [tcl::mathfunc::max {*}[dict get $rule $key]]]
        betra::paint_nm $layer $pad
        set outline [betra::union $outline $pad]
    }
    betra::paint_nm via$level $rect
    return $outline
}

proc ramp_boot::area_stack {low high rect} {
    set outline $rect
    for {set level $low} {$level <= $high} {incr level} {
        set outline [betra::union $outline [via_area $level $rect]]
    }
    return $outline
}

# Metal2 around a via pad, grown along AXIS to the layer's minimum area.
proc ramp_boot::metal2_fill {rect axis} {
    set rect [betra::fill_area metal2 $rect $axis]
    betra::paint_nm metal2 $rect
    return $rect
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

proc ramp_boot::middle {rect} {
    lassign [betra::normal $rect] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

proc ramp_boot::snap {value} {
    set grid [betra::grid_nm]
    return [expr {int(ceil($value / double($grid))) * $grid}]
}

# A horizontal line of WIDTH centred on Y from X0 to X1.
proc ramp_boot::line {x0 x1 y width} {
    set half [expr {$width / 2}]
    return [list $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
}

# A vertical strip of WIDTH centred on X from Y0 to Y1.
proc ramp_boot::strip {x y0 y1 width} {
    set half [expr {$width / 2}]
    return [betra::normal [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]]
}

# The drain stripe of a drawn row, as its centre x.
proc ramp_boot::drain_x {row} {
    return [lindex [dict get $row drain_x] 0]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc ramp_boot::draw {} {
    variable name
    variable unit_side
    variable length
    variable row_top
    variable rail_width
    variable line_width
    variable stack_side
    variable well_gap

    betra::kit_check ramp_boot
    set metal1_space [betra::rule spacing metal1 metal1]
    set metal2_space [betra::rule spacing metal2 metal2]
    set via1         [betra::contact_rule v1]
    set half_cut     [expr {[dict get $via1 size] / 2}]
    set pad_half     [expr {$half_cut + [lindex [dict get $via1 m1] 1]}]
    set half_line    [expr {$line_width / 2}]

    # devices, one generated cell for each size
    set nmos_wide   [betra::row_device sg13_lv_nmos 1000 $length 1]
    set nmos_narrow [betra::row_device sg13_lv_nmos  600 $length 1]
    set pmos_wide   [betra::row_device sg13_lv_pmos 1000 $length 1]
    set pmos_narrow [betra::row_device sg13_lv_pmos  500 $length 1]
    set unit        [betra::cap_unit $unit_side]
    set devices [dict create mb2 $nmos_wide mg2 $nmos_narrow mg1 $nmos_narrow mb1 $nmos_wide \
                             mh2 $nmos_wide mt1 $pmos_wide   mtg $pmos_wide   mh1 $pmos_narrow]

    # ---------------------------------------------------------------------
    # Columns
    # ---------------------------------------------------------------------

    # NMOS from the left: MB2 MG2 MG1 MB1 MH2. MT1 stands over MB2 (gates
    # on g), MTG over MG2 (drains on g) and MH1 over MH2 (gates on on,
    # drains on h). Every row has its drain on the left stripe.
    lassign [dict get $nmos_wide geometry diffusion] diffusion_left -> diffusion_right
    set pitch [expr {$diffusion_right - $diffusion_left + [betra::rule spacing ndiff ndiff]}]
    set stripe [lindex [middle [dict get [lindex [dict get $pmos_wide stripes] 0] metal]] 0]
    lassign [dict get $pmos_wide geometry well] wide_well_left -> wide_well_right
    lassign [dict get $pmos_narrow geometry well] narrow_well_left -> narrow_well_right
    lassign [dict get [lindex [dict get $nmos_wide gates] 0] metal] join_left -> join_right

    # MTG's gate is reached left of the g trunk over its drain, so MT1
    # stands off until that via clears MT1's gate bar.
    set h_via [expr {$stripe - $half_line - $metal2_space - $pad_half}]
    set bar [betra::fill_area metal1 [dict get $pmos_wide gate_bar] x]
    set t_pitch [snap [expr {[lindex $bar 2] + $metal1_space + $pad_half - $h_via}]]

    set x_mb2 [expr {-$wide_well_left}]
    set x_mg2 [expr {$x_mb2 + $t_pitch}]
    set x_mg1 [expr {$x_mg2 + $pitch}]
    set x_mb1 [expr {$x_mg1 + $pitch}]
    set x_mh2 [snap [expr {max($x_mb1 + $pitch,
                               $x_mg2 + $wide_well_right + $well_gap - $narrow_well_left)}]]
    set columns [dict create mb2 $x_mb2 mg2 $x_mg2 mg1 $x_mg1 mb1 $x_mb1 mh2 $x_mh2 \
                             mt1 $x_mb2 mtg $x_mg2 mh1 $x_mh2]

    # ---------------------------------------------------------------------
    # Rows
    # ---------------------------------------------------------------------

    # NMOS diffusion bottoms lie on y = 0 and PMOS diffusion tops on
    # row_top, which puts the vdd rail on the top edge of the MIM sheet.
    betra::new_cell ramp_boot $name

    # tap spans meet halfway between neighbours
    set order {mb2 mg2 mg1 mb1 mh2}
    set bounds [list [expr {$x_mb2 - $pitch / 2}]]
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        lappend bounds [snap [expr {([dict get $columns $left] + [dict get $columns $right]) / 2}]]
    }
    lappend bounds [expr {$x_mh2 + $pitch / 2}]

    # MG1 is drawn first, so that MG2's source bar (mid) can stop a spacing
    # short of MG1's own.
    set rows [dict create]
    foreach key {mg1 mb2 mg2 mb1 mh2} {
        set device [dict get $devices $key]
        set index [lsearch $order $key]
        set origin [list [dict get $columns $key] [expr {-[lindex [dict get $device geometry diffusion] 1]}]]
        set bar_end ""
        if {$key eq "mg2"} {
            set mid_x [expr {[lindex [dict get $rows mg1 source_bar] 0] - $metal1_space - $pad_half}]
            set bar_end [expr {$mid_x + $pad_half}]
        }
        dict set rows $key [betra::draw_row $device $key $origin \
                                [lrange $bounds $index [expr {$index + 1}]] bar $bar_end]
    }

    # PMOS rails end a well surround inside their wells
    set reach [betra::rule surround nsd nwell]
    set middle_t [snap [expr {($x_mb2 + $x_mg2) / 2}]]
    set spans [dict create \
        mt1 [list [expr {$x_mb2 + $wide_well_left + $reach}] $middle_t] \
        mtg [list $middle_t [expr {$x_mg2 + $wide_well_right - $reach}]] \
        mh1 [list [expr {$x_mh2 + $narrow_well_left + $reach}] [expr {$x_mh2 + $narrow_well_right - $reach}]]]
    foreach key {mt1 mtg mh1} {
        set device [dict get $devices $key]
        set origin [list [dict get $columns $key] \
                         [expr {$row_top - [lindex [dict get $device geometry diffusion] 3]}]]
        dict set rows $key [betra::draw_row $device $key $origin [dict get $spans $key] rail]
    }

    # t well over MT1 and MTG, vdd well over MH1
    betra::paint_nm nwell [betra::union [betra::row_well [dict get $rows mt1]] \
                                        [betra::row_well [dict get $rows mtg]]]
    betra::row_well [dict get $rows mh1]

    # channel between the gate bars of the two rows
    set channel_low  [tcl::mathfunc::max {*}[lmap key $order {lindex [dict get $rows $key gate_bar] 3}]]
    set channel_high [tcl::mathfunc::min {*}[lmap key {mt1 mtg mh1} {lindex [dict get $rows $key gate_bar] 1}]]

    # ---------------------------------------------------------------------
    # Outline
    # ---------------------------------------------------------------------

    # The Metal5 sheet of the two bottom plates sets the cell's height, with
    # the vss rail on its lower edge and the vdd rail on its upper edge.
    lassign [dict get $unit bottom] plate_left plate_bottom plate_right plate_top
    set plate_side  [expr {$plate_top - $plate_bottom}]
    set unit_pitch  [expr {$unit_side + [betra::rule spacing mimcap mimcap]}]
    set cell_bottom [lindex [dict get $rows mb2 rail] 1]
    set cell_top    [expr {$cell_bottom + $plate_side}]
    set cell_right  [expr {$plate_side + $unit_pitch}]
    set sheet       [list 0 $cell_bottom $cell_right $cell_top]

    set t_rail [betra::union [dict get $rows mt1 rail] [dict get $rows mtg rail]]
    set vdd_bottom [expr {[lindex $t_rail 3] + $metal1_space}]
    if {$cell_top - $vdd_bottom < $rail_width} {
        error "ramp_boot: the vdd rail has no room above the t rail, lower row_top"
    }

    # ---------------------------------------------------------------------
    # Capacitor
    # ---------------------------------------------------------------------

    set mims {}
    set tops {}
    foreach index {0 1} {
        set x [expr {-$plate_left + $index * $unit_pitch}]
        set y [expr {$cell_bottom - $plate_bottom}]
        betra::place_nm [dict get $unit cell] cb$index $x $y
        lappend mims [betra::shift [dict get $unit mim] $x $y]
        lappend tops [betra::shift [dict get $unit top] $x $y]
    }

    # top plates joined across the MIM gap
    lassign $tops first second
    betra::paint_nm metal6 [list [lindex $first 2] [lindex $first 1] [lindex $second 0] [lindex $first 3]]

    # t island left of the sheet: the stack down to Metal2 under the top
    # edge, and a column of two TopVia1 cuts below it
    set via5        [betra::contact_rule v5]
    set via5_side   [dict get $via5 size]
    set via5_height [expr {2 * $via5_side + [betra::rule spacing via5 via5]}]
    set surround    [lindex [dict get [betra::contact_rule v4] m5] 1]
    set island_right [expr {[lindex $sheet 0] - [betra::wide_space metal5]}]
    set island_left  [expr {$island_right - $stack_side - 2 * $surround}]

    set stack [list [expr {$island_left + $surround}] [expr {$cell_top - $surround - $stack_side}] \
                    [expr {$island_right - $surround}] [expr {$cell_top - $surround}]]
    area_stack 2 4 $stack
    set t_y [lindex [middle $t_rail] 1]
    via_area 1 [list [lindex $stack 0] [expr {$t_y - $half_cut}] [lindex $stack 2] [expr {$t_y + $half_cut}]]

    set via5_top  [expr {[lindex $stack 1] - $surround}]
    set via5_rect [list [expr {$island_right - $via5_side}] [expr {$via5_top - $via5_height}] \
                        $island_right $via5_top]
    betra::paint_nm via5 $via5_rect
    betra::paint_nm metal5 [list $island_left [lindex $via5_rect 1] $island_right $cell_top]

    # Magic's MIM.e reports this strap, as it does any TopMetal1 that leaves
    # a Vmim, because its rule never counts painted metal6 as joined to the
    # MIM. The KLayout deck measures MIM.e on the real shapes.
    set t_pad [betra::grow $via5_rect [lindex [dict get $via5 m6] 0]]
    set t_strap [list [lindex $t_pad 0] [lindex $t_pad 1] [lindex $first 0] [lindex $t_pad 3]]
    if {[lindex $t_strap 3] - [lindex $t_strap 1] < [betra::rule width metal6]} {
        error "ramp_boot: the TopMetal1 strap to the t island is too narrow"
    }
    betra::paint_nm metal6 $t_strap
    set cell_left [lindex $t_pad 0]

    # b down at the sheet's left edge, every Via4 a MIM.i spacing from the MIMs
    set mim_clear [expr {[lindex [lindex $mims 0] 0] - [betra::rule spacing mimcap via4]}]
    set b_y [lindex [middle [dict get $rows mb2 drain_bar]] 1]
    set b_stack [list [expr {$mim_clear - $stack_side}] [expr {$b_y - $stack_side / 2}] \
                      $mim_clear [expr {$b_y + $stack_side / 2}]]
    set b_pad [area_stack 3 4 $b_stack]
    betra::paint_nm metal5 [list [lindex $b_pad 0] [lindex $b_pad 1] [lindex $sheet 0] [lindex $b_pad 3]]

    # ---------------------------------------------------------------------
    # Rails
    # ---------------------------------------------------------------------

    # Each tap row is drawn again as one strip. Rows drawn apart end their
    # contacts 140 nm from each other, under the contact spacing.
    betra::tap_nm psd [betra::union {*}[lmap key $order {dict get $rows $key rail}]]
    betra::tap_nm nsd $t_rail

    set vss_rail [list $cell_left $cell_bottom $cell_right [lindex [dict get $rows mb2 rail] 3]]
    set vdd_rail [list $cell_left $vdd_bottom $cell_right $cell_top]
    betra::paint_nm metal1 $vss_rail
    betra::paint_nm metal1 $vdd_rail

    # MH1's tap rail up into vdd, and the t rail out to the island
    lassign [dict get $rows mh1 rail] x0 -> x1 y1
    betra::paint_nm metal1 [list $x0 $y1 $x1 $vdd_bottom]
    betra::paint_nm metal1 [list $island_left [lindex $t_rail 1] [lindex $t_rail 0] [lindex $t_rail 3]]

    # MB1 and MG1 sources down to the vss rail
    foreach key {mb1 mg1} {
        lassign [dict get $rows $key source_bar] x0 y0 x1
        betra::paint_nm metal1 [list $x0 [lindex $vss_rail 3] $x1 $y0]
    }

    # ---------------------------------------------------------------------
    # Wiring
    # ---------------------------------------------------------------------

    # mid: MG2's source bar onto MG1's drain
    set mid_y [lindex [middle [dict get $rows mg2 source_bar]] 1]
    betra::via_nm 1 $mid_x $mid_y x
    lassign [betra::normal [dict get $rows mg1 drain_bar]] x0 -> x1 y1
    betra::paint_nm metal2 [list [expr {min($mid_x - $pad_half, $x0)}] [expr {$mid_y - $half_cut}] $x1 $y1]

    # b: a Metal3 line over the drains of MB2 and MB1 and the source of MH2
    foreach key {mb2 mb1} {
        betra::via_nm 2 [drain_x [dict get $rows $key]] $b_y x
        metal2_fill [dict get $rows $key drain_bar] x
    }
    lassign [middle [dict get $rows mh2 source_bar]] x y
    betra::via_nm 1 $x $y x
    betra::via_nm 2 $x $b_y x
    metal2_fill [strip $x [expr {$y - $half_cut}] [expr {$b_y + $half_cut}] $line_width] y
    betra::paint_nm metal3 [line [lindex $b_pad 0] [expr {$x + $pad_half}] $b_y $line_width]

    # vcm: MB2's source bar out to the left edge
    lassign [dict get $rows mb2 source_bar] -> y0 x1 y1
    set vcm_line [list $cell_left $y0 $x1 $y1]
    betra::paint_nm metal1 $vcm_line

    # g: trunk over the drains of MG2 and MTG, MB2 and MT1 gates joined,
    # and a Metal1 line from the trunk out to the left edge
    set g_x [drain_x [dict get $rows mg2]]
    set g_trunk [strip $g_x [lindex [betra::normal [dict get $rows mg2 drain_bar]] 1] \
                        [lindex [dict get $rows mtg drain_bar] 3] $line_width]
    betra::paint_nm metal2 $g_trunk
    betra::paint_nm metal1 [list [expr {$x_mb2 + $join_left}] [lindex [dict get $rows mb2 gate_bar] 1] \
                                 [expr {$x_mb2 + $join_right}] [lindex [dict get $rows mt1 gate_bar] 3]]
    set g_y [snap [expr {$channel_low + ($channel_high - $channel_low) / 4}]]
    betra::via_nm 1 $g_x $g_y x
    set g_line [line $cell_left [expr {$g_x + $pad_half}] $g_y $line_width]
    betra::paint_nm metal1 $g_line

    # h: trunk over the drains of MH2 and MH1, a Metal3 track to MTG's gate
    set h_x [drain_x [dict get $rows mh2]]
    betra::paint_nm metal2 [strip $h_x [lindex [betra::normal [dict get $rows mh2 drain_bar]] 1] \
                                  [lindex [dict get $rows mh1 drain_bar] 3] $line_width]
    lassign [dict get $rows mtg gate_bar] -> y0 x1 y1
    set h_y [expr {($y0 + $y1) / 2}]
    set h_gate_x [expr {$x_mg2 + $h_via}]
    betra::paint_nm metal1 [list [expr {$h_gate_x - $pad_half}] $y0 $x1 $y1]
    via_stack 1 2 $h_gate_x $h_y x
    metal2_fill [line [expr {$h_gate_x - $pad_half}] [expr {$h_gate_x + $pad_half}] $h_y $line_width] y
    betra::via_nm 2 $h_x $h_y x
    betra::paint_nm metal3 [line [expr {$h_gate_x - $pad_half}] [expr {$h_x + $pad_half}] $h_y $line_width]

    # on: MH2 and MH1 gates joined, a Metal3 track out to the left edge
    set on_join [list [expr {$x_mh2 + $join_left}] [lindex [dict get $rows mh2 gate_bar] 1] \
                      [expr {$x_mh2 + $join_right}] [lindex [dict get $rows mh1 gate_bar] 3]]
    betra::paint_nm metal1 $on_join
    set on_y [snap [expr {($channel_low + $channel_high) / 2}]]
    set on_x [expr {$h_x + $half_line + $metal2_space + $pad_half}]
    betra::paint_nm metal1 [line [lindex $on_join 0] [expr {$on_x + $pad_half}] $on_y $line_width]
    via_stack 1 2 $on_x $on_y x
    metal2_fill [line [expr {$on_x - $pad_half}] [expr {$on_x + $pad_half}] $on_y $line_width] y
    set on_line [line $cell_left [expr {$on_x + $pad_half}] $on_y $line_width]
    betra::paint_nm metal3 $on_line

    # onb: MG1 and MB1 gates joined, a Metal3 track out to the left edge
    set low  [dict get $rows mg1 gate_bar]
    set high [dict get $rows mb1 gate_bar]
    betra::paint_nm metal1 [list [expr {$x_mg1 + $join_left}] [lindex $low 1] \
                                 [expr {$x_mg1 + $join_right}] [lindex $high 3]]
    betra::paint_nm metal1 [list [expr {$x_mg1 + $join_left}] [lindex $high 1] [lindex $high 2] [lindex $high 3]]
    set onb_x [snap [expr {($x_mg1 + $x_mb1) / 2}]]
    set onb_y [lindex [middle $high] 1]
    via_stack 1 2 $onb_x $onb_y x
    metal2_fill [line [expr {$onb_x - $pad_half}] [expr {$onb_x + $pad_half}] $onb_y $line_width] y
    set onb_line [line $cell_left [expr {$onb_x + $pad_half}] $onb_y $line_width]
    betra::paint_nm metal3 $onb_line

    # vdd: MT1's drain up to the rail
    set vdd_y [lindex [middle $vdd_rail] 1]
    set x [drain_x [dict get $rows mt1]]
    betra::paint_nm metal2 [strip $x [lindex [dict get $rows mt1 drain_bar] 1] $vdd_y $line_width]
    betra::via_nm 1 $x $vdd_y y

    # vdd: MG2's gate up to the rail, as far from the g trunk as MG1's gate
    # bar allows
    set gate [dict get $rows mg2 gate_bar]
    set x [expr {[lindex [dict get $rows mg1 gate_bar] 0] - $metal1_space - $pad_half}]
    set y [lindex [middle $gate] 1]
    betra::paint_nm metal1 [list [lindex $gate 0] [lindex $gate 1] [expr {$x + $pad_half}] [lindex $gate 3]]
    betra::via_nm 1 $x $y x
    betra::paint_nm metal2 [strip $x $y $vdd_y $line_width]
    betra::via_nm 1 $x $vdd_y y

    # ---------------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------------

    betra::pin_nm vss metal1 $vss_rail
    betra::pin_nm vdd metal1 $vdd_rail
    betra::pin_nm vcm metal1 $vcm_line
    betra::pin_nm g   metal1 $g_line
    betra::pin_nm on  metal3 $on_line
    betra::pin_nm onb metal3 $onb_line
    return [betra::result $name]
}

ramp_boot::draw
