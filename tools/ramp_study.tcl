#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ramp_study.tcl  Sizing studies of the ramp schematic
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] stress.tcl]
source [file join [file dirname [file normalize [info script]]] phase.tcl]

namespace eval ramp_study {
    variable root    $spicerun::root
    variable netlist design/ramp/ramp.spice
    variable bench   benches/amp.sp
    variable build   build/study/ramp
    variable inputs  {-0.25 -0.1 0.02 0.1 0.25}
    variable figures {err_mv ripple_mv iavg_ua}

    # Limits of rows 1 and 2, and the margin the branch must keep to both
    # edges of its stable band
    variable err_limit    10
    variable ripple_limit 2
    variable band_factor  1.5

    # Largest difference in V between a stress figure and its second
    # reading by ngspice's own meas
    variable stress_agreement 0.005

    # Loss of row-1 margin in mV over which an extracted cell's wiring is
    # traced, net by net for this many nets of each cell
    variable trace_loss 1
    variable trace_nets 6

    # Branch resistances of the sweep, in ohms
    variable sweep {100 150 200 300 450 600 900 1350 2000}
}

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

# ---------------------------------------------------------------------------
# Studies
# ---------------------------------------------------------------------------

# Rows 1, 2 and 4 at the four conditions, worst of five inputs
proc ramp_study::corners {study net {parameters {}}} {
    variable inputs
    set entries {}
    foreach {condition process vdd temp} $spicerun::conditions {
        foreach vin $inputs {
            lappend entries [list ${condition}_$vin $condition $vin $parameters ""]
        }
    }
    set results [amp_runs $study $net $entries]
    set rows {}
    foreach {condition process vdd temp} $spicerun::conditions {
        set labels [lmap vin $inputs {string cat ${condition}_$vin}]
        lappend rows [list $condition \
            [worst $results $labels err_mv] \
            [worst $results $labels ripple_mv] \
            [worst $results $labels iavg_ua]]
    }
    return $rows
}

proc ramp_study::print_corners {title rows} {
    puts $title
    puts [format "  %-8s %10s %10s %10s" condition err_mv ripple_mv iavg_ua]
    foreach row $rows {
        lassign $row condition err ripple iavg
        puts [format "  %-8s %10.3f %10.3f %10.1f" $condition $err $ripple $iavg]
    }
}

# On-resistance of the C_A branch at 0.6 V, from its bootstrap and switch
proc ramp_study::branch_ron {} {
    variable root
    variable netlist
    variable build
    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]
    if {![regexp -line {^XSCA\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=(\S+)\s+l=(\S+)} \
              $text -> width length]} {
        error "no XSCA switch in $netlist"
    }
    set folders {}
    foreach {condition process vdd temp} $spicerun::conditions {
        set deck [spicerun::deck [file join $root benches study ca_switch.sp] \
            [spicerun::header $process $vdd $temp] \
            [list wsw $width lsw $length] [file join $root $netlist]]
        set folder [file join $root $build band ron_$condition]
        spicerun::prepare $folder $deck
        lappend folders $folder
    }
    spicerun::run_all $folders [spicerun::jobs]
    set ron [dict create]
    foreach {condition process vdd temp} $spicerun::conditions folder $folders {
        dict set ron $condition [dict get [spicerun::figures $folder ron_ohm] ron_ohm]
    }
    return $ron
}

proc ramp_study::band_study {{alternative ""} {only ""}} {
    variable inputs
    variable sweep
    variable ripple_limit
    variable band_factor

    set ron [branch_ron]
    set replacements [dict create]
    if {$alternative ne ""} {
        set known [alternatives]
        if {![dict exists $known $alternative]} {
            error "unknown alternative $alternative"
        }
        set replacements [dict get $known $alternative]
    }
    set replacement "RBR ca_l cabr {rbranch}\nSBR cabr VCM p2i VSS ramp_study_sw\n\
.model ramp_study_sw sw vt=0.5 vh=0.05 ron=1m roff=1e12"
    dict set replacements XSCA $replacement
    set net [variant band $replacements]
    set conditions {}
    foreach {condition process vdd temp} $spicerun::conditions {
        if {$only eq "" || $condition in $only} {
            lappend conditions $condition $process $vdd $temp
        }
    }
    if {[llength $conditions] == 0} {
        error "no condition of the band is one of $only"
    }

    set entries {}
    foreach resistance $sweep {
        foreach {condition process vdd temp} $conditions {
            foreach vin $inputs {
                lappend entries [list r${resistance}_${condition}_$vin $condition $vin \
                    [list rbranch $resistance] ""]
            }
        }
    }
    set results [amp_runs band $net $entries]

    puts "C_A branch resistor sweep: worst ripple_mv (err_mv) of five inputs"
    puts -nonewline [format "  %-8s" ohm]
    foreach {condition process vdd temp} $conditions {
        puts -nonewline [format " %18s" $condition]
    }
    puts ""
    set flags [dict create]
    foreach resistance $sweep {
        puts -nonewline [format "  %-8s" $resistance]
        foreach {condition process vdd temp} $conditions {
            set labels [lmap vin $inputs {string cat r${resistance}_${condition}_$vin}]
            set ripple [worst $results $labels ripple_mv]
            set err    [worst $results $labels err_mv]
            dict lappend flags $condition [expr {$ripple <= $ripple_limit}]
            puts -nonewline [format " %9.3f (%6.2f)" $ripple $err]
        }
        puts ""
    }

    puts ""
    puts "Band against the bootstrapped switch, factor $band_factor to both edges"
    puts [format "  %-8s %8s %8s %8s %8s %8s  %s" condition ron_ohm low high to_low to_high verdict]
    set holds 1
    foreach {condition process vdd temp} $conditions {
        set branch [dict get $ron $condition]
        set edges [band $sweep [dict get $flags $condition] $branch]
        if {[llength $edges] == 0} {
            puts [format "  %-8s %8.1f  no stable band holds the branch" $condition $branch]
            set holds 0
            continue
        }
        lassign $edges low high low_open high_open
        lassign [margins $edges $branch] to_low to_high
        set verdict [expr {[inside [list $to_low $to_high] $band_factor] ? "inside" : "outside"}]
        if {$verdict eq "outside"} {
            set holds 0
        }
        puts [format "  %-8s %8.1f %7s%s %7s%s %8.2f %8.2f  %s" $condition $branch \
            $low [expr {$low_open ? "-" : " "}] $high [expr {$high_open ? "+" : " "}] \
            $to_low $to_high $verdict]
    }
    puts "  (- and + mark an edge beyond the sweep)"
    return $holds
}

# Worst figures over mismatch samples at one condition
proc ramp_study::mc_study {condition samples} {
    variable inputs
    variable err_limit
    variable ripple_limit
    variable root
    variable netlist
    if {![string is integer -strict $samples] || $samples < 1} {
        error "samples = $samples is not a positive count"
    }
    set entries {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        foreach vin $inputs {
            lappend entries [list s${seed}_$vin $condition $vin {} $seed]
        }
    }
    set results [amp_runs mc_$condition [file join $root $netlist] $entries]
    set labels [dict keys $results]
    set over_err 0
    set over_ripple 0
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set own [lmap vin $inputs {string cat s${seed}_$vin}]
        if {[worst $results $own err_mv] > $err_limit} {
            incr over_err
        }
        if {[worst $results $own ripple_mv] > $ripple_limit} {
            incr over_ripple
        }
    }
    puts [format "mismatch at %s, %d samples of five inputs: worst err_mv %.3f,\
        worst ripple_mv %.3f, worst iavg_ua %.1f, samples over row 1: %d, over row 2: %d" \
        $condition $samples [worst $results $labels err_mv] \
        [worst $results $labels ripple_mv] [worst $results $labels iavg_ua] \
        $over_err $over_ripple]
    return [expr {$over_err == 0 && $over_ripple == 0}]
}

