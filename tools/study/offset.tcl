# ---------------------------------------------------------------------------
# offset.tcl  Offset capacitor scan and window
# ---------------------------------------------------------------------------

# Offset capacitor constructions: each a list of unit sides in series,
# in um. The design's is read from the netlist, a chain of equal units.
proc ramp_study::offset_study {sigma} {
    variable root
    variable netlist
    variable inputs
    variable err_limit
    variable ripple_limit
    set text [ramp_body [spicerun::read_file [file join $root $netlist]]]
    set c2 [capacitance $text XC2]
    set chain {}
    foreach {line width} [regexp -all -line -inline {^XOST\d+\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u.*$} $text] {
        lappend chain $width
    }
    if {[llength $chain] == 0} {
        error "no XOST line in $netlist"
    }
    if {[llength [lsort -unique $chain]] != 1} {
        error "the units of the offset chain differ: $chain"
    }
    set unit [lindex $chain 0]
    set count [llength $chain]
    set design chain$count
    lassign [cap_constants] area perimeter

    # label  sides  sense. A reversed construction swaps the phases of the
    # offset switches, so A2T's input steps up and A2B's down.
    set constructions [list reversed $chain -1 none {} 1]
    foreach length [lsort -integer -decreasing -unique [list 8 $count 4 3 2 1]] {
        lappend constructions chain$length [lrepeat $length $unit] 1
    }

    set rows {}
    foreach {label sides sense} $constructions {
        set replacements [dict create]
        foreach {side plate} {T t B b} {
            set lines {}
            set previous a2$plate
            set index 0
            foreach width $sides {
                incr index
                set next [expr {$index == [llength $sides] ? "os$plate" : "os${plate}m$index"}]
                lappend lines "XOS$side$index $previous $next cap_cmim w=${width}u l=${width}u"
                set previous $next
            }
            dict set replacements XOS${side}1 [join $lines \n]
            for {set index 2} {$index <= $count} {incr index} {
                dict set replacements XOS$side$index ""
            }
        }
        if {$sense < 0} {
            foreach instance {XOTN XOTM XOTP XOBN XOBM XOBP} {
                if {![regexp -line "^$instance\\s.*\$" $text line]} {
                    error "no $instance in $netlist"
                }
                dict set replacements $instance [string map {p2i p2b p2b p2i} $line]
            }
        }
        set cos 0.0
        if {[llength $sides] > 0} {
            set inverse 0.0
            foreach width $sides {
                set inverse [expr {$inverse + 1.0 / ($area * $width * $width + $perimeter * 4 * $width)}]
            }
            set cos [expr {1.0 / $inverse}]
        }
        set vos [expr {$sense * 600.0 * $cos / ($cos + $c2)}]
        set net [variant offset_$label $replacements]
        set result [corners offset_$label $net]
        set meets 1
        foreach row $result {
            if {[lindex $row 1] > $err_limit || [lindex $row 2] > $ripple_limit} {
                set meets 0
            }
        }
        lappend rows [list $label $cos $vos $meets $result]
    }

    puts "Offset capacitor scan: worst err_mv and ripple_mv of five inputs"
    puts [format "  %-8s %8s %8s  %s" label cos_fF vos_mV "tt / ss / ff / ss_cold (err, ripple)  rows 1 and 2"]
    set met {}
    foreach row $rows {
        lassign $row label cos vos meets result
        set cells [join [lmap entry $result {format "%.2f %.3f" [lindex $entry 1] [lindex $entry 2]}] " / "]
        puts [format "  %-8s %8.3f %8.2f  %s  %s" $label [expr {$cos * 1e15}] $vos $cells \
            [expr {$meets ? "met" : "missed"}]]
        if {$meets} {
            lappend met $vos
        }
    }
    set design [lindex [lsearch -index 0 -inline $rows $design] 2]
    if {[llength $met] == 0} {
        puts "  no construction meets rows 1 and 2 at every condition"
        return 0
    }
    set lowest  [tcl::mathfunc::min {*}$met]
    set highest [tcl::mathfunc::max {*}$met]
    lassign [window $design $sigma $lowest $highest] lower upper holds
    puts [format "  V_OS %.2f mV, 3 sigma %.2f mV: window %.2f to %.2f mV against the\
        scanned %.2f to %.2f mV, %s" $design [expr {3 * $sigma}] $lower $upper $lowest $highest \
        [expr {$holds ? "open" : "shut"}]]
    return $holds
}
