# ---------------------------------------------------------------------------
# times.tcl  Wall time of each run of a spec folder
# ---------------------------------------------------------------------------

# Wall time of each run of a signoff spec folder, from the times its deck
# and its log were last written. Runs are grouped by the part of their
# name before _vin, and samples count with their group. A bench without
# inputs names its runs by the corner alone.
proc ramp_study::run_times {folder} {
    set runs [lsort [glob -nocomplain -type d [file join $folder *]]]
    if {[llength $runs] == 0} {
        error "$folder holds no runs"
    }
    set groups [dict create]
    foreach run $runs {
        set deck [file join $run run.sp]
        set log  [file join $run run.log]
        if {![file exists $deck] || ![file exists $log]} {
            error "[file tail $run] has no run.sp and run.log"
        }
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        set name [file tail $run]
        if {[regexp {^(tt|ss|ff)(_temp_-?[0-9.]+)?$} $name]} {
            set group $name
        } elseif {![regexp {^(.*?)_vin_} $name -> group]} {
            error "$name is not named CONDITION_vin_VALUE"
        }
        dict lappend groups $group [list $seconds [file tail $run]]
    }
    return $groups
}

proc ramp_study::times_study {folder} {
    set groups [run_times $folder]
    puts "Wall time of each run of $folder, from deck and log times, in s"
    puts [format "  %-14s %5s %7s %7s %7s  %s" group runs least median most slowest]
    set slowest {0 ""}
    dict for {group runs} $groups {
        set sorted [lsort -integer -index 0 $runs]
        set median [lindex $sorted [expr {[llength $sorted] / 2}] 0]
        puts [format "  %-14s %5d %7d %7d %7d  %s" $group [llength $sorted] \
            [lindex $sorted 0 0] $median [lindex $sorted end 0] [lindex $sorted end 1]]
        if {[lindex $sorted end 0] > [lindex $slowest 0]} {
            set slowest [lindex $sorted end]
        }
    }
    puts "  slowest run: [lindex $slowest 1], [lindex $slowest 0] s"
}