# Trip points of A1, A2T and A2B, each self-biased, built from the
# netlist's own device lines. Returns a dict with trip1, trip2t, trip2b in
# volts and the supply current of each in amperes.
proc ramp_study::trip_deck {} {
    variable root
    variable netlist
    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]

    # instance  renamed nets
    set devices {
        XA1N  {va t1 a1in t1}
        XA1P  {va t1 a1in t1 VDD vdd1}
        XRA1N {}
        XRA1P {VDD vdd1}
        XA2TP {vbp t2t a2t t2t VDD vdd2t}
        XA2TN {vbp t2t a2t t2t}
        XA2TS {ser VDD}
        XA2BN {vbn t2b a2b t2b}
        XA2BP {vbn t2b a2b t2b}
        XA2BS {serb VSS VDD vdd2b}
    }
    set lines {}
    foreach {instance nets} $devices {
        if {![regexp -line "^$instance\\s.*\$" $text line]} {
            error "no $instance in $netlist"
        }
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        set count [expr {[string match XR* $instance] ? 3 : 4}]
        for {set index 1} {$index <= $count} {incr index} {
            set net [lindex $words $index]
            if {[dict exists $nets $net]} {
                lset words $index [dict get $nets $net]
            }
        }
        lappend lines [join $words " "]
    }
    return [join $lines \n]
}

proc ramp_study::trips_study {samples} {
    variable root
    variable build
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples = $samples is not a count of at least two"
    }
    set devices [trip_deck]
    set net [file join $root $build trips devices.spice]
    write_file $net $devices
    set bench [file join $root benches study trips.sp]
    set names {trip1_v trip2t_v trip2b_v i1_a i2t_a i2b_a}

    set folders {}
    set labels {}
    foreach {condition process vdd temp} $spicerun::conditions {
        lappend labels [list $condition ""]
    }
    foreach condition {tt ss_cold} {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend labels [list $condition $seed]
        }
    }
    foreach label $labels {
        lassign $label condition seed
        lassign [spicerun::condition $condition] process vdd temp
        set deck [spicerun::deck $bench [spicerun::header $process $vdd $temp $seed] {} $net]
        set folder [file join $root $build trips ${condition}_$seed]
        spicerun::prepare $folder $deck
        lappend folders $folder
    }
    spicerun::run_all $folders [spicerun::jobs]
    set results [dict create]
    foreach label $labels folder $folders {
        dict set results $label [spicerun::figures $folder $names]
    }

    puts "Self-biased trip points and currents, nominal"
    puts [format "  %-8s %9s %9s %9s %11s %11s %9s %9s %9s" condition trip1_v trip2t_v trip2b_v \
        2t-1_mv 2b-1_mv i1_ua i2t_ua i2b_ua]
    foreach {condition process vdd temp} $spicerun::conditions {
        set values [dict get $results [list $condition ""]]
        dict with values {
            puts [format "  %-8s %9.4f %9.4f %9.4f %11.2f %11.2f %9.1f %9.1f %9.1f" $condition \
                $trip1_v $trip2t_v $trip2b_v [expr {($trip2t_v - $trip1_v) * 1000}] \
                [expr {($trip2b_v - $trip1_v) * 1000}] [expr {$i1_a * 1e6}] \
                [expr {$i2t_a * 1e6}] [expr {$i2b_a * 1e6}]]
        }
    }
    set sigmas [dict create]
    foreach condition {tt ss_cold} {
        set top {}
        set bottom {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set values [dict get $results [list $condition $seed]]
            lappend top    [expr {([dict get $values trip2t_v] - [dict get $values trip1_v]) * 1000}]
            lappend bottom [expr {([dict get $values trip2b_v] - [dict get $values trip1_v]) * 1000}]
        }
        set sigma_top    [standard_deviation $top]
        set sigma_bottom [standard_deviation $bottom]
        dict set sigmas $condition [expr {max($sigma_top, $sigma_bottom)}]
        puts [format "  %s, %d mismatch samples: sigma of trip2t - trip1 %.2f mV,\
            of trip2b - trip1 %.2f mV" $condition $samples $sigma_top $sigma_bottom]
    }
    return $sigmas
}

