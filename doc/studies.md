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

## 2. Ramp schematic

### 2.1 Circuit

design/ramp/ramp.spice is the transistor-level schematic of ramp, drawn from Betra
architecture, sections 3.1 and 3.2. The left plate of C_A is sampled from VIN in P1 while V_X
and VOUT are held at VCM, and in P2 it is pulled to VCM while C_B closes the loop from V_X to
VOUT. A1 is auto-zeroed on C1 in P1. The A2-side plates of C2 and C3 are held at V_A in P1, and
at the start of P2 an offset capacitor on each A2 input is switched between VCM and VSS, which
moves A2T's input down and A2B's up by V_OS. A2T drives V_BP, the gate of MCP, and A2B drives
V_BN, the gate of MCN. Outside P2 a clamp holds each output device off.

P1 and P2 are gated by EN inside the block. The phase logic makes four copies of P1, which fall
in the order p1x (V_X reset), p1a (auto-zero), p1h (C2 and C3 holds) and p1v (VIN switch and
VOUT reset), each one step of two long-channel inverters after the last. P2 inside waits for
p1v to fall, and P1 inside waits for P2 to fall. The C_A plate switch and the V_X and VOUT resets are NMOS devices
whose gates are bootstrapped to about VCM + VDD by the cell ramp_boot. Its pull-down device is
protected by a series NMOS with its gate at VDD, and the PMOS devices on the boosted plate sit in
an n-well tied to that plate. Every capacitor is the kit's cap_cmim, built from the 50 fF unit
of the capacitor array where it is large and from the minimum unit where it is small.

The devices are given in the table below. Widths are totals over the fingers.

| Part | Devices | W (um) | L (um) | Notes |
|---|---|---|---|---|
| A1 | NMOS, PMOS | 3, 12 | 0.2 | rppd 0.5 x 1.7 um, about 1 kohm, in series with each source |
| A2T, A2B | NMOS, PMOS | 0.9, 3 (two fingers) | 0.2 | |
| A2 series | NMOS (A2T), PMOS (A2B) | 1.2, 4 | 0.13 | conduct from the fall of p1x to the end of P2 |
| MCN, MCP | NMOS, PMOS | 0.5, 2 | 0.3 | |
| Clamps | PMOS on V_BP, NMOS on V_BN | 1, 0.5 | 0.13 | |
| C_A plate to VCM | bootstrapped NMOS | 3 | 0.13 | no series resistor |
| V_X reset | bootstrapped NMOS | 4 | 0.13 | opens first |
| VOUT reset | bootstrapped NMOS | 2 | 0.13 | opens with the VIN switch |
| VIN switch | tgate | 40 and 40 | 0.13 | opens last |
| Auto-zero | tgate, half-size dummies | 2 and 2 | 0.13 | |
| C2, C3 holds | tgates | 1 and 1 | 0.13 | |
| C_A, C_B, C1 | cap_cmim, 50 fF units | 30, 20, 6 units | | 1.5 pF, 1 pF, 0.3 pF |
| C2, C3 | cap_cmim | one 50 fF unit each | | |
| Offset capacitors | cap_cmim | two 2.13 fF units in series each | | 1.07 fF |
| Bootstrap capacitor | cap_cmim | two 50 fF units per bootstrap | | |

### 2.2 Choice of sizes

The sizes were found by hand from short transient runs of the loop, first on a scratch harness
and then with tools/ramp_study.tcl. The scratch harness is not part of the project, and a fault
of its own ran each of its cases on mismatch sample 1 of the kit's mismatch section instead of
the nominal models, so none of its figures is quoted here. Each choice below is shown again by
`tclsh tools/ramp_study.tcl variants`, which runs the amp bench at nominal on the design and on
one alternative at a time, and by the resistor sweep of section 2.4. The steps were these.

1. In the scratch runs the probe's sizing, with every switch, bootstrap and capacitor made
   real, limit-cycled at tt with 300 ohm in series with the C_A switch and at ss and -40 C
   without it. A first bootstrap cell, whose gate-lift device was driven from the boosted gate,
   stuck at ss and -40 C, and the cell was redrawn with that device driven from the phase.
2. The resistor sweep showed the loop stable in a narrow band at each condition, with no band
   common to all four. The band grew upward when the output devices were made weaker, and
   downward at slow MOS when A1 and A2 were made faster. A1 and A2 went to the same length,
   L = 0.2 um, so that their trip points move together across corners (section 2.5), and A2
   to 0.9/3 um.
