# ---------------------------------------------------------------------------
# common.tcl  Runs, netlists and reductions shared by the ramp studies
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc ramp_study::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# A copy of the netlist with instance lines replaced, written beside the
# runs that use it.
proc ramp_study::variant {study replacements {cell ""}} {
    variable root
    variable netlist
    variable build
    set text [spicerun::read_file [file join $root $netlist]]
    if {$cell eq ""} {
        set text [spicerun::substitute $text $replacements]
    } else {
        set text [substitute_cell $text $cell $replacements]
    }
    set path [file join $root $build $study ramp.spice]
    write_file $path $text
    return $path
}

# Instance lines replaced inside one subcircuit only
proc ramp_study::substitute_cell {text cell replacements} {
    lassign [subckt_span $text $cell] first last
    set body [spicerun::substitute [string range $text $first $last] $replacements]
    return [string replace $text $first $last $body]
}

# A run folder with a bench at one condition, ready for run_all
proc ramp_study::prepare_run {folder bench condition net {parameters {}} {seed ""}} {
    lassign [spicerun::condition $condition] process vdd temp
    set header [spicerun::header $process $vdd $temp $seed]
    spicerun::prepare $folder [spicerun::deck $bench $header $parameters $net]
    return $folder
}

# Runs a bench that sets its own inputs and prints each name once per
# input, at every condition given. Returns a dict condition -> name -> the
# values in the order printed.
proc ramp_study::series_runs {study bench conditions net names count} {
    variable root
    variable build
    set folders [lmap condition $conditions {
        prepare_run [file join $root $build $study $condition] $bench $condition $net
    }]
    spicerun::run_all $folders [spicerun::jobs]
    set results [dict create]
    foreach condition $conditions folder $folders {
        set text [spicerun::log $folder]
        foreach name $names {
            if {[catch {spicerun::series $text $name $count} values]} {
                error "[file tail $folder]: $values"
            }
            dict set results $condition $name $values
        }
    }
    return $results
}

# Names of the locked corners and the slow and cold crossing
proc ramp_study::condition_names {} {
    return [lmap {condition process vdd temp} $spicerun::conditions {set condition}]
}

# Entries for amp_runs at every condition and input given, nominal models
proc ramp_study::nominal_entries {conditions inputs} {
    set entries {}
    foreach condition $conditions {
        foreach vin $inputs {
            lappend entries [list ${condition}_$vin $condition $vin {} ""]
        }
    }
    return $entries
}

# Runs the amp bench for every {label condition vin parameters seed} entry
# and returns a dict label -> figures. A run that prints no figures stops
# the study.
proc ramp_study::amp_runs {study net entries {bench ""} {names ""}} {
    variable root
    variable build
    variable figures
    if {$bench eq ""} {
        set bench [file join $root $ramp_study::bench]
    }
    if {$names eq ""} {
        set names $figures
    }
    set folders {}
    foreach entry $entries {
        lassign $entry label condition vin parameters seed
        lappend folders [prepare_run [file join $root $build $study $label] $bench $condition \
            $net [dict merge [list vin $vin] $parameters] $seed]
    }
    spicerun::run_all $folders [spicerun::jobs]

    set results [dict create]
    foreach entry $entries folder $folders {
        dict set results [lindex $entry 0] [spicerun::figures $folder $names]
    }
    return $results
}

