# ---------------------------------------------------------------------------
# stress.test  Oxide and well voltages of bootstrapped devices
# ---------------------------------------------------------------------------

package require tcltest
tcltest::configure -verbose {pass fail skip error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools stress.tcl]
set cases [file join $here cases stress]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected {tolerance 1e-15}} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

tcltest::test stress-continuation {a continuation line joins the line before} -body {
    lindex [stress::subckt [case_text netlist.spice] block] 0
} -result {VDD VSS EN VOUT VCM}

tcltest::test stress-continuation-first {a netlist that opens on a continuation fails} -body {
    stress::statements "+ a b\nX1 a b c"
} -returnCodes error -result {a continuation line opens the netlist}

tcltest::test stress-subckt-missing {a missing subcircuit fails} -body {
    stress::subckt [case_text netlist.spice] nosuch
} -returnCodes error -result {the netlist has no .subckt nosuch ... .ends}

tcltest::test stress-devices {bootstrap devices and the switches they drive, as vectors} -body {
    stress::devices [case_text netlist.spice] [case_text bench.sp] block boot g
} -result {{XBA.XMB nmos {xdut.xba.b xdut.enb 0 0} {}} {XBA.XMT pmos {xdut.xba.t xdut.ga supply xdut.xba.t} precharge} {XBB.XMB nmos {xdut.xbb.b xdut.enb 0 0} {}} {XBB.XMT pmos {xdut.xbb.t xdut.gb supply xdut.xbb.t} precharge} {XSA nmos {out xdut.ga cm 0} {}} {XSB nmos {xdut.vx xdut.gb cm 0} {}}}

tcltest::test stress-pin-case {a pin is found whatever its case, as in SPICE} -body {
    stress::block_vector vdd {VDD VSS} {supply 0}
} -result supply

tcltest::test stress-devices-design {the design has three bootstraps of eight devices and three switches} -body {
    set devices [stress::devices [case_text ../../../design/ramp/ramp.spice] \
        [case_text ../../../benches/amp.sp]]
    list [llength $devices] [lsearch -inline -index 0 $devices XSO] \
        [lsearch -inline -index 0 $devices XBO.XMB2]
} -result {27 {XSO nmos {vout xdut.xcore.gos vcm vss} {}} {XBO.XMB2 nmos {xdut.xcore.xbo.b xdut.xcore.go vcm vss} {}}}

tcltest::test stress-precharge-design {each bootstrap of the design has one precharge PMOS, MT1} -body {
    set devices [stress::devices [case_text ../../../design/ramp/ramp.spice] \
        [case_text ../../../benches/amp.sp]]
    lmap device [lsearch -all -inline -index 3 $devices precharge] {lindex $device 0}
} -result {XBCA.XMT1 XBX.XMT1 XBO.XMT1}

tcltest::test stress-precharge-extracted {the precharge PMOS is found by its nodes under another name} -body {
    set text [string map {XMT X0 XMB X1} [case_text netlist.spice]]
    lmap device [lsearch -all -inline -index 3 [stress::devices $text [case_text bench.sp] block boot g] \
                     precharge] {lindex $device 0}
} -result {XBA.X0 XBB.X0}

tcltest::test stress-precharge-figure {a precharge device carries the mark into its figures} -body {
    set table [dict create time {0 1e-9} supply {1.2 1.2} t {1.0 1.1} g {0 0}]
    dict get [stress::device_stress $table {{XB.X0 pmos {t g supply t} precharge}} supply] XB.X0 precharge
} -result 1

tcltest::test stress-devices-resistor {a boost passed on through two resistors still marks the switch} -body {
    lindex [stress::devices [case_text gate_resistor.spice] [case_text bench.sp] block boot g] end
} -result {XSA nmos {out xdut.gt cm 0} {}}

tcltest::test stress-devices-nested {a bootstrap inside a core is found, its nodes named through the core} -body {
    stress::devices [case_text nested.spice] [case_text bench.sp] block boot g
} -result {{XBA.XMB nmos {xdut.xc.xba.b xdut.xc.onb 0 0} {}} {XBA.XMT pmos {xdut.xc.xba.t xdut.ga supply xdut.xc.xba.t} precharge} {XSA nmos {out xdut.ga cm 0} {}}}

