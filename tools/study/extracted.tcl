# ---------------------------------------------------------------------------
# extracted.tcl  Extracted cells against the schematic
# ---------------------------------------------------------------------------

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

# Seconds from the deck of a run to its log, both written by the run
proc ramp_study::run_seconds {folder} {
    set deck [file join $folder run.sp]
    set log  [file join $folder run.log]
    if {![file exists $deck] || ![file exists $log]} {
        error "[file tail $folder] has no run.sp and run.log"
    }
    return [expr {[file mtime $log] - [file mtime $deck]}]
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
    variable root
    variable build
    variable inputs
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

    if {"ramp_core" in $cells} {
        puts ""
        puts "Wiring capacitance of the extracted core on the C_A branch (fF)"
        set capacitances [dict create {*}[concat {*}[net_capacitance $text ramp_core]]]
        foreach name [concat vx ca_l [branch_nodes]] {
            set value 0.0
            foreach {found farads} $capacitances {
                if {[string equal -nocase $found $name]} {
                    set value $farads
                }
            }
            puts [format "  %-8s %8.2f" $name [expr {$value * 1e15}]]
        }
        puts "  (MIM array probe, section 5: up to 100 fF on V_X and on the C_A plate moved no row,\
            200 fF on V_X raised the ripple to 0.64 mV at ss and -40 C)"
    }

    puts ""
    puts "Wall time of the amp runs, median of five inputs (s)"
    puts [format "  %-9s %9s %9s %7s" condition schematic extracted factor]
    set totals {0 0}
    foreach condition [condition_names] {
        set medians {}
        foreach side {design other} {
            set times [lmap vin $inputs {
                run_seconds [file join $root $build compare ${side}_amp ${condition}_$vin]
            }]
            lappend medians [lindex [lsort -real $times] 2]
            lset totals [expr {$side eq "other"}] \
                [expr {[lindex $totals [expr {$side eq "other"}]] + [tcl::mathop::+ {*}$times]}]
        }
        lassign $medians first second
        puts [format "  %-9s %9.1f %9.1f %7.2f" $condition $first $second \
                  [expr {double($second) / $first}]]
    }
    lassign $totals first second
    puts [format "  all twenty runs: %.0f s on the schematic, %.0f s extracted, factor %.2f" \
              $first $second [expr {double($second) / $first}]]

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
