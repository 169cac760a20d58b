# ---------------------------------------------------------------------------
# geom.tcl  Rules, boxes, devices, wires, vias and pins
# ---------------------------------------------------------------------------

# Geometry is kept in whole nm and turned into um only where Magic is called.

namespace eval betra {
    variable pins     [dict create]
    variable cells    ""
}

# The folder for the generated device cells, by default a folder of this
# Magic process under TMPDIR. A build sets it to its own folder first.
proc betra::celldir {{folder ""}} {
    variable cells
    if {$folder eq "" && $cells ne ""} {
        return $cells
    }
    if {$folder eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set folder [file join $base betra-[pid]]
    }
    set cells [file normalize $folder]
    file mkdir $cells
    addpath $cells
    return $cells
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

# The size of one internal unit of the loaded tech, in nm.
proc betra::grid_nm {} {
    set saved [box values]
    units internal
    box values 0 0 1 1
    units microns
    set size [lindex [box values] 2]
    box values {*}$saved
    set nm [expr {round($size * 1000.0)}]
    if {$nm <= 0} {
        error "betra: the internal grid of the loaded tech could not be read"
    }
    return $nm
}

proc betra::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc betra::rect_um {rect} {
    return [lmap value $rect {um $value}]
}

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

# A width, spacing or surround rule of the loaded tech, in nm.
proc betra::rule {kind args} {
    set value [tech drc $kind {*}$args]
    if {![string is double -strict $value] || $value <= 0} {
        error "betra: rule $kind $args could not be read from tech [tech name]"
    }
    return [expr {round($value * 1000.0)}]
}

# The lines of the loaded tech file and of the files that it includes.
proc betra::tech_lines {} {
    variable tech_text
    if {[info exists tech_text]} {
        return $tech_text
    }
    set path [tech file]
    set folder [file dirname $path]
    set lines {}
    set pending [list $path]
    while {[llength $pending] > 0} {
        set file [lindex $pending 0]
        set pending [lrange $pending 1 end]
        if {[catch {open $file} channel]} {
            error "betra: the tech file $file could not be read"
        }
        foreach line [split [read $channel] "\n"] {
            set line [string trim $line]
            if {[regexp {^include\s+(\S+)$} $line -> name]} {
                lappend pending [file join $folder [file rootname $name].tech]
            }
            lappend lines $line
        }
        close $channel
    }
    set tech_text $lines
    return $lines
}

# A contact of the tech's wiring section, as {size SIZE LAYER {near far} ...}
# in nm. The wiring section states its values in nm.
proc betra::contact_rule {name} {
    variable contact_cache
    if {[info exists contact_cache($name)]} {
        return $contact_cache($name)
    }
    set section ""
    set found ""
    foreach line [tech_lines] {
        if {$section eq "" && $line eq "wiring"} {
            set section wiring
            continue
        }
        if {$section ne "wiring"} {
            continue
        }
        if {$line eq "end"} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "contact" && [lindex $words 1] eq $name} {
            set found [lrange $words 2 end]
        }
    }
    if {[llength $found] < 4 || ![string is integer -strict [lindex $found 0]]} {
        error "betra: contact $name is missing from the wiring section of tech [tech name]"
    }

    set rule [dict create size [lindex $found 0]]
    set rest [lrange $found 1 end]
    while {[llength $rest] > 0} {
        set layer [lindex $rest 0]
        set near [lindex $rest 1]
        set far [lindex $rest 2]
        if {![string is integer -strict $near]} {
            error "betra: contact $name has an unreadable surround in tech [tech name]"
        }
        if {[string is integer -strict $far]} {
            set rest [lrange $rest 3 end]
        } else {
            set far $near
            set rest [lrange $rest 2 end]
        }
        dict set rule $layer [list $near $far]
    }
    set contact_cache($name) $rule
    return $rule
}

