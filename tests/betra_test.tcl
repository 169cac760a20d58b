# ---------------------------------------------------------------------------
# betra_test.tcl  Option limits, refusals and pins of the primitives
# ---------------------------------------------------------------------------

# Runs inside Magic with the kit's magicrc, from the project root:
#   magic -dnull -noconsole -rcfile MAGICRC tests/betra_test.tcl

package require tcltest
tcltest::configure -verbose {pass fail skip error}

source [file join betra betra.tcl]
set work [file join build test]
file delete -force $work
betra::celldir [file join $work mag]
file mkdir [file join $work gds] [file join $work pins]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Run a primitive that must fail. Returns its message, or "no error".
# The cells in memory before and after must be the same, so nothing is drawn.
proc refused {args} {
    set before [lsort [cellname list allcells]]
    if {![catch {uplevel #0 $args} message]} {
        return "no error"
    }
    set after [lsort [cellname list allcells]]
    if {$before ne $after} {
        return "drew cells: $after"
    }
    return $message
}

# True when the message names the option and contains the rule's words.
proc names {message option words} {
    return [expr {[string first $option $message] >= 0 && [string first $words $message] >= 0}]
}

# Build a cell, write its GDS and its pin list for the GDS cross-check.
proc built {args} {
    global work
    set made [uplevel #0 $args]
    set name [dict get $made name]
    load $name
    select top cell
    gds write [file join $work gds $name.gds]
    set channel [open [file join $work pins $name.pins] w]
    puts $channel "bbox [dict get $made bbox]"
    dict for {net pin} [dict get $made pins] {
        puts $channel "pin $net [dict get $pin layer] [dict get $pin box]"
    }
    close $channel
    return $made
}

# Problems with the pins of a result: missing or extra nets, a pin outside
# the bbox, or a pin box that its layer and label do not cover.
proc pin_faults {made nets} {
    set faults {}
    set cell [dict get $made name]
    lassign [dict get $made bbox] bx0 by0 bx1 by1
    set found [lsort [dict keys [dict get $made pins]]]
    if {$found ne [lsort $nets]} {
        lappend faults "nets $found, not [lsort $nets]"
    }
    load $cell
    dict for {net pin} [dict get $made pins] {
        lassign [dict get $pin box] x0 y0 x1 y1
        set layer [dict get $pin layer]
        if {$layer ni {metal1 metal2 metal3 metal5 metal6}} {
            lappend faults "$net is on $layer"
        }
        if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1 || $x0 >= $x1 || $y0 >= $y1} {
            lappend faults "$net box [dict get $pin box] is not inside $bx0 $by0 $bx1 $by1"
        }
        box values $x0 $y0 $x1 $y1
        select clear
        select area $layer
        lassign [select bbox] sx0 sy0 sx1 sy1
        set what [what -list]
        select clear
        if {$sx0 eq "" || $sx0 > $x0 || $sy0 > $y0 || $sx1 < $x1 || $sy1 < $y1} {
            lappend faults "$net box is not covered by $layer"
        }
        set labels [lmap entry [lindex $what 1] {lindex $entry 0}]
        if {$net ni $labels} {
            lappend faults "$net has no label on its box"
        }
    }
    return $faults
}

# The text of Magic's extraction of the flattened CELL.
proc flat_extraction {cell} {
    global work
    set folder [file normalize [file join $work ext $cell]]
    file delete -force $folder
    file mkdir $folder
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    set here [pwd]
    cd $folder
    extract all
    cd $here
    set channel [open [file join $folder ${cell}_flat.ext]]
    set text [read $channel]
    close $channel
    return $text
}

# Centroids of the gates of CELL by gate net, from Magic's extraction of
# the flattened cell: {NET {x y} ...} in um. Each finger counts once, at
# the lower left corner of its gate.
proc gate_centroids {cell} {
    set text [flat_extraction $cell]
    set unit [expr {[betra::grid_nm] / 1000.0}]
    set sums [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^device \S+ \S+ (-?\d+) (-?\d+) } $line -> x y]} {
            continue
        }
        set gate [lindex [regexp -all -inline {"[^"]*"} $line] 1]
        dict lappend sums [string trim $gate \"] [list $x $y]
    }
    set centroids [dict create]
    dict for {net points} $sums {
        set count [llength $points]
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] * $unit / $count}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] * $unit / $count}]
        dict set centroids $net [list $x $y $count]
    }
    return $centroids
}