# A bench with its time stamps moved. Every stamp must be in the deck.
proc ramp_study::moved {bench moves} {
    set text [spicerun::read_file $bench]
    foreach {from to} $moves {
        if {[string first $from $text] < 0} {
            error "[file tail $bench] has no '$from' for this study to move"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Lines of the ramp subcircuit and of its analog core, so an instance name
# that a cell inside also uses (XCB of ramp_boot) is not taken for the
# block's own
proc ramp_study::ramp_body {text} {
    if {![regexp -line -indices {^\.subckt ramp\s.*$} $text start]
            || ![regexp -line -indices -start [lindex $start 1] {^\.ends\y.*$} $text end]} {
        error "the netlist has no .subckt ramp ... .ends"
    }
    set body [string range $text [lindex $start 0] [lindex $end 1]]
    if {[regexp -line {^\.subckt\s+ramp_core\s} $text]} {
        lassign [subckt_span $text ramp_core] first last
        append body \n [string range $text $first $last]
    }
    return $body
}

# Capacitance of one cap_cmim instance line of the netlist at tt, from its
# w, l and m and the kit's constants
proc ramp_study::capacitance {text instance} {
    set pattern "^$instance\\s+\\S+\\s+\\S+\\s+cap_cmim\\s+w=(\\S+)u\\s+l=(\\S+)u(\\s+m=(\\S+))?\\s*\$"
    if {![regexp -line $pattern $text -> width length - count]} {
        error "no $instance line of a cap_cmim in the netlist"
    }
    if {$count eq ""} {
        set count 1
    }
    foreach {name value} [list w $width l $length m $count] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$instance has $name = $value"
        }
    }
    lassign [cap_constants] area perimeter
    return [expr {$count * ($area * $width * $length + $perimeter * 2 * ($width + $length))}]
}

# Area and perimeter capacitance of cap_cmim at tt, read from the kit
proc ramp_study::cap_constants {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set corner [spicerun::read_file [file join $models cornerCAP.lib]]
    set model  [spicerun::read_file [file join $models capacitors_mod.lib]]
    if {![regexp {\.LIB cap_typ\s+\.param cap_carea\s*=\s*(\S+)} $corner -> area]
            || ![regexp {cmim_core C \([^)]*CJSW=(\S+)\)} $model -> perimeter]} {
        error "the kit's cap_cmim constants could not be read"
    }
    # Farads per um2 and per um, as the model takes sizes in um
    return [list [expr {double($area)}] [expr {double($perimeter)}]]
}

# Span of subcircuit CELL in TEXT, from .subckt to the end of its .ends
# line. The start and the end are found apart, because Tcl takes the
# greediness of a whole pattern from its first quantifier.
proc ramp_study::subckt_span {text cell} {
    set name [string map {. \\.} $cell]
    if {![regexp -indices -line "^\\.subckt\\s+${name}(\\s|\$)" $text start]
            || ![regexp -indices -line -start [lindex $start 1] {^\.ends\M.*$} $text end]} {
        error "the netlist has no .subckt $cell"
    }
    return [list [lindex $start 0] [lindex $end 1]]
}

# TEXT with subcircuit CELL taken from OTHER. The ports must agree in name
# and order, or the instances of CELL would be wired wrongly.
proc ramp_study::replace_subckt {text cell other} {
    lassign [subckt_span $text $cell] first last
    lassign [subckt_span $other $cell] from to
    set ports [lindex [stress::subckt $text $cell] 0]
    set found [lindex [stress::subckt $other $cell] 0]
    if {$ports ne $found} {
        error "the ports of $cell differ: $found, not $ports"
    }
    return [string replace $text $first $last [string range $other $from $to]]
}

# ---------------------------------------------------------------------------
# Reductions
# ---------------------------------------------------------------------------

