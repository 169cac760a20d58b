# ---------------------------------------------------------------------------
# nokit_test.tcl  Every primitive refuses a tech other than the kit
# ---------------------------------------------------------------------------

# Runs inside Magic with the made-up tech of tests/cases/nokit.tech:
#   magic -dnull -noconsole -norcfile -T tests/cases/nokit.tech tests/nokit_test.tcl

package require tcltest
tcltest::configure -verbose {pass fail skip error}

source [file join betra betra.tcl]

tcltest::test nokit-loaded {the made-up tech is the one loaded} -body {
    tech name
} -result nokit

tcltest::test nokit-inverter {betra::inverter refuses nokit and draws nothing} -body {
    set before [cellname list allcells]
    set failed [catch {betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_a1} message]
    list $failed [string match "*tech nokit is not supported*" $message] \
         [expr {[cellname list allcells] eq $before}]
} -result {1 1 1}

tcltest::test nokit-switch {betra::switch refuses nokit and draws nothing} -body {
    set before [cellname list allcells]
    set failed [catch {betra::switch -kind tgate -w 1.0} message]
    list $failed [string match "*tech nokit is not supported*" $message] \
         [expr {[cellname list allcells] eq $before}]
} -result {1 1 1}

tcltest::test nokit-gate {betra::gate refuses nokit and draws nothing} -body {
    set before [cellname list allcells]
    set failed [catch {betra::gate -kind nand3 -wn 0.6 -wp 0.6 -l 0.13} message]
    list $failed [string match "*tech nokit is not supported*" $message] \
         [expr {[cellname list allcells] eq $before}]
} -result {1 1 1}

tcltest::test nokit-pair {betra::pair refuses nokit and draws nothing} -body {
    set before [cellname list allcells]
    set failed [catch {betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA} message]
    list $failed [string match "*tech nokit is not supported*" $message] \
         [expr {[cellname list allcells] eq $before}]
} -result {1 1 1}

tcltest::test nokit-guardring {betra::guardring refuses nokit and draws nothing} -body {
    set before [cellname list allcells]
    set failed [catch {betra::guardring -cell inv_a1 -tap psub} message]
    list $failed [string match "*tech nokit is not supported*" $message] \
         [expr {[cellname list allcells] eq $before}]
} -result {1 1 1}

tcltest::test nokit-caparray {betra::caparray refuses nokit and draws nothing} -body {
    set before [cellname list allcells]
    set failed [catch {betra::caparray -unit 50f -groups {CA 30 CB 20} -centroid -dummyring} message]
    list $failed [string match "*tech nokit is not supported*" $message] \
         [expr {[cellname list allcells] eq $before}]
} -result {1 1 1}

tcltest::cleanupTests
exit 0
