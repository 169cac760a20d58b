# ---------------------------------------------------------------------------
# ramp_study.test  Runner and reductions of the ramp sizing studies
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools ramp_study.tcl]
set cases [file join $here cases study]

proc log_folder {name} {
    set folder [file join [tcltest::temporaryDirectory] log_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases ${name}_run.txt] [file join $folder run.log]
    return $folder
}

# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

tcltest::test study-figures-good {figures are read from a run's log} -body {
    spicerun::figures [log_folder good] {err_mv ripple_mv iavg_ua}
} -result {err_mv 1.145600e+00 ripple_mv 1.374000e-01 iavg_ua 1.087200e+02}

tcltest::test study-figures-garbled {a garbled figure fails and names the run} -body {
    spicerun::figures [log_folder garbled] {err_mv ripple_mv iavg_ua}
} -returnCodes error -result {log_garbled: err_mv = 1.1456x is not a finite number}

tcltest::test study-figures-failed {a run whose measures failed prints no figure, which fails} -body {
    spicerun::figures [log_folder failed] {err_mv ripple_mv iavg_ua}
} -returnCodes error -result {log_failed: no value for err_mv}

tcltest::test study-figures-no-log {a run that left no log fails} -body {
    set folder [file join [tcltest::temporaryDirectory] log_none]
    file delete -force $folder
    file mkdir $folder
    spicerun::figures $folder err_mv
} -returnCodes error -match glob -result {*log_none has no run.log}

tcltest::test study-parse-nan {a NaN fails} -body {
    spicerun::parse "err_mv = nan" err_mv
} -returnCodes error -result {err_mv = nan is not a finite number}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

tcltest::test study-header-nokit {an unknown process fails} -body {
    spicerun::header nokit 1.2 27
} -returnCodes error -result {unknown process nokit}

tcltest::test study-header-mismatch {a seed selects the mismatch section} -body {
    set lines [spicerun::header ss 1.08 -40 7]
    list [string match *mos_ss_mismatch [lindex $lines 0]] \
         [string match *res_wcs [lindex $lines 2]] [lindex $lines end]
} -result {1 1 {.option seed=7}}

tcltest::test study-deck-own-lib {a bench with its own models is refused} -body {
    spicerun::deck [file join $cases lib.sp] {} {} ramp.spice
} -returnCodes error -match glob -result {*lib.sp carries its own .lib or .temp line}

tcltest::test study-substitute-twice {an instance on two lines fails} -body {
    spicerun::substitute [spicerun::read_file [file join $cases two_switches.spice]] \
        {XSCA {RBR ca_l VCM 300}}
} -returnCodes error -result {instance XSCA is on 2 lines of the netlist}

tcltest::test study-substitute-missing {an instance on no line fails} -body {
    spicerun::substitute "XSIN a b c d sg13_lv_nmos" {XSCA {RBR ca_l VCM 300}}
} -returnCodes error -result {instance XSCA is on 0 lines of the netlist}

tcltest::test study-trip-deck-missing {a netlist without A2 gives no trip deck} -body {
    set saved $ramp_study::netlist
    set ramp_study::root /
    set ramp_study::netlist [file join $cases no_a2.spice]
    set failed [catch {ramp_study::trip_deck} message]
    set ramp_study::netlist $saved
    set ramp_study::root $spicerun::root
    list $failed [string match "no XA2TP in *" $message]
} -result {1 1}

tcltest::test study-trip-deck-nets {A1 is tied input to output on its own supply} -body {
    set lines [split [ramp_study::trip_deck] \n]
    lrange $lines 0 1
} -result {{XA1N t1 t1 a1ns VSS sg13_lv_nmos w=3u l=0.2u ng=2} {XA1P t1 t1 a1ps vdd1 sg13_lv_pmos w=12u l=0.2u ng=4}}

# ---------------------------------------------------------------------------
# Reductions
# ---------------------------------------------------------------------------

set results [dict create a {err_mv 3.0} b {err_mv 5.0}]

tcltest::test study-worst-ascending {the larger value wins, smaller first} -body {
    ramp_study::worst $results {a b} err_mv
} -result 5.0

