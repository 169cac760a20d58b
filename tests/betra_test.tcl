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
        if {$layer ni {metal1 metal2}} {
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

# Centroids of the gates of CELL by gate net, from Magic's extraction of
# the flattened cell: {NET {x y} ...} in um. Each finger counts once, at
# the lower left corner of its gate.
proc gate_centroids {cell} {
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
    nmos_nwell    {betra::guardring -cell nmos_w1 -tap nwell -width 0.6 -name nmos_nwell} {a b ctl vss vdd}] {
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