# Distance in um between the centroids of the gates on ga and on gb, and
# the finger count of each.
proc centroid_offset {cell} {
    set centroids [gate_centroids $cell]
    lassign [dict get $centroids ga] xa ya na
    lassign [dict get $centroids gb] xb yb nb
    return [list [format %.3f [expr {hypot($xa - $xb, $ya - $yb)}]] $na $nb]
}

# The cap_cmim units of CELL from Magic's extraction of the flattened cell,
# each as {x y top bottom} with the place in um. The place is the corner
# that the extraction gives, which lies at the same spot in every unit.
proc cap_units {cell} {
    set text [flat_extraction $cell]
    set unit [expr {[betra::grid_nm] / 1000.0}]
    set units {}
    foreach line [split $text "\n"] {
        if {[regexp {^device \S+ cap_cmim (-?\d+) (-?\d+) } $line -> x y]} {
            set nets [lmap net [lrange [regexp -all -inline {"[^"]*"} $line] 1 2] {string trim $net \"}]
            lappend units [list [expr {$x * $unit}] [expr {$y * $unit}] {*}$nets]
        }
    }
    return $units
}

# Centroids of the units of CELL by top-plate net, {NET {x y count} ...}.
proc cap_centroids {cell} {
    set points [dict create]
    foreach unit [cap_units $cell] {
        lassign $unit x y top
        dict lappend points $top [list $x $y]
    }
    set centroids [dict create]
    dict for {net list} $points {
        set count [llength $list]
        set x [expr {[tcl::mathop::+ {*}[lmap point $list {lindex $point 0}]] / $count}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $list {lindex $point 1}]] / $count}]
        dict set centroids $net [list $x $y $count]
    }
    return $centroids
}

# Rows and columns of the units of CELL.
proc cap_grid {cell} {
    set units [cap_units $cell]
    return [list [llength [lsort -unique -real [lmap unit $units {lindex $unit 1}]]] \
                 [llength [lsort -unique -real [lmap unit $units {lindex $unit 0}]]]]
}

# Largest distance in um between the centroids of the groups NETS of CELL,
# and the unit count of each group.
proc cap_spread {cell nets} {
    set centroids [cap_centroids $cell]
    set spread 0.0
    set counts {}
    foreach first $nets {
        lassign [dict get $centroids $first] x0 y0 count
        lappend counts $count
        foreach second $nets {
            lassign [dict get $centroids $second] x1 y1
            set spread [expr {max($spread, hypot($x1 - $x0, $y1 - $y0))}]
        }
    }
    return [list [format %.3f $spread] {*}$counts]
}

# ---------------------------------------------------------------------------
# Inverter limits
# ---------------------------------------------------------------------------

set good {-wn 0.5 -wp 1.6 -l 0.13}

tcltest::test inverter-units-lambda {a user's units of lambda change nothing drawn} -body {
    set first [dict get [betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_um] bbox]
    units lambda
    set second [dict get [betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_lambda] bbox]
    units microns
    expr {$first eq $second ? "same" : "$first against $second"}
} -result same

tcltest::test inverter-at-minimum {the kit's minimum width and length are legal} -body {
    dict get [betra::inverter -wn 0.15 -wp 0.15 -l 0.13 -name inv_min] name
} -result inv_min

tcltest::test inverter-wn-one-step-under {wn one grid step under the minimum} -body {
    names [refused betra::inverter -wn 0.145 -wp 1.6 -l 0.13 -name inv_e1] -wn "minimum width"
} -result 1

tcltest::test inverter-wp-one-step-under {wp one grid step under the minimum} -body {
    names [refused betra::inverter -wn 0.5 -wp 0.145 -l 0.13 -name inv_e2] -wp "minimum width"
} -result 1

tcltest::test inverter-finger-under {fingers of wn/nf under the minimum} -body {
    names [refused betra::inverter -wn 0.29 -wp 1.6 -l 0.13 -nf 2 -name inv_e3] -wn "minimum width"
} -result 1

tcltest::test inverter-l-one-step-under {l one grid step under the minimum} -body {
    names [refused betra::inverter -wn 0.5 -wp 1.6 -l 0.125 -name inv_e4] -l "minimum length"
} -result 1

tcltest::test inverter-nf-zero {nf of zero} -body {
    names [refused betra::inverter {*}$good -nf 0 -name inv_e5] -nf "at least 1"
} -result 1

tcltest::test inverter-nf-garbled {nf that is not a whole number} -body {
    names [refused betra::inverter {*}$good -nf 1.5 -name inv_e6] -nf "not a whole number"
} -result 1