tcltest::test stress-devices-repeated {a device name that repeats once the core is opened fails} -body {
    stress::devices [string map {XSA XMN} [case_text nested.spice]] [case_text bench.sp] block boot g
} -returnCodes error -result {an instance name repeats once the subcircuits of the block are opened}

tcltest::test stress-flat-devices {a flat core gives the devices of the schematic, found by their nodes} -body {
    stress::flat_devices [case_text flat.spice] [case_text nested.spice] [case_text bench.sp] block core boot g
} -result {{XBA.XMB nmos {0 xdut.xc.onb xdut.xc.xba_b 0} {}} {XBA.XMT pmos {xdut.xc.xba_t xdut.ga supply xdut.xc.xba_t} precharge} {XSA nmos {cm xdut.ga out 0} {}}}

tcltest::test stress-flat-missing {a device of the schematic missing from the flat core fails} -body {
    stress::flat_devices [string map {"X1 xba_t ga" "X1 xba_t onb"} [case_text flat.spice]] \
        [case_text nested.spice] [case_text bench.sp] block core boot g
} -returnCodes error -result {no device of the flat core has the nodes of XBA.XMT: xdut.xc.xba_t xdut.ga supply xdut.xc.xba_t}

tcltest::test stress-flat-hierarchical {a core that still holds a bootstrap is no flat core} -body {
    stress::flat_devices [case_text nested.spice] [case_text nested.spice] [case_text bench.sp] block core boot g
} -returnCodes error -result {core of the netlist still holds an instance of boot}

tcltest::test stress-devices-no-xdut {a bench without xdut fails} -body {
    stress::devices [case_text netlist.spice] "* bench\nx1 a b c block\n.end" block boot g
} -returnCodes error -result {the bench has no xdut line}

tcltest::test stress-devices-other-block {an xdut of another cell fails} -body {
    stress::devices [case_text netlist.spice] "* bench\nxdut a b c d e other\n.end" block boot g
} -returnCodes error -result {xdut is a other, not a block}

tcltest::test stress-devices-pin-count {an xdut with a node too few fails} -body {
    stress::devices [case_text netlist.spice] "* bench\nxdut a b c d block\n.end" block boot g
} -returnCodes error -result {xdut has 4 nodes for the 5 pins of block}

tcltest::test stress-devices-no-output {a bootstrap without the output pin fails} -body {
    stress::devices [case_text netlist.spice] [case_text bench.sp] block boot gate
} -returnCodes error -result {boot has no pin gate}

tcltest::test stress-devices-no-boot {a block without bootstraps fails} -body {
    stress::devices ".subckt boot on g\n.ends\n.subckt block A\nXM A A A A sg13_lv_nmos w=1u l=0.13u\n.ends" \
        "* bench\nxdut a block\n.end" block boot g
} -returnCodes error -result {block holds no instance of boot}

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

tcltest::test stress-waveforms {a wrdata table is read by node} -body {
    set table [stress::waveforms [file join $cases waves.txt]]
    list [dict keys $table] [dict get $table xdut.ga]
} -result {{time supply xdut.ga out} {0.00000000e+00 1.80000000e+00 1.80000000e+00}}