# The minimum area of a routing layer (metal1 or metal2) in nm squared,
# from the area rule of the tech's DRC section, which states nm.
proc betra::area_rule {layer} {
    if {![regexp {^metal([0-9])$} $layer -> level]} {
        error "betra: no area rule is known for $layer"
    }
    foreach line [tech_lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "area" && "allm$level" in [split [lindex $words 1] ,]} {
            set value [lindex $words 2]
            if {[string is integer -strict $value] && $value > 0} {
                return $value
            }
        }
    }
    error "betra: the area rule of $layer could not be read from tech [tech name]"
}

# The largest spacing of LAYER (metal1 to metal5) to wide metal of its own
# kind, in nm, from the widespacing rules of the tech's DRC section.
proc betra::wide_space {layer} {
    if {![regexp {^metal([0-9])$} $layer -> level]} {
        error "betra: no wide-metal spacing is known for $layer"
    }
    set found 0
    foreach line [tech_lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "widespacing" && "allm$level" in [split [lindex $words 1] ,]} {
            set value [lindex $words 5]
            if {[string is integer -strict $value] && $value > $found} {
                set found $value
            }
        }
    }
    if {$found <= 0} {
        error "betra: the wide-metal spacing of $layer could not be read from tech [tech name]"
    }
    return $found
}

# RECT grown along AXIS (x or y), evenly on both sides and on the grid,
# until it meets the minimum area of LAYER.
proc betra::fill_area {layer rect axis} {
    set grid [grid_nm]
    lassign [normal $rect] x0 y0 x1 y1
    set area [area_rule $layer]
    if {$axis eq "x"} {
        set need [expr {int(ceil(double($area) / ($y1 - $y0)))}]
        set extra [expr {$need - ($x1 - $x0)}]
    } else {
        set need [expr {int(ceil(double($area) / ($x1 - $x0)))}]
        set extra [expr {$need - ($y1 - $y0)}]
    }
    if {$extra <= 0} {
        return [list $x0 $y0 $x1 $y1]
    }
    set side [expr {int(ceil($extra / 2.0 / $grid)) * $grid}]
    if {$axis eq "x"} {
        return [list [expr {$x0 - $side}] $y0 [expr {$x1 + $side}] $y1]
    }
    return [list $x0 [expr {$y0 - $side}] $x1 [expr {$y1 + $side}]]
}

# ---------------------------------------------------------------------------
# Painting
# ---------------------------------------------------------------------------