3. A1 at 3/12 um drew too much current at ff. Degeneration by a kit resistor of about 1 kohm
   on each side halves A1's current at ff while it changes A1 little at slow MOS, where the
   drop across the resistor is small.
4. In the scratch runs MCN and MCP at 0.3/1.2 um took about 12 ns to slew 0.56 V at ss,
   against the 10 ns of sizing step 1, and left a slow tail in the last 5 ns of P2 (out_weak
   below). They went to 0.5/2 um.
5. The C2 and C3 holds open on their own copy of P1 after the auto-zero switch, so the
   auto-zero's charge moves V_A and the holds follow it, and the auto-zero switch got
   half-size dummies.

The table below was printed by `tclsh tools/ramp_study.tcl variants`. Each entry is the worst
of the five inputs as err_mv / ripple_mv / iavg_ua.

| Alternative | Change | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|---|
| design | | 1.15 / 0.153 / 108.7 | 2.80 / 0.185 / 68.9 | 2.68 / 0.153 / 175.3 | 3.32 / 0.011 / 50.5 |
| a1_plain | no degeneration in A1 | 4.59 / 0.222 / 154.4 | 3.62 / 0.248 / 82.7 | 6.23 / 0.230 / 297.6 | 5.75 / 0.038 / 55.3 |
| a1_narrow | A1 at 2/8 um | 3.46 / 0.233 / 95.7 | 4.57 / 0.336 / 61.2 | 2.16 / 0.134 / 155.9 | 1.74 / 1.733 / 46.4 |
| a2_small | A2 at 0.6/2 um | 1.56 / 0.215 / 102.0 | 1.85 / 0.220 / 66.3 | 1.67 / 0.201 / 160.7 | 3.94 / 0.236 / 49.2 |
| out_weak | MCN, MCP at 0.3/1.2 um | 2.68 / 0.170 / 106.1 | 3.94 / 1.123 / 66.4 | 4.12 / 0.183 / 172.7 | 6.40 / 1.921 / 49.3 |
| out_probe | MCN, MCP at 0.8/3.2 um | 2.32 / 0.236 / 110.3 | 3.16 / 0.187 / 70.4 | 3.02 / 0.223 / 177.0 | 4.97 / 0.059 / 51.3 |
| holds_with_az | holds open with the auto-zero | 4.65 / 0.163 / 108.2 | 4.27 / 0.201 / 68.7 | 6.30 / 0.167 / 173.9 | 3.30 / 0.007 / 50.5 |
| no_az_dummy | no auto-zero dummies | 4.15 / 0.142 / 108.7 | 5.09 / 0.182 / 68.9 | 4.04 / 0.155 / 175.3 | 5.66 / 0.007 / 50.5 |
| offset_one_unit | one 2.13 fF offset unit | 3.52 / 0.197 / 107.6 | 5.18 / 0.236 / 68.4 | 5.74 / 0.169 / 173.2 | 6.17 / 0.006 / 50.2 |

Every alternative meets rows 1, 2 and 4 at nominal, a1_plain by only 2.4 uA at ff. a2_small
has a smaller error at tt, ss and ff, a larger one at the crossing, and draws 14.6 uA less at
ff. Its resistor sweep (`tclsh tools/ramp_study.tcl band a2_small`) keeps the factor of 1.5, but
its upper band edges are lower (600 ohm at ff against 900 ohm), and its devices have two thirds
of the area, so the kit's mismatch law gives a trip spread about 1.2 times larger. The wider A2
was kept.

### 2.3 Rows on the schematic

The rows of the specification were run on the schematic by `signoff run signoff/ramp.toml`,
which printed SIGNOFF OPEN with every failing row in signoff/pending, and the table below gives
the worst of each. It also gives the probe's third round, whose auto-zero, offset and bootstrap
switches and capacitors were ideal.

| Row | Condition | Limit | Schematic | Probe, third round |
|---|---|---|---|---|
| out_err | tt | 10 mV | 1.15 mV | 1.44 mV |
| out_err | ss, 1.08 V, 85 C | 10 mV | 2.80 mV | 2.64 mV |
| out_err | ff, 1.32 V, -40 C | 10 mV | 2.68 mV | 5.18 mV |
| out_err_ss_cold | ss, 1.08 V, -40 C | 10 mV | 3.32 mV | 3.48 mV |
| out_err_mc | tt, 40 samples | 10 mV | 5.27 mV | 5.46 mV |
| ripple | all three corners | 2 mV | 0.185 mV (ss) | 0.13 mV |
| ripple_ss_cold | ss, 1.08 V, -40 C | 2 mV | 0.011 mV | |
| ripple_mc | tt, 40 samples | 2 mV | 0.231 mV | 0.18 mV |
| iavg | ff, 1.32 V, -40 C | 300 uA | 175.3 uA | 186 uA |
| iavg | tt | 300 uA | 108.7 uA | |

