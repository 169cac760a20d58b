# ---------------------------------------------------------------------------
# mc.tcl  Worst figures over mismatch samples
# ---------------------------------------------------------------------------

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
