# ---------------------------------------------------------------------------
# corners.tcl  Rows 1, 2 and 4 at each condition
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
