#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# leakage.tcl  Off-current of lv MOS at corners and crossings
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spicerun.tcl]

namespace eval leakage {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable deck  benches/study/leakage.sp
    variable build build/study/leakage

    # name    process  vdd   temp
    variable conditions {
        tt_27     tt     1.20   27
        ss_85     ss     1.08   85
        ff_m40    ff     1.32  -40
        ff_85     ff     1.32   85
        ss_m40    ss     1.08  -40
        tt_85     tt     1.20   85
    }

    variable figures   {ioff_n_na_um ioff_p_na_um id_n_100mv_a id_n_200mv_a}
    variable width_um  10
    variable block_um  250
    variable limit_ua  1
    variable check_run tt_27
    variable tolerance 2
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

proc leakage::number {name text} {
    spicerun::number $name $text
}

proc leakage::parse {text names} {
    spicerun::parse $text $names
}

# ---------------------------------------------------------------------------
# Worst condition
# ---------------------------------------------------------------------------

# Rows map a run name to its figures. Ties keep the earlier run.
proc leakage::worst {rows figure} {
    if {[dict size $rows] == 0} {
        error "no runs to compare"
    }
    set worst ""
    dict for {name values} $rows {
        set value [dict get $values $figure]
        if {$worst eq "" || $value > $largest} {
            set worst   $name
            set largest $value
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Subthreshold cross-check
# ---------------------------------------------------------------------------

# Drain currents 100 mV apart give the slope, and one more step down
# extrapolates to Vgs = 0. Returns the current and the slope in mV/dec.
proc leakage::extrapolate {id_low id_high} {
    if {!($id_low > 0 && $id_high > $id_low)} {
        error "sweep currents $id_low A and $id_high A do not rise with the gate"
    }
    set slope_mv [expr {100.0 / log10(double($id_high) / $id_low)}]
    set id_zero  [expr {double($id_low) * $id_low / $id_high}]
    return [list $id_zero $slope_mv]
}

proc leakage::agree {first second factor} {
    if {!($first > 0 && $second > 0)} {
        return 0
    }
    set ratio [expr {max($first, $second) / double(min($first, $second))}]
    return [expr {$ratio <= $factor}]
}

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

proc leakage::run {name process vdd temp} {
    variable root
    variable deck
    variable build
    variable figures

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set ngspice   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models    [file join $ngspice models cornerMOSlv.lib]
    set spiceinit [file join $ngspice .spiceinit]
    foreach required [list $models $spiceinit [file join $root $deck]] {
        if {![file readable $required]} {
            error "$required is missing"
        }
    }

    set source [open [file join $root $deck]]
    set lines [split [read $source] \n]
    close $source
    if {[lsearch -regexp $lines {^\s*\.(lib|temp)\y}] >= 0} {
        error "$deck carries its own .lib or .temp line"
    }

    # Run folder
    set folder [file join $root $build $name]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit $folder

    # Corner lines go right after the title line
    set corner [list \
        ".lib $models mos_$process" \
        ".temp $temp" \
        ".param vdd = $vdd"]
    set output [open [file join $folder leakage.sp] w]
    puts $output [join [linsert $lines 1 {*}$corner] \n]
    close $output

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b leakage.sp >& ngspice.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message (see [file join $build $name ngspice.log])"
    }

    set log [open [file join $folder ngspice.log]]
    set text [read $log]
    close $log
    return [parse $text $figures]
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

proc leakage::main {} {
    variable conditions
    variable width_um
    variable block_um
    variable limit_ua
    variable check_run
    variable tolerance

    set format "%-8s %-8s %-6s %-7s %-14s %s"
    puts [format $format run process vdd_v temp_c ioff_n_na_um ioff_p_na_um]

    set rows   [dict create]
    set failed 0
    foreach {name process vdd temp} $conditions {
        if {[catch {run $name $process $vdd $temp} values]} {
            puts stderr "leakage: run $name: $values"
            set failed 1
            continue
        }
        dict set rows $name $values
        puts [format $format $name $process $vdd $temp \
            [dict get $values ioff_n_na_um] [dict get $values ioff_p_na_um]]
    }
    if {$failed} {
        exit 1
    }

    # Worst PMOS against row 5
    set worst    [worst $rows ioff_p_na_um]
    set per_um   [dict get $rows $worst ioff_p_na_um]
    set block_ua [expr {$per_um * $block_um / 1000.0}]
    set verdict  [expr {$block_ua > $limit_ua ? "over" : "within"}]
    puts ""
    puts [format "worst PMOS run %s: %s nA/um, %d um off PMOS draws %.3f uA,\
        %s the %g uA of row 5" $worst $per_um $block_um $block_ua $verdict $limit_ua]

    # Subthreshold cross-check
    if {![dict exists $rows $check_run]} {
        puts stderr "leakage: cross-check: run $check_run is not in the list"
        exit 1
    }
    set values [dict get $rows $check_run]
    if {[catch {extrapolate [dict get $values id_n_100mv_a] \
                            [dict get $values id_n_200mv_a]} fit]} {
        puts stderr "leakage: cross-check: $fit"
        exit 1
    }
    lassign $fit id_zero slope_mv
    set fitted   [expr {$id_zero / $width_um * 1e9}]
    set measured [dict get $values ioff_n_na_um]
    set ratio    [expr {$measured / $fitted}]
    puts [format "cross-check %s NMOS: measured %s nA/um, subthreshold fit\
        %.4e nA/um (%.1f mV/dec), ratio %.3f" \
        $check_run $measured $fitted $slope_mv $ratio]
    if {![agree $measured $fitted $tolerance]} {
        puts stderr "leakage: cross-check: run $check_run differs from the\
            fit by more than a factor of $tolerance"
        exit 1
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    leakage::main
}