# Lines of the ramp subcircuit alone, so an instance name that a cell
# inside also uses (XCB of ramp_boot) is not taken for ramp's own
proc ramp_study::ramp_body {text} {
    if {![regexp -line -indices {^\.subckt ramp\s.*$} $text start]
            || ![regexp -line -indices -start [lindex $start 1] {^\.ends\y.*$} $text end]} {
        error "the netlist has no .subckt ramp ... .ends"
    }
    return [string range $text [lindex $start 0] [lindex $end 1]]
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

# Offset capacitor constructions: each a list of unit sides in series,
# in um. The design's is two minimum units.
proc ramp_study::offset_study {sigma} {
    variable root
    variable netlist
    variable inputs
    variable err_limit
    variable ripple_limit
    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]
    set c2 [capacitance $text XC2]
    if {![regexp -line {^XOST1\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u} $text -> unit]} {
        error "no XOST1 line in $netlist"
    }
    lassign [cap_constants] area perimeter

    # label  sides  sense. A reversed construction swaps the phases of the
    # offset switches, so A2T's input steps up and A2B's down.
    set constructions [list \
        reversed [list $unit $unit $unit] -1 \
        none     {}                       1 \
        three    [list $unit $unit $unit]  1 \
        two      [list $unit $unit]        1 \
        one      [list $unit]              1 \
        one13    [list 1.3]                1 \
        one16    [list 1.6]                1 \
        one20    [list 2.0]                1]

    set rows {}
    foreach {label sides sense} $constructions {
        set replacements [dict create]
        foreach {side plate} {T t B b} {
            set lines {}
            set previous a2$plate
            set index 0
            foreach width $sides {
                incr index
                set next [expr {$index == [llength $sides] ? "os$plate" : "os${plate}m$index"}]
                lappend lines "XOS$side$index $previous $next cap_cmim w=${width}u l=${width}u"
                set previous $next
            }
            dict set replacements XOS${side}1 [join $lines \n]
            dict set replacements XOS${side}2 ""
        }
        if {$sense < 0} {
            foreach instance {XOTN XOTM XOTP XOBN XOBM XOBP} {
                if {![regexp -line "^$instance\\s.*\$" $text line]} {
                    error "no $instance in $netlist"
                }
                dict set replacements $instance [string map {p2i p2b p2b p2i} $line]
            }
        }
        set cos 0.0
        if {[llength $sides] > 0} {
            set inverse 0.0
            foreach width $sides {
                set inverse [expr {$inverse + 1.0 / ($area * $width * $width + $perimeter * 4 * $width)}]
            }
            set cos [expr {1.0 / $inverse}]
        }
        set vos [expr {$sense * 600.0 * $cos / ($cos + $c2)}]
        set net [variant offset_$label $replacements]
        set result [corners offset_$label $net]
        set meets 1
        foreach row $result {
            if {[lindex $row 1] > $err_limit || [lindex $row 2] > $ripple_limit} {
                set meets 0
            }
        }
        lappend rows [list $label $cos $vos $meets $result]
    }

    puts "Offset capacitor scan: worst err_mv and ripple_mv of five inputs"
    puts [format "  %-8s %8s %8s  %s" label cos_fF vos_mV "tt / ss / ff / ss_cold (err, ripple)  rows 1 and 2"]
    set met {}
    foreach row $rows {
        lassign $row label cos vos meets result
        set cells [join [lmap entry $result {format "%.2f %.3f" [lindex $entry 1] [lindex $entry 2]}] " / "]
        puts [format "  %-8s %8.3f %8.2f  %s  %s" $label [expr {$cos * 1e15}] $vos $cells \
            [expr {$meets ? "met" : "missed"}]]
        if {$meets} {
            lappend met $vos
        }
    }
    set design [lindex [lsearch -index 0 -inline $rows two] 2]
    if {[llength $met] == 0} {
        puts "  no construction meets rows 1 and 2 at every condition"
        return 0
    }
    set lowest  [tcl::mathfunc::min {*}$met]
    set highest [tcl::mathfunc::max {*}$met]
    lassign [window $design $sigma $lowest $highest] lower upper holds
    puts [format "  V_OS %.2f mV, 3 sigma %.2f mV: window %.2f to %.2f mV against the\
        scanned %.2f to %.2f mV, %s" $design [expr {3 * $sigma}] $lower $upper $lowest $highest \
        [expr {$holds ? "open" : "shut"}]]
    return $holds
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

# Second reading of err_mv at one point, and the current terms of iavg
proc ramp_study::check_study {vin} {
    variable root
    variable netlist
    variable bench
    set extra {
meas tran m_th when v(xdut.xph.p1h)=0.6 fall=3
meas tran m_vx_r find v(xdut.vx) at=$&m_th
meas tran m_v1_r find v(xdut.a1in) at=$&m_th
meas tran m_vl_r find v(xdut.ca_l) at=$&m_th
meas tran m_vo_r find v(vout) at=$&m_th
meas tran m_vx_e find v(xdut.vx) at=149.95n
meas tran m_v1_e find v(xdut.a1in) at=149.95n
meas tran m_vl_e find v(xdut.ca_l) at=149.95n
meas tran m_icm_p1 avg i(vcm) from=100n to=125n
meas tran m_icm_p2 avg i(vcm) from=125n to=150n
let vx_r = m_vx_r
let v1_r = m_v1_r
let vl_r = m_vl_r
let vo_r = m_vo_r
let vx_e = m_vx_e
let v1_e = m_v1_e
let vl_e = m_vl_e
let ivcm_p1 = m_icm_p1
let ivcm_p2 = m_icm_p2
print vx_r v1_r vl_r vo_r vx_e v1_e vl_e ivcm_p1 ivcm_p2
}
    set text [spicerun::read_file [file join $root $bench]]
    set at [string last ".endc" $text]
    if {$at < 0} {
        error "$bench has no .endc"
    }
    set text [string replace $text $at $at+4 "$extra.endc"]
    set path [file join $root build study ramp check amp_check.sp]
    write_file $path $text
    set names {err_mv iavg_ua vx_r v1_r vl_r vo_r vx_e v1_e vl_e ivcm_p1 ivcm_p2}
    set results [amp_runs check [file join $root $netlist] [list [list point tt $vin {} ""]] $path $names]
    set values [dict get $results point]

    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]
    set ca [capacitance $text XCA]
    set cb [capacitance $text XCB]
    set c1 [capacitance $text XC1]
    dict with values {
        set dvx [expr {$vx_e - $vx_r}]
        set dv1 [expr {$v1_e - $v1_r}]
        set dvl [expr {$vl_e - $vl_r}]
        set vout_pred [expr {$vo_r + ($ca * ($dvx - $dvl) + $cb * $dvx + $c1 * ($dvx - $dv1)) / $cb}]
        set err2 [expr {abs($vout_pred - 0.6 - 1.5 * $vin) * 1000}]
        puts [format "err_mv at tt, vin %s: bench %s, from the charge at V_X %.4f" $vin $err_mv $err2]
        puts [format "  V_X %.5f -> %.5f V, A1 input %.5f -> %.5f V, C_A plate %.5f -> %.5f V,\
            VOUT at the reference %.5f V" $vx_r $vx_e $v1_r $v1_e $vl_r $vl_e $vo_r]
        puts [format "  C_A %.4f pF, C_B %.4f pF, C1 %.4f pF" [expr {$ca * 1e12}] \
            [expr {$cb * 1e12}] [expr {$c1 * 1e12}]]
        puts [format "iavg_ua at tt, vin %s: bench %s, mean I(VCM) in P1 %.2f uA and in P2 %.2f uA" \
            $vin $iavg_ua [expr {$ivcm_p1 * 1e6}] [expr {$ivcm_p2 * 1e6}]]
    }
    return $values
}

