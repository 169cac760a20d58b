# ---------------------------------------------------------------------------
# stress.tcl  Stress study of the bootstrapped devices by condition
# ---------------------------------------------------------------------------

# Oxide and well voltages of every bootstrapped device, in steady
# operation (amp, one period), through a power-down entered from operation
# (wake) and after a power-up with EN low (powerup), at every condition
# and input
proc ramp_study::stress_study {{net ""}} {
    variable root
    variable netlist
    if {$net eq ""} {
        set net [file join $root $netlist]
    }
    return [stress_report [stress_runs $net]]
}

# Bench, window of the waveforms, and the end of the power-up ramp. Oxides
# are not judged on the ramp, where the supply is below any threshold.
proc ramp_study::stress_benches {} {
    variable root
    return [dict create \
        amp     [list [file join $root benches amp.sp]           100e-9 150e-9 ""] \
        wake    [list [file join $root benches wake.sp]          100e-9 400e-9 ""] \
        powerup [list [file join $root benches study powerup.sp] 0      400e-9 200e-9]]
}

# Runs each bench with a waveform dump of every node of the bootstrapped
# devices. Returns a dict bench -> {devices supply results folder}. By
# default every bench runs at every condition and input; a list of
# conditions, of inputs and of bench names narrows the runs.
proc ramp_study::stress_runs {net {simulate 1} {conditions ""} {vins ""} {only ""}} {
    variable root
    variable inputs
    variable build
    set text [spicerun::read_file $net]
    if {$conditions eq ""} {
        set conditions [condition_names]
    }
    if {$vins eq ""} {
        set vins $inputs
    }
    set entries [nominal_entries $conditions $vins]
    set benches [stress_benches]
    if {$only ne ""} {
        foreach name $only {
            if {![dict exists $benches $name]} {
                error "no stress bench $name"
            }
        }
        set benches [dict filter $benches script {name setting} {expr {$name in $only}}]
    }

    set runs [dict create]
    dict for {name setting} $benches {
        lassign $setting bench from to ramp
        set bench_text [spicerun::read_file $bench]
        set flat [flat_core $text]
        if {$flat} {
            set bench_text [regsub -all {xdut\.xcore\.(\w+)\.(\w+)} $bench_text {xdut.xcore.\1_\2}]
            set devices [stress::flat_devices $text \
                [spicerun::read_file [file join $root design ramp ramp.spice]] $bench_text]
        } else {
            set devices [stress::devices $text $bench_text]
        }
        set supply [stress::block_vector VDD [lindex [stress::subckt $text ramp] 0] \
            [stress::bench_nodes $bench_text ramp]]
        set vectors [lsort -unique [concat $supply {*}[lmap device $devices {lindex $device 2}]]]
        set dump "set wr_singlescale\nset wr_vecnames\nwrdata stress.txt [join [lmap vector $vectors {string cat v( $vector )}]]\n"
        set names err_mv

        # Second reading of one device's gate-drain voltage, by ngspice
        set check [lsearch -inline -index 0 $devices XSO]
        if {$name eq "amp" && $check ne ""} {
            lassign [lindex $check 2] drain gate
            append dump "let stress_gd = abs(v($gate) - v($drain))\n"
            append dump "meas tran stress_gd_max max stress_gd from=$from to=$to\n"
            append dump "let check_gd_v = stress_gd_max\nprint check_gd_v\n"
            set names {err_mv check_gd_v}
        }

        if {$name eq "powerup"} {
            lappend names fwd_v {*}[power_down_levels]
        }

        set folder [file join $root $build stress $name]
        if {$simulate} {
            set at [string last ".endc" $bench_text]
            if {$at < 0} {
                error "[file tail $bench] has no .endc"
            }
            write_file $folder.sp [string replace $bench_text $at $at+4 "$dump.endc"]
            set results [amp_runs stress/$name $net $entries $folder.sp $names]
        } else {
            set results [dict create]
            foreach entry $entries {
                set label [lindex $entry 0]
                dict set results $label [spicerun::figures [file join $folder $label] $names]
            }
        }
        dict set runs $name [list $devices $supply $results $folder]
    }
    return $runs
}

# True where the netlist's core is flat, as an extracted core is: it holds
# no bootstrap instance, and its nested nets are named x1_n
proc ramp_study::flat_core {text} {
    if {![regexp -line {^\.subckt\s+ramp_core\s} $text]} {
        return 0
    }
    return [expr {![stress::holds $text ramp_core ramp_boot]}]
}

# Levels that benches/study/powerup.sp reads before EN rises
proc ramp_study::power_down_levels {} {
    return {level_vx_mv level_vout_mv level_ca_mv level_a1in_v level_va_v level_a2_v
        level_vbp_v level_vbn_v level_plate_v level_gate_v}
}

# Whether a second reading {study second difference label} agrees with
# the study's figure to within stress_agreement. The two read the same
# samples, so they differ by solver digits; a wrong node, window or sense
# differs by tenths of a volt.
proc ramp_study::agrees {reading} {
    variable stress_agreement
    set difference [lindex $reading 2]
    if {![string is double -strict $difference] || $difference > $stress_agreement} {
        puts "  the two readings disagree by more than $stress_agreement V"
        return 0
    }
    return 1
}

