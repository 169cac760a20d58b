# ---------------------------------------------------------------------------
# variants.tcl  Sizing alternatives at the four conditions
# ---------------------------------------------------------------------------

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
