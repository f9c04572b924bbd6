Design review
=============

The plan was reviewed once before any design work. Each finding below gives the failing case that the reviewers worked, how the plan was changed, and the test or run that now covers it. A finding whose part is not built yet says so, and its rows stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both gates are tied to one voltage, so on reconnection to the floating 2 pF top plates they take alpha = Cg/(Cg + 2 pF), about 5 percent, of the residue. A binary SAR with that loss has about 266 missing codes, and no binding row sees it.
     - high
     - alpha and the full-scale injection are measured by the kickback bench at 100 mV and 1.65 V, the behavioural SAR runs modes 1 and 2 with them, and ``pawtile:sar-mitigation`` stays open until a remedy is designed.
     - not built yet (the kickback bench and the behavioural SAR)
   * - 2
     - The equalization-switch fault changes only the layout, and GP and GN were not labelled, so the stress rewrite found no device and crashed, which is no catch. One cut contact also leaves the other half of the transmission gate passing.
     - high
     - GP, GN, COMP_CLK and the tail node are labelled on metal in the top cell, the rewrite finds them by those labels, and the patch cuts every VCM connection of one side's tie.
     - not built yet (the comparator layout, the stress bench and the fault ``open_eq_switch``)
   * - 3
     - With the series switch opened by a NOR of the ties, a shunt switch closed 82 ps before the series switch opened, which moved the held difference by 7.2 mV.
     - high
     - The series switches open directly from GATE_CTRL, the ties are asserted from a delayed copy and released before the series switches close, and a mode change while GATE_CTRL is high cannot close a tie beside a closed series switch.
     - not built yet (the switch logic and its transient at every corner)
   * - 4
     - The locked table implied about 285 bench runs, which at 20 s a run did not fit the 60 minutes of CI on 2 cores.
     - medium
     - Stretch rows other than the common-mode offset run at tt only, each bench's short form is bounded by count and takes under 8 s of one core, and a whole run is timed before the benches are frozen.
     - not built yet (the benches)
   * - 5
     - The decision time was measured from COMP_CLK instead of CLK, so it left out t_p, and a wrong decision still printed a time.
     - medium
     - tdec runs from CLK rising to the output that the sign of vod selects, a wrong decision prints no value, and t_p comes from a delay starved by the bias current.
     - not built yet (the tdec bench and its test with an offset input)
   * - 6
     - In removal mode both gates fall from 3.3 V onto the inputs, so 1.9 fF of difference to ground, or 0.95 fF of coupling to a line that swings on the same edge, gives the 1.5 mV kickback limit. In DABBAD one gate strap is about 8 um of Metal2 longer than the other.
     - medium
     - GP and GN are routed as a mirrored pair, the switch cells are mirrored about the pair's axis, and an own check holds their extracted capacitances equal within 0.5 fF.
     - not built yet (``pawtile:gate-symmetry`` and the kickback row in mode 2)
   * - 7
     - The idle shift at the second decision is about 3.6 mV, so with a 1 mV second step the mitigation rows fail at any corner with more than 1 mV of systematic offset.
     - medium
     - The second step is 1.8 mV, the middle of the window, and the systematic offset after extraction is budgeted below 1 mV at every corner.
     - not built yet (the stress rows and ``offset_corners``)
   * - 8
     - The two devices of a mirror share one gate net, as do a diode load and its cross-coupled partner, so a centroid check that finds devices by gate net measures nothing there. Told apart by drain net, a plain ABAB mirror puts the centroids at least one finger pitch apart (two pitches, 2.76 um, in units of two fingers of L = 1 um).
     - low
     - Devices are found by gate and drain net together, and mirrors are drawn as common-centroid sequences (ABBA, or BBBBABBBB for 1:8).
     - ``tests/test_centroid.py``: an ABAB mirror of two devices that share gate and source must fail and an ABBA one must pass. The mirror primitive itself is not built yet.

Second review
-------------

A second review read the plan and the specification without simulating. None of its cases can be run yet, because each concerns a part of the comparator that is not built. The figures below come from the review and the plan, and those of cases 1, 2 and 5 were recomputed by arithmetic only. Each case is kept here with the rule that the part must follow when it is built, and the rows that it bears on stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12

   * - Case
     - Failing case
     - Rule for the part
     - Status
   * - 1
     - In mode 1 with floating plates, the 1.65 V first step loses alpha times 1.65 V (about 71 mV for Cg = 90 fF) at reconnection, which overturns the 1.8 mV second step in a healthy comparator. With one VCM tie cut, the floating gate returns about 35 mV in the correct direction, so the planted fault ``open_eq_switch`` could never fail its row.
     - The stress bench holds both 2 pF plates at each step's exact level with stiff sources through reconnection and releases them before COMP_CLK rises. The reconnection loss is judged by the kickback rows and ``pawtile:sar-mitigation``.
     - not built yet
   * - 2
     - In removal mode each reconnection adds Cg (VDD - VCM) / 2 pF, about 43 to 75 mV, to the common mode of the floating plates, and nothing removes it. Over ten steps the tail loses most of its headroom while t_p stays the same.
     - A transistor-level bench runs ten consecutive removal-mode decisions on floating 2 pF plates with a small last residue, and the reconnection remedy must bound the drift within the preamplifier's input range.
     - not built yet
   * - 3
     - tie_rm = GATE_CTRL_late and RM asserts at once when RM rises while GATE_CTRL_late is already high, before the series switches open. Raising RM while EQ is set closes tie_rm before tie_eq has released, which joins VCM to VDD.
     - The three switch groups are interlocked from their actual control lines, so that each closes only after the other two are off. A bench changes RM and EQ in every order while GATE_CTRL is high.
     - not built yet
   * - 4
     - The tdec bench sets no mode, so it runs idle, where the preamplifier has settled before CLK. In removal mode recovery takes about 14 ns at ss_hot, so a short t_p passes idle and fails with mitigation on.
     - tdec runs modes 0, 1 and 2 from their resting states, prints the slowest and fails on any wrong decision. The 0.1 mV settling at COMP_CLK is checked at every corner.
     - not built yet
   * - 5
     - The plan does not say when INP and INN must be settled against CLK. A CDAC that moves at CLK eats into t_p, and one that moves on RDY leaves the new residue on the gates for about 970 ns, which lets the idle shift decay to about 0.07 mV.
     - The comparator's datasheet states when INP and INN may change and how long before CLK rises they must be settled, and the stress bench, the memory bench and the behavioural SAR use that timing.
     - not built yet