tcltest::test study-worst-descending {the larger value wins, larger first} -body {
    ramp_study::worst $results {b a} err_mv
} -result 5.0

tcltest::test study-worst-none {no runs fail} -body {
    ramp_study::worst $results {} err_mv
} -returnCodes error -result {no runs to compare}

set sweep {100 150 200 300 450 600 900 1350 2000}

tcltest::test study-band-inner {a band with both edges inside the sweep} -body {
    ramp_study::band $sweep {0 0 1 1 1 1 1 0 0} 579
} -result {200 900 0 0}

tcltest::test study-band-open {a band that reaches both ends of the sweep} -body {
    ramp_study::band $sweep {1 1 1 1 1 1 1 1 1} 277
} -result {100 2000 1 1}

tcltest::test study-band-unstable {a branch between unstable samples has no band} -body {
    ramp_study::band $sweep {1 1 1 0 0 1 1 1 1} 372
} -result {}

tcltest::test study-band-neighbour {a branch with one unstable neighbour has no band} -body {
    ramp_study::band $sweep {1 1 1 1 1 0 0 0 0} 500
} -result {}

tcltest::test study-band-outside {a branch beyond the sweep fails} -body {
    ramp_study::band $sweep {1 1 1 1 1 1 1 1 1} 2500
} -returnCodes error -result {branch 2500 lies outside the sweep}

tcltest::test study-band-falling {samples that do not rise fail} -body {
    ramp_study::band {300 200 400} {1 1 1} 250
} -returnCodes error -result {samples must rise}

tcltest::test study-band-garbled {a garbled sample fails} -body {
    ramp_study::band {100 2o0 400} {1 1 1} 250
} -returnCodes error -result {sample 2o0 is not a positive resistance}

tcltest::test study-band-flags {a flag missing for one sample fails} -body {
    ramp_study::band {100 200 400} {1 1} 250
} -returnCodes error -result {a band needs at least two samples, each with a flag}

tcltest::test study-margins {factors are taken at the stable samples} -body {
    ramp_study::margins {200 900 0 0} 450
} -result {2.25 2.0}

tcltest::test study-margins-none {no band gives no margins} -body {
    ramp_study::margins {} 450
} -returnCodes error -result {no stable band holds the branch}

tcltest::test study-inside-at-limit {a factor of exactly 1.5 to both edges is inside} -body {
    ramp_study::inside [ramp_study::margins {200 900 0 0} 300] 1.5
} -result 1

tcltest::test study-inside-past-low {a branch just too near the lower edge is outside} -body {
    ramp_study::inside [ramp_study::margins {200 900 0 0} 299] 1.5
} -result 0

tcltest::test study-inside-past-high {a branch just too near the upper edge is outside} -body {
    ramp_study::inside [ramp_study::margins {200 900 0 0} 601] 1.5
} -result 0

tcltest::test study-window-open {a window with both ends inside the scan holds} -body {
    ramp_study::window 20 3 10 30
} -result {11.0 29.0 1}

tcltest::test study-window-past-low {V_OS - 3 sigma just under the lowest met offset shuts it} -body {
    lindex [ramp_study::window 20 3.34 10 30] 2
} -result 0

tcltest::test study-window-past-high {V_OS + 3 sigma just over the highest met offset shuts it} -body {
    lindex [ramp_study::window 20 3.34 0 30] 2
} -result 0

tcltest::test study-window-garbled {a garbled sigma fails} -body {
    ramp_study::window 20 3x 10 30
} -returnCodes error -result {sigma = 3x is not a non-negative number}

tcltest::test study-window-negative {a reversed offset may bound the scan from below} -body {
    ramp_study::window 12 5 -9 30
} -result {-3.0 27.0 1}

tcltest::test study-window-crossed {a scan whose ends cross fails} -body {
    ramp_study::window 12 5 25 -9
} -returnCodes error -result {the lowest offset met, 25, lies above the highest, -9}

tcltest::test study-deviation {the sample standard deviation} -body {
    format %.6f [ramp_study::standard_deviation {2 4 4 4 5 5 7 9}]
} -result 2.138090

