Delay bench
===========

The delay bench measures the comparator's t_p delay in ``delay_test``, the three current-starved stages of ``pawtile.primitives.delay`` with their bias mirrors. A current of 2.5 uA into IBIAS sets the current of every stage. The bench gives the delay from IN to OUT for the rising and the falling input at three corners, divides it by three for the delay of one stage, and sets a hand estimate beside each figure.

The bench runs on any netlist that defines ``delay_test`` with these five ports. It reads their order from the ``.subckt`` line and wires each port to the testbench node of the same name, so you can give it the schematic netlist from the netlister or the extracted netlist from the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 15 60

   * - Port
     - Function
   * - IN
     - input of the first stage
   * - OUT
     - output of the third stage, the inverse of IN
   * - IBIAS
     - drain and gate of the NMOS diode that takes the bias current. It is VBN for every stage.
   * - VDD, VSS
     - supplies, which also tie the bodies inside the cell

Testbench
---------

The deck ``benches/delay.sp`` starts from the operating point with IN low, raises IN once and lowers it 100 ns later. Both delays are measured from IN crossing half the supply to OUT crossing it.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Testbench element
     - Value
   * - VDD
     - 3.3 V
   * - IBIAS
     - 2.5 uA from VDD into IBIAS
   * - IN
     - low for 10 ns, a linear rise to 3.3 V in 13 ns, high for 100 ns, a linear fall in 13 ns, then low for 100 ns
   * - Load on OUT
     - a fourth starved stage, which drives a fifth, both on a bias mirror of their own with 2.5 uA
   * - Measurements
     - the delay from 1.65 V on IN to 1.65 V on OUT for each input edge, and the time OUT takes from 10 to 90 % of its swing after each
   * - Models
     - ``cornerMOShv.lib``, section ``mos_tt`` at 27 C, ``mos_ss`` at 125 C and ``mos_ff`` at -40 C
   * - Solver
     - at most 50 ps a step and one thread, with the default tolerances

The load stages and their mirror are in ``benches/starved_stage.spice``. They are kit devices at the sizes of the cell (MN 1/0.45 um, MP 2/0.4 um, MNS and the NMOS mirror devices 1/2 um, MPS and the PMOS diode 2/2 um) and belong to the testbench only. The fourth stage presents the gate capacitance of a real next stage, including the part that its own moving output adds through the gate-drain overlaps. No wiring beyond OUT is included.

The 13 ns input edge has a 10-90 % time of 10.4 ns. A stage's own output takes between 8.4 and 11.3 ns at the three corners (the ``out_10_90_ns`` column of the run below), so the first stage is driven about as the other two are. The delay depends only weakly on the edge. On the extracted netlist at tt, from ``benches/delay_bench.py one --edge`` on a build of commit 93ba674:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25

   * - IN edge
     - Per stage, rising IN
     - Per stage, falling IN
   * - 10 ns
     - 8.180 ns
     - 8.125 ns
   * - 13 ns
     - 8.426 ns
     - 8.355 ns
   * - 16 ns
     - 8.677 ns
     - 8.587 ns

Hand estimate
-------------

Each stage output is taken to slew at its starved current from its rail until it reaches the threshold of the next stage. Both branches of a starved stage carry the bias current over most of the input range, so the next stage's output only moves once the opposing branch lets go. Its threshold therefore depends on the direction. V_up is the input at which the pull-up has lost half of its current, and V_dn the input at which the pull-down has. For a rising IN, whose first stage starts when IN reaches V_up, the three-stage delay is

.. code-block:: text

   t = T_edge (V_up - VDD/2) / VDD + C_1 (VDD - V_dn) / I_n + C_2 V_up / I_p + C_3 (VDD/2) / I_n

and for a falling IN

.. code-block:: text

   t = T_edge (VDD/2 - V_dn) / VDD + C_1 V_up / I_p + C_2 (VDD - V_dn) / I_n + C_3 (VDD/2) / I_p

where T_edge is the 13 ns input edge, C_1 to C_3 are the loads of Y1, Y2 and OUT, and I_n and I_p are the pull-down and pull-up currents. The last term ends at half the supply, because the measurement does.

The numbers come from ``benches/delay_estimate.sp``, which simulates a single stage of the cell's sizes on a mirror of its own, never the netlist under test:

* I_n and I_p are the currents of a stage whose output is held at 1.65 V, with its input at VDD and at 0 V.
* V_up and V_dn come from a DC sweep of the same stage's input.
* The model part of each load is the gate capacitance of the next stage's MN and MP (PSP's ``cgg`` with the overlaps ``cgsol`` and ``cgdol``) and the drain junction and gate-drain overlap of the driving stage's MN and MP, averaged over the node at VDD and at 0 V. For OUT the next stage is the testbench's fourth stage. For an extracted netlist the cell's devices are taken with ``pre_layout=0``, as the extraction writes them, because the extracted capacitors then supply the fringe and part of the overlap.
* The wiring part of each load is the sum of the netlist's own capacitors on that node, with every coupling counted as if to ground.

``benches/delay_estimate.py`` does the arithmetic. It first traces the three stages from IN to OUT, checks the size of every device and the bias mirror against the cell's, and refuses the netlist when they differ. At tt on the extracted netlist of the run below the numbers are:

.. list-table::
   :header-rows: 1
   :widths: 35 25

   * - Quantity
     - Value
   * - I_n, I_p
     - 2.576 uA, 2.629 uA
   * - V_up, V_dn
     - 2.505 V, 0.753 V
   * - Model load of Y1 and Y2, of OUT
     - 4.53 fF, 5.95 fF
   * - Wiring on Y1, Y2, OUT
     - 3.61 fF, 3.41 fF, 2.32 fF
   * - Estimated per-stage delay, rising and falling IN
     - 8.096 ns, 8.113 ns

