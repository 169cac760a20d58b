# ---------------------------------------------------------------------------
# ramp_core.tcl  Analog core of ramp inside a guard ring
# ---------------------------------------------------------------------------

# Two rows of devices face a channel of Metal4 tracks, one track per net.
# Pins of the lower row rise to it in Metal3 and pins of the upper row drop
# to it in Metal5, so the wires of the two rows never meet. The upper row
# holds the amplifier: the clamps in one column, the output stage, A2T, the
# series devices in one column, A2B, A1 and its resistors, then the holds
# and the auto-zero switches. Its inner nodes never reach the channel. The
# gates of MCP and MCN, the sources of A1, A2T and A2B, and V_A are wired
# across the gaps and over the rails of the row in Metal1 and Metal2, and
# A1's input runs over the VSS rail to the end of the main channel, where
# a shield of VSS keeps it and V_X from the switching nets. C2, C3 and the
# offset chains lie above the upper row over a channel of their own, each
# chain ending over its switches at the far end of the band, and XRO runs
# along the bottom edge from XBO to XSO.

namespace eval ramp_core {
    variable folder [file dirname [file normalize [info script]]]
    variable body   ramp_core_body
    variable name   ramp_core

    # items of each row from the left, the lower row first
    variable rows {
        {
            boot  XBO
            nmos  XSCA
            boot  XBCA
            tgate {XPCN XPCP}
            tgate {XSIN XSIP}
            nmos  XSO
            tgate {XPON XPOP}
        }
        {
            tgate {XPXN XPXP}
            nmos  XSXD
            nmos  XSX
            boot  XBX
            tgate {XOTM XOTP}
            nmos  XOTN
            tgate {XHTN XHTP}
            column {XKN XKP}
            stage {XMCN XMCP}
            stage {XA2TN XA2TP}
            column {XA2TS XA2BS}
            stage {XA2BN XA2BP}
            stage {XA1N XA1P}
            res   {XRA1N XRA1P}
            tgate {XHBN XHBP}
            tgate {XAZN XAZP}
            tgate {XAZDN XAZDP}
            nmos  XPDA
            tgate {XOBM XOBP}
            nmos  XOBN
        }
    }

    # resistor in the gate line of the VOUT reset
    variable gate_resistor XRO

    # gates of MCP and MCN, and the output of A1, wired in the upper row
    variable local_nets {vbp vbn va}

    # Stages whose input leaves through a stack on its own gate bar, so the
    # gap on their left stays free for the gate line of MCP
    variable gates_in_place {XA2TN}

    # Pins taken out on the other side of their item. The source of A2B's
    # series device leaves on the left, towards the series devices, and the
    # input of A1 on the right, clear of its own output trunk.
    variable sides {XA2BN {ps left} XA1N {in right}}

    # Sources of A1 and of A2T and A2B, each joined to its resistor or
    # series device across the gap beside the stage
    variable pair_nets {a1ns a1ps a2ts a2bs}

    # Input of A1, run over the VSS rail of the upper row from A1 to its
    # switches, and on a channel track only from there to its port, so it
    # lies beside no track of a switching net
    variable rail_nets {a1in}

    # ports at the ends of the channel tracks
    variable left_ports  {VIN VCM EN enb p1a p1ab p1vb p1vd p2i p2b ser serb
                          xon xonb oon oonb con conb hon honb}
    variable right_ports {vx ca_l a1in VOUT}

    # Nets whose track lies beside no track of a switching net, each with
    # the nets that may lie beside it. V_X and the left plate of C_A must
    # not couple, and EN and enb move at power-down and wake.
    variable guarded {
        vx   {VCM VSS a1in}
        a1in {VCM VSS vx}
        ca_l {VCM VSS VIN}
    }

    # Tracks of the main channel from below and from above, and of the
    # upper channel from below, a list of nets each. VSS is a shield along
    # the whole channel.
    variable main_order  {ca_l VIN VCM}
    variable main_top    {a1in vx VSS}
    variable upper_order {{a2t a2b} {ost osb}}

    # clearances in nm
    variable margin      300
    variable least_gap   400
    variable track_clear 400
    variable rail_width  300
    variable rail_gap    220
    variable head_reach  300
    variable res_pitch   1400
    variable res_drop    600
    variable res_clear   600
    variable overlap     10

    # EXTBlock past the poly of an rppd (Rppd.d of the kit's KLayout deck,
    # which Magic's rules do not hold)
    variable extblock_reach 180
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# The devices of SUBCKT in the SPICE file PATH, as a dict of instance to
# {nodes NODES model MODEL NAME VALUE ...}, lengths and widths in nm.
proc ramp_core::netlist {path subckt} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set devices [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match {[Xx]*} $first]} {
            continue
        }
        set nodes {}
        set values [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] [spice_value $value]
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        dict set devices [lindex $words 0] [dict merge $values \
            [dict create nodes [lrange $nodes 0 end-1] model $model]]
    }
    if {[dict size $devices] == 0} {
        error "ramp_core: $path holds no devices of .subckt $subckt"
    }
    return $devices
}

# A length in um, written with its u, as nm, or a plain count.
proc ramp_core::spice_value {text} {
    if {[regexp {^([0-9]*\.?[0-9]+)u$} $text -> number]} {
        return [expr {round($number * 1000.0)}]
    }
    if {[string is integer -strict $text]} {
        return $text
    }
    error "ramp_core: value $text is neither a length in um nor a count"
}

proc ramp_core::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "ramp_core: $name is not a device of .subckt ramp_core"
    }
    return [dict get $devices $name]
}