tcltest::test study-deviation-one {one value has no spread} -body {
    ramp_study::standard_deviation {2}
} -returnCodes error -result {a spread needs at least two values}

tcltest::test study-capacitance-units {thirty 50 fF units} -body {
    set text "XCA ca_l vx cap_cmim w=5.72u l=5.72u m=30"
    format %.4f [expr {[ramp_study::capacitance $text XCA] * 1e12}]
} -result 1.4998

tcltest::test study-capacitance-missing {a capacitor missing from the netlist fails} -body {
    ramp_study::capacitance "XCB VOUT vx cap_cmim w=5.72u l=5.72u m=20" XCA
} -returnCodes error -result {no XCA line of a cap_cmim in the netlist}

tcltest::test study-capacitance-garbled {a garbled count fails} -body {
    ramp_study::capacitance "XC1 a1in vx cap_cmim w=5.72u l=5.72u m=6x" XC1
} -returnCodes error -result {XC1 has m = 6x}

tcltest::test study-ramp-body {an instance name of a cell inside is not taken for ramp's} -body {
    set text ".subckt ramp_boot on onb g vcm vdd vss\nXCB t b cap_cmim w=5.72u l=5.72u m=2\n.ends\n.subckt ramp VDD VSS\nXCB VOUT vx cap_cmim w=5.72u l=5.72u m=20\n.ends"
    format %.4f [expr {[ramp_study::capacitance [ramp_study::ramp_body $text] XCB] * 1e12}]
} -result 0.9999

tcltest::test study-ramp-body-missing {a netlist without ramp fails} -body {
    ramp_study::ramp_body ".subckt ramp_boot on onb g vcm vdd vss\n.ends"
} -returnCodes error -result {the netlist has no .subckt ramp ... .ends}

tcltest::test study-cap-constants {the kit's area and perimeter capacitance} -body {
    lassign [ramp_study::cap_constants] area perimeter
    format "%.3g %.3g" $area $perimeter
} -result {1.5e-15 4e-17}

# ---------------------------------------------------------------------------
# Run times
# ---------------------------------------------------------------------------

proc time_run {folder name seconds} {
    set run [file join $folder $name]
    file mkdir $run
    close [open [file join $run run.sp] w]
    close [open [file join $run run.log] w]
    file mtime [file join $run run.sp] 1000000
    file mtime [file join $run run.log] [expr {1000000 + $seconds}]
}

tcltest::test study-times-groups {runs are grouped by condition, samples with theirs} -body {
    set folder [file join [tcltest::temporaryDirectory] times_good]
    file delete -force $folder
    time_run $folder ff_vin_0.1 12
    time_run $folder ff_vin_-0.1 9
    time_run $folder tt_vin_0.1_sample_3 7
    set groups [ramp_study::run_times $folder]
    file delete -force $folder
    list [lsort [dict get $groups ff]] [dict get $groups tt]
} -result {{{12 ff_vin_0.1} {9 ff_vin_-0.1}} {{7 tt_vin_0.1_sample_3}}}

tcltest::test study-times-no-input {a run of a bench without inputs is grouped by its corner} -body {
    set folder [file join [tcltest::temporaryDirectory] times_off]
    file delete -force $folder
    time_run $folder ff_temp_85 40
    time_run $folder tt 30
    set groups [ramp_study::run_times $folder]
    file delete -force $folder
    list [dict get $groups ff_temp_85] [dict get $groups tt]
} -result {{{40 ff_temp_85}} {{30 tt}}}

tcltest::test study-times-empty {a folder without runs fails} -body {
    set folder [file join [tcltest::temporaryDirectory] times_empty]
    file delete -force $folder
    file mkdir $folder
    set failed [catch {ramp_study::run_times $folder} message]
    file delete -force $folder
    list $failed [string match "*times_empty holds no runs" $message]
} -result {1 1}

tcltest::test study-times-no-log {a run without its log fails} -body {
    set folder [file join [tcltest::temporaryDirectory] times_partial]
    file delete -force $folder
    time_run $folder tt_vin_0.1 7
    file delete [file join $folder tt_vin_0.1 run.log]
    set failed [catch {ramp_study::run_times $folder} message]
    file delete -force $folder
    list $failed $message
} -result {1 {tt_vin_0.1 has no run.sp and run.log}}