# Two warm-up periods against five, at every condition and input
proc ramp_study::warmup_study {} {
    variable root
    variable netlist
    variable bench
    variable inputs
    set moves {
        at=149.95n               at=299.95n
        from=144.95n             from=294.95n
        to=149.95n               to=299.95n
        "from=100n to=150n"      "from=250n to=300n"
        ".tran 10p 150n 0 50p"   ".tran 10p 300n 0 50p"
    }
    set path [file join $root build study ramp warmup amp_five.sp]
    write_file $path [moved [file join $root $bench] $moves]
    set short {}
    set long {}
    foreach {condition process vdd temp} $spicerun::conditions {
        foreach vin $inputs {
            lappend short [list ${condition}_$vin $condition $vin {} ""]
            lappend long  [list ${condition}_$vin $condition $vin {} ""]
        }
    }
    set two  [amp_runs warmup_two  [file join $root $netlist] $short]
    set five [amp_runs warmup_five [file join $root $netlist] $long $path]
    puts "Two warm-up periods against five: err_mv, ripple_mv, iavg_ua"
    set largest [dict create err_mv 0 ripple_mv 0 iavg_ua 0]
    foreach label [dict keys $two] {
        set line [format "  %-14s" $label]
        foreach figure {err_mv ripple_mv iavg_ua} {
            set a [dict get $two $label $figure]
            set b [dict get $five $label $figure]
            append line [format " %10.4f %10.4f" $a $b]
            set difference [expr {abs($a - $b)}]
            if {$difference > [dict get $largest $figure]} {
                dict set largest $figure $difference
            }
        }
        puts $line
    }
    puts [format "  largest difference: err_mv %.4f, ripple_mv %.4f, iavg_ua %.3f" \
        [dict get $largest err_mv] [dict get $largest ripple_mv] [dict get $largest iavg_ua]]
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

# Power-down of about 200 ns against 2 us, in wake and in off
proc ramp_study::powerdown_study {} {
    variable root
    variable netlist
    variable inputs
    set net [file join $root $netlist]
    set wake [file join $root benches wake.sp]
    set off  [file join $root benches off.sp]

    set path [file join $root build study ramp powerdown wake_long.sp]
    write_file $path [moved $wake {
        "324.95n 0 325.05n {vdd}"  "2124.95n 0 2125.05n {vdd}"
        at=399.95n                 at=2199.95n
        ".tran 10p 400n 0 50p"     ".tran 10p 2200n 0 50p"
    }]
    set entries [nominal_entries {tt ss ff ss_cold} $inputs]
    set short [amp_runs powerdown/wake_short $net $entries $wake err_mv]
    set long  [amp_runs powerdown/wake_long  $net $entries $path err_mv]
    puts "Wake after 197 ns and 1997 ns of power-down: err_mv"
    print_comparison [dict map {label figures} $short {dict get $figures err_mv}] \
        [dict map {label figures} $long {dict get $figures err_mv}] 4 mV

    set path [file join $root build study ramp powerdown off_long.sp]
    write_file $path [moved $off {
        "from=328n to=828n"        "from=2128n to=2628n"
        ".tran 10p 828n 0 0.2n"    ".tran 10p 2628n 0 0.2n"
    }]
    set conditions {tt ss ff ff_hot}
    set short [series_runs powerdown/off_short $off  $conditions $net ioff_ua 2]
    set long  [series_runs powerdown/off_long  $path $conditions $net ioff_ua 2]
    puts "Off-current over ten periods, 200 ns and 2000 ns after EN falls: ioff_ua"
    print_comparison [by_input $short ioff_ua] [by_input $long ioff_ua] 5 uA

    # The bench's 10 Gohm shunts draw from every node at VDD. A hundred
    # times larger shunts leave the operating point unsolved at ff, so the
    # comparison is made at tt and ff_hot.
    set path [file join $root build study ramp powerdown off_shunt.sp]
    write_file $path [moved $off {rshunt=1e10 rshunt=1e12}]
    set large [series_runs powerdown/off_shunt $path {tt ff_hot} $net ioff_ua 2]
    puts "Off-current with 10 Gohm and 1 Tohm shunts: ioff_ua"
    print_comparison [dict filter [by_input $short ioff_ua] key tt_* ff_hot_*] \
        [by_input $large ioff_ua] 5 uA
}

# amp, wake and off on the design and on another netlist, run by run
proc ramp_study::compare_study {other} {
    variable root
    variable netlist
    variable inputs
    if {![file readable $other]} {
        error "$other cannot be read"
    }
    set wake [file join $root benches wake.sp]
    set off  [file join $root benches off.sp]
    set entries [nominal_entries [condition_names] $inputs]

    set results [dict create]
    foreach {name net} [list design [file join $root $netlist] other [file normalize $other]] {
        set amp [amp_runs compare/${name}_amp $net $entries]
        foreach figure {err_mv ripple_mv iavg_ua} {
            dict set results $name amp_$figure [dict map {label figures} $amp {dict get $figures $figure}]
        }
        set first [amp_runs compare/${name}_wake $net $entries $wake err_mv]
        dict set results $name wake_err_mv [dict map {label figures} $first {dict get $figures err_mv}]
        set series [series_runs compare/${name}_off $off {tt ss ff ff_hot} $net ioff_ua 2]
        dict set results $name off_ioff_ua [by_input $series ioff_ua]
    }

    puts "Design against [file normalize $other]: the design, the other netlist, other - design"
    set largest [dict create]
    foreach {figure digits unit} {amp_err_mv 4 mV amp_ripple_mv 4 mV amp_iavg_ua 3 uA wake_err_mv 4 mV off_ioff_ua 5 uA} {
        puts $figure
        dict set largest $figure [print_comparison [dict get $results design $figure] \
            [dict get $results other $figure] $digits $unit]
    }
    return [dict create largest $largest results $results]
}

# Oxide and well voltages of every bootstrapped device, in steady
# operation (amp, one period), through a power-down entered from operation
# (wake) and after a power-up with EN low (powerup), at every condition
# and input
proc ramp_study::stress_study {{net ""}} {
    variable root
    variable netlist
    if {$net eq ""} {
        set net [file join $root $netlist]
    }
    return [stress_report [stress_runs $net]]
}

# Bench, window of the waveforms, and the end of the power-up ramp. Oxides
# are not judged on the ramp, where the supply is below any threshold.
proc ramp_study::stress_benches {} {
    variable root
    return [dict create \
        amp     [list [file join $root benches amp.sp]           100e-9 150e-9 ""] \
        wake    [list [file join $root benches wake.sp]          100e-9 400e-9 ""] \
        powerup [list [file join $root benches study powerup.sp] 0      400e-9 200e-9]]
}

# Runs each bench with a waveform dump of every node of the bootstrapped
# devices. Returns a dict bench -> {devices supply results folder}. By
# default every bench runs at every condition and input; a list of
# conditions, of inputs and of bench names narrows the runs.
proc ramp_study::stress_runs {net {simulate 1} {conditions ""} {vins ""} {only ""}} {
    variable root
    variable inputs
    variable build
    set text [spicerun::read_file $net]
    if {$conditions eq ""} {
        set conditions [condition_names]
    }
    if {$vins eq ""} {
        set vins $inputs
    }
    set entries [nominal_entries $conditions $vins]
    set benches [stress_benches]
    if {$only ne ""} {
        foreach name $only {
            if {![dict exists $benches $name]} {
                error "no stress bench $name"
            }
        }
        set benches [dict filter $benches script {name setting} {expr {$name in $only}}]
    }

    set runs [dict create]
    dict for {name setting} $benches {
        lassign $setting bench from to ramp
        set bench_text [spicerun::read_file $bench]
        set devices [stress::devices $text $bench_text]
        set supply [stress::block_vector VDD [lindex [stress::subckt $text ramp] 0] \
            [stress::bench_nodes $bench_text ramp]]
        set vectors [lsort -unique [concat $supply {*}[lmap device $devices {lindex $device 2}]]]
        set dump "set wr_singlescale\nset wr_vecnames\nwrdata stress.txt [join [lmap vector $vectors {string cat v( $vector )}]]\n"
        set names err_mv

        # Second reading of one device's gate-drain voltage, by ngspice
        set check [lsearch -inline -index 0 $devices XSO]
        if {$name eq "amp" && $check ne ""} {
            lassign [lindex $check 2] drain gate
            append dump "let stress_gd = abs(v($gate) - v($drain))\n"
            append dump "meas tran stress_gd_max max stress_gd from=$from to=$to\n"
            append dump "let check_gd_v = stress_gd_max\nprint check_gd_v\n"
            set names {err_mv check_gd_v}
        }

        if {$name eq "powerup"} {
            lappend names fwd_v {*}[power_down_levels]
        }

        set folder [file join $root $build stress $name]
        if {$simulate} {
            set at [string last ".endc" $bench_text]
            if {$at < 0} {
                error "[file tail $bench] has no .endc"
            }
            write_file $folder.sp [string replace $bench_text $at $at+4 "$dump.endc"]
            set results [amp_runs stress/$name $net $entries $folder.sp $names]
        } else {
            set results [dict create]
            foreach entry $entries {
                set label [lindex $entry 0]
                dict set results $label [spicerun::figures [file join $folder $label] $names]
            }
        }
        dict set runs $name [list $devices $supply $results $folder]
    }
    return $runs
}

# Levels that benches/study/powerup.sp reads before EN rises
proc ramp_study::power_down_levels {} {
    return {level_vx_mv level_vout_mv level_ca_mv level_a1in_v level_va_v level_a2_v
        level_vbp_v level_vbn_v level_plate_v level_gate_v}
}

# Whether a second reading {study second difference label} agrees with
# the study's figure to within stress_agreement. The two read the same
# samples, so they differ by solver digits; a wrong node, window or sense
# differs by tenths of a volt.
proc ramp_study::agrees {reading} {
    variable stress_agreement
    set difference [lindex $reading 2]
    if {![string is double -strict $difference] || $difference > $stress_agreement} {
        puts "  the two readings disagree by more than $stress_agreement V"
        return 0
    }
    return 1
}

# Prints the worst of every device per condition and returns whether no
# oxide held more than VDD for longer than an edge and every second
# reading agreed
proc ramp_study::stress_report {runs} {
    set totals [dict create]
    set benches [dict create]
    set checks [dict create]
    set plates [dict create]
    set wells [dict create]
    set errors [dict create]
    dict for {name run} $runs {
        lassign $run devices supply results folder
        lassign [dict get [stress_benches] $name] bench from to ramp
        dict for {label figures} $results {
            if {![regexp {^(.*)_[-+]?[0-9.]+$} $label -> condition]} {
                error "run $label names no condition and input"
            }
            dict set errors $condition $name $label [dict get $figures err_mv]
            set table [stress::waveforms [file join $folder $label stress.txt]]
            set precharge -Inf
            set windows [list $name [list $from $to]]
            if {$ramp ne ""} {
                set windows [list ${name}_ramp [list $from $ramp] $name [list $ramp $to]]
            }
            foreach {part span} $windows {
                set result [stress::device_stress [stress::window $table {*}$span] $devices $supply]
                if {[dict exists $figures check_gd_v]} {
                    set second [dict get $figures check_gd_v]
                    set difference [expr {abs([dict get $result XSO gd] - $second)}]
                    if {![dict exists $checks $condition] || $difference > [lindex [dict get $checks $condition] 2]} {
                        dict set checks $condition [list [dict get $result XSO gd] $second $difference $label]
                    }
                }
                if {$part eq $name} {
                    dict set totals $condition [stress::merge \
                        [expr {[dict exists $totals $condition] ? [dict get $totals $condition] : {}}] \
                        $result "$name $label"]
                    dict set benches $condition $name [stress::merge \
                        [expr {[dict exists $benches $condition $name] ? [dict get $benches $condition $name] : {}}] \
                        [dict filter $result script {candidate candidate_figures} {expr {[string first . $candidate] < 0}}] $label]
                }
                dict for {device device_figures} $result {
                    if {[dict exists $device_figures fwd]} {
                        set value [dict get $device_figures fwd]
                        if {![dict exists $wells $condition $part $device]
                                || $value > [lindex [dict get $wells $condition $part $device] 0]} {
                            dict set wells $condition $part $device \
                                [list $value [dict get $device_figures fwd_supply]]
                        }
                        if {[dict exists $device_figures precharge]} {
                            set precharge [expr {max($precharge, $value)}]
                        }
                    }
                }
            }

            # Second reading of VDD - t, by the bench's own meas
            if {[dict exists $figures fwd_v]} {
                set second [dict get $figures fwd_v]
                set difference [expr {abs($precharge - $second)}]
                if {![dict exists $plates $condition] || $difference > [lindex [dict get $plates $condition] 2]} {
                    dict set plates $condition [list $precharge $second $difference $label]
                }
            }
        }
    }

    if {[dict size $totals] == 0} {
        error "no stress runs to report"
    }
    set failed 0
    dict for {condition total} $totals {
        puts "$condition: largest |Vgd|, |Vgs|, |Vds| in V and longest time over VDD + [expr {$stress::margin * 1000}] mV in ns"
        dict for {label figures} $total {
            puts [format "  %-12s %6.3f %6.3f %6.3f %7.3f  %s" $label [dict get $figures gd] \
                [dict get $figures gs] [dict get $figures ds] \
                [expr {[dict get $figures longest] * 1e9}] [dict get $figures run]]
        }
        set over [stress::over $total]
        puts "  over for longer than [expr {$stress::edge * 1e9}] ns: [expr {[llength $over] ? [join $over {, }] : {none}}]"
        puts "$condition: the boosted switches by bench, largest |Vgd| and |Vgs| in V and time over in ns"
        dict for {name switches} [dict get $benches $condition] {
            set line [format "  %-12s" $name]
            dict for {label figures} $switches {
                append line [format " %s %.3f %.3f %.3f" $label [dict get $figures gd] \
                    [dict get $figures gs] [expr {[dict get $figures longest] * 1e9}]]
            }
            puts $line
        }
        if {[llength $over]} {
            set failed 1
        }
        puts "$condition: largest forward bias of a floating n-well in V, and VDD then"
        if {![dict exists $wells $condition]} {
            puts "  none, no PMOS of a bootstrap sits in a well of its own"
            dict set wells $condition {}
        }
        dict for {part devices} [dict get $wells $condition] {
            set line [format "  %-12s" $part]
            dict for {device value} $devices {
                append line [format " %s %.3f (%.2f)" $device {*}$value]
            }
            puts $line
        }
        if {[dict exists $checks $condition]} {
            puts [format "%s: XSO's largest |Vgd| in amp, here %.4f V and by ngspice's meas %.4f V, differing by at most %.4f V (%s)" \
                $condition {*}[dict get $checks $condition]]
            if {![agrees [dict get $checks $condition]]} {
                set failed 1
            }
        } else {
            puts "$condition: no second reading, the netlist has no bootstrapped XSO"
        }
        if {[dict exists $plates $condition]} {
            puts [format "%s: VDD - t in powerup, here %.4f V and by the bench's meas %.4f V, differing by at most %.4f V (%s)" \
                $condition {*}[dict get $plates $condition]]
            if {![agrees [dict get $plates $condition]]} {
                set failed 1
            }
        }
        if {[dict exists $runs powerup]} {
            puts "$condition: levels after a power-up with EN low, least and greatest of five inputs"
            set results [lindex [dict get $runs powerup] 2]
            set line ""
            foreach level [power_down_levels] {
                set values [lmap label [dict keys $results] {
                    if {![string match ${condition}_* $label]
                            || ![regexp "^${condition}_\[-+\]?\[0-9.\]+\$" $label]} continue
                    dict get $results $label $level
                }]
                append line [format " %s %.3f %.3f" [string range $level 6 end] \
                    [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            }
            puts " $line"
        }
        puts "$condition: err_mv, worst of five inputs"
        dict for {name values} [dict get $errors $condition] {
            puts [format "  %-12s %.3f" $name [tcl::mathfunc::max {*}[dict values $values]]]
        }
    }
    return [expr {!$failed}]
}

# Sizing alternatives, each a set of netlist lines replaced
proc ramp_study::alternatives {} {
    return [dict create \
        a1_plain {
            XRA1N {RA1N a1ns VSS 1m}
            XRA1P {RA1P VDD a1ps 1m}
        } \
        a1_narrow {
            XA1N {XA1N va a1in a1ns VSS sg13_lv_nmos w=2u l=0.2u ng=2}
            XA1P {XA1P va a1in a1ps VDD sg13_lv_pmos w=8u l=0.2u ng=4}
        } \
        a2_small {
            XA2TP {XA2TP vbp a2t VDD VDD sg13_lv_pmos w=2u l=0.2u ng=2}
            XA2TN {XA2TN vbp a2t a2ts VSS sg13_lv_nmos w=0.6u l=0.2u ng=1}
            XA2BN {XA2BN vbn a2b VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1}
            XA2BP {XA2BP vbn a2b a2bs VDD sg13_lv_pmos w=2u l=0.2u ng=2}
        } \
        out_weak {
            XMCP {XMCP VOUT vbp VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=2}
            XMCN {XMCN VOUT vbn VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1}
        } \
        out_probe {
            XMCP {XMCP VOUT vbp VDD VDD sg13_lv_pmos w=3.2u l=0.3u ng=2}
            XMCN {XMCN VOUT vbn VSS VSS sg13_lv_nmos w=0.8u l=0.3u ng=1}
        } \
        holds_with_az {
            XHTN {XHTN a2t p1a  va VSS sg13_lv_nmos w=1u l=0.13u ng=1}
            XHTP {XHTP a2t p1ab va VDD sg13_lv_pmos w=1u l=0.13u ng=1}
            XHBN {XHBN a2b p1a  va VSS sg13_lv_nmos w=1u l=0.13u ng=1}
            XHBP {XHBP a2b p1ab va VDD sg13_lv_pmos w=1u l=0.13u ng=1}
        } \
        no_az_dummy {
            XAZDN {}
            XAZDP {}
        } \
        offset_one_unit {
            XOST1 {XOST1 a2t ost cap_cmim w=1.14u l=1.14u}
            XOST2 {}
            XOSB1 {XOSB1 a2b osb cap_cmim w=1.14u l=1.14u}
            XOSB2 {}
        } \
        no_vx_dummy {
            XSXD {}
        } \
        vx_dummy_wide {
            XSXD {XSXD vx xonb vx VSS sg13_lv_nmos w=4u l=0.13u ng=2}
        }]
}

# Power-down held for long: the state of the bootstraps over ten periods
# at ff_hot, and the levels that a power-down settles to, with and without
# the static holds. Also the off bench's step limit against amp's.
proc ramp_study::hold_study {} {
    variable root
    variable netlist
    set net [file join $root $netlist]
    set off [file join $root benches off.sp]

    set path [file join $root build study ramp hold off_boot.sp]
    write_file $path [moved $off {
        "print ioff_ua"
        "print ioff_ua\nlet fwd = v(vdd) - min(min(v(xdut.xbca.t), v(xdut.xbx.t)), v(xdut.xbo.t))\nlet gates = max(max(v(xdut.gca), v(xdut.gx)), v(xdut.gos))\nmeas tran fwd_max max fwd from=328n to=828n\nmeas tran gate_max max gates from=328n to=828n\nlet fwd_v = fwd_max\nlet gate_v = gate_max\nprint fwd_v gate_v"
    }]
    set boot [dict get [series_runs hold/boot $path ff_hot $net {fwd_v gate_v} 2] ff_hot]
    puts [format "Bootstraps at ff_hot from 328 ns to 828 ns: VDD above the boosted plates by at most %.4f and %.4f V" \
        {*}[dict get $boot fwd_v]]
    puts [format "  their gates at most %.4f and %.4f V" {*}[dict get $boot gate_v]]

    # The bench's step limit of 0.2 ns against the 50 ps of amp
    set path [file join $root build study ramp hold off_fine.sp]
    write_file $path [moved $off {".tran 10p 828n 0 0.2n" ".tran 10p 828n 0 50p"}]
    set coarse [series_runs hold/step_bench $off  ff_hot $net ioff_ua 2]
    set fine   [series_runs hold/step_fine  $path ff_hot $net ioff_ua 2]
    puts "ioff_ua at ff_hot with steps under 0.2 ns and under 50 ps"
    print_comparison [by_input $coarse ioff_ua] [by_input $fine ioff_ua] 5 uA

    set without [variant hold/without {XPXN {} XPXP {} XPON {} XPOP {} XPCN {} XPCP {}}]
    set names {vx_mv vout_mv ca_mv gate_v}
    set entries [nominal_entries {ff_hot ss_cold tt} {-0.25 0.25}]
    set bench [file join $root benches study hold.sp]
    set with [amp_runs hold/with $net $entries $bench $names]
    set bare [amp_runs hold/without $without $entries $bench $names]
    puts "Operating point with EN, P1 and P2 low, mV from VCM and the V_X reset's gate in V"
    puts [format "  %-14s %30s %30s" "" "with the static holds" "without"]
    foreach label [dict keys $with] {
        set line [format "  %-14s" $label]
        foreach result [list $with $bare] {
            foreach name $names {
                append line [format " %7.3f" [dict get $result $label $name]]
            }
        }
        puts $line
    }
}

# Smaller P1 switches, for the wake at the slow and cold crossing
proc ramp_study::wake_alternatives {} {
    return [dict create \
        vin_20 {
            XSIN {XSIN ca_l p1vd VIN VSS sg13_lv_nmos w=20u l=0.13u ng=10}
            XSIP {XSIP ca_l p1vb VIN VDD sg13_lv_pmos w=20u l=0.13u ng=10}
        } \
        vin_10 {
            XSIN {XSIN ca_l p1vd VIN VSS sg13_lv_nmos w=10u l=0.13u ng=5}
            XSIP {XSIP ca_l p1vb VIN VDD sg13_lv_pmos w=10u l=0.13u ng=5}
        } \
        vx_1 {
            XSX  {XSX  vx gx VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1}
            XSXD {XSXD vx xonb vx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1}
        }]
}

# The 40 MS/s bench for the design and for faster output devices or a
# shorter delay chain
proc ramp_study::fast_study {} {
    variable root
    variable netlist
    variable inputs
    set bench [file join $root benches amp40.sp]
    set nets [dict create \
        design   [file join $root $netlist] \
        out_probe [variant fast_out_probe [dict get [alternatives] out_probe]] \
        dly_short [variant fast_dly_short {
            XMN {XMN out in vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1}
            XMP {XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1}
        } ramp_dly]]
    set entries [nominal_entries [condition_names] $inputs]
    puts "40 MS/s: worst err_mv / ripple_mv of five inputs"
    puts [format "  %-10s %18s %18s %18s %18s" variant tt ss ff ss_cold]
    dict for {name net} $nets {
        set results [amp_runs fast_$name $net $entries $bench {err_mv ripple_mv}]
        set line [format "  %-10s" $name]
        foreach {condition process vdd temp} $spicerun::conditions {
            set labels [lmap vin $inputs {string cat ${condition}_$vin}]
            append line [format " %8.2f %9.3f" [worst $results $labels err_mv] [worst $results $labels ripple_mv]]
        }
        puts $line
    }
}

# Wake and steady state at the slow and cold crossing, for the design and
# each alternative of its P1 switches
proc ramp_study::wakesizes_study {} {
    variable root
    variable netlist
    variable inputs
    set wake [file join $root benches wake.sp]
    set entries {}
    foreach vin $inputs {
        lappend entries [list ss_cold_$vin ss_cold $vin {} ""]
    }
    set nets [dict create design [file join $root $netlist]]
    dict for {name replacements} [wake_alternatives] {
        dict set nets $name [variant wakesizes_$name $replacements]
    }
    puts "P1 switches at ss, 1.08 V, -40 C: err_mv of wake and of amp"
    dict for {name net} $nets {
        set first  [amp_runs wakesizes_${name}_wake $net $entries $wake err_mv]
        set steady [amp_runs wakesizes_${name}_amp  $net $entries "" err_mv]
        set line [format "  %-10s" $name]
        foreach label [dict keys $first] {
            append line [format " %6.2f %6.2f" [dict get $first $label err_mv] [dict get $steady $label err_mv]]
        }
        set labels [dict keys $first]
        append line [format "   worst %6.2f %6.2f" [worst $first $labels err_mv] [worst $steady $labels err_mv]]
        puts $line
    }
}

# The alternatives at the four conditions beside the design
proc ramp_study::variants_study {} {
    variable root
    set variants [alternatives]
    set rows [dict create design [corners variant_design [file join $root $ramp_study::netlist]]]
    dict for {name replacements} $variants {
        dict set rows $name [corners variant_$name [variant variant_$name $replacements]]
    }
    puts "Sizing alternatives: worst err_mv / ripple_mv / iavg_ua of five inputs"
    puts [format "  %-16s %24s %24s %24s %24s" variant tt ss ff ss_cold]
    dict for {name result} $rows {
        set line [format "  %-16s" $name]
        foreach entry $result {
            append line [format " %8.2f %7.3f %7.1f" [lindex $entry 1] [lindex $entry 2] [lindex $entry 3]]
        }
        puts $line
    }
}

# Wall time of each run of a signoff spec folder, from the times its deck
# and its log were last written. Runs are grouped by the part of their
# name before _vin, and samples count with their group. A bench without
# inputs names its runs by the corner alone.
proc ramp_study::run_times {folder} {
    set runs [lsort [glob -nocomplain -type d [file join $folder *]]]
    if {[llength $runs] == 0} {
        error "$folder holds no runs"
    }
    set groups [dict create]
    foreach run $runs {
        set deck [file join $run run.sp]
        set log  [file join $run run.log]
        if {![file exists $deck] || ![file exists $log]} {
            error "[file tail $run] has no run.sp and run.log"
        }
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        set name [file tail $run]
        if {[regexp {^(tt|ss|ff)(_temp_-?[0-9.]+)?$} $name]} {
            set group $name
        } elseif {![regexp {^(.*?)_vin_} $name -> group]} {
            error "$name is not named CONDITION_vin_VALUE"
        }
        dict lappend groups $group [list $seconds [file tail $run]]
    }
    return $groups
}

proc ramp_study::times_study {folder} {
    set groups [run_times $folder]
    puts "Wall time of each run of $folder, from deck and log times, in s"
    puts [format "  %-14s %5s %7s %7s %7s  %s" group runs least median most slowest]
    set slowest {0 ""}
    dict for {group runs} $groups {
        set sorted [lsort -integer -index 0 $runs]
        set median [lindex $sorted [expr {[llength $sorted] / 2}] 0]
        puts [format "  %-14s %5d %7d %7d %7d  %s" $group [llength $sorted] \
            [lindex $sorted 0 0] $median [lindex $sorted end 0] [lindex $sorted end 1]]
        if {[lindex $sorted end 0] > [lindex $slowest 0]} {
            set slowest [lindex $sorted end]
        }
    }
    puts "  slowest run: [lindex $slowest 1], [lindex $slowest 0] s"
}

# Phase order of ramp_phase at every condition given, and the saturation
# current of the device that drives the stage of the hand check, at tt
proc ramp_study::phase_runs {net conditions} {
    variable root
    variable build
    set load [phase::load $net $phase::cell $phase::node]
    set driver [phase::driver $load nmos]

    set bench [file join $root benches study phase.sp]
    set folders [lmap condition $conditions {
        prepare_run [file join $root $build phase $condition] $bench $condition $net
    }]
    set deck [file join $root $build phase device.sp]
    write_file $deck [phase::device_deck nmos {*}$driver]
    set device [prepare_run [file join $root $build phase device_tt] $deck tt $net]

    set start [clock milliseconds]
    spicerun::run_all [concat $folders [list $device]] [spicerun::jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set results [dict create]
    foreach condition $conditions folder $folders {
        if {[catch {phase::figures [spicerun::log $folder]} figures]} {
            error "$condition: $figures"
        }
        dict set results $condition $figures
    }
    set current [dict get [spicerun::figures $device idsat_a] idsat_a]
    return [dict create results $results load $load driver $driver current $current seconds $seconds]
}

# Prints the table and the hand check, and returns whether every margin
# is positive and the hand figure lies within the band
proc ramp_study::phase_report {runs} {
    set results [dict get $runs results]
    puts "Phase order on the third fall of P1, delays in ns at the 50 % points"
    puts "  (copies from the fall of P1, p2i from the fall of p1v)"
    puts [join [phase::table $results] \n]

    if {![dict exists $results tt]} {
        error "the hand check needs the run at tt"
    }
    lassign [spicerun::condition tt] process vdd temp
    set load [dict get $runs load]
    lassign [dict get $runs driver] width length count
    set current [dict get $runs current]
    set hand [phase::hand [dict get $load total] $vdd $current]
    set simulated [expr {[dict get $results tt $phase::delay] * 1e-9}]
    lassign [phase::agrees $hand $simulated] ratio inside

    puts "Hand check at tt: fall of $phase::node in $phase::cell, C * VDD/2 / I"
    puts [format "  C          %8.3f fF, capacitors %.3f fF, gates %.3f fF (NMOS %.3f um2, PMOS %.3f um2)" \
        [expr {[dict get $load total] * 1e15}] [expr {[dict get $load capacitors] * 1e15}] \
        [expr {[dict get $load gate] * 1e15}] [expr {[dict get $load nmos] * 1e12}] \
        [expr {[dict get $load pmos] * 1e12}]]
    puts [format "  I          %8.2f uA, NMOS w %g um l %g um m %g at |Vgs| = |Vds| = %.2f V" \
        [expr {$current * 1e6}] [expr {$width * 1e6}] [expr {$length * 1e6}] $count $vdd]
    puts [format "  hand       %8.4f ns" [expr {$hand * 1e9}]]
    puts [format "  simulated  %8.4f ns" [expr {$simulated * 1e9}]]
    puts [format "  ratio      %8.3f, %s %g to %g" $ratio [expr {$inside ? "inside" : "outside"}] \
        $phase::lowest $phase::highest]
    puts [format "Runs took %.1f s" [dict get $runs seconds]]
    return [expr {[llength [phase::broken $results]] == 0 && $inside}]
}

proc ramp_study::phase_study {{net ""}} {
    variable root
    variable netlist
    if {$net eq ""} {
        set net [file join $root $netlist]
    }
    return [phase_report [phase_runs [file normalize $net] [condition_names]]]
}

# ---------------------------------------------------------------------------
# Extracted cells
# ---------------------------------------------------------------------------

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

# A copy of the schematic in which CELLS come from their extracted
# netlists in build/extracted
proc ramp_study::extracted_netlist {cells} {
    variable root
    variable netlist
    variable build
    set text [spicerun::read_file [file join $root $netlist]]
    foreach cell $cells {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            error "$path is missing: run signoff extract signoff/ramp.toml $cell"
        }
        set text [replace_subckt $text $cell [spicerun::read_file $path]]
    }
    set path [file join $root $build extracted ramp.spice]
    write_file $path $text
    return $path
}

# Capacitance on each net of subcircuit CELL of TEXT in F, from its
# capacitor lines, largest first as {net value}
proc ramp_study::net_capacitance {text cell} {
    set totals [dict create]
    foreach words [lindex [stress::subckt $text $cell] 1] {
        if {![string match -nocase C* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        lassign $words - one two value
        set farads [phase::value $value]
        foreach net [list $one $two] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farads}]
        }
    }
    set pairs [lmap {net value} $totals {list $net $value}]
    return [lsort -real -decreasing -index 1 $pairs]
}

# TEXT with the capacitor lines of subcircuit CELL that touch NET taken out
proc ramp_study::without_net {text cell net} {
    lassign [subckt_span $text $cell] first last
    set body [regsub -all {\n\+} [string range $text $first $last] " "]
    set kept {}
    set removed 0
    foreach line [split $body "\n"] {
        if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s} $line -> one two] && $net in [list $one $two]} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {$removed == 0} {
        error "$cell has no capacitor on $net"
    }
    return [string replace $text $first $last [join $kept "\n"]]
}

