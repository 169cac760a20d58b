#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweep.tcl  Cell scripts and schematics of the size sweep
# ---------------------------------------------------------------------------

# tclsh tools/sweep.tcl names          the cells of signoff/sweep.toml
# tclsh tools/sweep.tcl source NAME    writes build/sweep/NAME.tcl and .spice

namespace eval sweep {
    variable config signoff/sweep.toml
    variable folder build/sweep
}

# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

# The quoted names of the cells array of a configuration's text.
proc sweep::names {text} {
    if {![regexp {(?w)^cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "no cells array"
    }
    set names [regexp -all -inline {"[^"]*"} $body]
    if {[llength $names] == 0} {
        error "the cells array is empty"
    }
    return [lmap name $names {string trim $name \"}]
}

# A size written with p for the point, as um.
proc sweep::size {name text} {
    if {![regexp {^[0-9]+(p[0-9]+)?$} $text]} {
        error "$name: size \"$text\" is not a number with p for the point"
    }
    return [string map {p .} $text]
}

# A whole number of at least 1, written without a leading zero.
proc sweep::count {name what text} {
    if {![regexp {^[1-9][0-9]*$} $text]} {
        error "$name: $what \"$text\" is not a whole number of at least 1"
    }
    return $text
}

# A capacitor array name cap_uVALUE_wSIDE_GROUPS with _rROWS, _c and _d
# after it, as a dict. The side is taken as written and is not worked out
# from the value, so LVS compares the library's unit with the name's.
proc sweep::capacitor {name} {
    if {![regexp {^cap_u([^_]*)_w([^_]*)_([^_]*)((?:_[^_]*)*)$} $name -> value side text flags]} {
        error "$name: not cap_uVALUE_wSIDE_GROUPS followed by _rROWS, _c or _d"
    }
    if {![regexp {^([0-9]+(?:p[0-9]+)?)([fp])$} $value -> mantissa factor]} {
        error "$name: unit value \"$value\" is not a number with p for the point\
               followed by f or p"
    }

    # groups
    if {![regexp {^(?:[a-z]+[0-9]+)+$} $text]} {
        error "$name: groups \"$text\" are not lower-case names each followed by its count"
    }
    set groups {}
    foreach {-> group number} [regexp -all -inline {([a-z]+)([0-9]+)} $text] {
        set pin [string toupper $group]
        if {$group in {bottom dummy}} {
            error "$name: group $group is taken by the pin of the bottom plates or of the dummy ring"
        }
        if {[dict exists $groups $pin]} {
            error "$name: group $group is given twice"
        }
        dict set groups $pin [count $name "count of group $group" $number]
    }

    # flags
    foreach flag [lrange [split $flags _] 1 end] {
        if {![regexp {^(r[0-9]+|c|d)$} $flag]} {
            error "$name: unknown flag \"$flag\", a capacitor array takes _rROWS, _c and _d"
        }
    }
    if {![regexp {^(?:_r([0-9]+))?(_c)?(_d)?$} $flags -> rows centroid ring]} {
        error "$name: the flags must come at most once each, in the order _rROWS, _c, _d"
    }
    if {$rows ne ""} {
        set rows [count $name rows $rows]
    }
    return [dict create kind cap unit [size $name $mantissa]$factor side [size $name $side] \
                groups $groups rows $rows centroid [expr {$centroid ne ""}] \
                dummyring [expr {$ring ne ""}]]
}

# The primitive and sizes that a name gives, as a dict.
proc sweep::parse {name} {
    if {[string match cap_* $name]} {
        return [capacitor $name]
    }
    if {[regexp {^(nand2|nand3|nor2)_n([0-9p]+)_p([0-9p]+)_l([0-9p]+)$} $name -> gate wn wp l]} {
        return [dict create kind gate gate $gate wn [size $name $wn] wp [size $name $wp] \
                    l [size $name $l] nfn 1 nfp 1]
    }
    if {[regexp {^ginv_n([0-9p]+)_p([0-9p]+)_l([0-9p]+)_nfn([0-9]+)_nfp([0-9]+)$} $name \
             -> wn wp l nfn nfp]} {
        return [dict create kind gate gate inv wn [size $name $wn] wp [size $name $wp] \
                    l [size $name $l] nfn [count $name nfn $nfn] nfp [count $name nfp $nfp]]
    }
    if {[regexp {^inv_n([0-9p]+)_p([0-9p]+)_l([0-9p]+)_nf([0-9]+)$} $name -> wn wp l nf]} {
        set cell [dict create kind inv wn [size $name $wn] wp [size $name $wp]]
    } elseif {[regexp {^(tgate|nmos|pmos)_w([0-9p]+)_l([0-9p]+)_nf([0-9]+)$} $name -> kind w l nf]} {
        set cell [dict create kind $kind w [size $name $w]]
    } elseif {[regexp {^pair(n|p)_w([0-9p]+)_l([0-9p]+)_nf([0-9]+)_([ab]+)_d([0-9]+)$} $name \
                   -> type w l nf pattern dummies]} {
        set cell [dict create kind pair type [dict get {n nmos p pmos} $type] w [size $name $w] \
                      pattern [string toupper $pattern] dummies $dummies]
    } elseif {[regexp {^ring(p|n)_w([0-9p]+)_((?:nmos|pmos|tgate)_.*)$} $name -> tap width inner]} {
        return [dict merge [parse $inner] [dict create ring [dict get {p psub n nwell} $tap] \
                    ring_width [size $name $width] core $inner]]
    } else {
        error "$name: not inv_nWN_pWP_lL_nfN, KIND_wW_lL_nfN, pairT_wW_lL_nfN_PATTERN_dD,\
               ringT_wW_KIND_wW_lL_nfN, cap_uVALUE_wSIDE_GROUPS, GATE_nWN_pWP_lL\
               or ginv_nWN_pWP_lL_nfnN_nfpN"
    }
    if {$nf < 1} {
        error "$name: nf must be at least 1"
    }
    return [dict merge $cell [dict create l [size $name $l] nf $nf]]
}

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

# The Betra calls that draw the cell.
proc sweep::script {name} {
    set cell [parse $name]
    dict with cell {
        if {[info exists ring]} {
            return "[script $core]\nbetra::guardring -cell $core -tap $ring -width $ring_width -name $name"
        }
        ::switch -- $kind {
            inv {
                return "betra::inverter -wn $wn -wp $wp -l $l -nf $nf -name $name"
            }
            pair {
                return "betra::pair -type $type -w $w -l $l -nf $nf -pattern $pattern\
                        -dummies $dummies -name $name"
            }
            gate {
                set call "betra::gate -kind $gate -wn $wn -wp $wp -l $l"
                if {$gate eq "inv"} {
                    append call " -nfn $nfn -nfp $nfp"
                }
                return "$call -name $name"
            }
            cap {
                set call [list betra::caparray -unit $unit -groups $groups]
                if {$rows ne ""} {
                    lappend call -rows $rows
                }
                if {$centroid} {
                    lappend call -centroid
                }
                if {$dummyring} {
                    lappend call -dummyring
                }
                lappend call -name $name
                return $call
            }
        }
        return "betra::switch -kind $kind -w $w -l $l -nf $nf -name $name"
    }
}

# The schematic of the cell, with the port order of the primitive. A ring
# adds its net to the ports where the cell has no pin of that name.
proc sweep::schematic {name} {
    set cell [parse $name]
    set lines [list "* $name: generated by tools/sweep.tcl from its name"]
    dict with cell {
        if {$kind ni {cap gate}} {
            set sizes "l=${l}u ng=$nf m=1"
        }
        switch -- $kind {
            inv {
                set ports {in out vdd vss}
                lappend lines "XMN out in vss vss sg13_lv_nmos w=${wn}u $sizes" \
                    "XMP out in vdd vdd sg13_lv_pmos w=${wp}u $sizes"
            }
            tgate {
                set ports {a b ctl ctlb vdd vss}
                lappend lines "XMN a ctl b vss sg13_lv_nmos w=${w}u $sizes" \
                    "XMP a ctlb b vdd sg13_lv_pmos w=${w}u $sizes"
            }
            nmos {
                set ports {a b ctl vss}
                lappend lines "XMN a ctl b vss sg13_lv_nmos w=${w}u $sizes"
            }
            pmos {
                set ports {a b ctl vdd}
                lappend lines "XMP a ctl b vdd sg13_lv_pmos w=${w}u $sizes"
            }
            pair {
                set body [expr {$type eq "nmos" ? "vss" : "vdd"}]
                set ports [list ga gb da db s $body]
                set model sg13_lv_$type
                lappend lines "XMA da ga s $body $model w=${w}u $sizes" \
                    "XMB db gb s $body $model w=${w}u $sizes"
                if {$dummies > 0} {
                    set finger [expr {double($w) / $nf}]
                    lappend lines [format "XMD s %s s %s %s w=%gu l=%su ng=%d m=1" $body $body $model \
                                       [expr {$finger * 2 * $dummies}] $l [expr {2 * $dummies}]]
                }
            }
            gate {
                lassign [gate_lines $gate $wn $wp $l $nfn $nfp] ports devices
                lappend lines {*}$devices
            }
            cap {
                set ports [list {*}[dict keys $groups] bottom]
                if {$dummyring} {
                    lappend ports dummy
                    lappend lines "* The dummies have both plates on dummy, so they are shorted\
                                   and carry no device."
                }
                dict for {group number} $groups {
                    lappend lines "X$group $group bottom cap_cmim w=${side}u l=${side}u m=$number"
                }
            }
        }
        if {[info exists ring]} {
            set net [expr {$ring eq "psub" ? "vss" : "vdd"}]
            if {$net ni $ports} {
                lappend ports $net
            }
        }
    }
    set lines [linsert $lines 1 ".subckt $name [join $ports " "]"]
    lappend lines ".ends"
    return [join $lines "\n"]\n
}

# Ports and device lines of a gate. A NAND's NMOS and a NOR's PMOS are in
# series, input a nearest the output and the supply respectively, as
# betra::gate draws them.
proc sweep::gate_lines {gate wn wp l nfn nfp} {
    if {$gate eq "inv"} {
        return [list {in out vdd vss} [list \
            "XMN out in vss vss sg13_lv_nmos w=${wn}u l=${l}u ng=$nfn m=1" \
            "XMP out in vdd vdd sg13_lv_pmos w=${wp}u l=${l}u ng=$nfp m=1"]]
    }
    set inputs [lrange {a b c} 0 [expr {[string index $gate end] - 1}]]
    set count [llength $inputs]
    set lines {}
    set nand [string match nand* $gate]
    set series [expr {$nand ? "nmos" : "pmos"}]
    set parallel [expr {$nand ? "pmos" : "nmos"}]
    set width [dict create nmos $wn pmos $wp]
    set body [dict create nmos vss pmos vdd]
    set stack [expr {$nand ? "out" : "vdd"}]
    for {set index 0} {$index < $count} {incr index} {
        set input [lindex $inputs $index]
        set next [expr {$index == $count - 1 ? ($nand ? "vss" : "out") : "n[expr {$index + 1}]"}]
        lappend lines "XS$input $stack $input $next [dict get $body $series]\
                       sg13_lv_$series w=[dict get $width $series]u l=${l}u ng=1 m=1"
        set stack $next
    }
    foreach input $inputs {
        lappend lines "XP$input out $input [dict get $body $parallel] [dict get $body $parallel]\
                       sg13_lv_$parallel w=[dict get $width $parallel]u l=${l}u ng=1 m=1"
    }
    return [list [concat $inputs out vdd vss] $lines]
}

proc sweep::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc sweep::main {arguments} {
    variable config
    variable folder
    lassign $arguments command name
    set channel [open $config]
    set text [read $channel]
    close $channel
    set names [names $text]

    switch -- $command {
        names {
            puts [join $names " "]
        }
        source {
            if {$name ni $names} {
                error "$name is not a cell of $config"
            }
            write [file join $folder $name.tcl] "# Generated by tools/sweep.tcl\n[script $name]\n"
            write [file join $folder $name.spice] [schematic $name]
        }
        default {
            error "usage: tclsh tools/sweep.tcl names | source NAME"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $::argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
