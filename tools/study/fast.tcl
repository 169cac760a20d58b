# ---------------------------------------------------------------------------
# fast.tcl  The 40 MS/s bench on faster variants
# ---------------------------------------------------------------------------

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