# Row 1 at CONDITION with the capacitors of one net at a time taken out of
# the extracted CELLS in NET, for the COUNT nets of each cell with the most
# capacitance, supplies left out. Returns {cell net fF worst} per net.
proc ramp_study::trace_runs {net cells condition count} {
    variable root
    variable build
    variable inputs
    set text [spicerun::read_file $net]
    set bench [file join $root $ramp_study::bench]
    set cases {}
    set folders {}
    foreach cell $cells {
        set pairs [lsearch -all -inline -not -regexp -index 0 [net_capacitance $text $cell] \
                       {(?i)^(vdd|vss)$}]
        foreach pair [lrange $pairs 0 [expr {$count - 1}]] {
            lassign $pair name farads
            set path [file join [file dirname $net] trace_${cell}_$name.spice]
            write_file $path [without_net $text $cell $name]
            set runs {}
            foreach vin $inputs {
                lappend runs [prepare_run [file join $root $build trace ${cell}_${name}_$vin] \
                                  $bench $condition $path [list vin $vin]]
            }
            lappend folders {*}$runs
            lappend cases [list $cell $name [expr {$farads * 1e15}] $runs]
        }
    }
    spicerun::run_all $folders [spicerun::jobs]

    set rows {}
    foreach entry $cases {
        lassign $entry cell name farads runs
        set values [lmap folder $runs {dict get [spicerun::figures $folder err_mv] err_mv}]
        lappend rows [list $cell $name $farads [tcl::mathfunc::max {*}$values]]
    }
    return $rows
}

