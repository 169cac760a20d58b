# ---------------------------------------------------------------------------
# phase.tcl  Phase order study with its hand check
# ---------------------------------------------------------------------------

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