# Prints the worst of every device per condition and returns whether no
# oxide held more than VDD for longer than an edge and every second
# reading agreed
proc ramp_study::stress_report {runs} {
    set totals [dict create]
    set benches [dict create]
    set checks [dict create]
    set plates [dict create]
    set wells [dict create]
    set errors [dict create]
    dict for {name run} $runs {
        lassign $run devices supply results folder
        lassign [dict get [stress_benches] $name] bench from to ramp
        dict for {label figures} $results {
            if {![regexp {^(.*)_[-+]?[0-9.]+$} $label -> condition]} {
                error "run $label names no condition and input"
            }
            dict set errors $condition $name $label [dict get $figures err_mv]
            set table [stress::waveforms [file join $folder $label stress.txt]]
            set precharge -Inf
            set windows [list $name [list $from $to]]
            if {$ramp ne ""} {
                set windows [list ${name}_ramp [list $from $ramp] $name [list $ramp $to]]
            }
            foreach {part span} $windows {
                set result [stress::device_stress [stress::window $table {*}$span] $devices $supply]
                if {[dict exists $figures check_gd_v]} {
                    set second [dict get $figures check_gd_v]
                    set difference [expr {abs([dict get $result XSO gd] - $second)}]
                    if {![dict exists $checks $condition] || $difference > [lindex [dict get $checks $condition] 2]} {
                        dict set checks $condition [list [dict get $result XSO gd] $second $difference $label]
                    }
                }
                if {$part eq $name} {
                    dict set totals $condition [stress::merge \
                        [expr {[dict exists $totals $condition] ? [dict get $totals $condition] : {}}] \
                        $result "$name $label"]
                    dict set benches $condition $name [stress::merge \
                        [expr {[dict exists $benches $condition $name] ? [dict get $benches $condition $name] : {}}] \
                        [dict filter $result script {candidate candidate_figures} {expr {[string first . $candidate] < 0}}] $label]
                }
                dict for {device device_figures} $result {
                    if {[dict exists $device_figures fwd]} {
                        set value [dict get $device_figures fwd]
                        if {![dict exists $wells $condition $part $device]
                                || $value > [lindex [dict get $wells $condition $part $device] 0]} {
                            dict set wells $condition $part $device \
                                [list $value [dict get $device_figures fwd_supply]]
                        }
                        if {[dict exists $device_figures precharge]} {
                            set precharge [expr {max($precharge, $value)}]
                        }
                    }
                }
            }

            # Second reading of VDD - t, by the bench's own meas
            if {[dict exists $figures fwd_v]} {
                set second [dict get $figures fwd_v]
                set difference [expr {abs($precharge - $second)}]
                if {![dict exists $plates $condition] || $difference > [lindex [dict get $plates $condition] 2]} {
                    dict set plates $condition [list $precharge $second $difference $label]
                }
            }
        }
    }

    if {[dict size $totals] == 0} {
        error "no stress runs to report"
    }
    set failed 0
    dict for {condition total} $totals {
        puts "$condition: largest |Vgd|, |Vgs|, |Vds| in V and longest time over VDD + [expr {$stress::margin * 1000}] mV in ns"
        dict for {label figures} $total {
            puts [format "  %-12s %6.3f %6.3f %6.3f %7.3f  %s" $label [dict get $figures gd] \
                [dict get $figures gs] [dict get $figures ds] \
                [expr {[dict get $figures longest] * 1e9}] [dict get $figures run]]
        }
        set over [stress::over $total]
        puts "  over for longer than [expr {$stress::edge * 1e9}] ns: [expr {[llength $over] ? [join $over {, }] : {none}}]"
        puts "$condition: the boosted switches by bench, largest |Vgd| and |Vgs| in V and time over in ns"
        dict for {name switches} [dict get $benches $condition] {
            set line [format "  %-12s" $name]
            dict for {label figures} $switches {
                append line [format " %s %.3f %.3f %.3f" $label [dict get $figures gd] \
                    [dict get $figures gs] [expr {[dict get $figures longest] * 1e9}]]
            }
            puts $line
        }
        if {[llength $over]} {
            set failed 1
        }
        puts "$condition: largest forward bias of a floating n-well in V, and VDD then"
        if {![dict exists $wells $condition]} {
            puts "  none, no PMOS of a bootstrap sits in a well of its own"
            dict set wells $condition {}
        }
        dict for {part devices} [dict get $wells $condition] {
            set line [format "  %-12s" $part]
            dict for {device value} $devices {
                append line [format " %s %.3f (%.2f)" $device {*}$value]
            }
            puts $line
        }
        if {[dict exists $checks $condition]} {
            puts [format "%s: XSO's largest |Vgd| in amp, here %.4f V and by ngspice's meas %.4f V, differing by at most %.4f V (%s)" \
                $condition {*}[dict get $checks $condition]]
            if {![agrees [dict get $checks $condition]]} {
                set failed 1
            }
        } else {
            puts "$condition: no second reading, the netlist has no bootstrapped XSO"
        }
        if {[dict exists $plates $condition]} {
            puts [format "%s: VDD - t in powerup, here %.4f V and by the bench's meas %.4f V, differing by at most %.4f V (%s)" \
                $condition {*}[dict get $plates $condition]]
            if {![agrees [dict get $plates $condition]]} {
                set failed 1
            }
        }
        if {[dict exists $runs powerup]} {
            puts "$condition: levels after a power-up with EN low, least and greatest of five inputs"
            set results [lindex [dict get $runs powerup] 2]
            set line ""
            foreach level [power_down_levels] {
                set values [lmap label [dict keys $results] {
                    if {![string match ${condition}_* $label]
                            || ![regexp "^${condition}_\[-+\]?\[0-9.\]+\$" $label]} continue
                    dict get $results $label $level
                }]
                append line [format " %s %.3f %.3f" [string range $level 6 end] \
                    [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            }
            puts " $line"
        }
        puts "$condition: err_mv, worst of five inputs"
        dict for {name values} [dict get $errors $condition] {
            puts [format "  %-12s %.3f" $name [tcl::mathfunc::max {*}[dict values $values]]]
        }
    }
    return [expr {!$failed}]
}