tcltest::test inverter-wn-garbled {a garbled width such as 1.5x} -body {
    names [refused betra::inverter -wn 1.5x -wp 1.6 -l 0.13 -name inv_e7] -wn "not a number"
} -result 1

tcltest::test inverter-l-garbled {a garbled length} -body {
    names [refused betra::inverter -wn 0.5 -wp 1.6 -l 0.13u -name inv_e8] -l "not a number"
} -result 1

tcltest::test inverter-wn-nan {NaN as a width} -body {
    names [refused betra::inverter -wn NaN -wp 1.6 -l 0.13 -name inv_e9] -wn "not a number"
} -result 1

tcltest::test inverter-wn-negative {a negative width} -body {
    names [refused betra::inverter -wn -0.5 -wp 1.6 -l 0.13 -name inv_e10] -wn "not a number"
} -result 1

tcltest::test inverter-wn-zero {a width of zero} -body {
    names [refused betra::inverter -wn 0 -wp 1.6 -l 0.13 -name inv_e11] -wn "greater than zero"
} -result 1

tcltest::test inverter-wn-off-grid {a width off the kit's grid} -body {
    names [refused betra::inverter -wn 0.503 -wp 1.6 -l 0.13 -name inv_e12] -wn "grid"
} -result 1

tcltest::test inverter-split-off-grid {wn that nf does not split on the grid} -body {
    names [refused betra::inverter -wn 0.505 -wp 1.6 -l 0.13 -nf 2 -name inv_e13] -wn "fingers"
} -result 1

tcltest::test inverter-name-missing {the required -name left out} -body {
    names [refused betra::inverter {*}$good] -name "required"
} -result 1

tcltest::test inverter-name-garbled {a name that is no legal cell name} -body {
    names [refused betra::inverter {*}$good -name 9inv] -name "letter"
} -result 1

tcltest::test inverter-unknown-option {an unknown option} -body {
    names [refused betra::inverter {*}$good -name inv_e14 -width 2] -width "unknown option"
} -result 1

tcltest::test inverter-value-missing {an option without its value} -body {
    names [refused betra::inverter -wp 1.6 -l 0.13 -name inv_e15 -wn] -wn "no value"
} -result 1

tcltest::test inverter-name-taken {a second cell of the same name} -body {
    names [refused betra::inverter {*}$good -name inv_min] inv_min "exists already"
} -result 1

# ---------------------------------------------------------------------------
# Switch limits
# ---------------------------------------------------------------------------

tcltest::test switch-at-minimum {the kit's minimum width is legal} -body {
    dict get [betra::switch -kind tgate -w 0.15 -name tgate_min] name
} -result tgate_min

tcltest::test switch-kind-unknown {an unknown kind} -body {
    names [refused betra::switch -kind cmos -w 1.0] -kind "not one of"
} -result 1

tcltest::test switch-kind-missing {the required -kind left out} -body {
    names [refused betra::switch -w 1.0] -kind "required"
} -result 1

tcltest::test switch-w-one-step-under {w one grid step under the minimum} -body {
    names [refused betra::switch -kind tgate -w 0.145] -w "minimum width"
} -result 1

tcltest::test switch-finger-under {fingers of w/nf under the minimum} -body {
    names [refused betra::switch -kind nmos -w 0.29 -nf 2] -w "minimum width"
} -result 1

tcltest::test switch-l-one-step-under {l one grid step under the minimum} -body {
    names [refused betra::switch -kind pmos -w 1.0 -l 0.125] -l "minimum length"
} -result 1

tcltest::test switch-nf-zero {nf of zero} -body {
    names [refused betra::switch -kind tgate -w 1.0 -nf 0] -nf "at least 1"
} -result 1

tcltest::test switch-w-garbled {a garbled width such as 1.5x} -body {
    names [refused betra::switch -kind tgate -w 1.5x] -w "not a number"
} -result 1

tcltest::test switch-value-missing {an option without its value} -body {
    names [refused betra::switch -w 1.0 -kind] -kind "no value"
} -result 1

tcltest::test switch-default-name {the default name tells kind and width} -body {
    list [dict get [betra::switch -kind nmos -w 0.5] name] [dict get [betra::switch -kind pmos -w 3 -nf 3] name]
} -result {nmos_w0p5 pmos_w3}

# ---------------------------------------------------------------------------
# Gate limits
# ---------------------------------------------------------------------------

set nand {-kind nand2 -wn 1 -wp 1 -l 0.13}

tcltest::test gate-at-minimum {the kit's minimum width and length are legal for a NOR} -body {
    dict get [betra::gate -kind nor2 -wn 0.15 -wp 0.15 -l 0.13 -name gate_min] name
} -result gate_min

