# ---------------------------------------------------------------------------
# caparray_ca30cb20.tcl  C_A and C_B of ramp in common centroid
# ---------------------------------------------------------------------------

betra::caparray -unit 50f -groups {CA 30 CB 20} -centroid -dummyring