The worst nominal error, 3.32 mV at the crossing, and the worst of 40 samples, 5.27 mV, are
both under the probe's 5.18 mV and 5.46 mV, and the current at ff is under the probe's 186 uA.
At ss and 85 C alone the error is 0.16 mV above the probe's. The worst ripple is larger than
the probe's, at under a tenth of row 2. The same figures are
printed by `make spec CONFIG=ramp CORNER=all`, which runs `signoff sim` of the amp bench.

### 2.4 Stable band of the C_A branch

The resistance of the branch from the left plate of C_A to VCM in P2 decides the loop's
stability. `tclsh tools/ramp_study.tcl band` replaces the bootstrapped switch by an ideal
switch and a resistor, sweeps the resistor with the rest of the loop fixed, and runs the five
inputs at each condition. A resistance is counted as stable when the ripple of every input
meets row 2. benches/study/ca_switch.sp measures the bootstrapped switch itself at 0.6 V with
the sizes read from the schematic. The table below gives the worst ripple in mV, with the worst
error in mV in parentheses.

| Ohm | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| 100 | 0.209 (2.33) | 1.661 (4.82) | 0.237 (4.43) | 111.623 (42.05) |
| 150 | 0.133 (3.20) | 1.580 (1.32) | 0.195 (4.99) | 37.616 (9.51) |
| 200 | 0.224 (3.60) | 0.802 (2.74) | 0.187 (1.52) | 2.998 (2.84) |
| 300 | 0.179 (1.10) | 0.433 (3.77) | 0.211 (4.03) | 0.070 (4.73) |
| 450 | 0.189 (3.64) | 0.169 (2.73) | 0.223 (5.02) | 0.006 (4.30) |
| 600 | 0.239 (3.71) | 0.360 (3.20) | 0.253 (5.10) | 0.066 (5.74) |
| 900 | 0.330 (3.88) | 0.417 (4.00) | 0.326 (5.27) | 0.145 (5.98) |
| 1350 | 0.588 (4.05) | 0.985 (4.56) | 175.447 (81.08) | 31.888 (6.29) |
| 2000 | 175.316 (53.82) | 107.963 (36.86) | 230.572 (124.56) | 202.844 (66.79) |

The band of each condition and the factor from the switch to each edge are given below. An
edge is taken at the last stable resistance, so a factor is never credited beyond what the
sweep showed. At tt, ss and ff the lower edge lies under 100 ohm, the end of the sweep.

| Condition | Switch (ohm) | Band (ohm) | Factor to lower edge | Factor to upper edge |
|---|---|---|---|---|
| tt | 320.3 | 100 or less to 1350 | 3.20 or more | 4.21 |
| ss, 1.08 V, 85 C | 477.8 | 100 or less to 1350 | 4.78 or more | 2.83 |
| ff, 1.32 V, -40 C | 240.1 | 100 or less to 900 | 2.40 or more | 3.75 |
| ss, 1.08 V, -40 C | 460.3 | 300 to 900 | 1.53 | 1.96 |

The bootstrapped switch alone lies inside the band at every condition with a factor of at least
1.5 to both edges, so no kit resistor is needed in series. The least factor, 1.53 at the
crossing, is close to the rule. The bench drives VCM from an ideal source, and a source
impedance of VCM adds to the branch. The reviewer of the schematic (doc/design_review.rst,
section 4, F9) estimated that about 140 ohm of it at slow MOS and -40 C uses up the factor.

### 2.5 Offset window

`tclsh tools/ramp_study.tcl trips 100` builds A1, A2T and A2B from the schematic's own device
lines, each with its input tied to its output and A2's series device held on, and prints the
self-biased trip points and currents. It also draws 100 mismatch samples at tt and at ss and
-40 C. The table below gives the nominal figures.

