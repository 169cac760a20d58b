# ---------------------------------------------------------------------------
# gate_bench.test  Logic error of the gate bench on right and wrong gates
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools spicerun.tcl]
set root $spicerun::root
set work [file join $root build test gate_bench]
set cells {gate_nand3 gate_nand2 gate_nor2 gate_drv gate_dly}

# The gate bench at tt on the showcase schematics, with REPLACEMENTS of
# instance lines. The schematics are written after the run folder, which
# prepare empties. Returns the printed figures.
proc bench_figures {name {replacements {}}} {
    global root work cells
    set folder [file join $work $name]
    set path [file join $folder cells.spice]
    set deck [spicerun::deck [file join $root benches gate.sp] [spicerun::header tt 1.2 27] {} $path]
    spicerun::prepare $folder [spicerun::substitute $deck $replacements]
    set channel [open $path w]
    puts $channel [join [lmap cell $cells {spicerun::read_file [file join $root cells $cell.spice]}] \n]
    close $channel
    spicerun::run_all [list $folder] 1
    spicerun::figures $folder {logic_error nand3_tphl_ps nor2_tplh_ps drv_tphl_ps dly_tphl_ps}
}

file delete -force $work

tcltest::test gate-bench-right {the showcase gates stay within a thousandth of VDD of their levels} -body {
    expr {[dict get [bench_figures right] logic_error] < 1e-3}
} -result 1

tcltest::test gate-bench-swapped {a NOR2 in place of the NAND2 misses its level by VDD} -body {
    set error [dict get [bench_figures swapped {xn2 {xn2 a b n2 vdd vss gate_nor2}}] logic_error]
    expr {$error > 0.9}
} -result 1

tcltest::test gate-bench-inverted {a driver that does not invert misses its level by VDD} -body {
    set figures [bench_figures inverted {xdv {xdv a dv_in vdd vss gate_drv
xdv2 dv_in dv vdd vss gate_drv}}]
    expr {[dict get $figures logic_error] > 0.9}
} -result 1

tcltest::test gate-bench-unread {a run whose outputs were not saved gives no passing logic error} -body {
    set failed [catch {bench_figures unread {cdl {cdl dl 0 5f
.save v(a) v(b) v(c) v(n3) v(n2) v(r2) v(dv)}}} figures]
    expr {$failed || [dict get $figures logic_error] > 0.9}
} -result 1

tcltest::test gate-bench-missing {a run with a gate that no netlist holds prints no figure, which fails} -body {
    bench_figures missing {xn3 {xn3 a b c n3 vdd vss gate_nand4}}
} -returnCodes error -result {missing: no value for logic_error}

tcltest::cleanupTests
