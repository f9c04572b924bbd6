Design review
=============

The plan was reviewed in four rounds, the first before any design work. Each finding below gives the failing case, how the plan was changed, and the test or run that now covers it. A finding whose part is not built yet says so, and its rows stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both gates are tied to one voltage, so on reconnection to the floating 2 pF top plates they take alpha = Cg/(Cg + 2 pF), about 5 percent, of the residue. A binary SAR with that loss has about 266 missing codes, and above about 30 mV of residue the loss alone exceeds the kickback row's 1.5 mV.
     - high
     - alpha and the full-scale injection are measured by the kickback bench at 100 mV and 1.65 V at every corner, the behavioural SAR runs modes 1 and 2 with them, and ``pawtile:sar-mitigation`` stays open until a remedy is designed.
     - The kickback bench (``benches/kickback.sp``) prints alpha beside the kickback, and its binding row ``kickback_large_input`` runs 100 mV and 1.65 V at every corner in every mode. It is missed in modes 1 and 2 and stays open in ``signoff/pending``, schematic item included. ``make sar-inputs`` measures alpha at five residues of either sign in modes 1 and 2 at tt, ss_hot and ff_cold, and the behavioural SAR (``benches/sar.py``, ``make sar-study``, repeated by ``make check``) runs modes 1 and 2 with it: 218 to 220 missing codes against none in idle mode (``doc/comparator.md``, SAR study). ``pawtile:sar-mitigation`` stays open. ``tests/test_sar_inputs.py`` compares alpha at 1 mV with Cg / (Cg + 2 pF) from an AC analysis of the gate node, 0.04617 against 0.04749 at tt.
   * - 2
     - The equalization-switch fault changes only the layout, and GP and GN were not labelled, so the stress rewrite found no device and crashed, which is no catch. One cut contact also leaves the other half of the transmission gate passing.
     - high
     - GP, GN, COMP_CLK and the tail node are labelled on metal in the top cell, the rewrite finds them by those labels, and the patch cuts every VCM connection of one side's tie.
     - The stress rewrite (``benches/stress_rewrite.py``) finds the input devices by their gates on GP and GN, or on pieces of those nets in an extracted netlist, and ``tests/test_stress.py`` holds that it fails on a netlist without GP or GN and on one without a device on either. Until the layout is drawn, the fault ``open_eq_switch`` (``tests/faults/open_eq_switch.patch``) cuts GP's VCM tie in the schematic, and it must fail ``stress_equalize``. In the faults check of ``.ci/run`` on a clean clone of commit d9a9947 the second decision in equalization mode came out wrong at all five corners, with 2.03 to 2.22 mV of shift. The labels on metal and a patch of the layout wait for the comparator layout (``pawtile:comparator-layout``).
   * - 3
     - With the series switch opened by a NOR of the ties, a shunt switch closed 82 ps before the series switch opened, which moved the held difference by 7.2 mV.
     - high
     - The series switches open directly from GATE_CTRL, the ties are asserted from a delayed copy and released before the series switches close, and a mode change while GATE_CTRL is high cannot close a tie beside a closed series switch.
     - The switch-order bench (``benches/switch_order.sp``) and its row ``switch_order`` at every corner, on the schematic until the layout exists: EQ and RM change between all four mode states at CLK rising, after the decision, at CLK falling and with CLK low, with INP and INN at 0 V, VCM and 3.3 V, and no two switches of one gate carry more than 1 uA at once for longer than 100 ps. The planted fault ``tie_from_gate_ctrl`` (a VCM tie driven straight from GATE_CTRL) must fail the row. See ``doc/comparator.md`` for the figures and the run that made them. The injection at 1.65 V is part of what the binding row ``kickback_large_input`` measures at every corner in modes 1 and 2.
   * - 4
     - The locked table implied about 285 bench runs, which at 20 s a run did not fit the 60 minutes of CI on 2 cores.
     - medium
     - Stretch rows other than the common-mode offset run at tt only, each bench's short form is bounded by count and takes under 8 s of one core, and a whole run is timed before the benches are frozen.
     - The deck benches are bounded by count: ten decisions for the offset search, one decision for tdec, four cycles for supply, one cycle for kickback, two for memory. ``benches/bench_times.py`` times every bench at tt on one core from a sign-off run's folders, and a whole ``signoff run`` was timed with CI restricted to two cores. ``doc/comparator.md`` (Running the benches) gives both figures and the runs that made them. Four benches take longer than 8 s, so ``pawtile:bench-time`` stays open.
   * - 5
     - The decision time was measured from COMP_CLK instead of CLK, so it left out t_p, and a wrong decision still printed a time.
     - medium
     - tdec runs from CLK rising to the output that the sign of vod selects, a wrong decision prints no value, and t_p comes from a delay starved by the bias current.
     - The tdec bench (``benches/tdec.sp``) and the row ``decision_time`` at every corner in modes 0, 1 and 2. ``tests/test_comparator_benches.py`` gives a copy of the reference an offset of about -11 mV (one input device of 18 um) and checks that -1 mV then prints no time and +1 mV does.
   * - 6
     - In removal mode both gates fall from 3.3 V onto the inputs, so 1.9 fF of difference to ground, or 0.95 fF of coupling to a line that swings on the same edge, gives the 1.5 mV kickback limit. In DABBAD one gate strap is about 8 um of Metal2 longer than the other.
     - medium
     - GP and GN are routed as a mirrored pair, the switch cells are mirrored about the pair's axis, and an own check holds their extracted capacitances equal within 0.5 fF.
     - The router's mirrored-pair mode (``Router.route_mirrored``) and ``tgate_test``, which draws the series switches from INP to GP and from INN to GN as mirror images. ``tests/test_router.py`` checks that the wires of GN are the image of those of GP, with mirrored neighbours, and that a pin image off its track, a route that reaches the axis and an asymmetric shield are refused. In signoff's extraction of ``tgate_test`` on commit 4656c6d, the capacitors on GP and on GN each add up to 3.519 fF. The comparator's own GP and GN and their 0.5 fF check are not built yet (``pawtile:gate-symmetry`` and the kickback row in mode 2).
   * - 7
     - The idle shift at the second decision is about 3.6 mV, so with a 1 mV second step the mitigation rows fail at any corner with more than 1 mV of systematic offset.
     - medium
     - The systematic offset after extraction is budgeted below 1 mV at every corner. The second step was first set to 1.8 mV and is now placed from the trip point (finding 14).
     - ``offset_corners`` runs the offset bench without mismatch at every corner in modes 0, 1 and 2, and the schematic's trip point lies within the search's last step of 0.125 mV of zero at all fifteen points (``doc/comparator.md``, Results). The stress rows place their second step from the trip point (finding 14), and they are met on the schematic at all five corners (``doc/comparator.md``, Stress). The extracted comparator that the 1 mV budget is for is not built yet.
   * - 8
     - The two devices of a mirror share one gate net, as do a diode load and its cross-coupled partner, so a centroid check that finds devices by gate net measures nothing there. Told apart by drain net, a plain ABAB mirror puts the centroids at least one finger pitch apart (two pitches, 2.76 um, in units of two fingers of L = 1 um).
     - low
     - Devices are found by gate and drain net together, and mirrors are drawn as common-centroid sequences (ABBA, or BBBBABBBB for 1:8).
     - ``tests/test_centroid.py``: the ``mirror`` primitive passes as BBBBABBBB (1:8) and ABBA (2:2) in either polarity and fails as ABAB, two finger pitches off. The ``latch`` primitive passes with its three pairs, which the check tells apart by polarity as well, because its NMOS and PMOS cross-coupled pairs share gate and drain nets, and fails with its rows drawn AABB. The whole build (``make check-centroid``) passes with 6 groups.

