# ---------------------------------------------------------------------------
# trips.tcl  Self-biased trip points of A1, A2T and A2B
# ---------------------------------------------------------------------------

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