tcltest::test study-times-garbled-name {a run named without its input fails} -body {
    set folder [file join [tcltest::temporaryDirectory] times_named]
    file delete -force $folder
    time_run $folder tt_point 7
    set failed [catch {ramp_study::run_times $folder} message]
    file delete -force $folder
    list $failed $message
} -result {1 {tt_point is not named CONDITION_vin_VALUE}}

# ---------------------------------------------------------------------------
# Power-down study
# ---------------------------------------------------------------------------

tcltest::test study-series-two {both values of a deck that runs twice are read in order} -body {
    spicerun::series [spicerun::log [log_folder off]] ioff_ua 2
} -result {1.720722e-01 1.720009e-01}

tcltest::test study-series-one {a deck that printed one value of two fails} -body {
    spicerun::series "ioff_ua = 1.720722e-01\nicm = -1.5e-08" ioff_ua 2
} -returnCodes error -result {ioff_ua is printed 1 times, not 2}

tcltest::test study-series-none {a deck that printed nothing fails} -body {
    spicerun::series "" ioff_ua 2
} -returnCodes error -result {ioff_ua is printed 0 times, not 2}

tcltest::test study-series-garbled {a garbled value fails} -body {
    spicerun::series "ioff_ua = 0.17x\nioff_ua = 0.17" ioff_ua 2
} -returnCodes error -result {ioff_ua = 0.17x is not a finite number}

tcltest::test study-moved {every copy of a stamp is moved} -body {
    set path [file join [tcltest::temporaryDirectory] stamps.sp]
    ramp_study::write_file $path "meas a at=399.95n\nmeas b at=399.95n\n.tran 10p 400n 0 50p"
    set text [ramp_study::moved $path {at=399.95n at=2199.95n ".tran 10p 400n" ".tran 10p 2200n"}]
    file delete $path
    set text
} -result "meas a at=2199.95n\nmeas b at=2199.95n\n.tran 10p 2200n 0 50p\n"

tcltest::test study-moved-missing {a stamp missing from the deck fails} -body {
    set path [file join [tcltest::temporaryDirectory] stamps.sp]
    ramp_study::write_file $path "meas a at=399.95n"
    set failed [catch {ramp_study::moved $path {at=400n at=2200n}} message]
    file delete $path
    list $failed $message
} -result {1 {stamps.sp has no 'at=400n' for this study to move}}

tcltest::test study-largest-first {the largest difference is found when it comes first} -body {
    ramp_study::largest_difference {a 1.0 b 2.0} {a 1.5 b 2.1}
} -result {0.5 a}

tcltest::test study-largest-last {the largest difference is found when it comes last} -body {
    ramp_study::largest_difference {b 2.0 a 1.0} {b 2.1 a 1.5}
} -result {0.5 a}

tcltest::test study-largest-sign {a fall counts as much as a rise} -body {
    ramp_study::largest_difference {a 1.0 b 2.0} {a 1.2 b 1.7}
} -result {0.30000000000000004 b}

tcltest::test study-largest-empty {no runs fail} -body {
    ramp_study::largest_difference {} {}
} -returnCodes error -result {no runs to compare}

tcltest::test study-substitute-cell {a line is replaced in its own cell only} -body {
    set text ".subckt ramp_inv in out\nXMN out in vss vss nm l=0.13u\n.ends\n.subckt ramp_dly in out\nXMN out in vss vss nm l=0.5u\n.ends"
    ramp_study::substitute_cell $text ramp_dly {XMN {XMN out in vss vss nm l=0.25u}}
} -result ".subckt ramp_inv in out\nXMN out in vss vss nm l=0.13u\n.ends\n.subckt ramp_dly in out\nXMN out in vss vss nm l=0.25u\n.ends"

