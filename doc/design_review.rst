.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of the Betra plan and their state
.. ---------------------------------------------------------------------------

=============
Design review
=============

The plan for Betra and its proving block ``ramp`` has been through three
reviews. The first review, the Design review of the Betra plan, raised
findings R1 to R14, and a second review raised cases S1 and S2. The review of
the revised plan raised V1 to V5, and the second and third probe rounds of the
ramp loop added P1 and P2. This document gives each with its failing case, its
severity, the fix and the test or run that covers it, and the findings of the
reading of the ramp schematic against the specification. A finding is high
when a binding row or a planted fault would fail as planned, and medium when
CI or a check would go wrong. At this stage the library holds all five
primitives, ``betra::inverter``, ``betra::switch``, ``betra::pair``,
``betra::guardring`` and ``betra::caparray``, whose showcase cells sign off
in ``signoff/betra.toml``, with the guard-ring and dummy-ring checks of
``tools/check_layout.tcl``, and ramp exists as the schematic
``design/ramp/ramp.spice``, which ``signoff run signoff/ramp.toml`` holds to
every row as ROW/schematic. A finding whose part is not built yet is open,
and its entry names the later part that will cover it and the row of
``signoff/pending`` that stands until then.


1. Findings of the first review
===============================

The ramp rows named below are first run on the schematic in the ramp schematic
part and are signed off on the extracted block in the ramp layout part. The
fourteen findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, rows 1 and 2 judged at tt only
     - The first lock gave rows 1 and 2 only as a 40-sample Monte Carlo, and a
       row with samples runs at tt alone. The output error and ripple at ss
       and ff were printed but gated nothing.
     - high
     - Rows 1 and 2 each stand twice in the locked table, once at every
       corner (out_err, ripple) and once as the Monte Carlo at tt
       (out_err_mc, ripple_mc). The rows are in ``signoff/ramp.limits.toml``.
     - ``signoff run signoff/ramp.toml``, which judges all four rows. Open
       until the ramp layout part, with rows ``ramp:spec:out_err``,
       ``ramp:spec:out_err_mc``, ``ramp:spec:ripple`` and
       ``ramp:spec:ripple_mc``.
   * - R2, output devices too slow to slew
     - At ss, 1.08 V and 85 °C with vin = +0.25 V, a minimum-width MCN or MCP
       needs longer than the 25 ns amplify phase to carry VOUT across its
       step. Rows 1 and 3 then miss by tens of millivolts.
     - high
     - Sizing step 1 sets the width of MCN and MCP from a ramp time of at
       most 10 ns at ss, and L is then lengthened as the ring-amplifier
       report, §3.3, describes. ``tools/rings.tcl`` prints the ramp time
       beside the ring times.
     - A test of ``tools/size.tcl``, and the amp bench at ss with
       vin = -0.25 V and +0.25 V. On the schematic MCN is 0.5/0.3 µm and MCP
       2/0.3 µm, and out_err and wake are met at ss (worst 2.50 mV and
       2.90 mV). The size.tcl test is open with ``sizing:tool``, and the rows
       stand as ``ramp:spec:out_err`` and ``ramp:spec:wake`` until the
       layout.
   * - R3, dead-zone centre tied to VCM
     - With C2 and C3 reset to VCM -/+ V_OS, the dead zone is centred on
       trip2 - VCM. The trip points fall at ss and 1.08 V while VCM stays at
       0.6 V, which alone uses most of the error allowed by row 1, and the
       trip-point spread of a minimum-size A2 moves the edges further under
       mismatch.
     - high
     - In P1 the A2-side plates of C2 and C3 are held at V_A, and +/-V_OS is
       added at the start of P2 by switched offset capacitors, so the centre
       sits at trip2 - trip1 and tracks across corners. A2 is not auto-zeroed,
       because that would remove the offset that trip matching and the
       a2p_half fault act on. The NMOS of A2 is at least 0.3 µm wide. The
       stage must settle with V_OS - 3σ and meet row 1 with V_OS + 3σ.
     - The trip2 - trip1 printout of ``tools/size.tcl`` at tt, ss and ff, and
       rows out_err_mc and ripple_mc. Both rows are met on the schematic and
       ``ramp_study.tcl trips`` prints trip2 - trip1 at the four conditions.
       Open with ``sizing:tool`` and until the ramp layout part
       (``ramp:spec:out_err_mc``, ``ramp:spec:ripple_mc``).
   * - R4, corner decisions made from tt devices
     - The sizing read one operating-point file at tt, and ``tools/rings.tcl``
       took no corner. γ and r0·td at ss and ff were therefore tt values, and
       V_OS came out too small at the corners where tt is optimistic.
     - high
     - One operating-point file per corner, a ``-corner`` option of
       ``tools/rings.tcl``, and a loop of ``tools/size.tcl`` over the three
       corners.
     - The comparison of ``tools/rings.tcl`` with transients of the schematic
       at tt, ss and ff. Open until the rings.tcl part and the ramp schematic
       part, with rows ``rings:tool`` and ``sizing:tool``.
   * - R5, current budget set at tt
     - Self-biased inverter currents grow by 2.1 to 2.4 times from tt to ff at
       1.32 V and -40 °C. Allotments made at tt then exceed the 300 µA of
       row 4 at ff before the output stage is counted.
     - high
     - The current budget is stated at ff (Betra architecture, section 3.5),
       and ``tools/size.tcl`` prints each class-A current at the three
       corners.
     - The iavg row at ff, met on the schematic at 177.3 µA. Open with
       ``sizing:tool`` and until the ramp layout part
       (``ramp:spec:iavg``).
   * - R6, phases kept switching in power-down
     - EN gated only the complements of P1 and P2, so the NMOS halves of the
       tgates went on switching while the stage was off. At vin = -0.25 V,
       C_A then pumped several times the 1 µA of row 5 from VCM, and the off
       bench ran at vin = 0, where that charge vanishes.
     - high
     - P1 and P2 are gated by EN inside the block. In power-down the VIN
       switch is open and V_X and VOUT are held at VCM. The off bench runs at
       vin = -0.25 V and +0.25 V.
     - The ioff row through the off bench, which enters power-down from
       operation and runs at vin = -0.25 V and +0.25 V. On the schematic
       ``signoff run signoff/ramp.toml`` gives at most 0.0231 µA at the
       locked corners and 0.172 µA at ff and 85 °C (ioff_ff_hot). Open until
       the ramp layout part, with rows ``ramp:spec:ioff`` and
       ``ramp:spec:ioff_ff_hot``.
   * - R7, reset switches slow at 1.08 V
     - At ss and 1.08 V a 1 µm tgate passing 0.6 V is several times more
       resistive than at tt, so the time constant of the C_A plate outlasts
       the phase. A small input step then transfers only in part.
     - high
     - Sizing step 2 sets switch widths from the on-resistance at 0.6 V at
       ss, at most 2.3 kΩ for the VIN and C_A plate switches and 2.8 kΩ for
       the VOUT reset. The V_X and auto-zero switches open on an early copy of
       P1, and the error budget carries P1 and P2 settling. The sizing must
       take the worse of ss at 85 °C and ss at -40 °C, because the switch is
       slower cold (section 5).
     - Partly shown. The binding rows tgate_w20_ron and tgate_w40_ron of
       ``signoff/betra.toml`` hold tgate_w20 and tgate_w40 to 2.3 kΩ at every
       locked corner and pass in ``signoff run signoff/betra.toml``. At ss and -40 °C,
       ``signoff sim signoff/betra.toml tgate --corner ss --at temp=-40``
       puts tgate_w20 over the rule. On the schematic the VIN switch is a
       40 µm tgate, 1.71 kΩ at the crossing, and the C_A plate switch and the
       V_X and VOUT resets are bootstrapped NMOS devices, and the amp bench
       meets rows 1 and 2 at ss and at the crossing. The printout of
       on-resistances is open with ``sizing:tool``, and the other crossings
       with ``crossings:runs``.
   * - R8, crossing runs missing
     - No bench was run at the crossings of the ranges that the locked
       corners do not hold, such as slow and cold, fast and hot at low
       supply, or passives against transistors.
     - medium
     - ``make crossings``, outside CI, runs the shortest bench of each block
       at the crossings. A crossing that fails is mended and kept as a row of
       ``signoff/ramp.toml`` or listed in ``signoff/pending``.
     - The record of ``make crossings`` under ``doc/``. Open until the
       hand-over part, with row ``crossings:runs``.
   * - R9, shorting C2 alone leaves an offset
     - C2 and C3 each carry one of the two offsets, so a fault that shorts C2
       only halves the dead zone and moves its centre. The stage can then
       settle with an error instead of ringing, and the ripple row that the
       fault aims at may pass.
     - high
     - c2_bypass bypasses the offset capacitors on both paths. Each fault is
       run on the schematic before its [[fault]] entry is written, and the
       entry's comment states the result.
     - The [[fault]] entry c2_bypass of ``signoff/ramp.toml`` with its
       schematic run. Open until the ramp layout part, with row
       ``fault:c2_bypass``.
   * - R10, a2p_half neither buildable nor caught
     - Half of a trip-matched A2 PMOS of 0.17 to 0.25 µm falls under the
       kit's 0.15 µm minimum, so the build fails, and signoff does not count
       a failed build as a catch. Forced into the netlist it moved the output
       by less than 1 mV, and below 0.25 µm the trip point is not monotonic
       in width, which defeats a bisection.
     - high
     - The A2 PMOS is two equal fingers of at least 0.3 µm each, found by a
       bracketed search that first checks monotonicity. The patch removes one
       finger in netlist and layout, and the predicted figure is stated. A
       fault the design survives is listed in ``signoff/pending``, and the
       design is not weakened to catch it.
     - ``betra::pair`` draws A2's two PMOS fingers as equal fingers of one
       row, and refuses a finger under the kit's minimum before it draws
       anything (test ``pair-finger-under`` in ``tests/betra_test.tcl``).
       Pairs with fingers down to 0.15 µm at L = 0.13 µm pass DRC, LVS and
       extraction in ``signoff/sweep.toml``, so a layout with one of two
       0.3 µm fingers removed can be built. Still open are the [[fault]]
       entry a2p_half and the monotonicity test of ``tools/size.tcl``, until
       the sizing part (``sizing:tool``) and the ramp layout part
       (``fault:a2p_half``).
   * - R11, CI longer than 60 minutes
     - Each spec fault re-ran a 200-run Monte Carlo row, close to 900 runs in
       all, which at 30 s a run took nearly an hour on 8 cores and several
       hours on 2. A noise run of 200 periods came close to the per-run limit
       of signoff.
     - high
     - Budgets are set in core-seconds with 2 cores as the design case
       (Betra architecture, section 12). Faults aim at the corner rows of 15
       runs, an amp run is budgeted at 10 s and measured on the schematic,
       wake and off hold 200 ns of power-down with each node driven, and
       noise runs about 100 periods at tt only.
     - The wall time that ``.ci/run`` prints with the pending list. On the
       schematic an amp run takes 9 s to 22 s, a wake run 24 s to 36 s and
       an off run 31 s to 36 s (``doc/studies.md``, section 2.11). The full
       CI time is open until the ramp layout part, while the
       ramp rows stand, ``ramp:spec:out_err_mc`` and ``ramp:spec:noise``
       among them.
   * - R12, ``make mc RUNS=400`` over budget
     - The 2000 simulations of the target took over two hours on 8 cores at
       the first plan's 30 s a run.
     - medium
     - The budget follows the measured time per run, and the target shows its
       progress.
     - ``doc/mc.md``, which records the run time of ``make mc RUNS=400``.
       Open until the hand-over part, with row ``mc:runs400``.
   * - R13, wildcard pending row hid a repeated miss
     - The row ``ramp:*`` matched any failure of the block, so a met row such
       as area that was later missed again left signoff OPEN with exit status
       0 and CI passing.
     - high
     - A wildcard row stands only until an item under it passes. It is then
       replaced by one row per failing item, keyed as signoff prints it, and
       the locked list is narrowed to match at the next review.
     - Closed. ``signoff/pending`` replaces ``ramp:*`` and ``betra:*`` by the
       rows ``ramp:spec:out_err``, ``ramp:spec:out_err_mc``,
       ``ramp:spec:ripple``, ``ramp:spec:ripple_mc``, ``ramp:spec:wake``,
       ``ramp:spec:iavg``, ``ramp:spec:ioff`` and ``ramp:spec:area``, and the
       stretch rows ``ramp:spec:noise``, ``ramp:spec:err40`` and
       ``ramp:spec:ripple40``, with ``ramp:spec:ioff_ff_hot`` and
       ``ramp:spec:wake_ss_cold`` of the second review (section 2). betra
       has no row because it signs off. The lock and pending items of
       ``signoff run`` cover the list.
   * - R14, rings.tcl took NaN, Inf and zero
     - Tcl's ``string is double`` accepts NaN, Inf and 1e400, and a zero t_d
       or g_ds1 from a failed measure makes γ zero, which the tool reports as
       settling.
     - medium
     - Each device value must be finite and positive, and A1 must exceed 1.
       Any other value is an error.
     - The tests of ``tools/rings.tcl``, one per bad value. Open until the
       rings.tcl part, with row ``rings:tool``.


