# ---------------------------------------------------------------------------
# compare.tcl  amp, wake and off on two netlists
# ---------------------------------------------------------------------------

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
