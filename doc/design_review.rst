.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of the Betra plan and their state
.. ---------------------------------------------------------------------------

=============
Design review
=============

The tables below give every review finding of the Betra plan and its proving
block ``ramp``, with its failing case, severity, fix and the test, run or row
of ``signoff/pending`` that covers it. A finding is high when a binding row or
a planted fault would fail as planned, medium when CI or a check would go
wrong, and low otherwise. A finding whose part is not built yet stays open on
the pending row it names.


1. Findings of the first review
===============================

The fourteen findings of the first review, the Design review of the Betra
plan, are given in the table below, and their ramp rows run on the schematic
now and on the extracted block in the ramp layout part.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, rows 1 and 2 judged at tt only
     - The first lock gave rows 1 and 2 only as a 40-sample Monte Carlo, which
       runs at tt alone, so the error and ripple at ss and ff gated nothing.
     - high
     - Rows 1 and 2 stand in ``signoff/ramp.limits.toml`` at every corner
       (out_err, ripple) and as the Monte Carlo at tt (out_err_mc, ripple_mc).
     - ``signoff run signoff/ramp.toml``, open with ``ramp:spec:out_err``,
       ``ramp:spec:out_err_mc``, ``ramp:spec:ripple``, ``ramp:spec:ripple_mc``.
   * - R2, output devices too slow to slew
     - At ss, 1.08 V and 85 °C with vin = +0.25 V, a minimum-width MCN or MCP
       outlasts the 25 ns amplify phase, and rows 1 and 3 miss by tens of mV.
     - high
     - Sizing step 1 sets the MCN and MCP width for a ramp time of at most 10 ns at ss,
       then L (ring-amplifier report, section 3.3). rings.tcl prints it.
     - A test of ``tools/size.tcl``, and the amp bench at ss (2.33 mV). Open
       with ``sizing:tool`` and ``ramp:spec:out_err``.
   * - R3, dead-zone centre tied to VCM
     - With C2 and C3 reset to VCM -/+ V_OS the dead zone centres on trip2 - VCM, and
       the trip shift at ss and 1.08 V alone uses most of row 1.
     - high
     - C2 and C3 are held at V_A in P1 and offset by switched capacitors in
       P2, so the centre tracks trip2 - trip1. A2 is not auto-zeroed.
     - ``tclsh tools/ramp_study.tcl trips``, later ``sizing:tool``. Rows
       ``ramp:spec:out_err_mc`` and ``ramp:spec:ripple_mc``.
   * - R4, corner decisions made from tt devices
     - Sizing read one operating-point file at tt and ``tools/rings.tcl`` took
       no corner, so γ, r0·td and V_OS at ss and ff were tt values.
     - high
     - One operating-point file per corner, a ``-corner`` option of
       ``tools/rings.tcl`` and a loop of ``tools/size.tcl`` over the corners.
     - ``tools/rings.tcl`` against transients of the schematic at tt, ss and
       ff. Open with ``rings:tool`` and ``sizing:tool``.
   * - R5, current budget set at tt
     - Self-biased inverter currents grow 2.1 to 2.4 times from tt to ff, so a
       budget set at tt exceeds the 300 µA of row 4 at ff.
     - high
     - The budget is stated at ff (Betra architecture, section 3.5), and
       ``tools/size.tcl`` prints each class-A current at the three corners.
     - The iavg row, 177.5 µA at ff on the schematic. Open with
       ``sizing:tool`` and ``ramp:spec:iavg``.
   * - R6, phases kept switching in power-down
     - EN gated only the complements of P1 and P2, so C_A pumped several times
       the 1 µA of row 5 at vin = -0.25 V, unseen by an off bench at vin = 0.
     - high
     - EN gates P1 and P2 inside the block, the VIN switch opens and V_X and
       VOUT are held at VCM. The off bench runs at vin = -0.25 V and +0.25 V.
     - The off bench, at most 0.188 µA (ioff_ff_hot). Open with
       ``ramp:spec:ioff`` and ``ramp:spec:ioff_ff_hot``.
   * - R7, reset switches slow at 1.08 V
     - At ss and 1.08 V a 1 µm tgate at 0.6 V is several times more resistive
       than at tt, so the C_A plate does not settle within the phase.
     - high
     - Sizing step 2 holds the VIN and C_A plate switches to 2.3 kΩ and the
       VOUT reset to 2.8 kΩ, at the worse of ss at 85 °C and at -40 °C.
     - Rows tgate_w20_ron and tgate_w40_ron, and tgate_w40 at 1.71 kΩ cold (Betra
       primitives datasheet, section 4). ``sizing:tool``, ``crossings:runs``.
   * - R8, crossing runs missing
     - No bench was run at the crossings that the locked corners leave out, such as slow
       and cold, fast and hot at low supply, or passives against transistors.
     - medium
     - ``make crossings``, outside CI, runs each block's shortest bench there,
       and a failing crossing becomes a row or a pending row.
     - The record of ``make crossings`` under ``doc/``. Open until the
       hand-over part with ``crossings:runs``.
   * - R9, shorting C2 alone leaves an offset
     - Shorting C2 alone halves the dead zone and moves its centre, so the
       stage can settle with an error and pass the ripple row of the fault.
     - high
     - c2_bypass bypasses both offset paths, and each fault is run on the
       schematic before its [[fault]] entry states the result.
     - The [[fault]] entry c2_bypass of ``signoff/ramp.toml``. Open with
       ``fault:c2_bypass``.
   * - R10, a2p_half neither buildable nor caught
     - Half of a trip-matched A2 PMOS of 0.17 µm to 0.25 µm is under the kit's
       0.15 µm minimum, so the build fails and signoff counts no catch.
     - high
     - Two equal A2 PMOS fingers of at least 0.3 µm, from a bracketed search,
       and a2p_half removes one. A fault the design survives is pending.
     - Test ``pair-finger-under`` of ``tests/betra_test.tcl`` and
       ``signoff/sweep.toml``. Open with ``sizing:tool``, ``fault:a2p_half``.
   * - R11, CI longer than 60 minutes
     - Each spec fault re-ran a 200-run Monte Carlo row, close to 900 runs of
       30 s, nearly an hour on 8 cores and several hours on 2.
     - high
     - Budgets in core-seconds with 2 cores as the design case (Betra
       architecture, section 12). Faults aim at the 15-run corner rows.
     - The wall time of ``.ci/run`` (Betra studies, section 2.11). Open with
       ``ramp:spec:out_err_mc`` and ``ramp:spec:noise``.
   * - R12, ``make mc RUNS=400`` over budget
     - The 2000 simulations of the target took over two hours on 8 cores at
       the first plan's 30 s a run.
     - medium
     - The budget follows the measured time per run, and the target shows its
       progress.
     - The run time of ``make mc RUNS=400`` in ``doc/mc.md``. Open until the
       hand-over part with ``mc:runs400``.
   * - R13, wildcard pending row hid a repeated miss
     - ``ramp:*`` matched any failure, so a met row such as area that was
       missed again left signoff OPEN with exit status 0.
     - high
     - A wildcard row stands until an item under it passes, then gives way to
       one row per failing item as signoff keys it. The lock follows.
     - Closed. ``signoff/pending`` holds one ``ramp:spec`` row per failing row
       and none for betra, checked by ``signoff run``.
   * - R14, rings.tcl took NaN, Inf and zero
     - ``string is double`` accepts NaN, Inf and 1e400, and a zero t_d or
       g_ds1 from a failed measure gives γ = 0, reported as settling.
     - medium
     - Every device value must be finite and positive and A1 must exceed 1,
       or the tool stops with an error.
     - One test of ``tools/rings.tcl`` per bad value. Open with
       ``rings:tool``.


