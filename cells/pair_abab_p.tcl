# ---------------------------------------------------------------------------
# pair_abab_p.tcl  PMOS pair, ABAB, two dummies at each end
# ---------------------------------------------------------------------------

betra::pair -type pmos -w 2.0 -l 0.3 -nf 4 -pattern ABAB -dummies 2
