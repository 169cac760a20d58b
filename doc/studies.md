# Betra studies

## 1. Off-current at the corners and the crossings

In power-down, ramp draws only device leakage, and row 5 of the locked table limits that
current to 1 µA (VDD plus the magnitude of VCM). Betra architecture, section 3.5, places the
leakage maximum at ff and 85 °C and assigns it to the crossing runs. The crossing runs
of its section 7 run only the amp bench with EN high, so the off bench is not run there.
The locked corners pair ff with -40 °C and ss with 85 °C, and neither holds the fast and
hot case.

The deck benches/study/leakage.sp contains one sg13_lv_nmos and one sg13_lv_pmos, each
10 µm wide as 10 fingers of 1 µm, with L = 0.13 µm. Each gate sits at its off level, the
drain sees the full supply and the body is tied to the source. The figure is the magnitude
of the drain current divided by the width, so it contains the channel, junction and
gate-induced drain leakage as the models give them. tools/leakage.tcl adds the corner
library, the temperature and the supply to the deck and runs each condition in its own
folder under build/study/leakage.

The table below was printed by `tclsh tools/leakage.tcl`, run from the project root.

| Run | Process | VDD (V) | Temperature (°C) | NMOS (nA/µm) | PMOS (nA/µm) | Condition |
|---|---|---|---|---|---|---|
| tt_27  | tt | 1.20 | 27  | 2.637511e-02 | 4.631309e-02 | locked corner |
| ss_85  | ss | 1.08 | 85  | 2.906658e-02 | 5.649421e-02 | locked corner |
| ff_m40 | ff | 1.32 | -40 | 8.213106e-03 | 2.276749e-02 | locked corner |
| ff_85  | ff | 1.32 | 85  | 1.879108e+00 | 4.258928e+00 | crossing |
| ss_m40 | ss | 1.08 | -40 | 9.651057e-05 | 1.319539e-04 | crossing |
| tt_85  | tt | 1.20 | 85  | 3.553535e-01 | 5.819996e-01 | typical, hot |

The worst PMOS condition is ff_85. The same command prints that 250 µm of off PMOS draws
1.065 µA there, over the 1 µA of row 5. In the table, the PMOS figure at ff_85 is 75 times
that at ss_85, the leakiest locked corner for the PMOS. A block that meets row 5 at every
locked corner can therefore still exceed it at ff_85.

For ramp, the off bench must run at ff, 1.32 V and 85 °C as a crossing, and that run belongs
to the pending row crossings:runs until it passes. The off-state device width of the block
must be budgeted against row 5 at this condition, not at the locked corners.

The figure is cross-checked against the subthreshold I-V of the same model. The deck also
sweeps the NMOS gate from 0 to 0.3 V at the drain bias above and prints the drain currents at
0.1 V and 0.2 V in amperes, without per-µm scaling. The tool fits the subthreshold slope to
these two points, extrapolates to Vgs = 0 and scales to nA/µm itself, so a wrong unit or
width in either path would show as a factor of 10 or more. The tool exits with status 1
when the two figures at tt_27 differ by more than a factor of 2. The following line was
printed by `tclsh tools/leakage.tcl`.

| Run | Measured (nA/µm) | Subthreshold fit (nA/µm) | Slope (mV/dec) | Ratio |
|---|---|---|---|---|
| tt_27 | 2.637511e-02 | 2.4708e-02 | 83.5 | 1.067 |

The comparison of a 10 µm device with a 1 µm device was not made. The parsing, the choice
of the worst condition and the fit arithmetic are tested by `tclsh tests/leakage.test`
without running ngspice.
