# ---------------------------------------------------------------------------
# tgate_min.tcl  Transmission gate of minimum width
# ---------------------------------------------------------------------------

betra::switch -kind tgate -w 0.15 -name tgate_min