Second review
-------------

A second reading of the plan and the specification, without simulation, found five cases. Each was recomputed by arithmetic against the plan, and the plan was changed as below. Findings 10 and 11 are covered by the comparator's schematic and its two sequence benches. The rows that the others bear on stay in ``signoff/pending`` until their benches are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - In mode 1 with the steps coupled onto floating 2 pF plates, the first reconnection after a 1.65 V step loses about 71 mV (Cg = 90 fF), which overturns a second step of a few mV in a healthy comparator. With one VCM tie cut, the floating gate returns about 35 mV in the correct direction, so the planted fault ``open_eq_switch`` could never fail its row.
     - high
     - The stress bench holds each plate at its step's exact level through 100 ohm from the rising CLK until 1 ns before COMP_CLK rises, then releases it. The reconnection loss is judged by the kickback rows and ``pawtile:sar-mitigation``.
     - The stress bench (``benches/stress.py``) holds the plates so, and its rows ``stress_idle``, ``stress_equalize`` and ``stress_remove`` are met on the schematic at all five corners, and the fault ``open_eq_switch`` fails ``stress_equalize`` (``doc/comparator.md``, Stress, from ``.ci/run`` on a clean clone of commit d9a9947). The loss itself is judged by the behavioural SAR (finding 1).
   * - 10
     - Ten removal-mode decisions on floating 2 pF plates each add Cg (VDD - VCM) / 2 pF, 43 to 75 mV, so the common mode ends 0.4 to 0.6 V high and the tail keeps 0.04 to 0.27 V of headroom.
     - high
     - In removal mode the gates are tied to VDD until CLK falls and to VCM from then until the reconnection, so they meet the plates at the common mode.
     - The removal-drift bench (``benches/removal_drift.sp``) and its row ``removal_drift`` at every corner, on the schematic until the layout exists. With the VCM phase taken out (``tests/faults/no_vcm_phase.patch``) the first decision moves the common mode by 50.3 mV against 51.7 mV from the gate capacitance that ngspice reports (``tests/test_removal_drift.py``), and the fault ``no_vcm_phase`` must fail the row.
   * - 11
     - With GATE_CTRL and its delayed copy high and the series switches closed for the next step, raising RM asserts the VDD tie at once. Raising RM while EQ is set closes the VDD tie before the VCM tie releases, which joins VCM to VDD.
     - high
     - The three switch groups are interlocked from their actual control lines, each closing only after the other two show open.
     - The switch-order bench and the fault ``tie_from_gate_ctrl``, as for finding 3. The bench judges device currents.
   * - 12
     - The tdec bench set no mode, so it ran idle, where the gates had settled before CLK. With mitigation on, a t_p that is short at ss_hot lets the latch fire on an unsettled preamplifier.
     - medium
     - The locked decision_time row runs modes 0, 1 and 2 from their resting states, and the tdec bench also measures the 0.1 mV settling at COMP_CLK.
     - The tdec bench runs each mode from its resting state and prints the preamplifier's input-referred distance from its settled output when COMP_CLK starts the latch. The project's row ``settling`` holds it to 0.1 mV at every corner in modes 0, 1 and 2, and ``doc/comparator.md`` gives t_p and the settling margin at each corner.
   * - 13
     - The plan did not say when the inputs must settle. A CDAC that moves 10 ns after CLK leaves 3 ns of t_p for recovery, and one that moves on RDY leaves the new residue on the gates for about 970 ns, so the idle shift falls to about 0.07 mV.
     - medium
     - The SAR is synchronous. The CDAC switches on the rising CLK and settles within 5 ns, and every bench and the behavioural SAR use that timing.
     - The comparator's datasheet (``doc/comparator.md``, Timing) states the timing, and the removal-drift bench applies each stored bit on the next rising CLK, settled within 1 ns. The memory bench (``benches/memory.sp``) steps its residue 1.2 ns after the second rising CLK. The stress bench moves its plates to each step's level within 0.1 ns of the rising CLK, and in idle mode the gates stay on the plates for the whole step. The behavioural SAR applies each bit on the next rising CLK and keeps the residue on the gates for the whole step in idle mode, and its twelve codes of largest DNL are those expected (``tests/test_sar.py``).

