# ---------------------------------------------------------------------------
# spicerun.tcl  Corner decks, parallel ngspice runs and printed figures
# ---------------------------------------------------------------------------

namespace eval spicerun {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Locked corners of the specification, and the slow and cold crossing
    # name     process  vdd    temp
    variable conditions {
        tt       tt       1.20   27
        ss       ss       1.08   85
        ff       ff       1.32  -40
        ss_cold  ss       1.08  -40
    }

    # Fast and hot crossing, where off-current peaks
    variable crossings {
        ff_hot   ff       1.32   85
    }
}

# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

proc spicerun::number {name text} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text] || abs(double($text)) >= "Inf"} {
        error "$name = $text is not a finite number"
    }
    return $text
}

# Values are returned as printed. A figure that is missing, garbled or
# printed twice is an error.
proc spicerun::parse {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        dict set found $name $value
    }

    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value for $name"
        }
        dict set values $name [number $name [dict get $found $name]]
    }
    return $values
}

# Every value printed under one name, for a deck that runs more than once.
# The count must be exact.
proc spicerun::series {text name count} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> found value]
                && $found eq $name} {
            lappend values [number $name $value]
        }
    }
    if {[llength $values] != $count} {
        error "$name is printed [llength $values] times, not $count"
    }
    return $values
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc spicerun::condition {name} {
    variable conditions
    variable crossings
    foreach {condition process vdd temp} [concat $conditions $crossings] {
        if {$condition eq $name} {
            return [list $process $vdd $temp]
        }
    }
    error "unknown condition $name"
}

# Model lines of a corner, as signoff writes them: slow devices with
# worst-case passives, fast devices with best-case passives.
proc spicerun::header {process vdd temp {seed ""}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    switch -- $process {
        tt      {set passive typ}
        ss      {set passive wcs}
        ff      {set passive bcs}
        default {error "unknown process $process"}
    }
    set mos mos_$process
    if {$seed ne ""} {
        append mos _mismatch
    }
    set lines [list \
        ".lib [file join $models cornerMOSlv.lib] $mos" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$passive" \
        ".lib [file join $models cornerCAP.lib] cap_$passive" \
        ".lib [file join $models cornerDIO.lib] dio_$process" \
        ".temp $temp" \
        ".param vdd = $vdd"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    return $lines
}

# A bench deck with its title line kept first, then the corner, the
# parameters and the netlist. A deck with its own .lib or .temp is refused.
proc spicerun::deck {bench header parameters netlist} {
    set lines [split [read_file $bench] \n]
    if {[lsearch -regexp $lines {^\s*\.(lib|temp)\y}] >= 0} {
        error "$bench carries its own .lib or .temp line"
    }
    set inserted $header
    dict for {name value} $parameters {
        lappend inserted ".param $name = $value"
    }
    lappend inserted ".include [file normalize $netlist]"
    return [join [linsert $lines 1 {*}$inserted] \n]
}

# Instance lines replaced by name. Each name must start exactly one line.
proc spicerun::substitute {text replacements} {
    set lines [split $text \n]
    dict for {instance replacement} $replacements {
        set found [lsearch -all -regexp $lines "^[string map {. \\.} $instance]\\s"]
        if {[llength $found] != 1} {
            error "instance $instance is on [llength $found] lines of the netlist"
        }
        lset lines [lindex $found 0] $replacement
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Writes one folder per run and its deck. Folders are emptied first.
proc spicerun::prepare {folder deck} {
    set ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $ngspice .spiceinit]]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $init
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel
}

# Runs ngspice in every folder, jobs at a time, one thread each. No run is
# cut short, and a failed run shows as missing figures in its log.
proc spicerun::run_all {folders jobs} {
    if {[llength $folders] == 0} {
        return
    }
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    set channel [open $list w]
    puts $channel [join [lmap folder $folders {file normalize $folder}] \n]
    close $channel
    set ::env(PDK) ihp-sg13g2
    catch {exec xargs -P $jobs -I @ sh -c {cd @ && ngspice -b run.sp > run.log 2>&1} < $list}
}

proc spicerun::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spicerun::log {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "$folder has no run.log"
    }
    return [read_file $log]
}

proc spicerun::figures {folder names} {
    if {[catch {parse [log $folder] $names} values]} {
        error "[file tail $folder]: $values"
    }
    return $values
}

proc spicerun::jobs {} {
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)]
            && $::env(JOBS) > 0} {
        return $::env(JOBS)
    }
    if {[catch {exec nproc} count]} {
        return 2
    }
    return $count
}