| Condition | trip1 (V) | trip2T - trip1 (mV) | trip2B - trip1 (mV) | A1 (uA) | A2T (uA) | A2B (uA) |
|---|---|---|---|---|---|---|
| tt | 0.6006 | 6.32 | -9.60 | 55.5 | 25.6 | 25.8 |
| ss, 1.08 V, 85 C | 0.5421 | 3.91 | -5.53 | 28.5 | 10.8 | 10.8 |
| ff, 1.32 V, -40 C | 0.6621 | 11.52 | -13.28 | 95.8 | 54.1 | 55.4 |
| ss, 1.08 V, -40 C | 0.5401 | 2.04 | -1.42 | 13.6 | 4.6 | 4.6 |

A2's series devices move A2T's trip up and A2B's down, which widens the dead zone by 3 mV at the
crossing and by 25 mV at ff, against the 1 mV of matching that sizing step 4 asks. That step
belongs to tools/size.tcl and is open with sizing:tool. σ of trip2 - trip1 is 4.57 mV (A2T) and
5.55 mV (A2B) at tt, and 4.49 mV and 5.27 mV at ss and -40 C.

The stage was run with mismatch on every device in 40 samples of the five inputs, at tt by
`signoff run signoff/ramp.toml` (rows out_err_mc and ripple_mc) and at the crossing and at ff by
`tclsh tools/ramp_study.tcl mc ss_cold 40` and `mc ff 40`. The table below gives the worst of
the 200 runs of each.

| Condition | Worst err_mv | Worst ripple_mv | Samples over row 1 or row 2 |
|---|---|---|---|
| tt | 5.27 | 0.231 | 0 |
| ss, 1.08 V, -40 C | 6.59 | 0.457 | 0 |
| ff, 1.32 V, -40 C | 5.21 | 0.191 | 0 |

The worst current of the samples at ff was 180.0 uA.

The window of architecture section 3.3, step 5, asks that the stage settle with V_OS - 3σ and
meet row 1 with V_OS + 3σ. `tclsh tools/ramp_study.tcl offset 5.55` rebuilds the offset
capacitors of both A2 inputs from other numbers of units, and in the reversed case swaps the
phases of the offset switches so the offset changes sign. V_OS is computed as
VCM·C_os/(C_os + C2) from the kit's cap_cmim constants, and σ is the larger of the two at tt.
The table below gives the worst error and ripple in mV of the five inputs at each condition.

| Construction | C_os (fF) | V_OS (mV) | tt | ss | ff | ss, -40 C | Rows 1 and 2 |
|---|---|---|---|---|---|---|---|
| three units in series, reversed | 0.711 | -8.41 | 1.26, 0.023 | 0.97, 0.407 | 2.34, 0.007 | 2.82, 0.453 | met |
| none | 0 | 0 | 1.39, 0.221 | 1.72, 0.334 | 2.44, 0.177 | 1.57, 0.024 | met |
| three units in series | 0.711 | 8.41 | 0.37, 0.139 | 2.01, 0.164 | 1.72, 0.146 | 2.56, 0.225 | met |
| two units in series, the design | 1.066 | 12.53 | 1.15, 0.153 | 2.80, 0.185 | 2.68, 0.153 | 3.32, 0.011 | met |
| one unit | 2.132 | 24.54 | 3.52, 0.197 | 5.18, 0.236 | 5.74, 0.169 | 6.17, 0.006 | met |
| one unit of 1.3 um | 2.743 | 31.21 | 5.17, 0.158 | 6.58, 0.297 | 7.34, 0.178 | 7.88, 0.011 | met |
| one unit of 1.6 um | 4.096 | 45.44 | 8.75, 0.188 | 9.63, 0.486 | 10.73, 0.224 | 11.63, 0.239 | missed |
| one unit of 2.0 um | 6.320 | 67.34 | 13.07, 0.282 | 10.49, 0.013 | 15.30, 0.239 | 14.52, 0.209 | missed |

With V_OS = 12.53 mV and 3σ = 16.65 mV the window runs from -4.12 mV to 29.18 mV, inside the
-8.41 mV to 31.21 mV over which the rows are met, so the window is open at every condition. The
stage settles even with no offset capacitor, and with a reversed one, because A2's series
devices move A2T's trip up and A2B's down (section 2.5), which leaves a dead zone of their own.
The planted fault c2_bypass, which bypasses both offset paths and is meant to fail row 2, would
therefore be survived by the schematic. That finding stands on the pending row
fault:c2_bypass, for the part that builds the faults.

### 2.6 Checks of the bench figures