Review of the changed plan
--------------------------

One reviewer read the plan after findings 9 to 13 were folded in and worked the changed parts through with a stand-in circuit on the kit's models (ideal tail, ideal switches, 2 pF plates) and a numpy SAR. The figures below are that reviewer's, and none has been rerun here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - With one VCM tie cut, the stress difference is 0.825 V against about 1.19 V in idle mode, so the shift is about 2.5 mV. Against a fixed 1.8 mV second step the faulty comparator is wrong by only 0.7 mV, and 0.8 mV of systematic offset, inside its budget, lets it pass.
     - high
     - The stress bench finds the trip point in the same mode after a neutral first step and places the second step at the trip point plus 1.25 mV, which leaves about 1.24 mV to the healthy result, 1.25 mV to the fault and 2.35 mV to idle.
     - The stress bench finds the trip point by nine halvings after a neutral first step in each mode (``tests/test_stress.py`` holds the search with a stand-in simulator, including trip points at either end and outside). On the schematic the healthy shift left at the second decision is below 0.007 mV in both mitigation modes, 3.81 to 4.01 mV in idle mode, and 2.03 to 2.22 mV with the fault ``open_eq_switch``, so the 1.25 mV window separates all three at every corner.
   * - 15
     - alpha depends on the residue (0.052 at 1 mV and 0.026 at 1.65 V for 28 um per side) and on the corner, so weights from the small-signal alpha give a transfer that runs backwards by about 15 codes at mid-scale, which a histogram DNL cannot see.
     - high
     - Fixed-weight correction is no longer the remedy. The behavioural SAR takes alpha(v) from the kickback bench at five residues and three corners, and is judged on code error and monotonicity as well as DNL.
     - The behavioural SAR takes alpha(r) from ``make sar-inputs`` and reports missing codes, worst DNL, worst code error and monotonicity for each mode and corner (``doc/comparator.md``, SAR study). With the measured alpha(r) and no correction, modes 1 and 2 stay monotonic in the sweep but lose 218 to 220 codes, and ``pawtile:sar-mitigation`` stays open. No correction is modelled.
   * - 16
     - With the noise bench's method, a stand-in with diode loads gives 0.21 mV at 28 um per side at tt, and 0.34 to 0.39 mV at 8 um per side at ss_hot, which a few kilo-ohms of series switch take over 0.4 mV.
     - medium
     - The pair is sized against both the offset and the noise rows at ss_hot with the noise bench itself.
     - The noise bench (``benches/noise.sp``) and the row ``noise`` at every corner. ``make pair-size`` runs it at ss_hot for input devices of 12, 16, 20 and 28 um beside the reconnection loss at tt, and the pair was cut from 28 to 20 um on that table (``doc/comparator.md``, Sizing the input pair).
   * - 17
     - The latch resets when COMP_CLK falls, t_p after CLK falls, so OUTP, OUTN and RDY are all low from about 513 ns into each 1 us step, and a register clocked on the next rising CLK stores zero every time.
     - medium
     - The register stores each decision on RDY rising, and the stored bit is applied to the CDAC on the next rising CLK.
     - The comparator's datasheet (``doc/comparator.md``, Timing), and the removal-drift bench, whose register holds the decision while RDY is high and applies it on the next rising CLK. The other benches that drive the comparator are not built yet.