tcltest::test gate-kind-unknown {a kind other than inv, nand2, nand3 and nor2} -body {
    names [refused betra::gate -kind xor2 -wn 1 -wp 1 -l 0.13 -name gate_e1] -kind "not one of"
} -result 1

tcltest::test gate-kind-missing {the required -kind left out} -body {
    names [refused betra::gate -wn 1 -wp 1 -l 0.13 -name gate_e2] -kind "required"
} -result 1

tcltest::test gate-wn-one-step-under {wn one grid step under the minimum} -body {
    names [refused betra::gate -kind nand3 -wn 0.145 -wp 0.6 -l 0.13 -name gate_e3] -wn "minimum width"
} -result 1

tcltest::test gate-wp-one-step-under {wp one grid step under the minimum} -body {
    names [refused betra::gate -kind nor2 -wn 0.3 -wp 0.145 -l 0.13 -name gate_e4] -wp "minimum width"
} -result 1

tcltest::test gate-l-one-step-under {l one grid step under the minimum} -body {
    names [refused betra::gate {*}$nand -l 0.125 -name gate_e5] -l "minimum length"
} -result 1

tcltest::test gate-nfp-on-nand {a finger count on a NAND, which has one finger per input} -body {
    names [refused betra::gate {*}$nand -nfp 2 -name gate_e6] -nfp "inv only"
} -result 1

tcltest::test gate-nfn-zero {nfn of zero} -body {
    names [refused betra::gate -kind inv -wn 1 -wp 2 -l 0.13 -nfn 0 -name gate_e7] -nfn "at least 1"
} -result 1

tcltest::test gate-split-off-grid {wp that nfp does not split on the grid} -body {
    names [refused betra::gate -kind inv -wn 1 -wp 0.61 -l 0.13 -nfp 4 -name gate_e8] -wp "does not split"
} -result 1

tcltest::test gate-pitch-unequal {a narrow NMOS under a wide PMOS, whose inputs cannot line up} -body {
    names [refused betra::gate -kind nand2 -wn 0.2 -wp 0.3 -l 0.13 -name gate_e9] -wn "different pitch"
} -result 1

tcltest::test gate-wn-garbled {a garbled width such as 1.5x} -body {
    names [refused betra::gate -kind nand2 -wn 1.5x -wp 1 -l 0.13 -name gate_e10] -wn "not a number"
} -result 1

tcltest::test gate-value-missing {an option without its value} -body {
    names [refused betra::gate -wn 1 -wp 1 -l 0.13 -kind] -kind "no value"
} -result 1

tcltest::test gate-name-taken {a second cell of the same name} -body {
    names [refused betra::gate {*}$nand -name inv_min] inv_min "exists already"
} -result 1

tcltest::test gate-default-name {the default name tells kind, widths and a length over the minimum} -body {
    list [dict get [betra::gate -kind inv -wn 1 -wp 2 -l 0.13 -nfp 2] name] \
         [dict get [betra::gate -kind nand3 -wn 0.6 -wp 0.6 -l 0.5] name]
} -result {inv_1_2 nand3_0p6_0p6_l0p5}

# ---------------------------------------------------------------------------
# Gate devices
# ---------------------------------------------------------------------------