# Drain, gate, source and body of a MOS device, checked against its kind.
proc ramp_core::mos {name type} {
    set entry [device $name]
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
    if {[dict get $entry model] ne $model} {
        error "ramp_core: $name is a [dict get $entry model], the floorplan takes it for $model"
    }
    lassign [dict get $entry nodes] drain gate source bulk
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    if {$bulk ne $rail} {
        error "ramp_core: the body of $name is $bulk, a drawn $type sits on $rail"
    }
    foreach key {w l ng} {
        if {![dict exists $entry $key]} {
            error "ramp_core: $name has no $key"
        }
    }
    return [dict create drain $drain gate $gate source $source w [dict get $entry w] \
                l [dict get $entry l] ng [dict get $entry ng]]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

proc ramp_core::nm {rect} {
    return [lmap value $rect {expr {round($value * 1000.0)}}]
}

proc ramp_core::middle {rect} {
    lassign [betra::normal $rect] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

proc ramp_core::snap {value} {
    set grid [betra::grid_nm]
    return [expr {int(round($value / double($grid))) * $grid}]
}

# A vertical strip of WIDTH centred on X from Y0 to Y1.
proc ramp_core::strip {x y0 y1 width} {
    set half [expr {$width / 2}]
    return [betra::normal [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]]
}

# A rectangle reaching DX and DY from (X, Y).
proc ramp_core::about {x y dx dy} {
    return [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}

# A horizontal line of WIDTH centred on Y from X0 to X1.
proc ramp_core::line {x0 x1 y width} {
    set half [expr {$width / 2}]
    return [betra::normal [list $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]]
}

# The nwell rectangles painted in CELL, in nm.
proc ramp_core::wells {cell} {
    set rects [betra::mag_rects [betra::saved_text $cell]]
    return [expr {[dict exists $rects nwell] ? [dict get $rects nwell] : {}}]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# A switch from betra::switch, one cell for each kind and size.
proc ramp_core::switch_cell {kind width length fingers} {
    variable made
    set lmin [expr {round([dict get [::sg13g2::sg13_lv_nmos_defaults] lmin] * 1000.0)}]
    set name ${kind}_w[string map {. p} [regsub {\.?0+$} [betra::um $width] ""]]
    if {$fingers > 1} {
        append name _f$fingers
    }
    if {$length != $lmin} {
        append name _l[string map {. p} [regsub {\.?0+$} [betra::um $length] ""]]
    }
    if {![dict exists $made $name]} {
        dict set made $name [betra::switch -kind $kind -w [betra::um $width] \
                                 -l [betra::um $length] -nf $fingers -name $name]
    }
    return [dict get $made $name]
}

# The NMOS and the PMOS device of a stage or column from their specs, each
# holding w, l and ng
proc ramp_core::device_pair {nmos pmos} {
    set devices {}
    foreach spec [list $nmos $pmos] type {sg13_lv_nmos sg13_lv_pmos} {
        dict with spec {}
        set finger [betra::check_device ramp_core $type w $w $ng $l]
        lappend devices [betra::row_device $type $finger $l $ng]
    }
    return $devices
}

# An NMOS and a PMOS row facing a midline with their drains joined, as
# betra::inverter draws them, where a source may sit on a bar of its own
# and the gates may stay apart. Pins: in or gn and gp, out, ns and ps
# where a source is on a bar, vdd and vss.
proc ramp_core::stage_cell {name nmos pmos} {
    variable made
    if {[dict exists $made $name]} {
        return [dict get $made $name]
    }
    set devices [device_pair $nmos $pmos]
    lassign $devices ndevice pdevice
    lassign [betra::row_origins $ndevice $pdevice] yn yp
    set dx [betra::drain_offset $ndevice $pdevice]
    set span [betra::device_span $devices [list 0 $dx]]

    betra::new_cell ramp_core $name
    set nrow [betra::draw_row $ndevice mn [list 0 $yn] $span [dict get $nmos source]]
    set prow [betra::draw_row $pdevice mp [list $dx $yp] $span [dict get $pmos source]]
    betra::row_well $prow

    if {[dict get $nmos gate] eq [dict get $pmos gate]} {
        set gate [betra::union [dict get $nrow gate_bar] [dict get $prow gate_bar]]
        betra::paint_nm metal1 $gate
        betra::pin_nm in metal1 $gate
    } else {
        betra::pin_nm gn metal1 [dict get $nrow gate_bar]
        betra::pin_nm gp metal1 [dict get $prow gate_bar]
    }

    set x [lindex [dict get $nrow drain_x] 0]
    set width [dict get [betra::contact_rule v1] size]
    set trunk [list [expr {$x - $width / 2}] [lindex [dict get $nrow drain_bar] 1] \
                    [expr {$x + $width / 2}] [lindex [dict get $prow drain_bar] 3]]
    betra::paint_nm metal2 $trunk
    betra::pin_nm out metal2 $trunk

    foreach row [list $nrow $prow] pin {ns ps} {
        if {[dict get $row source_bar] ne ""} {
            betra::pin_nm $pin metal1 [dict get $row source_bar]
        }
    }
    betra::pin_nm vdd metal1 [dict get $prow rail]
    betra::pin_nm vss metal1 [dict get $nrow rail]
    dict set made $name [betra::result $name]
    return [dict get $made $name]
}

# An NMOS switch below the midline and a PMOS switch above it at one x,
# with gates and drains apart, as betra draws the rows of a gate. Each
# spec holds w, l, ng and source, rail or bar. Pins: na, nctl, pa, pctl,
# nb and pb where a source is on a bar, vss and vdd.
proc ramp_core::column_cell {name nmos pmos} {
    variable made
    if {[dict exists $made $name]} {
        return [dict get $made $name]
    }
    set devices [device_pair $nmos $pmos]
    lassign $devices ndevice pdevice
    lassign [betra::row_origins $ndevice $pdevice] yn yp
    set span [betra::device_span $devices [list 0 0]]

    betra::new_cell ramp_core $name
    set rows {}
    foreach device $devices spec [list $nmos $pmos] instance {mn mp} origin [list $yn $yp] {
        lappend rows [betra::draw_row $device $instance [list 0 $origin] $span [dict get $spec source] "" 1]
    }
    lassign $rows nrow prow
    betra::row_well $prow
    foreach row $rows prefix {n p} rail {vss vdd} {
        betra::pin_nm ${prefix}a metal2 [dict get $row drain_bar]
        betra::pin_nm ${prefix}ctl metal1 [dict get $row gate_bar]
        if {[dict get $row source_bar] ne ""} {
            betra::pin_nm ${prefix}b metal1 [dict get $row source_bar]
        }
        betra::pin_nm $rail metal1 [dict get $row rail]
    }
    dict set made $name [betra::result $name]
    return [dict get $made $name]
}

# One kit rppd with its via stacks, guard ring and bar contacts off.
# Returns the cell with its poly and the two head contacts, in nm.
proc ramp_core::rppd_cell {width length} {
    variable made
    set key rppd_${width}_$length
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    set parameters [dict merge [::sg13g2::rppd_defaults] \
        [list w [betra::um $width] l [betra::um $length] guard 0 vias 0 bar 0 doports 0]]
    box values 0 0 0 0
    set cell [magic::gencell_makecell ::sg13g2::rppd {*}$parameters]
    set rects [betra::mag_rects [betra::saved_text $cell]]
    foreach layer {poly polycont metal1} {
        if {![dict exists $rects $layer]} {
            error "ramp_core: generated rppd $cell has no $layer"
        }
    }
    set heads [lsort -integer -index 1 [dict get $rects polycont]]
    if {[llength $heads] != 2} {
        error "ramp_core: generated rppd $cell has [llength $heads] head contacts, not 2"
    }
    set metal [lmap rect [concat [dict get $rects metal1] $heads] {
        if {![betra::touches $rect [lindex $heads 0]]} continue
        set rect
    }]
    lassign [betra::union {*}$metal] x0 -> x1
    set poly [betra::union {*}[dict get $rects poly]]
    extblock $cell $poly
    set entry [dict create cell $cell poly $poly heads $heads head_half [expr {($x1 - $x0) / 2}]]
    dict set made $key $entry
    return $entry
}

# ---------------------------------------------------------------------------
# Items
# ---------------------------------------------------------------------------

# An item is one placed cell of a row: its cell, its outline and pins in
# the cell's own nm, the net of each pin, and how each pin is reached.
# Each access is {pin where}, where is cell for a pin reached in place,
# left or right for a Metal1 pin carried out into the gap beside the cell.
# A source on VSS or VDD is a jumper to the cell's own rail instead.

proc ramp_core::pins_nm {made} {
    set pins [dict create]
    dict for {pin entry} [dict get $made pins] {
        dict set pins $pin [dict create layer [dict get $entry layer] rect [nm [dict get $entry box]]]
    }
    return $pins
}

proc ramp_core::item {kind instances} {
    set item [dict create kind $kind instances $instances dy 0 jumpers {} links {}]
    ::switch $kind {
        tgate {
            lassign $instances nname pname
            set n [mos $nname nmos]
            set p [mos $pname pmos]
            foreach key {drain source w l ng} {
                if {[dict get $n $key] ne [dict get $p $key]} {
                    error "ramp_core: $nname and $pname differ in $key, a tgate needs them equal"
                }
            }
            set made [switch_cell tgate [dict get $n w] [dict get $n l] [dict get $n ng]]
            dict set item nets [dict create a [dict get $n drain] b [dict get $n source] \
                                    ctl [dict get $n gate] ctlb [dict get $p gate]]
            dict set item access {a cell b cell ctl left ctlb left}
        }
        nmos - pmos {
            set m [mos $instances $kind]
            set made [switch_cell $kind [dict get $m w] [dict get $m l] [dict get $m ng]]
            dict set item nets [dict create a [dict get $m drain] b [dict get $m source] \
                                    ctl [dict get $m gate]]
            dict set item access {a cell ctl left}
            set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]
            if {[dict get $m source] eq [string toupper $rail]} {
                dict lappend item jumpers b $rail
            } else {
                dict lappend item access b right
            }
        }
        column {
            lassign $instances nname pname
            set nets [dict create]
            set access {}
            set specs {}
            foreach name [list $nname $pname] kind {nmos pmos} prefix {n p} rail {VSS VDD} {
                set m [mos $name $kind]
                set source [expr {[dict get $m source] eq $rail ? "rail" : "bar"}]
                lappend specs [dict create w [dict get $m w] l [dict get $m l] ng [dict get $m ng] \
                                   source $source]
                dict set nets ${prefix}a [dict get $m drain]
                dict set nets ${prefix}ctl [dict get $m gate]
                lappend access ${prefix}a cell ${prefix}ctl left
                if {$source eq "bar"} {
                    dict set nets ${prefix}b [dict get $m source]
                    lappend access ${prefix}b right
                }
            }
            set made [column_cell column_[string tolower [string range $nname 1 end]] {*}$specs]
            dict set item nets $nets
            dict set item access $access
        }
        stage {
            lassign $instances nname pname
            set n [mos $nname nmos]
            set p [mos $pname pmos]
            if {[dict get $n drain] ne [dict get $p drain]} {
                error "ramp_core: $nname and $pname do not share a drain, a stage needs them joined"
            }
            set specs {}
            foreach m [list $n $p] rail {VSS VDD} {
                lappend specs [dict create w [dict get $m w] l [dict get $m l] ng [dict get $m ng] \
                                   gate [dict get $m gate] \
                                   source [expr {[dict get $m source] eq $rail ? "rail" : "bar"}]]
            }
            set made [stage_cell stage_[string tolower [string range $nname 1 end]] {*}$specs]
            set nets [dict create out [dict get $n drain]]
            set access {out cell}
            if {[dict get $n gate] eq [dict get $p gate]} {
                dict set nets in [dict get $n gate]
                lappend access in left
            } else {
                dict set nets gn [dict get $n gate]
                dict set nets gp [dict get $p gate]
                lappend access gn left gp left
            }
            foreach m [list $n $p] pin {ns ps} rail {VSS VDD} {
                if {[dict get $m source] ne $rail} {
                    dict set nets $pin [dict get $m source]
                    lappend access $pin right
                }
            }
            dict set item nets $nets
            dict set item access $access
        }
        boot {
            variable boot
            set entry [device $instances]
            if {[dict get $entry model] ne "ramp_boot"} {
                error "ramp_core: $instances is no ramp_boot"
            }
            lassign [dict get $entry nodes] on onb g vcm vdd vss
            if {$vdd ne "VDD" || $vss ne "VSS"} {
                error "ramp_core: $instances sits on $vdd and $vss, not VDD and VSS"
            }
            set made $boot
            dict set item nets [dict create on $on onb $onb g $g vcm $vcm]
            dict set item access {vcm left on left onb left}
            dict set item wells [wells ramp_boot]
        }
        res {
            return [res_item $instances]
        }
        default {
            error "ramp_core: no item kind $kind"
        }
    }
    dict set item cell [dict get $made name]
    dict set item bbox [nm [dict get $made bbox]]
    dict set item pins [pins_nm $made]
    if {$kind ne "boot"} {
        dict set item wells [wells [dict get $made name]]
    }

    # local nets leave the channels, and some pins leave elsewhere
    variable local_nets
    variable gates_in_place
    variable sides
    set first [lindex $instances 0]
    set access {}
    foreach {pin where} [dict get $item access] {
        if {[dict get $item nets $pin] in $local_nets} {
            continue
        }
        if {$pin eq "in" && $first in $gates_in_place} {
            set where cell
        }
        if {[dict exists $sides $first $pin]} {
            set where [dict get $sides $first $pin]
        }
        lappend access $pin $where
    }
    dict set item access $access
    return $item
}

# Kit rppd resistors lying one above the other, drawn straight into the
# body. Each reaches its rail from its right head, and the other head of
# each leaves leftwards to a via beyond its end, towards the stage whose
# sources they hold.
proc ramp_core::res_item {instances} {
    variable res_pitch
    variable res_drop
    variable head_reach
    variable pad_side
    variable extblock_reach
    set pins [dict create]
    set nets [dict create]
    set points [dict create]
    set access {}
    set jumpers {}
    set parts {}
    set outline {}
    set index 0
    foreach instance $instances rail {VSS VDD} {
        set entry [device $instance]
        if {[dict get $entry model] ne "rppd"} {
            error "ramp_core: $instance is no rppd"
        }
        lassign [dict get $entry nodes] first second bulk
        if {$bulk ne "VSS"} {
            error "ramp_core: the body of $instance is $bulk, an rppd over the substrate sits on VSS"
        }
        if {[dict get $entry b] != 0} {
            error "ramp_core: $instance has b=[dict get $entry b], only straight rppd are drawn"
        }
        if {$rail eq "" || $rail ni [list $first $second]} {
            error "ramp_core: the resistors [join $instances {, }] do not run from VSS below and VDD above"
        }
        set cell [rppd_cell [dict get $entry w] [dict get $entry l]]
        lassign [dict get $cell heads] low high
        set half_span [expr {([lindex [middle $high] 1] - [lindex [middle $low] 1]) / 2}]
        lassign $low hx0 hy0 hx1 hy1
        set across [expr {($hx1 - $hx0) / 2}]
        set along [expr {($hy1 - $hy0) / 2}]
        set y [expr {$index * $res_pitch}]
        set net [expr {$first eq $rail ? $second : $first}]
        foreach end {left right} sign {-1 1} {
            set x [expr {$sign * $half_span}]
            set pin $instance.$end
            dict set pins $pin [dict create layer metal1 rect [about $x $y $along $across]]
            if {$end eq "right"} {
                lappend jumpers $pin [string tolower $rail]
            } else {
                dict set nets $pin $net
                lappend access $pin cell
                set point [expr {$x + $sign * $head_reach}]
                dict set points $pin [list $point $y]
                lappend outline [about $point $y $pad_side $pad_side]
            }
        }
        lassign [dict get $cell poly] px0 py0 px1 py1
        set poly [list $py0 [expr {$y + $px0}] $py1 [expr {$y + $px1}]]
        lappend parts [dict create instance $instance cell [dict get $cell cell] y $y poly $poly]
        lappend outline [betra::grow $poly $extblock_reach]
        incr index
    }

    # the bodies stay under the n-well of the row, over the substrate
    set bbox [betra::union {*}$outline]
    set dy [expr {-[lindex $bbox 3] - $res_drop}]
    return [dict create kind res instances $instances dy $dy links {} nets $nets access $access \
                jumpers $jumpers parts $parts pins $pins points $points bbox $bbox wells {} \
                head_half [dict get $cell head_half]]
}

# Place CELL turned a quarter, centred on (X, Y), as instance NAME.
proc ramp_core::place_turned {cell name x y} {
    betra::box_nm [list $x $y $x $y]
    getcell $cell 90 child 0 0 parent [betra::um $x] [betra::um $y]
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# The width of COUNT columns side by side.
proc ramp_core::columns_width {count} {
    variable pitch
    variable wire
    return [expr {$count == 0 ? 0 : $count * $pitch - ($pitch - $wire)}]
}

# The way a pin leaves its row, up or down. The upper row sends the nets
# of the capacitors up to a channel of their own.
proc ramp_core::way_of {item pin way} {
    variable cap_nets
    if {[dict exists $item nets $pin] && [dict get $item nets $pin] in $cap_nets} {
        return up
    }
    return $way
}

# The pins of ITEM that leave into the gap on SIDE, from the cell
# outwards. A pin nearer its channel takes a column nearer the cell, so
# the line of each pin passes the other columns on their far side. A pin
# that drops to XRO or to a line over the rail takes the column next to
# the cell.
proc ramp_core::gap_pins {item side way} {
    variable rail_nets
    set found {}
    foreach {pin where} [dict get $item access] {
        if {$where eq $side} {
            set y [lindex [middle [dict get $item pins $pin rect]] 1]
            if {[dict get $item nets $pin] in $rail_nets} {
                set y -1e12
            }
            lappend found [list $pin [expr {[way_of $item $pin $way] eq "up" ? -$y : $y}]]
        }
    }
    foreach link [dict get $item links] {
        if {[lindex $link 1] eq $side} {
            lappend found [list [lindex $link 0] -1e12]
        }
    }
    return [lmap entry [lsort -real -index 1 $found] {lindex $entry 0}]
}

# Place ITEMS from X0, each with its gap columns, and give every access
# its column. WAY is the way from the row to the main channel. Returns the
# placed items and the x where the row ends.
proc ramp_core::place_row {items x0 way} {
    variable margin
    variable least_gap
    variable pitch
    variable wire
    variable resistor

    set placed {}
    set x $x0
    set before {}
    foreach item $items {
        set left [gap_pins $item left $way]
        set right [gap_pins $item right $way]
        set count [expr {[llength $before] + [llength $left]}]
        if {[llength $placed] == 0} {
            set gap [expr {$count == 0 ? 0 : $margin + [columns_width $count]}]
        } else {
            set gap [expr {$count == 0 ? $least_gap : 2 * $margin + [columns_width $count]}]
        }
        lassign [dict get $item bbox] bx0 -> bx1
        set dx [expr {$x + $gap - $bx0}]

        # XSO's gate column stands one resistor length from XBO's g column
        if {[dict exists $item resistor_end]} {
            set wanted [expr {[dict get $resistor start] + [dict get $resistor span] \
                              + $margin + $wire / 2 - $bx0}]
            if {$wanted < $dx} {
                error "ramp_core: the row from [dict get $resistor boot] to\
                       [dict get $item instances] is [betra::um [expr {$dx - $wanted}]] um\
                       longer than [dict get $resistor instance]"
            }
            set dx $wanted
        }

        set columns [dict create]
        set index 0
        foreach pin $left {
            dict set columns $pin [expr {$bx0 + $dx - $margin - $wire / 2 - $index * $pitch}]
            incr index
        }
        set index 0
        foreach pin $right {
            dict set columns $pin [expr {$bx1 + $dx + $margin + $wire / 2 + $index * $pitch}]
            incr index
        }
        foreach {pin where} [dict get $item access] {
            if {$where ne "cell"} {
                continue
            }
            if {[dict exists $item points $pin]} {
                dict set columns $pin [expr {[lindex [dict get $item points $pin] 0] + $dx}]
            } else {
                set rect [betra::shift [dict get $item pins $pin rect] $dx 0]
                dict set columns $pin [lindex [middle $rect] 0]
            }
        }
        if {[dict exists $item resistor_start]} {
            dict set resistor start [dict get $columns [dict get $item resistor_start]]
        }
        dict set item dx $dx
        dict set item columns $columns
        lappend placed $item
        set before $right
        set x [expr {$bx1 + $dx}]
    }
    if {[llength $before] > 0} {
        set x [expr {$x + $margin + [columns_width [llength $before]]}]
    }
    return [list $placed $x]
}

# ---------------------------------------------------------------------------
# Accesses
# ---------------------------------------------------------------------------

# Every access of the placed ITEMS, raised by SHIFT, as a list of dicts:
# net, column x, via point y, the level of the pin's metal, the way to the
# channel, and the line that carries a gap pin out to its column.
proc ramp_core::accesses {items shift way} {
    variable pad_reach
    variable pad_side
    variable wire
    set found {}
    foreach item $items {
        set dx [dict get $item dx]
        set dy [expr {[dict get $item dy] + $shift}]
        foreach {pin where} [dict get $item access] {
            set net [dict get $item nets $pin]
            set pin_way [way_of $item $pin $way]
            set layer [dict get $item pins $pin layer]
            set rect [betra::shift [dict get $item pins $pin rect] $dx $dy]
            lassign $rect x0 y0 x1 y1
            set x [dict get $item columns $pin]
            set line ""
            if {$where ne "cell"} {
                set y [lindex [middle $rect] 1]
                set end [expr {$layer eq "metal1" ? $pad_side : $wire / 2}]
                if {$where eq "left"} {
                    set line [list $layer [list [expr {$x - $end}] $y0 $x0 $y1]]
                } else {
                    set line [list $layer [list $x1 $y0 [expr {$x + $end}] $y1]]
                }
            } elseif {[dict exists $item points $pin]} {
                set y [expr {[lindex [dict get $item points $pin] 1] + $dy}]
                set head [lindex [middle $rect] 0]
                set half [dict get $item head_half]
                set line [list metal1 [betra::normal [list $head [expr {$y - $half}] \
                    [expr {$x + ($x > $head ? $pad_side : -$pad_side)}] [expr {$y + $half}]]]]
            } elseif {$y1 - $y0 > $x1 - $x0} {
                set y [expr {$pin_way eq "up" ? $y1 - $pad_reach : $y0 + $pad_reach}]
            } else {
                set y [lindex [middle $rect] 1]
            }
            lappend found [dict create net $net x $x y $y level [level $layer] way $pin_way line $line]
        }
    }
    return $found
}

proc ramp_core::level {layer} {
    return [string index $layer end]
}

# Tracks for the nets of ACCESSES. The nets of each entry of FIRST take
# the first tracks in turn and those of LAST the last tracks, the first of
# LAST outermost. The others are packed from the left so nets whose spans
# do not meet share a track. Nets of LEFT and RIGHT reach the edge at 0 or
# at WIDTH. Returns net -> {index x0 x1}.
proc ramp_core::assign_tracks {accesses width left right {first {}} {last {}}} {
    variable pad_reach
    set spans [dict create]
    foreach access $accesses {
        set net [dict get $access net]
        set x [dict get $access x]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x - $pad_reach)}] [expr {max($b, $x + $pad_reach)}]]
        } else {
            dict set spans $net [list [expr {$x - $pad_reach}] [expr {$x + $pad_reach}]]
        }
    }
    dict for {net span} $spans {
        lassign $span a b
        if {$net in $left} {
            set a 0
        }
        if {$net in $right} {
            set b $width
        }
        set span [betra::fill_area metal4 [list $a 0 $b 200] x]
        dict set spans $net [list [lindex $span 0] [lindex $span 2]]
    }
    foreach net [concat $left $right] {
        if {![dict exists $spans $net]} {
            error "ramp_core: port $net reaches no device"
        }
    }

    set clear [betra::rule spacing metal4 metal4]
    set taken [dict create]
    set tracks [dict create]
    set index 0
    foreach nets $first {
        foreach net $nets {
            lassign [dict get $spans $net] x0 x1
            if {![track_fits $taken $index $net $x0 $x1 $clear]} {
                error "ramp_core: [join $nets {, }] do not fit on one track"
            }
            dict lappend taken $index [list $net $x0 $x1]
            dict set tracks $net [list $index $x0 $x1]
        }
        incr index
    }
    set order [lsort -integer -index 1 [lmap {net span} $spans {
        if {[dict exists $tracks $net]} continue
        list $net [lindex $span 0]
    }]]
    set reserved [concat {*}$last]
    set order [lmap entry $order {
        if {[lindex $entry 0] in $reserved} continue
        set entry
    }]
    foreach entry $order {
        lassign $entry net x0
        set x1 [lindex [dict get $spans $net] 1]
        set index 0
        while {![track_fits $taken $index $net $x0 $x1 $clear]} {
            incr index
        }
        dict lappend taken $index [list $net $x0 $x1]
        dict set tracks $net [list $index $x0 $x1]
    }

    set index [expr {[dict size $taken] == 0 ? 0 : [tcl::mathfunc::max {*}[dict keys $taken]] + 1}]
    foreach nets [lreverse $last] {
        foreach net $nets {
            lassign [dict get $spans $net] x0 x1
            dict set tracks $net [list $index $x0 $x1]
        }
        incr index
    }
    return $tracks
}

