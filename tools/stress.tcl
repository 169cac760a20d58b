# ---------------------------------------------------------------------------
# stress.tcl  Oxide and well voltages of the ramp bootstraps
# ---------------------------------------------------------------------------

namespace eval stress {
    # An oxide may hold more than VDD for one edge of the clocks and no
    # longer. A pair with the full supply across it sits at VDD to within
    # microvolts of solver error, so only what passes VDD by more than
    # 10 mV counts.
    variable edge   0.1e-9
    variable margin 0.01

    # Time by which a table's first or last sample may miss the ends of a
    # window, far below the 10 ps step of the benches
    variable slack  1e-15

    variable mos      {^sg13_(lv|hv)_(nmos|pmos)$}
    variable resistor {^(rppd|rhigh|rsil)$}
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Lines of a netlist as word lists, continuations joined, comments dropped
proc stress::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "a continuation line opens the netlist"
            }
            lset statements end [concat [lindex $statements end] [string range $line 1 end]]
            continue
        }
        lappend statements [regexp -all -inline {\S+} $line]
    }
    return $statements
}

# Pins and instance lines of one subcircuit
proc stress::subckt {text cell} {
    set inside 0
    foreach words [statements $text] {
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set pins [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set body {}
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [list $pins $body]
        }
        lappend body $words
    }
    error "the netlist has no .subckt $cell ... .ends"
}

# Nodes and model of an X instance line
proc stress::connection {words} {
    set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
    if {[llength $plain] < 2} {
        error "instance [lindex $words 0] names no nodes and model"
    }
    return [list [lrange $plain 0 end-1] [lindex $plain end]]
}

# Vector name of a node of the block, through the bench's instance of it
proc stress::block_vector {node pins bench_nodes} {
    set index [lsearch -exact -nocase $pins $node]
    if {$index >= 0} {
        return [string tolower [lindex $bench_nodes $index]]
    }
    return [string tolower "xdut.$node"]
}

# Nodes of the block's instance line in a bench, which must be xdut
proc stress::bench_nodes {text block} {
    foreach words [statements $text] {
        if {[string tolower [lindex $words 0]] eq "xdut"} {
            lassign [connection $words] nodes model
            if {$model ne $block} {
                error "xdut is a $model, not a $block"
            }
            return $nodes
        }
    }
    error "the bench has no xdut line"
}

# Statements of a block with the instances of its own subcircuits that
# hold a cell named in KEEP opened in place. An opened instance prefixes
# its inner nodes with its name, as ngspice names them, and its pins take
# the nodes of the instance line. Devices keep their own names, which
# must then stay unique.
proc stress::flatten {text body keep} {
    set defined [dict create]
    foreach words [statements $text] {
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            dict set defined [lindex $words 1] 1
        }
    }
    set flat {}
    foreach words $body {
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            lappend flat $words
            continue
        }
        lassign [connection $words] nodes model
        if {$model in $keep || ![dict exists $defined $model] || ![holds $text $model $keep]} {
            lappend flat $words
            continue
        }
        lassign [subckt $text $model] pins inner
        if {[llength $nodes] != [llength $pins]} {
            error "$name has [llength $nodes] nodes for the [llength $pins] pins of $model"
        }
        set map [dict create]
        foreach pin $pins node $nodes {
            dict set map [string tolower $pin] $node
        }
        foreach line [flatten $text $inner $keep] {
            set renamed [list [lindex $line 0]]
            set path [string tolower $name].[instance_path $line]
            foreach word [lrange $line 1 end] {
                if {[string match path=* $word]} {
                    continue
                }
                if {[string first = $word] >= 0 || $word eq [lindex [connection $line] 1]} {
                    lappend renamed $word
                } elseif {[dict exists $map [string tolower $word]]} {
                    lappend renamed [dict get $map [string tolower $word]]
                } else {
                    lappend renamed [string tolower $name].$word
                }
            }
            lappend flat [concat $renamed [list path=$path]]
        }
    }
    set names [lmap words $flat {string tolower [lindex $words 0]}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "an instance name repeats once the subcircuits of the block are opened"
    }
    return $flat
}

