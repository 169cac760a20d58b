# ---------------------------------------------------------------------------
# warmup.tcl  Two warm-up periods against five
# ---------------------------------------------------------------------------

# Two warm-up periods against five, at every condition and input
proc ramp_study::warmup_study {} {
    variable root
    variable netlist
    variable bench
    variable inputs
    set moves {
        at=149.95n               at=299.95n
        from=144.95n             from=294.95n
        to=149.95n               to=299.95n
        "from=100n to=150n"      "from=250n to=300n"
        ".tran 10p 150n 0 50p"   ".tran 10p 300n 0 50p"
    }
    set path [file join $root build study ramp warmup amp_five.sp]
    write_file $path [moved [file join $root $bench] $moves]
    set short {}
    set long {}
    foreach {condition process vdd temp} $spicerun::conditions {
        foreach vin $inputs {
            lappend short [list ${condition}_$vin $condition $vin {} ""]
            lappend long  [list ${condition}_$vin $condition $vin {} ""]
        }
    }
    set two  [amp_runs warmup_two  [file join $root $netlist] $short]
    set five [amp_runs warmup_five [file join $root $netlist] $long $path]
    puts "Two warm-up periods against five: err_mv, ripple_mv, iavg_ua"
    set largest [dict create err_mv 0 ripple_mv 0 iavg_ua 0]
    foreach label [dict keys $two] {
        set line [format "  %-14s" $label]
        foreach figure {err_mv ripple_mv iavg_ua} {
            set a [dict get $two $label $figure]
            set b [dict get $five $label $figure]
            append line [format " %10.4f %10.4f" $a $b]
            set difference [expr {abs($a - $b)}]
            if {$difference > [dict get $largest $figure]} {
                dict set largest $figure $difference
            }
        }
        puts $line
    }
    puts [format "  largest difference: err_mv %.4f, ripple_mv %.4f, iavg_ua %.3f" \
        [dict get $largest err_mv] [dict get $largest ripple_mv] [dict get $largest iavg_ua]]
}
