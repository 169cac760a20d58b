# ---------------------------------------------------------------------------
# ramp_phase.tcl  Phase logic of ramp as one row of gates
# ---------------------------------------------------------------------------

# The gates stand in one row on shared rails, in the order of the
# schematic. Every input and output rises in Metal3 from its gate's pad to
# a Metal4 track of its net in a channel above the VDD rail.

namespace eval ramp_phase {
    variable gates {
        ramp_inv      {-kind inv   -wn 0.3 -wp 0.6 -l 0.13}
        ramp_drv      {-kind inv   -wn 1   -wp 2   -l 0.13 -nfp 2}
        ramp_drv_wide {-kind inv   -wn 2   -wp 4   -l 0.13 -nfn 2 -nfp 4}
        ramp_dly      {-kind inv   -wn 0.3 -wp 0.6 -l 0.5}
        ramp_nand3    {-kind nand3 -wn 1.2 -wp 1.2 -l 0.13}
        ramp_nand2    {-kind nand2 -wn 1   -wp 1   -l 0.13}
        ramp_nor2     {-kind nor2  -wn 0.3 -wp 1.2 -l 0.13}
    }

    # instance, gate, nets of its inputs in pin order, output
    variable instances {
        XENB  ramp_inv      {EN}            enb
        XP2N  ramp_nand3    {P2 EN p1vb}    p2ib
        XP2I  ramp_drv      {p2ib}          p2i
        XP2B  ramp_drv      {p2i}           p2b
        XCON  ramp_drv_wide {p2ib}          con
        XCONB ramp_drv_wide {con}           conb
        XP1N  ramp_nand3    {P1 EN p2ib}    p1xb
        XP1X  ramp_drv      {p1xb}          p1x
        XXON  ramp_drv_wide {p1xb}          xon
        XXONB ramp_drv_wide {xon}           xonb
        XSER  ramp_nor2     {p1x enb}       ser
        XSERB ramp_drv      {ser}           serb
        XD1   ramp_dly      {p1x}           d1
        XD2   ramp_dly      {d1}            p1a
        XP1AB ramp_drv      {p1a}           p1ab
        XD3   ramp_dly      {p1a}           d3
        XD4   ramp_dly      {d3}            p1h
        XP1HB ramp_drv      {p1h}           p1hb
        XHON  ramp_nand2    {p1hb EN}       hon
        XHONB ramp_drv      {hon}           honb
        XD5   ramp_dly      {p1h}           d5
        XD6   ramp_dly      {d5}            p1v
        XP1VB ramp_drv_wide {p1v}           p1vb
        XP1VD ramp_drv      {p1vb}          p1vd
        XOON  ramp_drv_wide {p1vb}          oon
        XOONB ramp_drv_wide {oon}           oonb
    }

    variable ports {EN P1 P2 enb p1a p1ab p1vb p1vd p2i p2b ser serb
                    xon xonb oon oonb con conb hon honb}
}

proc ramp_phase::nm {rect} {
    return [lmap value $rect {expr {round($value * 1000.0)}}]
}

# Tracks for nets given as a dict net -> {x0 x1}, packed from the left so
# nets whose spans do not meet share a track. Returns net -> track index.
proc ramp_phase::pack {spans clearance} {
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends {}
    set tracks [dict create]
    foreach entry $order {
        lassign $entry net x0
        set x1 [lindex [dict get $spans $net] 1]
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] + $clearance <= $x0} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        dict set tracks $net $chosen
    }
    return $tracks
}

