# ---------------------------------------------------------------------------
# phase.tcl  Phase order and stage delay of ramp_phase
# ---------------------------------------------------------------------------

if {![namespace exists ::spicerun]} {
    source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
}
if {![namespace exists ::stress]} {
    source [file join [file dirname [file normalize [info script]]] stress.tcl]
}

namespace eval phase {
    # Figures of benches/study/phase.sp, in ns
    variable names {p1x_ns p1a_ns p1h_ns p1v_ns p2i_ns d1_ns}

    # margin   later    earlier. p2i_ns is already the delay from p1v.
    variable orders {
        p1a-p1x  p1a_ns   p1x_ns
        p1h-p1a  p1h_ns   p1a_ns
        p1v-p1h  p1v_ns   p1h_ns
        p2i-p1v  p2i_ns   {}
    }

    # Stage of the hand check: the fall of d1, pulled down by XD1's NMOS
    # and loaded by the gates of XD2
    variable cell  ramp_phase
    variable node  d1
    variable delay d1_ns

    # Gate capacitance per area at tt, eps0 * epsroxo / toxo with epsroxo
    # 3.9 and toxo 2.2404 nm (NMOS) and 1.9704 nm (PMOS), from the PSP
    # parameter sets of the kit's LV MOS models. That is 15.41 fF/um2 and
    # 17.52 fF/um2, in F/m2 here.
    variable cox [dict create \
        nmos [expr {8.8541878e-12 * 3.9 / 2.2404e-9}] \
        pmos [expr {8.8541878e-12 * 3.9 / 1.9704e-9}]]

    # Band of hand figure over simulated delay. The hand step takes the full
    # saturation current from the start, while the input still ramps, so it
    # reads low. The upper end sits under twice the ratios seen (0.68 to
    # 0.76), so a doubled hand figure fails as a halved one does.
    variable lowest  0.5
    variable highest 1.25

    # Subcircuits nested deeper than this are taken for a loop
    variable depth 20
}

# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

# Figures of one run's log. A missing, garbled or NaN figure fails and is
# named.
proc phase::figures {text} {
    variable names
    if {[string trim $text] eq ""} {
        error "the log is empty"
    }
    return [spicerun::parse $text $names]
}

proc phase::margins {figures} {
    variable orders
    set margins [dict create]
    foreach {margin later earlier} $orders {
        set value [dict get $figures $later]
        if {$earlier ne ""} {
            set value [expr {$value - [dict get $figures $earlier]}]
        }
        dict set margins $margin $value
    }
    return $margins
}

# Least margin over every condition of a dict condition -> figures, as
# {value margin condition}. Ties keep the first.
proc phase::least {results} {
    if {[dict size $results] == 0} {
        error "no conditions to compare"
    }
    set least {}
    dict for {condition figures} $results {
        dict for {margin value} [margins $figures] {
            if {[llength $least] == 0 || $value < [lindex $least 0]} {
                set least [list $value $margin $condition]
            }
        }
    }
    return $least
}

# Margins of zero or less, each as {condition margin value}
proc phase::broken {results} {
    set found {}
    dict for {condition figures} $results {
        dict for {margin value} [margins $figures] {
            if {$value <= 0} {
                lappend found [list $condition $margin $value]
            }
        }
    }
    return $found
}

proc phase::table {results} {
    set lines [list [format "  %-9s %7s %7s %7s %7s %7s   %7s %7s %7s" condition \
        p1x p1a p1h p1v p2i p1a-p1x p1h-p1a p1v-p1h]]
    dict for {condition figures} $results {
        set margins [margins $figures]
        lappend lines [format "  %-9s %7.3f %7.3f %7.3f %7.3f %7.3f   %7.3f %7.3f %7.3f" $condition \
            {*}[lmap name {p1x_ns p1a_ns p1h_ns p1v_ns p2i_ns} {dict get $figures $name}] \
            {*}[lrange [dict values $margins] 0 2]]
    }
    lassign [least $results] value margin condition
    lappend lines [format "  least margin %.3f ns, %s at %s" $value $margin $condition]
    foreach entry [broken $results] {
        lappend lines [format "  order broken: %s is %.3f ns at %s" \
            [lindex $entry 1] [lindex $entry 2] [lindex $entry 0]]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# A SPICE number with its scale suffix. Letters after a known suffix are
# units and are dropped.
proc phase::value {text} {
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)([a-z]*)$} \
              $text -> number - - letters]} {
        error "$text is not a number"
    }
    set letters [string tolower $letters]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string match meg* $letters]} {
        set scale 1e6
    } elseif {[string match mil* $letters]} {
        set scale 25.4e-6
    } elseif {$letters eq ""} {
        set scale 1
    } elseif {[dict exists $scales [string index $letters 0]]} {
        set scale [dict get $scales [string index $letters 0]]
    } else {
        error "$text is not a number"
    }
    scan $number %g mantissa
    return [expr {$mantissa * $scale}]
}

# One parameter of an instance line, in SI units
proc phase::parameter {words name {default ""}} {
    foreach word [lrange $words 1 end] {
        if {[regexp -nocase "^${name}=(.*)\$" $word -> text]} {
            if {[catch {value $text} number]} {
                error "[lindex $words 0] has $name = $text"
            }
            return $number
        }
    }
    if {$default eq ""} {
        error "[lindex $words 0] has no $name"
    }
    return $default
}

proc phase::has_cell {text cell} {
    foreach words [stress::statements $text] {
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return 1
        }
    }
    return 0
}