# Devices of the flattened CELL from Magic's extraction, as sorted lines
# "TYPE GATE A B" with the two diffusion nets in order. Unlabelled nets read
# as "-".
proc gate_devices {cell} {
    set lines {}
    foreach line [split [flat_extraction $cell] "\n"] {
        if {![regexp {^device \S+ (sg13_lv_[np]mos) .*} $line -> type]} {
            continue
        }
        set nets [regexp -all -inline {"[^"]*"} $line]
        set nets [lmap net $nets {
            set net [string trim $net \"]
            expr {[regexp {^[a-z]+$} $net] ? $net : "-"}
        }]
        lassign [lrange $nets end-2 end] gate first second
        lappend lines "$type $gate [lsort [list $first $second]]"
    }
    return [lsort $lines]
}

tcltest::test gate-nand3-stack {a NAND3 has its NMOS in series from out to vss and its PMOS in parallel} -body {
    betra::gate -kind nand3 -wn 0.6 -wp 0.6 -l 0.13 -name gate_d1
    gate_devices gate_d1
} -result {{sg13_lv_nmos a - out} {sg13_lv_nmos b - -} {sg13_lv_nmos c - vss} {sg13_lv_pmos a out vdd} {sg13_lv_pmos b out vdd} {sg13_lv_pmos c out vdd}}

tcltest::test gate-nor2-stack {a NOR2 has its PMOS in series from vdd to out and its NMOS in parallel} -body {
    betra::gate -kind nor2 -wn 0.3 -wp 1.2 -l 0.13 -name gate_d2
    gate_devices gate_d2
} -result {{sg13_lv_nmos a out vss} {sg13_lv_nmos b out vss} {sg13_lv_pmos a - vdd} {sg13_lv_pmos b - out}}

# ---------------------------------------------------------------------------
# Pair limits
# ---------------------------------------------------------------------------

set pair {-type nmos -w 1.0 -l 0.5 -nf 4}

tcltest::test pair-pattern-unequal {a pattern with more A than B} -body {
    names [refused betra::pair {*}$pair -pattern ABA -name pair_e1] -pattern "must be equal"
} -result 1

tcltest::test pair-pattern-letter {a pattern with a letter other than A and B} -body {
    names [refused betra::pair {*}$pair -pattern ABCA -name pair_e2] -pattern "only the letters"
} -result 1

tcltest::test pair-pattern-lower {a pattern in lower case} -body {
    names [refused betra::pair {*}$pair -pattern abba -name pair_e3] -pattern "only the letters"
} -result 1

tcltest::test pair-pattern-empty {an empty pattern} -body {
    names [refused betra::pair {*}$pair -pattern "" -name pair_e4] -pattern "only the letters"
} -result 1

tcltest::test pair-nf-not-divided {nf that the pattern does not divide} -body {
    names [refused betra::pair -type nmos -w 1.2 -l 0.5 -nf 6 -pattern ABBA -name pair_e5] \
        "-nf 6" "not divided by pattern ABBA"
} -result 1

tcltest::test pair-nf-odd {an odd nf, which no pattern of two-finger units divides} -body {
    names [refused betra::pair -type nmos -w 1.5 -l 0.5 -nf 3 -pattern AB -name pair_e6] \
        "-nf 3" "not divided"
} -result 1

tcltest::test pair-type-unknown {a type other than nmos and pmos} -body {
    names [refused betra::pair -type cmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA -name pair_e7] \
        -type "not one of"
} -result 1

tcltest::test pair-finger-under {fingers of w/nf one grid step under the minimum} -body {
    names [refused betra::pair -type nmos -w 0.58 -l 0.5 -nf 4 -pattern ABBA -name pair_e8] \
        -w "minimum width"
} -result 1

tcltest::test pair-l-one-step-under {l one grid step under the minimum} -body {
    names [refused betra::pair -type pmos -w 1.0 -l 0.125 -nf 4 -pattern ABBA -name pair_e9] \
        -l "minimum length"
} -result 1

tcltest::test pair-w-garbled {a garbled width such as 1.0x} -body {
    names [refused betra::pair -type nmos -w 1.0x -l 0.5 -nf 4 -pattern ABBA -name pair_e10] \
        -w "not a number"
} -result 1

tcltest::test pair-dummies-garbled {a dummy count that is not a whole number} -body {
    names [refused betra::pair {*}$pair -pattern ABBA -dummies 1.5 -name pair_e11] \
        -dummies "not a whole number"
} -result 1

tcltest::test pair-dummies-negative {a negative dummy count} -body {
    names [refused betra::pair {*}$pair -pattern ABBA -dummies -1 -name pair_e12] \
        -dummies "not a whole number"
} -result 1

tcltest::test pair-pattern-missing {the required -pattern left out} -body {
    names [refused betra::pair {*}$pair -name pair_e13] -pattern "required"
} -result 1

tcltest::test pair-name-taken {a second cell of the same name} -body {
    names [refused betra::pair {*}$pair -pattern ABBA -name inv_min] inv_min "exists already"
} -result 1

tcltest::test pair-default-name {the default name tells pattern and type} -body {
    list [dict get [betra::pair -type nmos -w 0.6 -l 0.13 -nf 2 -pattern AB] name] \
         [dict get [betra::pair -type pmos -w 0.6 -l 0.13 -nf 2 -pattern BA -dummies 0] name]
} -result {pair_ab pair_ba_p}

# ---------------------------------------------------------------------------
# Pair centroids
# ---------------------------------------------------------------------------

tcltest::test pair-centroid-abba {ABBA puts the centroids of A and B on one point} -body {
    betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1 -name pair_c1
    centroid_offset pair_c1
} -result {0.000 4 4}

tcltest::test pair-centroid-abba-repeated {ABBA repeated twice, with two dummies} -body {
    betra::pair -type pmos -w 2.0 -l 0.13 -nf 8 -pattern ABBA -dummies 2 -name pair_c2
    centroid_offset pair_c2
} -result {0.000 8 8}

tcltest::test pair-centroid-unbalanced {an unbalanced AABB layout puts them apart} -body {
    betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern AABB -dummies 1 -name pair_c3
    lassign [centroid_offset pair_c3] offset na nb
    list [expr {$offset > 1.0}] $na $nb
} -result {1 4 4}

tcltest::test pair-centroid-abab {ABAB, interdigitated, puts them one unit apart} -body {
    betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABAB -dummies 1 -name pair_c4
    lassign [centroid_offset pair_c4] offset na nb
    list [expr {$offset > 0.5}] $na $nb
} -result {1 4 4}

# ---------------------------------------------------------------------------
# Guard ring limits
# ---------------------------------------------------------------------------

betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name ring_core

tcltest::test ring-tap-unknown {a tap other than psub and nwell} -body {
    names [refused betra::guardring -cell ring_core -tap nsub] -tap "not one of"
} -result 1

tcltest::test ring-cell-missing {a cell that is not in memory} -body {
    names [refused betra::guardring -cell no_such_core -tap psub] -cell "no cell in memory"
} -result 1

tcltest::test ring-cell-required {the required -cell left out} -body {
    names [refused betra::guardring -tap psub] -cell "required"
} -result 1

tcltest::test ring-width-under {a width one grid step under one contact and its surround} -body {
    names [refused betra::guardring -cell ring_core -tap psub -width 0.295] -width "under"
} -result 1

tcltest::test ring-width-garbled {a garbled width} -body {
    names [refused betra::guardring -cell ring_core -tap psub -width 0.3x] -width "not a number"
} -result 1

tcltest::test ring-name-taken {a second cell of the same name} -body {
    names [refused betra::guardring -cell ring_core -tap psub -name inv_min] inv_min "exists already"
} -result 1

tcltest::test ring-default-name {the default name is the cell's with _guard} -body {
    dict get [betra::guardring -cell ring_core -tap psub -width 0.5] name
} -result ring_core_guard

tcltest::test ring-nwell-around-pmos {an nwell ring around a cell with an n-well and vdd} -body {
    names [refused betra::guardring -cell ring_core -tap nwell -name ring_e1] "-tap nwell" "n-well or a vdd pin"
} -result 1

# ---------------------------------------------------------------------------
# Capacitor array limits
# ---------------------------------------------------------------------------

set groups {-groups {A 2 B 2}}

# The side of a unit follows from the kit's 1.5 fF/um2 and 0.04 fF/um:
# 1.5 s^2 + 0.16 s = C, so 50f gives 5.7202 um, 20f 3.5982 um, 1p 25.7666 um
# and 6.32f 2.0000 um, each drawn on 10 nm.
tcltest::test caparray-unit-side {the unit's side solves the kit's area and perimeter terms} -body {
    lmap value {50f 20f 1p 6.32f} {
        dict get [betra::caparray -unit $value {*}$groups -name cap_side_[string map {. p} $value]] unit
    }
} -result {5.720 3.600 25.770 2.000}

tcltest::test caparray-unit-suffixes {SPICE factors and exponents give the same unit} -body {
    lmap value {0.05p 5e-14 50e-15 50F} {
        set name cap_form_[incr ::form]
        dict get [betra::caparray -unit $value {*}$groups -name $name] unit
    }
} -result {5.720 5.720 5.720 5.720}

tcltest::test caparray-unit-under {a unit one 10 nm step under the kit's minimum side} -body {
    names [refused betra::caparray -unit 6.28f {*}$groups -name cap_e1] -unit "minimum"
} -result 1

tcltest::test caparray-unit-over {a unit past the kit's largest side of 30 um} -body {
    names [refused betra::caparray -unit 1.36p {*}$groups -name cap_e2] -unit "maximum"
} -result 1

tcltest::test caparray-unit-at-most {the largest unit that rounds onto 30 um is legal} -body {
    dict get [betra::caparray -unit 1.354p {*}$groups -name cap_e3] unit
} -result 29.990

foreach {case value} {garbled 50x trailing 50ff empty "" negative -50f text NaN bare-exponent 5e} {
    tcltest::test caparray-unit-$case "a unit of \"$value\" is refused" -body {
        names [refused betra::caparray -unit $value {*}$groups -name cap_e4] -unit "not a capacitance"
    } -result 1
}

tcltest::test caparray-unit-zero {a unit of zero} -body {
    names [refused betra::caparray -unit 0f {*}$groups -name cap_e5] -unit "greater than zero"
} -result 1

tcltest::test caparray-groups-odd-list {a group without its count} -body {
    names [refused betra::caparray -unit 50f -groups {A 2 B} -name cap_e6] -groups "pairs"
} -result 1

tcltest::test caparray-groups-empty {no groups} -body {
    names [refused betra::caparray -unit 50f -groups {} -name cap_e7] -groups "pairs"
} -result 1

tcltest::test caparray-groups-unbalanced-brace {a list that Tcl cannot read} -body {
    names [refused betra::caparray -unit 50f -groups "\{A 2" -name cap_e8] -groups "pairs"
} -result 1

tcltest::test caparray-groups-count-zero {a group of no units} -body {
    names [refused betra::caparray -unit 50f -groups {A 2 B 0} -name cap_e9] B "at least 1"
} -result 1

tcltest::test caparray-groups-count-garbled {a count such as 30x} -body {
    names [refused betra::caparray -unit 50f -groups {A 30x B 20} -name cap_e10] 30x "whole number"
} -result 1

tcltest::test caparray-groups-name-garbled {a group name that starts with a digit} -body {
    names [refused betra::caparray -unit 50f -groups {1A 2 B 2} -name cap_e11] 1A "letter"
} -result 1

tcltest::test caparray-groups-name-twice {one name twice, in other case} -body {
    names [refused betra::caparray -unit 50f -groups {A 2 a 2} -name cap_e12] -groups "twice"
} -result 1

tcltest::test caparray-groups-name-reserved {the names of the plate and ring pins} -body {
    list [names [refused betra::caparray -unit 50f -groups {bottom 2 B 2} -name cap_e13] bottom "taken"] \
         [names [refused betra::caparray -unit 50f -groups {A 2 Dummy 2} -name cap_e14] Dummy "taken"]
} -result {1 1}

tcltest::test caparray-rows-do-not-fill {rows that the groups do not fill} -body {
    names [refused betra::caparray -unit 50f -groups {A 3 B 4} -rows 2 -name cap_e15] "2 rows" "do not fill"
} -result 1

tcltest::test caparray-rows-zero {no rows} -body {
    names [refused betra::caparray -unit 50f {*}$groups -rows 0 -name cap_e16] -rows "at least 1"
} -result 1

tcltest::test caparray-rows-garbled {rows that are not a whole number} -body {
    names [refused betra::caparray -unit 50f {*}$groups -rows 2x -name cap_e17] -rows "not a whole number"
} -result 1

tcltest::test caparray-centroid-odd {odd counts on a grid without a centre unit} -body {
    names [refused betra::caparray -unit 50f -groups {A 3 B 3} -centroid -name cap_e18] -centroid "no centre unit"
} -result 1

tcltest::test caparray-centroid-two-odd {two odd counts on a grid with one centre unit} -body {
    names [refused betra::caparray -unit 50f -groups {A 3 B 3 C 3} -centroid -name cap_e19] \
        -centroid "only one group"
} -result 1

tcltest::test caparray-unit-missing {the required -unit left out} -body {
    names [refused betra::caparray {*}$groups -name cap_e20] -unit "required"
} -result 1

tcltest::test caparray-name-taken {a second cell of the same name} -body {
    names [refused betra::caparray -unit 50f {*}$groups -name inv_min] inv_min "exists already"
} -result 1

tcltest::test caparray-default-name {the default name lists the groups} -body {
    dict get [betra::caparray -unit 20f -groups {CA 3 CB 2}] name
} -result caparray_ca3cb2

tcltest::test caparray-default-rows {the grid is the squarest that the units fill} -body {
    betra::caparray -unit 20f -groups {A 6 B 6} -name cap_grid_12
    betra::caparray -unit 20f -groups {A 7} -name cap_grid_7
    betra::caparray -unit 20f -groups {A 6 B 6} -rows 2 -name cap_grid_2
    lmap cell {cap_grid_12 cap_grid_7 cap_grid_2} {cap_grid $cell}
} -result {{3 4} {1 7} {2 6}}

# ---------------------------------------------------------------------------
# Capacitor array centroids
# ---------------------------------------------------------------------------

tcltest::test caparray-centroid-rows {whole rows of CA and CB share one centroid} -body {
    betra::caparray -unit 50f -groups {CA 30 CB 20} -centroid -dummyring -name cap_c1
    cap_spread cap_c1 {CA CB}
} -result {0.000 30 20}

tcltest::test caparray-centroid-mirrored {groups that fill no whole row are mirrored through the centre} -body {
    betra::caparray -unit 20f -groups {A 1 B 4 C 4} -centroid -dummyring -name cap_c2
    cap_spread cap_c2 {A B C}
} -result {0.000 1 4 4}

tcltest::test caparray-centroid-mixed-rows {six and four units in two rows of five} -body {
    betra::caparray -unit 50f -groups {A 6 B 4} -centroid -rows 2 -name cap_c3
    cap_spread cap_c3 {A B}
} -result {0.000 6 4}

tcltest::test caparray-centroid-either-order {the groups given in either order share a centroid} -body {
    betra::caparray -unit 20f -groups {A 2 B 6} -centroid -name cap_order_ab
    betra::caparray -unit 20f -groups {B 6 A 2} -centroid -name cap_order_ba
    list [cap_spread cap_order_ab {A B}] [cap_spread cap_order_ba {A B}]
} -result {{0.000 2 6} {0.000 2 6}}

tcltest::test caparray-centroid-apart {without -centroid the groups lie apart} -body {
    betra::caparray -unit 50f -groups {A 4 B 4} -dummyring -name cap_c4
    lassign [cap_spread cap_c4 {A B}] spread a b
    list [expr {$spread > 1.0}] $a $b
} -result {1 4 4}

tcltest::test caparray-dummies-shorted {every dummy has both plates on the ring's net} -body {
    dict get [cap_centroids cap_c1] dummy
} -match glob -result {* * 34}

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

set inverter {in out vdd vss}
set tgate {a b ctl ctlb vdd vss}
set pair_pins {ga gb da db s}

foreach {case command nets} [list \
    inv_a1        {betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_a1}          $inverter \
    inv_l05_nf3   {betra::inverter -wn 1.2 -wp 4.8 -l 0.5 -nf 3 -name inv_l05_nf3} $inverter \
    tgate_w1      {betra::switch -kind tgate -w 1.0}                              $tgate \
    tgate_w20     {betra::switch -kind tgate -w 20 -nf 10}                        $tgate \
    tgate_w40     {betra::switch -kind tgate -w 40 -nf 20}                        $tgate \
    tgate_l05     {betra::switch -kind tgate -w 4 -l 0.5 -nf 4 -name tgate_l05}   $tgate \
    nmos_w1       {betra::switch -kind nmos -w 1.0}                               {a b ctl vss} \
    pmos_w2       {betra::switch -kind pmos -w 2 -nf 2}                           {a b ctl vdd} \
    pair_abba     {betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA}      [list {*}$pair_pins vss] \
    pair_abab_p   {betra::pair -type pmos -w 2.0 -l 0.3 -nf 4 -pattern ABAB -dummies 2} [list {*}$pair_pins vdd] \
    inv_guarded   {betra::guardring -cell inv_a1 -tap psub -name inv_guarded}     $inverter \
    nmos_nwell    {betra::guardring -cell nmos_w1 -tap nwell -width 0.6 -name nmos_nwell} {a b ctl vss vdd} \
    caparray_ca30cb20 {betra::caparray -unit 50f -groups {CA 30 CB 20} -centroid -dummyring} {CA CB bottom dummy} \
    caparray_a1b4c4 {betra::caparray -unit 20f -groups {A 1 B 4 C 4} -centroid -dummyring} {A B C bottom dummy} \
    caparray_noring {betra::caparray -unit 50f -groups {A 6 B 4} -name caparray_noring} {A B bottom} \
    gate_nand3    {betra::gate -kind nand3 -wn 0.6 -wp 0.6 -l 0.13 -name gate_nand3} {a b c out vdd vss} \
    gate_nor2     {betra::gate -kind nor2 -wn 0.3 -wp 1.2 -l 0.13 -name gate_nor2} {a b out vdd vss} \
    gate_drv      {betra::gate -kind inv -wn 1 -wp 2 -l 0.13 -nfp 2 -name gate_drv} $inverter] {
    tcltest::test pins-$case "every pin of $case lies on metal inside its bbox" -body {
        pin_faults [built {*}$command] $nets
    } -result {}
}

tcltest::test pins-result-form {the result holds name, bbox and pins in um} -body {
    set made [betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_form]
    list [lsort [dict keys $made]] [llength [dict get $made bbox]] \
         [lsort [dict keys [dict get $made pins in]]]
} -result {{bbox name pins} 4 {box layer}}

tcltest::cleanupTests
exit 0