# Name of an instance in ngspice's vectors, with the instances around it
proc stress::instance_path {words} {
    set found [lsearch -inline [lrange $words 1 end] path=*]
    if {$found ne ""} {
        return [string range $found 5 end]
    }
    return [string tolower [lindex $words 0]]
}

# True where subcircuit CELL holds an instance of a cell named in KEEP, at
# any depth
proc stress::holds {text cell keep} {
    foreach words [lindex [subckt $text $cell] 1] {
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set model [lindex [connection $words] 1]
        if {$model in $keep} {
            return 1
        }
        if {$model ne $cell && [regexp -line "^\\.subckt\\s+$model\\s" $text]
                && [holds $text $model $keep]} {
            return 1
        }
    }
    return 0
}

# MOS devices that hold a boosted node: every device of each bootstrap
# instance, and each device of the block whose gate a bootstrap drives.
# Each entry is {label type {drain gate source bulk} role}, nodes as
# vectors. The role is "precharge" for a bootstrap's PMOS that joins its
# pin vdd to a floating n-well, found by its nodes so that an extracted
# netlist with other device names serves as well, and "" otherwise.
proc stress::devices {netlist bench {block ramp} {boot ramp_boot} {output g}} {
    variable mos
    variable resistor
    lassign [subckt $netlist $block] pins body
    set body [flatten $netlist $body $boot]
    lassign [subckt $netlist $boot] boot_pins boot_body
    if {[lsearch -exact -nocase $boot_pins $output] < 0} {
        error "$boot has no pin $output"
    }
    set outside [bench_nodes $bench $block]
    if {[llength $outside] != [llength $pins]} {
        error "xdut has [llength $outside] nodes for the [llength $pins] pins of $block"
    }

    set devices {}
    set boosted {}
    foreach words $body {
        lassign [connection $words] nodes model
        if {$model ne $boot} {
            continue
        }
        set instance [lindex $words 0]
        if {[llength $nodes] != [llength $boot_pins]} {
            error "$instance has [llength $nodes] nodes for the [llength $boot_pins] pins of $boot"
        }
        set map [dict create]
        foreach pin $boot_pins node $nodes {
            dict set map [string tolower $pin] $node
        }
        lappend boosted [string tolower [dict get $map [string tolower $output]]]
        foreach device $boot_body {
            lassign [connection $device] terminals model
            if {![regexp $mos $model -> - type]} {
                continue
            }
            set vectors [lmap node $terminals {
                if {[dict exists $map [string tolower $node]]} {
                    block_vector [dict get $map [string tolower $node]] $pins $outside
                } else {
                    string tolower "xdut.[instance_path $words].$node"
                }
            }]
            lassign [string tolower $terminals] drain - source bulk
            set role ""
            if {$type eq "pmos" && [lsearch -exact -nocase $boot_pins $bulk] < 0
                    && "vdd" in [list $drain $source]} {
                set role precharge
            }
            lappend devices [list $instance.[lindex $device 0] $type $vectors $role]
        }
    }
    if {[llength $boosted] == 0} {
        error "$block holds no instance of $boot"
    }

    # A kit resistor passes the boost on to its other end
    set grown 1
    while {$grown} {
        set grown 0
        foreach words $body {
            lassign [connection $words] terminals model
            if {![regexp $resistor $model]} {
                continue
            }
            lassign [string tolower [lrange $terminals 0 1]] first second
            foreach {from to} [list $first $second $second $first] {
                if {$from in $boosted && $to ni $boosted} {
                    lappend boosted $to
                    set grown 1
                }
            }
        }
    }

    foreach words $body {
        lassign [connection $words] terminals model
        if {![regexp $mos $model -> - type] || [string tolower [lindex $terminals 1]] ni $boosted} {
            continue
        }
        set vectors [lmap node $terminals {block_vector $node $pins $outside}]
        lappend devices [list [lindex $words 0] $type $vectors ""]
    }
    return $devices
}