# True where NET can take track INDEX from X0 to X1: the track is free
# there, and the tracks beside it hold no net that a guarded net may not
# lie beside.
proc ramp_core::track_fits {taken index net x0 x1 clear} {
    foreach neighbour [list $index [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || ![dict exists $taken $neighbour]} {
            continue
        }
        foreach entry [dict get $taken $neighbour] {
            lassign $entry other a b
            if {$neighbour == $index} {
                if {$a < $x1 + $clear && $x0 < $b + $clear} {
                    return 0
                }
            } elseif {$a < $x1 && $x0 < $b && ![may_neighbour $net $other]} {
                return 0
            }
        }
    }
    return 1
}

proc ramp_core::may_neighbour {a b} {
    variable guarded
    if {[dict exists $guarded $a] && $b ni [dict get $guarded $a]} {
        return 0
    }
    if {[dict exists $guarded $b] && $a ni [dict get $guarded $b]} {
        return 0
    }
    return 1
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# Vias at (X, Y) from LOW to HIGH, pads 200 wide along y, and the pads of
# the layers between grown towards WAY to the area rule.
proc ramp_core::stack {x y low high way} {
    variable wire
    variable pad_reach
    for {set level $low} {$level < $high} {incr level} {
        betra::via_nm $level $x $y y
    }
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        set length [expr {int(ceil([betra::area_rule metal$level] / double($wire)))}]
        if {$way eq "up"} {
            set pad [strip $x [expr {$y - $pad_reach}] [expr {$y - $pad_reach + $length}] $wire]
        } else {
            set pad [strip $x [expr {$y + $pad_reach - $length}] [expr {$y + $pad_reach}] $wire]
        }
        betra::paint_nm metal$level $pad
    }
}

