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
# Pins
# ---------------------------------------------------------------------------

set inverter {in out vdd vss}
set tgate {a b ctl ctlb vdd vss}

foreach {case command nets} [list \
    inv_a1        {betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_a1}          $inverter \
    inv_l05_nf3   {betra::inverter -wn 1.2 -wp 4.8 -l 0.5 -nf 3 -name inv_l05_nf3} $inverter \
    tgate_w1      {betra::switch -kind tgate -w 1.0}                              $tgate \
    tgate_w20     {betra::switch -kind tgate -w 20 -nf 10}                        $tgate \
    tgate_w40     {betra::switch -kind tgate -w 40 -nf 20}                        $tgate \
    tgate_l05     {betra::switch -kind tgate -w 4 -l 0.5 -nf 4 -name tgate_l05}   $tgate \
    nmos_w1       {betra::switch -kind nmos -w 1.0}                               {a b ctl vss} \
    pmos_w2       {betra::switch -kind pmos -w 2 -nf 2}                           {a b ctl vdd}] {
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
