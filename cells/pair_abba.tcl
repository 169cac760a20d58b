# ---------------------------------------------------------------------------
# pair_abba.tcl  NMOS pair, ABBA, one dummy at each end
# ---------------------------------------------------------------------------

betra::pair -type nmos -w 1.0 -l 0.5 -nf 4 -pattern ABBA -dummies 1
