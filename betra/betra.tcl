# ---------------------------------------------------------------------------
# betra.tcl  Betra layout library, loader and option parsing
# ---------------------------------------------------------------------------

package require cmdline

namespace eval betra {
    variable root [file dirname [file normalize [info script]]]
    variable kit  ihp-sg13g2
}

# ---------------------------------------------------------------------------
# Kit check
# ---------------------------------------------------------------------------

# Every primitive calls this before it validates or draws anything. Betra
# gives Magic its coordinates in um, so the units are set here too.
proc betra::kit_check {command} {
    variable kit
    set tech [tech name]
    if {$tech ne $kit} {
        error "$command: tech $tech is not supported, Betra draws only in $kit"
    }
    units microns
    foreach generator {sg13_lv_nmos sg13_lv_pmos} {
        if {[info commands ::sg13g2::${generator}_draw] eq ""} {
            error "$command: the kit's generator sg13g2::$generator is not loaded\
                   (start Magic with the kit's magicrc)"
        }
    }
}

# ---------------------------------------------------------------------------
# Option parsing
# ---------------------------------------------------------------------------

# Parse ARGS against SPEC, a list of {name default} pairs. A default of
# "required" marks a required option and "flag" an option without value.
# Returns a dict keyed by option name without the dash.
proc betra::options {command spec arguments} {
    set names {}
    set values [dict create]
    foreach {name default} $spec {
        if {$default eq "flag"} {
            lappend names $name
            dict set values $name 0
            continue
        }
        lappend names $name.arg
        if {$default ne "required"} {
            dict set values $name $default
        }
    }

    while {[llength $arguments] > 0} {
        set word [lindex $arguments 0]
        if {![string match -* $word] || $word eq "--"} {
            error "$command: unexpected argument \"$word\", every value follows an option"
        }
        set status [cmdline::getKnownOpt arguments $names option value]
        if {$status == -1} {
            error "$command: unknown option $word"
        }
        if {$status < 0} {
            error "$command: option $word has no value"
        }
        dict set values $option $value
    }

    foreach {name default} $spec {
        if {![dict exists $values $name]} {
            error "$command: option -$name is required"
        }
    }
    return $values
}

# A length in um, as a whole number of nm on the kit's grid.
proc betra::length_nm {command option value} {
    if {![regexp {^(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)$} $value]} {
        error "$command: -$option \"$value\" is not a number in um"
    }
    set nm [expr {double($value) * 1000.0}]
    if {$nm <= 0} {
        error "$command: -$option $value must be greater than zero"
    }
    set grid [grid_nm]
    set steps [expr {round($nm / $grid)}]
    if {abs($steps * $grid - $nm) > 1e-6} {
        error "$command: -$option $value is off the kit's grid of [um $grid] um"
    }
    return [expr {$steps * $grid}]
}

# A whole count of at least one.
proc betra::count {command option value} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$command: -$option \"$value\" is not a whole number"
    }
    scan $value %d number
    if {$number < 1} {
        error "$command: -$option $value must be at least 1"
    }
    return $number
}

# A cell name that Magic, SPICE and GDS all accept.
proc betra::cell_name {command value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$command: -name \"$value\" must be a letter followed by letters, digits or _"
    }
    return $value
}

# Widths and lengths against the generator's own minimums.
proc betra::check_device {command type option width_nm fingers length_nm} {
    set defaults [::sg13g2::${type}_defaults]
    set wmin [expr {round([dict get $defaults wmin] * 1000.0)}]
    set lmin [expr {round([dict get $defaults lmin] * 1000.0)}]
    set grid [grid_nm]

    if {$length_nm < $lmin} {
        error "$command: -l [um $length_nm] is under the kit's minimum length of [um $lmin] um"
    }
    if {$width_nm % $fingers != 0 || ($width_nm / $fingers) % $grid != 0} {
        error "$command: -$option [um $width_nm] does not split into $fingers fingers\
               on the kit's grid of [um $grid] um"
    }
    set finger [expr {$width_nm / $fingers}]
    if {$finger < $wmin} {
        error "$command: -$option [um $width_nm] gives fingers of [um $finger] um,\
               under the kit's minimum width of [um $wmin] um"
    }
    return $finger
}

# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

foreach part {geom mos inverter switch gate pair guardring caparray} {
    source [file join $betra::root $part.tcl]
}
unset part