2. Cases of the second review
=============================

The second review raised two cases of power-down, which are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1, leakage and wake not run at their worst
     - Leakage peaks with fast devices hot, but the locked corners put ff at
       -40 °C and 85 °C with ss, and the crossing runs were planned with the
       amp bench alone, EN high. Wake is likewise not run at slow MOS,
       1.08 V and -40 °C, where switches passing 0.6 V are close to
       threshold.
     - high
     - Rows 5 and 3 are repeated in ``signoff/ramp.toml`` where no locked
       corner reaches: ioff_ff_hot runs the off bench at the ff corner with
       the temperature at 85 °C, and wake_ss_cold runs the wake bench at the
       ss corner at -40 °C. Both gate CI once the block is built, which is
       more than the suggested ``make crossings`` outside CI.
     - Met on the schematic. ``signoff run signoff/ramp.toml`` gives
       0.172 µA for ioff_ff_hot and at most 2.81 mV for wake_ss_cold. At
       ff, 1.32 V and 85 °C, ``tclsh tools/leakage.tcl`` measures
       4.259 nA/µm of PMOS off-current, 75 times the leakiest locked corner,
       and the off-state devices of the schematic add up to 130 nA to
       154 nA by hand (doc/studies.md, sections 1 and 2.8). At ss, 1.08 V
       and -40 °C the VIN switch is a 40 µm tgate, 1.71 kΩ (section 5), and
       the V_X reset is bootstrapped. The rows stand as
       ``ramp:spec:ioff_ff_hot`` and ``ramp:spec:wake_ss_cold`` until the
       layout.
   * - S2, power-down benches start from their end state
     - The off and wake decks start with EN low, so the operating point
       places each undriven node at its leakage level, and the check of
       200 ns against 2 µs compares that state with itself. A node such as
       V_BP left floating could keep MCP on when EN falls while VOUT is
       slewing, and neither bench would show it.
     - high
     - Both decks start with EN high for two periods and take EN low early
       in P2, while VOUT slews, before the 200 ns of power-down. The off deck
       does so for each of its two inputs.
     - benches/wake.sp and benches/off.sp, which take EN low 3 ns into the
       third P2, while VOUT moves at every condition. ``tclsh
       tools/ramp_study.tcl powerdown`` runs both with 2 µs of power-down
       beside the bench's 200 ns, and the largest differences are 0.0033 mV
       in wake and 0.00078 µA in off (doc/studies.md, sections 2.8 and 2.9).
       The rows stand as ``ramp:spec:wake`` and ``ramp:spec:ioff`` until the
       layout.


