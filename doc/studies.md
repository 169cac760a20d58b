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
p1v to fall, and P1 inside waits for P2 to fall. Every gate between EN, P1 and P2 and the
signals that the analog part takes is in the subcircuit ramp_phase, which ramp instances
once. The C_A plate switch and the V_X and VOUT resets are NMOS devices
whose gates are bootstrapped to about VCM + VDD by the cell ramp_boot, instanced three times
and driven from copies of the gated phases. Its pull-down device is
protected by a series NMOS with its gate at VDD, and the PMOS devices on the boosted plate sit in
an n-well tied to that plate. The VOUT reset's gate is fed from its bootstrap through a kit
resistor of about 26 kohm, so the gate passes VDD only as VOUT comes up to VCM
(section 2.12). Every capacitor is the kit's cap_cmim, built from the 50 fF unit
of the capacitor array where it is large and from the minimum unit where it is small. A
half-size dummy on V_X, driven by the complement of the V_X reset's phase, takes up the charge
that the reset releases when it opens.

Every row at 20 MS/s is measured with the clocking of benches/amp.sp, wake.sp and off.sp, in
which P1 is high for 24 ns and P2 for 25 ns of each 50 ns period at the 50 % points, 0.5 ns
apart, with 100 ps edges, and P1 and P2 must not overlap.
VIN must keep its value until P2 inside has risen, which with the drawn phase logic is 1.7 ns
(ff) to 4.1 ns (ss) after P1 falls, the p1v delay plus the p2i delay of the extracted cells
in section 2.13, and a change of VIN before then fails row 1. The rows are measured with VCM
from an ideal source. VCM takes the charge of C_A at the start of every P2, so a 50 Ω source
without a capacitor at the pin fails row 2 at ss.

The schematic departs from Betra architecture, section 3.2, in that A1 is degenerated by a
kit resistor on each side, A1 and A2 are at L = 0.2 um, the C2 and C3 holds open on a copy of
P1 of their own, A2's series devices conduct from the fall of the earliest copy of P1, and the
C_A branch has no series resistor. A2 is not auto-zeroed, because that would remove the offset
that trip matching and the planted fault a2p_half act on, and its NMOS is at least 0.3 um wide
to limit the spread of its trip point under mismatch.

With EN low every bootstrap stays precharged and off, three 1 um tgates tie V_X, VOUT and the
C_A plate to VCM, and a NAND2 gate closes the C2 and C3 holds. Section 2.8 describes the
power-down.

The figures of sections 2.2, 2.5, 2.6 and 2.7, and the alternatives of sections 2.9 and 2.10,
were printed on the schematic before the repairs of section 2.12, which moved the worst figure
of row 1 by at most 0.33 mV (section 2.3). The other sections give the figures after the
repairs, beside those before where they moved.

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
| V_X dummy | NMOS, drain and source on V_X | 2 | 0.13 | gate on the complement of the V_X reset's phase |
| VOUT reset | bootstrapped NMOS | 6 | 0.13 | opens with the VIN switch, gate through rppd 0.5 x 50 um, about 26 kohm |
| VIN switch | tgate | 40 and 40 | 0.13 | opens last |
| Auto-zero | tgate, half-size dummies | 2 and 2 | 0.13 | |
| C2, C3 holds | tgates | 1 and 1 | 0.13 | |
| Power-down holds | tgates from V_X, VOUT and the C_A plate to VCM | 1 and 1 | 0.13 | closed while EN is low |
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
6. With the power-down, the V_X reset got a half-size dummy (no_vx_dummy and vx_dummy_wide
   below), and the P1 switches were run against the wake at the crossing (section 2.9).

The table below was printed by `tclsh tools/ramp_study.tcl variants`. Each entry is the worst
of the five inputs as err_mv / ripple_mv / iavg_ua.

| Alternative | Change | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|---|
| design | | 0.97 / 0.131 / 110.4 | 2.50 / 0.172 / 70.2 | 2.87 / 0.153 / 177.3 | 2.41 / 0.042 / 51.7 |
| a1_plain | no degeneration in A1 | 3.30 / 0.223 / 156.1 | 3.69 / 0.236 / 84.1 | 5.15 / 0.230 / 299.7 | 4.88 / 0.033 / 56.6 |
| a1_narrow | A1 at 2/8 um | 2.66 / 0.251 / 97.4 | 3.98 / 0.511 / 62.6 | 1.20 / 0.199 / 157.9 | 1.69 / 1.423 / 47.7 |
| a2_small | A2 at 0.6/2 um | 1.03 / 0.216 / 103.6 | 1.54 / 0.235 / 67.7 | 2.67 / 0.202 / 162.6 | 3.68 / 0.193 / 50.5 |
| out_weak | MCN, MCP at 0.3/1.2 um | 3.06 / 0.192 / 107.7 | 3.53 / 1.089 / 67.8 | 4.90 / 0.171 / 174.7 | 5.16 / 2.211 / 50.6 |
| out_probe | MCN, MCP at 0.8/3.2 um | 1.67 / 0.231 / 112.0 | 2.80 / 0.278 / 71.8 | 3.24 / 0.227 / 178.9 | 4.23 / 0.037 / 52.5 |
| holds_with_az | holds open with the auto-zero | 4.56 / 0.143 / 109.7 | 4.03 / 0.193 / 70.1 | 6.00 / 0.170 / 175.8 | 2.36 / 0.023 / 51.7 |
| no_az_dummy | no auto-zero dummies | 3.88 / 0.133 / 110.4 | 4.83 / 0.175 / 70.2 | 3.48 / 0.153 / 177.3 | 4.79 / 0.031 / 51.8 |
| offset_one_unit | one 2.13 fF offset unit | 3.88 / 0.165 / 109.2 | 4.75 / 0.229 / 69.8 | 5.87 / 0.169 / 175.2 | 5.36 / 0.006 / 51.4 |
| no_vx_dummy | no dummy at V_X | 1.54 / 0.132 / 110.3 | 3.22 / 0.173 / 70.2 | 1.43 / 0.153 / 177.2 | 3.51 / 0.028 / 51.7 |
| vx_dummy_wide | V_X dummy at 4 um | 1.78 / 0.132 / 110.4 | 2.35 / 0.172 / 70.3 | 3.93 / 0.152 / 177.3 | 2.78 / 0.074 / 51.8 |

Every alternative but out_weak meets rows 1, 2 and 4 at nominal, a1_plain row 4 by only
0.3 uA at ff. out_weak misses row 2 at the crossing with 2.211 mV. a2_small has a smaller error
at ss and ff, a larger one at tt and at the crossing, and draws 14.7 uA less at ff. Its
resistor sweep (`tclsh tools/ramp_study.tcl band a2_small`) keeps the factor of 1.5, but its
upper band edges are lower (900 ohm at tt and ss and 600 ohm at ff, against 1350, 1350 and
900 ohm), and its devices have two thirds of the area, so the kit's mismatch law gives a trip
spread about 1.2 times larger. The wider A2 was kept.

The dummy at V_X takes up the charge of the V_X reset. Without it the worst error is 3.51 mV,
at the crossing, and with a dummy of the reset's full width 3.93 mV, at ff, against 2.87 mV
with the half-size dummy of the design. The half-size dummy lowers the worst error at the
crossing from 3.51 mV to 2.41 mV and at ss from 3.22 mV to 2.50 mV, and raises it at ff from
1.43 mV to 2.87 mV. The reading of the schematic (Design review, section 4, F1) reported that
a 2 um dummy cut the worst of six points from 2.20 mV to 1.42 mV, from runs that are not kept.

The table was printed on the schematic before the repairs of section 2.12, which changed the
bootstrap drives and the VOUT reset and none of the devices that the alternatives replace.

Forced into the netlist, the planted fault a2p_half moved the output by less than 1 mV in the
first review (Design review, section 1, R10), and below 0.25 um the trip point of A2 is not
monotonic in width. The PMOS fingers of A2 are therefore to be found by a bracketed search that
checks monotonicity first, which is a test of tools/size.tcl, open with sizing:tool.

### 2.3 Rows on the schematic

The rows of the specification were run on the schematic by `signoff run signoff/ramp.toml`,
which printed SIGNOFF OPEN with every failing row in signoff/pending, and the table below gives
the worst of each. The column before the repairs is the run on the schematic of commit
b8c4bb6, and the column after it the run on the schematic with the repairs of section 2.12.
It also gives the probe's third round, whose auto-zero, offset and bootstrap switches and
capacitors were ideal.

| Row | Condition | Limit | Before the repairs | After the repairs | Probe, third round |
|---|---|---|---|---|---|
| out_err | tt | 10 mV | 0.97 mV | 1.17 mV | 1.44 mV |
| out_err | ss, 1.08 V, 85 C | 10 mV | 2.50 mV | 2.33 mV | 2.64 mV |
| out_err | ff, 1.32 V, -40 C | 10 mV | 2.87 mV | 3.20 mV | 5.18 mV |
| out_err_ss_cold | ss, 1.08 V, -40 C | 10 mV | 2.41 mV | 2.29 mV | 3.48 mV |
| out_err_mc | tt, 40 samples | 10 mV | 4.15 mV | 4.48 mV | 5.46 mV |
| ripple | all three corners | 2 mV | 0.172 mV (ss) | 0.212 mV (ff) | 0.13 mV |
| ripple_ss_cold | ss, 1.08 V, -40 C | 2 mV | 0.042 mV | 0.056 mV | |
| ripple_mc | tt, 40 samples | 2 mV | 0.240 mV | 0.209 mV | 0.18 mV |
| wake | all three corners | 10 mV | 2.90 mV (ss) | 2.74 mV (ss) | |
| wake_ss_cold | ss, 1.08 V, -40 C | 10 mV | 2.81 mV | 2.61 mV | |
| iavg | ff, 1.32 V, -40 C | 300 uA | 177.3 uA | 177.5 uA | 186 uA |
| iavg | tt | 300 uA | 110.4 uA | 110.5 uA | |
| ioff | all three corners | 1 uA | 0.0231 uA (ff) | 0.0241 uA (ss) | |
| ioff_ff_hot | ff, 1.32 V, 85 C | 1 uA | 0.172 uA | 0.188 uA | |
| err40, stretch | all three corners | 10 mV | 6.56 mV (ss) | 6.34 mV (ss) | |
| ripple40, stretch | all three corners | 2 mV | 155.2 mV (ss), missed | 146.6 mV (ss), missed | |

After the repairs the worst nominal error is 3.20 mV at ff and the worst of 40 samples
4.48 mV, both under the probe's 5.18 mV and 5.46 mV, and the current at ff is under the
probe's 186 uA. The worst ripple is larger than the probe's, at under a ninth of row 2. Rows 3
and 5 are described in sections 2.8 and 2.9, and the 40 MS/s rows in section 2.10. The same
figures are printed by `make spec CONFIG=ramp CORNER=all`, which runs `signoff sim` of each
bench of ramp.