# The devices of stress::devices, found in a netlist whose core cell is
# flat, as an extracted core is. Each device of SCHEMATIC is matched by its
# type and nodes to a MOS line of the flat core, whose nets keep the
# schematic's names with the instance path joined by underscores (x1/n
# becomes x1_n). Parallel fingers share their nodes, so the first stands
# for all. A device with no match fails.
proc stress::flat_devices {netlist schematic bench {block ramp} {core ramp_core} {boot ramp_boot} {output g}} {
    variable mos
    lassign [subckt $netlist $block] pins body
    set outside [bench_nodes $bench $block]
    set instance ""
    foreach words $body {
        lassign [connection $words] nodes model
        if {$model eq $core} {
            set instance [string tolower [lindex $words 0]]
            set ramp_nodes $nodes
        }
    }
    if {$instance eq ""} {
        error "$block holds no instance of $core"
    }
    lassign [subckt $netlist $core] core_pins core_body
    if {[llength $core_pins] != [llength $ramp_nodes]} {
        error "$instance has [llength $ramp_nodes] nodes for the [llength $core_pins] pins of $core"
    }
    set map [dict create]
    foreach pin $core_pins node $ramp_nodes {
        dict set map [string tolower $pin] [block_vector $node $pins $outside]
    }

    # flat lines as {type vectors line}
    set flat {}
    foreach words $core_body {
        lassign [connection $words] terminals model
        if {[string tolower $model] eq $boot} {
            error "$core of the netlist still holds an instance of $boot"
        }
        if {![regexp $mos $model -> - type]} {
            continue
        }
        set vectors [lmap node [string tolower $terminals] {
            expr {[dict exists $map $node] ? [dict get $map $node] : "xdut.$instance.$node"}
        }]
        lappend flat [list $type $vectors [lindex $words 0]]
    }

    set prefix xdut.$instance.
    set found {}
    foreach device [devices $schematic $bench $block $boot $output] {
        lassign $device label type vectors role
        set wanted [lmap vector $vectors {
            if {[string first $prefix $vector] == 0} {
                string cat $prefix [string map {. _} [string range $vector [string length $prefix] end]]
            } else {
                set vector
            }
        }]
        lassign $wanted drain gate source bulk
        set match ""
        foreach candidate $flat {
            lassign $candidate kind nodes
            lassign $nodes d g s b
            if {$kind eq $type && $g eq $gate && $b eq $bulk
                    && [lsort [list $d $s]] eq [lsort [list $drain $source]]} {
                set match $nodes
                break
            }
        }
        if {$match eq ""} {
            error "no device of the flat $core has the nodes of $label: $wanted"
        }
        lappend found [list $label $type $match $role]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

# A table written by ngspice's wrdata with wr_singlescale and wr_vecnames,
# as a dict node -> samples. Every line must hold a number per column.
proc stress::waveforms {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lmap name [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]] {
        regsub {^v\((.*)\)$} $name {\1}
    }]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path has no header of time and vectors"
    }
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }
    set columns [lrepeat [llength $names] {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: a line holds [llength $values] values for [llength $names] columns"
        }
        set index 0
        foreach value $values {
            if {![regexp $number $value]} {
                error "$path: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# ---------------------------------------------------------------------------
# Reductions
# ---------------------------------------------------------------------------

# Largest magnitude of a waveform, and its longest stay above the limit in
# either sense. Crossings are interpolated between samples, and the limit
# is a waveform too, so a supply that ramps is followed.
proc stress::excursion {times values limits} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count || [llength $limits] != $count} {
        error "excursion needs two or more samples of time, value and limit"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set l0 [lindex $limits 0]
    set largest [expr {abs($v0)}]
    set longest 0.0
    set over0 [expr {abs($v0) > $l0}]
    set start [expr {$over0 ? $t0 : ""}]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] l1 [lrange $limits 1 end] {
        if {$t1 <= $t0} {
            error "time does not increase at $t1"
        }
        set magnitude [expr {abs($v1)}]
        if {$magnitude > $largest} {
            set largest $magnitude
        }
        set over1 [expr {$magnitude > $l1}]
        if {$over0 || $over1} {
            set swing [expr {$v0 * $v1 < 0}]
            if {$over0 && (!$over1 || $swing)} {
                set end [crossing $t0 $t1 $v0 $v1 $l0 $l1 [expr {$v0 > 0 ? 1 : -1}]]
                set longest [expr {max($longest, $end - $start)}]
                set start ""
            }
            if {$over1 && (!$over0 || $swing)} {
                set start [crossing $t0 $t1 $v0 $v1 $l0 $l1 [expr {$v1 > 0 ? 1 : -1}]]
            }
        }
        set t0 $t1
        set v0 $v1
        set l0 $l1
        set over0 $over1
    }
    if {$start ne ""} {
        set longest [expr {max($longest, [lindex $times end] - $start)}]
    }
    return [list $largest $longest]
}

# Time at which a linear waveform meets sense times a linear limit
proc stress::crossing {t0 t1 v0 v1 l0 l1 sense} {
    set fraction [expr {($sense * $l0 - $v0) / double(($v1 - $v0) - $sense * ($l1 - $l0))}]
    return [expr {$t0 + ($t1 - $t0) * $fraction}]
}

# Samples of a table inside a time window. A table that does not span the
# window, as from a run that stopped early, fails.
proc stress::window {table from to} {
    variable slack
    set times [dict get $table time]
    if {[lindex $times 0] > $from + $slack || [lindex $times end] < $to - $slack} {
        error "the waveforms span [lindex $times 0] to [lindex $times end], not the window $from to $to"
    }
    set first [lsearch -real -sorted -bisect $times $from]
    set first [expr {max($first, 0)}]
    set last [lsearch -real -sorted -bisect $times $to]
    if {$last - $first < 1} {
        error "the window $from to $to holds fewer than two samples"
    }
    return [dict map {name samples} $table {lrange $samples $first $last}]
}

proc stress::difference {table first second} {
    foreach name [list $first $second] {
        if {![dict exists $table $name]} {
            error "the waveforms hold no $name"
        }
    }
    return [lmap a [dict get $table $first] b [dict get $table $second] {expr {$a - $b}}]
}

# Each device's largest gate-drain, gate-source and drain-source voltage,
# and the longest time any of them stays above the supply and its margin,
# as a dict
# label -> {gd gs ds longest}. For a PMOS whose n-well is not a supply of
# the block, fwd is the largest forward bias of its drain or source into
# the well.
proc stress::device_stress {table devices supply} {
    if {![dict exists $table $supply]} {
        error "the waveforms hold no $supply"
    }
    variable margin
    set times  [dict get $table time]
    set limits [lmap value [dict get $table $supply] {expr {$value + $margin}}]
    set result [dict create]
    foreach device $devices {
        lassign $device label type vectors role
        lassign $vectors drain gate source bulk
        if {$role eq "precharge"} {
            dict set result $label precharge 1
        }
        set longest 0.0
        foreach {name first second} [list gd $gate $drain gs $gate $source ds $drain $source] {
            lassign [excursion $times [difference $table $first $second] $limits] largest time
            dict set result $label $name $largest
            set longest [expr {max($longest, $time)}]
        }
        dict set result $label longest $longest
        if {$type eq "pmos" && [string match xdut.* $bulk]} {
            set forward -Inf
            set level ""
            foreach terminal [list $drain $source] {
                foreach value [difference $table $terminal $bulk] now [dict get $table $supply] {
                    if {$value > $forward} {
                        set forward $value
                        set level $now
                    }
                }
            }
            dict set result $label fwd $forward
            dict set result $label fwd_supply $level
        }
    }
    return $result
}

# Larger of each figure of two device_stress results, with the label of
# the run that gave the longest stay
proc stress::merge {total result run} {
    dict for {label figures} $result {
        dict for {name value} $figures {
            if {![dict exists $total $label $name] || $value > [dict get $total $label $name]} {
                dict set total $label $name $value
                if {$name eq "longest"} {
                    dict set total $label run $run
                }
            }
        }
        if {![dict exists $total $label run]} {
            dict set total $label run $run
        }
    }
    return $total
}

# Devices that hold more than the supply for longer than an edge
proc stress::over {total {limit ""}} {
    variable edge
    if {$limit eq ""} {
        set limit $edge
    }
    set labels {}
    dict for {label figures} $total {
        if {[dict get $figures longest] > $limit} {
            lappend labels $label
        }
    }
    return $labels
}