# An access from its pin to the track at TRACK_Y on a vertical of metal
# TOP, Metal3 below the main channel and Metal5 above it.
proc ramp_core::wire_access {access track_y top} {
    variable wire
    variable pad_reach
    dict with access {}
    if {$line ne ""} {
        betra::paint_nm {*}$line
    }
    stack $x $y $level $top $way
    betra::paint_nm metal$top [strip $x [expr {min($y, $track_y) - $pad_reach}] \
                                      [expr {max($y, $track_y) + $pad_reach}] $wire]
    if {$top == 3} {
        betra::via_nm 3 $x $track_y y x
    } else {
        betra::via_nm 4 $x $track_y x y
    }
}

# The pins of each net of the upper row that runs over its VSS rail, each
# brought to Metal2 at its column and dropped to a line over the rail. The
# line falls to the net's track at the x of ENDS, from which the track runs
# to the port.
proc ramp_core::draw_rail_nets {accesses vss tracks base ends} {
    variable wire
    variable pad_reach
    lassign [middle $vss] -> lane
    set xs [dict create]
    foreach access $accesses {
        dict with access {}
        if {$line ne ""} {
            betra::paint_nm {*}$line
        }
        if {$level == 1} {
            betra::via_nm 1 $x $y x y
        }
        betra::paint_nm metal2 [strip $x [expr {$lane - $wire / 2}] [expr {$y + $pad_reach}] $wire]
        dict lappend xs $net $x
    }
    dict for {net list} $xs {
        set x0 [tcl::mathfunc::min {*}$list]
        set x1 [tcl::mathfunc::max {*}$list]
        betra::paint_nm metal2 [line [expr {$x0 - $wire / 2}] [expr {$x1 + $wire / 2}] $lane $wire]
        set x [dict get $ends $net]
        set y [track_y $tracks $net $base]
        betra::paint_nm metal2 [strip $x [expr {$y - $pad_reach}] $lane $wire]
        track_stack $x $y
    }
}

# The two accesses of NET in the upper row, each brought to Metal2 where
# it meets its column or via point, and joined in Metal2: up or down from
# the left one to the height of the right one, then across.
proc ramp_core::draw_pair {net args} {
    variable wire
    if {[llength $args] != 2} {
        error "ramp_core: $net has [llength $args] pins in the upper row, not the two of a pair"
    }
    set points {}
    foreach access [lsort -command {ramp_core::by_key x} $args] {
        dict with access {}
        if {$line ne ""} {
            betra::paint_nm {*}$line
        }
        if {$level == 1} {
            betra::via_nm 1 $x $y x y
        } elseif {$level != 2} {
            error "ramp_core: a pin of $net lies on Metal$level"
        }
        lappend points $x $y
    }
    lassign $points x0 y0 x1 y1
    betra::paint_nm metal2 [strip $x0 [expr {min($y0, $y1) - $wire / 2}] [expr {max($y0, $y1) + $wire / 2}] $wire]
    betra::paint_nm metal2 [line [expr {$x0 - $wire / 2}] [expr {$x1 + $wire / 2}] $y1 $wire]
}

proc ramp_core::by_key {key a b} {
    return [expr {[dict get $a $key] - [dict get $b $key]}]
}

# Vias from a vertical Metal2 line at X up to the track at Y.
proc ramp_core::track_stack {x y} {
    variable wire
    set length [expr {int(ceil([betra::area_rule metal3] / double($wire)))}]
    betra::via_nm 2 $x $y y
    betra::via_nm 3 $x $y y x
    betra::paint_nm metal3 [strip $x [expr {$y - $length / 2}] [expr {$y + $length / 2}] $wire]
}

proc ramp_core::draw_track {x0 x1 y} {
    variable wire
    set rect [line $x0 $x1 $y $wire]
    betra::paint_nm metal4 $rect
    return $rect
}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# A cap_cmim unit of the netlist's side, with the halves of its TopMetal1
# and of its Metal5 plate, in nm.
proc ramp_core::cap_cell {instance} {
    variable made
    set entry [device $instance]
    if {[dict get $entry w] != [dict get $entry l]} {
        error "ramp_core: $instance is [betra::um [dict get $entry w]] x [betra::um [dict get $entry l]]\
               um, only square units are drawn"
    }
    set length [dict get $entry w]
    if {![dict exists $made cap_$length]} {
        set unit [betra::cap_unit $length]
        set rects [betra::mag_rects [betra::saved_text [dict get $unit cell]]]
        set metal [dict get $unit top]
        if {[dict exists $rects metal6]} {
            set metal [betra::union $metal {*}[dict get $rects metal6]]
        }
        dict set made cap_$length [dict create cell [dict get $unit cell] top [lindex $metal 2] \
                                     plate [lindex [dict get $unit bottom] 2]]
    }
    return [dict get $made cap_$length]
}

# The two units that share a top plate, each with the chain of units that
# hangs from its bottom plate, as {unit chain end_net} in netlist order.
proc ramp_core::cap_groups {} {
    variable devices
    variable cap_nets
    set caps [dict filter $devices script {instance entry} {
        expr {[dict get $entry model] eq "cap_cmim"}
    }]
    set bigs {}
    dict for {instance entry} $caps {
        lassign [dict get $entry nodes] top bottom
        if {$top in $cap_nets && $bottom in $cap_nets} {
            lappend bigs $instance
        }
    }
    set tops [lsort -unique [lmap instance $bigs {lindex [dict get $caps $instance nodes] 0}]]
    if {[llength $bigs] != 2 || [llength $tops] != 1} {
        error "ramp_core: the capacitors hold [llength $bigs] units between pins of the rows,\
               not two on one top plate"
    }
    set groups {}
    foreach big $bigs {
        set net [lindex [dict get $caps $big nodes] 1]
        set chain {}
        while 1 {
            set next [dict keys [dict filter $caps script {instance entry} {
                expr {[lindex [dict get $entry nodes] 0] eq $net && $instance ni $bigs}
            }]]
            if {[llength $next] != 1} {
                break
            }
            lappend chain [lindex $next 0]
            set net [lindex [dict get $caps [lindex $next 0] nodes] 1]
        }
        if {[llength $chain] == 0 || $net ni $cap_nets} {
            error "ramp_core: the chain under $big does not end on a pin of the rows"
        }
        lappend groups [list $big $chain $net]
    }
    return $groups
}