tcltest::test stress-waveforms-garbled {a garbled value fails} -body {
    stress::waveforms [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt: '1.2000000x' is not a number}

tcltest::test stress-waveforms-short {a line with a value missing fails} -body {
    stress::waveforms [file join $cases short.txt]
} -returnCodes error -match glob -result {*short.txt: a line holds 2 values for 3 columns}

tcltest::test stress-waveforms-headless {a table without its header fails} -body {
    stress::waveforms [file join $cases headless.txt]
} -returnCodes error -match glob -result {*headless.txt has no header of time and vectors}

tcltest::test stress-waveforms-missing {a missing table fails} -body {
    stress::waveforms [file join $cases nosuch.txt]
} -returnCodes error -match glob -result {*nosuch.txt cannot be read}

tcltest::test stress-window-empty {a window with fewer than two samples fails} -body {
    stress::window [stress::waveforms [file join $cases waves.txt]] 2e-11 5e-11
} -returnCodes error -result {the window 2e-11 to 5e-11 holds fewer than two samples}

tcltest::test stress-window-whole {a window that the table spans exactly keeps every sample} -body {
    dict get [stress::window [stress::waveforms [file join $cases waves.txt]] 0 2e-10] time
} -result {0.00000000e+00 1.00000000e-10 2.00000000e-10}

tcltest::test stress-window-late {a table that stops before the window ends fails} -body {
    stress::window [stress::waveforms [file join $cases waves.txt]] 0 2.01e-10
} -returnCodes error -result {the waveforms span 0.00000000e+00 to 2.00000000e-10, not the window 0 to 2.01e-10}

tcltest::test stress-window-early {a table that starts after the window opens fails} -body {
    stress::window [stress::waveforms [file join $cases waves.txt]] -1e-11 1e-10
} -returnCodes error -result {the waveforms span 0.00000000e+00 to 2.00000000e-10, not the window -1e-11 to 1e-10}

# ---------------------------------------------------------------------------
# Excursions
# ---------------------------------------------------------------------------

# By hand: the gate-drain voltage of XSA in waves.txt is -0.6, 1.5 and
# 1.2 V at 0, 0.1 and 0.2 ns, against 1.2 V of supply and 10 mV of margin.
# It passes 1.21 V at 1.81/2.1 of the first step and falls back through it
# at 0.29/0.3 of the second, 0.11048 ns in all.
tcltest::test stress-hand {largest voltage and time above the supply of one device by hand} -body {
    set table [stress::waveforms [file join $cases waves.txt]]
    set result [stress::device_stress $table {{XSA nmos {out xdut.ga out out}}} supply]
    set hand [expr {(1 + 0.29 / 0.3 - 1.81 / 2.1) * 1e-10}]
    list [dict get $result XSA gd] [format %.5f [expr {$hand * 1e9}]] \
        [near [dict get $result XSA longest] $hand 1e-22]
} -result {1.5 0.11048 1}

tcltest::test stress-margin {a pair that passes VDD by less than the margin is not over} -body {
    set table [dict create time {0 1e-10 2e-10} supply {1.2 1.2 1.2} a {1.205 1.209 1.205} b {0 0 0}]
    set result [stress::device_stress $table {{XM nmos {b a b b}}} supply]
    dict get $result XM longest
} -result 0.0

tcltest::test stress-just-past {a pulse just past the limit is timed from crossing to crossing} -body {
    lassign [stress::excursion {0 1e-10 2e-10 3e-10} {1.0 1.3 1.3 1.0} {1.2 1.2 1.2 1.2}] largest longest
    list $largest [near $longest [expr {1e-10 + 2 * 1e-10 / 3}]]
} -result {1.3 1}

tcltest::test stress-at-limit {a voltage equal to the limit is not above it} -body {
    stress::excursion {0 1e-10 2e-10} {1.0 1.2 1.0} {1.2 1.2 1.2}
} -result {1.2 0.0}

tcltest::test stress-negative {a negative voltage counts by its magnitude} -body {
    lassign [stress::excursion {0 1e-10 2e-10} {0 -2.4 0} {1.2 1.2 1.2}] largest longest
    list $largest [near $longest 1e-10]
} -result {2.4 1}

tcltest::test stress-longer-first {of two stays the longer is kept, longer first} -body {
    lassign [stress::excursion {0 1e-10 2e-10 3e-10 4e-10 5e-10} {2 2 0 0 2 0} {1 1 1 1 1 1}] largest longest
    near $longest 1.5e-10
} -result 1

tcltest::test stress-longer-second {of two stays the longer is kept, longer second} -body {
    lassign [stress::excursion {0 1e-10 2e-10 3e-10 4e-10 5e-10} {0 2 0 0 2 2} {1 1 1 1 1 1}] largest longest
    near $longest 1.5e-10
} -result 1

tcltest::test stress-open-end {a stay that lasts to the end counts to the last sample} -body {
    lassign [stress::excursion {0 1e-10 2e-10} {0 2 2} {1 1 1}] largest longest
    near $longest 1.5e-10
} -result 1

tcltest::test stress-sign-change {a swing from above to below the negative limit in one step is two stays} -body {
    lassign [stress::excursion {0 1e-10 2e-10} {2 -2 -2} {1 1 1}] largest longest
    near $longest 1.25e-10 1e-24
} -result 1

tcltest::test stress-ramping-limit {the limit is interpolated with the voltage} -body {
    lassign [stress::excursion {0 1e-10} {0.5 0.5} {0.0 1.0}] largest longest
    near $longest 0.5e-10 1e-24
} -result 1

tcltest::test stress-lengths {waveforms of unequal length fail} -body {
    stress::excursion {0 1e-10} {1 2 3} {1 1}
} -returnCodes error -result {excursion needs two or more samples of time, value and limit}

tcltest::test stress-time-order {time that does not increase fails} -body {
    stress::excursion {0 1e-10 1e-10} {1 2 3} {1 1 1}
} -returnCodes error -result {time does not increase at 1e-10}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

tcltest::test stress-well {a PMOS on a floating n-well reports its forward bias} -body {
    set table [dict create time {0 1e-10} supply {1.2 1.2} xdut.t {1.2 0.3} xdut.g {0 0}]
    set result [stress::device_stress $table {{XMT pmos {xdut.t xdut.g supply xdut.t}}} supply]
    list [dict get $result XMT fwd] [dict get $result XMT fwd_supply]
} -result {0.8999999999999999 1.2}

tcltest::test stress-well-orders {the largest forward bias is found in either order, with its supply} -body {
    set first  [dict create time {0 1e-10} supply {0.5 1.2} xdut.t {0.2 1.0} xdut.g {0 0}]
    set second [dict create time {0 1e-10} supply {1.2 0.5} xdut.t {1.0 0.2} xdut.g {0 0}]
    set device {{XMT pmos {xdut.t xdut.g supply xdut.t}}}
    list [dict get [stress::device_stress $first $device supply] XMT fwd_supply] \
         [dict get [stress::device_stress $second $device supply] XMT fwd_supply]
} -result {0.5 0.5}

tcltest::test stress-well-supply {a PMOS in a supply well reports none} -body {
    set table [dict create time {0 1e-10} supply {1.2 1.2} xdut.g {0 0}]
    set result [stress::device_stress $table {{XMP pmos {supply xdut.g supply supply}}} supply]
    dict exists $result XMP fwd
} -result 0

tcltest::test stress-no-supply {waveforms without the supply fail} -body {
    stress::device_stress [dict create time {0 1e-10}] {} supply
} -returnCodes error -result {the waveforms hold no supply}

tcltest::test stress-no-node {waveforms without a device's node fail} -body {
    set table [dict create time {0 1e-10} supply {1.2 1.2}]
    stress::device_stress $table {{XM nmos {a b c d}}} supply
} -returnCodes error -result {the waveforms hold no b}

tcltest::test stress-merge-orders {merging keeps the larger figure in both orders} -body {
    set small {XM {gd 1.0 gs 0.9 ds 0.5 longest 0.0}}
    set large {XM {gd 1.4 gs 0.8 ds 0.6 longest 2e-10}}
    set first  [stress::merge [stress::merge {} $small a] $large b]
    set second [stress::merge [stress::merge {} $large b] $small a]
    list [dict get $first XM] [dict get $second XM]
} -result {{gd 1.4 gs 0.9 ds 0.6 longest 2e-10 run b} {gd 1.4 gs 0.9 ds 0.6 longest 2e-10 run b}}

tcltest::test stress-over-just-past {a stay just past an edge is over, one of an edge is not} -body {
    stress::over {XA {longest 1.01e-10} XB {longest 1e-10} XC {longest 0.0}}
} -result XA

tcltest::test stress-over-orders {every device over is listed, in either order} -body {
    list [stress::over {XA {longest 3e-10} XB {longest 2e-10}}] \
         [stress::over {XB {longest 2e-10} XA {longest 3e-10}}]
} -result {{XA XB} {XB XA}}

tcltest::cleanupTests