proc ramp_phase::draw {} {
    variable gates
    variable instances
    variable ports

    # gate cells
    set made [dict create]
    foreach {name options} $gates {
        dict set made $name [betra::gate {*}$options -name $name]
    }

    # row
    betra::new_cell ramp_phase ramp_phase
    set x 0
    set pins {}
    set rails {}
    set wells {}
    foreach {instance gate inputs output} $instances {
        set cell [dict get $made $gate]
        lassign [nm [dict get $cell bbox]] x0 - x1
        set dx [expr {$x - $x0}]
        betra::place_nm $gate $instance $dx 0
        set names [expr {[llength $inputs] == 1 ? "in" : [lrange {a b c} 0 [llength $inputs]-1]}]
        foreach net [concat $inputs $output] pin [concat $names out] {
            set box [betra::shift [nm [dict get $cell pins $pin box]] $dx 0]
            lappend pins [list $net $box]
        }
        foreach net {vdd vss} {
            lappend rails $net [betra::shift [nm [dict get $cell pins $net box]] $dx 0]
        }
        lappend wells [betra::shift [nm [dict get $cell well]] $dx 0]
        set x [expr {$x + $x1 - $x0}]
    }
    set width $x

    # shared rails, each gate's own rail widened out to them
    set height [betra::tap_height psd]
    set top [tcl::mathfunc::max {*}[lmap {net rect} $rails {
        if {$net ne "vdd"} continue
        lindex $rect 3
    }]]
    set bottom [tcl::mathfunc::min {*}[lmap {net rect} $rails {
        if {$net ne "vss"} continue
        lindex $rect 1
    }]]
    set vdd [list 0 $top $width [expr {$top + $height}]]
    set vss [list 0 [expr {$bottom - $height}] $width $bottom]
    betra::paint_nm metal1 $vdd
    betra::paint_nm metal1 $vss
    foreach {net rect} $rails {
        lassign $rect x0 y0 x1 y1
        if {$net eq "vdd"} {
            betra::paint_nm metal1 [list $x0 $y1 $x1 $top]
        } else {
            betra::paint_nm metal1 [list $x0 $bottom $x1 $y0]
        }
    }

    # n-wells of neighbouring gates joined, as all are on VDD
    foreach left [lrange $wells 0 end-1] right [lrange $wells 1 end] {
        lassign $left lx0 ly0 lx1 ly1
        lassign $right rx0 ry0 rx1 ry1
        if {$rx0 > $lx1} {
            betra::paint_nm nwell [list $lx1 [expr {max($ly0, $ry0)}] $rx0 [expr {min($ly1, $ry1)}]]
        }
    }

    # channel tracks
    set via [betra::contact_rule v3]
    set cut [dict get $via size]
    set half [expr {$cut / 2}]
    set far [lindex [dict get $via m4] 1]
    set pitch [expr {[betra::rule width metal4] + [betra::rule spacing metal4 metal4]}]
    set reach [expr {[betra::area_rule metal4] / [betra::rule width metal4] / 2 + $half + $far}]
    set spans [dict create]
    foreach entry $pins {
        lassign $entry net box
        set xc [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $xc)}] [expr {max($b, $xc)}]]
        } else {
            dict set spans $net [list $xc $xc]
        }
    }
    set tracks [pack [dict map {net span} $spans {
        list [expr {[lindex $span 0] - $reach}] [expr {[lindex $span 1] + $reach}]
    }] [betra::rule spacing metal4 metal4]]
    set base [expr {$top + $height + [betra::rule spacing metal3 metal3] + $pitch}]

    # risers and vias
    foreach entry $pins {
        lassign $entry net box
        lassign $box x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2}]
        set y [expr {$base + [dict get $tracks $net] * $pitch}]
        betra::paint_nm metal3 [list $x0 $y0 $x1 [expr {$y + $half + $far}]]
        betra::via_nm 3 $xc $y y x
    }

    # tracks, ports labelled on them
    set grid [betra::grid_nm]
    set wire [betra::rule width metal4]
    foreach {net span} $spans {
        set y [expr {$base + [dict get $tracks $net] * $pitch}]
        set rect [betra::fill_area metal4 [list [expr {[lindex $span 0] - $half - $far}] \
            [expr {$y - $wire / 2}] [expr {[lindex $span 1] + $half + $far}] [expr {$y + $wire / 2}]] x]
        betra::paint_nm metal4 $rect
        if {$net in $ports} {
            betra::pin_nm $net metal4 $rect
        }
    }
    foreach net $ports {
        if {![dict exists $spans $net]} {
            error "ramp_phase: port $net reaches no gate"
        }
    }
    betra::pin_nm VDD metal1 $vdd
    betra::pin_nm VSS metal1 $vss
    return [betra::result ramp_phase]
}

ramp_phase::draw
