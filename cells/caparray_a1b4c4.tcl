# ---------------------------------------------------------------------------
# caparray_a1b4c4.tcl  Three groups of 20 fF units, A on the centre unit
# ---------------------------------------------------------------------------

betra::caparray -unit 20f -groups {A 1 B 4 C 4} -centroid -dummyring