3. Review of the revised plan and the probe
============================================

The findings on the revised plan and on the probe rounds of the ramp loop are
given in the table below. The figures of the schematic were printed by
``signoff run signoff/ramp.toml`` and by ``tools/ramp_study.tcl``, whose runs
``doc/studies.md``, section 2, lists.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1, a wake leaves part of the sample behind
     - After power-down C_A holds no charge, so the first P1 moves C_A·vin
       through the VIN switch and the V_X reset in series. With 2.3 kΩ and
       2.8 kΩ at ss, 1.08 V and -40 °C, 12.5 % remains after 23 ns.
     - high
     - The V_X and VOUT resets are bootstrapped NMOS switches of P1 (4 µm
       and 2 µm) and the VIN switch is a 40 µm tgate, so the series time
       constant at the crossing is about 3.2 ns.
     - Met on the schematic. ``signoff run signoff/ramp.toml`` gives at most
       2.90 mV for wake (ss) and 2.81 mV for wake_ss_cold. ``tclsh
       tools/ramp_study.tcl wakesizes`` runs the wake at the crossing with
       smaller VIN switches and a smaller V_X reset (doc/studies.md, section
       2.9). The review also named a held-out input sequence of its own,
       which belongs to the review and was not run in the project. The rows
       stand as ``ramp:spec:wake`` and ``ramp:spec:wake_ss_cold`` until the
       layout.
   * - V2, the offset window shut by A2's mismatch
     - With σ of A2's trip near 10 mV and an output error of V_OS/7, no V_OS
       both settles at the crossing and meets row 1.
     - high
     - A1 and A2 at L = 0.2 µm track each other's trip across corners, A2 is
       0.9/3 µm, and the dead zone is set by two minimum offset units in
       series. σ of trip2 - trip1 is 5.6 mV at tt.
     - Met on the schematic in 40 mismatch samples at tt (out_err_mc and
       ripple_mc) and at the crossing (``ramp_study.tcl mc ss_cold 40``). The
       window against the offset scan is in ``doc/studies.md``, section 2.5.
       The rows stand in ``signoff/pending`` until the layout.
   * - V3, an offset made from VDD
     - Offset capacitors switched between VSS and VDD give an offset that
       drops 10 % at 1.08 V.
     - high
     - The offset capacitors switch between VSS and VCM, so V_OS is a ratio
       of capacitors times VCM.
     - The schematic (``XOTN`` to ``XOBP``) and the offset scan of
       ``ramp_study.tcl offset``. The V_OS printout per corner is open with
       ``sizing:tool``.
   * - V4, VCM and A2's hold left out of the current budget
     - Row 4 counts the magnitude of mean I(VCM), about 16.5 µA at
       vin = 0.25 V, and A2 held at its trip in P1 fights the clamps.
     - medium
     - A2's series devices conduct only from the fall of the earliest copy of
       P1 to the end of P2. A1 is degenerated with 1 kΩ per side, which caps
       its current at ff.
     - Met on the schematic, iavg 177.3 µA at ff against 300 µA, with a hand
       check of the terms at tt in ``doc/studies.md``, section 2.6. The row
       stands in ``signoff/pending`` until the layout.
   * - V5, no room in CI for slow runs at -40 °C
     - Probe runs at -40 °C took up to 109 s where their neighbours took
       1.3 s, and the ff corner is at -40 °C.
     - medium
     - Every bench sets a shunt and a nodeset and starts the operating point
       with gmin stepping. Runs at -40 °C are budgeted at the slowest time
       measured.
     - The run times of the schematic and the CI wall time in
       ``doc/studies.md``, section 2.11. The time with the extracted block is
       open until the ramp layout part.
   * - P1, the C_A branch rule one-sided
     - The loop was unstable with too little resistance in the C_A-to-VCM
       branch as well as with too much.
     - high
     - The branch is a bootstrapped 3 µm NMOS alone. A resistor sweep of the
       branch at the four conditions places it inside the stable band with a
       factor of at least 1.5 to both edges, the least being 1.53 at the
       crossing.
     - ``ramp_study.tcl band`` (``doc/studies.md``, section 2.4) and the rows
       out_err_ss_cold and ripple_ss_cold of ``signoff/ramp.toml``.
   * - P2, little margin on row 1 at the probe's sizing
     - The probe's best sizing reached 5.18 mV at ff and 5.46 mV in 40
       samples at tt, with ideal auto-zero, offset and bootstrap switches.
     - high
     - The V_X reset opens first, the auto-zero switch, with half-size
       dummies, second, the C2 and C3 holds third and the VIN and VOUT
       switches last, each on its own copy of P1.
     - With every device real, the worst nominal error is 2.41 mV (crossing)
       and 2.87 mV (locked corners), the worst of 40 samples 4.15 mV at tt
       and 5.20 mV at the crossing. Rows out_err, out_err_mc and
       out_err_ss_cold stand in ``signoff/pending`` until the layout.


