# ---------------------------------------------------------------------------
# inv_guarded.tcl  Inverter core inside a psub guard ring
# ---------------------------------------------------------------------------

betra::inverter -wn 0.5 -wp 1.6 -l 0.13 -name inv_core
betra::guardring -cell inv_core -tap psub -name inv_guarded