tcltest::test study-substitute-cell-first {a cell before another with the same instance keeps its span} -body {
    set text ".subckt ramp_dly in out\nXMN out in vss vss nm l=0.5u\n.ends\n.subckt ramp_inv in out\nXMN out in vss vss nm l=0.13u\n.ends"
    ramp_study::substitute_cell $text ramp_dly {XMN {XMN out in vss vss nm l=0.25u}}
} -result ".subckt ramp_dly in out\nXMN out in vss vss nm l=0.25u\n.ends\n.subckt ramp_inv in out\nXMN out in vss vss nm l=0.13u\n.ends"

tcltest::test study-substitute-cell-missing {a cell missing from the netlist fails} -body {
    ramp_study::substitute_cell ".subckt ramp_inv in out\n.ends" ramp_dly {}
} -returnCodes error -result {the netlist has no .subckt ramp_dly}

tcltest::test study-substitute-cell-prefix {a cell whose name starts another's is not taken for it} -body {
    ramp_study::substitute_cell ".subckt ramp_dly2 in out\nXMN a\n.ends" ramp_dly {XMN {XMN b}}
} -returnCodes error -result {the netlist has no .subckt ramp_dly}

tcltest::test study-by-input {the two values of a run go to their inputs in order} -body {
    ramp_study::by_input {tt {ioff_ua {0.0194 0.0196}} ff_hot {ioff_ua {0.1723 0.1721}}} ioff_ua
} -result {tt_-0.25 0.0194 tt_0.25 0.0196 ff_hot_-0.25 0.1723 ff_hot_0.25 0.1721}

tcltest::test study-by-input-missing {a figure that a run did not print fails} -body {
    ramp_study::by_input {tt {ioff_ua {0.0194 0.0196}}} droop_mv_us
} -returnCodes error -match glob -result {*droop_mv_us*}

tcltest::test study-comparison {each label is printed and the largest difference returned} -body {
    ramp_study::print_comparison {a 1.0 b 2.0} {a 1.2 b 1.7} 2 mV
} -output "  a                      1.00         1.20         0.20\n  b                      2.00         1.70        -0.30\n  largest difference: 0.30 mV at b\n" -result {0.30000000000000004 b}

tcltest::test study-condition-hot {the fast and hot crossing is known} -body {
    spicerun::condition ff_hot
} -result {ff 1.32 85}

tcltest::test study-condition-nokit {an unknown condition fails} -body {
    spicerun::condition nokit
} -returnCodes error -result {unknown condition nokit}

tcltest::test study-compare-missing {a comparison with a netlist that cannot be read fails before any run} -body {
    ramp_study::compare_study [file join $cases nosuch.spice]
} -returnCodes error -match glob -result {*nosuch.spice cannot be read}

tcltest::test study-entries {entries run over conditions, then inputs, at nominal models} -body {
    ramp_study::nominal_entries {tt ss} {-0.25 0.25}
} -result {{tt_-0.25 tt -0.25 {} {}} {tt_0.25 tt 0.25 {} {}} {ss_-0.25 ss -0.25 {} {}} {ss_0.25 ss 0.25 {} {}}}

tcltest::test study-condition-names {the four conditions of the studies, in order} -body {
    ramp_study::condition_names
} -result {tt ss ff ss_cold}

tcltest::test study-stress-empty {a stress report with no runs fails} -body {
    ramp_study::stress_report {}
} -returnCodes error -result {no stress runs to report}

tcltest::test study-stress-label {a stress run whose label names no input fails} -body {
    ramp_study::stress_report [dict create amp [list {} vdd [dict create tt {err_mv 1}] /nonexistent]]
} -returnCodes error -result {run tt names no condition and input}

# One amp run of a switch XSO whose gate-drain voltage peaks at 0.8 V at
# 100 ns, against second readings that agree, that are double or half, or
# that are missing
proc stress_case {second} {
    set figures [dict create err_mv 1]
    if {$second ne ""} {
        dict set figures check_gd_v $second
    }
    set run [list [list {XSO nmos {d g s b}}] vdd [dict create tt_0.02 $figures] \
        [file join $::cases stress]]
    ramp_study::stress_report [dict create amp $run]
}