# The distance from a host unit to the unit whose top plate lands on the
# host's Metal5: TopMetal1 spacing from the host's top plate, the TopVia1
# with its pad, and the wide-metal spacing to the guest's plate.
proc ramp_core::link_reach {host} {
    set via [betra::contact_rule v5]
    set cut [dict get $via size]
    set pad [expr {$cut / 2 + [lindex [dict get $via m6] 0]}]
    set centre [expr {[dict get $host top] + [betra::rule spacing metal6 metal6] + $pad}]
    return [list $centre [expr {$centre + $cut / 2}]]
}

proc ramp_core::link_pitch {host guest} {
    lassign [link_reach $host] centre end
    return [expr {$end + [betra::wide_space metal5] + [dict get $guest plate]}]
}

# The shapes that join the bottom plate of HOST at HOST_XY to the top plate
# of GUEST at GUEST_XY, which lies along one axis from it: a Metal5 tab of
# the host, a TopVia1 on its end, and a TopMetal1 strap from the guest.
proc ramp_core::link_shapes {host host_xy guest guest_xy} {
    variable overlap
    lassign [link_reach $host] centre end
    set via [betra::contact_rule v5]
    set half [expr {[dict get $via size] / 2}]
    set pad [expr {$half + [lindex [dict get $via m6] 0]}]
    lassign $host_xy hx hy
    lassign $guest_xy gx gy
    set shapes {}
    if {$hy == $gy || abs($gx - $hx) > abs($gy - $hy)} {
        set sign [expr {$gx > $hx ? 1 : -1}]
        set vx [expr {$hx + $sign * $centre}]
        set base [expr {$hx + $sign * ([dict get $host plate] - $overlap)}]
        lappend shapes metal5 [list $base [expr {$gy - $half}] [expr {$hx + $sign * $end}] \
                                    [expr {$gy + $half}]]
        lappend shapes via5 [about $vx $gy $half $half]
        set top [dict get $guest top]
        lappend shapes metal6 [list [expr {$vx - $sign * $pad}] [expr {$gy - $top}] \
                                    [expr {$gx - $sign * ($top - $overlap)}] [expr {$gy + $top}]]
    } else {
        set sign [expr {$gy > $hy ? 1 : -1}]
        set vy [expr {$hy + $sign * $centre}]
        set base [expr {$hy + $sign * ([dict get $host plate] - $overlap)}]
        lappend shapes metal5 [list [expr {$gx - $half}] $base [expr {$gx + $half}] \
                                    [expr {$hy + $sign * $end}]]
        lappend shapes via5 [about $gx $vy $half $half]
        set top [dict get $guest top]
        lappend shapes metal6 [list [expr {$gx - $top}] [expr {$vy - $sign * $pad}] \
                                    [expr {$gx + $top}] [expr {$gy - $sign * ($top - $overlap)}]]
    }
    return [lmap {layer rect} $shapes {list $layer [betra::normal $rect]}]
}

# The capacitor band about (CX, 0): the two units that share a top plate
# side by side, and the chain under each folded over two lines beside it,
# down and up in turn as it goes out, so it ends at the far end of the band
# clear of the top plate. Returns the units to
# place as {cell x y}, the shapes as {layer rect}, for each net that the
# rows reach the span {x0 x1 y} along which its drop may leave the bottom
# edge of a plate, the first unit, its x, and the x extent of the band.
# The top net may leave under the first unit.
proc ramp_core::cap_band {cx} {
    variable wire
    variable overlap
    set groups [cap_groups]
    set first [cap_cell [lindex $groups 0 0]]
    set second [cap_cell [lindex $groups 1 0]]
    set spacing [expr {[dict get $first plate] + [dict get $second plate] + [betra::wide_space metal5]}]
    set left [expr {$cx - $spacing / 2}]

    set units {}
    set shapes {}
    set drops [dict create]
    foreach group $groups ux [list $left [expr {$left + $spacing}]] side {-1 1} {
        lassign $group name chain end
        set unit [cap_cell $name]
        set plate [dict get $unit plate]
        lappend units [list [dict get $unit cell] $ux 0]
        dict set drops [lindex [dict get [device $name] nodes] 1] \
            [list [expr {$ux - $plate + $wire / 2}] [expr {$ux + $plate - $wire / 2}] [expr {-$plate}]]

        set small [cap_cell [lindex $chain 0]]
        set reach [link_pitch $unit $small]
        set step [link_pitch $small $small]
        set places {}
        for {set i 0} {$i < [llength $chain]} {incr i} {
            set column [expr {$i / 2}]
            set low [expr {($i + $column) % 2}]
            lappend places [list [expr {$ux + $side * ($reach + $column * $step)}] \
                                 [expr {$low ? -$step / 2 : $step / 2}]]
        }

        set host $unit
        set host_xy [list $ux 0]
        foreach instance $chain place $places {
            set guest [cap_cell $instance]
            if {[dict get $guest plate] != [dict get $small plate]} {
                error "ramp_core: the units of the chain under $name differ in size"
            }
            lappend units [list [dict get $guest cell] {*}$place]
            lappend shapes {*}[link_shapes $host $host_xy $guest $place]
            set host $guest
            set host_xy $place
        }
        lassign $host_xy x y
        set plate [dict get $host plate]
        dict set drops $end [list [expr {$x - $plate + $wire / 2}] [expr {$x + $plate - $wire / 2}] \
                                  [expr {$y - $plate}]]
    }

    # top plates joined across the gap, at the height of the lower one
    set top [expr {min([dict get $first top], [dict get $second top])}]
    lappend shapes [list metal6 [list [expr {$left + [dict get $first top] - $overlap}] -$top \
                                      [expr {$left + $spacing - [dict get $second top] + $overlap}] $top]]

    # the top net leaves under the first unit, through TopMetal1 to an island
    set half [expr {[betra::rule width metal6] / 2}]
    set top_net [lindex [dict get [device [lindex $groups 0 0]] nodes] 0]
    dict set drops $top_net [list [expr {$left - [dict get $first top] + $half}] \
                                  [expr {$left + [dict get $first top] - $half}] island]
    set units_x [lmap unit $units {lindex $unit 1}]
    set plate [expr {max([dict get $first plate], [dict get $small plate])}]
    return [list $units $shapes $drops $first $left \
                 [list [expr {[tcl::mathfunc::min {*}$units_x] - $plate}] \
                       [expr {[tcl::mathfunc::max {*}$units_x] + $plate}]]]
}

# The TopMetal1 strap, TopVia1 and Metal5 island that bring the top plate
# of UNIT at (UX, 0) down at X. Returns the shapes and the island's bottom.
proc ramp_core::top_island {unit x} {
    variable overlap
    set via [betra::contact_rule v5]
    set half [expr {[dict get $via size] / 2}]
    set pad [expr {$half + [lindex [dict get $via m6] 0]}]
    set strap [expr {[betra::rule width metal6] / 2}]
    set y [expr {-[dict get $unit plate] - [betra::wide_space metal5] - $half}]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    set shapes [list [list metal6 [list [expr {$x - $strap}] [expr {$y - $pad}] \
                                        [expr {$x + $strap}] [expr {-[dict get $unit top] + $overlap}]]] \
                     [list via5 $cut] [list metal5 $cut]]
    return [list $shapes [expr {$y - $half}]]
}