4. Reading of the ramp schematic
================================

The schematic departs from Betra architecture, section 3.2, in that A1 is
degenerated by a kit resistor on each side, A1 and A2 are at L = 0.2 µm, the
C2 and C3 holds open on a copy of P1 of their own, A2's series devices
conduct from the fall of the earliest copy of P1, and the C_A branch has no
series resistor. One reviewer who had no part in the change read the
schematic against the specification and worked failing cases through it with
ngspice runs of their own, at most two at a time. Those runs were made in a
scratch folder and are not kept in the project, so their figures are quoted
as the reviewer reported them. The findings are given in the table below,
each with the state it is left in.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1, V_X reset charge not held
     - The schematic has no dummy half switch at V_X. Doubling the V_X
       switch moved the error by 0.9 mV to 2.0 mV, always positive, against
       the 1 mV injection line of the error budget. A 2 µm dummy on p1xb cut
       the worst of six points from 2.20 mV to 1.42 mV, and moved ff by
       -0.7 mV.
     - medium
     - A half-size dummy at V_X, 2 µm on the complement of the reset's
       phase.
     - Closed. ``tclsh tools/ramp_study.tcl variants`` runs the design
       without the dummy and with a 4 µm one (doc/studies.md, section 2.2).
   * - F2, A2 not matched to A1
     - trip2 - trip1 is +6.3 mV and -9.6 mV at tt and +11.5 mV and -13.3 mV
       at ff, against 1 mV, because A2's series devices move its trip. With
       both edges moved out by 3σ the error reached 7.6 mV at the crossing
       and 7.3 mV at ff. No row judges ff or ss under mismatch.
     - medium
     - Sizing step 4 with the series devices in place, and the budget line
       restated with the measured error per mV of edge shift.
     - Open with ``sizing:tool``. 40 mismatch samples at ff and at the
       crossing meet rows 1 and 2 (``doc/studies.md``, section 2.5).
   * - F3, run time near the budget
     - An amp run takes 6 s to 13 s on the schematic, and the plan budgets
       10 s on the extracted netlist, which will be slower.
     - medium
     - The budget of architecture section 12 is recomputed with the slowest
       run (``doc/studies.md``, section 2.11).
     - Open until the ramp layout part measures the extracted block.
   * - F4, A2 over its current line
     - Row 4 is met at ff, 175.3 µA, but A2 draws 47.6 µA against its
       40 µA line and VCM 0.3 µA over its line.
     - low
     - None now. The margin of row 4 at ff is 122.7 µA.
     - The iavg row at ff, and the printout of ``tools/size.tcl`` with
       ``sizing:tool``.
   * - F5, internal non-overlap of 1.0 ns to 2.35 ns
     - The amplify phase inside the block is shortest at ss and 85 °C, at
       22.9 ns, and the 40 MS/s rows lose up to 2 ns of their 12.5 ns phase.
     - low
     - None. The stretch rows of 40 MS/s do not gate.
     - benches/amp40.sp. err40 is met (6.56 mV at ss) and ripple40 is
       missed (155.2 mV at ss), because VOUT still slews in the last 5 ns.
       ``tclsh tools/ramp_study.tcl fast`` tries a shorter delay chain and
       larger output devices (doc/studies.md, section 2.10). The row
       ``ramp:spec:ripple40`` stands with its figure.
   * - F6, oxide voltage in the bootstraps
     - Every oxide holds at most VDD apart from spikes of an edge's length,
       the longest 1.53 V for 0.22 ns on the VOUT reset at ff.
     - low
     - None.
     - The reviewer's transient at the four conditions.
   * - F7, offset capacitor midpoints without a DC path
     - Only the bench's shunt gives the midpoints of the series offset
       capacitors an operating point, and a stray capacitance there lowers
       V_OS by about a fifth per fF.
     - low
     - The layout keeps the midpoints short. The offset scan shows rows 1
       and 2 met from -8.4 mV to 24.5 mV of V_OS.
     - ``ramp_study.tcl offset`` and the ramp layout part.
   * - F8, power-down leaves nodes floating
     - With EN low the V_X and VOUT resets, the C_A switch and the holds
       are open, so V_X, VOUT, the C_A plate and A2's inputs float.
     - low
     - In power-down four NAND2 gates close the V_X and VOUT resets, the C_A
       plate switch and the C2 and C3 holds, and 1 µm tgates hold V_X, VOUT
       and the C_A plate at VCM after the bootstraps have lost their lift.
     - Closed. The node levels and ``tclsh tools/ramp_study.tcl hold`` are
       in doc/studies.md, section 2.8. The rows ``ramp:spec:ioff`` and
       ``ramp:spec:wake`` stand until the layout.
   * - F9, VCM's source impedance
     - The bench drives VCM ideally. Its source impedance adds to the C_A
       branch, and about 140 Ω at the crossing uses up the factor of 1.5 to
       the lower band edge.
     - low
     - The datasheet states the impedance that VCM must be driven from.
     - Open until the hand-over part, with row ``handover:datasheet``.