tcltest::test study-stress-agrees {a second reading within 5 mV of the study's figure passes} -body {
    stress_case 0.804
} -result 1 -match glob -output {*differing by at most 0.0040 V (tt_0.02)*err_mv*}

tcltest::test study-stress-double {a second reading of twice the study's figure fails} -body {
    stress_case 1.6
} -result 0 -match glob -output {*the two readings disagree by more than 0.005 V*}

tcltest::test study-stress-half {a second reading of half the study's figure fails} -body {
    stress_case 0.4
} -result 0 -match glob -output {*the two readings disagree by more than 0.005 V*}

tcltest::test study-stress-just-past {a second reading 5.1 mV off fails} -body {
    stress_case 0.7949
} -result 0 -match glob -output {*the two readings disagree*}

tcltest::test study-stress-no-second {an amp run without the second reading says so} -body {
    stress_case ""
} -result 1 -match glob -output {*no second reading*}

tcltest::test study-stress-bench {a stress bench that does not exist fails before any run} -body {
    ramp_study::stress_runs [file join $ramp_study::root $ramp_study::netlist] 0 tt 0.02 nosuch
} -returnCodes error -result {no stress bench nosuch}

# The schematic itself, over one steady period (amp) at ss, 1.08 V, -40 C
# and the five inputs, in a run folder of its own. It fails while the
# turn-on spikes of review finding D3 last longer than an edge.
tcltest::test study-stress-ss-cold {no bootstrapped device holds more than VDD for longer than an edge in amp at ss and -40 C} -setup {
    set saved $ramp_study::build
    set ramp_study::build build/test/ramp_study
} -body {
    ramp_study::stress_report [ramp_study::stress_runs \
        [file join $ramp_study::root $ramp_study::netlist] 1 ss_cold $ramp_study::inputs amp]
} -cleanup {
    set ramp_study::build $saved
} -result 1

foreach name {good garbled failed none off} {
    file delete -force [file join [tcltest::temporaryDirectory] log_$name]
}
# ---------------------------------------------------------------------------
# Extracted cells
# ---------------------------------------------------------------------------

proc extracted_case {name} {
    spicerun::read_file [file join $::cases extracted $name]
}

tcltest::test study-extracted-replace {a subcircuit is taken whole from the extracted netlist} -body {
    set text [ramp_study::replace_subckt [extracted_case design.spice] inner [extracted_case inner.spice]]
    list [regexp -all {\.subckt inner} $text] [string match "*Cw2 a b 0.25fF*" $text] \
         [string match "*XM1 b a*" $text] [string match "*X2 mid out vdd vss inner*" $text]
} -result {1 1 0 1}

tcltest::test study-extracted-ports {extracted ports in another order fail} -body {
    ramp_study::replace_subckt [extracted_case design.spice] inner [extracted_case swapped.spice]
} -returnCodes error -result {the ports of inner differ: b a vdd vss, not a b vdd vss}

tcltest::test study-extracted-missing {an extracted netlist without the subcircuit fails} -body {
    ramp_study::replace_subckt [extracted_case design.spice] top [extracted_case inner.spice]
} -returnCodes error -result {the netlist has no .subckt top}

tcltest::test study-extracted-capacitance {capacitors are summed per net with their suffixes and continuations} -body {
    lmap pair [ramp_study::net_capacitance [extracted_case inner.spice] inner] {
        format "%s %.3f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e15}]
    }
} -result {{vss 4.500} {b 2.750} {a 2.250}}

tcltest::test study-extracted-garbled {a garbled capacitor value fails} -body {
    ramp_study::net_capacitance [extracted_case garbled.spice] inner
} -returnCodes error -match glob -result {*1.5x*}

tcltest::test study-extracted-no-file {a cell with no extracted netlist fails before any run} -setup {
    set saved $ramp_study::root
    set ramp_study::root [file normalize [file join build test ramp_study no_extraction]]
    file delete -force $ramp_study::root
    file mkdir [file join $ramp_study::root design ramp]
    file copy [file join $::cases extracted design.spice] \
        [file join $ramp_study::root design ramp ramp.spice]
} -body {
    ramp_study::extracted_netlist inner
} -cleanup {
    set ramp_study::root $saved
} -returnCodes error -match glob -result {*build/extracted/inner.spice is missing*}

