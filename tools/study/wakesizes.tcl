# ---------------------------------------------------------------------------
# wakesizes.tcl  P1 switch sizes against the wake at ss_cold
# ---------------------------------------------------------------------------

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