# What hangs on a node of a cell, through the subcircuits it instances:
# capacitors in F, gate area per device type in m2, and the MOS devices
# whose drain or source is on the node, each as {type w l m}
proc phase::attached {text cell node {level 0}} {
    variable depth
    if {$level > $depth} {
        error "subcircuits under $cell nest deeper than $depth levels"
    }
    lassign [stress::subckt $text $cell] pins body
    set load [dict create capacitors 0.0 nmos 0.0 pmos 0.0 drivers {}]
    foreach words $body {
        set instance [lindex $words 0]
        switch -nocase -glob -- $instance {
            C* {
                if {[llength $words] < 4} {
                    error "capacitor $instance has no value"
                }
                lassign $words - first second text
                set ends [lsearch -all -exact -nocase [list $first $second] $node]
                if {[llength $ends] != 1} {
                    continue
                }
                if {[catch {value $text} farads]} {
                    error "capacitor $instance has the value $text"
                }
                dict set load capacitors [expr {[dict get $load capacitors] + $farads}]
            }
            X* {
                lassign [stress::connection $words] nodes model
                if {[regexp $stress::mos $model -> - type]} {
                    lassign $nodes drain gate source
                    set width  [parameter $words w]
                    set length [parameter $words l]
                    set count  [parameter $words m 1]
                    if {[string equal -nocase $gate $node]} {
                        dict set load $type [expr {[dict get $load $type] + $width * $length * $count}]
                    }
                    if {[string equal -nocase $drain $node] || [string equal -nocase $source $node]} {
                        dict lappend load drivers [list $type $width $length $count]
                    }
                    continue
                }
                set indices [lsearch -all -exact -nocase $nodes $node]
                if {[llength $indices] == 0} {
                    continue
                }
                if {![has_cell $text $model]} {
                    error "$instance on $node is a $model, whose load is not modelled"
                }
                set inner [lindex [stress::subckt $text $model] 0]
                if {[llength $inner] != [llength $nodes]} {
                    error "$instance has [llength $nodes] nodes for the [llength $inner] pins of $model"
                }
                foreach index $indices {
                    set part [attached $text $model [lindex $inner $index] [expr {$level + 1}]]
                    foreach name {capacitors nmos pmos} {
                        dict set load $name [expr {[dict get $load $name] + [dict get $part $name]}]
                    }
                    dict lappend load drivers {*}[dict get $part drivers]
                }
            }
            R* {
                if {[lsearch -exact -nocase [lrange $words 1 2] $node] >= 0} {
                    error "resistor $instance splits $node, and only lumped capacitance is read"
                }
            }
            default {
                if {[lsearch -exact -nocase [lrange $words 1 end] $node] >= 0} {
                    error "$instance on $node is an element whose load is not read"
                }
            }
        }
    }
    return $load
}

# Load of a node read from a netlist file: the capacitors on it, as an
# extracted netlist gives them, and the gates on it at the kit's oxide
# capacitance. A node that no line of the cell names fails.
proc phase::load {path cell node} {
    variable cox
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set text [spicerun::read_file $path]
    lassign [stress::subckt $text $cell] pins body
    set named [expr {[lsearch -exact -nocase $pins $node] >= 0}]
    foreach words $body {
        if {[lsearch -exact -nocase [lrange $words 1 end] $node] >= 0} {
            set named 1
            break
        }
    }
    if {!$named} {
        error "$cell has no node $node"
    }
    set load [attached $text $cell $node]
    set gate [expr {[dict get $cox nmos] * [dict get $load nmos] + [dict get $cox pmos] * [dict get $load pmos]}]
    dict set load gate $gate
    dict set load total [expr {[dict get $load capacitors] + $gate}]
    return $load
}

# The single device of one type that drives the node
proc phase::driver {load type} {
    set found [lsearch -all -inline -index 0 [dict get $load drivers] $type]
    if {[llength $found] != 1} {
        error "the node is driven by [llength $found] [string toupper $type] devices, not one"
    }
    return [lrange [lindex $found 0] 1 end]
}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

# Deck of one device in saturation at |Vgs| = |Vds| = VDD, printing its
# drain current as idsat_a
proc phase::device_deck {type width length count} {
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
    set size [format "w=%gu l=%gu m=%g" [expr {$width * 1e6}] [expr {$length * 1e6}] $count]
    if {$type eq "nmos"} {
        set lines [list "vd d 0 {vdd}" "vg g 0 {vdd}" "XM d g 0 0 $model $size"]
    } else {
        set lines [list "vd d 0 0" "vg g 0 0" "vs s 0 {vdd}" "XM d g s s $model $size"]
    }
    return [join [list \
        "* phase_device: saturation current of the [string toupper $type] of a delay stage" \
        "" {*}$lines "" \
        ".control" "op" "let idsat_a = abs(i(vd))" "print idsat_a" ".endc" "" ".end"] \n]
}

# Time for a current to move a capacitance through half the supply
proc phase::hand {capacitance vdd current} {
    foreach {name number} [list capacitance $capacitance vdd $vdd current $current] {
        if {![string is double -strict $number] || $number <= 0} {
            error "$name = $number is not a positive number"
        }
    }
    return [expr {$capacitance * $vdd / 2.0 / $current}]
}

# Ratio of the hand figure to the simulated delay, and whether it lies in
# the band
proc phase::agrees {hand simulated} {
    variable lowest
    variable highest
    if {![string is double -strict $simulated] || $simulated <= 0} {
        error "simulated delay $simulated is not a positive number"
    }
    set ratio [expr {double($hand) / $simulated}]
    return [list $ratio [expr {$ratio >= $lowest && $ratio <= $highest}]]
}
