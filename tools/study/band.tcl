# ---------------------------------------------------------------------------
# band.tcl  Stable band of the C_A branch resistance
# ---------------------------------------------------------------------------

# On-resistance of the C_A branch at 0.6 V, from its bootstrap and switch
proc ramp_study::branch_ron {} {
    variable root
    variable netlist
    variable build
    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]
    if {![regexp -line {^XSCA\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=(\S+)\s+l=(\S+)} \
              $text -> width length]} {
        error "no XSCA switch in $netlist"
    }
    set folders {}
    foreach {condition process vdd temp} $spicerun::conditions {
        set deck [spicerun::deck [file join $root benches study ca_switch.sp] \
            [spicerun::header $process $vdd $temp] \
            [list wsw $width lsw $length] [file join $root $netlist]]
        set folder [file join $root $build band ron_$condition]
        spicerun::prepare $folder $deck
        lappend folders $folder
    }
    spicerun::run_all $folders [spicerun::jobs]
    set ron [dict create]
    foreach {condition process vdd temp} $spicerun::conditions folder $folders {
        dict set ron $condition [dict get [spicerun::figures $folder ron_ohm] ron_ohm]
    }
    return $ron
}

proc ramp_study::band_study {{alternative ""} {only ""}} {
    variable inputs
    variable sweep
    variable ripple_limit
    variable band_factor

    set ron [branch_ron]
    set replacements [dict create]
    if {$alternative ne ""} {
        set known [alternatives]
        if {![dict exists $known $alternative]} {
            error "unknown alternative $alternative"
        }
        set replacements [dict get $known $alternative]
    }
    set replacement "RBR ca_l cabr {rbranch}\nSBR cabr VCM p2i VSS ramp_study_sw\n\
.model ramp_study_sw sw vt=0.5 vh=0.05 ron=1m roff=1e12"
    dict set replacements XSCA $replacement
    set net [variant band $replacements]
    set conditions {}
    foreach {condition process vdd temp} $spicerun::conditions {
        if {$only eq "" || $condition in $only} {
            lappend conditions $condition $process $vdd $temp
        }
    }
    if {[llength $conditions] == 0} {
        error "no condition of the band is one of $only"
    }

    set entries {}
    foreach resistance $sweep {
        foreach {condition process vdd temp} $conditions {
            foreach vin $inputs {
                lappend entries [list r${resistance}_${condition}_$vin $condition $vin \
                    [list rbranch $resistance] ""]
            }
        }
    }
    set results [amp_runs band $net $entries]

    puts "C_A branch resistor sweep: worst ripple_mv (err_mv) of five inputs"
    puts -nonewline [format "  %-8s" ohm]
    foreach {condition process vdd temp} $conditions {
        puts -nonewline [format " %18s" $condition]
    }
    puts ""
    set flags [dict create]
    foreach resistance $sweep {
        puts -nonewline [format "  %-8s" $resistance]
        foreach {condition process vdd temp} $conditions {
            set labels [lmap vin $inputs {string cat r${resistance}_${condition}_$vin}]
            set ripple [worst $results $labels ripple_mv]
            set err    [worst $results $labels err_mv]
            dict lappend flags $condition [expr {$ripple <= $ripple_limit}]
            puts -nonewline [format " %9.3f (%6.2f)" $ripple $err]
        }
        puts ""
    }

    puts ""
    puts "Band against the bootstrapped switch, factor $band_factor to both edges"
    puts [format "  %-8s %8s %8s %8s %8s %8s  %s" condition ron_ohm low high to_low to_high verdict]
    set holds 1
    foreach {condition process vdd temp} $conditions {
        set branch [dict get $ron $condition]
        set edges [band $sweep [dict get $flags $condition] $branch]
        if {[llength $edges] == 0} {
            puts [format "  %-8s %8.1f  no stable band holds the branch" $condition $branch]
            set holds 0
            continue
        }
        lassign $edges low high low_open high_open
        lassign [margins $edges $branch] to_low to_high
        set verdict [expr {[inside [list $to_low $to_high] $band_factor] ? "inside" : "outside"}]
        if {$verdict eq "outside"} {
            set holds 0
        }
        puts [format "  %-8s %8.1f %7s%s %7s%s %8.2f %8.2f  %s" $condition $branch \
            $low [expr {$low_open ? "-" : " "}] $high [expr {$high_open ? "+" : " "}] \
            $to_low $to_high $verdict]
    }
    puts "  (- and + mark an edge beyond the sweep)"
    return $holds
}