tcltest::test study-extracted-without {the capacitors of one net are taken out, the others kept} -body {
    set text [ramp_study::without_net [extracted_case inner.spice] inner b]
    lsort [lmap pair [ramp_study::net_capacitance $text inner] {
        format "%s %.3f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e15}]
    }]
} -result {{a 2.000} {vss 2.000}}

tcltest::test study-extracted-without-none {a net without capacitors fails} -body {
    ramp_study::without_net [extracted_case inner.spice] inner vdd
} -returnCodes error -result {inner has no capacitor on vdd}

# Worst of five inputs at each condition, in both orders of two values
proc losses {first second} {
    set design [dict create]
    set other [dict create]
    foreach condition [ramp_study::condition_names] {
        foreach vin $ramp_study::inputs value {1 1 1 1 1} {
            dict set design ${condition}_$vin $value
            dict set other ${condition}_$vin $value
        }
    }
    dict set design tt_-0.25 $first
    dict set other tt_0.25 $second
    lindex [ramp_study::margin_losses $design $other] 0
}

tcltest::test study-extracted-loss {the loss is the extracted worst less the design's worst} -body {
    losses 2.5 4.0
} -result {tt 2.5 4.0 1.5}

tcltest::test study-extracted-loss-swapped {a smaller extracted worst gives a gain} -body {
    losses 4.0 2.5
} -result {tt 4.0 2.5 -1.5}

# ---------------------------------------------------------------------------
# C_A branch found by its nets
# ---------------------------------------------------------------------------

set schematic [spicerun::read_file [file join $here .. design ramp ramp.spice]]

# The schematic with its core written flat, as an extraction names it, and
# the C_A plate switch drawn in two fingers
proc flat_core {text} {
    lassign [ramp_study::subckt_span $text ramp_core] first last
    set core [string range $text $first $last]
    set core [regsub -line {^XSCA .*$} $core \
        "X7 VCM gca ca_l VSS sg13_lv_nmos w=1.5u l=0.13u\nX8 ca_l gca VCM VSS sg13_lv_nmos w=1.5u l=0.13u"]
    set core [regsub -all -line {^XB(CA|X|O) .*$} $core ""]
    return [string replace $text $first $last $core]
}

tcltest::test study-branch-nodes {the C_A switch's gate and its bootstrap's plate, by their nets} -body {
    ramp_study::branch_nodes
} -result {gca xbca_t}

tcltest::test study-branch-schematic {the schematic's C_A switch is replaced inside the core} -body {
    set text [ramp_study::replace_branch $schematic "RBR ca_l cabr {rbranch}"]
    lassign [ramp_study::subckt_span $text ramp_core] first last
    set core [string range $text $first $last]
    list [regexp -line {^XSCA\s} $text] [regexp -line {^RBR ca_l cabr} $core]
} -result {0 1}

tcltest::test study-branch-fingers {every finger of a flat switch goes, whatever its sense} -body {
    set text [ramp_study::replace_branch [flat_core $schematic] "RBR ca_l cabr {rbranch}"]
    list [regexp -line {^X[78]\s} $text] [regexp -line {^RBR\s} $text]
} -result {0 1}

tcltest::test study-branch-missing {a core without a boosted switch from ca_l to VCM fails} -body {
    ramp_study::replace_branch [string map {"XSCA ca_l gca VCM" "XSCA ca_l vx VCM"} $schematic] R
} -returnCodes error -result {the core has no switch from ca_l to VCM driven by a bootstrap}

tcltest::test study-branch-hold {the power-down holds on the same nets stay} -body {
    set text [ramp_study::replace_branch $schematic R]
    list [regexp -line {^XPCN\s} $text] [regexp -line {^XPCP\s} $text]
} -result {1 1}

tcltest::test study-run-seconds-missing {a run without its log fails} -body {
    set folder [file join [tcltest::temporaryDirectory] run_nolog]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder run.sp] w]
    ramp_study::run_seconds $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {run_nolog has no run.sp and run.log}

tcltest::cleanupTests