proc betra::box_nm {rect} {
    lassign [normal $rect] x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc betra::normal {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                 [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc betra::paint_nm {layer rect} {
    box_nm $rect
    paint $layer
}

proc betra::grow {rect by} {
    lassign [normal $rect] x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc betra::union {args} {
    set rects [lmap rect $args {normal $rect}]
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect [lrange $rects 1 end] {
        lassign $rect a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# ---------------------------------------------------------------------------
# Wires and vias
# ---------------------------------------------------------------------------

# A Manhattan wire of WIDTH on LAYER through the given points.
proc betra::wire_nm {layer width points} {
    set half [expr {$width / 2}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} {
            break
        }
        if {$xa != $xb && $ya != $yb} {
            error "betra: wire segment ($xa,$ya) to ($xb,$yb) is not Manhattan"
        }
        paint_nm $layer [list [expr {$xa - $half}] [expr {$ya - $half}] \
                              [expr {$xb + $half}] [expr {$yb + $half}]]
    }
}

# A Via1 centred on (X, Y) with metal on both sides, extended along AXIS
# (x or y) by the directional surround.
proc betra::via1_nm {x y axis} {
    return [via_nm 1 $x $y $axis]
}

# A via of LEVEL (1 to 4) between metalLEVEL and the metal above, centred
# on (X, Y), with pads as via1_nm draws them. UPPER_AXIS turns the upper
# pad another way.
proc betra::via_nm {level x y axis {upper_axis ""}} {
    if {$level ni {1 2 3 4}} {
        error "betra: no via of level $level between thin metals"
    }
    set rule [contact_rule v$level]
    set size [dict get $rule size]
    set half [expr {$size / 2}]
    set layers [list metal$level metal[expr {$level + 1}]]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    if {$upper_axis eq ""} {
        set upper_axis $axis
    }
    foreach layer $layers key [list m$level m[expr {$level + 1}]] along [list $axis $upper_axis] {
        lassign [dict get $rule $key] near far
        if {$along eq "x"} {
            set pad [list [expr {$x - $half - $far}] [expr {$y - $half - $near}] \
                          [expr {$x + $half + $far}] [expr {$y + $half + $near}]]
        } else {
            set pad [list [expr {$x - $half - $near}] [expr {$y - $half - $far}] \
                          [expr {$x + $half + $near}] [expr {$y + $half + $far}]]
        }
        paint_nm $layer $pad
    }
    paint_nm via$level $cut
    return $cut
}

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

# A tap strip along RECT: diffusion of TYPE (psd or nsd) with a row of
# contacts and Metal1 over its whole length. Returns the Metal1 rectangle.
proc betra::tap_nm {diffusion rect} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set rule [contact_rule $contact]
    lassign [dict get $rule $diffusion] near far
    lassign [normal $rect] x0 y0 x1 y1
    paint_nm $diffusion $rect
    paint_nm $contact [list [expr {$x0 + $far}] [expr {$y0 + $near}] \
                            [expr {$x1 - $far}] [expr {$y1 - $near}]]
    paint_nm metal1 $rect
    return [normal $rect]
}

# Height of a tap strip: one contact and its diffusion surround.
proc betra::tap_height {diffusion} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set rule [contact_rule $contact]
    lassign [dict get $rule $diffusion] near far
    return [expr {[dict get $rule size] + 2 * $near}]
}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

proc betra::pins_reset {} {
    variable pins
    set pins [dict create]
}

# A port label over the whole of RECT on LAYER, in the edit cell.
proc betra::pin_nm {net layer rect} {
    variable pins
    set rect [normal $rect]
    box_nm $rect
    label $net c $layer
    port make
    dict set pins $net [dict create layer $layer box [rect_um $rect]]
}

# The result dict that every primitive returns.
proc betra::result {cell} {
    variable pins
    set bbox [extent $cell]
    select clear
    return [dict create name $cell bbox $bbox pins $pins]
}

# The extent of CELL in um. It also holds the implants that the GDS output
# grows around taps and devices, which reach past the drawn layers. CELL is
# left loaded.
proc betra::extent {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set scratch betra_implant_extent
    if {[cellname list exists $scratch] ne "0"} {
        cellname delete $scratch
    }
    box values [expr {$x0 - 10}] [expr {$y0 - 10}] [expr {$x1 + 10}] [expr {$y1 + 10}]
    foreach layer {PSD NSD} {
        cif paint $layer metal1 $scratch
    }
    if {[cellname list exists $scratch] ne "0"} {
        load $scratch
        select top cell
        lassign [box values] a0 b0 a1 b1
        if {$a1 > $a0} {
            set x0 [expr {min($x0, $a0)}]
            set y0 [expr {min($y0, $b0)}]
            set x1 [expr {max($x1, $a1)}]
            set y1 [expr {max($y1, $b1)}]
        }
        load $cell
        cellname delete $scratch
    }
    return [list $x0 $y0 $x1 $y1]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Make a cell with the kit's generator TYPE and the given parameters, with
# its via stacks off. Returns the cell's name and geometry.
proc betra::device {type parameters} {
    set parameters [dict merge [::sg13g2::${type}_defaults] $parameters \
                        {viasrc 0 viadrn 0 viagate 0 guard 0}]
    box values 0 0 0 0
    set cell [magic::gencell_makecell ::sg13g2::$type {*}$parameters]
    return [dict create cell $cell geometry [device_geometry $cell]]
}

# Read a generated device back as nm rectangles relative to its origin:
# diffusion, poly and well extents, and each contact with its Metal1.
# The cell is saved into betra::celldir and read from there. Magic drops an
# unused cell from memory once it is saved, and reads it back from that
# file when it is placed, so the file must stay.
proc betra::device_geometry {cell} {
    set rects [mag_rects [saved_text $cell]]

    set geometry [dict create]
    foreach {kind names} {diffusion {ndiff pdiff} poly {poly} well {nwell}} {
        set found {}
        foreach name $names {
            if {[dict exists $rects $name]} {
                lappend found {*}[dict get $rects $name]
            }
        }
        if {[llength $found] > 0} {
            dict set geometry $kind [union {*}$found]
        }
    }
    foreach kind {diffusion poly} {
        if {![dict exists $geometry $kind]} {
            error "betra: generated cell $cell has no $kind"
        }
    }

    # Each contact with the Metal1 that widens it on either side.
    set metal [expr {[dict exists $rects metal1] ? [dict get $rects metal1] : {}}]
    set contacts {}
    foreach name {ndiffc pdiffc polycont} {
        if {![dict exists $rects $name]} {
            continue
        }
        foreach cut [dict get $rects $name] {
            set pad $cut
            foreach piece $metal {
                if {[touches $piece $cut]} {
                    set pad [union $pad $piece]
                }
            }
            set kind [expr {$name eq "polycont" ? "gate" : "diffusion"}]
            lappend contacts [dict create kind $kind cut $cut metal $pad]
        }
    }
    dict set geometry contacts $contacts
    return $geometry
}

# The size in nm of one coordinate unit of a saved cell's TEXT. Magic saves
# in lambda where every coordinate allows it, and otherwise in a fraction of
# lambda that a magscale line gives.
proc betra::mag_unit {text} {
    variable lambda
    if {![info exists lambda]} {
        set saved [box values]
        units lambda
        box values 0 0 1 1
        units microns
        set lambda [expr {round([lindex [box values] 2] * 1000.0)}]
        box values {*}$saved
        if {$lambda <= 0} {
            error "betra: lambda of the loaded tech could not be read"
        }
    }
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        return [expr {$lambda * $numerator / double($denominator)}]
    }
    return $lambda
}

# The rectangles of a saved cell's TEXT as a dict of layer to rectangles
# {x0 y0 x1 y1} in nm.
proc betra::mag_rects {text} {
    set unit [mag_unit $text]
    set layer ""
    set rects [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [lmap value [list $x0 $y0 $x1 $y1] {
                expr {round($value * $unit)}
            }]
        }
    }
    return $rects
}

# The text of CELL as saved into betra::celldir.
proc betra::saved_text {cell} {
    set folder [celldir]
    set path [file join $folder $cell.mag]
    set here [pwd]
    cd $folder
    pushstack $cell
    set failed [catch {save $cell} message]
    popstack
    cd $here
    if {$failed || ![file exists $path]} {
        error "betra: cell $cell could not be saved to $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The gate and the diffusion contacts of a generated DEVICE of FINGERS
# fingers, each list sorted from the left.
proc betra::finger_contacts {device fingers} {
    set gates {}
    set stripes {}
    foreach contact [dict get $device geometry contacts] {
        if {[dict get $contact kind] eq "gate"} {
            lappend gates $contact
        } else {
            lappend stripes $contact
        }
    }
    if {[llength $gates] != $fingers || [llength $stripes] != $fingers + 1} {
        error "betra: generated [dict get $device cell] has [llength $gates] gate and\
               [llength $stripes] diffusion contacts for $fingers fingers"
    }
    return [list [lsort -command betra::by_x $gates] [lsort -command betra::by_x $stripes]]
}

# True where two rectangles overlap or share an edge.
proc betra::touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Shift a rectangle by (DX, DY).
proc betra::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Place CELL with its origin at (X, Y) nm as instance NAME.
proc betra::place_nm {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# Open a new, empty top cell. An existing cell of that name is refused, so
# a second call never draws over the first.
proc betra::new_cell {command name} {
    if {[cellname list exists $name] ne "0"} {
        error "$command: cell $name exists already"
    }
    load $name -silent
    pins_reset
    box values 0 0 0 0
}