# The x in LO..HI nearest PREFERRED that keeps a pitch from every x of
# TAKEN, on the grid.
proc ramp_core::free_x {lo hi preferred taken} {
    variable pitch
    set grid [betra::grid_nm]
    set lo [expr {int(ceil($lo / double($grid))) * $grid}]
    set hi [expr {int(floor($hi / double($grid))) * $grid}]
    set start [expr {min(max([snap $preferred], $lo), $hi)}]
    for {set step 0} {$step <= $hi - $lo} {incr step $grid} {
        foreach x [list [expr {$start + $step}] [expr {$start - $step}]] {
            if {$x < $lo || $x > $hi} {
                continue
            }
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < $pitch} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "ramp_core: no free column between [betra::um $lo] and [betra::um $hi] um"
}

# ---------------------------------------------------------------------------
# Rows, rails and wells
# ---------------------------------------------------------------------------

# The rails of a row of ITEMS along WIDTH, a gap below and above every
# rail of its cells, as {vss vdd}.
proc ramp_core::row_rails {items width} {
    variable rail_width
    variable rail_gap
    set low ""
    set high ""
    foreach item $items {
        set pins [dict get $item pins]
        set dy [dict get $item dy]
        foreach {rail edge} {vss 1 vdd 3} {
            if {[dict exists $pins $rail]} {
                set y [expr {[lindex [dict get $pins $rail rect] $edge] + $dy}]
                if {$rail eq "vss"} {
                    set low [expr {$low eq "" ? $y : min($low, $y)}]
                } else {
                    set high [expr {$high eq "" ? $y : max($high, $y)}]
                }
            }
        }
    }
    lassign [row_extent $items] bottom top
    set low [expr {min($low - $rail_gap, $bottom)}]
    set high [expr {max($high + $rail_gap, $top)}]
    return [list [list 0 [expr {$low - $rail_width}] $width $low] \
                 [list 0 $high $width [expr {$high + $rail_width}]]]
}

# Place the cells of ITEMS raised by SHIFT, join their rails to a rail of
# each supply along the row, and cover each run of PMOS between the
# bootstraps with one n-well. Returns the two rails.
proc ramp_core::draw_row {items shift width} {
    set well_gap $ramp_boot::well_gap
    lassign [row_rails $items $width] vss vdd
    set vss [betra::shift $vss 0 $shift]
    set vdd [betra::shift $vdd 0 $shift]
    set low [lindex $vss 3]
    set high [lindex $vdd 1]
    betra::paint_nm metal1 $vss
    betra::paint_nm metal1 $vdd

    foreach item $items {
        set dx [dict get $item dx]
        set dy [expr {[dict get $item dy] + $shift}]
        set pins [dict get $item pins]
        if {[dict get $item kind] eq "res"} {
            foreach part [dict get $item parts] {
                place_turned [dict get $part cell] [dict get $part instance] $dx \
                    [expr {$dy + [dict get $part y]}]
            }
        } else {
            betra::place_nm [dict get $item cell] [join [dict get $item instances] _] $dx $dy
        }

        # Own rails join the row's rails through narrow straps. A strap as
        # wide as the rail would make a wide line of it, and the source
        # bar beside it would then need the wide-metal spacing.
        foreach rail {vss vdd} {
            if {![dict exists $pins $rail]} {
                continue
            }
            lassign [betra::shift [dict get $pins $rail rect] $dx $dy] x0 y0 x1 y1
            set count [expr {max(1, ($x1 - $x0) / 2000)}]
            for {set index 0} {$index < $count} {incr index} {
                set x [snap [expr {$x0 + ($x1 - $x0) * (2 * $index + 1) / (2 * $count)}]]
                if {$rail eq "vss"} {
                    betra::paint_nm metal1 [strip $x $low $y0 200]
                } else {
                    betra::paint_nm metal1 [strip $x $y1 $high 200]
                }
            }
        }

        # sources on a rail
        foreach {pin rail} [dict get $item jumpers] {
            set rect [betra::shift [dict get $pins $pin rect] $dx $dy]
            if {[dict get $item kind] eq "res"} {
                lassign [middle $rect] x y
                set end [expr {$rail eq "vss" ? $low : $high}]
                betra::paint_nm metal1 [strip $x $y $end 280]
                continue
            }
            lassign $rect x0 y0 x1 y1
            lassign [betra::shift [dict get $pins $rail rect] $dx $dy] r0 s0 r1 s1
            set a [expr {max($x0, $r0)}]
            set b [expr {min($x1, $r1)}]
            if {$rail eq "vss"} {
                betra::paint_nm metal1 [list $a $s1 $b $y0]
            } else {
                betra::paint_nm metal1 [list $a $y1 $b $s0]
            }
        }
    }

    # n-wells, one over each run of items between bootstraps
    set boots {}
    set runs [list {}]
    foreach item $items {
        set dx [dict get $item dx]
        set dy [expr {[dict get $item dy] + $shift}]
        set wells [lmap rect [dict get $item wells] {betra::shift $rect $dx $dy}]
        if {[dict get $item kind] eq "boot"} {
            lappend boots {*}$wells
            lappend runs {}
        } elseif {[llength $wells] > 0} {
            lset runs end [concat [lindex $runs end] $wells]
        }
    }
    foreach run $runs {
        if {[llength $run] == 0} {
            continue
        }
        set band [betra::union {*}$run]
        foreach well $boots {
            if {[distance $band $well] < $well_gap} {
                error "ramp_core: an n-well of the rows lies [betra::um [distance $band $well]] um\
                       from a bootstrap's, under the [betra::um $well_gap] um of NW.b1"
            }
        }
        foreach item $items {
            if {[dict get $item kind] eq "res"} {
                set rect [betra::shift [dict get $item bbox] [dict get $item dx] \
                              [expr {[dict get $item dy] + $shift}]]
                if {[distance $band $rect] == 0} {
                    error "ramp_core: the n-well of the row covers [dict get $item instances]"
                }
            }
        }
        betra::paint_nm nwell $band
    }
    return [list $vss $vdd]
}

# The distance between two rectangles, 0 where they touch.
proc ramp_core::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {round(sqrt($dx * double($dx) + $dy * double($dy)))}]
}

# ---------------------------------------------------------------------------
# Gate links
# ---------------------------------------------------------------------------

# The g line of each bootstrap straight into the gate bar of the switch
# before it.
proc ramp_core::draw_links {items shift} {
    set previous ""
    foreach item $items {
        if {[dict get $item kind] eq "boot" && $previous ne "" && [dict get $previous kind] eq "nmos"
                && [dict get $previous nets ctl] eq [dict get $item nets g]} {
            set gate [betra::shift [dict get $previous pins ctl rect] [dict get $previous dx] \
                          [expr {[dict get $previous dy] + $shift}]]
            set g [betra::shift [dict get $item pins g rect] [dict get $item dx] \
                       [expr {[dict get $item dy] + $shift}]]
            betra::paint_nm metal1 [list [lindex $gate 2] [lindex $g 1] [lindex $g 0] [lindex $g 3]]
        }
        set previous $item
    }
}

# ---------------------------------------------------------------------------
# Local nets
# ---------------------------------------------------------------------------

proc ramp_core::placed {item pin shift} {
    return [betra::shift [dict get $item pins $pin rect] [dict get $item dx] \
                [expr {[dict get $item dy] + $shift}]]
}

proc ramp_core::placed_bbox {item shift} {
    return [betra::shift [dict get $item bbox] [dict get $item dx] [expr {[dict get $item dy] + $shift}]]
}

# The item of ITEMS of KIND whose PIN is on NET.
proc ramp_core::item_on {items kinds pin net} {
    foreach item $items {
        if {[dict get $item kind] in $kinds && [dict exists $item nets $pin]
                && [dict get $item nets $pin] eq $net} {
            return $item
        }
    }
    error "ramp_core: no [join $kinds /] of the upper row has its $pin on $net"
}

# The pin of ITEMS on NET among PINS, as {item pin}.
proc ramp_core::pin_on {items pins net} {
    foreach item $items {
        dict for {pin other} [dict get $item nets] {
            if {$pin in $pins && $other eq $net} {
                return [list $item $pin]
            }
        }
    }
    error "ramp_core: no pin [join $pins /] of the upper row is on $net"
}

# The gates of MCP and MCN, each joined to its driver and its clamp in
# Metal1 and Metal2, and the output of A1 joined to its loads. Both gate
# bars of the output stage run out on both sides to vias. The clamps stand
# in one column on the left, and each gate climbs or drops from the left
# via to the drain bar of its clamp. On the right the gate of the stage
# beside the output stage meets its trunk across the gap at the midline,
# and the other gate runs over the rail on its side of the row, into the
# trunk of the stage beyond, so it crosses that stage in Metal2 outside
# its devices. V_A runs over the VDD rail from its first to its last
# switch. Returns the line of V_A as net -> {x0 x1 x}, where x is that of
# A1's trunk, under which the top plate drops to the line.
proc ramp_core::draw_local {items shift vss vdd} {
    variable local_nets
    lassign $local_nets vbp vbn va
    set output [item_on $items stage gp $vbp]
    if {[dict get $output nets gn] ne $vbn} {
        error "ramp_core: the gates of [join [dict get $output instances] { and }] are not $vbp and $vbn"
    }
    set x [dict get $output dx]
    set drivers {}
    foreach net [list $vbp $vbn] {
        lappend drivers [list $net [item_on $items stage out $net]]
    }
    set drivers [lsort -command {ramp_core::by_driver} $drivers]
    lassign $drivers near far
    lassign $near near_net near_driver
    lassign $far far_net far_driver
    if {[dict get $near_driver dx] <= $x} {
        error "ramp_core: the drivers of $vbp and $vbn stand left of the output stage"
    }

    set via [betra::contact_rule v1]
    set half [expr {[dict get $via size] / 2}]
    lassign [dict get $via m1] -> far1
    lassign [dict get $via m2] -> far2
    set space1 [betra::rule spacing metal1 metal1]
    set wire2 [betra::rule width metal2]
    set space2 [betra::rule spacing metal2 metal2]

    set bars [dict create $vbp [placed $output gp $shift] $vbn [placed $output gn $shift]]
    set trunk [placed $output out $shift]
    set box [placed_bbox $output $shift]

    # gate bars out to vias on both sides
    set right [snap [lindex $box 2]]
    set left [snap [expr {[lindex $trunk 0] - $far2 - $space2 - $half - $far2}]]
    set ys [dict create]
    dict for {net bar} $bars {
        lassign $bar x0 y0 x1 y1
        dict set ys $net [lindex [middle $bar] 1]
        betra::paint_nm metal1 [list [expr {$left - $half - $far1}] $y0 $x0 $y1]
        betra::paint_nm metal1 [list $x1 $y0 [expr {$right + $half + $far1}] $y1]
        betra::via_nm 1 $left [dict get $ys $net] x
        betra::via_nm 1 $right [dict get $ys $net] x
    }
    set gate [placed $near_driver in $shift]
    if {[lindex $gate 0] - ($right + $half + $far1) < $space1} {
        error "ramp_core: the gate vias of the output stage lie too close to the gate of\
               [lindex [dict get $near_driver instances] 0]"
    }

    # each clamp from the via beside it
    foreach net [list $vbp $vbn] {
        lassign [pin_on $items {a na pa} $net] clamp pin
        if {[dict get $clamp dx] >= $x} {
            error "ramp_core: the clamp of $net stands right of the output stage"
        }
        set drain [placed $clamp $pin $shift]
        set y [dict get $ys $net]
        lassign [middle $drain] -> yd
        betra::paint_nm metal2 [strip $left [expr {min($y, $yd) - $half}] [expr {max($y, $yd) + $half}] $wire2]
        betra::paint_nm metal2 [list [lindex $drain 2] [expr {$yd - $wire2 / 2}] \
                                     [expr {$left + $wire2 / 2}] [expr {$yd + $wire2 / 2}]]
    }

    # the near gate across the gap
    set y [dict get $ys $near_net]
    set bar [placed $near_driver out $shift]
    betra::paint_nm metal2 [list [expr {$right - $half - $far2}] [expr {$y - $half}] \
                                 [lindex $bar 0] [expr {$y + $half}]]

    # the far gate over a rail
    set y [dict get $ys $far_net]
    set bar [placed $far_driver out $shift]
    set xd [lindex [middle $bar] 0]
    if {$far_net eq $vbp} {
        lassign [middle $vdd] -> rail
        set end [lindex $bar 3]
    } else {
        lassign [middle $vss] -> rail
        set end [lindex $bar 1]
    }
    betra::paint_nm metal2 [strip $right $rail [expr {$y + ($rail > $y ? -$half : $half)}] $wire2]
    betra::paint_nm metal2 [strip $xd $rail $end $wire2]
    betra::paint_nm metal2 [line [expr {$right - $wire2 / 2}] [expr {$xd + $wire2 / 2}] $rail $wire2]

    # V_A over the VDD rail, each of its trunks raised to it
    lassign [middle $vdd] -> high
    set xs {}
    foreach item $items {
        dict for {pin net} [dict get $item nets] {
            if {$net ne $va} {
                continue
            }
            if {[dict get $item pins $pin layer] ne "metal2"} {
                error "ramp_core: [dict get $item instances] has $va on [dict get $item pins $pin layer],\
                       not on a Metal2 trunk"
            }
            set rect [placed $item $pin $shift]
            set xv [lindex [middle $rect] 0]
            betra::paint_nm metal2 [strip $xv [lindex $rect 3] [expr {$high + $wire2 / 2}] $wire2]
            lappend xs $xv
        }
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$far_net eq $vbp && $x0 < $xd + $wire2 + $space2} {
        error "ramp_core: the lines of $vbp and $va over the VDD rail meet"
    }
    betra::paint_nm metal2 [line [expr {$x0 - $wire2 / 2}] [expr {$x1 + $wire2 / 2}] $high $wire2]
    set driver [lindex [middle [placed [item_on $items stage out $va] out $shift]] 0]
    return [dict create $va [list $x0 $x1 $driver]]
}

