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
# Studies
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] study common.tcl]
source [file join [file dirname [file normalize [info script]]] study corners.tcl]
source [file join [file dirname [file normalize [info script]]] study band.tcl]
source [file join [file dirname [file normalize [info script]]] study mc.tcl]
source [file join [file dirname [file normalize [info script]]] study trips.tcl]
source [file join [file dirname [file normalize [info script]]] study offset.tcl]
source [file join [file dirname [file normalize [info script]]] study check.tcl]
source [file join [file dirname [file normalize [info script]]] study warmup.tcl]
source [file join [file dirname [file normalize [info script]]] study powerdown.tcl]
source [file join [file dirname [file normalize [info script]]] study hold.tcl]
source [file join [file dirname [file normalize [info script]]] study wakesizes.tcl]
source [file join [file dirname [file normalize [info script]]] study fast.tcl]
source [file join [file dirname [file normalize [info script]]] study variants.tcl]
source [file join [file dirname [file normalize [info script]]] study times.tcl]
source [file join [file dirname [file normalize [info script]]] study compare.tcl]
source [file join [file dirname [file normalize [info script]]] study stress.tcl]
source [file join [file dirname [file normalize [info script]]] study phase.tcl]
source [file join [file dirname [file normalize [info script]]] study extracted.tcl]
source [file join [file dirname [file normalize [info script]]] study alternatives.tcl]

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
                set cells {ramp_phase ramp_core}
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