``make delay-bench`` fails unless every estimate lies between 0.8 and 1.25 times the simulated per-stage delay, which catches a factor of 2 in either. The tests make the same comparison at tt on the committed schematic netlist and on a hand-written flat stand-in. The two edges of this chain differ by at most 3 %, so the estimate cannot tell them apart. The test with ideal lines of known, unequal delays covers the assignment of the edges instead.

Running the bench
-----------------

The bench needs the schematic netlist from ``make layouts`` and the extracted netlist from the sign-off:

.. code-block:: sh

   make signoff
   make delay-bench

``make delay-bench`` runs 12 ngspice jobs, at most 2 at a time. For each netlist and corner it runs the testbench and the estimate deck, and it prints each result as the run ends. It took 8 s on commit 93ba674. You can change the inputs with these variables:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Variable
     - Meaning
     - Default
   * - ``DELAY_NETLIST``
     - the extracted netlist
     - ``build/signoff/comparator/netlists/delay_test.spice``
   * - ``DELAY_SCHEMATIC``
     - the schematic netlist
     - ``build/netlist/delay_test.spice``
   * - ``BUILD``
     - the build folder. The runs and the tables go to ``delay_bench`` inside it.
     - ``build``

To run one netlist at one corner, or to change the input edge, call the script directly. Add ``--extracted`` to the estimate of an extracted netlist.

.. code-block:: sh

   .venv/bin/python benches/delay_bench.py one build/signoff/comparator/netlists/delay_test.spice \
       --corner ss_hot --edge 10 --build build/delay_bench/one
   .venv/bin/python benches/delay_bench.py estimate build/signoff/comparator/netlists/delay_test.spice \
       --extracted --corner tt --build build/delay_bench/guess

Every run has a folder of its own. It holds a copy of the deck, ``starved_stage.spice``, ``setup.spice`` (the corner, the temperature and the deck's parameters), ``dut.spice`` (the ``.include`` of the netlist and the instance line) and ``ngspice.log``. You can rerun a run by hand in its folder. ngspice must load the kit's ``.spiceinit``, which reads ``PDK``:

.. code-block:: sh

   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b delay.sp

Results
-------

``make delay-bench`` writes ``delay.csv`` and ``delay.md`` to the build folder and prints the markdown table. The CSV file has one row for each netlist, corner and input edge:

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Column
     - Content
   * - ``netlist``
     - ``extracted`` or ``schematic``
   * - ``corner``, ``temp_c``
     - the corner and its temperature in C
   * - ``input_edge``
     - ``rise`` or ``fall``, the edge of IN
   * - ``total_ns``
     - the delay from IN to OUT
   * - ``per_stage_ns``
     - ``total_ns`` divided by 3
   * - ``estimate_ns``
     - the hand estimate of ``per_stage_ns``
   * - ``out_10_90_ns``
     - the 10-90 % time of OUT after that input edge
   * - ``worst``
     - ``yes`` on the edge with the longer delay, the rising one on a tie

The tables are written only when every run has given its figures and every estimate agrees. A missing or unreadable netlist, a netlist without ``delay_test`` or with other ports, an ngspice error, an OUT that does not cross 1.65 V or does not swing from 10 to 90 %, and a three-stage delay above 60 ns each stop the bench with a line that begins ``delay bench failed:`` and a non-zero exit. The 60 ns limit is over twice what the bias gives at any corner, and it keeps a crossing that belongs to the next input edge out of the table.

This is the table of ``make delay-bench`` in the run of ``.ci/run`` on a clean clone of commit 93ba674, on the sign-off's extracted netlist of that run. The figures are per stage, in ns.

.. list-table::
   :header-rows: 1
   :widths: 15 20 14 14 16 14 14

   * - Netlist
     - Corner
     - Rising IN
     - Falling IN
     - Worst
     - Estimate, rising
     - Estimate, falling
   * - extracted
     - tt (27 C)
     - 8.426
     - 8.355
     - 8.426 (rise)
     - 8.096
     - 8.113
   * - extracted
     - ss_hot (125 C)
     - 8.219
     - 8.079
     - 8.219 (rise)
     - 8.159
     - 8.118
   * - extracted
     - ff_cold (-40 C)
     - 8.774
     - 8.739
     - 8.774 (rise)
     - 8.189
     - 8.237
   * - schematic
     - tt (27 C)
     - 7.233
     - 7.172
     - 7.233 (rise)
     - 6.592
     - 6.620
   * - schematic
     - ss_hot (125 C)
     - 7.002
     - 6.836
     - 7.002 (rise)
     - 6.620
     - 6.586
   * - schematic
     - ff_cold (-40 C)
     - 7.627
     - 7.632
     - 7.632 (fall)
     - 6.714
     - 6.775

The extracted stages are 15 % to 17 % slower than the schematic ones, from the wiring of 3.6, 3.4 and 2.3 fF on Y1, Y2 and OUT against a model load of 4.5 to 6.0 fF. An earlier order of the stages, with the first two sharing a supply diffusion, put 5.9 fF on Y1 and made the extracted stages about 23 % slower than the schematic. The delay does not follow the usual order of the corners, because the bias holds the starved current at 2.5 uA in all of them. It is shortest at ss_hot and longest at ff_cold. The estimate moves less than the simulation from ss_hot to ff_cold (under 1 % against 7 %), so it does not account for that spread.