# Worst of the five inputs per condition of DESIGN and OTHER, dicts of
# label to figure, as {condition design other loss}
proc ramp_study::margin_losses {design other} {
    variable inputs
    set rows {}
    foreach condition [condition_names] {
        set labels [lmap vin $inputs {string cat ${condition}_$vin}]
        set first [worst [dict map {label value} $design {list figure $value}] $labels figure]
        set second [worst [dict map {label value} $other {list figure $value}] $labels figure]
        lappend rows [list $condition $first $second [expr {$second - $first}]]
    }
    return $rows
}

# amp, wake and off with the extracted CELLS against the schematic, the
# margins of rows 1 and 3, and the band of the C_A branch at ss and -40 C
proc ramp_study::extracted_study {cells} {
    variable netlist
    variable err_limit
    variable trace_loss
    variable trace_nets
    set net [extracted_netlist $cells]
    set results [dict get [compare_study $net] results]

    puts ""
    puts "Loss of margin to the $err_limit mV of rows 1 and 3, worst of five inputs (mV)"
    puts [format "  %-4s %-9s %9s %9s %9s" row condition design extracted loss]
    set traced ""
    foreach {row figure} {1 amp_err_mv 3 wake_err_mv} {
        foreach entry [margin_losses [dict get $results design $figure] \
                           [dict get $results other $figure]] {
            lassign $entry condition first second loss
            puts [format "  %-4s %-9s %9.3f %9.3f %9.3f" $row $condition $first $second $loss]
            if {$row == 1 && $loss > $trace_loss
                    && ($traced eq "" || $loss > [lindex $traced 1])} {
                set traced [list $condition [format %.3f $loss] $first]
            }
        }
    }

    puts ""
    puts "Largest wiring capacitance of each extracted cell (fF)"
    set text [spicerun::read_file $net]
    foreach cell $cells {
        set pairs [net_capacitance $text $cell]
        puts "  $cell: [join [lmap pair [lrange $pairs 0 7] {
            format "%s %.2f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e15}]
        }] {, }]"
    }
    if {$traced ne ""} {
        lassign $traced condition loss first
        puts ""
        puts "Row 1 at $condition, where it lost $loss mV, with the capacitance of one net taken out"
        puts [format "  %-11s %-8s %8s %10s %10s" cell net fF worst_mv recovered]
        foreach row [trace_runs $net $cells $condition $trace_nets] {
            lassign $row cell name farads worst
            set extracted [expr {$first + $loss}]
            puts [format "  %-11s %-8s %8.2f %10.3f %10.3f" $cell $name $farads $worst \
                      [expr {$extracted - $worst}]]
        }
    }

    puts ""
    set saved $netlist
    set netlist $net
    set failed [catch {band_study "" ss_cold} holds]
    set netlist $saved
    if {$failed} {
        error $holds
    }
    return $holds
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc ramp_study::main {arguments} {
    variable root
    variable netlist
    set usage "usage: ramp_study.tcl corners | band ?ALTERNATIVE? | mc CONDITION SAMPLES | trips SAMPLES |\
        offset SIGMA_MV | check VIN | warmup | powerdown | hold | wakesizes | fast | times FOLDER |\
        variants | compare NETLIST | extracted ?CELL ...? | stress ?NETLIST? | phase ?NETLIST?"
    set command [lindex $arguments 0]
    switch -- $command {
        corners {
            print_corners "Rows 1, 2 and 4, worst of five inputs" \
                [corners corners [file join $root $netlist]]
            return 0
        }
        band {
            if {[llength $arguments] > 2} {
                error $usage
            }
            return [expr {[band_study [lindex $arguments 1]] ? 0 : 1}]
        }
        mc {
            if {[llength $arguments] != 3} {
                error $usage
            }
            spicerun::condition [lindex $arguments 1]
            return [expr {[mc_study [lindex $arguments 1] [lindex $arguments 2]] ? 0 : 1}]
        }
        trips {
            if {[llength $arguments] != 2} {
                error $usage
            }
            trips_study [lindex $arguments 1]
            return 0
        }
        offset {
            if {[llength $arguments] != 2} {
                error $usage
            }
            set sigma [lindex $arguments 1]
            if {![string is double -strict $sigma] || $sigma < 0} {
                error "sigma = $sigma is not a non-negative number of mV"
            }
            return [expr {[offset_study $sigma] ? 0 : 1}]
        }
        check {
            if {[llength $arguments] != 2} {
                error $usage
            }
            check_study [spicerun::number vin [lindex $arguments 1]]
            return 0
        }
        warmup {
            warmup_study
            return 0
        }
        powerdown {
            powerdown_study
            return 0
        }
        hold {
            hold_study
            return 0
        }
        wakesizes {
            wakesizes_study
            return 0
        }
        fast {
            fast_study
            return 0
        }
        variants {
            variants_study
            return 0
        }
        stress {
            if {[llength $arguments] > 2} {
                error $usage
            }
            return [expr {[stress_study [lindex $arguments 1]] ? 0 : 1}]
        }
        phase {
            if {[llength $arguments] > 2} {
                error $usage
            }
            return [expr {[phase_study [lindex $arguments 1]] ? 0 : 1}]
        }
        compare {
            if {[llength $arguments] != 2} {
                error $usage
            }
            compare_study [lindex $arguments 1]
            return 0
        }
        extracted {
            set cells [lrange $arguments 1 end]
            if {[llength $cells] == 0} {
                set cells {ramp_phase ramp_boot}
            }
            return [expr {[extracted_study $cells] ? 0 : 1}]
        }
        times {
            if {[llength $arguments] != 2} {
                error $usage
            }
            times_study [lindex $arguments 1]
            return 0
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ramp_study::main $::argv} status]} {
        puts stderr "ramp_study: $status"
        exit 1
    }
    exit $status
}