2. Cases of the second review
=============================

The two cases of power-down raised by the second review are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1, leakage and wake not run at their worst
     - Leakage peaks at ff and 85 °C and wake at ss, 1.08 V and -40 °C, and
       neither the locked corners nor the planned crossing runs hold these.
     - high
     - Rows ioff_ff_hot (off bench, ff, 85 °C) and wake_ss_cold (wake bench,
       ss, -40 °C) of ``signoff/ramp.toml`` gate CI once the block is built.
     - Met on the schematic, 0.188 µA and 2.61 mV. Open with
       ``ramp:spec:ioff_ff_hot`` and ``ramp:spec:wake_ss_cold``.
   * - S2, power-down benches start from their end state
     - The decks started with EN low, so a floating node such as V_BP that
       keeps MCP on when EN falls while VOUT slews would show in neither.
     - high
     - Both decks run two periods with EN high and take EN low early in P2,
       while VOUT slews, before 200 ns of power-down.
     - ``tclsh tools/ramp_study.tcl powerdown``, within 0.25 mV at 2 µs
       (Betra studies, section 2.9). ``ramp:spec:wake``, ``ramp:spec:ioff``.


3. Review of the revised plan and the probe
===========================================

The findings on the revised plan and on the probe rounds of the ramp loop are
given in the table below, with figures from ``signoff run signoff/ramp.toml``
and ``tools/ramp_study.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1, a wake leaves part of the sample behind
     - C_A is empty after power-down, and with 2.3 kΩ and 2.8 kΩ in series at
       ss, 1.08 V and -40 °C, 12.5 % of C_A·vin remains after 23 ns.
     - high
     - Bootstrapped V_X and VOUT resets (4 µm, 6 µm) and a 40 µm VIN tgate
       bring the series time constant at the crossing to about 3.2 ns.
     - Wake at most 2.74 mV, and ``tclsh tools/ramp_study.tcl wakesizes``.
       Open with ``ramp:spec:wake`` and ``ramp:spec:wake_ss_cold``.
   * - V2, the offset window shut by A2's mismatch
     - With σ of A2's trip near 10 mV and an output error of V_OS/7, no V_OS
       both settles at the crossing and meets row 1.
     - high
     - A1 and A2 at L = 0.2 µm track in trip, A2 is 0.9/3 µm and two minimum offset
       units in series set the dead zone. σ of trip2 - trip1 is 5.6 mV at tt.
     - 40 mismatch samples at tt and the crossing (Betra studies, section
       2.5). Open with ``ramp:spec:out_err_mc`` and ``ramp:spec:ripple_mc``.
   * - V3, an offset made from VDD
     - Offset capacitors switched between VSS and VDD give an offset that
       drops 10 % at 1.08 V.
     - high
     - The offset capacitors switch between VSS and VCM, so V_OS is a ratio
       of capacitors times VCM.
     - The schematic (``XOTN`` to ``XOBP``) and ``tclsh tools/ramp_study.tcl offset``.
       V_OS per corner is open with ``sizing:tool``.
   * - V4, VCM and A2's hold left out of the current budget
     - Row 4 counts the magnitude of mean I(VCM), about 16.5 µA at
       vin = 0.25 V, and A2 held at its trip in P1 fights the clamps.
     - medium
     - A2's series devices conduct from the fall of the earliest copy of P1 to
       the end of P2, and 1 kΩ per side caps A1's current at ff.
     - iavg, 177.5 µA at ff, hand check in Betra studies, section 2.6. Open
       with ``ramp:spec:iavg``.
   * - V5, no room in CI for slow runs at -40 °C
     - Probe runs at -40 °C took up to 109 s where their neighbours took
       1.3 s, and the ff corner is at -40 °C.
     - medium
     - Every bench sets a shunt and a nodeset and starts with gmin stepping.
       Runs at -40 °C are budgeted at the slowest time measured.
     - Run times in Betra studies, section 2.11. The extracted block is open
       until the ramp layout part.
   * - P1, the C_A branch rule one-sided
     - The loop was unstable with too little resistance in the C_A-to-VCM
       branch as well as with too much.
     - high
     - The branch is a bootstrapped 3 µm NMOS alone, a factor of at least 1.5
       from both band edges, the least 1.53 at the crossing.
     - ``tclsh tools/ramp_study.tcl band`` (Betra studies, section 2.4), rows
       out_err_ss_cold and ripple_ss_cold.
   * - P2, little margin on row 1 at the probe's sizing
     - The probe's best sizing reached 5.18 mV at ff and 5.46 mV in 40 samples
       at tt, with ideal auto-zero, offset and bootstrap switches.
     - high
     - V_X reset, auto-zero with half-size dummies, C2 and C3 holds, then VIN
       and VOUT switches open in turn, each on its own copy of P1.
     - Worst 3.20 mV nominal and 4.48 mV in 40 samples at tt with every
       device real. Rows out_err, out_err_mc and out_err_ss_cold stay pending.