5. Measured switch resistance
=============================

The on-resistance of the showcase tgates at 0.6 V is given in kΩ in the table
below. The three locked corners are measured by
``signoff run signoff/betra.toml``, and the slow and cold crossing by
``signoff sim signoff/betra.toml tgate --corner ss --at temp=-40``. The rule
of sizing step 2 for the VIN and C_A plate switches is 2.3 kΩ, and the rows
tgate_w20_ron and tgate_w40_ron hold it at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - tt, 1.2 V, 27 °C
     - ss, 1.08 V, 85 °C
     - ff, 1.32 V, -40 °C
     - ss, 1.08 V, -40 °C
   * - tgate_w1
     - 7.05
     - 21.4
     - 2.53
     - 74.7
   * - tgate_w20
     - 0.313
     - 1.00
     - 0.114
     - 3.42
   * - tgate_w40
     - 0.156
     - 0.502
     - 0.0572
     - 1.71


6. Capacitor array
==================

The capacitor array part drew ``betra::caparray`` and its showcase
caparray_ca30cb20, which holds C_A and C_B of ramp. The findings of that part
are given in the table below, with the figures of
``signoff run signoff/betra.toml`` (doc/betra.md, section 8).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1, ratio moved by the wiring
     - Row 1 allows 1 mV for the ratio and its mismatch at V_IN = 0.25 V,
       a ratio error of 0.27 %. Draws with both groups in every row, or
       with the bottom sheet ending 0.6 µm past the outer units, left CA/CB
       0.12 % to 0.17 % under 1.5 after extraction, because the wiring
       added more per unit to the smaller group.
     - medium
     - Whole rows of one group where the counts allow, a bottom sheet that
       reaches a pitch past the outer units, and a dummy ring on a Metal5
       net of its own.
     - The row caparray_ratio, 1.499877 at tt (0.008 % under 1.5), equal to
       the count ratio corrected by hand for the extracted wiring.
   * - C2, schematic mismatch of C_A against C_B
     - The ramp schematic writes C_A and C_B as single devices with m=30
       and m=20, which draw one mismatch error per group. σ of CA/CB is
       then 0.00334, against 0.000805 for the drawn array.
     - low
     - None on the schematic, which errs on the safe side. The extracted
       block counts.
     - The row caparray_ratio_sigma, and out_err_mc of ramp once the block
       is extracted (``ramp:spec:out_err_mc``).
   * - C3, MIM.i not in the sign-off deck
     - The kit's KLayout deck that signoff runs has no rule MIM.i, so a
       Via4 under a MIM passes DRC.
     - medium
     - The array uses no Via4, and ``tools/check_layout.tcl`` checks the
       rule on each array.
     - The line "mim via4" of ``make check-layout``, with the row
       ``drc:mim_i`` in ``signoff/pending``.
   * - C4, array area over its estimate
     - The plan estimated about 4300 µm² for the array with its dummy ring.
       caparray_ca30cb20 takes 5279 µm², because the ring lies a wide-metal
       spacing further out than the pitch and the trunks lie beside it.
     - low
     - None. Row 6 allows 20000 µm² for the whole block.
     - ``ramp:spec:area`` with the ramp layout.