### 2.4 Stable band of the C_A branch

The resistance of the branch from the left plate of C_A to VCM in P2 decides the loop's
stability. `tclsh tools/ramp_study.tcl band` replaces the bootstrapped switch by an ideal
switch and a resistor, sweeps the resistor with the rest of the loop fixed, and runs the five
inputs at each condition. A resistance is counted as stable when the ripple of every input
meets row 2. benches/study/ca_switch.sp measures the bootstrapped switch itself at 0.6 V with
the sizes read from the schematic. The table below gives the worst ripple in mV, with the worst
error in mV in parentheses, on the schematic with the repairs of section 2.12.

| Ohm | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| 100 | 0.192 (2.83) | 1.842 (4.12) | 0.238 (5.15) | 111.301 (38.60) |
| 150 | 0.178 (3.27) | 1.613 (1.85) | 0.191 (5.37) | 37.068 (11.16) |
| 200 | 0.230 (3.51) | 0.789 (2.56) | 0.213 (2.21) | 2.528 (2.92) |
| 300 | 0.174 (1.04) | 0.416 (3.05) | 0.209 (4.93) | 0.071 (3.87) |
| 450 | 0.192 (3.50) | 0.156 (2.26) | 0.223 (5.43) | 0.006 (3.39) |
| 600 | 0.239 (3.56) | 0.355 (2.65) | 0.255 (5.51) | 0.062 (4.47) |
| 900 | 0.333 (3.73) | 0.419 (3.32) | 0.325 (5.67) | 0.152 (4.91) |
| 1350 | 0.588 (4.03) | 1.014 (3.88) | 173.066 (20.94) | 120.019 (27.28) |
| 2000 | 172.889 (89.30) | 108.688 (45.26) | 226.498 (119.84) | 201.730 (72.18) |

The band of each condition and the factor from the switch to each edge are given below, with
the factors before the repairs beside them. An edge is taken at the last stable resistance, so
a factor is never credited beyond what the sweep showed. At tt, ss and ff the lower edge lies
under 100 ohm, the end of the sweep.

| Condition | Switch (ohm) | Band (ohm) | Factor to lower edge | Factor to upper edge | Before the repairs |
|---|---|---|---|---|---|
| tt | 320.3 | 100 or less to 1350 | 3.20 or more | 4.21 | 3.20 or more, 4.21 |
| ss, 1.08 V, 85 C | 477.8 | 100 or less to 1350 | 4.78 or more | 2.83 | 3.19, 2.83 |
| ff, 1.32 V, -40 C | 240.1 | 100 or less to 900 | 2.40 or more | 3.75 | 2.40 or more, 3.75 |
| ss, 1.08 V, -40 C | 460.3 | 300 to 900 | 1.53 | 1.96 | 1.53, 1.96 |