4. Reading of the ramp schematic
================================

One reviewer with no part in the schematic read it against the specification,
and the findings are given in the table below, with figures quoted as the
reviewer reported them from ngspice runs not kept in the project, where no
project command is named.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1, V_X reset charge not held
     - With no dummy at V_X, doubling the V_X switch moved the error by 0.9 mV
       to 2.0 mV, always positive, against the 1 mV injection line.
     - medium
     - A half-size dummy at V_X, 2 µm on the complement of the reset's phase.
     - Closed. ``tclsh tools/ramp_study.tcl variants`` (Betra studies,
       section 2.2).
   * - F2, A2 not matched to A1
     - A2's series devices move trip2 - trip1 to +11.5 mV and -13.3 mV at ff,
       against 1 mV, and no row judges ff or ss under mismatch.
     - medium
     - Sizing step 4 with the series devices in place, and the budget line
       restated with the measured error per mV of edge shift.
     - 40 mismatch samples at ff and the crossing (Betra studies, section
       2.5). Open with ``sizing:tool``.
   * - F3, run time near the budget
     - An amp run takes 6 s to 13 s on the schematic, and the plan budgets
       10 s on the extracted netlist, which will be slower.
     - medium
     - The budget of Betra architecture, section 12, is recomputed with the
       slowest run (Betra studies, section 2.11).
     - Open until the ramp layout part measures the extracted block.
   * - F4, A2 over its current line
     - Row 4 is met at ff, 175.3 µA, but A2 draws 47.6 µA against its 40 µA
       line and VCM 0.3 µA over its line.
     - low
     - None now. The margin of row 4 at ff is 122.7 µA.
     - The iavg row at ff, and the printout of ``tools/size.tcl`` with
       ``sizing:tool``.
   * - F5, internal non-overlap of 1.0 ns to 2.35 ns
     - The amplify phase inside the block is shortest at ss and 85 °C,
       22.9 ns, and the 40 MS/s rows lose up to 2 ns of their 12.5 ns phase.
     - low
     - None. The stretch rows of 40 MS/s do not gate.
     - ripple40 missed at 146.6 mV, and ``tclsh tools/ramp_study.tcl fast``
       (Betra studies, section 2.10). ``ramp:spec:ripple40``.
   * - F6, oxide voltage in the bootstraps
     - Every oxide holds at most VDD apart from spikes of an edge's length, the
       longest 1.53 V for 0.22 ns on the VOUT reset at ff (reviewer's run).
     - low
     - Repaired under D2 (section 7).
     - ``tclsh tools/ramp_study.tcl stress``.
   * - F7, offset capacitor midpoints without a DC path
     - Only the bench's shunt biases the midpoints of the series offset
       capacitors, and a stray there lowers V_OS by about a fifth per fF.
     - low
     - The layout keeps the midpoints short. Rows 1 and 2 are met from
       -8.4 mV to 24.5 mV of V_OS.
     - ``tclsh tools/ramp_study.tcl offset`` and the ramp layout part.
   * - F8, power-down leaves nodes floating
     - With EN low the V_X and VOUT resets, the C_A switch and the holds are
       open, so V_X, VOUT, the C_A plate and A2's inputs float.
     - low
     - In power-down the bootstraps stay precharged and off and only the 1 µm tgates
       hold V_X, VOUT and the C_A plate at VCM. A NAND2 closes the C2 and C3 holds.
     - Betra studies, section 2.8, and finding D1.
   * - F9, VCM's source impedance
     - The bench drives VCM ideally, and about 140 Ω of source impedance at
       the crossing uses up the factor of 1.5 to the lower band edge.
     - low
     - The datasheet states the impedance that VCM must be driven from.
     - Open until the hand-over part with ``handover:datasheet``.


5. Measured switch resistance
=============================

The on-resistance of the showcase tgates at 0.6 V, on which finding R7 rests,
is given for the locked corners and the slow and cold crossing in Betra
studies, section 3, and Betra primitives datasheet, section 4.


6. Capacitor array
==================

The findings of the capacitor array part, which drew ``betra::caparray`` and
caparray_ca30cb20 for C_A and C_B of ramp, are given in the table below with
the figures of ``signoff run signoff/betra.toml`` (Betra primitives datasheet,
section 8).

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1, ratio moved by the wiring
     - Row 1 allows a ratio error of 0.27 % at V_IN = 0.25 V, and earlier draws
       left CA/CB 0.12 % to 0.17 % under 1.5 after extraction.
     - medium
     - Whole rows of one group where the counts allow, a bottom sheet a pitch
       past the outer units, and a dummy ring on a Metal5 net of its own.
     - The row caparray_ratio, 1.499877 at tt, 0.008 % under 1.5.
   * - C2, schematic mismatch of C_A against C_B
     - The ramp schematic writes C_A and C_B as single devices (m=30, m=20),
       so σ of CA/CB is 0.00334 against 0.000805 for the drawn array.
     - low
     - None on the schematic, which errs on the safe side. The extracted block
       counts.
     - The row caparray_ratio_sigma, then out_err_mc on the extracted block
       (``ramp:spec:out_err_mc``).
   * - C3, MIM.i not in the sign-off deck
     - The kit's KLayout deck that signoff runs has no rule MIM.i, so a Via4
       under a MIM passes DRC.
     - medium
     - The array uses no Via4, and ``tools/check_layout.tcl`` checks the rule
       on each array.
     - The line "mim via4" of ``make check-layout``, with ``drc:mim_i``.
   * - C4, array area over its estimate
     - The plan estimated about 4300 µm² with the ring. caparray_ca30cb20 takes 5279
       µm², its ring a wide-metal spacing past the pitch and the trunks beside it.
     - low
     - None. Row 6 allows 20000 µm² for the whole block.
     - ``ramp:spec:area`` with the ramp layout.


7. Review of the ramp schematic
===============================

The findings of the review of the ramp schematic, and the one that the study
of its repairs raised, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1, bootstrap n-well forward-biased at the first EN rise
     - After a power-up with EN low the bootstraps sat on without a
       precharge, and at EN's rise VDD - t reached 0.94 V at tt, 0.98 V at ff.
     - high
     - The bootstrap drives follow the gated phases, so every bootstrap stays
       precharged and off while EN is low and the 1 µm tgates park the nodes.
     - ``tclsh tools/ramp_study.tcl stress`` with benches/study/powerup.sp,
       VDD - t at most 0.31 V after EN rises (Betra studies, section 2.12).
   * - D2, VOUT reset's gate over VDD for longer than an edge
     - At vin = -0.25 V the gate was boosted while VOUT sat near 0.225 V,
       1.54 V gate to drain for 0.27 ns at ff and 1.33 V for 0.89 ns at ss.
     - medium
     - The gate is fed through 26 kΩ of rppd and the switch widened to 6 µm,
       so the gate climbs no faster than VOUT comes up.
     - ``tclsh tools/ramp_study.tcl stress``, at most 1.03 V gate to drain in
       amp, never over VDD (Betra studies, section 2.12).
   * - D3, bootstrap bottom plate below ground at turn-on
     - Charging the switch gate from the boosted plate pulls the floating
       bottom plate to about -0.2 V, so MH1 and MH2 hold up to VDD + 0.28 V.
     - medium
     - Bootstrap drives and NAND3 gates of the phases widened. Four other
       repairs, in eight variants, moved the stay to other devices. Stays
       of 0.106 ns remain at ss and -40 °C, 0.162 ns with the extracted core.
     - ``tclsh tools/ramp_study.tcl stress`` (Betra studies, sections 2.12
       and 2.15), with the row ``tests:study-stress-ss-cold``.


8. Review of the first layout part
==================================

The findings raised while ramp_phase and ramp_boot were drawn and signed off
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1, NW.b1 not reported in ramp_boot
     - A copy with the t well 1.63 µm from the vdd well passes the deck's
       DRC, which appears to take both wells for one net through MT1.
     - medium
     - The wells are drawn 1.8 µm apart, and a check of the project's own
       holds every pair of separate n-wells to it.
     - ``make check-layout`` (CHECK=wells) and tests/faults/wells_boot.patch,
       with the row ``drc:nw_b1``.
   * - L2, MIM.i on a cell with transistors under the MIM
     - ramp_boot brings its bottom plate down through Via4 beside the units,
       where the deck has no MIM.i.
     - medium
     - Every Via4 is placed 0.81 µm outside the MIMs by construction.
     - ``make check-layout`` (CHECK=mim) and tests/faults/mim_via4_boot.patch,
       with the row ``drc:mim_i``.
   * - L3, Magic's MIM.e on TopMetal1 straps
     - Magic's ``drc check`` in style drc(full) on the built GDS flags the
       TopMetal1 by each unit, 8 tiles in ramp_boot, 109 in caparray_a1b4c4.
     - low
     - None. The KLayout deck measures MIM.e on the drawn shapes and passes.
     - ``signoff run signoff/ramp.toml``, DRC of ramp_boot.
   * - L4, a study's cell span ran to the last ``.ends``
     - ``substitute_cell`` matched from a cell's ``.subckt`` to the last
       ``.ends`` of the netlist, because Tcl takes a pattern's greediness
       from its first quantifier.
     - low
     - The span ends at the cell's own ``.ends``. The one use, ramp_dly in
       the fast study, names XMN and XMP, found once in the span, so it stands.
     - tests/ramp_study.test, study-substitute-cell-first.


9. Review of the block layout plan
==================================

The findings of the review of the plan for the analog core, the whole block
and the spec faults are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1, offset units under MIM.f
     - The four offset units of 1.14 µm hold 1.2996 µm², under the 1.3 µm²
       of MIM.f, and the kit's generator draws no unit under 2 µm.
     - high
     - Each offset capacitor is six 2 µm units in series, 1.053 fF against
       1.066 fF, so V_OS moves from 12.53 mV to 12.38 mV.
     - ``tclsh tools/ramp_study.tcl offset 5.55``, window open, and the
       rows on the schematic (Betra studies, section 2.15).
   * - B2, guard ring drawn in a cell of another name
     - ``betra::guardring -cell ramp_core`` names its cell ramp_core_guard,
       so the check of ramp_core would fail on a clean build.
     - high
     - The body is drawn as ramp_core_body and ringed into ramp_core.
     - ``make check-layout`` (guard:ramp_core) and the [[fault]] guard_cut.
   * - B3, little band left for the C_A branch at ss and -40 °C
     - 7.6 fF on the boosted gate and plate already raised the switch's
       resistance by 14 %, with about 14 % more to the band's edge.
     - high
     - The bootstraps sit in the core beside their switches. The band study
       measures the branch inside the core and finds the switch by its nets.
     - ``tclsh tools/ramp_study.tcl extracted`` (Betra studies, section
       2.15).
   * - B4, D3 repaired after the cells it changes
     - A repair inside ramp_boot after the core is drawn breaks the core's
       LVS and its measured figures.
     - medium
     - D3 was taken first, on the schematic. The repair kept changes to
       ramp_phase, which was drawn and signed off again.
     - ``signoff run signoff/ramp.toml``, DRC and LVS of ramp_phase.
   * - B5, nodesets that no longer reach their nets
     - After the split the benches set nets that moved into the core, and a
       nodeset on a missing net is ignored by ngspice with a warning.
     - medium
     - The nodesets name the core's nets through xcore, and the split and
       pre-split netlists were compared run by run with their own benches.
     - ``tclsh tools/ramp_study.tcl compare`` (Betra studies, section 2.15).



10. Findings of the second layout part
======================================

The findings raised while the analog core was drawn, extracted and run are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1, A2's outputs on long channel tracks
     - With MCP and MCN at the end of the lower row, vbp and vbn carried
       18 fF and 14 fF, and the extracted core rang at ss and -40 °C.
     - high
     - The output stage and clamps sit beside A2T and A2B, and phase nets
       keep under 0.30 fF from every high-impedance node of the loop.
     - ``tclsh tools/ramp_study.tcl extracted`` (Betra studies, section
       2.15).
   * - K2, C_A band narrowed by the core's wiring
     - With the core extracted the stable band at ss and -40 °C is 600 Ω to
       900 Ω, the switch 518 Ω, and the ripple there reaches 15.2 mV.
     - high
     - None yet. The margin is for the sizing step, which the 3.4 fF and
       4.3 fF still on vbp and vbn leave too narrow for a series resistor.
     - ``ramp:spec:ripple_ss_cold`` and ``sizing:tool``.
   * - K3, extracted runs slower than the CI budget allows
     - One amp run takes 1.79 times as long with the core extracted. 60
       minutes of CI on 2 cores hold up to about 1.36 on the host of section
       2.11 and about 2.3 on this one.
     - medium
     - None yet. The next part times CI on 2 cores with the extracted
       block and makes its runs faster where it does not fit.
     - The CI wall time of the next part (Betra studies, sections 2.11 and
       2.15).
   * - K4, mismatch samples drawn afresh by any added device
     - The eight added offset units shift ngspice's draws, so the 40-sample
       worst of row 1 moved from 4.48 mV to 6.27 mV with no design cause.
     - low
     - None. C_A and C_B as single m = 30 instances draw the σ of one unit,
       which the drawn array will not repeat.
     - ``ramp:spec:out_err_mc``.
   * - K5, conditions of use unstated
     - VIN changed before P2 inside rises fails row 1. VCM from bare 50 Ω,
       the drawn array or ss mismatch fails row 2.
     - high
     - Conditions of use in Betra studies, section 2.1.
     - ``ramp:spec:ripple`` and ``ramp:spec:ripple_mc``.