`tclsh tools/ramp_study.tcl check 0.25` runs the amp bench once at tt with vin = 0.25 V and
reads err_mv a second way, from the charge trapped at V_X. Between the fall of p1h in the third
period and the end of P2 the charge at V_X is conserved, so the output follows from the moves
of V_X, of A1's input and of the C_A plate, weighted by C_A, C_B and C1 from the kit's cap_cmim
constants. The bench gave 1.1456 mV and the charge reading 1.1424 mV.

iavg_ua at the same point was 108.72 uA, of which 93.38 uA was mean I(VDD) and 15.34 uA the
magnitude of mean I(VCM), printed by `signoff run signoff/ramp.toml`. The hand check below takes
each term from a capacitor value or from the operating points of section 2.5.

| Term | Arithmetic | Current (uA) |
|---|---|---|
| A1 at its trip point, whole period | 55.5 uA | 55.5 |
| A2T and A2B, from the fall of p1x to the end of P2 | (25.6 + 25.8) uA x 26 ns / 50 ns | 26.7 |
| MCP lifting C_OUT by 0.5625 V each period | 0.8 pF x 0.5625 V / 50 ns | 9.0 |
| VIN switch gates | 2 x 0.1 pF x 1.2 V / 50 ns | 4.8 |
| Phase logic and bootstraps | about 0.25 pF x 1.2 V / 50 ns | 6.0 |
| VDD total | | 102.0 |
| VCM, C_A·vin in P1 and again in P2, C_LOAD·1.5·vin in P1 | (2 x 1.5 pF x 0.25 V + 0.2 pF x 0.375 V) / 50 ns | 16.5 |

The hand sum of VDD is 102.0 uA against the bench's 93.38 uA, and the VCM term 16.5 uA into VCM
against 15.34 uA, which the bench also shows flowing into VCM at vin = 0.25 V and out of it at
-0.25 V. Both terms agree within 10 %. The A2 term is an upper bound, because A2 sits a few
millivolts off its trip point in P2, and the gate capacitance takes the kit's 2.24 nm oxide.

### 2.7 Warm-up periods

`tclsh tools/ramp_study.tcl warmup` runs the amp bench with five warm-up periods beside the two
of the bench, at every condition and input. The largest difference was 0.0434 mV in err_mv,
0.0012 mV in ripple_mv and 0.006 uA in iavg_ua, so two warm-up periods are enough.

### 2.8 Run time and CI budget

`tclsh tools/ramp_study.tcl times build/signoff/ramp/spec/amp` reads the wall time of each amp
run of `signoff run signoff/ramp.toml` from the times its deck and its log were written, with
eight runs at a time on eight cores. The table below gives it.

| Runs | Count | Least (s) | Median (s) | Most (s) |
|---|---|---|---|---|
| tt, nominal and 40 samples | 205 | 6 | 9 | 13 |
| ss, 1.08 V, 85 C | 5 | 8 | 8 | 10 |
| ff, 1.32 V, -40 C | 5 | 9 | 10 | 13 |
| ss, 1.08 V, -40 C | 5 | 7 | 8 | 12 |

The slowest run was ff at vin = 0.1 V, 13 s. No run fell back to a transient operating point,
because the bench sets a shunt and a nodeset and starts with gmin stepping. The whole run took
253 s of wall time and 32.9 core-minutes, 9.0 s of CPU per amp run.

`.ci/run` on a clean clone took 231 s of wall time on eight cores, of which 202 s was
`signoff run signoff/ramp.toml` (commit 93c740b, whose test step failed on a fixture that
.gitignore had hidden, mended in the next commit). Under `taskset -c 0,1` it took 894 s, of which
829 s was the ramp run (commit 883a2a2). Both runs ended in SIGNOFF OPEN for ramp with every
failing row listed in signoff/pending.

The budget of Betra architecture, section 12, counts about 330 amp-equivalent runs for the
locked table and the three spec faults, about 20 runs of the own crossing rows, about 7
core-minutes of noise and about 5 core-minutes of DRC, LVS and extraction. Taken at the slowest
schematic run, 13 s at ff and -40 C, the runs need 75.8 core-minutes and the whole 87.8
core-minutes, or 44 minutes on 2 cores, inside the 50 minutes that section 12 allows for CI.
The extracted block is not built yet, and its runs will be slower. CI fits 60 minutes on 2
cores only while an extracted amp run takes at most about 18 s, 1.4 times the slowest schematic
run, so the budget must be measured again in the ramp layout part.