The bootstrapped switch alone lies inside the band at every condition with a factor of at least
1.5 to both edges, so no kit resistor is needed in series. The least factor, 1.53 at the
crossing, is close to the rule. The bench drives VCM from an ideal source, and a source
impedance of VCM adds to the branch. The reviewer of the schematic (Design review,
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
| tt | 4.15 | 0.240 | 0 |
| ss, 1.08 V, -40 C | 5.20 | 0.671 | 0 |
| ff, 1.32 V, -40 C | 5.44 | 0.209 | 0 |

The worst current of the samples at ff was 181.0 uA.

The window of architecture section 3.3, step 5, asks that the stage settle with V_OS - 3σ and
meet row 1 with V_OS + 3σ. `tclsh tools/ramp_study.tcl offset 5.55` rebuilds the offset
capacitors of both A2 inputs from other numbers of units, and in the reversed case swaps the
phases of the offset switches so the offset changes sign. V_OS is computed as
VCM·C_os/(C_os + C2) from the kit's cap_cmim constants, and σ is the larger of the two at tt.
The table below gives the worst error and ripple in mV of the five inputs at each condition.

| Construction | C_os (fF) | V_OS (mV) | tt | ss | ff | ss, -40 C | Rows 1 and 2 |
|---|---|---|---|---|---|---|---|
| three units in series, reversed | 0.711 | -8.41 | 1.11, 0.031 | 0.50, 0.490 | 2.79, 0.007 | 2.32, 0.338 | met |
| none | 0 | 0 | 1.27, 0.221 | 1.24, 0.422 | 2.91, 0.190 | 0.82, 0.067 | met |
| three units in series | 0.711 | 8.41 | 0.41, 0.123 | 1.69, 0.159 | 1.98, 0.145 | 1.70, 0.185 | met |
| two units in series, the design | 1.066 | 12.53 | 0.97, 0.131 | 2.50, 0.172 | 2.87, 0.153 | 2.41, 0.042 | met |
| one unit | 2.132 | 24.54 | 3.88, 0.165 | 4.75, 0.229 | 5.87, 0.169 | 5.36, 0.006 | met |
| one unit of 1.3 um | 2.743 | 31.21 | 5.53, 0.194 | 6.14, 0.291 | 7.55, 0.179 | 7.14, 0.011 | met |
| one unit of 1.6 um | 4.096 | 45.44 | 8.99, 0.181 | 9.22, 0.448 | 11.20, 0.205 | 10.48, 0.521 | missed |
| one unit of 2.0 um | 6.320 | 67.34 | 13.42, 0.279 | 10.94, 0.017 | 16.27, 0.234 | 14.23, 0.085 | missed |

With V_OS = 12.53 mV and 3σ = 16.65 mV the window runs from -4.12 mV to 29.18 mV, inside the
-8.41 mV to 31.21 mV over which the rows are met, so the window is open at every condition. The
stage settles even with no offset capacitor, and with a reversed one, because A2's series
devices move A2T's trip up and A2B's down (section 2.5), which leaves a dead zone of their own.
The planted fault c2_bypass, which bypasses both offset paths and is meant to fail row 2, would
therefore be survived by the schematic. That finding stands on the pending row
fault:c2_bypass, for the part that builds the faults.

The reading of the schematic (Design review, section 4, F2) moved both edges of the dead zone
out by 3σ and reported 7.6 mV at the crossing and 7.3 mV at ff. Those runs were made outside
the project and are not kept.

### 2.6 Checks of the bench figures

`tclsh tools/ramp_study.tcl check 0.25` runs the amp bench once at tt with vin = 0.25 V and
reads err_mv a second way, from the charge trapped at V_X. Between the fall of p1h in the third
period and the end of P2 the charge at V_X is conserved, so the output follows from the moves
of V_X, of A1's input and of the C_A plate, weighted by C_A, C_B and C1 from the kit's cap_cmim
constants. The bench gave 0.8189 mV and the charge reading 0.8143 mV.

iavg_ua at the same point was 110.36 uA, of which 94.85 uA was mean I(VDD) and 15.51 uA the
magnitude of mean I(VCM), printed by `signoff run signoff/ramp.toml`. The hand check below takes
each term from a capacitor value or from the operating points of section 2.5.

| Term | Arithmetic | Current (uA) |
|---|---|---|
| A1 at its trip point, whole period | 55.5 uA | 55.5 |
| A2T and A2B, from the fall of p1x to the end of P2 | (25.6 + 25.8) uA x 26 ns / 50 ns | 26.7 |
| MCP lifting C_OUT by 0.5625 V each period | 0.8 pF x 0.5625 V / 50 ns | 9.0 |
| VIN switch gates | 2 x 0.1 pF x 1.2 V / 50 ns | 4.8 |
| Phase logic, power-down gates and bootstraps | about 0.28 pF x 1.2 V / 50 ns | 6.7 |
| VDD total | | 102.7 |
| VCM, C_A·vin in P1 and again in P2, C_LOAD·1.5·vin in P1 | (2 x 1.5 pF x 0.25 V + 0.2 pF x 0.375 V) / 50 ns | 16.5 |

The hand sum of VDD is 102.7 uA against the bench's 94.85 uA, and the VCM term 16.5 uA into VCM
against 15.51 uA, which the bench also shows flowing into VCM at vin = 0.25 V and out of it at
-0.25 V. Both terms agree within 10 %. The A2 term is an upper bound, because A2 sits a few
millivolts off its trip point in P2, and the gate capacitance takes the kit's 2.24 nm oxide.

### 2.7 Warm-up periods

`tclsh tools/ramp_study.tcl warmup` runs the amp bench with five warm-up periods beside the two
of the bench, at every condition and input. The largest difference was 0.0205 mV in err_mv,
0.0067 mV in ripple_mv and 0.012 uA in iavg_ua, so two warm-up periods are enough.

### 2.8 Power-down

P1 and P2 are gated by EN inside the block. With EN low the two NAND3 gates hold every copy of
P1 and P2 low, so nothing inside toggles while the clocks run. The bootstraps are driven from
those copies, so each stays precharged and off, and the 1 um tgates hold V_X, VOUT and the
C_A plate at VCM. A NAND2 gate closes the C2 and C3 holds. The level of every node in
power-down is given in the table below.

| Node | Level | Driven by |
|---|---|---|
| V_X, VOUT, left plate of C_A | VCM | 1 um tgates |
| VIN switch, V_X and VOUT resets, C_A plate switch | open | p1vd low, p1vb high, bootstraps off |
| A1 input | VSS | NMOS on enb, so A1 draws no current |
| V_A, A2T and A2B inputs | VDD | A1's PMOS, through the closed holds |
| V_BP, V_BN | VDD, VSS | the clamps, so MCP and MCN are off |
| A2 series devices | off | ser low, serb high |
| Offset capacitor plates | VCM (A2T side), VSS (A2B side) | offset switches |
| Bootstrap capacitors | charged to VDD, switch gate at VSS | their own precharge |

C_A and C_B therefore hold no charge in power-down. Only the midpoints of the series offset
capacitors have no DC path, as in operation (Design review, section 4, F7). Every level in the
table is reached after a power-up with EN low as well as after a power-down entered from
operation (section 2.12).

Before the repairs of section 2.12, power-down closed the resets and the C_A plate switch
through their bootstraps, and the lift of those gates leaked away within about 9 us at ff and
85 °C, which is why the tgates were added. The bootstraps are now off in power-down, and
`tclsh tools/ramp_study.tcl hold` reads their state in the off bench at ff, 1.32 V and 85 °C
from 328 ns to 828 ns after EN falls. VDD stood above every boosted plate by less than
0.1 mV and every switch gate stayed within 0.1 mV of VSS, at both inputs.

The same command solves the operating point with EN, P1 and P2 low, which is the state that a
power-down of unlimited length settles to. The table below gives the offset of V_X, VOUT and
the C_A plate from VCM in mV, at vin = -0.25 V, with and without the 1 um tgates, after the
repairs. The gate of every bootstrapped switch sits at 0.000 V in both.

| Condition | With the tgates | Without the tgates |
|---|---|---|
| ff, 1.32 V, 85 °C | 0.000, -0.005, 0.000 | -144.8, -514.7, 118.1 |
| tt, 1.2 V, 27 °C | 0.000, -0.001, -0.001 | -397.6, -541.3, -445.6 |
| ss, 1.08 V, -40 °C | -0.005, -0.009, -0.009 | -558.8, -598.7, -578.1 |

With the bootstraps off, the tgates alone hold the three nodes, and without them the nodes
drift towards the rails through the leakage of the open switches and the benches' 10 Gohm
shunts at every condition. The tgates keep the state that EN rises from independent of how
long the block was off.

The power-down current is measured by benches/off.sp, which enters power-down from operation
as wake does and averages the current over the ten periods from 200 ns to 700 ns after EN
falls, at vin = -0.25 V and +0.25 V. The two inputs are there because a tgate that went on
switching in power-down would let C_A pump charge from VCM, several times the 1 uA of row 5 at
vin = -0.25 V, and at vin = 0 that charge vanishes (Design review, section 1, R6). The deck
enters power-down from operation because one that started with EN low would let the operating
point place each undriven node at its leakage level, and a node such as V_BP that kept MCP on
while VOUT slews would show in no bench (Design review, section 2, S2). `signoff run
signoff/ramp.toml` printed the figures below, in uA, the worse of the two inputs at each
condition, after the repairs of section 2.12 and before them.

| Condition | ioff_ua | Before the repairs | Limit |
|---|---|---|---|
| tt, 1.2 V, 27 °C | 0.0162 | 0.0195 | 1 |
| ss, 1.08 V, 85 °C | 0.0241 | 0.0194 | 1 |
| ff, 1.32 V, -40 °C | 0.0204 | 0.0231 | 1 |
| ff, 1.32 V, 85 °C (ioff_ff_hot) | 0.1876 | 0.1723 | 1 |

The repairs raised the current at ff and 85 °C by 15.3 nA. A scratch run of the off deck
there on the schematic of commit b8c4bb6 with only the bootstrap drives changed (D1) printed
0.1876 uA, so the rise is D1's. An off bootstrap holds its 1 um MTG and MH2 against the full
supply, where the bootstraps left on in power-down held their devices at 0.6 V to 0.8 V.

The off deck limits its time step to 0.2 ns, because nothing inside switches in power-down.
`tclsh tools/ramp_study.tcl hold` runs it at ff and 85 °C with the 50 ps of amp as well, and
ioff_ua moved from 0.18758 uA to 0.18777 uA, by 0.1 %.

The benches' shunts draw part of this. `tclsh tools/ramp_study.tcl powerdown` runs the off
deck again with 1 Tohm shunts, which lowered ioff_ua by 0.0123 uA at tt and by 0.0137 uA at
ff and 85 °C after the repairs (0.0153 uA and 0.0170 uA before them). The larger shunts leave the operating point unsolved at ff and -40 °C, so the
bench keeps 10 Gohm and its figure errs high.

The off-current at ff and 85 °C was checked by hand against the leakage of section 1, on the
schematic before the repairs. The off-state devices were listed by reading each instance of the schematic at its power-down
levels. Those with the full supply across them are 19.4 um of NMOS (15.5 um in the phase
logic, the auto-zero switch, A2T's series device and the bootstrap pull-downs, 3 um in A1 and
0.9 um in the delay inverters) and 22.0 um of PMOS (17.2 um in the drivers, the auto-zero
switch and the NOR gate, 3 um in A2B and 1.8 um in the delay inverters). At 1.879 nA/um and
4.259 nA/um that is 36.5 nA plus 93.7 nA, or 130.1 nA. The devices that hold a node at VCM
against a rail are 4.5 um of NMOS and 3.5 um of PMOS, and they add at most 23.4 nA, for
153.5 nA. The bench printed 172.3 nA, of which 17.0 nA is the shunts, which leaves 155.2 nA
of devices, 1.01 to 1.19 times the hand figure. Devices at L = 0.2 um and 0.5 um were counted
at the figure of L = 0.13 um, and the NAND3 stacks see the full supply only half the time.

`tclsh tools/ramp_study.tcl powerdown` also runs the off deck with EN low for 2 us before the
ten periods are averaged, at every condition and both inputs. After the repairs the largest
difference from the bench was 0.0083 uA, at ss with vin = 0.25 V, where the bench's figure is
the higher, because the 1 um tgates are still pulling V_X, VOUT and the C_A plate to VCM in
its window. Before the repairs it was 0.00078 uA.

### 2.9 Wake

benches/wake.sp runs the amp clocks with EN high for two periods. EN falls 3 ns into the third
P2, at 128 ns, and the bench prints as move_mv how far VOUT moves in the nanosecond around
that instant, from 7.8 mV (ff, vin = -0.25 V) to 172 mV (tt, vin = -0.25 V) in the twenty
runs of `signoff run signoff/ramp.toml` after the repairs of section 2.12. EN rises with P2 at 325 ns, the P2 edge 197 ns later, and the
amplify phase that starts 50 ns after that is measured as in amp. The first P2 after EN rises
has no sample to amplify and an A1 that has not been auto-zeroed, and its output is not used.
The following P1 resets V_X and VOUT, auto-zeroes A1 from VSS and samples VIN onto an empty
C_A, which is the case of review finding V1.

`signoff run signoff/ramp.toml` printed the figures below after the repairs of section 2.12,
worst of the five inputs, beside row 1 of the amp bench from the same run and the wake figure
before the repairs.

| Condition | wake err_mv | Input (V) | amp err_mv | wake err_mv before the repairs | Limit |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 1.64 | 0.02 | 1.17 | 1.47 | 10 |
| ss, 1.08 V, 85 °C | 2.74 | 0.02 | 2.33 | 2.90 | 10 |
| ff, 1.32 V, -40 °C | 2.44 | -0.1 | 3.20 | 2.09 | 10 |
| ss, 1.08 V, -40 °C (wake_ss_cold) | 2.61 | -0.1 | 2.29 | 2.81 | 10 |

`tclsh tools/ramp_study.tcl powerdown` runs the wake deck with 1997 ns of power-down beside
the 197 ns of the bench, at every condition and input. After the repairs the largest difference
was 0.25 mV, at ss, -40 °C and vin = 0.25 V, and at most 0.005 mV at the locked corners. Before
them it was 0.0033 mV. With the bootstraps off in power-down only the 1 um tgates, 75 kohm at
ss and -40 °C, pull V_X, VOUT and the C_A plate to VCM, and they have not settled there after
197 ns (section 2.12).

Review finding V1 (Design review, section 3) also named an input sequence of the review's
own, which was not run in the project.

The P1 switches were sized against the wake at the crossing. `tclsh tools/ramp_study.tcl
wakesizes` runs wake and amp at ss, 1.08 V and -40 °C on the design and on smaller VIN
switches or a smaller V_X reset. The table below gives the worst error of the five inputs
in mV.

| Variant | Change | wake, worst | amp, worst | wake at -0.25, -0.1, 0.02, 0.1, 0.25 V |
|---|---|---|---|---|
| design | VIN switch 40 um tgate, V_X reset 4 um | 2.81 | 2.41 | 2.22, 2.81, 2.46, 1.33, 0.82 |
| vin_20 | VIN switch 20 um tgate | 3.10 | 4.28 | 2.58, 3.10, 0.08, 0.29, 1.14 |
| vin_10 | VIN switch 10 um tgate | 33.53 | 24.86 | 2.86, 1.19, 33.53, 0.41, 1.38 |
| vx_1 | V_X reset 1 um, dummy 0.5 um | 1.99 | 3.06 | 0.43, 1.39, 1.06, 1.99, 1.05 |

The sample left behind by the first P1 after power-down is not what limits the P1 switches.
With the V_X reset at a quarter of its width the wake is still within 1.1 mV of the steady
state. With a 10 um VIN switch the error reaches 24.9 mV in amp and 33.5 mV in wake, each at
one input. The VIN switch is open in P2, so the change can act only through the capacitance
of its junctions on the left plate of C_A, which lies in the C_A branch of section 2.4. The
40 um tgate was kept, and the layout must not take capacitance off that node without a new
sweep.

### 2.10 40 MS/s

benches/amp40.sp is the amp bench with a 25 ns period, P2 high for 12.5 ns and P1 for 11.5 ns
between 50 % points, and the third amplify phase measured. Its rows err40 and ripple40 are
stretch rows and gate nothing. `signoff run signoff/ramp.toml` printed the figures below
after the repairs of section 2.12, worst of the five inputs, beside those before.

| Condition | err_mv | ripple_mv | err_mv, ripple_mv before the repairs |
|---|---|---|---|
| tt, 1.2 V, 27 °C | 1.69 | 0.597 | 1.32, 0.587 |
| ss, 1.08 V, 85 °C | 6.34 | 146.6 | 6.56, 155.2 |
| ff, 1.32 V, -40 °C | 3.10 | 0.574 | 2.78, 0.257 |

err40 is met at every corner and ripple40 is missed at ss, by 146.6 mV at vin = -0.25 V and
105.1 mV at +0.25 V, where the step is largest, and by 10.0 mV at -0.1 V. The window of the
last 5 ns starts 7.5 ns after P2 rises, and at ss the stage is still slewing and ringing
there. The delay chain also takes 1 ns to 2.35 ns from the phase (Design review,
section 4, F5). `tclsh tools/ramp_study.tcl fast` runs the bench
with MCN and MCP at 0.8/3.2 um and with the delay inverters at L = 0.25 um, and the table
below gives the worst err_mv and ripple_mv of the five inputs. It was printed on the
schematic before the repairs of section 2.12.

| Variant | Change | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|---|
| design | | 1.32, 0.587 | 6.56, 155.2 | 2.78, 0.257 | 4.85, 78.9 |
| out_probe | MCN and MCP at 0.8/3.2 um | 2.62, 2.332 | 3.82, 31.4 | 3.17, 0.922 | 6.18, 71.9 |
| dly_short | delay inverters at L = 0.25 um | 5.59, 0.390 | 5.31, 84.4 | 6.54, 0.270 | 3.08, 78.7 |

The larger output devices cut the ripple at ss to a fifth and raise it at tt over 2 mV, and
the shorter delay chain roughly halves it at ss and doubles the error at tt and ff.

Neither change was taken, because both move the stable band of the C_A branch at 20 MS/s,
where rows 1 and 2 gate, and the 40 MS/s rows are stretch rows.

### 2.11 Run time and CI budget

`tclsh tools/ramp_study.tcl times build/signoff/ramp/spec/BENCH` reads the wall time of each
run of a bench of `signoff run signoff/ramp.toml` from the times its deck and its log were
written, with eight runs at a time on eight cores. The table below gives it for the run that
`.ci/run` made on a clean clone of commit 2655b27, whose figures equal those of section 2.3.

| Bench | Runs | Count | Least (s) | Median (s) | Most (s) |
|---|---|---|---|---|---|
| amp | tt, nominal and 40 samples | 205 | 9 | 14 | 22 |
| amp | ss, 1.08 V, 85 C | 5 | 10 | 15 | 17 |
| amp | ff, 1.32 V, -40 C | 5 | 13 | 13 | 18 |
| amp | ss, 1.08 V, -40 C | 5 | 9 | 11 | 13 |
| wake | tt | 5 | 26 | 31 | 35 |
| wake | ss, 1.08 V, 85 C | 5 | 27 | 30 | 33 |
| wake | ff, 1.32 V, -40 C | 5 | 24 | 33 | 36 |
| wake | ss, 1.08 V, -40 C | 5 | 26 | 28 | 33 |
| off | tt, ss, ff, ff at 85 C | 4 | 31 | 34 | 36 |
| amp40 | tt, ss, ff | 15 | 7 | 9 | 11 |

No run fell back to a transient operating point, because every bench sets a shunt and a
nodeset and starts with gmin stepping. The median amp run took 9 s on the schematic of commit
b20e032, as this section recorded it there, and takes 14 s now. The power-down added 31
transistors to the 102 of that schematic, counted from the two netlists. The ramp run of section 2.3 took 8 min 16 s of wall time and 64.4
core-minutes.

`.ci/run` on that clean clone took 541 s of wall time on eight cores, of which 501 s was
`signoff run signoff/ramp.toml`, which ended in SIGNOFF OPEN with every failing row listed in
signoff/pending. Under `taskset -c 0,1` the same commit took 1506 s, of which 1435 s was the
ramp run, while `make spec CONFIG=ramp CORNER=all` ran on the other six cores for its first
twelve minutes.

After the repairs of section 2.12, `.ci/run` on a clean clone of commit 896493e took 678 s on
eight cores, of which 572 s was the ramp run, and 2050 s under `taskset -c 0,1` on a second
clean clone of the same commit, of which 1883 s was the ramp run. The table below gives the
least, median and most wall time of a run, in s, from the same times study of both ramp runs.

| Bench | Runs | Count | Eight cores | Two cores |
|---|---|---|---|---|
| amp | tt, nominal and 40 samples | 205 | 12, 15, 26 | 11, 13, 16 |
| amp | ss, 1.08 V, 85 C | 5 | 15, 18, 21 | 12, 12, 13 |
| amp | ff, 1.32 V, -40 C | 5 | 16, 18, 23 | 12, 13, 14 |
| amp | ss, 1.08 V, -40 C | 5 | 16, 17, 18 | 12, 13, 14 |
| wake | tt | 5 | 31, 32, 35 | 28, 29, 33 |
| wake | ss, 1.08 V, 85 C | 5 | 33, 35, 38 | 29, 30, 31 |
| wake | ff, 1.32 V, -40 C | 5 | 35, 36, 39 | 29, 31, 31 |
| wake | ss, 1.08 V, -40 C | 5 | 33, 37, 43 | 27, 28, 29 |
| off | tt, ss, ff, ff at 85 C | 4 | 48, 50, 50 | 37, 39, 40 |
| amp40 | tt, ss, ff | 15 | 10, 11, 14 | 8, 9, 11 |

Betra architecture, section 12, sets the budget in core-seconds with 2 cores as the design
case. Each spec fault aims at a corner row of 15 runs instead of a Monte Carlo row, an amp run
is budgeted at 10 s, wake and off hold 200 ns of power-down with every node driven, and noise
runs about 100 periods at tt only. Runs at -40 °C are budgeted at the slowest time measured,
because probe runs there took up to 109 s where their neighbours took 1.3 s (Design review,
section 3, V5).

The budget of Betra architecture, section 12, adds to the ramp run the three spec faults (45
amp runs, 10.5 core-minutes at the median), about 7 core-minutes of noise and about 5
core-minutes of DRC, LVS and extraction, 86.9 core-minutes in all, or 43 minutes on 2 cores,
inside the 50 minutes that section 12 allows for CI. The ramp run took 24 minutes on 2 cores,
where the 64.4 core-minutes of the eight-core run predict 32 minutes, so the estimate errs
long. The extracted block is not built yet, and its runs will be slower. With the ramp run
of 1883 s on 2 cores after the repairs, the faults, noise and the layout steps added as above,
and the 167 s of the other CI steps, CI stays inside 50 minutes on 2 cores only while an
extracted run takes at most 1.11 times as long as a schematic run, and inside the 60-minute
limit at 1.36 times, so the ramp layout part must measure the extracted runs before it relies
on the budget.

### 2.12 Phase logic and bootstrap repairs

The phase logic was first moved into the subcircuit ramp_phase with no other change. `tclsh
tools/ramp_study.tcl compare`, run on the split schematic against the schematic of commit
dd7ebf3, printed amp at the four conditions and five inputs, wake at the same twenty points and
off at tt, ss, ff and ff at 85 °C with both inputs, and every figure of the two was equal in
every printed digit.

The reading of the schematic at commit b8c4bb6 (Design review, section 7) found two faults that
no row catches, and both were then repaired.

D1 was a forward-biased n-well. The bootstrap drives were NAND2 gates of the phase and EN, so
power-down closed the resets and the C_A plate switch through their bootstraps. After a
power-up with EN low a bootstrap sat in its on state without ever having been precharged, and
when EN rose its bottom plate was pulled to VSS and its boosted plate t fell to about 0.25 V.
The precharge PMOS then had its p+ source at VDD and its n-well, which is tied to t, far below
it. The drives are now plain drivers of the gated phases, so with EN low every bootstrap is
precharged through its own PMOS and off, and the 1 um tgates hold the nodes (section 2.8).
benches/study/powerup.sp ramps VDD, VCM and VIN from ground over 200 ns with EN low, starts the
clocks and raises EN with P2 at 325 ns, and measures the amplify phase 50 ns later as wake
does.

D2 was the gate oxide of the VOUT reset. With vin = -0.25 V, P2 leaves VOUT near 0.225 V, and
the reset's gate was boosted to about VCM + VDD within 0.1 ns, before VOUT had come back to
VCM. Its gate is now fed through a kit resistor of about 26 kohm (rppd, 0.5 x 50 um), so it
rises with a time constant of about 0.3 ns against the switch's gate capacitance, and the
switch is 6 um wide instead of 2 um so that VOUT follows the gate. The bootstrap then also
drives less charge at turn-on.

`tclsh tools/ramp_study.tcl stress` runs amp (one steady period, 100 ns to 150 ns), wake
(100 ns to 400 ns) and powerup (the supply ramp to 200 ns, then the rest) at every condition
and input with a dump of every node of the bootstrapped devices, which are every device of
the three ramp_boot instances and the three switches whose gates they drive (through XRO for
the VOUT reset). For each device it prints the largest gate-drain, gate-source and
drain-source voltage and the longest single stay above VDD + 10 mV, and for each PMOS whose
n-well is a floating node the largest forward bias of its source or drain into the well. The
10 mV margin keeps a pair that sits at the full supply, as every off device does, from being
counted on microvolts of solver error. Oxides are not judged on the supply ramp. As second
readings, ngspice's own meas gives the largest gate-drain voltage of the VOUT reset in each
amp run, and the powerup bench its own largest VDD - t, and each agreed with the study's
figure to 0.1 mV in every run. The study fails where either differs by more than 5 mV, and
where a run's waveforms stop before the end of its window.

The table below gives D1's figure, the largest VDD - t of the three bootstraps, where t is the
boosted plate and the n-well of the precharge PMOS. The columns before the repairs were printed
by the same study on the schematic of commit dd7ebf3, which equals that of b8c4bb6 (`tclsh
tools/ramp_study.tcl stress NETLIST`).

| Condition | First EN rise after a power-up, before | After | Steady operation (amp), after | During the supply ramp, after (VDD then) | Before |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 0.942 V | 0.289 V | 0.293 V | 0.404 V (0.44 V) | 0.204 V |
| ss, 1.08 V, 85 °C | 0.844 V | 0.264 V | 0.261 V | 0.425 V (0.46 V) | 0.214 V |
| ff, 1.32 V, -40 °C | 0.980 V | 0.304 V | 0.311 V | 0.396 V (0.43 V) | 0.207 V |
| ss, 1.08 V, -40 °C | 0.934 V | 0.309 V | 0.325 V | 0.556 V (0.57 V) | 0.354 V |

After the repair the first EN rise after a power-up leaves VDD - t at its level of steady
operation, and a power-down entered from operation (wake) gives the same figure. While the
supply ramps the precharge PMOS conducts only once VDD passes its threshold,
and until then the plate follows through the junction itself, so the bias reaches 0.40 V to
0.56 V while VDD is below 0.61 V. A scratch
run of the power-up deck with a ramp of 2 us instead of 200 ns, at vin = 0.1 V, gave at most
0.295 V at tt, the level of steady operation, and 0.481 V at ss and -40 °C. With EN low after
the power-up every node reached the level of the table of section 2.8, except that at ss and
-40 °C the 1 um tgates (75 kohm there, section 3) had brought V_X, VOUT and the C_A plate only
to within 15 mV of VCM when EN rose 125 ns after the ramp. The following P1 resets them, and
the worst wake error after a power-up is within 0.04 mV of wake's at every condition.

The table below gives D2's figure, the largest gate-drain voltage of the VOUT reset and the
longest time it stayed above VDD + 10 mV, worst of the five inputs. The column after the
repairs is taken from amp. In wake and powerup the reset also sees VOUT at the supply with its
gate at VSS, in the first P2 after EN rises, where the voltage is VDD to within 1 mV.

| Condition | Before | After, amp |
|---|---|---|
| tt, 1.2 V, 27 °C | 1.447 V for 0.470 ns | 0.999 V, never above |
| ss, 1.08 V, 85 °C | 1.330 V for 0.888 ns | 1.016 V, never above |
| ff, 1.32 V, -40 °C | 1.547 V for 0.269 ns | 1.032 V, never above |
| ss, 1.08 V, -40 °C | 1.295 V for 0.856 ns | 1.007 V, never above |

No other pair of the VOUT reset, the V_X reset or the C_A plate switch passed VDD + 10 mV for
any time. Inside the bootstraps, the study found the spikes of review finding D3 (Design
review, section 7). At turn-on the boosted plate charges the switch gate while the bottom
plate floats, which pulls the bottom plate, and with it MTG's gate node h, to about -0.2 V.
MH1 and MH2 then hold up to VDD + 0.28 V, 1.54 V at ff, for 0.03 ns to 0.10 ns at the locked
corners, and for 0.102 ns to 0.105 ns at ss and -40 °C, just past an edge, where MTG also
holds 1.175 V for 0.103 ns. Before the repairs the same spikes lasted up to 0.145 ns there.
In scratch runs that are not kept, a first version of the D2 repair that slowed the bottom
plate of the VOUT reset's bootstrap through a resistor lengthened these spikes to 0.2 ns, and
a 2 um MB2 shortened them in two of the three bootstraps but raised row 1 at ss and -40 °C
from 2.3 mV to 3.2 mV, so neither was kept. The spikes stand on the row tests:study-stress-ss-cold of
signoff/pending.

### 2.13 Phase timing

ramp_phase makes four copies of P1, which must fall in order: p1x (the V_X reset, through
xon), p1a (auto-zero), p1h (the C2 and C3 holds) and p1v (the VIN switch and the VOUT reset).
Each copy follows the one before through two ramp_dly stages, long-channel inverters with an
NMOS of 0.3/0.5 µm and a PMOS of 0.6/0.5 µm. P2 inside (p2i) is gated by p1vb, so it rises
only after p1v has fallen.

benches/study/phase.sp applies the stimulus of amp at vin = 0.02 V. On the third fall of P1
(124.5 ns) it measures, at the 50 % points, the delay from P1 to each copy and the delay from
the fall of p1v to the rise of p2i. `tclsh tools/ramp_study.tcl phase` runs the deck at the
four conditions in parallel, each run single-threaded in its own folder under
build/study/ramp/phase, and takes three order margins between successive copies. The delay
from p1v to p2i counts as a fourth margin. The study exits with 1 when any margin is zero or
negative, when a figure is missing or not a number, or when the hand check below falls
outside 0.5 to 1.25 times the simulated delay. The band is narrow enough that a hand figure
doubled or halved by a slip leaves it. A netlist of ramp given as an argument replaces
the schematic.

The table below gives the delays and margins in ns on the schematic, as printed by `tclsh
tools/ramp_study.tcl phase`.

| Condition | p1x | p1a | p1h | p1v | p2i after p1v | p1a - p1x | p1h - p1a | p1v - p1h |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C   | 0.142 | 0.510 | 0.938 | 1.299 | 0.375 | 0.369 | 0.428 | 0.361 |
| ss, 1.08 V, 85 °C  | 0.210 | 0.753 | 1.395 | 1.940 | 0.605 | 0.543 | 0.642 | 0.546 |
| ff, 1.32 V, -40 °C | 0.102 | 0.357 | 0.647 | 0.891 | 0.248 | 0.256 | 0.290 | 0.244 |
| ss, 1.08 V, -40 °C | 0.213 | 0.641 | 1.136 | 1.556 | 0.587 | 0.428 | 0.494 | 0.421 |

The order holds at every condition. The least margin is 0.244 ns, between p1h and p1v at ff,
where the delay stages are fastest. p1v falls after P2 rises at 125.0 ns at every condition,
so the rise of p2i is set by p1v and not by P2.

One ramp_dly stage is checked by hand at tt. The stage is XD1, whose output d1 falls when p1x
rises on the third rise of P1 (100.5 ns), because its input comes from a driver and its only
load is the next stage, XD2. The estimate is t = C (VDD/2) / I. I is the drain current of
XD1's NMOS at Vgs = Vds = VDD, from an operating point of that device alone. C is the sum of
the capacitors on d1 in the netlist plus the gate area of XD2 times the oxide capacitance of
the kit's LV MOS models, 15.41 fF/µm² for the NMOS (toxo 2.2404 nm) and 17.52 fF/µm² for the
PMOS (toxo 1.9704 nm). The schematic has no capacitors, so C is the gate term alone. The same
command printed the figures in the table below.

| Quantity | Value |
|---|---|
| C, gates of XD2 (NMOS 0.150 µm², PMOS 0.300 µm²) | 7.569 fF |
| I, NMOS 0.3/0.5 µm at 1.2 V | 67.51 µA |
| Hand estimate | 0.0673 ns |
| Simulated delay | 0.0891 ns |
| Ratio | 0.755 |

The estimate is short because C leaves out the drain junctions and overlaps of XD1 and the
gate-drain coupling of XD2, and because the NMOS is not fully on during the first part of the
p1x edge. C is read from the capacitor lines on the node inside ramp_phase, so an extracted
ramp_phase that keeps the schematic's net names (a net x1/n becomes x1_n) adds its wiring
capacitance to the same check. A node split by a resistor, or one that carries a device whose
load is not read, fails the check.

With the extracted ramp_phase and ramp_boot of section 2.14 in place of their subcircuits, the
same study (`tclsh tools/ramp_study.tcl phase build/study/ramp/extracted/ramp.spice`, the
netlist that `tclsh tools/ramp_study.tcl extracted` writes) printed the table below.

| Condition | p1x | p1a | p1h | p1v | p2i after p1v | p1a - p1x | p1h - p1a | p1v - p1h |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C   | 0.207 | 0.773 | 1.454 | 2.006 | 0.622 | 0.565 | 0.682 | 0.552 |
| ss, 1.08 V, 85 °C  | 0.320 | 1.180 | 2.239 | 3.104 | 1.033 | 0.860 | 1.059 | 0.865 |
| ff, 1.32 V, -40 °C | 0.140 | 0.521 | 0.969 | 1.329 | 0.401 | 0.380 | 0.448 | 0.360 |
| ss, 1.08 V, -40 °C | 0.326 | 1.013 | 1.833 | 2.507 | 1.022 | 0.687 | 0.820 | 0.674 |

The order holds at every condition, and the least margin grows to 0.360 ns, again between
p1h and p1v at ff. Every delay grows by about half, because the wiring of each stage's output
(a Metal3 riser, a Metal4 track and the pads of the gate) is about half of the next gate's
input capacitance. P2 inside therefore rises 0.6 ns (ff) to 1.6 ns (ss) later, which takes
as much from the 25 ns amplify phase.
With the extracted cell the hand check reads 3.827 fF of wiring on d1 beside the 7.569 fF of
gates, and gives 0.1013 ns against 0.1500 ns simulated, a ratio of 0.675.

The five runs, the four conditions and the device at tt, took 13.5 s to 13.8 s of wall time
on eight cores. The case phase-study-tt of the phase test suite runs the study at tt alone on
the schematic in about 13 s as part of `make test`.


### 2.14 Drawn phase logic and bootstrap

The phase logic and the bootstrap are the first parts of ramp to be drawn. Each is a cell of
its own, listed in signoff/ramp.toml beside ramp, whose layout is not drawn yet, and each is
checked in `signoff run signoff/ramp.toml` against its subcircuit of design/ramp/ramp.spice.

design/ramp/ramp_phase.tcl draws ramp_phase as one row of the 26 gates of the schematic, in
its order, from six cells of betra::gate sized as the subcircuits ramp_inv, ramp_drv,
ramp_dly, ramp_nand3, ramp_nand2 and ramp_nor2 (Betra primitives datasheet, section 2.6).
Neighbouring gates abut, their n-wells are joined, and each gate's rails are widened out to
a VSS rail and a VDD rail along the row. Every input and output rises in Metal3 from its gate's
pad to a Metal4 track of its net in a channel above the VDD rail. Nets whose spans do not
meet share a track. The ports are labelled on their tracks, VDD and VSS on the rails.

design/ramp/ramp_boot.tcl draws ramp_boot with its eight transistors in two rows under the two
50 fF units, whose Metal5 bottom plate sets the cell's height. MT1 and MTG sit in an n-well of
their own, tied to t by an n-tap and drawn 1.8 um from the well of MH1 on vdd (the kit's
NW.b1, which neither Magic's rules nor, in this cell, the KLayout deck report, Design review,
section 8, L1). The top plate comes down through TopVia1 onto a Metal5 island left of the
bottom plate, and the bottom plate through Via4 placed 0.81 um beyond the units, so MIM.i
holds by construction. `make check-layout` checks both spacings with tools/check_layout.tcl
(CHECK=wells and CHECK=mim), and tests/ramp_cells.test builds a copy with each spacing
broken, which must fail.

The table below gives the two cells as printed by `signoff run signoff/ramp.toml`, clean in
DRC, in LVS and in extraction.

| Cell | Outline (um) | Area (um2) | Wiring (fF) | Transistors and capacitors |
|---|---|---|---|---|
| ramp_phase | 62.59 x 7.985 | 499.8 | 112.8 | 26 gates, 79 transistor fingers |
| ramp_boot | 14.78 x 6.95 | 102.7 | 17.2 | 8 MOS, 2 cap_cmim units of 50 fF |

Both matched their subcircuits uniquely in LVS with no property error, the area is signoff's
figure and the wiring is the capacitance that `signoff extract` adds. The run took 8.5 minutes
of wall time on eight cores. Magic's own `drc check` in style drc(full), run on the built GDS,
shows 8 tiles of MIM.e in ramp_boot, which the KLayout deck does not report (Design review,
section 8, L3).

`tclsh tools/ramp_study.tcl extracted` takes the netlists that `signoff extract
signoff/ramp.toml ramp_phase ramp_boot` writes into build/extracted, puts them in place of the
two subcircuits in a copy of the schematic, and runs amp, wake and off on it and on the
schematic at the four conditions and five inputs. The extracted netlists carry the wiring
capacitance and the junction areas that the schematic leaves out, and no wire resistance.
The table below gives the worst of the five inputs of rows 1 and 3 in mV, as that command
printed them.

| Condition | Row 1, schematic | Row 1, extracted | Loss of margin | Row 3, schematic | Row 3, extracted | Loss of margin |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C   | 1.172 | 2.436 | 1.264 | 1.640 | 1.869 | 0.230 |
| ss, 1.08 V, 85 °C  | 2.328 | 2.323 | -0.006 | 2.737 | 1.986 | -0.751 |
| ff, 1.32 V, -40 °C | 3.199 | 4.091 | 0.892 | 2.445 | 3.323 | 0.879 |
| ss, 1.08 V, -40 °C | 2.293 | 3.004 | 0.711 | 2.614 | 3.334 | 0.720 |

Row 1 stays at 4.1 mV or less against its 10 mV at every condition. At tt and ss the error
grows at the negative inputs and shrinks at the positive ones by about the same amount, a shift
of the output offset by about 1 mV rather than a change of gain. At ff and at the crossing it
grows at every input. The ripple changed by at
most 0.092 mV, the current of row 4 rose by 3.2 uA to 4.9 uA, and the off-current changed by at
most 0.0013 uA. The extracted cells hold 112.8 fF of wiring in ramp_phase and 17.2 fF in each of
the three bootstraps, the sums of their capacitor lines, which equal the wiring figures of
112.770 fF and 17.157 fF that `signoff run signoff/ramp.toml` reports. Charging these 164 fF
to 1.2 V once per 50 ns period takes 3.9 uA, close to the rise of row 4.

At tt row 1 lost 1.264 mV, more than 1 mV. The same command then takes out the capacitors of
one net at a time, for the six nets of each cell with the most capacitance, and runs row 1 at
tt again. The table below gives what it printed, the worst error with that net's capacitors
taken out and the part of the loss that this recovers.

| Cell | Net | Capacitance (fF) | Row 1 (mV) | Recovered (mV) |
|---|---|---|---|---|
| ramp_phase | p1vb | 22.73 | 2.401 | 0.036 |
| ramp_phase | EN | 17.88 | 2.440 | -0.003 |
| ramp_phase | enb | 15.19 | 2.383 | 0.054 |
| ramp_phase | p2ib | 14.13 | 2.436 | 0.000 |
| ramp_phase | p1x | 10.80 | 2.079 | 0.357 |
| ramp_phase | p1h | 7.98 | 2.472 | -0.036 |
| ramp_boot | b | 5.81 | 2.414 | 0.023 |
| ramp_boot | t | 5.07 | 2.038 | 0.399 |
| ramp_boot | g | 2.51 | 1.837 | 0.600 |
| ramp_boot | h | 2.33 | 2.288 | 0.148 |
| ramp_boot | on | 1.77 | 2.337 | 0.099 |
| ramp_boot | onb | 1.33 | 2.470 | -0.034 |

The loss comes from the boosted plate t and the switch gate g of the bootstraps, and from p1x.
The capacitance on t and g shares the charge of the 100 fF bootstrap capacitor, so the gates of
the C_A plate switch and of the V_X and VOUT resets are boosted about 7.6/107.6 of VDD, some
80 mV, less. The V_X reset then injects less charge when it opens, which moves the offset. p1x
starts the delay chain of the copies of P1, whose load delays every later copy (section 2.13).
Taken one at a time, g, t and p1x recover 1.36 mV, about the whole loss. They will be weighed
again with the analog core, when the V_X dummy is sized on the extracted block.

The extracted bootstrap also lengthens the turn-on spikes of finding D3 (section 2.12).
`tclsh tools/ramp_study.tcl stress` on the netlist with both extracted cells finds no device
over VDD + 10 mV for longer than 0.1 ns at tt and ff, but at ss MG1 and MB1 of each bootstrap
hold 1.117 V for 0.137 ns, and at ss and -40 °C 1.146 V for 0.176 ns, where the schematic held
up to 1.36 V for at most 0.105 ns. The largest VDD - t after EN rises grows from 0.26 V to
0.31 V on the schematic to 0.38 V to 0.55 V, the most at ss and -40 °C. The study finds the
precharge PMOS of each bootstrap by its nodes, so the extracted device names serve. The row
tests:study-stress-ss-cold of signoff/pending carries these figures until D3 is repaired.

The lower boost also raises the resistance of the C_A plate switch. The same command repeats
the resistor sweep of section 2.4 at ss and -40 °C on the netlist with both extracted cells,
and printed the table below, worst ripple in mV with the worst error in mV in parentheses.

| Ohm | 100 | 150 | 200 | 300 | 450 | 600 | 900 | 1350 | 2000 |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 °C | 112.256 (63.98) | 46.078 (11.73) | 0.688 (5.43) | 0.130 (3.11) | 0.009 (2.48) | 0.070 (3.85) | 0.199 (4.16) | 116.763 (37.53) | 200.942 (97.62) |

The band is 200 ohm to 900 ohm, against 300 ohm to 900 ohm on the schematic, and the switch
measures 525.7 ohm against 460.3 ohm. It lies inside with factors of 2.63 to the lower edge
and 1.71 to the upper one, against 1.53 and 1.96 on the schematic, so the rule's 1.5 holds at
both edges. The switch's overdrive at this crossing is about 0.5 V, so 80 mV less of it
raises the resistance by about 16 %, close to the 14 % measured. The whole command, with the
trace and the sweep, took about 25 minutes with six runs at a time on eight cores.

### 2.15 Analog core

The analog core, the subcircuit ramp_core of design/ramp/ramp.spice, holds every device of
ramp outside ramp_phase: the VIN switch, the three bootstraps beside the switches that they
drive, the resets and holds, A1 with its auto-zero switch, C2 and C3 with their holds, the
offset capacitors and their switches, A2T and A2B, the clamps, MCN and MCP. ramp instances it
once as XCORE, beside ramp_phase and the capacitors C_A, C_B and C1, which stay in ramp for the
array of the next layout part. The core's ports are the block's VIN, VCM, VOUT, VDD and VSS,
the three nets of the array (vx, ca_l and a1in), EN and the seventeen outputs of ramp_phase.

The benches set their nodesets and probes on the core's nets through xcore, as in
v(xdut.xcore.ostm1), while vx and ca_l stay nets of ramp. ngspice ignores a nodeset on a net
that does not exist, with a warning only, so the split was checked run by run. `tclsh
tools/ramp_study.tcl compare` was run twice at the same time, four runs each on eight cores,
once from a clone of commit c9805db (the study before its split into files, with the old
benches) on the schematic before the split, and once with the study split and the new
benches on the split schematic, each against the other netlist. The two printed the same
figures for amp, wake and off at the four conditions and five inputs, and the largest
difference of any figure was 0.0001 mV, in the ripple at ss and -40 °C. The table below gives
the wall time of the runs in s, each netlist with its own benches.

| Bench | Runs | Before the split, median and sum | After the split, median and sum |
|---|---|---|---|
| amp | 20 | 23.3, 447 | 20.8, 425 |
| wake | 20 | 41.7, 852 | 45.9, 916 |
| off | 4 | 16.3, 65 | 17.7, 69 |

The sums differ by 5 % to 8 % either way, which is the spread of two loaded runs. The same two
runs also gave each netlist the other's benches, whose nodesets miss ostm and osbm, and those
runs were not slower.

The offset units could not be drawn at 1.14 µm (Design review, section 9, B1). Each offset
capacitor is now six 2 µm units in series, XOST1 to XOST6 from A2T's input to ost and XOSB1 to
XOSB6 from A2B's input to osb, 1.053 fF against the 1.066 fF of the two 1.14 µm units, from the
kit's constants. The five inner nodes of each chain have no DC path but the benches' shunt, so
the operating point puts them at 0 V, and the benches set that as their nodeset. `tclsh
tools/ramp_study.tcl offset 5.55` now builds its constructions from the design's chain of 2 µm
units and printed the table below, the worst error and ripple in mV of five inputs.

| Construction | C_os (fF) | V_OS (mV) | tt | ss | ff | ss, -40 °C | Rows 1 and 2 |
|---|---|---|---|---|---|---|---|
| six units, reversed | 1.053 | -12.38 | 1.22, 0.008 | 0.29, 0.251 | 2.90, 0.005 | 1.27, 0.804 | met |
| none | 0 | 0 | 1.45, 0.218 | 1.00, 0.389 | 3.08, 0.187 | 0.67, 0.095 | met |
| eight units | 0.790 | 9.33 | 0.58, 0.169 | 1.56, 0.169 | 2.69, 0.208 | 1.94, 0.227 | met |
| six units, the design | 1.053 | 12.38 | 1.26, 0.180 | 2.15, 0.178 | 3.39, 0.214 | 2.21, 0.011 | met |
| four units | 1.580 | 18.38 | 2.67, 0.201 | 3.35, 0.201 | 4.83, 0.159 | 3.61, 0.005 | met |
| three units | 2.107 | 24.26 | 4.09, 0.150 | 4.49, 0.234 | 6.32, 0.167 | 5.10, 0.006 | met |
| two units | 3.160 | 35.67 | 6.90, 0.162 | 6.92, 0.379 | 9.09, 0.183 | 8.07, 0.038 | met |
| one unit | 6.320 | 67.34 | 13.47, 0.280 | 10.13, 0.013 | 16.47, 0.234 | 13.75, 0.067 | missed |

V_OS moves from 12.53 mV to 12.38 mV. With 3σ = 16.65 mV the window runs from -4.27 mV to
29.03 mV, inside the -12.38 mV to 35.67 mV over which the rows are met, so it stays open. The
table was printed with the wider drives below already in place.

Finding D3 was taken next, on the schematic and on a copy with the extracted ramp_phase and
ramp_boot of section 2.14 (Design review, section 9, B4). On the extracted copy two things
held an oxide over VDD + 10 mV for longer than 0.1 ns at ss and at ss and -40 °C. At turn-on
the bottom plate b still floats while the boosted plate charges the switch gate, and falls to
about -0.17 V, so MH1, MH2 and MTG see h below ground. The drives onb and on themselves also
overshoot the rails by 37 mV to 66 mV for as long as their own input edges take, because the
NAND3 gates of the phases and the drives were slowed by the wiring that extraction added
(p2ib 15.8 fF, con 5.0 fF), and each driver's gate-drain capacitance couples its input edge
onto its output. The table below gives the attempts, each a copy of the extracted netlist run
by the stress study at ss and at ss and -40 °C, at -0.25 V, 0.02 V and 0.25 V, in amp, wake
and powerup. The copies were scratch netlists that are not kept. The longest stay is in ns,
and row 1 is the worst error of amp at ss and -40 °C in mV.

| Change | Longest stay, ss | Longest stay, ss and -40 °C | Over VDD + 10 mV | Row 1 |
|---|---|---|---|---|
| none (five inputs) | 0.137 | 0.176 | MB1 and MG1 at 1.146 V, MH1 and MH2 | 3.00 |
| NMOS from b to VCM gated by on | 0.141 | 0.188 | MT1 and MTG, t rising before g | 3.80 |
| MB1 released late, on a NAND2 of on and on delayed by two inverters | 0.183 | 0.204 | MH1, the delay gates, and the NAND's inner node at 1.3 V for 226 ns | 4.03 |
| the same with long-channel delay inverters | 0.481 | 0.435 | MH1 and the delay gates | 3.87 |
| MH2 a PMOS gated by onb | 0.831 | 5.213 | XSO, MT1 and MG2, g charging slowly | 2.51 |
| drives of the bootstraps and p1vb, and the NAND3 gates, twice as wide | 0.112 | 0.127 | MH1 and MH2 at 1.25 V | 3.01 |
| the same, with a skewed inverter on MB1's gate | 0.138 | 0.137 | the new inverter | 2.96 |
| the same, its NMOS at L = 1 um | 0.175 | 0.151 | the new inverter | 2.88 |
| the wide drives, with an NMOS from VDD to g gated by on (1 um and 2 um) | 0.143 | 0.146 | the new NMOS at 1.45 V, g boosted while on falls | 2.75 |

With MB1 held on, b still fell to -0.05 V, because the 1 um device cannot sink the current
with which MTG charges the gate. Every device added to hold b or g carried its own stay. The
wide drives, ramp_drv_wide (NMOS 2 µm in two fingers, PMOS 4 µm in four) for con, conb, xon,
xonb, oon, oonb and p1vb, and the NAND3 gates at 1.2 µm, were kept: they remove the stays of
the drives' own edges and leave only the bottom plate's. ramp_phase was drawn again with them
(69.73 µm long, against 62.59 µm) and signed off again. `tclsh tools/ramp_study.tcl phase`
keeps the order at every condition, with the least margin 0.206 ns, between p1v and p2i at ff.

`tclsh tools/ramp_study.tcl stress` on the schematic with the wide drives printed the table
below, the longest stay over VDD + 10 mV of any device in ns, beside the schematic of commit
c9805db (Betra studies, section 2.12).

| Condition | Before | After | Device after |
|---|---|---|---|
| tt, 1.2 V, 27 °C | at most 0.098 | 0.061 | XBX.XMH1 |
| ss, 1.08 V, 85 °C | at most 0.098 | 0.098 | XBX.XMH1 |
| ff, 1.32 V, -40 °C | at most 0.098 | 0.039 | XBX.XMH1 |
| ss, 1.08 V, -40 °C | 0.105 | 0.106 | XBO.XMH1 at 1.339 V |

The stays at ss and -40 °C remain, 0.104 ns to 0.106 ns for MH1 and MH2 of the three
bootstraps, so the case study-stress-ss-cold still fails and its row stays in
signoff/pending with these figures.

With every cell but the array extracted, the netlist that `tclsh tools/ramp_study.tcl
extracted` writes, `tclsh tools/ramp_study.tcl stress` finds the bootstraps of the flat core by
their nets (stress::flat_devices matches each device of the schematic's bootstraps and boosted
switches to the extracted line with the same kind and nodes, whose nested nets extraction names
x1_n) and printed the table below, beside the extracted ramp_phase and ramp_boot of section
2.14.

| Condition | Before, extracted cells | After, extracted ramp_phase and ramp_core | Device after |
|---|---|---|---|
| tt, 1.2 V, 27 °C | 0.084 | 0.099 | XBCA.XMG1 and XMB1 at 1.273 V |
| ss, 1.08 V, 85 °C | 0.137 | 0.162 | XBCA.XMG1 and XMB1 at 1.168 V |
| ff, 1.32 V, -40 °C | 0.056 | 0.067 | XBCA.XMG1 and XMB1 at 1.393 V |
| ss, 1.08 V, -40 °C | 0.176 | 0.162 | XBCA.XMG1 and XMB1 at 1.202 V |

The onb drives reach their bootstraps on tracks of the core's channel, whose load slows the
edges of the drives' inputs again, so the stays of MG1 and MB1 return, and MH1 and MH2 hold
up to 0.146 ns at ss and -40 °C. The second readings agreed to 0.1 mV at every condition. D3
stays open on the row tests:study-stress-ss-cold. Every repair tried here either moved the
stay to a new device or left it, and a repair that holds the bottom plate needs a device
stronger than MB1 kept on until the gate is charged, with its drive generated beside it, which
changes ramp_boot and is left to a later part.

`signoff run signoff/ramp.toml --only spec` on the schematic with the core split, the offset
chains and the wide drives (commit c08ac1a) printed the rows below against the schematic of
section 2.3 as signoff/pending held it before.

| Row | Before | Now | Where now |
|---|---|---|---|
| out_err (mV) | 3.20 | 3.39 | ff, vin -0.1 V |
| out_err_mc (mV) | 4.48 | 6.27 | tt, vin -0.25 V, sample 4 |
| ripple (mV) | 0.212 | 0.214 | ff, vin 0.02 V |
| ripple_mc (mV) | 0.209 | 0.215 | tt, vin 0.02 V, sample 29 |
| wake (mV) | 2.74 | 2.65 | ff, vin -0.1 V |
| iavg (uA) | 177.5 | 179.2 | ff, vin 0.25 V |
| ioff (uA) | 0.0241 | 0.0255 | ss |
| ioff_ff_hot (uA) | 0.188 | 0.226 | ff, 85 °C |
| wake_ss_cold (mV) | 2.61 | 2.48 | ss, -40 °C, vin -0.1 V |
| out_err_ss_cold (mV) | 2.29 | 2.21 | ss, -40 °C, vin -0.1 V |
| ripple_ss_cold (mV) | 0.0558 | 0.0114 | ss, -40 °C, vin 0.1 V |

Every row is met. The off-current at ff and 85 °C rose by 0.038 uA with the leakage of the wider
drives. The worst of the 40 mismatch samples rose, but the samples are not the same
ones. ngspice draws the mismatch of every kit device in netlist order, cap_cmim included, and
the eight added offset units shift the draws of every device after them. Run on both netlists with the
capacitors' mismatch turned off, so that the transistors draw alike, sample 4 at -0.25 V gives
0.098 mV on the new netlist and 0.246 mV on the old. With it on, the same sample gives 6.27 mV
and 0.90 mV. The median of the per-sample worst is 2.37 mV now. The largest term of these
samples is C_A against C_B at ±0.25 V. The schematic writes C_A as one instance with m = 30, so
the kit's model draws one variation for it at the σ of a single 50 fF unit, about sqrt(30) too
large, which the drawn array of the next part will not repeat.

`tclsh tools/ramp_study.tcl band` now measures the C_A branch inside the core, with
benches/study/ca_branch.sp, which instantiates ramp_core with every switch but the C_A branch
open and drives the left plate at 0.61 V. It finds the switch to replace by its nets, every MOS
line whose channel joins ca_l and VCM and whose gate a bootstrap of the schematic drives, so it
serves a flat extracted core, whose instance names differ (Design review, section 9, B3). On
the schematic it printed 320.3 ohm, 477.8 ohm, 240.1 ohm and 460.3 ohm at tt, ss, ff and ss and
-40 °C, the figures that benches/study/ca_switch.sp gave for the bootstrap and the switch alone
in section 2.4, to the digit, so the two benches agree. The band at each condition is given
below.

| Condition | Switch (ohm) | Band (ohm) | Factor to lower edge | Factor to upper edge |
|---|---|---|---|---|
| tt | 320.3 | 100 or less to 1350 | 3.20 or more | 4.21 |
| ss, 1.08 V, 85 °C | 477.8 | 150 to 1350 | 3.19 | 2.83 |
| ff, 1.32 V, -40 °C | 240.1 | 100 or less to 900 | 2.40 or more | 3.75 |
| ss, 1.08 V, -40 °C | 460.3 | 300 to 900 | 1.53 | 1.96 |

The lower edge at ss moved from under 100 ohm to 150 ohm, where the ripple at 100 ohm rose from
1.84 mV to 2.07 mV. The switch stays inside the band with the factor of 1.5 at every condition.

design/ramp/ramp_core.tcl draws the core from Betra calls, every size and name read from the
ramp_core lines of ramp.spice, and rings the body ramp_core_body with betra::guardring into the
cell ramp_core (Design review, section 9, B2). Two rows of devices face a channel of Metal4
tracks, one track per net. Pins of the lower row rise to it in Metal3, and pins of the upper
row drop to it in Metal5, so the wires of the two rows never meet on one layer. The phase
outputs, VIN and VCM end their tracks on the left edge, vx, ca_l, a1in and VOUT on the right
edge, toward the capacitor array of the next part. The lower row holds XBO, XSCA beside XBCA,
the hold of ca_l, the 40 µm VIN tgate in twenty fingers, XSO and the hold of VOUT, and XRO, the
50 µm rppd of the VOUT reset's gate, runs along the bottom edge from XBO to XSO, so go and gos
stay short. The upper row holds the V_X hold, XSXD and XSX beside XBX, the offset switches of
A2T and its hold, then the clamps, MCP and MCN, A2T, the column of A2's series devices, A2B and
A1 with its degeneration resistors, then the hold of A2B, the auto-zero switch and its dummy,
XPDA and the offset switches of A2B. C2 and C3 and the two offset chains lie in a band above
the upper row, each chain folded in two lines of three units and ending over its own switches.
In each link of a chain, TopMetal1 comes down through TopVia1 onto a Metal5 tab of the unit
before, so top and bottom plates keep the netlist's order. Each bootstrap's gate line runs in
Metal1 into the gate bar of its switch.

The first drawing placed MCP and MCN at the end of the lower row, and the nets vbp and vbn ran
the channel's length on tracks beside p2i, p2b and enb, with 18.0 fF and 14.4 fF of wiring,
against about 12 fF and 5 fF of gates and drains. With that core extracted the loop rang at ss
and -40 °C (114 mV of ripple), and the wake error reached 16 mV at tt, because EN, enb, osb
and hon coupled 2 fF to 7 fF onto a1in, va and vbp. Taking out the capacitors of vbp and vbn
alone in a copy of that netlist removed the ringing. The output stage and the clamps were
moved into the upper row beside A2T and A2B, so vbp runs straight across one gap in Metal2
and vbn under A2T along the VSS rail, V_A runs over the VDD rail, a1in over the VSS rail, and
the nodes of A1's and A2's sources join their resistors and series devices across single gaps.
Every coupling from a phase net onto va, a1in, a2t, a2b, vbp and vbn is now at most 0.30 fF,
and EN onto ca_l fell from 9.6 fF to 0.32 fF. The rppd bodies need EXTBlock (layer 111/0) in
the GDS for the kit's LVS. Each rppd cell carries it as Magic's MASKHINTS_EXTBLOCK property, one
rectangle 0.18 µm beyond the body (the kit's Rppd.d), because with the hint in the parent cell
Magic 8.3 wrote only the first rectangle once the core grew past about 73 µm. tests/ramp_cells.test
holds that the three rppd extract from the built GDS with their lengths, and that none do from
a copy patched without the hints.

`signoff run signoff/ramp.toml` gives the figures below for ramp_core, clean in DRC, in LVS
(83 devices and 26 ports matched, no property error) and in extraction, and for ramp_phase
drawn again with the wide drives (64 devices and 22 ports matched).

| Cell | Outline (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| ramp_core | 80.64 x 41.40 | 3338.1 | 472.1 |
| ramp_phase | 69.73 x 8.19 | 570.7 | 126.2 |

`make check-layout` runs the guard-ring, well-spacing and MIM.i checks on ramp_core. It found the
p+ ring of 80.58 x 41.34 um closed around all 112 gates, with 237, 237, 119 and 119 contacts on
the bottom, top, left and right sides, nine separate n-wells at least 1.800 um apart, and none of
the 95 Via4 within 0.81 um of a MIM. The planted fault guard_cut, tests/faults/guard_cut_core.patch,
erases the right side of the ring after betra::guardring has drawn it. It is a [[fault]] of
signoff/ramp.toml, whose copy must make `make check-layout` fail with "guard ring open", and
tests/ramp_cells.test builds the same copy and requires the same.

`tclsh tools/ramp_study.tcl extracted` now takes ramp_phase and ramp_core from build/extracted,
so every cell of ramp but the capacitor array is extracted, and runs amp, wake and off on that
netlist and on the schematic. The table below gives the worst of five inputs in mV at each
condition, with the loss of margin to the 10 mV of rows 1 and 3, and the worst ripple of row 2.

| Condition | Row 1, schematic | Row 1, extracted | Loss | Row 3, schematic | Row 3, extracted | Loss | Row 2, extracted |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 1.258 | 3.129 | 1.871 | 1.506 | 2.450 | 0.944 | 0.199 |
| ss, 1.08 V, 85 °C | 2.151 | 3.103 | 0.952 | 2.543 | 2.655 | 0.112 | 0.830 |
| ff, 1.32 V, -40 °C | 3.386 | 5.503 | 2.117 | 2.649 | 4.585 | 1.937 | 0.184 |
| ss, 1.08 V, -40 °C | 2.212 | 3.639 | 1.427 | 2.485 | 3.809 | 1.324 | 15.159 |

Rows 1 and 3 keep 4.5 mV of margin or more at every condition. Row 2 fails at ss, 1.08 V,
85 °C and vin -0.25 V when the extracted caparray_ca30cb20 replaces the schematic's C_A and
C_B, and for part of 40 mismatch samples at that condition when C_A, C_B and C1 are written
unit by unit, two cases that this study does not run and that stand open with
ramp:spec:ripple and ramp:spec:ripple_mc. Row 2 fails at ss and -40 °C,
15.2 mV at -0.25 V and 9.4 mV at +0.25 V, because the stage there no longer settles inside
the 25 ns phase. On the core drawn first it had rung (114 mV), and in the final core VOUT
creeps in the last 5 ns instead, as V_A keeps moving with A1's slow pole and MCP turns on
weakly. The row of row 2 at that crossing, ripple_ss_cold, is met on the schematic and stands
open in signoff/pending with this figure until the block is extracted whole. The current of
row 4 rose by 17 uA to 19 uA at ff, to 196.3 uA, the charging of the core's 472 fF and the
phase logic's wiring. The off-current changed by at most 0.0044 uA.

Row 1 lost more than 1 mV at tt, ff and the crossing, and the study traced the largest loss,
2.117 mV at ff, net by net. Taking out the capacitors of p1x recovers 1.04 mV, of p2i 0.65 mV
and of hon 0.57 mV, and taking out those of p1ab makes the error 2.78 mV worse, because p1ab and
p1a couple onto a1in through the auto-zero switch and its dummy in equal parts, and the one
without the other leaves the dummy's charge unbalanced. p1x starts the delay chain of the copies
of P1 (section 2.13), so its load delays every later copy, as with the extracted ramp_phase
alone.

The capacitance that the core's wiring puts on the C_A branch is given below, beside the
probe's measurement that up to 100 fF on V_X and on the C_A plate moved no row (MIM array probe,
section 5).

| Net | Wiring (fF) |
|---|---|
| V_X (vx) | 27.91 |
| C_A left plate (ca_l) | 34.52 |
| C_A switch gate (gca) | 3.04 |
| C_A bootstrap's boosted plate (xbca_t) | 5.39 |

The sweep of the C_A branch at ss and -40 °C on the extracted netlist printed the table below,
the worst ripple in mV with the worst error in mV in parentheses.

| Ohm | 100 | 150 | 200 | 300 | 450 | 600 | 900 | 1350 | 2000 |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 °C | 203.2 (94.8) | 169.4 (91.6) | 138.4 (68.9) | 62.7 (29.7) | 16.35 (4.28) | 0.221 (3.67) | 0.030 (2.44) | 175.4 (79.7) | 231.9 (69.2) |

The stable band is 600 ohm to 900 ohm, against 300 ohm to 900 ohm on the schematic, and the
switch measures 518.3 ohm inside the extracted core, against 460.3 ohm, so it lies below the
band and the study fails. The boosted gate and plate carry 3.0 fF and 5.4 fF, and the switch's
resistance rose by 13 %, as section 2.14 predicted. The lower edge moved up with the wiring on
vbp and vbn, 3.4 fF and 4.3 fF against about 12 fF and 5 fF of devices. Taken out of a copy of
the netlist, their capacitors alone bring the ripple at ss and -40 °C under 0.06 mV. The band
is now only 1.5 wide, so no branch resistance can keep the factor of 1.5 to both edges, and the
margin has to come from the sizing of architecture section 3.3 (A2's strength against the
output devices' gates, the branch and V_OS), which is open with sizing:tool. A kit resistor of
about 230 ohm in series with the switch would centre the branch at 750 ohm, 1.2 from both edges.
It was not added, because the capacitor array of the next part moves the band again.

One amp run on the extracted netlist took 1.56 to 1.79 times as long as on the schematic, the
median of five inputs at each condition with eight runs at a time on eight cores, and the
twenty runs took 443 s against 248 s, a factor of 1.79. Section 2.11 found that CI on 2 cores
stays inside 60 minutes only while that factor is under about 1.36, from a ramp run of 1883 s
on 2 cores. The ramp run below took 919 s on 2 cores of this machine for the same runs, and
with the 144 s of the other CI steps and the faults, noise and layout steps at that section's
estimate the same sum allows a factor of about 2.3. The factor of 1.79 fits the second figure
and not the first, so the next part, which runs the locked table on the extracted block, must
time CI under `taskset -c 0,1` before it relies on the budget, and make the extracted runs
faster (the bench's step and tolerance, Ramp feasibility probe, section 14) if it does not fit.

`.ci/run` on a clean clone of commit dfa1be0 took 382 s of wall time on eight cores, of which
267 s was `signoff run signoff/ramp.toml`, now with ramp_core's DRC, LVS, extraction and the
fault guard_cut (18 s), and 76 s was `make test`. On a clean clone of commit d9bd055, which
differs from it in two refactors that leave the built GDS equal, `taskset -c 0,1 bash .ci/run`
took 1063 s, of which 919 s was the ramp run and 68 s `make test`. Both ended with every step
passed and the ramp run OPEN, each failure on signoff/pending. Every bench of the ramp run still
simulates the schematic, because ramp has no layout yet.

The study files are kept in tools/study, one file per command, beside common.tcl with the
shared runs, netlist helpers and reductions and alternatives.tcl with the tables of sizing
alternatives. tools/ramp_study.tcl keeps the namespace, the sourcing of these files and the
command line. The split changed no printed figure: `tclsh tools/ramp_study.tcl phase`, `trips
4`, `corners`, `check 0.25` and `mc ss_cold 1` were run with two jobs before and after it, and
`diff` of their outputs differs only in the run time that phase prints. The procs of both
versions, loaded into two interpreters, have the same names, arguments, defaults and bodies,
and `tclsh tests/run.tcl` gave 547 passed, 1 failed both times, the failure being the listed
miss tests:study-stress-ss-cold. The compare run above was made once with each version. The
table below gives the files with their lengths by `wc -l` after the changes of this section.

| File | Lines |
|---|---|
| tools/ramp_study.tcl | 185 |
| tools/study/common.tcl | 359 |
| tools/study/corners.tcl | 33 |
| tools/study/band.tcl | 185 |
| tools/study/mc.tcl | 40 |
| tools/study/trips.tcl | 108 |
| tools/study/offset.tcl | 107 |
| tools/study/check.tcl | 63 |
| tools/study/warmup.tcl | 47 |
| tools/study/powerdown.tcl | 47 |
| tools/study/hold.tcl | 49 |
| tools/study/wakesizes.tcl | 32 |
| tools/study/fast.tcl | 31 |
| tools/study/variants.tcl | 22 |
| tools/study/times.tcl | 48 |
| tools/study/compare.tcl | 37 |
| tools/study/stress.tcl | 276 |
| tools/study/phase.tcl | 77 |
| tools/study/extracted.tcl | 225 |
| tools/study/alternatives.tcl | 69 |

## 3. Switch resistance

The on-resistance of the showcase tgates at 0.6 V is given in kohm in the table below. The
three locked corners are measured by `signoff run signoff/betra.toml`, and the slow and cold
crossing by `signoff sim signoff/betra.toml tgate --corner ss --at temp=-40`. The rule of
sizing step 2 for the VIN and C_A plate switches is 2.3 kohm, and the rows tgate_w20_ron and
tgate_w40_ron hold it at the locked corners.

| Cell | tt, 1.2 V, 27 °C | ss, 1.08 V, 85 °C | ff, 1.32 V, -40 °C | ss, 1.08 V, -40 °C |
|---|---|---|---|---|
| tgate_w1  | 7.05  | 21.4  | 2.53   | 74.7 |
| tgate_w20 | 0.313 | 1.00  | 0.114  | 3.42 |
| tgate_w40 | 0.156 | 0.502 | 0.0572 | 1.71 |

At the crossing tgate_w20 misses the rule, so the switches of ramp are sized at the worse of
ss at 85 °C and ss at -40 °C. The VIN switch of the schematic is a 40 um tgate, 1.71 kohm at
the crossing, and the C_A plate switch and the V_X and VOUT resets are bootstrapped NMOS
devices.

## 4. Planted faults

Each planted fault is run on the schematic before its entry in signoff/ramp.toml is written,
and the entry's comment states the result. The a2p_half patch removes one of A2's two PMOS
fingers in the netlist and in the layout, and its entry states the predicted figure. A fault
that the design survives is listed in signoff/pending, and the design is not weakened to catch
it (Design review, section 1, R9 and R10).

betra::pair draws A2's two PMOS fingers as equal fingers of one row and refuses a finger under
the kit's minimum before it draws anything (test pair-finger-under in tests/betra_test.tcl).
Pairs with fingers down to 0.15 um at L = 0.13 um pass DRC, LVS and extraction in
signoff/sweep.toml, so a layout with one of two 0.3 um fingers removed can be built.
