# ---------------------------------------------------------------------------
# band.tcl  Stable band of the C_A branch resistance
# ---------------------------------------------------------------------------

# On-resistance of the C_A branch at 0.6 V, measured inside the core of
# the study's netlist, so an extracted core brings its own wiring
proc ramp_study::branch_ron {} {
    variable root
    variable netlist
    variable build
    set folders {}
    foreach {condition process vdd temp} $spicerun::conditions {
        set deck [spicerun::deck [file join $root benches study ca_branch.sp] \
            [spicerun::header $process $vdd $temp] {} [file join $root $netlist]]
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

# The bootstraps of the schematic's core as {instance output} pairs,
# the output being the net that each drives
proc ramp_study::bootstraps {} {
    variable root
    set schematic [spicerun::read_file [file join $root design ramp ramp.spice]]
    set output [lsearch -exact [lindex [stress::subckt $schematic ramp_boot] 0] g]
    set pairs {}
    foreach words [lindex [stress::subckt $schematic ramp_core] 1] {
        lassign [stress::connection $words] nodes model
        if {$model eq "ramp_boot"} {
            lappend pairs [list [lindex $words 0] [lindex $nodes $output]]
        }
    }
    if {$output < 0 || [llength $pairs] == 0} {
        error "the schematic's core holds no bootstrap"
    }
    return $pairs
}

# Nets that a bootstrap of the schematic's core drives
proc ramp_study::boosted_nets {} {
    return [lmap pair [bootstraps] {lindex $pair 1}]
}

# The boosted gate of the C_A plate switch and the boosted plate of its
# bootstrap, as a flat core names them
proc ramp_study::branch_nodes {} {
    variable root
    set schematic [spicerun::read_file [file join $root design ramp ramp.spice]]
    set gates {}
    foreach words [lindex [stress::subckt $schematic ramp_core] 1] {
        lassign [stress::connection $words] nodes model
        if {[regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]
                && [lsort [string tolower [lreplace [lrange $nodes 0 2] 1 1]]] eq {ca_l vcm}} {
            lappend gates [lindex $nodes 1]
        }
    }
    foreach pair [bootstraps] {
        lassign $pair instance output
        if {$output in $gates} {
            return [list $output [string tolower $instance]_t]
        }
    }
    error "no bootstrap of the schematic's core drives a switch from ca_l to VCM"
}

# TEXT with the C_A plate switch of its core replaced by REPLACEMENT. The
# switch is every MOS line whose channel joins ca_l and VCM and whose gate
# a bootstrap drives, so the fingers of an extracted switch are found too.
proc ramp_study::replace_branch {text replacement} {
    set boosted [string tolower [boosted_nets]]
    lassign [subckt_span $text ramp_core] first last
    set body [regsub -all {\n\+} [string range $text $first $last] " "]
    set kept {}
    set found 0
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [llength $words] > 5
                && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
            lassign [string tolower [lrange $words 1 3]] drain gate source
            if {$gate in $boosted && [lsort [list $drain $source]] eq {ca_l vcm}} {
                incr found
                continue
            }
        }
        lappend kept $line
    }
    if {$found == 0} {
        error "the core has no switch from ca_l to VCM driven by a bootstrap"
    }
    set at [lsearch -regexp $kept {^\.ends}]
    set kept [linsert $kept $at $replacement]
    return [string replace $text $first $last [join $kept \n]]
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
    set replacement "RBR ca_l cabr {rbranch}\nSBR cabr VCM p2i VSS ramp_study_sw"
    set net [variant band $replacements]
    write_file $net "[replace_branch [spicerun::read_file $net] $replacement]\n\
.model ramp_study_sw sw vt=0.5 vh=0.05 ron=1m roff=1e12"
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