Review of the dense and symmetric layout
----------------------------------------

Measurements on the landed primitives changed the floorplan, the routing and the symmetry rules of the plan, and one reviewer then read the changed plan with the kit's rule values and extraction deck. Findings 18 to 20 are the measurements that started the change. The figures in the last column come from the run of ``.ci/run`` on a clean clone of commit cc7b60f, which has the dense rows. Those of the swapped rows alone came from commit 9c80455.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The primitives' bounding boxes add up to about 1970 um2, and stacked in the floorplan with their rings they come to about 5200 um2 against 3000 um2. Metal2 bands at a 600 nm pitch beside every row set the area, not the devices.
     - high
     - Dense rows, a two-row tail mirror, a three-row latch and a short delay, with each primitive's area against the kit's PCells.
     - The dense rows are built: tracks at the Mn.a width and a 415 nm pitch, diffusion lines over the row's own Activ, left-edge sharing, and rows stacked as close as their shapes allow, sharing lines where they can. Every primitive that holds devices is 27% to 48% smaller, the latch 42% (660 to 386 um2) and latch_test 907 to 572 um2, and ``tests/test_dense.py`` checks the five cases of the dense rows. The compact primitives followed: the 1:8 tail mirror in two rows (28.23 um long against 49.14 um), the latch in three rows (302 um2), the starved stage in two rows as tall as ``inv``, and the three-stage ``delay``. ``make baseline`` places the kit's PCells for each primitive's devices at the least gaps that the kit's DRC deck accepts, and every primitive but the latch (2.23) is within 1.3 times its baseline. Figures from the run of ``.ci/run`` on a clean clone of commit 93ba674.
   * - 19
     - The extracted latch_test of the first layout has a trip point of +10.45 mV at a 1.5 V common mode, because its ABBA cross-coupled row puts DIP's units beside the VSS dummies (DIP 0.49 fF above DIN).
     - high
     - Rows whose reflection swaps each pair (ABBABAAB), and the own check ``pawtile:pair-symmetry`` on the extracted netlists.
     - ``make check-symmetry`` and the latch bench. The extracted latch's trip point is -0.05, -0.08 and -0.11 mV at 1.0, 1.5 and 2.0 V, against +5.53, +10.50 and +14.32 mV for the first layout.
   * - 20
     - A starved stage takes 7.50 ns at tt, 7.19 ns at ss_hot and 7.97 ns at ff_cold at a fixed 2.5 uA, while the recovery is slowest at ss_hot, so two stages leave too little margin.
     - medium
     - Three stages, the settling row at every corner, and the decision-time budget held at ff_cold too.
     - ``delay`` draws the three stages with their bias mirrors, and ``make delay-bench`` measures ``delay_test`` at tt, ss_hot and ff_cold. On the schematic a stage takes 7.23, 7.00 and 7.63 ns, and on the extracted netlist 8.92, 8.70 and 9.26 ns, so three extracted stages take 27.8 ns at ff_cold, above the 22 to 24 ns that the decision-time budget assumes. On the comparator's schematic, the rows ``decision_time`` and ``settling`` hold at every corner in every mode (``doc/comparator.md``, Results). The delay now runs at IBIAS rather than 4:3 of it, so that t_p also covers the recovery from a full-scale step in idle mode at ss_hot (the project's row ``memory_corners``), and the decision time after extraction waits for the comparator's layout.
   * - 21
     - A horizontal track that crosses the axis reflects onto itself, so the two nets of a pair run on different lines with different neighbours.
     - high
     - The pair's lines swap at the axis in a short crossover with shields on both sides. One net jogs on Metal2 and the other climbs over it on Metal3.
     - ``tests/test_pairs.py`` checks that each net of the latch, cc_pair and the crossover row reflects onto its partner everywhere outside 0.9 um of the axis. ``crossover_test`` is in the sign-off run, and its pairs differ by 0.049 fF in total at the dense pitch (0.013 and 0.015 fF at 600 nm). A crossover couples the climbing and the jogging net unequally to a third net's strap that runs past it, so cc_pair and the latch cross DP/DN and DIP/DIN twice, each net climbing once.
   * - 22
     - Comparing only totals passes a pair whose nodes couple to the clock on one side and to VSS on the other. In the first latch INP and INN matched within 0.008 fF in total but coupled 0.045 and 0.106 fF to CK.
     - high
     - The check compares every coupling term under the cell's net map, with couplings to supplies counted only in the totals.
     - ``tests/test_symmetry.py``, whose case moves 0.3 fF from CK to VSS with equal totals and must fail. In the swapped latch INP and INN couple alike to CK, and the worst term of any latch pair is 0.008 fF.
   * - 23
     - cc_pair is DABBAD, so DP and DN of cc_pair_test differ by 0.134 fF in total, above their 0.1 fF.
     - high
     - cc_pair draws DABBABAABD at 8 fingers a device. The ``aabb_pattern`` fault turns its first ABBA into AABB, which still moves the centroids apart.
     - DP and DN differ by 0.011 fF, and the centroid check catches ``aabb_pattern`` in the sign-off's faults.
   * - 24
     - The first area budget had no line for dead space, and the rings, wells and channels take about 15 um of the block's height.
     - high
     - The block's width is set by its widest group, and the budget carries rings, channels and dead space.
     - ``make floorplan`` fits the plan's groups to the widest primitive, now the two-row tail mirror at 28.23 um. With the gates of the comparator's reference schematic (commit ac6afe3) it estimates 2339 um2 with the plan's 15 um band of rings, or about 2680 um2 with rings on the block's sides too, against the budget of about 2400 um2. The area row itself waits for the comparator's layout.
   * - 25
     - The symmetry limits were not derived from their sensitivities.
     - low
     - Each limit is given with its sensitivity, and LP and LN keep the limits of DIP and DIN unless the latch bench finds them more sensitive.
     - The latch bench. LP and LN move the trip point by 13.3 mV/fF at 1.5 V against 21.8 mV/fF for DIP and DIN, and they are less sensitive at 1.0 and 2.0 V too, so their limits stay.
