# ---------------------------------------------------------------------------
# hold.tcl  Power-down held long, with and without holds
# ---------------------------------------------------------------------------

# Power-down held for long: the state of the bootstraps over ten periods
# at ff_hot, and the levels that a power-down settles to, with and without
# the static holds. Also the off bench's step limit against amp's.
proc ramp_study::hold_study {} {
    variable root
    variable netlist
    set net [file join $root $netlist]
    set off [file join $root benches off.sp]

    set path [file join $root build study ramp hold off_boot.sp]
    write_file $path [moved $off {
        "print ioff_ua"
        "print ioff_ua\nlet fwd = v(vdd) - min(min(v(xdut.xcore.xbca.t), v(xdut.xcore.xbx.t)), v(xdut.xcore.xbo.t))\nlet gates = max(max(v(xdut.xcore.gca), v(xdut.xcore.gx)), v(xdut.xcore.gos))\nmeas tran fwd_max max fwd from=328n to=828n\nmeas tran gate_max max gates from=328n to=828n\nlet fwd_v = fwd_max\nlet gate_v = gate_max\nprint fwd_v gate_v"
    }]
    set boot [dict get [series_runs hold/boot $path ff_hot $net {fwd_v gate_v} 2] ff_hot]
    puts [format "Bootstraps at ff_hot from 328 ns to 828 ns: VDD above the boosted plates by at most %.4f and %.4f V" \
        {*}[dict get $boot fwd_v]]
    puts [format "  their gates at most %.4f and %.4f V" {*}[dict get $boot gate_v]]

    # The bench's step limit of 0.2 ns against the 50 ps of amp
    set path [file join $root build study ramp hold off_fine.sp]
    write_file $path [moved $off {".tran 10p 828n 0 0.2n" ".tran 10p 828n 0 50p"}]
    set coarse [series_runs hold/step_bench $off  ff_hot $net ioff_ua 2]
    set fine   [series_runs hold/step_fine  $path ff_hot $net ioff_ua 2]
    puts "ioff_ua at ff_hot with steps under 0.2 ns and under 50 ps"
    print_comparison [by_input $coarse ioff_ua] [by_input $fine ioff_ua] 5 uA

    set without [variant hold/without {XPXN {} XPXP {} XPON {} XPOP {} XPCN {} XPCP {}}]
    set names {vx_mv vout_mv ca_mv gate_v}
    set entries [nominal_entries {ff_hot ss_cold tt} {-0.25 0.25}]
    set bench [file join $root benches study hold.sp]
    set with [amp_runs hold/with $net $entries $bench $names]
    set bare [amp_runs hold/without $without $entries $bench $names]
    puts "Operating point with EN, P1 and P2 low, mV from VCM and the V_X reset's gate in V"
    puts [format "  %-14s %30s %30s" "" "with the static holds" "without"]
    foreach label [dict keys $with] {
        set line [format "  %-14s" $label]
        foreach result [list $with $bare] {
            foreach name $names {
                append line [format " %7.3f" [dict get $result $label $name]]
            }
        }
        puts $line
    }
}
