# ---------------------------------------------------------------------------
# powerdown.tcl  Short power-down against long, in wake and off
# ---------------------------------------------------------------------------

# Power-down of about 200 ns against 2 us, in wake and in off
proc ramp_study::powerdown_study {} {
    variable root
    variable netlist
    variable inputs
    set net [file join $root $netlist]
    set wake [file join $root benches wake.sp]
    set off  [file join $root benches off.sp]

    set path [file join $root build study ramp powerdown wake_long.sp]
    write_file $path [moved $wake {
        "324.95n 0 325.05n {vdd}"  "2124.95n 0 2125.05n {vdd}"
        at=399.95n                 at=2199.95n
        ".tran 10p 400n 0 50p"     ".tran 10p 2200n 0 50p"
    }]
    set entries [nominal_entries {tt ss ff ss_cold} $inputs]
    set short [amp_runs powerdown/wake_short $net $entries $wake err_mv]
    set long  [amp_runs powerdown/wake_long  $net $entries $path err_mv]
    puts "Wake after 197 ns and 1997 ns of power-down: err_mv"
    print_comparison [dict map {label figures} $short {dict get $figures err_mv}] \
        [dict map {label figures} $long {dict get $figures err_mv}] 4 mV

    set path [file join $root build study ramp powerdown off_long.sp]
    write_file $path [moved $off {
        "from=328n to=828n"        "from=2128n to=2628n"
        ".tran 10p 828n 0 0.2n"    ".tran 10p 2628n 0 0.2n"
    }]
    set conditions {tt ss ff ff_hot}
    set short [series_runs powerdown/off_short $off  $conditions $net ioff_ua 2]
    set long  [series_runs powerdown/off_long  $path $conditions $net ioff_ua 2]
    puts "Off-current over ten periods, 200 ns and 2000 ns after EN falls: ioff_ua"
    print_comparison [by_input $short ioff_ua] [by_input $long ioff_ua] 5 uA

    # The bench's 10 Gohm shunts draw from every node at VDD. A hundred
    # times larger shunts leave the operating point unsolved at ff, so the
    # comparison is made at tt and ff_hot.
    set path [file join $root build study ramp powerdown off_shunt.sp]
    write_file $path [moved $off {rshunt=1e10 rshunt=1e12}]
    set large [series_runs powerdown/off_shunt $path {tt ff_hot} $net ioff_ua 2]
    puts "Off-current with 10 Gohm and 1 Tohm shunts: ioff_ua"
    print_comparison [dict filter [by_input $short ioff_ua] key tt_* ff_hot_*] \
        [by_input $large ioff_ua] 5 uA
}