proc ramp_core::by_driver {a b} {
    return [expr {[dict get [lindex $a 1] dx] - [dict get [lindex $b 1] dx]}]
}

# XRO under the lower row, its heads straight below the g column of XBO
# and the gate column of XSO, each joined by a Metal2 line.
proc ramp_core::draw_resistor {items rcell y} {
    variable resistor
    variable wire
    variable pad_reach
    set points {}
    foreach item $items {
        foreach {key pin} {resistor_start g resistor_end ctl} {
            if {![dict exists $item $key]} {
                continue
            }
            set x [dict get $item columns $pin]
            set rect [betra::shift [dict get $item pins $pin rect] [dict get $item dx] [dict get $item dy]]
            lassign $rect x0 y0 x1 y1
            set line_y [lindex [middle $rect] 1]
            betra::paint_nm metal1 [list [expr {$x - $pad_reach}] $y0 $x0 $y1]
            betra::via_nm 1 $x $line_y x y
            betra::paint_nm metal2 [strip $x [expr {$y - $pad_reach}] [expr {$line_y + $pad_reach}] $wire]
            betra::via_nm 1 $x $y x y
            lappend points $x
        }
    }
    lassign [lsort -integer $points] left right
    set centre [expr {($left + $right) / 2}]
    place_turned [dict get $rcell cell] [dict get $resistor instance] $centre $y

    # heads out to the vias
    lassign [dict get $rcell heads] low high
    set span [expr {([lindex [middle $high] 1] - [lindex [middle $low] 1]) / 2}]
    set contact [expr {([lindex $high 3] - [lindex $high 1]) / 2}]
    set half [dict get $rcell head_half]
    betra::paint_nm metal1 [list [expr {$left - $pad_reach}] [expr {$y - $half}] \
                                 [expr {$centre - $span + $contact}] [expr {$y + $half}]]
    betra::paint_nm metal1 [list [expr {$centre + $span - $contact}] [expr {$y - $half}] \
                                 [expr {$right + $pad_reach}] [expr {$y + $half}]]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc ramp_core::draw {} {
    variable folder
    variable body
    variable name
    variable rows
    variable devices
    variable made
    variable boot
    variable cap_nets
    variable resistor
    variable gate_resistor
    variable pitch
    variable wire
    variable pad_reach
    variable pad_side
    variable margin
    variable head_reach

    betra::kit_check ramp_core
    set devices [netlist [file join $folder ramp.spice] ramp_core]
    set made [dict create]
    set boot [source [file join $folder ramp_boot.tcl]]
    set wire [betra::rule width metal3]
    set pitch [expr {$wire + [betra::rule spacing metal3 metal3]}]
    set via [betra::contact_rule v2]
    set pad_reach [expr {[dict get $via size] / 2 + [lindex [dict get $via m2] 1]}]
    set via [betra::contact_rule v1]
    set pad_side [expr {[dict get $via size] / 2 + [lindex [dict get $via m1] 0]}]

    # nets between the capacitors and the rows
    set cap_nodes {}
    set row_nodes {}
    dict for {instance entry} $devices {
        if {[dict get $entry model] eq "cap_cmim"} {
            lappend cap_nodes {*}[dict get $entry nodes]
        } else {
            lappend row_nodes {*}[dict get $entry nodes]
        }
    }
    set cap_nets [lsort -unique [lmap net $cap_nodes {
        if {$net ni $row_nodes} continue
        set net
    }]]

    # items
    set row_items [lmap row $rows {
        lmap {kind instances} $row {item $kind $instances}
    }]

    # Each bootstrap stands with its g line on the level of the gate bars
    # of the switches, and the line runs straight into the gate bar of the
    # switch before it.
    set level ""
    foreach items $row_items {
        foreach item $items {
            if {$level eq "" && [dict get $item kind] eq "nmos"} {
                set level [lindex [middle [dict get $item pins ctl rect]] 1]
            }
        }
    }
    set g_level [lindex [middle [nm [dict get $boot pins g box]]] 1]
    set row_index 0
    foreach items $row_items {
        for {set i 0} {$i < [llength $items]} {incr i} {
            set item [lindex $items $i]
            if {[dict get $item kind] ne "boot"} {
                continue
            }
            dict set item dy [expr {$level - $g_level}]
            lset items $i $item
            set g_net [dict get $item nets g]
            if {$i > 0} {
                set before [lindex $items [expr {$i - 1}]]
                if {[dict get $before kind] eq "nmos" && [dict get $before nets ctl] eq $g_net} {
                    dict set before access [dict remove [dict get $before access] ctl]
                    lset items [expr {$i - 1}] $before
                }
            }
        }
        lset row_items $row_index $items
        incr row_index
    }

    # XRO joins the g of one bootstrap to the gate of the switch that it
    # drives, a column each, one resistor length apart
    set entry [device $gate_resistor]
    lassign [dict get $entry nodes] go gos bulk
    if {[dict get $entry model] ne "rppd" || $bulk ne "VSS" || [dict get $entry b] != 0} {
        error "ramp_core: $gate_resistor is no straight rppd over VSS"
    }
    set rcell [rppd_cell [dict get $entry w] [dict get $entry l]]
    lassign [dict get $rcell heads] low high
    set span [expr {[lindex [middle $high] 1] - [lindex [middle $low] 1] + 2 * $head_reach}]
    set resistor [dict create instance $gate_resistor span $span boot "" start ""]
    set items [lindex $row_items 0]
    for {set i 0} {$i < [llength $items]} {incr i} {
        set item [lindex $items $i]
        if {[dict get $item kind] eq "boot" && [dict get $item nets g] eq $go} {
            dict lappend item links {g left}
            dict set item resistor_start g
            dict set resistor boot [dict get $item instances]
        }
        if {[dict get $item kind] eq "nmos" && [dict get $item nets ctl] eq $gos} {
            dict set item access [dict remove [dict get $item access] ctl]
            dict lappend item links {ctl left}
            dict set item resistor_end ctl
        }
        lset items $i $item
    }
    lset row_items 0 $items

    # placement
    set start [expr {2 * $pitch + $margin}]
    lassign [place_row [lindex $row_items 0] $start up] lower lower_end
    lassign [place_row [lindex $row_items 1] $start down] upper upper_end
    set width [expr {max($lower_end, $upper_end) + $start}]

    # capacitor band over the stage that drives the shared top plate
    set top_net [lindex [dict get [device [lindex [cap_groups] 0 0]] nodes] 0]
    set centre ""
    foreach item $upper {
        if {[dict exists $item nets out] && [dict get $item nets out] eq $top_net} {
            set centre [lindex [middle [betra::shift [dict get $item bbox] [dict get $item dx] 0]] 0]
        }
    }
    if {$centre eq ""} {
        error "ramp_core: no stage of the upper row drives $top_net"
    }
    set band [cap_band $centre]
    lassign [lindex $band 5] band_left band_right
    set width [expr {max($width, [snap [expr {$band_right + $start}]])}]
    if {$band_left < 0 || $band_right > $width} {
        error "ramp_core: the capacitor band reaches past the rows, from [betra::um $band_left]\
               to [betra::um $band_right] um of [betra::um $width] um"
    }

    betra::new_cell ramp_core $body
    draw_body $lower $upper $width $rcell $band
    return [betra::guardring -cell $body -tap psub -name $name]
}

# ---------------------------------------------------------------------------
# Body
# ---------------------------------------------------------------------------

proc ramp_core::row_extent {items} {
    set low ""
    set high ""
    foreach item $items {
        lassign [betra::shift [dict get $item bbox] 0 [dict get $item dy]] -> y0 -> y1
        set low [expr {$low eq "" ? $y0 : min($low, $y0)}]
        set high [expr {$high eq "" ? $y1 : max($high, $y1)}]
    }
    return [list $low $high]
}

# The y of the track of NET, the first track lying at BASE.
proc ramp_core::track_y {tracks net base} {
    variable pitch
    return [expr {$base + [lindex [dict get $tracks $net] 0] * $pitch}]
}

proc ramp_core::track_count {tracks} {
    set count 0
    dict for {net track} $tracks {
        set count [expr {max($count, [lindex $track 0] + 1)}]
    }
    return $count
}

proc ramp_core::draw_body {lower upper width rcell band} {
    variable pitch
    variable wire
    variable track_clear
    variable left_ports
    variable right_ports
    variable main_order
    variable main_top
    variable rail_nets
    variable pair_nets
    variable upper_order
    variable cap_nets
    variable res_clear
    variable pad_reach
    variable overlap

    lassign [row_rails $lower $width] vss0 vdd0
    lassign [row_rails $upper $width] vss1 vdd1
    set high0 [lindex $vdd0 3]
    set low1 [lindex $vss1 1]
    set high1 [lindex $vdd1 3]

    # main channel between the rows, its shields joined to the VSS straps
    set main [lmap access [concat [accesses $lower 0 up] [accesses $upper 0 down]] {
        if {[dict get $access net] in [concat $cap_nets $rail_nets $pair_nets]} continue
        set access
    }]
    set ends [dict create]
    foreach access [accesses $upper 0 down] {
        dict with access {}
        if {$net in $rail_nets && (![dict exists $ends $net] || $x > [dict get $ends $net])} {
            dict set ends $net $x
        }
    }
    dict for {net x} $ends {
        lappend main [dict create net $net x $x]
    }
    set outer [list [expr {$wire / 2}] [expr {$width - $wire / 2}]]
    set inner [list [expr {$wire / 2 + $pitch}] [expr {$width - $wire / 2 - $pitch}]]
    foreach x $outer {
        lappend main [dict create net VSS x $x]
    }
    set tracks [assign_tracks $main $width [concat $left_ports VSS] [concat $right_ports VSS] \
                    $main_order $main_top]
    set base [expr {$high0 + $track_clear}]
    set top [expr {$base + ([track_count $tracks] - 1) * $pitch}]
    set shift [snap [expr {$top + $track_clear - $low1}]]

    # rows
    lassign [draw_row $lower 0 $width] vss0 vdd0
    lassign [draw_row $upper $shift $width] vss1 vdd1
    draw_links $lower 0
    draw_links $upper $shift
    set lanes [draw_local $upper $shift $vss1 $vdd1]

    foreach access [accesses $lower 0 up] {
        wire_access $access [track_y $tracks [dict get $access net] $base] 3
    }
    set ups {}
    set rail_accesses {}
    set pairs [dict create]
    foreach access [accesses $upper $shift down] {
        if {[dict get $access net] in $cap_nets} {
            lappend ups $access
            continue
        }
        if {[dict get $access net] in $rail_nets} {
            lappend rail_accesses $access
            continue
        }
        if {[dict get $access net] in $pair_nets} {
            dict lappend pairs [dict get $access net] $access
            continue
        }
        wire_access $access [track_y $tracks [dict get $access net] $base] 5
    }
    draw_rail_nets $rail_accesses $vss1 $tracks $base $ends
    dict for {net pair} $pairs {
        draw_pair $net {*}$pair
    }
    set ports [dict create]
    dict for {net track} $tracks {
        lassign $track index x0 x1
        dict set ports $net [draw_track $x0 $x1 [expr {$base + $index * $pitch}]]
    }
    foreach x $outer {
        track_stack $x [track_y $tracks VSS $base]
    }

    # The drops of the capacitor band keep a pitch from the columns that
    # rise from the upper row, and each leaves as near to its own as it can.
    lassign $band units shapes spans first left
    set taken [lmap access $ups {dict get $access x}]
    set drops {}
    set island ""
    set keep [expr {[dict get [betra::contact_rule v5] size] / 2 + [betra::wide_space metal5] + $wire / 2}]
    foreach net [lsort -command [list ramp_core::island_first $spans] [dict keys $spans]] {
        lassign [dict get $spans $net] lo hi y
        set own [lmap access $ups {
            if {[dict get $access net] ne $net} continue
            dict get $access x
        }]
        set preferred [expr {($lo + $hi) / 2}]
        if {[llength $own] > 0} {
            set preferred [expr {[tcl::mathop::+ {*}$own] / [llength $own]}]
        }
        if {[dict exists $lanes $net]} {
            set preferred [lindex [dict get $lanes $net] 2]
        }
        set clear ""
        if {$island ne "" && $lo <= $island && $island <= $hi} {
            set clear [list [expr {$island - $keep}] [expr {$island + $keep}]]
        }
        set x [free_drop $lo $hi $preferred $taken $clear]
        if {$y eq "island"} {
            lassign [top_island $first $x] island_shapes y
            lappend shapes {*}$island_shapes
            set island $x
        }
        lappend drops [dict create net $net x $x y $y]
        lappend taken $x
    }

    set channel_drops [lmap drop $drops {
        if {[dict exists $lanes [dict get $drop net]]} continue
        set drop
    }]
    set upper_tracks [assign_tracks [concat $ups $channel_drops] $width {} {} $upper_order]
    set base_up [expr {$high1 + $shift + $track_clear}]
    set top_up [expr {$base_up + ([track_count $upper_tracks] - 1) * $pitch}]
    set lowest [tcl::mathfunc::min {*}[lmap drop $drops {dict get $drop y}]]
    set band_y [snap [expr {$top_up + $pad_reach + [betra::wide_space metal5] - $lowest}]]

    foreach access $ups {
        wire_access $access [track_y $upper_tracks [dict get $access net] $base_up] 5
    }
    dict for {net track} $upper_tracks {
        lassign $track index x0 x1
        draw_track $x0 $x1 [expr {$base_up + $index * $pitch}]
    }
    # V_A drops past the upper channel to its line over the VDD rail
    lassign [middle $vdd1] -> lane_y
    foreach drop $drops {
        dict with drop {}
        set y_drop [expr {$y + $band_y + $overlap}]
        if {[dict exists $lanes $net]} {
            lassign [dict get $lanes $net] x0 x1
            betra::paint_nm metal2 [line [expr {min($x, $x0) - $wire / 2}] [expr {max($x, $x1) + $wire / 2}] \
                                        $lane_y $wire]
            betra::paint_nm metal5 [strip $x [expr {$lane_y - $pad_reach}] $y_drop $wire]
            stack $x $lane_y 2 5 down
            continue
        }
        set y_track [track_y $upper_tracks $net $base_up]
        betra::paint_nm metal5 [strip $x [expr {$y_track - $pad_reach}] $y_drop $wire]
        betra::via_nm 4 $x $y_track x y
    }
    set index 0
    foreach unit $units {
        lassign $unit cell x y
        betra::place_nm $cell cap$index $x [expr {$y + $band_y}]
        incr index
    }
    foreach shape $shapes {
        lassign $shape layer rect
        betra::paint_nm $layer [betra::shift $rect 0 $band_y]
    }

    # supply straps between the rows at both ends
    foreach vss_x $outer vdd_x $inner {
        foreach rails [list [list $vss0 $vss1] [list $vdd0 $vdd1]] x [list $vss_x $vdd_x] {
            lassign [lmap rail $rails {lindex [middle $rail] 1}] y0 y1
            betra::paint_nm metal2 [strip $x [expr {$y0 - $pad_reach}] [expr {$y1 + $pad_reach}] $wire]
            betra::via_nm 1 $x $y0 y
            betra::via_nm 1 $x $y1 y
        }
    }

    # XRO below the lower row
    draw_resistor $lower $rcell [expr {[lindex $vss0 1] - $res_clear}]

    # ports
    foreach net [concat $left_ports $right_ports] {
        betra::pin_nm $net metal4 [dict get $ports $net]
    }
    betra::pin_nm VDD metal1 $vdd0
    betra::pin_nm VSS metal1 $vss0
}

proc ramp_core::island_first {spans a b} {
    set ia [expr {[lindex [dict get $spans $a] 2] eq "island"}]
    set ib [expr {[lindex [dict get $spans $b] 2] eq "island"}]
    return [expr {$ib - $ia}]
}

# free_x, with the span CLEAR {x0 x1} kept free too.
proc ramp_core::free_drop {lo hi preferred taken clear} {
    if {$clear eq ""} {
        return [free_x $lo $hi $preferred $taken]
    }
    lassign $clear c0 c1
    set found {}
    foreach range [list [list $lo [expr {min($hi, $c0)}]] [list [expr {max($lo, $c1)}] $hi]] {
        lassign $range a b
        if {$a <= $b && ![catch {free_x $a $b $preferred $taken} x]} {
            lappend found $x
        }
    }
    if {[llength $found] == 0} {
        error "ramp_core: no free column for a drop between [betra::um $lo] and [betra::um $hi] um"
    }
    return [lindex [lsort -command [list ramp_core::nearer $preferred] $found] 0]
}

proc ramp_core::nearer {target a b} {
    return [expr {abs($a - $target) - abs($b - $target)}]
}

# EXTBlock over the body and heads of an rppd, as a mask hint of its own
# cell. Magic writes rppd without it, and without it the kit's LVS and
# Magic's own GDS reader take the body for no resistor at all. Each cell
# holds one rectangle: Magic 8.3 writes only the first rectangle of a hint
# in a cell that it cuts into several pieces for output.
proc ramp_core::extblock {cell poly} {
    variable extblock_reach
    cellname property $cell MASKHINTS_EXTBLOCK [join [betra::rect_um [betra::grow $poly $extblock_reach]]]
}

ramp_core::draw