# Largest value of a figure over the labels given. Ties keep the first.
proc ramp_study::worst {results labels figure} {
    if {[llength $labels] == 0} {
        error "no runs to compare"
    }
    set largest ""
    foreach label $labels {
        set value [dict get $results $label $figure]
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# The stable band around the branch resistance, from sampled resistances
# and a flag per sample. Returns {low high}: the first and last stable
# samples of the stable run that holds the branch. An edge the sweep does
# not reach is returned as the last sample with the flag open.
proc ramp_study::band {samples stable branch} {
    if {[llength $samples] != [llength $stable] || [llength $samples] < 2} {
        error "a band needs at least two samples, each with a flag"
    }
    set previous ""
    foreach value $samples {
        if {![string is double -strict $value] || $value <= 0} {
            error "sample $value is not a positive resistance"
        }
        if {$previous ne "" && $value <= $previous} {
            error "samples must rise"
        }
        set previous $value
    }

    # Stable run holding the branch: the sample at or below it and the
    # sample above it must both be stable.
    set below -1
    foreach value $samples {
        if {$value <= $branch} {
            incr below
        }
    }
    if {$below < 0 || $below == [llength $samples] - 1} {
        error "branch $branch lies outside the sweep"
    }
    if {![lindex $stable $below] || ![lindex $stable $below+1]} {
        return {}
    }
    set low $below
    while {$low > 0 && [lindex $stable $low-1]} {
        incr low -1
    }
    set high [expr {$below + 1}]
    while {$high < [llength $samples] - 1 && [lindex $stable $high+1]} {
        incr high
    }
    return [list [lindex $samples $low] [lindex $samples $high] \
                 [expr {$low == 0}] [expr {$high == [llength $samples] - 1}]]
}

# Factors from the branch to each edge, taken at the stable samples, so an
# edge between samples is never credited with more than was shown.
proc ramp_study::margins {edges branch} {
    if {[llength $edges] != 4} {
        error "no stable band holds the branch"
    }
    lassign $edges low high
    return [list [expr {double($branch) / $low}] [expr {double($high) / $branch}]]
}

# The branch keeps the factor to both edges, or it does not
proc ramp_study::inside {margins factor} {
    lassign $margins to_low to_high
    return [expr {$to_low >= $factor && $to_high >= $factor}]
}

# Window of the offset: the stage must settle with V_OS - 3 sigma and meet
# row 1 with V_OS + 3 sigma. Returns {lower upper holds}.
proc ramp_study::window {vos sigma lowest highest} {
    foreach {name value} [list vos $vos sigma $sigma] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name = $value is not a non-negative number"
        }
    }
    foreach {name value} [list lowest $lowest highest $highest] {
        if {![string is double -strict $value]} {
            error "$name = $value is not a number"
        }
    }
    if {$lowest > $highest} {
        error "the lowest offset met, $lowest, lies above the highest, $highest"
    }
    set lower [expr {$vos - 3.0 * $sigma}]
    set upper [expr {$vos + 3.0 * $sigma}]
    return [list $lower $upper [expr {$lower >= $lowest && $upper <= $highest}]]
}

proc ramp_study::standard_deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Largest difference between two runs of each label, and its label. Ties
# keep the first.
proc ramp_study::largest_difference {first second} {
    set largest ""
    set where ""
    foreach label [dict keys $first] {
        set difference [expr {abs([dict get $first $label] - [dict get $second $label])}]
        if {$largest eq "" || $difference > $largest} {
            set largest $difference
            set where $label
        }
    }
    if {$largest eq ""} {
        error "no runs to compare"
    }
    return [list $largest $where]
}

# Prints each label's two values and their difference, then the largest
# difference, and returns it with its label
proc ramp_study::print_comparison {first second digits unit} {
    foreach label [dict keys $first] {
        set a [dict get $first $label]
        set b [dict get $second $label]
        puts [format "  %-14s %12.*f %12.*f %12.*f" $label $digits $a $digits $b $digits [expr {$b - $a}]]
    }
    set result [largest_difference $first $second]
    puts [format "  largest difference: %.*f %s at %s" $digits [lindex $result 0] $unit [lindex $result 1]]
    return $result
}

# Values of one figure from series_runs as a dict condition_vin -> value,
# for a deck that runs at vin = -0.25 V and then +0.25 V
proc ramp_study::by_input {results name} {
    set values [dict create]
    dict for {condition figures} $results {
        foreach vin {-0.25 0.25} value [dict get $figures $name] {
            dict set values ${condition}_$vin $value
        }
    }
    return $values
}
